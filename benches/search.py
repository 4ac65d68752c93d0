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
def descend(codes, split, target=SPLIT_MV, down_to=None):
    """The pick of a search that runs the codes from the longest delay down.

    It stops at the first code whose split is below target, and the pick is
    the code above it; where every code reaches target the pick is the
    shortest, and where the longest misses the pick is the longest, which
    then fails its row. Where down_to is below the first miss, the codes on
    down to it are run as well.
    """
    codes = sorted(codes)
    if not codes:
        raise SearchError("there are no codes to try")
    if down_to is not None and down_to not in codes:
        raise SearchError(f"the code {down_to!r} is not one of {codes}")
    floor = codes[-1] if down_to is None else down_to
    missed = None
    for code in reversed(codes):
        try:
            value = _number(split(code), f"the split at code {code!r}")
        except SearchError:
            raise
        except Exception as error:
            raise SearchError(f"the split at code {code!r} failed: {error}") from error
        if value < target and missed is None:
            missed = code
        if missed is not None and code <= floor:
            break
    if missed is None:
        return codes[0]
    return codes[-1] if missed == codes[-1] else codes[codes.index(missed) + 1]
