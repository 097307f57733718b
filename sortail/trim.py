# ----------------------------------------------------------------------------
# sortail/trim.py
# Tester search for the modulation trim code
# ----------------------------------------------------------------------------

import math
import numbers
from dataclasses import dataclass

# ---------------------------------------------------------------- trim code

CODE_BITS  = 5
CODE_MAX   = (1 << CODE_BITS) - 1
RESET_CODE = 18             # about 401 uA at ATEST
TARGET_A   = 400e-6         # ATEST current


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class TrimResult:
    code:         int
    current_a:    float
    residual_pct: float
    measured:     tuple     # (code, current in A), in the order read


def residual_pct(current_a, target_a):
    return 100 * (current_a / target_a - 1)


def _reading(code, value):
    if value is None:
        raise TrimError(f"code {code}: no reading")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"code {code}: reading {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise TrimError(f"code {code}: reading {value!r} A is not a positive current")
    return value


# ---------------------------------------------------------------- search

def search(measure, target_a=TARGET_A):
    """Trim code whose ATEST current is nearest the target.

    The current falls as the code rises, so a trial bit is kept while the
    current is still above the target. The last trial and its neighbour across
    the target are compared. A code already read is not read again, so the
    neighbour costs a sixth reading only when it was not among the trials.
    """
    if isinstance(target_a, bool) or not isinstance(target_a, numbers.Real) \
            or not math.isfinite(target_a) or target_a <= 0:
        raise TrimError(f"target {target_a!r} is not a positive current")

    readings = {}
    order = []

    def read(code):
        if code not in readings:
            readings[code] = _reading(code, measure(code))
            order.append((code, readings[code]))
        return readings[code]

    # binary search, most significant bit first
    code = 0
    trial = 0
    for bit in reversed(range(CODE_BITS)):
        trial = code | (1 << bit)
        if read(trial) > target_a:
            code = trial

    # neighbour across the target
    neighbour = trial + 1 if readings[trial] > target_a else trial - 1
    candidates = [trial]
    if 0 <= neighbour <= CODE_MAX:
        read(neighbour)
        candidates.append(neighbour)

    best = min(candidates, key=lambda candidate: abs(readings[candidate] - target_a))
    return TrimResult(best, readings[best], residual_pct(readings[best], target_a), tuple(order))
