# =============================================================================
# test_model_bench.py: known-answer tests of the model bench's measurements
# =============================================================================
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import macro_post  # noqa: E402
import model  # noqa: E402

VDD = 1.2
NS = 1e-9


def ramps(times, edges, start=0.0):
    """A waveform that ramps linearly over 0.1 ns to each (time in ns, level) in turn."""
    values = numpy.full(times.shape, float(start))
    level = start
    for at, target in edges:
        inside = (times >= at * NS) & (times < (at + 0.1) * NS)
        values[inside] = level + (target - level) * (times[inside] / NS - at) / 0.1
        values[times >= (at + 0.1) * NS] = target
        level = target
    return values


def table(stop_ns, **nodes):
    times = numpy.arange(0, stop_ns, 0.001) * NS
    result = {"time": times}
    for node, (start, edges) in nodes.items():
        result[f"v({node})"] = ramps(times, edges, start)
    return result


# -----------------------------------------------------------------------------
# Block delays
# -----------------------------------------------------------------------------
def test_controller_delays_known_answer():
    edge = model.TIMED_EDGE_NS
    waves = table(edge + 3,
                  clk=(0, [(model.FIRST_EDGE_NS, VDD), (model.FIRST_EDGE_NS + 5, 0), (edge, VDD)]),
                  row_en_n=(VDD, [(model.FIRST_EDGE_NS + 1.0, 0), (edge - 8, VDD), (edge + 0.7, 0)]),
                  se_go=(0, [(edge + 0.9, VDD)]))
    figures = model.controller_figures(waves, VDD)
    # the first edge's row enable is left out; each delay runs from 50% to 50%
    assert figures["clk_row"] == pytest.approx(0.7, abs=0.002)
    assert figures["clk_launch"] == pytest.approx(0.9, abs=0.002)


def test_sense_delay_of_every_code():
    edge = model.TIMED_EDGE_NS
    nodes = {"se_go": (0, [(edge, VDD)])}
    nodes |= {f"sae{code}": (0, [(edge + 0.2 + 0.15 * code, VDD)]) for code in model.CODES}
    figures = model.sense_delay_figures(table(edge + 2, **nodes), VDD)
    assert [figures[f"launch_sae{code}"] for code in model.CODES] == pytest.approx([0.2, 0.35, 0.5, 0.65], abs=0.002)
    # a sae that only falls gives no delay
    nodes["sae2"] = (VDD, [(edge + 0.5, 0)])
    with pytest.raises(macro_post.MeasureError):
        model.sense_delay_figures(table(edge + 2, **nodes), VDD)


def column_waves(split_one_mv, split_zero_mv, out_ns=0.6, wrong=False, enable_rises=False):
    start, sense = model.WORDLINE_NS, model.WORDLINE_NS + 0.5
    fall_one, fall_zero = VDD - split_one_mv / 1000, VDD - split_zero_mv / 1000
    return table(start + 3,
                 row_en_n=(0, [(start - 0.3, VDD)]) if enable_rises else (VDD, [(start - 0.3, 0)]),
                 wl0=(0, [(start, VDD)]),
                 sae=(0, [(sense, VDD)]),
                 bl1=(VDD, [(start + 0.45, fall_zero if wrong else VDD)]),
                 blb1=(VDD, [(start + 0.45, VDD if wrong else fall_one)]),
                 bl0=(VDD, [(start + 0.45, fall_zero)]),
                 blb0=(VDD, []),
                 dout1=(0, [(sense + out_ns - 0.05, VDD)]),
                 dout0=(0, []))


def test_column_figures_known_answer():
    figures = model.column_figures(column_waves(150.0, 120.0), VDD)
    assert figures["row_wl"] == pytest.approx(0.3, abs=0.002)
    assert figures["split_mv"] == pytest.approx(120.0, abs=0.5)
    assert figures["development"] == pytest.approx(0.5, abs=0.002)
    assert figures["split_rate"] == pytest.approx(240.0, abs=2)
    # sae at 50% (0.05 ns into its ramp) to dout at 90% (0.55 ns on, and 0.09 ns into its ramp)
    assert figures["sense_out"] == pytest.approx(0.59, abs=0.002)
    # the least split is taken in either order
    assert model.column_figures(column_waves(120.0, 150.0), VDD)["split_mv"] == pytest.approx(120.0, abs=0.5)


def test_column_read_the_wrong_way_fails():
    with pytest.raises(macro_post.MeasureError):
        model.column_figures(column_waves(150.0, 120.0, wrong=True), VDD)


