# =============================================================================
# test_trim_offset.py: known-answer tests of the trim and offset benches
# =============================================================================
import sys
from pathlib import Path

import os

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import macro_post  # noqa: E402
import ngspice_run  # noqa: E402
import sa_offset  # noqa: E402
import search  # noqa: E402
import trim  # noqa: E402
import trim_table as codes  # noqa: E402

VDD = 1.2
NS = 1e-9


def trim_table(splits, accesses, swap_sides=False, dips=None, late_dip_mv=0.0, open_other_row=True):
    """Reads of one code's run at the far row: the splits of its four reads in mV (1, 1 again, 0, 0 again)
    and the access times of its two timed reads in ns (1, 0); a read again leaves dout where it was.

    dips gives the dip of the bitline that stays high while the wordline is
    open in each read, and late_dip_mv a deeper one after the wordline
    closes.
    """
    plan = trim.plan()
    times = numpy.arange(0, plan.stop_ns + 0.005, 0.005) * NS
    table = {"time": times}
    clk, sae, dout, wordline, other = [], [], [], [], []
    bl, blb = numpy.full(times.shape, VDD), numpy.full(times.shape, VDD)
    order = timed = 0
    for index, cycle in enumerate(plan.cycles):
        edge = plan.edge(index)
        clk += [(edge, VDD), (edge + 5, 0)]
        if cycle.expect is None:
            continue
        split = splits[order]
        order += 1
        if cycle.group == trim.TIMED:
            dout.append((edge + accesses[timed], VDD if cycle.expect else 0))
            timed += 1
        sae += [(edge + 1.0, VDD), (edge + 5.5, 0)]
        wordline += [(edge + 0.4, VDD), (edge + 1.3, 0)]
        if cycle.group == trim.TIMED and open_other_row:
            other += [(edge - 10 + 0.4, VDD), (edge - 10 + 5.0, 0)]
        window = (times >= (edge + 0.5) * NS) & (times < (edge + 5) * NS)
        falling = blb if (cycle.expect == 1) != swap_sides else bl
        falling[window] = VDD - split / 1000
        high = bl if falling is blb else blb
        if dips:
            high[(times >= (edge + 1.0) * NS) & (times < (edge + 1.2) * NS)] = VDD - dips[order - 1] / 1000
        high[(times >= (edge + 2.0) * NS) & (times < (edge + 2.2) * NS)] = VDD - late_dip_mv / 1000
    table["v(clk)"] = steps(times, 0, clk)
    table["v(sae)"] = steps(times, 0, sae)
    table["v(dout0)"] = steps(times, 0, dout)
    table["v(wl0)"] = steps(times, 0, wordline)
    table["v(wl1)"] = steps(times, 0, other)
    table["v(bl)"], table["v(blb)"] = bl, blb
    return table, plan


def steps(times, start, changes):
    values = numpy.full(times.shape, float(start))
    for time, level in sorted(changes):
        ramp = numpy.clip((times / NS - time) / 0.02 + 0.5, 0, 1)
        values = values + (level - values) * ramp
    return values


@pytest.mark.parametrize("splits, accesses, least, one, zero, slower", [
    ((130, 120, 110, 115), (1.5, 1.4), 110, 120, 110, 1.5),
    ((110, 115, 130, 120), (1.4, 1.5), 110, 110, 120, 1.5)])
def test_least_split_of_each_word_and_slower_access_in_either_order(splits, accesses, least, one, zero, slower):
    table, plan = trim_table(splits, accesses)
    figures = trim.code_figures(table, plan, VDD)
    assert figures["split"] == pytest.approx(least, abs=0.02)
    assert (figures["split_one"], figures["split_zero"]) == pytest.approx((one, zero), abs=0.02)
    assert figures["access"] == pytest.approx(slower, abs=0.02)


@pytest.mark.parametrize("dips", [(40, 90, 10, 20), (20, 10, 90, 40)])
def test_deepest_dip_of_four_reads_in_either_order_while_the_wordline_is_open(dips):
    table, plan = trim_table((130, 120, 110, 115), (1.5, 1.4), dips=dips, late_dip_mv=300)
    assert trim.code_figures(table, plan, VDD)["dip"] == pytest.approx(90, abs=1)


