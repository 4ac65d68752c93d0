# =============================================================================
# test_model.py: equations and figures of the timed model
# =============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
SOURCES = [CASES / "model_equations.sv", ROOT / "model" / "sram16x16.sv", ROOT / "rtl" / "sram_ctrl.sv",
           KIT / "sg13g2_stdcell.v", KIT / "sg13g2_udp.v"]
KNOWN = (CASES / "timing_known.svh").read_text()


def with_figure(text, name, value):
    line = re.compile(rf"^\.{name}\s*\(.*\),$", re.M)
    assert line.search(text), name
    return line.sub(f".{name} ({value}),", text)


def simulate(tmp_path, timing):
    (tmp_path / "timing.svh").write_text(timing)
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-s", "model_equations",
                               "-o", str(tmp_path / "model.vvp"), *map(str, SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        return compiled
    return subprocess.run(["vvp", "-n", str(tmp_path / "model.vvp")], capture_output=True, text=True)


def figures(run):
    assert run.returncode == 0, run.stdout + run.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+(?: -?[\d.]+)?) = (-?[\d.]+)$",
                                                             run.stdout, re.M)}


def instances(netlist, cell):
    lines = (ROOT / "spice" / netlist).read_text().replace("\n+", " ").splitlines()
    return sum(1 for line in lines if line.lower().startswith("x") and line.split()[-1] == cell)


# -----------------------------------------------------------------------------
# Equations
# -----------------------------------------------------------------------------
def test_access_and_split_at_each_code(tmp_path):
    result = figures(simulate(tmp_path, KNOWN))
    for code, access, split in [(0, 1.5, 50.0), (1, 1.6, 150.0), (2, 1.8, 350.0), (3, 2.1, 650.0)]:
        assert result[f"access_ns {code}"] == pytest.approx(access, abs=1e-4)
        assert result[f"split_mv {code}"] == pytest.approx(split, abs=1e-3)


def test_dout_moves_at_the_access_time(tmp_path):
    result = figures(simulate(tmp_path, KNOWN))
    assert result["read_ns"] == pytest.approx(1.8, abs=1e-3)
    assert result["dout"] == 0xBEEF


def test_leakage_sums_every_part(tmp_path):
    result = figures(simulate(tmp_path, KNOWN))
    assert result["leakage_na"] == pytest.approx(256 * 1.0 + 68 * 0.5 + 20.0 + 7.0 + 3.0, abs=1e-3)


def test_cells_and_dummies_counted_from_the_netlists(tmp_path):
    columns = instances("sram16x16.spice", "sram_column")
    cells = columns * instances("sram_column.spice", "sram_bitcell")
    dummies = instances("sram16x16.spice", "sram_dummy_cell") + columns * instances("sram_column.spice", "sram_dummy_cell")
    assert (columns, cells, dummies) == (16, 256, 68)
    zero = KNOWN
    for name in ["I_CELL_NA", "I_DUMMY_NA", "I_HEADER_P_NA", "I_HEADER_C_NA", "I_ALWAYS_ON_NA"]:
        zero = with_figure(zero, name, 0.0)
    only_cells = figures(simulate(tmp_path, with_figure(zero, "I_CELL_NA", 1.0)))
    only_dummies = figures(simulate(tmp_path, with_figure(zero, "I_DUMMY_NA", 1.0)))
    assert only_cells["leakage_na"] == pytest.approx(cells)
    assert only_dummies["leakage_na"] == pytest.approx(dummies)


# -----------------------------------------------------------------------------
# Wake
# -----------------------------------------------------------------------------
def test_wake_with_release_ahead_of_t_wake(tmp_path):
    result = figures(simulate(tmp_path, KNOWN))
    assert result["release_ns"] == pytest.approx(4.0, abs=1e-3)
    assert result["wake_ns 1.0"] == pytest.approx(11.0 + 1.8, abs=1e-4)
    assert result["wake_ns 6.25"] == pytest.approx(6.25 + 1.8, abs=1e-4)
    assert result["wake_ns 6.5"] == pytest.approx(6.5 + 1.8, abs=1e-4)
    assert result["wake_ns -3.5"] == pytest.approx(6.5 + 1.8, abs=1e-4)


def test_wake_with_release_past_t_wake(tmp_path):
    result = figures(simulate(tmp_path, with_figure(KNOWN, "T_RELEASE_NS", 7.0)))
    assert result["release_ns"] == pytest.approx(7.0, abs=1e-3)
    assert result["wake_ns 6.25"] == pytest.approx(16.25 + 1.8, abs=1e-4)
    assert result["wake_ns 6.5"] == pytest.approx(16.5 + 1.8, abs=1e-4)
    assert result["wake_ns 1.0"] == pytest.approx(11.0 + 1.8, abs=1e-4)


def test_data_reset_released_first(tmp_path):
    result = figures(simulate(tmp_path, KNOWN))
    assert result["data_ahead_ns"] >= 0
    assert result["data_first"] == 1


# -----------------------------------------------------------------------------
# Bad figures
# -----------------------------------------------------------------------------
def test_missing_figure_fails(tmp_path):
    timing = "\n".join(line for line in KNOWN.splitlines() if "T_SE2_NS" not in line)
    run = simulate(tmp_path, timing)
    assert run.returncode != 0
    assert "missing" in run.stdout


def test_garbled_figure_fails(tmp_path):
    run = simulate(tmp_path, with_figure(KNOWN, "T_CLK_ROW_NS", "0.5 ns"))
    assert run.returncode != 0


def test_bench_without_its_timing_file_fails(tmp_path):
    run = subprocess.run(["make", "-s", "ctrl-bench", f"CTRL_TIMING={tmp_path / 'none.svh'}",
                          f"CTRL_BENCH_DIR={tmp_path / 'bench'}"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "failures" not in run.stdout
