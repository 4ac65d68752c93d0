#!/usr/bin/env python3
# =============================================================================
# rules.py: latch-up and wide-metal spacing checks on GDS
# =============================================================================
"""Check LU.b and the wide-metal spacing rules of SG13G2 Layout Rules on one
cell of a GDS, flattened. The exit status is 1 on a violation and 2 when the
input, or a layer that a rule needs, is missing.
"""

import argparse
import math
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db


class InputError(Exception):
    pass


# -----------------------------------------------------------------------------
# Layers (layer, datatype)
# -----------------------------------------------------------------------------
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

# -----------------------------------------------------------------------------
# Rule values (um)
# -----------------------------------------------------------------------------
LU_B_DISTANCE = 20.0
CIRCLE_POINTS = 1024

WideRule = namedtuple("WideRule", "name layer source width space run")

WIDE_RULES = (
    #        rule      layer        source      width  space  run
    WideRule("M1.e",   "Metal1",    (8, 0),     0.30,  0.22,  1.0),
    WideRule("M1.f",   "Metal1",    (8, 0),    10.0,   0.60, 10.0),
    WideRule("Mn.e",   "Metal2",    (10, 0),    0.39,  0.24,  1.0),
    WideRule("Mn.f",   "Metal2",    (10, 0),   10.0,   0.60, 10.0),
    WideRule("Mn.e",   "Metal3",    (30, 0),    0.39,  0.24,  1.0),
    WideRule("Mn.f",   "Metal3",    (30, 0),   10.0,   0.60, 10.0),
    WideRule("Mn.e",   "Metal4",    (50, 0),    0.39,  0.24,  1.0),
    WideRule("Mn.f",   "Metal4",    (50, 0),   10.0,   0.60, 10.0),
    WideRule("Mn.e",   "Metal5",    (67, 0),    0.39,  0.24,  1.0),
    WideRule("Mn.f",   "Metal5",    (67, 0),   10.0,   0.60, 10.0),
    WideRule("TM2.bR", "TopMetal2", (134, 0),   5.0,   5.00, 50.0),
)
REQUIRED_METAL = "Metal1"

Piece = namedtuple("Piece", "low high pair gap distance")
Run = namedtuple("Run", "length pieces")


# -----------------------------------------------------------------------------
# Layout access
# -----------------------------------------------------------------------------
def load(path, top_name):
    if not Path(path).is_file():
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise InputError(f"{path}: no cell named {top_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise InputError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops)[:8])
        raise InputError(f"{path}: {len(tops)} top cells ({names}, ...), choose one with --top")
    return layout, tops[0]


def shapes(layout, cell, source):
    index = layout.find_layer(*source)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, value):
    return round(value / layout.dbu)


def where(layout, box):
    scale = layout.dbu
    return f"({box.left * scale:.3f}, {box.bottom * scale:.3f})-({box.right * scale:.3f}, {box.top * scale:.3f}) um"


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------
def disc(radius):
    """A polygon inscribed in the circle, with vertices on both axes."""
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def check_lub(layout, cell):
    activ = shapes(layout, cell, ACTIV)
    if activ.is_empty():
        raise InputError("LU.b: no Activ (1/0) in the cell")

    # Diffusion types
    # Activ without pSD is N+, as in the kit's own deck, so nSD drawing is not
    # read. PWell is wherever there is neither NWell nor PWell.block.
    psd = shapes(layout, cell, PSD)
    pwell_free = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)
    n_active = (activ - psd - shapes(layout, cell, NSD_BLOCK)) - pwell_free
    ties = (activ & psd) - pwell_free
    if ties.is_empty():
        raise InputError("LU.b: no substrate tie (Activ and pSD outside NWell) in the cell")
    if n_active.is_empty():
        raise InputError("LU.b: no N+ Activ outside NWell in the cell")

    # Euclidean reach of the ties
    # Every part of an N+ area must lie within reach, so a long diffusion
    # that starts beside a tie is still flagged where it runs out of reach.
    # The disc is inscribed, so its reach is short of 20 um by 0.1 nm at most
    # and a point exactly 20 um away is still covered on the 1 nm grid.
    reach = ties.minkowski_sum(disc(to_dbu(layout, LU_B_DISTANCE)))
    far = n_active - reach

    messages = [f"LU.b at {where(layout, polygon.bbox())}: N+ Activ farther than {LU_B_DISTANCE:g} um from a substrate tie"
                for polygon in far.each()]
    return messages


# -----------------------------------------------------------------------------
# Wide-metal spacing
# -----------------------------------------------------------------------------
def line_of(edge):
    """The directed line of an edge, and where the edge starts and ends on it."""
    dx, dy = edge.dx(), edge.dy()
    divisor = math.gcd(dx, dy)
    dx, dy = dx // divisor, dy // divisor
    key = (dx, dy, dx * edge.p1.y - dy * edge.p1.x)
    return key, edge.p1.x * dx + edge.p1.y * dy, edge.p2.x * dx + edge.p2.y * dy


