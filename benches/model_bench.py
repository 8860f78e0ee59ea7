#!/usr/bin/env python3
# ============================================================================
# model_bench.py : block runs, transistor curve and the error model
# ============================================================================

import cmath
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
from dataclasses import replace

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from pilotpump import model                                 # noqa: E402
from tester import (FAILURE, SETTLED, SETTLED_V, SimulationError,  # noqa: E402
                    spiceinit, trim_levels)
from waveform import WaveformError, integral, read_columns  # noqa: E402

TREF_S     = model.TREF_S
EDGE_S     = 100e-12             # clock edges, as the other benches drive them
FIRST_S    = 1.5e-9              # reference edge of the first cycle
VTUNES_MV  = (600, 1500, 2400)
ENDS_MV    = (600, 2400)
CURVE_MV   = 1500
CURVE_PS   = (-500, -250, -100, -25, -5, 5, 25, 100, 250, 500)
MAX_STEP   = "10p"

# ----------------------------------------------------------------------------
# Schedules
# ----------------------------------------------------------------------------
# Each run is one transient in which the divided clock's phase changes from
# cycle to cycle, so that a phase error costs a settling cycle and a read
# cycle, not a run of its own from the operating point. Cycle k has its
# reference edge at FIRST_S + (k - 1) Tref. The first edge comes 1.5 ns
# after the operating point rather than a whole cycle, which saves CPU and
# moves no figure.
#
# Block run, cpout held: at each VTUNE, one transient from the operating
# point there, with a cycle at zero error after one settling cycle, one
# with UP leading by 2 ns and, after one more cycle at zero, one with DOWN
# leading by 2 ns. The zero cycle comes first because a 2 ns pulse kicks
# the cascode biases for about two cycles. Going through zero between the
# leads keeps every two divided edges at least Tref - 2 ns apart. VTUNE
# never moves inside a transient: a step of cpout couples into the 1 ms
# gate filters and leaves the pump current off by microamperes. A second
# and a third settling cycle moved the zero cycle's offset by less than
# 0.15 ps and its edge charges by less than 0.1 fC at every corner.
APART_PS      = 2000
SETTLE_CYCLES = 1
LEADING, ZERO, LAGGING, SETTLE = "leading", "zero", "lagging", "settle"

# Curve run, cpout held: each phase error takes its settling cycles, one
# fewer where it lies within NEAR_PS of the phase before. After steps of
# 10 and 20 ps the first cycle read within 0.011 uA (0.05 fC) of the
# second at every corner.
NEAR_PS = 20

# Offset run, cpout held: at each VTUNE, one transient whose divided clock
# runs at the static offset that the zero cycle predicts, with one settling
# cycle before the cycle read. The transient pauses after each read. While
# the model's offset from the cycle read lies more than READ_TOLERANCE_PS
# from the phase read, the next cycle runs at a better phase and is read
# in turn. A step of a few picoseconds needs no settling cycle. The net
# charge of a cycle scatters by about 0.1 fC (0.25 ps) from cycle to cycle
# at ss_3v0_m40c, so a tighter tolerance chases noise there.
OFFSET_SETTLE     = 1
MAX_READS         = 4
READ_TOLERANCE_PS = 0.5
# The two clocks' edges coincide below this, since breakpoints a rounding
# error apart stop the transient.
MIN_PHASE_PS      = 0.1


def block_schedule():
    """(cycle, phase in ps, role) for every cycle of a block run."""
    cycles = [(0, SETTLE)] * SETTLE_CYCLES
    cycles += [(0, ZERO), (APART_PS, LEADING), (0, SETTLE), (-APART_PS, LAGGING)]
    return [(k + 1, *cycle) for k, cycle in enumerate(cycles)]


def curve_schedule(settle, measured):
    """(cycle, phase in ps, measured) for every cycle of the curve run."""
    cycles = []
    for k, picoseconds in enumerate(CURVE_PS):
        near = k > 0 and abs(picoseconds - CURVE_PS[k - 1]) <= NEAR_PS
        cycles += [(picoseconds, False)] * (settle - near) + [(picoseconds, True)] * measured
    return [(k + 1, *cycle) for k, cycle in enumerate(cycles)]


def edge_s(cycle):
    """Reference edge of a cycle."""
    return FIRST_S + (cycle - 1) * TREF_S


