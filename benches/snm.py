#!/usr/bin/env python3
# =============================================================================
# snm.py: read SNM from the two half-cell curves
# =============================================================================
"""Print snm_mv, the smaller lobe of the butterfly that bitcell_snm.sp writes.

Each file holds the scale and the columns v(x1.q) and v(x1.qb) of one sweep,
with q forced in snm_force_q.txt and qb forced in snm_force_qb.txt. The side
of the largest square in a lobe is found by rotating both curves by 45 degrees
and taking the widest gap between them along the diagonal. A cell that is
not bistable has a lobe of zero or less, so it can never pass a minimum.
"""

import math
import os
import sys
from bisect import bisect_left
from pathlib import Path

FILES = ("snm_force_q.txt", "snm_force_qb.txt")
GRID = 4001
MIN_POINTS = 20


class CurveError(Exception):
    pass


def read_curve(path):
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error.strerror}") from None
    rows = [line.split() for line in lines if line.strip()]
    if not rows or [name.lower() for name in rows[0][1:]] != ["v(x1.q)", "v(x1.qb)"]:
        raise CurveError(f"{path}: the header must name v(x1.q) and v(x1.qb)")
    points = []
    for number, row in enumerate(rows[1:], 2):
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number") from None
        if len(values) != 3 or not all(map(math.isfinite, values)):
            raise CurveError(f"{path}:{number}: a row holds the scale, q and qb")
        points.append((values[1], values[2]))
    if len(points) < MIN_POINTS:
        raise CurveError(f"{path}: {len(points)} points are too few for a curve")
    return points


def rotated(points):
    """(u, v) along and across the diagonal, sorted by u."""
    turned = sorted(((x - y) / math.sqrt(2), (x + y) / math.sqrt(2)) for x, y in points)
    return [u for u, _ in turned], [v for _, v in turned]


def interpolate(us, vs, u):
    index = min(max(bisect_left(us, u), 1), len(us) - 1)
    u0, u1, v0, v1 = us[index - 1], us[index], vs[index - 1], vs[index]
    return v0 if u1 == u0 else v0 + (v1 - v0) * (u - u0) / (u1 - u0)


def lobes(forced_q, forced_qb):
    """Sides of the largest squares (V) in the two lobes, lower-right lobe first."""
    us_q, vs_q = rotated(forced_q)
    us_qb, vs_qb = rotated(forced_qb)
    low, high = max(us_q[0], us_qb[0]), min(us_q[-1], us_qb[-1])
    if high <= low:
        raise CurveError("the two curves share no range along the diagonal")
    gaps = []
    for step in range(GRID):
        u = low + (high - low) * step / (GRID - 1)
        gaps.append(interpolate(us_qb, vs_qb, u) - interpolate(us_q, vs_q, u))

    # Split at the metastable point. Taking the widest gap of each sign over
    # the whole range would also credit the open wedges beside a lone
    # crossing, so the upper-left lobe must lie left of the lower-right one.
    left, widest = [], -math.inf
    for gap in gaps:
        widest = max(widest, -gap)
        left.append(widest)
    right, widest = [0.0] * GRID, -math.inf
    for index in range(GRID - 1, -1, -1):
        widest = max(widest, gaps[index])
        right[index] = widest
    upper_left, lower_right = max(((left[index], right[index]) for index in range(GRID)), key=lambda pair: (min(pair), max(pair)))
    return lower_right / math.sqrt(2), upper_left / math.sqrt(2)

def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        curves = [read_curve(folder / name) for name in FILES]
        lower_right, upper_left = lobes(*curves)
    except CurveError as error:
        print(f"snm.py: {error}", file=sys.stderr)
        return 1
    print(f"snm_mv = {1000 * min(lower_right, upper_left):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
