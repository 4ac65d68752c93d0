# =============================================================================
# test_layout_rules.py: LU.b and wide-metal spacing on drawn cells
# =============================================================================
import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).parents[1] / "layout" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV     = (1, 0)
PSD       = (14, 0)
IND       = (27, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)

# One NMOS diffusion beside its tie, and a Metal1 strap, so that every
# layout carries the layers of both rules.
TIE  = (0.0, 0.0, 1.0, 1.0)
BASE = {ACTIV: [TIE, (2.0, 0.0, 3.0, 1.0)], PSD: [(-0.2, -0.2, 1.2, 1.2)], METAL1: [(0.0, 0.0, 3.0, 0.5)]}


# -----------------------------------------------------------------------------
# Layout writers
# -----------------------------------------------------------------------------
def draw(path, shapes, transform=db.DTrans(), tops=("TOP",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for top in tops:
        cell = layout.create_cell(top)
        for source, items in shapes.items():
            index = layout.layer(*source)
            for item in items:
                shape = db.DBox(*item) if len(item) == 4 else db.DPolygon([db.DPoint(x, y) for x, y in item])
                cell.shapes(index).insert(shape.transformed(transform))
    layout.write(str(path))
    return path


def merged(*groups):
    shapes = {}
    for group in groups:
        for source, items in group.items():
            shapes.setdefault(source, []).extend(items)
    return shapes


def run(path, capsys, *options):
    code = rules.main(["rules.py", str(path), *options])
    output = capsys.readouterr()
    return code, output.out, output.err


def count(output, name):
    values = [line.split("=")[1] for line in output.splitlines() if line.startswith(f"{name} =")]
    assert len(values) == 1, output
    return int(values[0])


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------
def lub_cell(n_active, extra=None):
    """The tie of BASE and one N+ area."""
    return merged({ACTIV: [TIE, n_active], PSD: [(-0.2, -0.2, 1.2, 1.2)], METAL1: [(0.0, 0.0, 1.0, 0.5)]}, extra or {})


@pytest.mark.parametrize("n_active, violations", [
    ((2.0, 0.0, 21.0, 1.0), 0),     # strip ending exactly 20 um from the tie
    ((2.0, 0.0, 21.01, 1.0), 1),    # its far end 20.01 um away
    ((20.0, 0.0, 21.0, 1.0), 0),    # separate area, far edge at 20 um
    ((20.01, 0.0, 21.01, 1.0), 1),
    ((12.0, 16.0, 13.0, 17.0), 0),  # far corner 20 um away on the diagonal
    ((12.0, 16.0, 13.0, 17.01), 1), # 20.008 um, inside a square of 20 um
])
@pytest.mark.parametrize("transform", [db.DTrans(), db.DTrans(db.DTrans.M90, 1.0, 0.0), db.DTrans(db.DTrans.R270, 0.0, 1.0)],
                         ids=["right", "left", "below"])
def test_lub_distance(tmp_path, capsys, n_active, violations, transform):
    code, out, _ = run(draw(tmp_path / "cell.gds", lub_cell(n_active), transform), capsys)
    assert count(out, "lub_violations") == violations
    assert code == (1 if violations else 0)
    assert out.rstrip().endswith("rules: FAIL" if violations else "rules: PASS")


def test_lub_tie_in_nwell_does_not_count(tmp_path, capsys):
    well_tie = {ACTIV: [(25.0, 0.0, 26.0, 1.0)], PSD: [(24.8, -0.2, 26.2, 1.2)], NWELL: [(24.0, -1.0, 27.0, 2.0)]}
    code, out, _ = run(draw(tmp_path / "cell.gds", lub_cell((2.0, 0.0, 22.0, 1.0), well_tie)), capsys)
    assert count(out, "lub_violations") == 1 and code == 1
    assert "LU.b at (21.000, 0.000)-(22.000, 1.000) um" in out


def test_lub_ignores_n_active_in_nwell(tmp_path, capsys):
    well = {ACTIV: [(40.0, 0.0, 41.0, 1.0)], NWELL: [(39.0, -1.0, 42.0, 2.0)]}
    code, out, _ = run(draw(tmp_path / "cell.gds", merged(BASE, well)), capsys)
    assert count(out, "lub_violations") == 0 and code == 0


# -----------------------------------------------------------------------------
# Wide-metal spacing
# -----------------------------------------------------------------------------
def pair(source, width, space, length, neighbour):
    """A line of the given width and a parallel neighbour, far from BASE."""
    return merged(BASE, {source: [(50.0, 0.0, 50.0 + width, length),
                                  (50.0 + width + space, 0.0, 50.0 + width + space + neighbour, length)]})


ORIENTATIONS = {
    "r0":   db.DTrans(),
    "r90":  db.DTrans(db.DTrans.R90, 0.0, 0.0),
    "r180": db.DTrans(db.DTrans.R180, 0.0, 0.0),
    "r270": db.DTrans(db.DTrans.R270, 0.0, 0.0),
    "m90":  db.DTrans(db.DTrans.M90, 0.0, 0.0),
}

CASES = [
    # layer      width  space  run   neighbour  violations
    (METAL1,     0.31,  0.21,  1.5,  0.20,      1),
    (METAL1,     0.31,  0.22,  1.5,  0.20,      0),
    (METAL1,     0.30,  0.21,  1.5,  0.20,      0),
    (METAL1,     0.31,  0.21,  1.0,  0.20,      0),
    (METAL1,     0.31,  0.21,  0.99, 0.20,      0),
    (METAL1,     0.31,  0.21,  1.01, 0.20,      1),
    (METAL1,    10.1,   0.59, 10.1, 10.1,       1),
    (METAL1,    10.1,   0.60, 10.1, 10.1,       0),
    (METAL1,    10.1,   0.59, 10.0, 10.1,       0),
    (METAL1,    10.0,   0.59, 10.1, 10.0,       0),
    (METAL4,    10.1,   0.59, 10.1, 10.1,       1),
    (TOPMETAL2,  5.1,   4.99, 51.0,  2.0,       1),
    (TOPMETAL2,  5.1,   5.00, 51.0,  2.0,       0),
    (TOPMETAL2,  5.0,   4.99, 51.0,  2.0,       0),
    (TOPMETAL2,  5.1,   4.99, 50.0,  2.0,       0),
] + [(layer, width, space, 1.5, 0.20, violations)
     for layer in (METAL2, METAL3, METAL4, METAL5)
     for width, space, violations in ((0.40, 0.23, 1), (0.40, 0.24, 0), (0.39, 0.23, 0))]


@pytest.mark.parametrize("source, width, space, length, neighbour, violations", CASES)
def test_wide_space(tmp_path, capsys, source, width, space, length, neighbour, violations):
    code, out, _ = run(draw(tmp_path / "cell.gds", pair(source, width, space, length, neighbour)), capsys)
    assert count(out, "metal_wide_space_violations") == violations, out
    assert count(out, "lub_violations") == 0
    assert code == (1 if violations else 0)


@pytest.mark.parametrize("orientation", ORIENTATIONS)
@pytest.mark.parametrize("space, violations", [(0.21, 1), (0.22, 0)])
def test_wide_space_orientation(tmp_path, capsys, orientation, space, violations):
    path = draw(tmp_path / "cell.gds", pair(METAL1, 0.31, space, 1.5, 0.2), ORIENTATIONS[orientation])
    code, out, _ = run(path, capsys)
    assert count(out, "metal_wide_space_violations") == violations


@pytest.mark.parametrize("source, width, space, length, overlap, violations", [
    (METAL1,     0.31,  0.21,  3.0,  1.0,  0),
    (METAL1,     0.31,  0.21,  3.0,  1.01, 1),
    (METAL1,    10.1,   0.59, 20.0, 10.0,  0),
    (METAL1,    10.1,   0.59, 20.0, 10.1,  1),
    (TOPMETAL2,  5.1,   4.99, 80.0, 50.0,  0),
    (TOPMETAL2,  5.1,   4.99, 80.0, 50.1,  1),
])
def test_wide_space_staggered(tmp_path, capsys, source, width, space, length, overlap, violations):
    """Lines longer than the run, so the run is their overlap."""
    left = (50.0, 0.0, 50.0 + width, length)
    right = (50.0 + width + space, length - overlap, 50.0 + 2 * width + space, 2 * length - overlap)
    code, out, _ = run(draw(tmp_path / "cell.gds", merged(BASE, {source: [left, right]})), capsys)
    assert count(out, "metal_wide_space_violations") == violations, out


def test_wide_space_report(tmp_path, capsys):
    code, out, _ = run(draw(tmp_path / "cell.gds", pair(METAL1, 0.31, 0.21, 1.5, 0.2)), capsys)
    assert "M1.e at (50.310, 0.000)-(50.520, 1.500) um: Metal1 space 0.210 um" in out
    assert "over a 1.500 um run" in out


@pytest.mark.parametrize("orientation", ["r0", "r180"])
def test_wide_space_jogged_neighbour(tmp_path, capsys, orientation):
    # 0.7 um at 0.21 um and 0.7 um at 0.20 um make one 1.4 um run.
    neighbour = [(50.52, 0.0), (50.52, 0.7), (50.51, 0.7), (50.51, 1.4), (50.71, 1.4), (50.71, 0.0)]
    shapes = merged(BASE, {METAL1: [(50.0, 0.0, 50.31, 1.4), neighbour]})
    code, out, _ = run(draw(tmp_path / "cell.gds", shapes, ORIENTATIONS[orientation]), capsys)
    assert count(out, "metal_wide_space_violations") == 1
    assert "Metal1 space 0.200 um" in out and "over a 1.400 um run" in out


def test_wide_space_notch(tmp_path, capsys):
    u_shape = [(50.0, 0.0), (50.0, 2.0), (50.72, 2.0), (50.72, 0.0), (50.52, 0.0), (50.52, 1.5), (50.31, 1.5), (50.31, 0.0)]
    code, out, _ = run(draw(tmp_path / "cell.gds", merged(BASE, {METAL1: [u_shape]})), capsys)
    assert count(out, "metal_wide_space_violations") == 1


def test_wide_space_two_wide_lines_count_once(tmp_path, capsys):
    code, out, _ = run(draw(tmp_path / "cell.gds", pair(METAL2, 0.5, 0.23, 1.5, 0.5)), capsys)
    assert count(out, "metal_wide_space_violations") == 1


def test_topmetal2_inside_inductor(tmp_path, capsys):
    shapes = merged(pair(TOPMETAL2, 5.1, 4.99, 51.0, 2.0), {IND: [(40.0, -10.0, 80.0, 70.0)]})
    code, out, _ = run(draw(tmp_path / "cell.gds", shapes), capsys)
    assert count(out, "metal_wide_space_violations") == 0 and code == 0


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("shapes, message, present", [
    ({METAL1: [(0.0, 0.0, 1.0, 1.0)]}, "no Activ", "metal_wide_space_violations"),
    ({ACTIV: [(2.0, 0.0, 3.0, 1.0)], METAL1: [(0.0, 0.0, 1.0, 1.0)]}, "no substrate tie", "metal_wide_space_violations"),
    ({ACTIV: [TIE], PSD: [TIE], METAL1: [(0.0, 0.0, 1.0, 1.0)]}, "no N+ Activ", "metal_wide_space_violations"),
    ({ACTIV: BASE[ACTIV], PSD: BASE[PSD]}, "no Metal1", "lub_violations"),
])
def test_missing_layer(tmp_path, capsys, shapes, message, present):
    code, out, err = run(draw(tmp_path / "cell.gds", shapes), capsys)
    assert code == 2 and message in err
    assert out.splitlines()[0].startswith(present) and len(out.splitlines()) == 2
    assert out.rstrip().endswith("rules: FAIL")


def test_garbled_file(tmp_path, capsys):
    path = tmp_path / "cell.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 8)
    code, out, err = run(path, capsys)
    assert code == 2 and "rules: FAIL" in out and "not a readable layout" in err


def test_missing_file(tmp_path, capsys):
    code, out, err = run(tmp_path / "absent.gds", capsys)
    assert code == 2 and "rules: FAIL" in out and "no such file" in err


def test_no_top_cell(tmp_path, capsys):
    code, out, err = run(draw(tmp_path / "cell.gds", {}, tops=()), capsys)
    assert code == 2 and "no top cell" in err


def test_choose_top_cell(tmp_path, capsys):
    path = draw(tmp_path / "cell.gds", BASE, tops=("ONE", "TWO"))
    code, out, err = run(path, capsys)
    assert code == 2 and "--top" in err
    code, out, err = run(path, capsys, "--top", "TWO")
    assert code == 0 and out.rstrip().endswith("rules: PASS")
    code, out, err = run(path, capsys, "--top", "THREE")
    assert code == 2 and "no cell named THREE" in err


def test_command_line(tmp_path):
    legal = draw(tmp_path / "legal.gds", BASE)
    broken = draw(tmp_path / "broken.gds", pair(METAL1, 0.31, 0.21, 1.5, 0.2))
    for path, status in ((legal, 0), (broken, 1)):
        result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=60)
        assert result.returncode == status, result.stdout + result.stderr
