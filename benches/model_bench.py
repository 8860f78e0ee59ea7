#!/usr/bin/env python3
# ============================================================================
# model_bench.py : block runs, transistor curve and the error model
# ============================================================================

import math
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from pilotpump import model                                 # noqa: E402
from tester import FAILURE, SimulationError, spiceinit      # noqa: E402
from waveform import WaveformError, integral, read_columns  # noqa: E402

TREF_S     = model.TREF_S
EDGE_S     = 100e-12             # clock edges, as the other benches drive them
VTUNES_MV  = (600, 1500, 2400)
CURVE_MV   = 1500
CURVE_PS   = (-500, -250, -100, -25, -5, 5, 25, 100, 250, 500)
MAX_STEP   = "10p"

# ----------------------------------------------------------------------------
# Schedules
# ----------------------------------------------------------------------------
# Each run is one transient in which the divided clock's phase changes from
# cycle to cycle, so that a phase error costs a settling cycle and a read
# cycle, not a run of its own from the operating point. Cycle k has its
# reference edge at k Tref.
#
# Block run, cpout held: at each VTUNE, one transient from the operating
# point there, with a cycle at zero error after three settling cycles, one
# with UP leading by 2 ns and, after one more cycle at zero, one with DOWN
# leading by 2 ns. The zero cycle comes first because a 2 ns pulse kicks
# the cascode biases for about two cycles. Going through zero between the
# leads keeps every two divided edges at least Tref - 2 ns apart. VTUNE
# never moves inside a transient: a step of cpout couples into the 1 ms
# gate filters and leaves the pump current off by microamperes.
APART_PS      = 2000
SETTLE_CYCLES = 3
CURVE_START   = 2
LEADING, ZERO, LAGGING, SETTLE = "leading", "zero", "lagging", "settle"


def block_schedule():
    """(cycle, phase in ps, role) for every cycle of a block run."""
    cycles = [(0, SETTLE)] * SETTLE_CYCLES
    cycles += [(0, ZERO), (APART_PS, LEADING), (0, SETTLE), (-APART_PS, LAGGING)]
    return [(k + 1, *cycle) for k, cycle in enumerate(cycles)]


def curve_schedule(settle, measured):
    """(cycle, phase in ps, measured) for every cycle of the curve run."""
    cycles = [(CURVE_PS[0], False)] * CURVE_START
    for picoseconds in CURVE_PS:
        cycles += [(picoseconds, False)] * settle + [(picoseconds, True)] * measured
    return [(k + 1, *cycle) for k, cycle in enumerate(cycles)]


def divided_clock(phases_ps, vdd):
    """PWL of a clock whose rising edge k falls at k Tref plus its phase.

    The reference is drawn by the same function with every phase zero, so
    that equal edges give equal breakpoints. Two sources whose breakpoints
    differ by a rounding error stop the transient with a timestep too small.

    Each high time is half a cycle, or half the gap to the next edge where
    that is shorter, so the phase detector always sees the clock low
    before its next edge. The clock stays low after its last edge's high
    time."""
    edges = [(k + 1) * TREF_S + ps * 1e-12 for k, ps in enumerate(phases_ps)]
    points = [(0.0, 0.0)]
    for k, edge in enumerate(edges):
        gap = edges[k + 1] - edge if k + 1 < len(edges) else TREF_S
        high = min(TREF_S, gap) / 2
        points += [(edge - EDGE_S / 2, 0.0), (edge + EDGE_S / 2, vdd),
                   (edge + high - EDGE_S / 2, vdd), (edge + high + EDGE_S / 2, 0.0)]
    return pwl(points)


def pwl(points):
    pairs = " ".join(f"{time:.9e} {value:.6g}" for time, value in points)
    return "pwl(" + pairs + ")"


def cycle_window(cycle, phase_ps):
    """One reference period holding every edge and tail of a cycle."""
    start = cycle * TREF_S + min(0.0, phase_ps * 1e-12) - 1.0e-9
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
foreach millivolts {vtunes}
  let vt = $millivolts/1000
  alter vtune dc = $&vt
  tran 1p {stop:.6e} 0 {step}
  wrdata blocks_$millivolts i(vsense) v(xdut.upb) v(xdut.dn)
end

* test mode, cpout held
save all
let supply = @vdda[dc]
echo "supply_v = $&supply"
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
.endc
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
    return cycle * TREF_S + min(0.0, phase_s) - 1.0e-9, cycle * TREF_S + max(0.0, phase_s) + 1.9e-9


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


