# ============================================================================
# trim.py : production trim of the DOWN current code
# ============================================================================

from dataclasses import dataclass, field
import math

# ----------------------------------------------------------------------------
# Trim law
# ----------------------------------------------------------------------------
NOMINAL_CODE = 16
LOWEST_CODE  = 0
HIGHEST_CODE = 31
ICP_UA       = 400.0
STEP_UA      = 0.005 * ICP_UA      # one code raises DOWN by 0.5 % of Icp
MAX_READS    = 4

# Each code change moves the DOWN reference, which reaches the pump through
# the gate filter. A read taken before the filter has settled picks the
# wrong code, so the tester waits five time constants of the slowest filter
# (the DOWN filter is slowest at slow process and cold, 1.97 ms).
FILTER_TAU_S = 2.0e-3
SETTLE_S     = 5 * FILTER_TAU_S


class TrimError(Exception):
    """The tester gave no reading, or one that is not a current."""


class TrimReject(Exception):
    """The die cannot be trimmed within one step. result holds its best code."""

    def __init__(self, message, result):
        super().__init__(message)
        self.result = result


@dataclass
class TrimResult:
    code: int
    residual_ua: float
    reads: list = field(default_factory=list)

    @property
    def pretrim_ua(self):
        return dict(self.reads)[NOMINAL_CODE]


# ----------------------------------------------------------------------------
# Procedure
# ----------------------------------------------------------------------------
def predicted_code(net_ua, step_ua=STEP_UA):
    """Code that cancels a net current read at the nominal code.

    Net current falls by one step for each code above nominal."""
    shift = math.floor(net_ua / step_ua + 0.5)
    return min(max(NOMINAL_CODE + shift, LOWEST_CODE), HIGHEST_CODE)


def checked_reading(value, code):
    if value is None:
        raise TrimError(f"no reading at code {code}")
    try:
        reading = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"reading at code {code} is not a current: {value!r}") from None
    if not math.isfinite(reading):
        raise TrimError(f"reading at code {code} is not a current: {value!r}")
    return reading


def measure(tester, code):
    tester.set_code(code)
    tester.wait(SETTLE_S)
    return checked_reading(tester.read_net_ua(), code)


def best_of(reads, prediction):
    """Smallest net current; a tie goes to the code nearer the prediction,
    then to the lower code."""
    return min(reads, key=lambda item: (abs(item[1]), abs(item[0] - prediction), item[0]))


def trim(tester, step_ua=STEP_UA):
    """Trim one die and return its code, residual and reads.

    tester needs set_code(code), wait(seconds) and read_net_ua()."""
    reads = {NOMINAL_CODE: measure(tester, NOMINAL_CODE)}

    prediction = predicted_code(reads[NOMINAL_CODE], step_ua)
    for code in (prediction, prediction - 1, prediction + 1):
        if LOWEST_CODE <= code <= HIGHEST_CODE and code not in reads:
            reads[code] = measure(tester, code)
    assert len(reads) <= MAX_READS

    code, residual = best_of(sorted(reads.items()), prediction)
    result = TrimResult(code, residual, sorted(reads.items()))

    if abs(residual) > step_ua:
        where = "at the end of the range" if code in (LOWEST_CODE, HIGHEST_CODE) else "inside the range"
        raise TrimReject(
            f"die rejected: best code {code} {where} leaves {residual:+.1f} uA, "
            f"more than one step ({step_ua:.1f} uA); reads {result.reads}", result)
    return result