def divided_clock(phases_ps, vdd):
    """PWL of a clock whose rising edge k falls at cycle k's reference edge
    plus its phase.

    The reference is drawn by the same function with every phase zero, so
    that equal edges give equal breakpoints. Two sources whose breakpoints
    differ by a rounding error stop the transient with a timestep too small.

    Each high time is half a cycle, or half the gap to the next edge where
    that is shorter, so the phase detector always sees the clock low
    before its next edge. The clock stays low after its last edge's high
    time."""
    return "pwl(" + clock_pairs(phases_ps, vdd) + ")"


def clock_pairs(phases_ps, vdd):
    edges = [edge_s(k + 1) + ps * 1e-12 for k, ps in enumerate(phases_ps)]
    points = [(0.0, 0.0)]
    for k, edge in enumerate(edges):
        gap = edges[k + 1] - edge if k + 1 < len(edges) else TREF_S
        high = min(TREF_S, gap) / 2
        points += [(edge - EDGE_S / 2, 0.0), (edge + EDGE_S / 2, vdd),
                   (edge + high - EDGE_S / 2, vdd), (edge + high + EDGE_S / 2, 0.0)]
    return " ".join(f"{time:.9e} {value:.6g}" for time, value in points)


def cycle_window(cycle, phase_ps):
    """One reference period holding every edge and tail of a cycle."""
    start = edge_s(cycle) + min(0.0, phase_ps * 1e-12) - 1.0e-9
    return start, start + TREF_S


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
HEADER = """\
{title}
.include {header}
.include {netlist}
.include {root}/netlist/pilotpump.sp
.include {root}/benches/include/macro_nodeset.sp
.include {root}/benches/include/latch_nodeset.sp
.include {root}/benches/include/customer_loop.sp
.option reltol=1e-4 method=gear

.include {root}/benches/include/macro_fixture.sp
vref     refopen 0     {reference}
rref     refopen ref   50
vdivided divopen 0     {divided}
rdivided divopen div   50
"""

# cpout is held by a source through a 0 V sense source, so the charge that
# each edge moves lands in the source and is read whole.
BLOCKS = HEADER + """\
vsense   cpout   held  0
vtune    held    0     dc {vtune} ac 1
hsense   current 0     vsense 1

.control
set wr_singlescale
set wr_vecnames
save i(vsense) v(xdut.upb) v(xdut.dn)
let supply = @vdda[dc]
echo "supply_v = $&supply"
foreach millivolts {vtunes}
  let vt = $millivolts/1000
  alter vtune dc = $&vt
  tran 1p {stop:.6e} 0 {step}
  wrdata blocks_$millivolts i(vsense) v(xdut.upb) v(xdut.dn)
end
{test_mode}.endc
.end
"""

# Test-mode part of the block runs, for the model alone
TEST_MODE = """\
* test mode, cpout held
save all
alter vtest dc = $&supply
foreach millivolts {vtunes}
  let vt = $millivolts/1000
  alter vtune dc = $&vt
  op
  let net = i(vsense)
  echo "net_$millivolts = $&net"
  noise v(current) vtune lin 1 100k 100k 1
  let si = onoise_spectrum^2
  echo "si_$millivolts = $&si"
end
"""

# The offset runs pause and go on under the bench's control, so this deck
# has no control section.
OFFSET = HEADER + """\
vsense   cpout   held  0
vtune    held    0     dc {vtune}
.end
"""

# Test-mode net current at other trim codes, clocks stopped. Tight absolute
# tolerances, as the production tester's: with the defaults a filtered gate
# can stop a millivolt short of its solution, microamperes of net current.
TESTER = """\
{title}
.include {header}
.include {netlist}
.include {root}/netlist/pilotpump.sp
.include {root}/benches/include/macro_nodeset.sp
.option reltol=1e-4 abstol=1e-15 vntol=1e-9 method=gear

.include {root}/benches/include/macro_fixture.sp
.param test_on = 1
rref     ref     0     50
rdivided div     0     50
vsense   cpout   held  0
vtune    held    0     dc {vtune}
.end
"""

# The curve holds cpout at VTUNE as well, as the block runs do. The gain
# bench, with the customer's filter on cpout, reads about 3 % less current
# at 500 ps, a difference that is still open (design notes, section 2.9).
CURVE = HEADER + """\
vsense   cpout   held  0
vtune    held    0     dc {vtune}

.control
set wr_singlescale
set wr_vecnames
save i(vsense)
tran 1p {stop:.6e} 0 {step}
wrdata curve.txt i(vsense)
.endc
.end
"""