def pump_at(columns, schedule, millivolts, figures):
    """Model parameters at one VTUNE from the cycles of its block run."""
    cycles = {role: (k, ps) for k, ps, role in schedule if role != SETTLE}
    leading = activity_window(*cycles[LEADING])
    lagging = activity_window(*cycles[LAGGING])
    zero = activity_window(*cycles[ZERO])

    supply = number(figures, "supply_v")

    # currents of each pair alone
    up_a, up_drift = leading_current(columns, leading, supply, True)
    down_a, down_drift = leading_current(columns, lagging, supply, False)

    # each pair's start edge alone, and the reset read after each
    up_on, after_up = split_charges(columns, leading, supply, up_a, down_a)
    down_on, after_down = split_charges(columns, lagging, supply, up_a, down_a)
    reset_reads = (after_up - down_on, after_down - up_on)

    # both pairs together at zero error
    start_profile, reset_profile, steering = profiles(columns, zero, supply, up_a, down_a)
    pump = model.Pump(up_a=up_a, down_a=down_a,
                      on_time_s=(steering.up_width + steering.down_width) / 2,
                      width_difference_s=steering.up_width - steering.down_width,
                      start_profile=start_profile, reset_profile=reset_profile,
                      noise_a2_hz=number(figures, f"si_{millivolts}"))

    test_mode_a = number(figures, f"net_{millivolts}")
    print(f"# {millivolts} mV  UP {up_a * 1e6:.3f} uA (drift {up_drift * 1e6:+.3f})  "
          f"DOWN {down_a * 1e6:.3f} uA (drift {down_drift * 1e6:+.3f})  "
          f"UP less DOWN {(up_a - down_a) * 1e6:+.3f} uA, in test mode {test_mode_a * 1e6:+.3f} uA")
    print(f"# {millivolts} mV  alone: UP start {up_on * 1e15:+.2f} fC  DOWN start {down_on * 1e15:+.2f} fC  "
          f"reset {reset_reads[0] * 1e15:+.2f} and {reset_reads[1] * 1e15:+.2f} fC")
    print(f"# {millivolts} mV  together: start {pump.start_charge_c * 1e15:+.2f} fC  "
          f"reset {pump.reset_charge_c * 1e15:+.2f} fC")
    for name, value in (("up_ua", up_a * 1e6), ("down_ua", down_a * 1e6), ("test_mode_ua", test_mode_a * 1e6),
                        ("t_on_ps", pump.on_time_s * 1e12), ("width_difference_ps", pump.width_difference_s * 1e12),
                        ("up_start_fc", up_on * 1e15), ("down_start_fc", down_on * 1e15),
                        ("start_fc", pump.start_charge_c * 1e15), ("reset_fc", pump.reset_charge_c * 1e15),
                        ("doublet_fc", pump.doublet_charge_c * 1e15)):
        print(f"{name}_{millivolts} = {value:.4f}")
    return pump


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


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    (folder / ".spiceinit").write_text(spiceinit())
    vdd = float(os.environ["SIGNOFF_VDD"])

    # block runs
    schedule = block_schedule()
    stop = max(activity_window(k, ps)[1] for k, ps, _ in schedule) + 20e-12
    figures = simulate(folder, "blocks", BLOCKS.format(
        **common("* pilotpump model: block runs", vdd, [ps for _, ps, _ in schedule]),
        vtune=VTUNES_MV[0] / 1000, stop=stop, vtunes=" ".join(str(mv) for mv in VTUNES_MV)))
    pumps = {mv: pump_at(read_columns(folder / f"blocks_{mv}", COLUMNS), schedule, mv, figures)
             for mv in VTUNES_MV}
    typical = pumps[CURVE_MV]

    # model
    loop = model.Loop()
    spurs = [(f"{mv} mV {100 * residual:+.0f} %", model.spur_dbc(pumps[mv].with_residual(residual), loop))
             for mv, residual in SPUR_CASES]
    for case, spur in spurs:
        print(f"# spur at {case}: {spur:.2f} dBc")
    worst_case, worst = model.worst_spur(spurs)
    print(f"# worst spur at {worst_case}")
    print(f"spur_dbc = {worst:.3f}")
    print(f"spur_code16_dbc = {model.spur_dbc(typical, loop):.3f}")
    print(f"offset_ps = {model.static_offset_s(typical) * 1e12:.3f}")
    print(f"doublet_max_fc = {max(abs(pump.doublet_charge_c) for pump in pumps.values()) * 1e15:.3f}")
    floors = [model.floor_dbc_hz(pumps[mv], loop) for mv in VTUNES_MV]
    print(f"floor_dbc = {max(floors):.3f}")

    # transistor curve
    settle = cycles_setting("MODEL_CURVE_SETTLE", 1)
    measured = cycles_setting("MODEL_CURVE_MEASURED", 1)
    schedule = curve_schedule(settle, measured)
    stop = max(cycle_window(k, ps)[1] for k, ps, _ in schedule) + 20e-12
    simulate(folder, "curve", CURVE.format(
        **common("* pilotpump model: average current over phase", vdd, [ps for _, ps, _ in schedule]),
        vtune=CURVE_MV / 1000, stop=stop))
    averages = curve_averages(read_columns(folder / "curve.txt", ("time", "i(vsense)")), schedule)
    print(f"# curve: {settle} settling and {measured} measured cycles a phase")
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
        main()
    except (SimulationError, WaveformError, model.ModelError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