def test_a_read_whose_wordline_never_opens_fails():
    table, plan = trim_table((130, 120, 110, 115), (1.5, 1.4))
    table["v(wl0)"] = numpy.zeros_like(table["time"])
    with pytest.raises(macro_post.MeasureError):
        trim.code_figures(table, plan, VDD)


def test_a_write_to_row_one_that_opens_no_wordline_fails():
    table, plan = trim_table((130, 120, 110, 115), (1.5, 1.4), open_other_row=False)
    with pytest.raises(macro_post.MeasureError):
        trim.code_figures(table, plan, VDD)


def test_plan_reads_the_far_row_after_a_write_of_the_inverse_to_another_row_and_again():
    plan = trim.plan()
    reads = [index for index, cycle in enumerate(plan.cycles) if cycle.expect is not None]
    assert [plan.cycles[index].expect for index in reads] == [1, 1, 0, 0]
    for index in reads:
        cycle, before = plan.cycles[index], plan.cycles[index - 1]
        assert cycle.addr == trim.FAR_ROW and cycle.din == cycle.expect
        if cycle.group == trim.REPEAT:
            assert (before.we, before.expect, before.addr) == (0, cycle.expect, trim.FAR_ROW)
        else:
            assert cycle.group == trim.TIMED
            assert (before.we, before.din, before.addr) == (1, 1 - cycle.expect, trim.OTHER_ROW)
    write_zero = [cycle for cycle in plan.cycles if cycle.we and cycle.addr == trim.FAR_ROW]
    assert [cycle.din for cycle in write_zero] == [0]


def test_pins_move_address_and_data_in_the_setup_of_each_cycle():
    plan = trim.plan()
    pins = trim.pin_waves(plan)
    assert [level for _, level in pins["addr0"][1]] == [cycle.addr & 1 for cycle in plan.cycles]
    assert all(time == plan.edge(index) - 5 for index, (time, _) in enumerate(pins["din0"][1]))


def test_a_plan_with_a_read_short_fails():
    table, plan = trim_table((130, 120, 110, 115), (1.5, 1.4))
    plan.cycles[1].group = trim.REPEAT
    with pytest.raises(macro_post.MeasureError):
        trim.code_figures(table, plan, VDD)


def test_wrong_bitline_gives_a_negative_split():
    table, plan = trim_table((130, 120, 110, 115), (1.5, 1.4), swap_sides=True)
    assert trim.code_figures(table, plan, VDD)["split"] == pytest.approx(-130, abs=1)


def test_a_read_with_no_sense_enable_fails():
    table, plan = trim_table((130, 120, 110, 115), (1.5, 1.4))
    table["v(sae)"] = numpy.zeros_like(table["time"])
    with pytest.raises(macro_post.MeasureError):
        trim.code_figures(table, plan, VDD)


def figure(split, one, zero, access=1.5, dip=200.0):
    return {"split": split, "split_one": one, "split_zero": zero, "access": access, "dip": dip}