# ----------------------------------------------------------------------------
# Running ngspice
# ----------------------------------------------------------------------------
# The deck's title, echoed with each load, is not a message.
ECHOED  = re.compile(r"^\s*(Circuit:|Reset re-loads circuit)")
FIGURE  = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")


def label(picoseconds):
    return f"{'m' if picoseconds < 0 else 'p'}{abs(picoseconds)}"


def common(title, vdd, phases_ps):
    return dict(title=title, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                root=ROOT, reference=divided_clock([0] * len(phases_ps), vdd),
                divided=divided_clock(phases_ps, vdd), step=MAX_STEP)


def simulate(folder, name, text):
    """Run one deck in batch mode and return its printed figures."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    failures = [line for line in (result.stdout + result.stderr).splitlines()
                if FAILURE.search(line) and "-> " not in line and not ECHOED.match(line)]
    if result.returncode != 0 or failures:
        reason = failures[0].strip() if failures else f"ngspice exit {result.returncode}"
        raise SimulationError(f"{name}: {reason}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


class Session:
    """ngspice in pipe mode, for runs that pause between reads."""

    END = "@@end-of-command@@"

    def __init__(self, folder, name, text):
        (folder / f"{name}.sp").write_text(text)
        self.log = open(folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.run("set filetype=ascii")
        self.run(f"source {name}.sp")

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def run(self, command):
        self.log.write(f"> {command}\n")
        self.process.stdin.write(f"{command}\necho {self.END}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            if line.strip() == self.END:
                break
            self.log.write(line)
            lines.append(line.rstrip("\n"))
        else:
            raise SimulationError(f"ngspice ended during '{command}'")
        failures = [line for line in lines
                    if FAILURE.search(line) and "-> " not in line and not ECHOED.match(line)]
        if failures:
            raise SimulationError(f"'{command}': {failures[0].strip()}")
        return lines

    def value(self, expression):
        for line in self.run(f"print {expression}"):
            match = re.match(rf"\s*{re.escape(expression)}\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
            if match:
                try:
                    return float(match.group(1))
                except ValueError:
                    raise SimulationError(f"{expression} printed as {match.group(1)!r}") from None
        raise SimulationError(f"no value printed for {expression}")

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()


# ----------------------------------------------------------------------------
# Waveforms of the block runs
# ----------------------------------------------------------------------------
def crossings(time, first, second, start, stop):
    """Times where first - second goes through zero, as (time, rising)."""
    found = []
    for k in range(1, len(time)):
        before = first[k - 1] - second[k - 1]
        after = first[k] - second[k]
        if before < 0 <= after or before >= 0 > after:
            at = time[k - 1] + (time[k] - time[k - 1]) * before / (before - after)
            if start <= at < stop:
                found.append((at, after > before))
    return found


class Steering:
    """Switch-gate crossings of one cycle, timed as the noise bench times them.

    UP steers to cpout while upb, the gate of its output switch, sits below
    half the supply, and DOWN while dn sits above it."""

    def __init__(self, columns, start, stop, supply):
        time = columns["time"]
        half = [supply / 2] * len(time)
        self.up = crossings(time, half, columns["v(xdut.upb)"], start, stop)
        self.down = crossings(time, columns["v(xdut.dn)"], half, start, stop)
        for pair, found in (("UP", self.up), ("DOWN", self.down)):
            if [rising for _, rising in found] != [True, False]:
                raise WaveformError(f"{pair} pair does not turn on and off once in the cycle: {found}")
        self.up_on, self.up_off = self.up[0][0], self.up[1][0]
        self.down_on, self.down_off = self.down[0][0], self.down[1][0]

    @property
    def up_width(self):
        return self.up_off - self.up_on

    @property
    def down_width(self):
        return self.down_off - self.down_on


def plateau_a(columns, start, stop):
    """Mean current over a window and its drift from first to second half."""
    time, current = columns["time"], columns["i(vsense)"]
    middle = (start + stop) / 2
    first = integral(time, current, start, middle) / (middle - start)
    second = integral(time, current, middle, stop) / (stop - middle)
    return (first + second) / 2, second - first


def excess_c(columns, steering, up_a, down_a, start, stop):
    """Charge into cpout beyond the ideal steps at the gate crossings."""
    time, current = columns["time"], columns["i(vsense)"]
    measured = integral(time, current, start, stop)
    steps = up_a * overlap(steering.up_on, steering.up_off, start, stop) \
        - down_a * overlap(steering.down_on, steering.down_off, start, stop)
    return measured - steps


def overlap(on, off, start, stop):
    return max(0.0, min(off, stop) - max(on, start))


# ----------------------------------------------------------------------------
# Block parameters
# ----------------------------------------------------------------------------
COLUMNS          = ("time", "i(vsense)", "v(xdut.upb)", "v(xdut.dn)")
PLATEAU_SETTLE_S = 1.0e-9
PLATEAU_GUARD_S  = 0.2e-9
BIN_S            = 20e-12


def activity_window(cycle, phase_ps):
    """From 1 ns before a cycle's first edge to 1.9 ns after its later one."""
    phase_s = phase_ps * 1e-12
    return edge_s(cycle) + min(0.0, phase_s) - 1.0e-9, edge_s(cycle) + max(0.0, phase_s) + 1.9e-9


