# =============================================================================
# test_trim_offset.py: known-answer tests of the trim and offset benches
# =============================================================================
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import macro_post  # noqa: E402
import ngspice_run  # noqa: E402
import sa_offset  # noqa: E402
import trim  # noqa: E402

VDD = 1.2
NS = 1e-9


def trim_table(splits, accesses, swap_sides=False):
    """Reads at the far row: per code, (split of the 1, split of the 0) in mV and access times in ns."""
    plan, _ = trim.plan()
    times = numpy.arange(0, plan.stop_ns + 0.005, 0.005) * NS
    table = {"time": times}
    clk, sae, dout = [], [], []
    bl, blb = numpy.full(times.shape, VDD), numpy.full(times.shape, VDD)
    order = {code: 0 for code in trim.CODES}
    for index, cycle in enumerate(plan.cycles):
        edge = plan.edge(index)
        clk += [(edge, VDD), (edge + 5, 0)]
        if cycle.expect is None:
            continue
        code = int(cycle.group[4:])
        split, access = splits[code][order[code]], accesses[code][order[code]]
        order[code] += 1
        sae += [(edge + 1.0, VDD), (edge + 5.5, 0)]
        dout.append((edge + access, VDD if cycle.expect else 0))
        window = (times >= (edge + 0.5) * NS) & (times < (edge + 5) * NS)
        falling = blb if (cycle.expect == 1) != swap_sides else bl
        falling[window] = VDD - split / 1000
    table["v(clk)"] = steps(times, 0, clk)
    table["v(sae)"] = steps(times, 0, sae)
    table["v(dout0)"] = steps(times, 0, dout)
    table["v(bl)"], table["v(blb)"] = bl, blb
    return table, plan


def steps(times, start, changes):
    values = numpy.full(times.shape, float(start))
    for time, level in sorted(changes):
        ramp = numpy.clip((times / NS - time) / 0.02 + 0.5, 0, 1)
        values = values + (level - values) * ramp
    return values


SPLITS = {0: (60, 80), 1: (130, 110), 2: (200, 190), 3: (300, 280)}
ACCESS = {0: (1.2, 1.3), 1: (1.5, 1.4), 2: (1.6, 1.6), 3: (1.8, 1.7)}


def test_worse_split_and_slower_access_in_either_order():
    table, plan = trim_table(SPLITS, ACCESS)
    figures = trim.code_figures(table, plan, VDD)
    assert figures[0] == pytest.approx((60, 1.3), abs=0.02)
    assert figures[1] == pytest.approx((110, 1.5), abs=0.02)


def test_smallest_code_that_reaches_the_split():
    table, plan = trim_table(SPLITS, ACCESS)
    assert trim.choose(trim.code_figures(table, plan, VDD)) == 1


def test_no_code_reaching_the_split_reports_the_longest():
    low = {code: (50, 50) for code in trim.CODES}
    table, plan = trim_table(low, ACCESS)
    assert trim.choose(trim.code_figures(table, plan, VDD)) == 3


def test_wrong_bitline_gives_a_negative_split():
    table, plan = trim_table(SPLITS, ACCESS, swap_sides=True)
    figures = trim.code_figures(table, plan, VDD)
    assert figures[2][0] == pytest.approx(-200, abs=1)


def test_a_read_with_no_sense_enable_fails():
    table, plan = trim_table(SPLITS, ACCESS)
    table["v(sae)"] = numpy.zeros_like(table["time"])
    with pytest.raises(macro_post.MeasureError):
        trim.code_figures(table, plan, VDD)


# -----------------------------------------------------------------------------
# Offset decisions
# -----------------------------------------------------------------------------
def test_decision_reads_both_levels():
    assert sa_offset.parse_decision("dq_level = 1.19\ninput_mv = 10.0\n", VDD, 10.0) is True
    assert sa_offset.parse_decision("dq_level = 0.01\ninput_mv = -10.1\n", VDD, -10.0) is False


@pytest.mark.parametrize("text", ["", "dq_level = 1.1\n", "dq_level = 0.6\ninput_mv = 5\n",
                                  "dq_level = 1.1\ninput_mv = -5\n", "dq_level = nan1\ninput_mv = 5\n"])
def test_bad_decision_logs_fail(text):
    with pytest.raises(ngspice_run.BenchError):
        sa_offset.parse_decision(text, VDD, 5.0)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ngspice_run.BenchError):
        ngspice_run.environment_path("SIGNOFF_HEADER")