def point_at(edge, start, end, position):
    fraction = (position - start) / (end - start)
    return db.DPoint(edge.p1.x + fraction * edge.dx(), edge.p1.y + fraction * edge.dy())


def foot(point, edge):
    dx, dy = edge.dx(), edge.dy()
    fraction = ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / (dx * dx + dy * dy)
    return db.DPoint(edge.p1.x + fraction * dx, edge.p1.y + fraction * dy)


def check_wide(layout, rule, metal, inductor):
    width = to_dbu(layout, rule.width)
    space = to_dbu(layout, rule.space)
    run_limit = to_dbu(layout, rule.run)

    # Wide parts of the lines
    # An opening by half the width keeps only what is wider than the rule
    # width, so a line exactly 0.30 um wide on Metal1 is not wide.
    if width % 2:
        raise InputError(f"{rule.name}: half of {rule.width:g} um is off the {layout.dbu:g} um grid")
    wide = metal.sized(-width // 2).sized(width // 2)
    if wide.is_empty():
        return []
    wide_lines = {}
    for edge in wide.edges().each():
        key, start, end = line_of(edge)
        wide_lines.setdefault(key, []).append((start, end))

    # Facing edges closer than the space
    # Notches count as well as spaces between lines, and the distance is
    # taken square to the edges, so a space exactly at the rule value passes.
    # Only lines near a wide part are checked, to keep a flat macro quick.
    near = metal.interacting(wide.sized(space))
    pieces = {}
    for number, pair in enumerate(near.space_check(space, False, db.Metrics.Projection).each()):
        for side, other in ((pair.first, pair.second), (pair.second, pair.first)):
            key, start, end = line_of(side)
            for wide_start, wide_end in wide_lines.get(key, ()):
                low, high = max(start, wide_start), min(end, wide_end)
                if high > low:
                    gap = [point_at(side, start, end, low), point_at(side, start, end, high)]
                    gap += [foot(gap[1], other), foot(gap[0], other)]
                    pieces.setdefault(key, []).append(Piece(low, high, number, gap, pair.distance()))

    # Parallel runs
    # Pieces that touch along one wide edge form one run, so a neighbour whose
    # edge jogs (a contact landing, say) still counts as one run beside it.
    runs = []
    for key, members in pieces.items():
        members.sort(key=lambda piece: piece.low)
        group, reach = [], None
        for piece in members:
            if group and piece.low > reach:
                runs.append(Run((reach - group[0].low) / math.hypot(*key[:2]), group))
                group = []
            reach = piece.high if not group else max(reach, piece.high)
            group.append(piece)
        runs.append(Run((reach - group[0].low) / math.hypot(*key[:2]), group))

    # Two wide lines see the same gap from both sides, so a run is dropped
    # when a longer run already holds one of its edge pairs.
    claimed = set()
    messages = []
    for length, group in sorted(runs, key=lambda item: -item.length):
        numbers = {piece.pair for piece in group}
        if length <= run_limit or numbers & claimed:
            continue
        claimed |= numbers
        gap = db.Region([db.DPolygon(piece.gap).to_itype(1.0) for piece in group]).merged()

        # TM2.bR does not apply within IND regions (Note 1 of the rule table).
        if rule.name == "TM2.bR" and (gap - inductor).is_empty():
            continue

        closest = min(piece.distance for piece in group) * layout.dbu
        messages.append(f"{rule.name} at {where(layout, gap.bbox())}: {rule.layer} space {closest:.3f} um "
                        f"beside a line wider than {rule.width:g} um over a {length * layout.dbu:.3f} um run "
                        f"(rule {rule.space:.2f} um)")
    return messages


def check_metal(layout, cell):
    regions = {}
    for rule in WIDE_RULES:
        if rule.layer not in regions:
            regions[rule.layer] = shapes(layout, cell, rule.source)
    if regions[REQUIRED_METAL].is_empty():
        raise InputError(f"wide-metal spacing: no {REQUIRED_METAL} (8/0) in the cell")
    inductor = shapes(layout, cell, IND)

    messages = []
    for rule in WIDE_RULES:
        if not regions[rule.layer].is_empty():
            messages += check_wide(layout, rule, regions[rule.layer], inductor)
    return messages


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(prog="rules.py", description="Check LU.b and wide-metal spacing on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    arguments = parser.parse_args(argv[1:])

    try:
        layout, cell = load(arguments.gds, arguments.top)
    except InputError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        print("rules: FAIL")
        return 2

    # A rule whose layer is missing prints no count, so no parser of this
    # report can read it as zero violations.
    failed = False
    broken = False
    for name, check in (("lub_violations", check_lub), ("metal_wide_space_violations", check_metal)):
        try:
            messages = check(layout, cell)
        except InputError as error:
            print(f"rules.py: {error}", file=sys.stderr)
            broken = True
            continue
        print(f"{name} = {len(messages)}")
        for message in messages:
            print(f"  {message}")
        failed = failed or bool(messages)

    print("rules: FAIL" if failed or broken else "rules: PASS")
    return 2 if broken else 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
