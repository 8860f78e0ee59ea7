# ============================================================================
# tester.py : production tester on one ngspice session
# ============================================================================

import contextlib
import math
import os
import pathlib
import re
import subprocess
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]

ICP_UA = 400.0
TRIM_PINS = ("trim4", "trim3", "trim2", "trim1", "trim0")
TESTER_VDD = 3.3
TESTER_TEMP = 27.0
TESTER_VTUNE = 1.5
# Reach every point by a two-point temperature sweep, even at 27 C. A plain
# operating point of the extracted macro often fails at 27 C after minutes
# of gmin and source stepping, and a sweep that starts cold at 27.0 C takes
# longer than one from 27.5 C.
START_OFFSETS = (0.5, -0.5, 1.5, -1.5, 4.0, -4.0)

# The second way steps exactly 5 C. ngspice adds the step to the
# temperature at each point, so a step such as 4.79 C ends one point short
# of the corner, and the last point read would be 80.2 C for 85 C.
FINE_STEP = 5.0

# The second way starts hot. From the tester's solution at 3.0 V, starts
# from -40 to 85 C took 5 to 13 s of gmin stepping, or failed, and starts
# at 110 and 135 C about 1 s. At 112 C leakage holds pgate 28 uV from its
# raw gate, past SETTLED_V, so a solution kept at the tester's condition
# is taken at 87 C.
FINE_HOT_C      = 110.0
FINE_ROOT_STEPS = 12

# The gate filters and the power-on delay carry only leakage at DC, a few uV
# at 85 C. A point with more across them is false: a cold start can end
# there and stay, and so can ngspice's transient fallback, which runs 10 us
# against the power-on delay's 97 us.
SETTLED_V = 20e-6
SETTLED = (("xdut.pgate", "xdut.pgate_raw"), ("xdut.ngate", "xdut.ngate_raw"),
           ("xdut.xbias.por", "xdut.xbias.charge"))

# Starting guesses kept from a solution leave out the DAC's switch nodes,
# which follow the code (with them, a guess from another code failed), and
# the nodes that the VTUNE sources hold.
NOT_KEPT = re.compile(r"#|xdac\.(on|off)\d|xdac\.unit\dout|^v\((held|cpout|step)\)$")

# Transient read of a point that no DC analysis reaches: the source moves
# from the tester's VTUNE in RAMP_S and the reading waits the tester's
# 10 ms, five time constants of the slowest gate filter. The current may
# move at most DRIFT_UA over the last LATE_S.
RAMP_S     = 1e-3
WAIT_S     = 10e-3
MAX_STEP_S = 50e-6
LATE_S     = 1e-3
DRIFT_UA   = 0.01

# Second way over the whole range: the source ramps from the tester's VTUNE
# to each end at RAMP_V_S, and the current is read as it passes each point.
# At 200 V/s the DOWN gate filter lagged its raw gate by 29 uV at 0.6 V,
# about 0.1 uA of net current, so the ramp is twenty times slower.
RAMP_V_S    = 10.0
RAMP_STEP_S = 0.5e-3

# A singular matrix on the way to an operating point is only a warning;
# ngspice says "error" or "aborted" when the analysis really fails.
FAILURE = re.compile(r"error|aborted|timestep too small|no convergence|"
                     r"not found|cannot|no such vector", re.IGNORECASE)


class SimulationError(Exception):
    pass


# ----------------------------------------------------------------------------
# Test-mode fixture
# ----------------------------------------------------------------------------
# cpout is held by a source through a 0 V sense source, as the tester does.
# The clocks are stopped and test is high, so UP and DOWN are both on.
FIXTURE = """\
* pilotpump production tester
.include {header}
.include condition.sp
.include {netlist}
.include {root}/netlist/pilotpump.sp
.include {root}/benches/include/macro_nodeset.sp
.include anchor.sp
* Tight absolute tolerances: with the defaults, a temperature step left the
* filtered gates 1 mV short of the solution behind their 18 Mohm resistors,
* which read as 5 uA of net current.
.option reltol=1e-4 abstol=1e-15 vntol=1e-9 method=gear

.include {root}/benches/include/macro_fixture.sp
.param test_on = 1
rref     ref     0       50
rdiv     div     0       50
vsense   cpout   held    0
vtune    held    step    {vtune}
* Moves VTUNE in a transient read, and is 0 V in every DC analysis.
vstep    step    0       dc 0  pwl(0 0 1 0)
.end
"""