def test_column_needs_the_falling_row_enable():
    with pytest.raises(macro_post.MeasureError):
        model.column_figures(column_waves(150.0, 120.0, enable_rises=True), VDD)


def test_release_is_the_last_signal():
    wake = model.WAKE_NS
    waves = table(wake + 12, wake=(0, [(wake, VDD)]), rst_core_n=(0, [(wake + 4.0, VDD)]),
                  rst_data_n=(0, [(wake + 3.5, VDD)]), hold=(VDD, [(wake + 3.0, 0)]), clamp_on=(VDD, [(wake + 4.5, 0)]))
    assert model.release_figure(waves, VDD) == pytest.approx(4.5, abs=0.002)


# -----------------------------------------------------------------------------
# Leakage, table and model output
# -----------------------------------------------------------------------------
LEAKAGE_LOG = """
Circuit: model: power-down leakage of each part
leak_vcell          =  -1.20000e-09 from=  5.00000e-08 to=  6.00000e-08
leak_vdummy         =  -2.5e-11 from=  5.00000e-08 to=  6.00000e-08
leak_vheader_p      =  -4.0e-09 from=  5.00000e-08 to=  6.00000e-08
leak_valways        =  -1.5e-08 from=  5.00000e-08 to=  6.00000e-08
"""


def test_leakage_currents_in_nanoamperes():
    found = model.leakage_figures(LEAKAGE_LOG)
    assert found == pytest.approx({"vcell": 1.2, "vdummy": 0.025, "vheader_p": 4.0, "valways": 15.0})


def test_leakage_missing_or_reversed_fails():
    with pytest.raises(macro_post.MeasureError):
        model.leakage_figures(LEAKAGE_LOG.replace("=  -1.5e-08", "=  nan"))
    with pytest.raises(macro_post.MeasureError):
        model.leakage_figures(LEAKAGE_LOG.replace("=  -1.20000e-09", "=  1.2e-09"))
    with pytest.raises(macro_post.MeasureError):
        model.leakage_figures("")


BLOCKS = {"clk_row": 0.7, "clk_launch": 0.72, "row_wl": 0.27,
          "launch_sae0": 0.3, "launch_sae1": 0.45, "launch_sae2": 0.6, "launch_sae3": 0.75,
          "sense_out": 0.5, "split_rate": 300.0, "release": 3.2,
          "vcell": 1.2, "vdummy": 0.02, "vheader_p": 4.0, "valways": 15.0}


def test_table_values_from_the_blocks():
    values = model.table_values(BLOCKS, {"xheader_p": 7, "xheader_c": 3})
    # the launch follows the row enable by 0.02 ns, so each code's sae counts from the row enable
    assert values["T_SE0_NS"] == pytest.approx(0.32)
    assert values["T_SE3_NS"] == pytest.approx(0.77)
    assert values["I_HEADER_P_NA"] == pytest.approx(28.0)
    assert values["I_HEADER_C_NA"] == pytest.approx(12.0)
    assert values["T_ROW_WL_NS"] == pytest.approx(0.27)


def test_timing_include_lists_every_override_once():
    text = model.timing_include({"B_NS": 2.5, "A_NS": 1.0}, "tt")
    lines = text.splitlines()
    assert lines[0].startswith("//") and "tt" in lines[0]
    assert [line.replace(" ", "") for line in lines[1:]] == [".A_NS(1),", ".B_NS(2.5),"]


MODEL_OUTPUT = """model.access_ns = 1.8000
model.split_mv = 150.0
model.leakage_na = 470.5
model.wake_ns = 8.05
model.failures = 0
"""


def test_model_output_read():
    found = model.model_figures(MODEL_OUTPUT)
    assert found["access_ns"] == pytest.approx(1.8)
    assert found["wake_ns"] == pytest.approx(8.05)


def test_model_output_missing_or_failing():
    with pytest.raises(model.ModelError):
        model.model_figures(MODEL_OUTPUT.replace("model.wake_ns = 8.05\n", ""))
    with pytest.raises(model.ModelError):
        model.model_figures(MODEL_OUTPUT.replace("model.failures = 0", "model.failures = 2"))
    with pytest.raises(model.ModelError):
        model.model_figures(MODEL_OUTPUT.replace("1.8000", "x"))


def test_error_sign_and_size():
    assert model.error_pct(2.2, 2.0) == pytest.approx(10.0)
    assert model.error_pct(1.8, 2.0) == pytest.approx(-10.0)
    with pytest.raises(model.ModelError):
        model.error_pct(1.8, 0.0)
