# ============================================================================
# model.py : error and noise model of the PFD and charge pump
# ============================================================================

from dataclasses import dataclass, replace
import cmath
import math

# ----------------------------------------------------------------------------
# Customer's loop
# ----------------------------------------------------------------------------
FREF_HZ    = 203.90625e6
TREF_S     = 1.0 / FREF_HZ
DIVIDE     = 64
KVCO_HZ_V  = 400e6
ICP_A      = 400e-6
OFFSET_HZ  = 100e3          # in-band point of the noise row


class ModelError(Exception):
    """A block result is missing, garbled or not physical."""


@dataclass(frozen=True)
class Filter:
    """Third-order passive filter: C1 at the pump, R2 with C2, R3 into C3."""
    c1: float = 6e-12
    r2: float = 5e3
    c2: float = 60e-12
    r3: float = 3e3
    c3: float = 5e-12

    def transimpedance(self, frequency):
        """Varactor voltage per unit of pump current, in ohm."""
        s = 2j * math.pi * frequency
        shunt = 1.0 / (s * self.c1)
        zero_branch = self.r2 + 1.0 / (s * self.c2)
        tune_branch = self.r3 + 1.0 / (s * self.c3)
        pump = 1.0 / (1.0 / shunt + 1.0 / zero_branch + 1.0 / tune_branch)
        return pump * (1.0 / (s * self.c3)) / tune_branch


@dataclass(frozen=True)
class Loop:
    filter: Filter = Filter()
    icp: float = ICP_A
    kvco: float = KVCO_HZ_V
    divide: int = DIVIDE
    fref: float = FREF_HZ

    def open_loop(self, frequency):
        """G = (Icp / 2 pi) Z (2 pi Kvco / s) / N."""
        s = 2j * math.pi * frequency
        return self.icp / (2 * math.pi) * self.filter.transimpedance(frequency) \
            * 2 * math.pi * self.kvco / s / self.divide

    def closed_loop(self, frequency):
        """Output phase per unit of divided phase error, over N."""
        gain = self.open_loop(frequency)
        return gain / (1 + gain)

    def crossover(self):
        """Frequency where |G| = 1, by bisection on a log scale."""
        low, high = 1e3, self.fref / 2
        if not abs(self.open_loop(low)) > 1 > abs(self.open_loop(high)):
            raise ModelError("open-loop gain does not cross unity below fref / 2")
        for _ in range(200):
            middle = math.sqrt(low * high)
            if abs(self.open_loop(middle)) > 1:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def phase_margin_deg(self):
        return 180.0 + math.degrees(cmath.phase(self.open_loop(self.crossover())))

    def peaking_db(self, points=4000):
        """Largest closed-loop gain over its low-frequency value."""
        frequencies = [1e3 * (self.fref / 2 / 1e3) ** (k / points) for k in range(points + 1)]
        return max(20 * math.log10(abs(self.closed_loop(f))) for f in frequencies)

    def sideband_dbc(self, ripple_v):
        """Reference sideband at the VCO from a varactor ripple of amplitude
        ripple_v at fref: the modulation index is Kvco V1 / fref, and each
        sideband is half of it."""
        if ripple_v <= 0:
            return -math.inf
        return 20 * math.log10(self.kvco * ripple_v / (2 * self.fref))

    def spur_dbc(self, fundamental_a):
        """Reference sideband from the pump current's fundamental, through
        the filter's transimpedance at fref."""
        return self.sideband_dbc(abs(self.filter.transimpedance(self.fref)) * fundamental_a)


# ----------------------------------------------------------------------------
# Block parameters
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Pump:
    """Charge pump and phase detector as the block runs see them, at one VTUNE.

    Gate timing and edge profiles come from one cycle, read at the phase
    error phase_s: zero for the curve, the static offset for the spur. The
    edge profiles hold what the switching moves into cpout beyond the
    ideal steps at the gate crossings, positive out of the macro, as
    (time, charge) pairs: the start's from UP's crossing, the reset's from
    UP's end. They are read with both pairs switching together, as in
    lock."""
    up_a: float
    down_a: float
    on_time_s: float                # mean of both widths
    width_difference_s: float       # UP width less DOWN width
    start_profile: tuple = ()
    reset_profile: tuple = ()
    noise_a2_hz: float = 0.0        # S_i, net current in test mode
    end_difference_s: float = 0.0   # DOWN's end less UP's end
    phase_s: float = 0.0            # phase error of the cycle read

    def __post_init__(self):
        for name, value in vars(self).items():
            if name.endswith("_profile"):
                for pair in value:
                    if len(pair) != 2 or not all(isinstance(x, (int, float)) and math.isfinite(x) for x in pair):
                        raise ModelError(f"{name} holds {pair!r}, not a (time, charge) pair")
            elif not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"pump parameter {name} is not a number: {value!r}")
        if self.up_a <= 0 or self.down_a <= 0:
            raise ModelError(f"pump currents must be positive: UP {self.up_a}, DOWN {self.down_a}")
        if not 0 < self.on_time_s < TREF_S / 2:
            raise ModelError(f"on-time {self.on_time_s} s lies outside half a reference cycle")
        if abs(self.width_difference_s) >= 2 * self.on_time_s:
            raise ModelError(f"width difference {self.width_difference_s} s exceeds the on-time")
        if abs(self.end_difference_s) >= self.on_time_s:
            raise ModelError(f"end difference {self.end_difference_s} s exceeds the on-time")
        if abs(self.phase_s) >= TREF_S / 2:
            raise ModelError(f"read phase {self.phase_s} s lies outside half a reference cycle")
        if self.up_after_later_s <= 0:
            raise ModelError(f"end difference {self.end_difference_s} s leaves UP no time after the later start")
        if self.noise_a2_hz < 0:
            raise ModelError(f"noise density {self.noise_a2_hz} A^2/Hz is negative")

    def with_residual(self, residual, icp=ICP_A):
        """Same pump with DOWN set so that UP less DOWN is residual x Icp."""
        return replace(self, down_a=self.up_a - residual * icp)

    @property
    def read_lead_s(self):
        """UP's lead at the gates in the cycle read."""
        return self.width_difference_s + self.end_difference_s

    @property
    def up_after_later_s(self):
        """UP's end after the later of the two starts."""
        return self.on_time_s + self.width_difference_s / 2 - max(0.0, self.read_lead_s)

    @property
    def start_charge_c(self):
        return sum(charge for _, charge in self.start_profile)

    @property
    def reset_charge_c(self):
        return sum(charge for _, charge in self.reset_profile)

    @property
    def edge_charge_c(self):
        return self.start_charge_c + self.reset_charge_c

    @property
    def doublet_charge_c(self):
        """Half the start charge less the reset charge: the part that cancels."""
        return (self.start_charge_c - self.reset_charge_c) / 2