def leading_current(columns, window, supply, up_first):
    """Current of the pair that starts first, alone on cpout, and its drift."""
    steering = Steering(columns, *window, supply)
    if up_first:
        return plateau_a(columns, steering.up_on + PLATEAU_SETTLE_S, steering.down_on - PLATEAU_GUARD_S)
    level, drift = plateau_a(columns, steering.down_on + PLATEAU_SETTLE_S, steering.up_on - PLATEAU_GUARD_S)
    return -level, -drift


def split_charges(columns, window, supply, up_a, down_a):
    """Excess charge of the first start edge, and of everything after it."""
    steering = Steering(columns, *window, supply)
    middle = (steering.up_on + steering.down_on) / 2
    return (excess_c(columns, steering, up_a, down_a, window[0], middle),
            excess_c(columns, steering, up_a, down_a, middle, window[1]))


def profiles(columns, window, supply, up_a, down_a, width=BIN_S):
    """Excess charge in bins, split halfway between start and reset.

    Start bins are timed from UP's crossing and reset bins from UP's end,
    which is where the model puts the start and the reset."""
    steering = Steering(columns, *window, supply)
    split = ((steering.up_on + steering.down_on) / 2 + (steering.up_off + steering.down_off) / 2) / 2
    start_profile, reset_profile = [], []
    for low, high, target, origin in ((window[0], split, start_profile, steering.up_on),
                                      (split, window[1], reset_profile, steering.up_off)):
        count = max(1, round((high - low) / width))
        edges = [low + (high - low) * n / count for n in range(count + 1)]
        for left, right in zip(edges, edges[1:]):
            charge = excess_c(columns, steering, up_a, down_a, left, right)
            target.append(((left + right) / 2 - origin, charge))
    return tuple(start_profile), tuple(reset_profile), steering


def number(figures, name):
    """A printed figure as a float, or a clear error."""
    if name not in figures:
        raise model.ModelError(f"block runs printed no {name}")
    try:
        value = float(figures[name])
    except ValueError:
        raise model.ModelError(f"block figure {name} is not a number: {figures[name]!r}") from None
    if not math.isfinite(value):
        raise model.ModelError(f"block figure {name} is not finite: {figures[name]!r}")
    return value


def timing(steering, phase_ps):
    """Pump parameters of the gate timing in one cycle."""
    return dict(on_time_s=(steering.up_width + steering.down_width) / 2,
                width_difference_s=steering.up_width - steering.down_width,
                end_difference_s=steering.down_off - steering.up_off, phase_s=phase_ps * 1e-12)


