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
ACCEPT_UA    = 1.0                 # half a step, the drift budget's start

# Each code change moves the DOWN reference, which reaches the pump through
# the gate filter. A read taken before the filter has settled picks the
# wrong code, so the tester waits five time constants of the slowest filter
# (the DOWN filter is slowest at slow process and cold, 1.97 ms).
FILTER_TAU_S = 2.0e-3
SETTLE_S     = 5 * FILTER_TAU_S


class TrimError(Exception):
    """The tester gave no reading, or one that is not a current."""


class TrimReject(Exception):
    """The die cannot be trimmed to within ACCEPT_UA. result holds its best code."""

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


def better(first, second, prediction):
    """Smaller net current; a tie goes to the code nearer the prediction,
    then to the lower code."""
    return min(first, second, key=lambda item: (abs(item[1]), abs(item[0] - prediction), item[0]))


def trim(tester, step_ua=STEP_UA):
    """Trim one die and return its code, residual and reads.

    tester needs set_code(code), wait(seconds) and read_net_ua()."""
    reads = {}

    def measure(code):
        if code not in reads:
            tester.set_code(code)
            tester.wait(SETTLE_S)
            reads[code] = checked_reading(tester.read_net_ua(), code)
        return reads[code]

    def reject(reason, best):
        result = TrimResult(best[0], best[1], sorted(reads.items()))
        raise TrimReject(f"die rejected: {reason}; reads (code, uA) {result.reads}", result)

    # prediction from the nominal code
    prediction = predicted_code(measure(NOMINAL_CODE), step_ua)
    current = (prediction, measure(prediction))

    # walk toward zero until the reading changes sign
    direction = 1 if current[1] > 0 else -1
    best = current
    for _ in range(HIGHEST_CODE - LOWEST_CODE + 1):
        if current[1] == 0:
            break
        code = current[0] + direction
        if not LOWEST_CODE <= code <= HIGHEST_CODE:
            break
        following = (code, measure(code))
        if abs(following[1]) > abs(current[1]) and following[1] * current[1] > 0:
            reject(f"the reading moves away from zero from code {current[0]} to {code}, "
                   f"so the DAC does not follow its law", better(best, following, prediction))
        best = better(current, following, prediction)
        if following[1] * current[1] <= 0:
            break
        current = following

    # acceptance
    if abs(best[1]) > ACCEPT_UA:
        if best[0] in (LOWEST_CODE, HIGHEST_CODE):
            where = "at the end of the range"
        else:
            where = "inside the range"
        reject(f"best code {best[0]} {where} leaves {best[1]:+.1f} uA, "
               f"above the {ACCEPT_UA:.1f} uA that the drift budget allows", best)
    return TrimResult(best[0], best[1], sorted(reads.items()))