def trim_levels(code, vdd):
    return {pin: vdd if code >> (4 - bit) & 1 else 0.0 for bit, pin in enumerate(TRIM_PINS)}


def spiceinit():
    osdi = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Session
# ----------------------------------------------------------------------------
class Deck:
    """One copy of the tester deck, its guesses and what is set on it.

    ic holds the point it was started from as .ic lines, for a transient
    deck of the same code, and ic_code that code."""

    def __init__(self, vdd, lines):
        self.vdd = vdd
        self.lines = lines
        self.ic = []
        self.ic_code = None
        self.supply = vdd
        self.pins = None
        self.vtune = TESTER_VTUNE
        self.dirty = False


class Session:
    """ngspice in pipe mode, so that one mismatch sample serves every read.

    Loading the deck costs as much as two reads, so decks stay loaded and
    setcirc moves between them: a cold one at each supply, one kept at each
    condition, and those that start the second way. The present supply,
    code and VTUNE are set on a deck as it is taken up. A point that fails
    or ends false leaves state behind that spoils the next analysis on the
    same deck (at ss_3v0_m40c sample 20 a transient after a failed DC point
    ended with pgate 3.1 mV off its raw gate), so such a deck is loaded
    again before its next use, as is every deck after ngspice restarted.
    Every transient runs on a deck of its own, loaded for it."""

    END = "@@end-of-command@@"

    def __init__(self, workdir):
        self.workdir = pathlib.Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        (self.workdir / ".spiceinit").write_text(spiceinit())
        self.fixture = self.workdir / "tester.sp"
        self.fixture.write_text(FIXTURE.format(header=os.environ["SIGNOFF_HEADER"],
                                               netlist=os.environ["SIGNOFF_NETLIST"],
                                               root=ROOT, vtune=TESTER_VTUNE))
        self.vdd = None
        self.temp = None
        self.code = None
        self.vtune = TESTER_VTUNE
        self.cold = {}              # supply -> deck with no kept guesses
        self.kept = {}              # (vdd, temp) -> deck started from the first point there
        self.roots = {}             # (vdd, temp) -> deck kept away from a point, or None
        self.scaled = {}            # (condition, vdd) -> kept guesses scaled to vdd
        self.transient = {}         # (vdd, temp, code) -> the tester's point as .ic lines
        self.reads = {}             # (vdd, temp, code, vtune) -> first-way net current
        self.log = open(self.workdir / "tester.log", "w")
        self.started = time.monotonic()
        self.start()

    def start(self):
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.workdir,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.decks = []             # newest first, as setcirc counts them
        self.deck = None
        self.run("set filetype=ascii")

    def run(self, command):
        self.log.write(f"> {command}\n")
        self.process.stdin.write(f"{command}\necho {self.END}\n")
        self.process.stdin.flush()
        lines = []
        ended = True
        for line in self.process.stdout:
            if line.strip() == self.END:
                ended = False
                break
            self.log.write(line)
            lines.append(line.rstrip("\n"))
        if ended:
            raise SimulationError(f"ngspice ended during '{command}'")
        self.log.write(f"# {time.monotonic() - self.started:.1f} s\n")
        failures = [line for line in lines if FAILURE.search(line) and "-> " not in line]
        if failures:
            raise SimulationError(f"'{command}': {failures[0].strip()}")
        return lines

    def value(self, expression):
        for line in self.run(f"print {expression}"):
            match = re.match(rf"\s*{re.escape(expression)}\s*=\s*(\S+)", line, re.IGNORECASE)
            if match:
                return float(match.group(1))
        raise SimulationError(f"no value printed for {expression}")

    def condition(self, vdd, temp):
        self.vdd = vdd
        self.temp = temp

    def set_code(self, code):
        self.code = code
        self.apply()

    def set_vtune(self, vtune):
        self.vtune = vtune
        self.apply()

    # ------------------------------------------------------------------------
    # Decks
    # ------------------------------------------------------------------------
    def load(self, lines):
        """A new deck at this supply with these guesses, in use."""
        deck = Deck(self.vdd, lines)
        self.use(deck)
        return deck

    def use(self, deck):
        """Make deck the circuit of the next analysis."""
        if deck.dirty:
            self.drop(deck)
            deck.dirty = False
        if deck not in self.decks:
            (self.workdir / "condition.sp").write_text(f".param vdd={deck.vdd}\n")
            (self.workdir / "anchor.sp").write_text("".join(line + "\n" for line in deck.lines))
            self.run(f"source {self.fixture.name}")
            self.decks.insert(0, deck)
            self.deck = deck
            deck.supply, deck.pins, deck.vtune = deck.vdd, None, TESTER_VTUNE
            self.run(f"option temp={TESTER_TEMP}")
        elif deck is not self.deck:
            self.select(deck)
        self.apply()

    def select(self, deck):
        for line in self.run(f"setcirc {self.decks.index(deck) + 1}"):
            if "no such circuit" in line:
                raise SimulationError(f"setcirc: {line.strip()}")
        self.deck = deck

    def drop(self, deck):
        if deck in self.decks:
            self.select(deck)
            self.run("remcirc")
            self.decks.remove(deck)
            self.deck = None

    def apply(self):
        """Set the present supply, code and VTUNE on the deck in use.

        A deck may serve another supply than the one it was loaded at. The
        supplies' time functions are set as well, because ngspice's
        transient fallback of an operating point starts from them."""
        deck = self.deck
        if deck is None or self.vdd is None:
            return
        if deck.supply != self.vdd:
            for source in ("vdda", "vddd"):
                self.run(f"alter {source} dc={self.vdd}")
                self.run(f"alter @{source}[pwl] = [ 0 {self.vdd} 1n {self.vdd} ]")
            self.run(f"alter vtest dc={self.vdd}")
            deck.supply = self.vdd
        if self.code is not None and deck.pins != (self.vdd, self.code):
            for pin, level in trim_levels(self.code, self.vdd).items():
                self.run(f"alter v{pin} dc={level}")
            deck.pins = (self.vdd, self.code)
        if deck.vtune != self.vtune:
            self.run(f"alter vtune dc={self.vtune}")
            deck.vtune = self.vtune

    def cold_deck(self):
        """Deck with no kept guesses at this supply, whose nodesets follow it."""
        if self.vdd not in self.cold:
            self.cold[self.vdd] = self.load([])
        return self.cold[self.vdd]

    def anchor(self):
        """Keep the last point as the starting guess at this condition.

        A cold start of the extracted macro takes seconds of gmin stepping,
        and some samples find no point from a cold start at -40 C. From a
        solution of the same condition a point converges in a few
        iterations."""
        old = self.kept.pop((self.vdd, self.temp), None)
        if old is not None:
            self.drop(old)
        self.kept[(self.vdd, self.temp)] = self.keep()

        # the cold deck loads again if a later start is cold
        self.drop(self.cold[self.vdd])

    def keep(self):
        """Deck started from the last point of the last analysis."""
        solution = self.solution()
        deck = self.load(kept_lines(solution))
        if self.vtune == TESTER_VTUNE:
            deck.ic = ic_lines(solution)
            deck.ic_code = self.code
        return deck

    def solution(self):
        """Node voltages at the last point of the last analysis."""
        self.run("unlet picked")
        self.run("write anchor.raw")
        names, point = last_point(self.workdir / "anchor.raw")
        return [(name, value) for name, value in zip(names, point) if name.startswith("v(")]

    # ------------------------------------------------------------------------
    # First way
    # ------------------------------------------------------------------------
    def net_ua(self):
        """Net current at the operating point.

        The first point at a condition is the last of a two-point DC sweep
        of temperature, so that it starts from a converged solution nearby.
        From a zero start some mismatch samples find no operating point,
        and which ones depends on the starting temperature, so a failed
        sweep is retried from a slightly different start. A point whose
        gate filters or power-on delay are not settled is false and is
        retried the same way. Later points at the condition start from the
        first one, and one that fails there starts cold and is kept in its
        place. A point read once is not read again."""
        key = (self.vdd, self.temp, self.code, self.vtune)
        if key not in self.reads:
            self.reads[key] = self.read()
        return self.reads[key]

    def read(self):
        kept_ua = self.net_ua_kept()
        if kept_ua is not None:
            return kept_ua
        for offset in START_OFFSETS:
            self.use(self.cold_deck())
            result = self.sweep(TESTER_TEMP + offset, 1)
            if result is None:
                net_ua = 1e6 * self.point_value("i(vsense)")
                self.anchor()
                return net_ua
            failure = result
        raise failure

    def net_ua_kept(self):
        """Net current from the solution kept at this condition, or None."""
        deck = self.kept.get((self.vdd, self.temp))
        if deck is None:
            return None
        self.use(deck)
        if self.sweep(self.temp + START_OFFSETS[0], 1) is not None:
            return None
        return 1e6 * self.point_value("i(vsense)")

    # ------------------------------------------------------------------------
    # Second way
    # ------------------------------------------------------------------------
    def net_ua_fine(self):
        """Net current reached the second way, by steps of exactly 5 C.

        The sweep starts from the solution kept at another condition: the
        tester's for a point at the corner and the corner's for a tester
        point. It runs at the point's own supply, from the first whole
        number of steps at or above FINE_HOT_C down to the point, so the
        point is reached from a solution that the first way at its
        condition never saw. Where the corner is the tester's condition,
        the sweep starts from one solution taken FINE_ROOT_STEPS above the
        point and kept for every code. Agreement with net_ua shows that the
        point is converged and not one of two solutions. Where that start
        fails or ends false, the sweep starts cold a whole number of steps
        away, near 27.5 C for a corner or at 37 C for a tester point, with
        a step more or less if that start fails. Returns the net current
        and where the sweep started."""
        deck, start, origin = self.fine_deck()
        if deck is not None:
            self.use(deck)
            if self.sweep(start, round((start - self.temp) / FINE_STEP)) is None:
                return 1e6 * self.point_value("i(vsense)"), f"{origin}, from {start:g} C"
        if self.temp == TESTER_TEMP:
            counts, direction = (2, 3, 1), -1
        else:
            nearest = round(abs(self.temp - TESTER_TEMP - START_OFFSETS[0]) / FINE_STEP)
            counts, direction = (nearest, nearest + 1, nearest - 1), math.copysign(1, self.temp - TESTER_TEMP)
        for count in counts:
            first = self.temp - direction * FINE_STEP * count
            self.use(self.cold_deck())
            result = self.sweep(first, count)
            if result is None:
                return 1e6 * self.point_value("i(vsense)"), f"cold, from {first:g} C"
            failure = result
        raise failure

    def fine_deck(self):
        """Deck that starts the second way, its first temperature, and
        whose solution it holds; no deck where none could be made.

        Guesses taken at a higher supply are scaled to this one. Unscaled,
        from the corner's solution at 3.6 V, tester points took 5 to 11 s
        of gmin stepping from most starts tried between -3 and 212 C, and
        scaled they converged in about 1 s from 82 C up."""
        others = sorted(condition for condition in self.kept if condition != (self.vdd, self.temp))
        if not others:
            deck, start = self.fine_root()
            return deck, start, f"kept at {start:g} C"
        condition = others[0]
        start = fine_start(self.temp)
        origin = f"kept at {condition[0]:g} V {condition[1]:g} C"
        if condition[0] <= self.vdd:
            return self.kept[condition], start, origin
        key = (condition, self.vdd)
        if key not in self.scaled:
            guesses = [line for line in self.kept[condition].lines if line.startswith(".nodeset")]
            self.scaled[key] = self.load(scaled(guesses, self.vdd / condition[0]))
        return self.scaled[key], start, f"{origin}, scaled to {self.vdd:g} V"

    def fine_root(self):
        """Solution FINE_ROOT_STEPS above the point, kept for every code.

        It is reached from the solution kept at the point's condition, in
        one two-point sweep, and is None where that failed."""
        start = self.temp + FINE_ROOT_STEPS * FINE_STEP
        condition = (self.vdd, start)
        if condition not in self.roots:
            self.roots[condition] = None
            kept = self.kept.get((self.vdd, self.temp))
            temp, self.temp = self.temp, start
            try:
                if kept is not None:
                    self.use(kept)
                    if self.sweep(start + START_OFFSETS[0], 1) is None:
                        self.roots[condition] = self.keep()
            finally:
                self.temp = temp
        return self.roots[condition], start

    # ------------------------------------------------------------------------
    # Other VTUNE
    # ------------------------------------------------------------------------
    def net_ua_at(self, vtune):
        """Net current and buffer offset at another VTUNE of this condition.

        The DC point starts from the solution kept at the condition. Where
        it fails, or ends false, the point is read by a transient
        from the tester's VTUNE, as the tester reads it. Returns the net
        current, the offset and the way it was read ("point" or
        "transient")."""
        self.set_vtune(vtune)
        kept_ua = self.net_ua_kept()
        if kept_ua is not None:
            return kept_ua, 1e3 * self.point_value("v(xdut.dummy) - v(cpout)"), "point"
        return (*self.net_ua_stepped(vtune), "transient")

    def net_ua_stepped(self, vtune):
        """Net current and buffer offset at vtune by a slow transient.

        The transient starts from the settled point at the tester's VTUNE
        (see from_tester_point), moves the source to vtune and waits. The
        gate filters and the power-on delay must be settled at the first
        and last points, and the current may not drift over the last
        millisecond. At ss_3v0_m40c sample 15 every DC start at VTUNE
        0.7 V and -40 C failed or ended with por discharged, while a 6 ms
        transient ramp through that range moved every node smoothly."""
        stop = RAMP_S + WAIT_S
        with self.from_tester_point():
            self.run(f"alter @vstep[pwl] = [ 0 0 {RAMP_S} {vtune - TESTER_VTUNE:.6f} ]")
            self.run(f"tran {MAX_STEP_S / 5} {stop} 0 {MAX_STEP_S}")
            return self.stepped_result(vtune, stop)

    def vtune_ramp(self, points):
        """Net current over VTUNE read along slow ramps of the source.

        Two ramps start from the settled point at the tester's VTUNE and
        move the source at RAMP_V_S to the lowest and to the highest point,
        as the tester's source moves, carrying the gate filters and the
        power-on delay along. Each must end with them settled. Returns the
        net current by VTUNE, read as the ramp passes each point."""
        results = {}
        with self.from_tester_point():
            for end in (min(points), max(points)):
                duration = abs(end - TESTER_VTUNE) / RAMP_V_S
                self.run(f"alter @vstep[pwl] = [ 0 0 {duration:.6g} {end - TESTER_VTUNE:.6f} ]")
                self.run(f"tran {RAMP_STEP_S / 5} {duration:.6g} 0 {RAMP_STEP_S}")
                unsettled = self.unsettled("last")
                if unsettled:
                    raise SimulationError(f"ramp to VTUNE {end} V: {unsettled} at the end")
                self.run("wrdata ramp.txt v(held) i(vsense)")
                tune, net = ramp_columns(self.workdir / "ramp.txt")
                for vtune in points:
                    if min(end, TESTER_VTUNE) <= vtune <= max(end, TESTER_VTUNE):
                        results[round(vtune, 3)] = 1e6 * interpolate(tune, net, vtune)
        return results

    @contextlib.contextmanager
    def from_tester_point(self):
        """Start a transient from the settled point at the tester's VTUNE.

        Every node of the macro starts at that DC solution by .ic: a
        transient's own operating point at the corner ended with pgate
        3.1 mV off its raw gate, and the next DC point started from there.
        The point is the one the kept solution was taken from where that
        was at this code, and is read again otherwise. The deck is loaded
        for this transient and dropped after it."""
        self.set_vtune(TESTER_VTUNE)
        self.net_ua()
        condition = (self.vdd, self.temp)
        key = (self.vdd, self.temp, self.code)
        if key not in self.transient:
            if self.kept[condition].ic_code != self.code:
                self.read()
            kept = self.kept[condition]
            self.transient[key] = kept.ic if kept.ic_code == self.code else ic_lines(self.solution())
        deck = self.load(self.transient[key])
        self.run(f"option temp={self.temp}")
        try:
            yield
        finally:
            self.drop(deck)

    def stepped_result(self, vtune, stop):
        """Checked net current and offset at the end of a transient read."""
        command = f"transient read at VTUNE {vtune}"
        reached = self.point_value("v(held)")
        if abs(reached - vtune) > 1e-6:
            raise SimulationError(f"{command}: VTUNE ended at {reached} V")
        for where in ("first", "last"):
            unsettled = self.unsettled(where)
            if unsettled:
                raise SimulationError(f"{command}: {unsettled} at the {where} point")
        net_ua = 1e6 * self.point_value("i(vsense)")
        # spread over the last millisecond, padded with the last value
        self.run(f"let late = time ge {stop - LATE_S}")
        self.run(f"let late = 1e6 * (late * i(vsense) + (1 - late) * {net_ua * 1e-6:.12e})")
        drift_ua = self.value("vecmax(late)") - self.value("vecmin(late)")
        if drift_ua > DRIFT_UA:
            raise SimulationError(f"{command}: current moved {drift_ua:.4f} uA "
                                  f"over the last {1e3 * LATE_S:g} ms")
        return net_ua, 1e3 * self.point_value("v(xdut.dummy) - v(cpout)")

    # ------------------------------------------------------------------------
    # Analyses
    # ------------------------------------------------------------------------
    def sweep(self, first, steps):
        """Sweep temperature from first to the point in equal steps."""
        step = (self.temp - first) / steps
        return self.reach(f"dc temp {first} {self.temp} {step}", steps + 1)

    def reach(self, command, points):
        """Run one analysis; return the failure, or None for a true point.

        The deck of a failure is marked to load again, also where ngspice
        was restarted and no deck is in use any more."""
        deck = self.deck
        try:
            self.run(command)
        except SimulationError as error:
            deck.dirty = True
            return error
        if self.value("length(i(vsense))") != points:
            deck.dirty = True
            return SimulationError(f"'{command}': not {points} points")
        unsettled = self.unsettled("last")
        if unsettled:
            deck.dirty = True
            return SimulationError(f"'{command}': false point, {unsettled}")
        return None

    def unsettled(self, where):
        """Which gate filter or power-on delay is not settled, or None."""
        for node, reference in SETTLED:
            across = self.point_value(f"v({node}) - v({reference})", where)
            if abs(across) > SETTLED_V:
                return f"{node} sits {1e6 * across:.1f} uV from {reference}"
        return None

    def point_value(self, expression, where="last"):
        """Value of expression at the first or last point of the analysis."""
        index = "0" if where == "first" else "length(picked)-1"
        self.run(f"let picked = {expression}")
        self.run(f"let picked = picked[{index}]")
        return self.value("picked")

    def vtune_sweep(self, points):
        """Net current and buffer offset over VTUNE at the present code.

        Each sweep starts at the tester's VTUNE, from the solution kept at
        this condition, and runs outward, one continuation sweep each way.
        A cold start there failed for a sample at -40 C. A point that the
        sweep does not reach, or reaches false, is read on its own, by a DC
        point from the kept solution or else by a slow transient (see
        net_ua_stepped). Returns (vtune, net_ua, offset_mv, way) by VTUNE,
        the offset being dummy against cpout and the way "sweep", "point"
        or "transient", or (vtune, None, reason, None) for a point that no
        way reached."""
        self.set_vtune(TESTER_VTUNE)
        self.net_ua()
        step = points[1] - points[0]
        results = {}
        for stop, direction in ((max(points), 1), (min(points), -1)):
            self.use(self.kept[(self.vdd, self.temp)])
            self.run(f"option temp={self.temp}")
            try:
                self.run(f"dc vtune {TESTER_VTUNE} {stop} {direction * step}")
            except SimulationError:
                continue
            finally:
                self.run(f"option temp={TESTER_TEMP}")
            self.run("let net = 1e6*i(vsense)")
            self.run("let tune = v(held)")
            self.run("let offset = 1e3*(v(xdut.dummy)-v(cpout))")
            self.run("let worst = 0*net")
            for node, reference in SETTLED:
                # elementwise larger of the two
                self.run(f"let across = abs(v({node}) - v({reference}))")
                self.run("let worst = (worst + across + abs(worst - across)) / 2")
            for index in range(int(self.value("length(net)"))):
                if self.value(f"worst[{index}]") <= SETTLED_V:
                    vtune = round(self.value(f"tune[{index}]"), 3)
                    results[vtune] = (vtune, self.value(f"net[{index}]"),
                                      self.value(f"offset[{index}]"), "sweep")
        for vtune in sorted(set(round(vtune, 3) for vtune in points) - set(results)):
            try:
                results[vtune] = (vtune, *self.net_ua_at(vtune))
            except SimulationError as error:
                results[vtune] = (vtune, None, str(error), None)
        self.set_vtune(TESTER_VTUNE)
        return [results[round(vtune, 3)] for vtune in points]

    def close(self):
        try:
            self.run("quit")
        except SimulationError:
            pass
        self.process.wait(timeout=60)
        self.log.close()