def pump_at(columns, schedule, millivolts, figures, supply, test_mode=True):
    """Model parameters at one VTUNE from the cycles of its block run.

    Without the test-mode part the pump has no noise density."""
    cycles = {role: (k, ps) for k, ps, role in schedule if role != SETTLE}
    leading = activity_window(*cycles[LEADING])
    lagging = activity_window(*cycles[LAGGING])
    zero = activity_window(*cycles[ZERO])

    # currents of each pair alone
    up_a, up_drift = leading_current(columns, leading, supply, True)
    down_a, down_drift = leading_current(columns, lagging, supply, False)

    # each pair's start edge alone, and the reset read after each
    up_on, after_up = split_charges(columns, leading, supply, up_a, down_a)
    down_on, after_down = split_charges(columns, lagging, supply, up_a, down_a)
    reset_reads = (after_up - down_on, after_down - up_on)

    # both pairs together at zero error
    start_profile, reset_profile, steering = profiles(columns, zero, supply, up_a, down_a)
    noise = number(figures, f"si_{millivolts}") if test_mode else 0.0
    pump = model.Pump(up_a=up_a, down_a=down_a, start_profile=start_profile, reset_profile=reset_profile,
                      noise_a2_hz=noise, **timing(steering, 0.0))

    print(f"# {millivolts} mV  UP {up_a * 1e6:.3f} uA (drift {up_drift * 1e6:+.3f})  "
          f"DOWN {down_a * 1e6:.3f} uA (drift {down_drift * 1e6:+.3f})  "
          f"UP less DOWN {(up_a - down_a) * 1e6:+.3f} uA")
    if test_mode:
        test_mode_a = number(figures, f"net_{millivolts}")
        print(f"# {millivolts} mV  in test mode {test_mode_a * 1e6:+.3f} uA")
        print(f"test_mode_ua_{millivolts} = {test_mode_a * 1e6:.4f}")
    print(f"# {millivolts} mV  alone: UP start {up_on * 1e15:+.2f} fC  DOWN start {down_on * 1e15:+.2f} fC  "
          f"reset {reset_reads[0] * 1e15:+.2f} and {reset_reads[1] * 1e15:+.2f} fC")
    print(f"# {millivolts} mV  together: start {pump.start_charge_c * 1e15:+.2f} fC  "
          f"reset {pump.reset_charge_c * 1e15:+.2f} fC  DOWN starts {pump.read_lead_s * 1e12:+.2f} ps "
          f"and ends {pump.end_difference_s * 1e12:+.2f} ps after UP")
    for name, value in (("up_ua", up_a * 1e6), ("down_ua", down_a * 1e6),
                        ("t_on_ps", pump.on_time_s * 1e12), ("width_difference_ps", pump.width_difference_s * 1e12),
                        ("up_start_fc", up_on * 1e15), ("down_start_fc", down_on * 1e15),
                        ("start_fc", pump.start_charge_c * 1e15), ("reset_fc", pump.reset_charge_c * 1e15),
                        ("doublet_fc", pump.doublet_charge_c * 1e15)):
        print(f"{name}_{millivolts} = {value:.4f}")
    return pump


# ----------------------------------------------------------------------------
# Edges at the static offset
# ----------------------------------------------------------------------------
def read_phase(picoseconds, on_time_s):
    """A phase for the divided clock, on a 0.01 ps grid."""
    if not abs(picoseconds) * 1e-12 < on_time_s / 2:
        raise model.ModelError(f"static offset {picoseconds:.2f} ps lies outside half the "
                               f"on-time, {on_time_s * 1e12:.1f} ps")
    if abs(picoseconds) < MIN_PHASE_PS:
        return 0.0
    return round(picoseconds, 2)


def next_phase_ps(reads):
    """Next phase to read, from (phase read, model's offset) pairs in ps.

    A secant through the last two reads finds the phase at which the
    model's offset equals the phase read. Where its slope lies far from
    -1, the edges changed sharply between the reads, and the model's last
    offset is taken instead."""
    (before, before_offset), (last, last_offset) = reads[-2:]
    if last != before:
        slope = ((last_offset - last) - (before_offset - before)) / (last - before)
        if -2.0 < slope < -0.5:
            return last - (last_offset - last) / slope
    return last_offset


def fundamental_a(columns, start, stop, fref=model.FREF_HZ):
    """Amplitude at fref of the net current over one cycle's window."""
    omega = 2 * math.pi * fref
    product = [current * cmath.exp(-1j * omega * moment)
               for moment, current in zip(columns["time"], columns["i(vsense)"])]
    return 2 * fref * abs(integral(columns["time"], product, start, stop))


class Reading:
    """One cycle of an offset run, read into the model."""

    def __init__(self, columns, cycle, phase_ps, supply, pump):
        window = activity_window(cycle, phase_ps)
        start_profile, reset_profile, steering = profiles(columns, window, supply, pump.up_a, pump.down_a)
        self.phase_ps = phase_ps
        self.pump = replace(pump, start_profile=start_profile, reset_profile=reset_profile,
                            **timing(steering, phase_ps))
        self.offset_ps = model.static_offset_s(self.pump) * 1e12

        # the cycle read, by the transistors and by the model
        modelled = model.cycle(self.pump, phase_ps * 1e-12)
        self.net_c = integral(columns["time"], columns["i(vsense)"], *window)
        self.model_net_c = modelled.charge_c()
        self.fundamental_a = fundamental_a(columns, *window)
        self.model_fundamental_a = modelled.harmonic_a(1)


