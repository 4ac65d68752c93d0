# =============================================================================
# search.py: threshold bisection and trim code search
# =============================================================================
import math

RESOLUTION_MV = 0.5
SPLIT_MV = 100.0


class SearchError(Exception):
    pass


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SearchError(f"{what} is {value!r}, not a finite number")
    return float(value)


def _decide(decide, x):
    try:
        answer = decide(x)
    except Exception as error:
        raise SearchError(f"the decision at {x:g} failed: {error}") from error
    if not isinstance(answer, bool):
        raise SearchError(f"the decision at {x:g} is {answer!r}, not True or False")
    return answer


# -----------------------------------------------------------------------------
# Signed threshold
# -----------------------------------------------------------------------------
def threshold(decide, low, high, resolution=RESOLUTION_MV):
    """The x at which decide(x) changes, between low and high, to within resolution."""
    low, high = _number(low, "the low end"), _number(high, "the high end")
    resolution = _number(resolution, "the resolution")
    if not low < high or resolution <= 0:
        raise SearchError(f"the range {low:g} to {high:g} at a resolution of {resolution:g} is empty")
    at_low = _decide(decide, low)
    if _decide(decide, high) == at_low:
        raise SearchError(f"the decision is {at_low} at both {low:g} and {high:g}")

    while high - low > resolution:
        middle = (low + high) / 2
        if _decide(decide, middle) == at_low:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# -----------------------------------------------------------------------------
# Trim code
# -----------------------------------------------------------------------------
def trim(codes, split, target=SPLIT_MV):
    """(code, split) of the first code, in order of increasing delay, whose split reaches target (mV)."""
    codes = list(codes)
    if not codes:
        raise SearchError("there are no codes to try")
    widest = -math.inf
    for code in codes:
        try:
            value = _number(split(code), f"the split at code {code!r}")
        except SearchError:
            raise
        except Exception as error:
            raise SearchError(f"the split at code {code!r} failed: {error}") from error
        if value >= target:
            return code, value
        widest = max(widest, value)
    raise SearchError(f"no code reaches {target:g} mV; the widest split is {widest:g} mV")
