# ============================================================================
# tester.py : production tester on one ngspice session
# ============================================================================

import math
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]

ICP_UA = 400.0
TRIM_PINS = ("trim4", "trim3", "trim2", "trim1", "trim0")
TESTER_VDD = 3.3
TESTER_TEMP = 27.0
TESTER_VTUNE = 1.5
# Reach every point by a two-point temperature sweep, even at 27 C. A plain
# operating point of the extracted macro often fails at 27 C after minutes
# of gmin and source stepping, where a sweep from 27.5 C converges at once.
START_OFFSETS = (0.5, -0.5, 1.5, -1.5, 4.0, -4.0)
FINE_STEP = 5.0
FINE_OFFSETS = (0.0, 3.0, -3.0)

# The gate filters carry only leakage at DC, a few uV at 85 C. A point with
# more across them is false: a cold start can end there and stay.
SETTLED_V = 20e-6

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
.include {netlist}
.include {root}/netlist/pilotpump.sp
.include {root}/benches/include/macro_nodeset.sp
* Tight absolute tolerances: with the defaults, a temperature step left the
* filtered gates 1 mV short of the solution behind their 18 Mohm resistors,
* which read as 5 uA of net current.
.option reltol=1e-4 abstol=1e-15 vntol=1e-9 method=gear

.include {root}/benches/include/macro_fixture.sp
.param test_on = 1
rref     ref     0       50
rdiv     div     0       50
vsense   cpout   held    0
vtune    held    0       {vtune}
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
class Session:
    """ngspice in pipe mode, so that one mismatch sample serves every read."""

    END = "@@end-of-command@@"

    def __init__(self, workdir, vtune=TESTER_VTUNE):
        self.workdir = pathlib.Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        (self.workdir / ".spiceinit").write_text(spiceinit())
        deck = self.workdir / "tester.sp"
        deck.write_text(FIXTURE.format(header=os.environ["SIGNOFF_HEADER"],
                                       netlist=os.environ["SIGNOFF_NETLIST"],
                                       root=ROOT, vtune=vtune))
        self.log = open(self.workdir / "tester.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=self.workdir,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.run("echo loaded")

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
        self.run(f"alterparam vdd={vdd}")
        self.run("reset")
        self.run(f"option temp={TESTER_TEMP}")

    def set_code(self, code):
        for pin, level in trim_levels(code, self.vdd).items():
            self.run(f"alter v{pin} dc={level}")

    def net_ua(self):
        """Net current at the operating point.

        Each point is the last of a two-point DC sweep of temperature, so
        that it starts from a converged solution nearby. From a zero start
        some mismatch samples find no operating point, and which ones
        depends on the starting temperature, so a failed sweep is retried
        from a slightly different start. A point whose filtered gates sit
        away from their raw gates is false and is retried the same way."""
        for offset in START_OFFSETS:
            start = TESTER_TEMP + offset
            result = self.reach(f"dc temp {start} {self.temp} {self.temp - start}")
            if result is None:
                return 1e6 * self.last_value("i(vsense)")
            failure = result
        raise failure

    def net_ua_fine(self):
        """Net current reached the second way, by steps of 5 C or less.

        The sweep runs from 27 C to the corner, or down to 27 C from 37 C
        for a tester point, with nearby starts if that one fails. Agreement
        with net_ua shows that the point is converged and not one of two
        solutions."""
        start = TESTER_TEMP if self.temp != TESTER_TEMP else TESTER_TEMP + 10
        for offset in FINE_OFFSETS:
            first = start + offset
            steps = math.ceil(abs(self.temp - first) / FINE_STEP)
            result = self.reach(f"dc temp {first} {self.temp} {(self.temp - first) / steps}")
            if result is None:
                return 1e6 * self.last_value("i(vsense)")
            failure = result
        raise failure

    def reach(self, command):
        """Run one analysis; return the failure, or None for a true point."""
        try:
            self.run(command)
        except SimulationError as error:
            return error
        for gate in ("pgate", "ngate"):
            across = self.last_value(f"v(xdut.{gate}) - v(xdut.{gate}_raw)")
            if abs(across) > SETTLED_V:
                return SimulationError(f"'{command}': false point, {gate} sits "
                                       f"{1e6 * across:.1f} uV from {gate}_raw")
        return None

    def last_value(self, expression):
        """Value of expression at the last point of the sweep."""
        self.run(f"let last = {expression}")
        self.run("let last = last[length(last)-1]")
        return self.value("last")

    def vtune_sweep(self, points):
        """Net current over VTUNE at the present code and condition.

        Each sweep starts from the converged point at the tester's VTUNE
        and runs outward, one continuation sweep each way."""
        self.run(f"alter vtune dc={TESTER_VTUNE}")
        self.net_ua()
        self.run(f"option temp={self.temp}")
        step = points[1] - points[0]
        results = []
        for stop, direction in ((max(points), 1), (min(points), -1)):
            self.run(f"dc vtune {TESTER_VTUNE} {stop} {direction * step}")
            self.run("let net = 1e6*i(vsense)")
            self.run("let tune = v(held)")
            count = int(self.value("length(net)"))
            for index in range(count):
                vtune = self.value(f"tune[{index}]")
                results.append((self.value(f"net[{index}]"), vtune))
        self.run(f"option temp={TESTER_TEMP}")
        return sorted(set(results), key=lambda item: item[1])

    def last_point_mv(self, node):
        """Voltage of node against cpout at the last point, in mV."""
        return 1e3 * self.last_value(f"v({node}) - v(cpout)")

    def close(self):
        try:
            self.run("quit")
        except SimulationError:
            pass
        self.process.wait(timeout=60)
        self.log.close()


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