def read_at_offset(folder, vdd, millivolts, pump, supply):
    """The reading of a cycle at the static offset, from an offset run."""
    name = f"offset_{millivolts}"
    phase = read_phase(model.static_offset_s(pump) * 1e12, pump.on_time_s)
    reads = [(0.0, model.static_offset_s(pump) * 1e12)]
    phases = [phase] * (OFFSET_SETTLE + MAX_READS)
    stop = activity_window(len(phases), phase)[1] + 20e-12
    text = OFFSET.format(**common(f"* pilotpump model: edges at the offset, {millivolts} mV", vdd, phases),
                         vtune=millivolts / 1000)
    with Session(folder, name, text) as session:
        session.run("set wr_singlescale")
        session.run("set wr_vecnames")
        session.run("save i(vsense) v(xdut.upb) v(xdut.dn)")
        cycle = OFFSET_SETTLE + 1
        session.run(f"stop when time > {activity_window(cycle, phase)[1]:.9e}")
        session.run(f"tran 1p {stop:.6e} 0 {MAX_STEP}")
        while True:
            session.run(f"wrdata {name} i(vsense) v(xdut.upb) v(xdut.dn)")
            reading = Reading(read_columns(folder / name, COLUMNS), cycle, phase, supply, pump)
            reads.append((phase, reading.offset_ps))
            print(f"# {millivolts} mV  read at {phase:+.2f} ps: offset {reading.offset_ps:+.3f} ps, "
                  f"net {reading.net_c * 1e15:+.3f} fC (model {reading.model_net_c * 1e15:+.3f}), "
                  f"at fref {reading.fundamental_a * 1e6:.3f} uA (model {reading.model_fundamental_a * 1e6:.3f})")
            if abs(reading.offset_ps - phase) <= READ_TOLERANCE_PS:
                return reading
            if cycle == len(phases):
                raise model.ModelError(f"{millivolts} mV: after {MAX_READS} reads the offset "
                                       f"{reading.offset_ps:.2f} ps is still {reading.offset_ps - phase:+.2f} ps "
                                       f"from the phase read")

            # next cycle at a better phase
            phase = read_phase(next_phase_ps(reads), pump.on_time_s)
            phases[cycle:] = [phase] * (len(phases) - cycle)
            cycle += 1
            session.run(f"alter @vdivided[pwl] = [ {clock_pairs(phases, vdd)} ]")
            session.run("delete all")
            session.run(f"stop when time > {activity_window(cycle, phase)[1]:.9e}")
            session.run("resume")


# ----------------------------------------------------------------------------
# Worst residual at the VTUNE ends
# ----------------------------------------------------------------------------
# The range row allows 3 % of Icp at the ends after trim. The model picks
# the sign whose spur is worse, and the tester's DC points find the code
# whose residual lies nearest to it, walking from the code that the
# nominal step predicts until the readings pass the target.
END_RESIDUAL = 0.03
TRIM_STEP    = 0.005             # nominal DOWN step, share of Icp
NOMINAL_CODE = 16
CODES        = range(32)
MAX_CODES    = 6


def worse_sign(plus_dbc, minus_dbc):
    """+1 or -1, whichever residual sign gives the higher spur."""
    for value in (plus_dbc, minus_dbc):
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise model.ModelError(f"spur is not a number: {value!r}")
    return 1 if plus_dbc >= minus_dbc else -1


def nearest_code(residuals, target):
    """Code whose residual lies nearest the target, from readings that
    bracket it."""
    for code, residual in residuals.items():
        if code not in CODES or not isinstance(residual, (int, float)) or not math.isfinite(residual):
            raise model.ModelError(f"trim reading at code {code!r} is not usable: {residual!r}")
    if not residuals or not min(residuals.values()) <= target <= max(residuals.values()):
        raise model.ModelError(f"trim readings {residuals} do not bracket {target:+.4f}")
    return min(residuals, key=lambda code: (abs(residuals[code] - target), code))


def first_code(net16_a, target):
    """Code that the nominal step predicts for a target residual."""
    return round(NOMINAL_CODE + (net16_a / model.ICP_A - target) / TRIM_STEP)


def next_code(residuals, target):
    """Code to read next, or None once the readings bracket the target."""
    if min(residuals.values()) <= target <= max(residuals.values()):
        return None
    last = list(residuals)[-1]
    # a higher code draws more DOWN current
    return last + 1 if residuals[last] > target else last - 1


