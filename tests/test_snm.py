# =============================================================================
# test_snm.py: read SNM from known butterflies
# =============================================================================
import importlib.util
import math
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("snm", Path(__file__).parents[1] / "benches" / "snm.py")
snm = importlib.util.module_from_spec(spec)
spec.loader.exec_module(snm)

SUPPLY = 1.0
POINTS = 1001


# -----------------------------------------------------------------------------
# Butterfly writers
# -----------------------------------------------------------------------------
def step(level, threshold):
    """An inverter that switches within 1 mV of its threshold."""
    return SUPPLY * min(max((threshold + 0.0005 - level) / 0.001, 0.0), 1.0)


def write_pair(folder, forced_q, forced_qb):
    sweep = [SUPPLY * index / (POINTS - 1) for index in range(POINTS)]
    for name, pairs in zip(snm.FILES, ([(x, forced_q(x)) for x in sweep], [(forced_qb(y), y) for y in sweep])):
        rows = [" v-sweep v(x1.q) v(x1.qb)"] + [f" {level:.6e} {q:.6e} {qb:.6e}" for level, (q, qb) in zip(sweep, pairs)]
        (folder / name).write_text("\n".join(rows) + "\n")


def write_steps(folder, threshold_q, threshold_qb):
    write_pair(folder, lambda x: step(x, threshold_q), lambda y: step(y, threshold_qb))


def run(folder, capsys):
    code = snm.main(["snm.py", str(folder)])
    return code, capsys.readouterr()


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_ideal_inverters_give_half_the_supply(tmp_path, capsys):
    write_steps(tmp_path, 0.5, 0.5)
    code, out = run(tmp_path, capsys)
    assert code == 0
    assert float(out.out.split("=")[1]) == pytest.approx(500, abs=2)


@pytest.mark.parametrize("threshold_q, lower_right, upper_left", [(0.4, 0.5, 0.4), (0.6, 0.4, 0.5)])
def test_smaller_lobe_in_either_order(tmp_path, capsys, threshold_q, lower_right, upper_left):
    write_steps(tmp_path, threshold_q, 0.5)
    curves = [snm.read_curve(tmp_path / name) for name in snm.FILES]
    assert snm.lobes(*curves) == pytest.approx((lower_right, upper_left), abs=0.002)
    code, out = run(tmp_path, capsys)
    assert code == 0
    assert float(out.out.split("=")[1]) == pytest.approx(400, abs=2)


def test_sloped_inverters(tmp_path, capsys):
    # Gain of -2 about mid-rail gives the square from (0, 0.75) to (0.25, 1) in each lobe.
    write_pair(tmp_path, lambda x: min(max(0.5 - 2 * (x - 0.5), 0.0), 1.0), lambda y: min(max(0.5 - 2 * (y - 0.5), 0.0), 1.0))
    code, out = run(tmp_path, capsys)
    assert code == 0
    assert float(out.out.split("=")[1]) == pytest.approx(250, abs=2)


def test_cell_without_gain_is_not_bistable(tmp_path, capsys):
    write_pair(tmp_path, lambda x: 0.9 - 0.5 * x, lambda y: 0.9 - 0.5 * y)
    code, out = run(tmp_path, capsys)
    assert code == 0
    assert float(out.out.split("=")[1]) <= 0


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------
def test_missing_file_fails(tmp_path, capsys):
    write_steps(tmp_path, 0.5, 0.5)
    (tmp_path / snm.FILES[1]).unlink()
    code, out = run(tmp_path, capsys)
    assert code != 0 and "snm_mv" not in out.out


@pytest.mark.parametrize("damage", ["header", "number", "short", "nan"])
def test_garbled_file_fails(tmp_path, capsys, damage):
    write_steps(tmp_path, 0.5, 0.5)
    path = tmp_path / snm.FILES[0]
    lines = path.read_text().split("\n")
    if damage == "header":
        lines[0] = " v-sweep v(x1.qb) v(x1.q)"
    elif damage == "number":
        lines[10] = lines[10].replace("e", "x", 1)
    elif damage == "short":
        lines = lines[:5]
    else:
        lines[10] = " 1.0e-02 nan 1.0"
    path.write_text("\n".join(lines))
    code, out = run(tmp_path, capsys)
    assert code != 0 and "snm_mv" not in out.out