@dataclass(frozen=True)
class Cycle:
    """Net pump current of one reference cycle: two windows and three edges."""
    up_a: float
    down_a: float
    up_window: tuple
    down_window: tuple
    edges: tuple                    # (time, charge) pairs

    def charge_c(self):
        return self.up_a * (self.up_window[1] - self.up_window[0]) \
            - self.down_a * (self.down_window[1] - self.down_window[0]) \
            + sum(charge for _, charge in self.edges)

    def average_a(self, fref=FREF_HZ):
        return self.charge_c() * fref

    def harmonic_a(self, k, fref=FREF_HZ):
        """Amplitude of the k-th harmonic of the net current."""
        omega = 2 * math.pi * k * fref

        def window(start, stop):
            return (cmath.exp(-1j * omega * start) - cmath.exp(-1j * omega * stop)) / (1j * omega)

        spectrum = self.up_a * window(*self.up_window) - self.down_a * window(*self.down_window)
        spectrum += sum(charge * cmath.exp(-1j * omega * time) for time, charge in self.edges)
        return 2 * fref * abs(spectrum)


def cycle(pump, phase_error_s):
    """One cycle at a phase error, reference leading positive.

    UP starts at zero and DOWN at UP's lead x, which moves with the phase
    error from its value in the cycle read. The reset follows the later
    start, so UP ends a fixed time after it and DOWN the end difference
    after UP. The start profile stays with UP's start and the reset
    profile with UP's end, which is where they were read."""
    lead = phase_error_s - pump.phase_s + pump.read_lead_s
    up_end = max(0.0, lead) + pump.up_after_later_s
    down_end = up_end + pump.end_difference_s
    edges = tuple((time, charge) for time, charge in pump.start_profile) \
        + tuple((up_end + time, charge) for time, charge in pump.reset_profile)
    return Cycle(pump.up_a, pump.down_a, (0.0, up_end), (lead, down_end), edges)


def average_current_a(pump, phase_error_s, fref=FREF_HZ):
    return cycle(pump, phase_error_s).average_a(fref)


def static_offset_s(pump):
    """Phase error at which the cycle's net charge is zero.

    Net charge is (Iup - Idn) w - Idn e + q + Iup x for x >= 0 and Idn x
    below, with w UP's end after the later start, e DOWN's end after UP's,
    q the edge charge and x UP's lead."""
    standing = (pump.up_a - pump.down_a) * pump.up_after_later_s \
        - pump.down_a * pump.end_difference_s + pump.edge_charge_c
    lead = -standing / (pump.up_a if standing <= 0 else pump.down_a)
    return lead - pump.read_lead_s + pump.phase_s


def spur_dbc(pump, loop=Loop()):
    """Reference spur in lock: the cycle at the static offset, fundamental
    through the filter and Kvco."""
    locked = cycle(pump, static_offset_s(pump))
    return loop.spur_dbc(locked.harmonic_a(1, loop.fref))


def worst_spur(spurs):
    """Highest of (label, dBc) pairs."""
    spurs = list(spurs)
    if not spurs:
        raise ModelError("no spur to pick from")
    for label, value in spurs:
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise ModelError(f"spur {label} is not a number: {value!r}")
    return max(spurs, key=lambda item: item[1])


# ----------------------------------------------------------------------------
# In-band floor
# ----------------------------------------------------------------------------
def floor_dbc_hz(pump, loop=Loop(), offset_hz=OFFSET_HZ):
    """Pump share of the VCO's phase noise inside the loop.

    The on-state density S_i flows for the fraction d of each cycle; it
    reaches the output phase as 2 pi N / Icp times the closed loop, and L is
    half of the phase density."""
    duty = pump.on_time_s / TREF_S
    icp = (pump.up_a + pump.down_a) / 2
    phase_density = duty * pump.noise_a2_hz * (2 * math.pi * loop.divide / icp) ** 2 \
        * abs(loop.closed_loop(offset_hz)) ** 2
    if phase_density <= 0:
        raise ModelError("the noise density is zero, so the floor is undefined")
    return 10 * math.log10(phase_density / 2)