def read_trim(session, vdd, millivolts, net16_a, target):
    """Test-mode residuals at codes around the target, as a share of Icp."""
    session.run(f"alter vtune dc = {millivolts / 1000}")
    residuals = {}
    code = first_code(net16_a, target)
    while code is not None:
        if code not in CODES or len(residuals) == MAX_CODES:
            raise model.ModelError(f"{millivolts} mV: no trim code reaches {100 * target:+.0f} %, "
                                   f"readings {residuals}")
        for pin, level in trim_levels(code, vdd).items():
            session.run(f"alter v{pin} dc = {level}")
        session.run("op")
        for node, raw in SETTLED:
            across = session.value(f"v({node})") - session.value(f"v({raw})")
            if abs(across) > SETTLED_V:
                raise SimulationError(f"{millivolts} mV, code {code}: {node} sits {across * 1e6:.1f} uV "
                                      f"from {raw}, a false operating point")
        net = session.value("i(vsense)")
        residuals[code] = net / model.ICP_A
        print(f"# {millivolts} mV  code {code}: {net * 1e6:+.3f} uA ({100 * residuals[code]:+.3f} %)")
        code = next_code(residuals, target)
    return residuals


# ----------------------------------------------------------------------------
# Transistor curve
# ----------------------------------------------------------------------------
def curve_averages(columns, schedule):
    """Average current of each phase over its measured cycles."""
    time, current = columns["time"], columns["i(vsense)"]
    averages = {}
    for picoseconds in CURVE_PS:
        measured = [k for k, ps, kept in schedule if ps == picoseconds and kept]
        if not measured:
            raise WaveformError(f"phase {picoseconds} ps has no measured cycle")
        charge = sum(integral(time, current, *cycle_window(k, picoseconds)) for k in measured)
        averages[picoseconds] = charge / (len(measured) * TREF_S)
    return averages


# ----------------------------------------------------------------------------
# Model figures
# ----------------------------------------------------------------------------
# Worst post-trim residuals: the trim row's 1 % at the tester's VTUNE, the
# range row's 3 % at the VTUNE ends.
SPUR_CASES = ((1500, 0.01), (1500, -0.01), (600, 0.03), (600, -0.03), (2400, 0.03), (2400, -0.03))


def cycles_setting(name, default):
    """Curve cycles from the environment, for the longer check run."""
    text = os.environ.get(name, str(default))
    if not text.isdigit() or int(text) < 1:
        raise model.ModelError(f"{name} must be a whole number of cycles, not {text!r}")
    return int(text)


def block_runs(folder, vdd, test_mode):
    """Pumps of the zero cycles at every VTUNE, the block figures and the supply."""
    schedule = block_schedule()
    stop = max(activity_window(k, ps)[1] for k, ps, _ in schedule) + 20e-12
    vtunes = " ".join(str(mv) for mv in VTUNES_MV)
    figures = simulate(folder, "blocks", BLOCKS.format(
        **common("* pilotpump model: block runs", vdd, [ps for _, ps, _ in schedule]),
        vtune=VTUNES_MV[0] / 1000, stop=stop, vtunes=vtunes,
        test_mode=TEST_MODE.format(vtunes=vtunes) if test_mode else ""))
    supply = number(figures, "supply_v")
    zero = {mv: pump_at(read_columns(folder / f"blocks_{mv}", COLUMNS), schedule, mv, figures, supply, test_mode)
            for mv in VTUNES_MV}
    return zero, figures, supply