# ----------------------------------------------------------------------------
# Starting guesses
# ----------------------------------------------------------------------------
def kept_lines(solution):
    """Nodesets that start later points of a condition from solution."""
    return [f".nodeset {name}={value:.10g}" for name, value in solution if not NOT_KEPT.search(name)]


def ic_lines(solution):
    """Initial conditions that start a transient at solution."""
    return [f".ic {name}={value:.10g}" for name, value in solution
            if (name.startswith("v(xdut.") or name == "v(iref)") and "#" not in name]


def scaled(lines, ratio):
    """Nodeset lines with every voltage scaled by ratio."""
    result = []
    for line in lines:
        match = re.fullmatch(r"(\.nodeset v\([^()\s]+\)=)(\S+)", line)
        try:
            voltage = float(match.group(2))
        except (AttributeError, ValueError):
            raise SimulationError(f"not a nodeset: {line!r}") from None
        if not math.isfinite(voltage):
            raise SimulationError(f"not a nodeset: {line!r}")
        result.append(f"{match.group(1)}{voltage * ratio:.10g}")
    return result


def fine_start(temp):
    """First temperature at or above FINE_HOT_C, at least one step above
    temp, that is a whole number of FINE_STEP from it."""
    steps = max(1, math.ceil(round((FINE_HOT_C - temp) / FINE_STEP, 9)))
    return temp + steps * FINE_STEP


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------
def ramp_columns(path):
    """VTUNE and net current columns of a wrdata file of v(held), i(vsense)."""
    if not path.is_file():
        raise SimulationError(f"{path.name} is missing")
    tune, net = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        try:
            time_tune, value_tune, time_net, value_net = (float(field) for field in fields)
        except ValueError:
            raise SimulationError(f"{path.name} line {number}: not four numbers: {line!r}") from None
        if time_tune != time_net:
            raise SimulationError(f"{path.name} line {number}: columns at different times")
        tune.append(value_tune)
        net.append(value_net)
    if len(tune) < 2:
        raise SimulationError(f"{path.name}: fewer than two points")
    return tune, net


