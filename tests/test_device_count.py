# =============================================================================
# test_device_count.py: tests of the transistor counter
# =============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import device_count  # noqa: E402

LEAF = """
.subckt inv a y vdd vss
XMup y a vdd vdd sg13_lv_pmos w=1u l=0.13u
XMdown y a vss vss sg13_lv_nmos
+ w=0.5u l=0.13u
.ends
"""

PAIR = """
.subckt pair a y vdd vss
x1 a mid vdd vss inv
x2 mid y vdd vss inv
xwire mid vss cparasitic c=2f
M3 y a vss vss nmos_model
.ends
.subckt top a y vdd vss
xa a b vdd vss pair
xb b c vdd vss pair
xc c y vdd vss inv
.ends
"""


def test_hierarchy_is_multiplied_out():
    subcircuits = device_count.read_subcircuits([LEAF, PAIR])
    assert device_count.count(subcircuits, "top") == (12, 2)
    assert device_count.count(subcircuits, "pair") == (5, 1)


def test_order_of_files_does_not_matter():
    subcircuits = device_count.read_subcircuits([PAIR, LEAF])
    assert device_count.count(subcircuits, "TOP") == (12, 2)


def test_missing_subcircuit_fails():
    subcircuits = device_count.read_subcircuits([PAIR])
    with pytest.raises(device_count.CountError, match="no file defines inv"):
        device_count.count(subcircuits, "top")


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="no such netlist"):
        device_count.main(["top", str(tmp_path / "absent.spice")])


def test_command_prints_counts(tmp_path, capsys):
    path = tmp_path / "design.spice"
    path.write_text(LEAF + PAIR)
    device_count.main(["top", str(path)])
    assert capsys.readouterr().out.splitlines() == ["transistors = 12", "wire_loads = 2"]