def edges():
    """Largest edge-charge doublet of the zero cycles, block runs alone.

    The edge_doublet row reads this short run, so that a fault planted in
    the pairs reruns the block transients and nothing more."""
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    (folder / ".spiceinit").write_text(spiceinit())
    zero, _, _ = block_runs(folder, float(os.environ["SIGNOFF_VDD"]), test_mode=False)
    print(f"doublet_max_fc = {max(abs(pump.doublet_charge_c) for pump in zero.values()) * 1e15:.3f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    (folder / ".spiceinit").write_text(spiceinit())
    vdd = float(os.environ["SIGNOFF_VDD"])

    # block runs
    zero, figures, supply = block_runs(folder, vdd, test_mode=True)
    typical = zero[CURVE_MV]

    # figures of the zero cycles
    loop = model.Loop()
    floors = [model.floor_dbc_hz(zero[mv], loop) for mv in VTUNES_MV]
    print(f"floor_dbc = {max(floors):.3f}")

    # edges at the static offset
    pumps = {}
    for mv in VTUNES_MV:
        last = read_at_offset(folder, vdd, mv, zero[mv], supply)
        pumps[mv] = last.pump
        print(f"# {mv} mV  at the offset: start {last.pump.start_charge_c * 1e15:+.2f} fC  "
              f"reset {last.pump.reset_charge_c * 1e15:+.2f} fC  doublet {last.pump.doublet_charge_c * 1e15:+.2f} fC  "
              f"t_on {last.pump.on_time_s * 1e12:.2f} ps  DOWN starts {last.pump.read_lead_s * 1e12:+.2f} ps "
              f"and ends {last.pump.end_difference_s * 1e12:+.2f} ps after UP")
        for name, value in (("offset_zero", model.static_offset_s(zero[mv]) * 1e12),
                            ("read_phase", last.phase_ps), ("offset", last.offset_ps)):
            print(f"{name}_{mv}_ps = {value:.3f}")
        print(f"net_read_{mv}_fc = {last.net_c * 1e15:.4f}")
        print(f"spur_code16_{mv}_dbc = {model.spur_dbc(pumps[mv], loop):.3f}")

    # model
    spurs = [(f"{mv} mV {100 * residual:+.0f} %", model.spur_dbc(pumps[mv].with_residual(residual), loop))
             for mv, residual in SPUR_CASES]
    for case, spur in spurs:
        print(f"# spur at {case}: {spur:.2f} dBc")
    worst_case, worst = model.worst_spur(spurs)
    print(f"# worst spur at {worst_case}")
    print(f"spur_dbc = {worst:.3f}")
    print(f"spur_code16_dbc = {model.spur_dbc(pumps[CURVE_MV], loop):.3f}")
    print(f"offset_ps = {model.static_offset_s(pumps[CURVE_MV]) * 1e12:.3f}")

    # worst residual at the ends, read by the tester
    text = TESTER.format(title="* pilotpump model: trim codes in test mode", header=os.environ["SIGNOFF_HEADER"],
                         netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, vtune=ENDS_MV[0] / 1000)
    with Session(folder, "tester", text) as session:
        for mv in ENDS_MV:
            plus, minus = (model.spur_dbc(pumps[mv].with_residual(sign * END_RESIDUAL), loop) for sign in (1, -1))
            target = worse_sign(plus, minus) * END_RESIDUAL
            print(f"# {mv} mV  worse spur at {100 * target:+.0f} %")
            residuals = read_trim(session, vdd, mv, number(figures, f"net_{mv}"), target)
            code = nearest_code(residuals, target)
            print(f"worst_code_{mv} = {code}")
            print(f"worst_residual_{mv}_pct = {100 * residuals[code]:.4f}")
            print(f"spur_worst_{mv}_dbc = {model.spur_dbc(pumps[mv].with_residual(residuals[code]), loop):.3f}")

    # transistor curve
    settle = cycles_setting("MODEL_CURVE_SETTLE", 1)
    measured = cycles_setting("MODEL_CURVE_MEASURED", 1)
    schedule = curve_schedule(settle, measured)
    stop = max(cycle_window(k, ps)[1] for k, ps, _ in schedule) + 20e-12
    simulate(folder, "curve", CURVE.format(
        **common("* pilotpump model: average current over phase", vdd, [ps for _, ps, _ in schedule]),
        vtune=CURVE_MV / 1000, stop=stop))
    averages = curve_averages(read_columns(folder / "curve.txt", ("time", "i(vsense)")), schedule)
    print(f"# curve: {settle} settling ({settle - 1} within {NEAR_PS} ps of the phase before) "
          f"and {measured} measured cycles a phase")
    worst_ua = 0.0
    for picoseconds in CURVE_PS:
        transistors_ua = averages[picoseconds] * 1e6
        model_ua = model.average_current_a(typical, picoseconds * 1e-12) * 1e6
        print(f"# {picoseconds:+5d} ps  transistors {transistors_ua:+9.3f} uA  model {model_ua:+9.3f} uA")
        print(f"curve_{label(picoseconds)}_ua = {transistors_ua:.4f}")
        worst_ua = max(worst_ua, abs(model_ua - transistors_ua))
    print(f"curve_error_ua = {worst_ua:.4f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["edges"]:
            edges()
        elif sys.argv[1:]:
            raise model.ModelError(f"unknown mode {' '.join(sys.argv[1:])}, only edges")
        else:
            main()
    except (SimulationError, WaveformError, model.ModelError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
