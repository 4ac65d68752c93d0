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
def from_table(codes, split, start, target=SPLIT_MV, skip=None):
    """The pick of a search that starts at the trim table's code.

    The pick is the shortest code whose split reaches target, the split
    growing with the code. Where the start reaches target, the codes below
    it run in turn until one misses; where skip(code) is true, that code
    counts as a miss without a run. Where the start misses, the codes above
    it run until one reaches target, and where none does the pick is the
    longest, which then fails its row.
    """
    codes = sorted(codes)
    if not codes:
        raise SearchError("there are no codes to try")
    if start not in codes:
        raise SearchError(f"the code {start!r} is not one of {codes}")

    def reaches(code):
        try:
            return _number(split(code), f"the split at code {code!r}") >= target
        except SearchError:
            raise
        except Exception as error:
            raise SearchError(f"the split at code {code!r} failed: {error}") from error

    if reaches(start):
        pick = start
        for code in reversed(codes[:codes.index(start)]):
            if skip is not None and _decide(skip, code):
                break
            if not reaches(code):
                break
            pick = code
        return pick
    for code in codes[codes.index(start) + 1:]:
        if reaches(code):
            return code
    return codes[-1]