def interpolate(tune, net, vtune):
    """Net current where the ramp passes vtune, linear between points."""
    for index in range(len(tune) - 1):
        low, high = sorted((tune[index], tune[index + 1]))
        if low <= vtune <= high:
            if high == low:
                return net[index]
            share = (vtune - tune[index]) / (tune[index + 1] - tune[index])
            return net[index] + share * (net[index + 1] - net[index])
    raise SimulationError(f"the ramp never passes VTUNE {vtune} V")


def raw_points(path):
    """Names and the values of every point in an ASCII raw file."""
    if not path.is_file():
        raise SimulationError(f"{path.name} is missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError):
        raise SimulationError(f"{path.name}: not an ASCII raw file") from None
    names = [line.split()[1] for line in lines[first:first + count]]
    if len(values) % (count + 1) or not values:
        raise SimulationError(f"{path.name}: values do not fill whole points")
    # each point is its index followed by one value a variable
    points = [[float(value) for value in values[start + 1:start + count + 1]]
              for start in range(0, len(values), count + 1)]
    return names, points


def last_point(path):
    """Names and values of the last point in an ASCII raw file."""
    names, points = raw_points(path)
    return names, points[-1]


class Tester:
    """The production tester: 3.3 V, 27 C, VTUNE 1.5 V, 1 uA resolution.

    Every read is a DC solution, so it is the fully settled value; the
    settling wait is shown by the startup bench's code step."""

    def __init__(self, session):
        self.session = session
        self.session.condition(TESTER_VDD, TESTER_TEMP)
        self.reads = 0
        self.unrounded = {}

    def set_code(self, code):
        self.code = code
        self.session.set_code(code)

    def wait(self, seconds):
        pass

    def read_net_ua(self):
        self.reads += 1
        self.unrounded[self.code] = self.session.net_ua()
        return round(self.unrounded[self.code])