def printed(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_results_give_the_pick_and_the_tables_own_code():
    figures = {3: figure(180, 180, 185, 2.1), 2: figure(120, 124, 120, 1.9, 150), 1: figure(80, 80, 83, 1.7)}
    values = printed(trim.results(figures, 2, 3))
    assert values["trim_code"] == 2 and values["table_code"] == 3
    assert (values["split_mv"], values["access_ns"], values["bitline_dip_mv"]) == (120, 1.9, 150)
    assert (values["table_split_mv"], values["split_top_mv"]) == (180, 180)
    assert (values["code_short"], values["code_spare"]) == (0, 1)
    assert values["read_asymmetry_mv"] == pytest.approx(4)


def test_results_of_a_short_table_and_a_weak_zero():
    figures = {3: figure(180, 180, 185), 2: figure(120, 120, 126), 1: figure(80, 80, 83)}
    values = printed(trim.results(figures, 2, 1))
    assert (values["code_short"], values["code_spare"], values["table_split_mv"]) == (1, -1, 80)
    assert values["read_asymmetry_mv"] == pytest.approx(-6)


def test_results_need_the_tables_code_to_have_run():
    with pytest.raises(KeyError):
        trim.results({3: figure(180, 180, 185), 2: figure(90, 90, 95)}, 3, 1)


# -----------------------------------------------------------------------------
# Splits predicted for the codes below a run
# -----------------------------------------------------------------------------
# A run of code 2: taps 0.60, 0.70 and 0.90 ns after the edge, its own tap
# 0.82 ns, 20 ps later than the 0.80 ns of the run of code 3, and sae 0.25 ns
# after it. Code 1 would fire at 0.70 + 0.02 + 0.25 = 0.97 ns, code 0 at 0.87.
LOW_TAPS_NS = {0: 0.60, 1: 0.70, 2: 0.82, 3: 0.90}
HIGH_TAPS_NS = {0: 0.60, 1: 0.70, 2: 0.80, 3: 0.90}


def tap_table(slopes, taps, sae_ns):
    """A run whose falling bitline leaves the precharge level at 0.5 ns at slopes[k] mV/ns in read k."""
    plan = trim.plan()
    times = numpy.arange(0, plan.stop_ns + 0.005, 0.005) * NS
    table = {"time": times}
    bl, blb = numpy.full(times.shape, VDD), numpy.full(times.shape, VDD)
    sae, waves = [], {code: [] for code in taps}
    order = 0
    for index, cycle in enumerate(plan.cycles):
        if cycle.expect is None:
            continue
        edge = plan.edge(index)
        sae += [(edge + sae_ns, VDD), (edge + 5.5, 0)]
        for code, delay in taps.items():
            waves[code] += [(edge + delay, VDD), (edge + 5.4, 0)]
        falling = blb if cycle.expect else bl
        window = (times >= (edge + 0.5) * NS) & (times < (edge + 5) * NS)
        falling[window] = VDD - slopes[order] / 1000 * (times[window] / NS - edge - 0.5)
        order += 1
    table["v(sae)"] = sharp_steps(times, sae)
    for code, changes in waves.items():
        table[f"v({trim.TAPS[code]})"] = sharp_steps(times, changes)
    table["v(bl)"], table["v(blb)"] = bl, blb
    return table, plan


def sharp_steps(times, changes):
    """Steps of 10 ps centred on each change, so a 50% crossing falls on the change."""
    values = numpy.zeros(times.shape)
    for time, level in sorted(changes):
        ramp = numpy.clip((times / NS - time) / 0.01 + 0.5, 0, 1)
        values = values + (level - values) * ramp
    return values


def tap_runs(slopes, high_tap_ns=0.80):
    low, plan = tap_table(slopes, LOW_TAPS_NS, 1.07)
    high, _ = tap_table(slopes, {**HIGH_TAPS_NS, 2: high_tap_ns}, 1.12)
    return low, high, plan


@pytest.mark.parametrize("slopes", [(120, 100, 140, 110), (140, 110, 120, 100)])
def test_prediction_reads_the_split_at_each_lower_codes_sense_time(slopes):
    low, high, plan = tap_runs(slopes)
    # the load's delay from the stage pairs is 0.12 - 0.10 ns; the least
    # slope is 100 mV/ns, from 0.5 ns to 0.97 ns and to 0.87 ns
    assert trim.predicted_splits(low, 2, plan, VDD) == pytest.approx({1: 47.0, 0: 37.0}, abs=0.5)


def test_prediction_takes_the_loads_delay_from_a_higher_run():
    low, high, plan = tap_runs((100, 100, 100, 100), high_tap_ns=0.79)
    # the picked tap is 30 ps later than in the higher run
    assert trim.predicted_splits(low, 2, plan, VDD, high) == pytest.approx({1: 48.0, 0: 38.0}, abs=0.5)


def test_a_run_of_the_last_tap_or_of_a_low_tap_alone_predicts_nothing():
    low, high, plan = tap_runs((100, 100, 100, 100))
    assert trim.predicted_splits(high, 3, plan, VDD) == {}
    assert trim.predicted_splits(low, 1, plan, VDD) == {}
    assert trim.predicted_splits(low, 0, plan, VDD, high) == {}


def test_prediction_without_a_tap_fails():
    low, high, plan = tap_runs((100, 100, 100, 100))
    del low[f"v({trim.TAPS[1]})"]
    with pytest.raises(macro_post.MeasureError):
        trim.predicted_splits(low, 2, plan, VDD)


def test_prediction_past_the_runs_own_sense_time_fails():
    low, high, plan = tap_runs((100, 100, 100, 100), high_tap_ns=0.60)
    with pytest.raises(macro_post.MeasureError):
        trim.predicted_splits(low, 2, plan, VDD, high)


def test_results_leave_out_the_last_code_where_it_did_not_run():
    values = printed(trim.results({2: figure(120, 124, 120), 1: figure(80, 80, 83)}, 2, 2))
    assert "split_top_mv" not in values and values["table_split_mv"] == 120


class FakeSkipper(trim.Skipper):
    """A skipper whose runs predict the given splits."""

    def __init__(self, predictions):
        super().__init__(trim.plan(), VDD)
        self.given = predictions

    def ran(self, code, split, table=None):
        saved, trim.predicted_splits = trim.predicted_splits, lambda table, code, *rest: self.given.get(code, {})
        try:
            super().ran(code, split, table)
        finally:
            trim.predicted_splits = saved


def test_skipper_leaves_a_code_unrun_only_where_a_run_predicts_it_low():
    skipper = FakeSkipper({2: {1: 62.0, 0: 20.0}})
    skipper.ran(3, 170.0)
    assert skipper(2) is False and skipper(1) is False     # a run of the last tap predicts nothing
    skipper.ran(2, 121.0)
    assert skipper(1) is True and skipper.skipped == {1: 62.0}
    values = printed(trim.results({3: figure(170, 170, 171), 2: figure(121, 121, 122)}, 2, 2, skipper))
    assert values["predicted_code1_mv"] == 62.0 and "prediction_error_mv" not in values


@pytest.mark.parametrize("prediction, skipped", [(89.9, True), (90.0, False), (101.0, False)])
def test_skipper_runs_a_code_predicted_near_the_target(prediction, skipped):
    skipper = FakeSkipper({2: {1: prediction}})
    skipper.ran(3, 170.0)
    skipper.ran(2, 120.0)
    assert skipper(1) is skipped


@pytest.mark.parametrize("measured, skipped", [(70.0, True), (91.5, True), (97.5, True), (98.5, False), (120.0, False)])
def test_skipper_runs_every_code_after_a_split_above_its_prediction(measured, skipped):
    skipper = FakeSkipper({2: {1: 95.0, 0: 40.0}, 1: {0: 40.0}})
    skipper.ran(3, 200.0)
    skipper.ran(2, 150.0)
    skipper.ran(1, measured)
    assert skipper.errors == [pytest.approx(measured - 95.0)]
    assert skipper(0) is skipped


# -----------------------------------------------------------------------------
# Offset decisions
# -----------------------------------------------------------------------------
def test_decision_commands_hold_the_difference_about_the_common_level():
    high = sa_offset.decision_commands(1.2, 10.0, "done")
    low = sa_offset.decision_commands(1.2, -10.0, "done")
    assert high[:2] == ["alter vbl dc = 1.155", "alter vblb dc = 1.145"]
    assert low[:2] == ["alter vbl dc = 1.145", "alter vblb dc = 1.155"]
    assert high[-1] == "echo done"


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").symlink_to(Path(__file__).resolve().parent / "cases" / "fake_ngspice.py")
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


@pytest.mark.parametrize("offset", [12.3, -31.7])
def test_session_finds_a_known_offset_of_either_sign(fake_ngspice, monkeypatch, offset):
    monkeypatch.setenv("FAKE_OFFSET_MV", str(offset))
    session = sa_offset.Session("header.spice", "column.spice", fake_ngspice, VDD)
    try:
        found = search.threshold(session.decide, -sa_offset.RANGE_MV, sa_offset.RANGE_MV)
    finally:
        session.close()
    assert found == pytest.approx(offset, abs=0.5)
    assert "decision 3 at dv" in (fake_ngspice / "sa_offset.log").read_text()


@pytest.mark.parametrize("variable", ["FAKE_FAIL_AT", "FAKE_DIE_AT"])
def test_session_fails_where_ngspice_fails_or_ends(fake_ngspice, monkeypatch, variable):
    monkeypatch.setenv(variable, "2")
    session = sa_offset.Session("header.spice", "column.spice", fake_ngspice, VDD)
    try:
        assert session.decide(5.0) is True
        with pytest.raises(ngspice_run.BenchError):
            session.decide(-5.0)
    finally:
        session.close()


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


# -----------------------------------------------------------------------------
# Trim table
# -----------------------------------------------------------------------------
def write_table(folder, text):
    path = folder / "codes.csv"
    path.write_text(text)
    return path


def test_table_gives_the_code_of_each_process(tmp_path):
    path = write_table(tmp_path, "process,code\ntt,1\nss,3\nff,0\n")
    assert (codes.code("tt", path), codes.code("ss", path), codes.code("ff", path)) == (1, 3, 0)


@pytest.mark.parametrize("text", ["", "process\ntt\n", "process,code\ntt,4\n", "process,code\ntt,one\n",
                                  "process,code\ntt,1\ntt,2\n", "process,code\nnokit,1\n",
                                  "corner,temp,code\ntt,25,1\n"])
def test_garbled_tables_fail(tmp_path, text):
    with pytest.raises(codes.TableError):
        codes.code("tt", write_table(tmp_path, text))


def test_process_missing_from_the_table_fails(tmp_path):
    path = write_table(tmp_path, "process,code\ntt,1\n")
    with pytest.raises(codes.TableError):
        codes.code("ff", path)
    with pytest.raises(codes.TableError):
        codes.code("tt", tmp_path / "absent.csv")


def test_committed_table_covers_every_process():
    assert set(codes.read()) == {"tt", "ss", "ff", "sf", "fs"}


def test_corner_code_needs_the_process(monkeypatch, tmp_path):
    path = write_table(tmp_path, "process,code\ntt,2\nff,1\n")
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    assert codes.corner_code(path) == 1
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff_hot")
    with pytest.raises(codes.TableError):
        codes.corner_code(path)
    monkeypatch.delenv("SIGNOFF_PROCESS")
    with pytest.raises(codes.TableError):
        codes.corner_code(path)


def test_corner_environment_needs_a_supply(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* x\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert ngspice_run.corner_environment()[3] == pytest.approx(1.08)
    monkeypatch.setenv("SIGNOFF_VDD", "")
    with pytest.raises(ngspice_run.BenchError):
        ngspice_run.corner_environment()


# -----------------------------------------------------------------------------
# Cell nodes in the schematic and the extracted column
# -----------------------------------------------------------------------------
def test_cell_nodes_of_the_schematic_column_are_hierarchical():
    text = ".subckt sram_column wl0 bl blb vdd vss\nxcell0 bl blb wl0 vdd vss sram_bitcell\n.ends\n"
    assert ngspice_run.cell_joiner(text) == "."


def test_cell_nodes_of_the_extracted_column_are_flat():
    text = ".subckt sram_column wl0 bl blb vdd vss\nX0 blb wl0 xcell0_qb vss sg13_lv_nmos w=0.15u l=0.13u\n" \
           "X1 xcell0_q wl0 bl vss sg13_lv_nmos w=0.15u l=0.13u\n.ends\n"
    assert ngspice_run.cell_joiner(text) == "_"


@pytest.mark.parametrize("text", ["", ".subckt sram_column a b\nX0 a b c d sg13_lv_nmos\n.ends\n",
                                  "xcell10 bl blb wl0 vdd vss sram_bitcell\n"])
def test_column_with_no_cell_zero_fails(text):
    with pytest.raises(ngspice_run.BenchError):
        ngspice_run.cell_joiner(text)


# -----------------------------------------------------------------------------
# Rails of the trim deck
# -----------------------------------------------------------------------------
def test_rail_units_counted_from_the_top():
    text = "xheader_p0 vdd vvp hdr_n sram_header\nxheader_p1 vdd vvp hdr_n sram_header\n" \
           "xheader_c0 vddl vvc hdr_n sram_header\nxdecap_p0 vvp vss sram_decap\n" \
           "xdecap_c0 vvc vss sram_decap\nxdecap_c1 vvc vss sram_decap\nxdecap_c2 vvc vss sram_decap\n"
    assert trim.rail_units(text) == {"xheader_p": 2, "xheader_c": 1, "xdecap_p": 1, "xdecap_c": 3}


def test_rail_units_of_the_committed_top():
    assert trim.rail_units(ngspice_run.TOP.read_text()) == {"xheader_p": 7, "xheader_c": 3, "xdecap_p": 20, "xdecap_c": 8}


def test_top_without_a_controller_header_fails():
    with pytest.raises(ngspice_run.BenchError):
        trim.rail_units("xheader_p0 vdd vvp hdr_n sram_header\nxdecap_p0 vvp vss sram_decap\nxdecap_c0 vvc vss sram_decap\n")


# -----------------------------------------------------------------------------
# Wiring of the load columns
# -----------------------------------------------------------------------------
EXTRACTED = """* a column, extracted
.subckt sram_column wl0 pre_n we_p sae bl blb vdd vss
X0 blb wl0 q vss sg13_lv_nmos w=0.15u l=0.13u
Cw0 bl blb 4e-16
Cw1 bl vss 2.0f
Cw2 vss BL 1e-15
Cw3 wl0 vss 1.5e-15
Cw4 sae vdd 0.25p
Cw5 pre_n we_p 3e-16
.ends
Cw9 bl vss 1e-12
"""


def test_column_wiring_sums_the_capacitors_at_each_node():
    wiring = trim.column_wiring(EXTRACTED)
    expected = {"bl": 3.4e-15, "blb": 0.4e-15, "wl": 1.5e-15, "pre_n": 0.3e-15, "we_p": 0.3e-15, "sae": 250e-15}
    assert wiring == pytest.approx(expected, rel=1e-9, abs=1e-21)


def test_column_without_capacitors_has_no_wiring_and_its_deck_adds_none(tmp_path):
    schematic = ".subckt sram_column wl0 bl blb vss\nxcell0 bl blb wl0 vss sram_bitcell\n.ends\n"
    assert set(trim.column_wiring(schematic).values()) == {0.0}
    netlist = tmp_path / "column.spice"
    netlist.write_text(schematic)
    text = trim.deck(trim.plan(), 3, tmp_path / "header.spice", netlist, netlist)
    assert "xload_wire" not in text


def test_deck_gives_each_load_column_the_measured_columns_wiring(tmp_path):
    netlist = tmp_path / "column.spice"
    netlist.write_text(EXTRACTED.replace("X0 blb wl0 q", "X0 blb wl0 xcell0_q"))
    text = trim.deck(trim.plan(), 3, tmp_path / "header.spice", netlist, netlist)
    assert "xload_wire1a lbl1 0 cparasitic c=3.4e-15" in text and "xload_wire15b lblb15 0 cparasitic c=4e-16" in text
    assert "xload_wire7s sae 0 cparasitic c=2.5e-13" in text and text.count("xload_wire") == 15 * 6


@pytest.mark.parametrize("text", ["* no column here\n", ".subckt sram_column bl vss\nCw0 bl vss 2.0x\n.ends\n",
                                  ".subckt sram_column bl vss\nCw0 bl\n.ends\n"])
def test_garbled_column_wiring_fails(text):
    with pytest.raises(ngspice_run.BenchError):
        trim.column_wiring(text)


@pytest.mark.parametrize("code", [1, 2])
def test_deck_holds_the_trim_pins_at_its_code_and_includes_the_scaled_column(tmp_path, code):
    netlist = tmp_path / "column.spice"
    netlist.write_text(EXTRACTED.replace("X0 blb wl0 q", "X0 blb wl0 xcell0_q"))
    text = trim.deck(trim.plan(), code, tmp_path / "header.spice", netlist, tmp_path / "column_scaled.spice")
    assert f"vtrim1_source trim1_source 0 {'{vdd}' if code & 2 else 0}" in text
    assert f"vtrim0_source trim0_source 0 {'{vdd}' if code & 1 else 0}" in text
    assert f'.include "{tmp_path / "column_scaled.spice"}"' in text and f'.include "{netlist}"' not in text
    assert f"wrdata trim_code{code}.dat" in text


# -----------------------------------------------------------------------------
# Extracted wiring at the capacitor corner
# -----------------------------------------------------------------------------
def test_scaled_netlist_multiplies_every_capacitor_by_the_corner(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    text = ngspice_run.scaled_netlist(netlist, tmp_path).read_text()
    assert "Cw1 bl vss {2e-15*cap_cpara}" in text and "Cw4 sae vdd {2.5e-13*cap_cpara}" in text
    assert "Cw0 bl blb {4e-16*cap_cpara}" in text
    assert "X0 blb wl0 q vss sg13_lv_nmos w=0.15u l=0.13u" in text
    assert text.count("*cap_cpara}") == 7


def test_scaled_schematic_column_is_unchanged(tmp_path):
    netlist = tmp_path / "cells.spice"
    schematic = ".subckt sram_column wl0 bl blb vss\nxcell0 bl blb wl0 vss sram_bitcell\n.ends"
    netlist.write_text(schematic + "\n")
    assert ngspice_run.scaled_netlist(netlist, tmp_path).read_text() == schematic + "\n"


@pytest.mark.parametrize("line", ["Cw0 bl vss 2.0x", "Cw0 bl", "Cw0 bl vss {2f}", "Cw0 bl vss 1f 2f"])
def test_garbled_capacitor_fails_the_scaling(tmp_path, line):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt sram_column bl vss\n{line}\n.ends\n")
    with pytest.raises(ngspice_run.BenchError):
        ngspice_run.scaled_netlist(netlist, tmp_path)


def test_scaling_a_missing_netlist_fails(tmp_path):
    with pytest.raises(ngspice_run.BenchError):
        ngspice_run.scaled_netlist(tmp_path / "absent.spice", tmp_path)


# -----------------------------------------------------------------------------
# Idle transistors
# -----------------------------------------------------------------------------
IDLE = """.subckt sram_dummy_cell vdd vss
XMpu_left vss vss vss vdd sg13_lv_pmos w=0.15u l=0.30u ng=1 m=1
XMpd_left vss vss vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMpass_left VSS vss vss vss sg13_lv_nmos
+ w=0.15u l=0.13u
XMpass_right vss vss vss vdd sg13_lv_nmos w=0.15u l=0.13u
X3 q qb vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends
"""


def test_idle_free_drops_only_devices_on_one_node():
    text = ngspice_run.idle_free(IDLE)
    assert "XMpd_left" not in text and "XMpass_left" not in text and "+ w=0.15u l=0.13u" not in text
    assert "XMpu_left vss vss vss vdd" in text and "XMpass_right vss vss vss vdd" in text
    assert "X3 q qb vss vss" in text and text.startswith(".subckt") and text.rstrip().endswith(".ends")


def test_idle_free_copy_keeps_a_file_with_nothing_to_drop(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt inv a y vdd vss\nX1 y a vss vss sg13_lv_nmos w=0.15u l=0.13u\n.ends\n")
    assert ngspice_run.idle_free_copy(netlist, tmp_path) == netlist
    dummy = tmp_path / "dummy.spice"
    dummy.write_text(IDLE)
    copy = ngspice_run.idle_free_copy(dummy, tmp_path)
    assert copy != dummy and copy.read_text() == ngspice_run.idle_free(IDLE)


def test_idle_free_copy_of_an_including_file_or_a_missing_one_fails(tmp_path):
    netlist = tmp_path / "top.spice"
    netlist.write_text(".include other.spice\n" + IDLE)
    with pytest.raises(ngspice_run.BenchError):
        ngspice_run.idle_free_copy(netlist, tmp_path)
    with pytest.raises(ngspice_run.BenchError):
        ngspice_run.idle_free_copy(tmp_path / "absent.spice", tmp_path)
