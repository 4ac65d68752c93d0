# =============================================================================
# test_macro_post.py: known-answer tests of the whole-macro figures
# =============================================================================
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import macro_post  # noqa: E402
import sequence  # noqa: E402

VDD = 1.2
NS = 1e-9
STEP_NS = 0.01


def grid(stop_ns):
    return numpy.arange(0, stop_ns + STEP_NS / 2, STEP_NS) * NS


def steps(times, start, changes):
    """A logic wave: start level, then (time in ns, level) jumps over 20 ps."""
    values = numpy.full(times.shape, float(start))
    for time, level in sorted(changes):
        ramp = numpy.clip((times / NS - time) / 0.02, 0, 1)
        values = values + (level - values) * ramp * (times / NS >= time)
    return values


def read_plan(words):
    plan = sequence.Plan("test", [sequence.Cycle()])
    plan.cycles += sequence.reads(words, "errors")
    plan.cycles.append(sequence.Cycle())
    return plan


def dout_table(plan, delay_ns=1.0, flips=(), stop_ns=None):
    stop_ns = stop_ns or plan.edge(len(plan.cycles))
    times = grid(stop_ns)
    table = {"time": times}
    for bit in range(16):
        changes = []
        for index, cycle in enumerate(plan.cycles):
            if cycle.expect is not None:
                level = (cycle.expect >> bit) & 1
                if (index, bit) in flips:
                    level = 1 - level
                changes.append((plan.edge(index) + delay_ns, VDD * level))
        table[f"v(dout{bit})"] = steps(times, 0, changes)
    return table


# -----------------------------------------------------------------------------
# Read errors
# -----------------------------------------------------------------------------
def test_clean_reads_have_no_error():
    plan = read_plan([0x5555, 0xAAAA, 0x0F0F])
    assert macro_post.read_errors(dout_table(plan), plan, "errors", VDD) == 0


def test_each_wrong_bit_counts_once():
    plan = read_plan([0x5555, 0xAAAA, 0x0F0F])
    table = dout_table(plan, flips={(1, 0), (2, 7), (3, 15)})
    assert macro_post.read_errors(table, plan, "errors", VDD) == 3


def test_a_read_of_two_groups_counts_in_each_and_in_no_other():
    plan = sequence.Plan("test", [sequence.Cycle()])
    plan.cycles += sequence.reads([0x5555], "errors retention") + sequence.reads([0xAAAA], "retention")
    plan.cycles.append(sequence.Cycle())
    table = dout_table(plan, flips={(1, 3), (1, 4), (2, 9)})
    assert macro_post.read_errors(table, plan, "errors", VDD) == 2
    assert macro_post.read_errors(table, plan, "retention", VDD) == 3
    with pytest.raises(macro_post.MeasureError):
        macro_post.read_errors(table, plan, "error", VDD)


def test_data_too_late_counts_as_error():
    plan = read_plan([0xFFFF])
    table = dout_table(plan, delay_ns=9.8)
    assert macro_post.read_errors(table, plan, "errors", VDD) == 16


def test_a_read_past_the_record_counts_every_bit():
    plan = read_plan([0x5555, 0xAAAA])
    table = dout_table(plan, stop_ns=plan.edge(2) + 1)
    assert macro_post.read_errors(table, plan, "errors", VDD) == 16


def test_missing_column_fails():
    plan = read_plan([0x5555])
    table = dout_table(plan)
    del table["v(dout3)"]
    with pytest.raises(macro_post.MeasureError):
        macro_post.read_errors(table, plan, "errors", VDD)


# -----------------------------------------------------------------------------
# Wake and release
# -----------------------------------------------------------------------------
def wake_plan(rises):
    plan = sequence.Plan("test", [sequence.Cycle()])
    for rise in rises:
        plan.wake_falls.append(rise - 50)
        plan.wake_rises.append(rise)
    return plan


def test_wake_time_known_answer():
    plan = read_plan([0x0001, 0x0002])
    plan.wake_rises, plan.wake_falls = [plan.edge(0) + 2.0], [plan.edge(0) - 5.0]
    table = dout_table(plan, delay_ns=1.5)
    table["v(wake)"] = steps(table["time"], VDD, [(plan.wake_falls[0], 0), (plan.wake_rises[0], VDD)])
    figure = macro_post.wake_ns(table, plan, VDD)
    assert figure == pytest.approx(10 - 2 + 1.5 + 0.02 * 0.9 - 0.01, abs=0.03)


def release_table(times, delays, late=None, late_ns=0.0):
    """Wake-ups at 100 and 300 ns, each release signal delays[k] after its wake, one signal later still."""
    table = {"time": times, "v(wake)": steps(times, VDD, [(50, 0), (100, VDD), (250, 0), (300, VDD)])}
    for node, rising in macro_post.RELEASE_SIGNALS:
        extra = late_ns if node == late else 0.0
        on, off = (VDD, 0) if rising else (0, VDD)
        table[f"v({node})"] = steps(times, on, [(50, off), (100 + delays[0] + extra, on),
                                                (250, off), (300 + delays[1] + extra, on)])
    return table


def test_release_takes_the_later_wake_in_either_order():
    for delays in ((3.0, 5.0), (5.0, 3.0)):
        plan = wake_plan([100.0, 300.0])
        table = release_table(grid(400), delays)
        assert macro_post.release_ns(table, plan, VDD) == pytest.approx(5.0, abs=0.02)


@pytest.mark.parametrize("late", [node for node, _ in macro_post.RELEASE_SIGNALS])
def test_release_waits_for_the_last_signal(late):
    plan = wake_plan([100.0, 300.0])
    table = release_table(grid(400), (3.0, 3.0), late=late, late_ns=1.5)
    assert macro_post.release_ns(table, plan, VDD) == pytest.approx(4.5, abs=0.02)


def test_release_that_never_comes_fails():
    plan = wake_plan([100.0])
    times = grid(200)
    table = release_table(times, (3.0, 3.0))
    table["v(xdut.rst_data_n)"] = steps(times, VDD, [(50, 0)])
    with pytest.raises(macro_post.MeasureError):
        macro_post.release_ns(table, plan, VDD)


def test_release_without_a_signal_fails():
    plan = wake_plan([100.0])
    table = release_table(grid(200), (3.0, 3.0))
    del table["v(xdut.clamp_on)"]
    with pytest.raises(macro_post.MeasureError):
        macro_post.release_ns(table, plan, VDD)


# -----------------------------------------------------------------------------
# Strobe margins
# -----------------------------------------------------------------------------
def strobe_table(plan, enable_ns, predecode_ns, wordline_low_ns, precharge_ns):
    times = grid(plan.edge(len(plan.cycles)))
    table = {"time": times}
    enable, precharge, lines = [], [], {node: [] for node in macro_post.PREDECODED}
    wordline = []
    for index in macro_post.accesses(plan):
        edge = plan.edge(index)
        enable += [(edge + enable_ns, 0), (edge + 5.5, VDD)]
        precharge += [(edge + 0.1, VDD), (edge + 5 + precharge_ns, 0)]
        node = macro_post.PREDECODED[index % 4]
        lines[node] += [(edge + predecode_ns, 0), (edge + 6, VDD)]
        wordline += [(edge + enable_ns + 0.1, VDD), (edge + 5 + wordline_low_ns, 0)]
    table["v(xdut.row_en_n)"] = steps(times, VDD, enable)
    table["v(xdut.pre_n)"] = steps(times, 0, precharge)
    for node, changes in lines.items():
        table[f"v({node})"] = steps(times, VDD, changes)
    for node in macro_post.WORDLINES:
        table[f"v({node})"] = steps(times, 0, wordline if node.endswith("wl0") else [])
    return table


def test_row_margin_known_answer_and_sign():
    plan = read_plan([1, 2, 3])
    good = strobe_table(plan, enable_ns=0.50, predecode_ns=0.30, wordline_low_ns=0.4, precharge_ns=0.8)
    assert macro_post.row_margin_ps(good, plan, VDD) == pytest.approx(200, abs=2)
    late = strobe_table(plan, enable_ns=0.30, predecode_ns=0.50, wordline_low_ns=0.4, precharge_ns=0.8)
    assert macro_post.row_margin_ps(late, plan, VDD) == pytest.approx(-200, abs=2)


def test_precharge_after_wordline_known_answer_and_sign():
    plan = read_plan([1, 2])
    good = strobe_table(plan, enable_ns=0.5, predecode_ns=0.3, wordline_low_ns=0.40, precharge_ns=0.80)
    assert macro_post.wordline_to_precharge_ps(good, plan, VDD) == pytest.approx(400, abs=25)
    early = strobe_table(plan, enable_ns=0.5, predecode_ns=0.3, wordline_low_ns=0.80, precharge_ns=0.40)
    assert macro_post.wordline_to_precharge_ps(early, plan, VDD) < -350


def test_read_wordline_closed_before_the_clock_falls():
    plan = read_plan([1, 2])
    table = strobe_table(plan, enable_ns=0.5, predecode_ns=0.3, wordline_low_ns=-3.0, precharge_ns=0.80)
    # wordline low 2 ns into the cycle, precharge on 0.8 ns after the falling edge
    assert macro_post.wordline_to_precharge_ps(table, plan, VDD) == pytest.approx(3800, abs=25)


def test_precharge_is_timed_where_its_pmos_turns_on():
    plan = read_plan([1, 2])
    table = strobe_table(plan, enable_ns=0.5, predecode_ns=0.3, wordline_low_ns=0.40, precharge_ns=0.80)
    times = table["time"] / NS
    ramp = numpy.full(times.shape, VDD)
    for index in macro_post.accesses(plan):
        start = plan.edge(index) + 5 + 0.80
        inside = (times >= start) & (times < plan.edge(index) + 9.9)
        ramp[inside] = numpy.clip(VDD * (1 - (times[inside] - start) / 1.2), 0, VDD)
    table["v(xdut.pre_n)"] = ramp
    # 1 V/ns from vdd: 0.3 V below vdd comes 0.3 ns after the ramp starts, half of vdd 0.6 ns after
    assert macro_post.wordline_to_precharge_ps(table, plan, VDD) == pytest.approx(400 + 300, abs=25)


def reset_table(resets, wordline_close_ns, predecode_ns, reopen_ns=None):
    """Resets 1 ns into accesses at 20 ns and 50 ns: wordline 7 opens 0.5 ns after the edge and closes
    wordline_close_ns[k] after the reset, a predecoded line moves predecode_ns[k] after it, and with
    reopen_ns row 0 opens that long after the second reset and stays open."""
    plan = sequence.Plan("test", [sequence.Cycle()] * 8)
    plan.resets = [(edge + 1.0, edge + 4.0) for edge in resets]
    times = grid(plan.edge(len(plan.cycles)))
    table = {"time": times}
    wordline, row0, line = [], [], []
    for (fall, _), close, move in zip(plan.resets, wordline_close_ns, predecode_ns):
        wordline += [(fall - 0.5, VDD), (fall + close, 0)]
        line += [(fall + move, 0), (fall + 6, VDD)]
    if reopen_ns is not None:
        row0 += [(plan.resets[1][0] + reopen_ns, VDD)]
    for node in macro_post.WORDLINES:
        changes = wordline if node.endswith("wl7") else row0 if node.endswith("wl0") else []
        table[f"v({node})"] = steps(times, 0, changes)
    for index, node in enumerate(macro_post.PREDECODED):
        table[f"v({node})"] = steps(times, VDD, line if index == 2 else [])
    return table, plan


def test_reset_row_margin_takes_the_worse_reset_in_either_order():
    table, plan = reset_table([20.0, 50.0], (0.2, 0.4), (1.0, 1.0))
    assert macro_post.reset_row_margin_ps(table, plan, VDD) == pytest.approx(600, abs=25)
    table, plan = reset_table([20.0, 50.0], (0.4, 0.2), (1.0, 1.0))
    assert macro_post.reset_row_margin_ps(table, plan, VDD) == pytest.approx(600, abs=25)


def test_reset_row_margin_is_negative_where_the_row_closes_late():
    table, plan = reset_table([20.0, 50.0], (0.2, 1.3), (1.0, 1.0))
    assert macro_post.reset_row_margin_ps(table, plan, VDD) == pytest.approx(-300, abs=25)


def test_row_zero_opened_after_the_reset_gives_a_negative_margin():
    table, plan = reset_table([20.0, 50.0], (0.2, 0.2), (1.0, 1.0), reopen_ns=1.2)
    assert macro_post.reset_row_margin_ps(table, plan, VDD) < -1900


def test_reset_row_margin_needs_a_predecoded_move_and_a_reset():
    table, plan = reset_table([20.0, 50.0], (0.2, 0.2), (9.0, 9.0))
    with pytest.raises(macro_post.MeasureError):
        macro_post.reset_row_margin_ps(table, plan, VDD)
    table, plan = reset_table([20.0, 50.0], (0.2, 0.2), (1.0, 1.0))
    plan.resets = []
    with pytest.raises(macro_post.MeasureError):
        macro_post.reset_row_margin_ps(table, plan, VDD)


# -----------------------------------------------------------------------------
# Supply figures
# -----------------------------------------------------------------------------
def leakage_table(plan, early_na, late_na):
    times = numpy.linspace(0, plan.stop_ns * NS, 4001)
    current = numpy.where(times < (plan.stop_ns - 1000) * NS, early_na, late_na) * -1e-9
    return {"time": times, "i(vsupply)": current * 0.75, "i(vsupply_l)": current * 0.25}


def test_leakage_known_answer():
    plan = sequence.macro_leakage()
    figures = macro_post.figures("macro_leakage", leakage_table(plan, 400.0, 400.0), VDD)
    assert figures["leakage_na"] == pytest.approx(400.0, rel=0.01)


def test_leakage_record_ending_at_its_rounded_stop():
    plan = sequence.macro_leakage()
    table = leakage_table(plan, 400.0, 400.0)
    table["time"][-1] = 4.0e-06                 # as ngspice writes it, below 4000 * 1e-9
    assert macro_post.figures("macro_leakage", table, VDD)["leakage_na"] == pytest.approx(400.0, rel=0.01)


def test_leakage_record_ending_short_fails():
    plan = sequence.macro_leakage()
    table = leakage_table(plan, 400.0, 400.0)
    table = {name: values[:-2] for name, values in table.items()}
    with pytest.raises(macro_post.MeasureError):
        macro_post.figures("macro_leakage", table, VDD)


def test_leakage_not_settled_fails():
    plan = sequence.macro_leakage()
    with pytest.raises(macro_post.MeasureError):
        macro_post.figures("macro_leakage", leakage_table(plan, 450.0, 400.0), VDD)


def test_leakage_of_wrong_sign_fails():
    plan = sequence.macro_leakage()
    with pytest.raises(macro_post.MeasureError):
        macro_post.figures("macro_leakage", leakage_table(plan, -400.0, -400.0), VDD)


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------
def test_table_round_trip(tmp_path):
    path = tmp_path / "data.dat"
    path.write_text(" time v(dout0)\n 0 0\n 1e-9 1.2\n 2e-9 1.2\n")
    table = macro_post.read_table(path)
    assert table["v(dout0)"][1] == pytest.approx(1.2)


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 0\n 1e-9 zz\n 2e-9 1\n", " time v(a)\n 0 0 0\n 1 1 1\n 2 2 2\n",
                                  " time v(a)\n 2e-9 0\n 1e-9 1\n 3e-9 1\n"])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "data.dat"
    path.write_text(text)
    with pytest.raises(macro_post.MeasureError):
        macro_post.read_table(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(macro_post.MeasureError):
        macro_post.read_table(tmp_path / "absent.dat")


# -----------------------------------------------------------------------------
# Wake bench
# -----------------------------------------------------------------------------
def wake_bench_table(plan, release_ns, read_ns, flips=()):
    """The wake plan with each wake's release signals release_ns[k] and its reads' data read_ns[k] late."""
    times = numpy.arange(plan.wake_falls[0] - 5, plan.stop_ns + STEP_NS / 2, STEP_NS) * NS
    table = {"time": times}
    wake = [(fall, 0) for fall in plan.wake_falls] + [(rise, VDD) for rise in plan.wake_rises]
    table["v(wake)"] = steps(times, VDD, wake)
    for node, rising in macro_post.RELEASE_SIGNALS:
        on, off = (VDD, 0) if rising else (0, VDD)
        changes = [(fall + 0.1, off) for fall in plan.wake_falls]
        changes += [(rise + delay, on) for rise, delay in zip(plan.wake_rises, release_ns)]
        table[f"v({node})"] = steps(times, on, changes)
    for bit in range(16):
        changes = [(fall + 0.1, 0) for fall in plan.wake_falls]
        for index, cycle in enumerate(plan.cycles):
            if cycle.expect is None:
                continue
            wake_index = sum(plan.edge(index) > rise for rise in plan.wake_rises) - 1
            level = (cycle.expect >> bit) & 1 ^ ((index, bit) in flips)
            changes.append((plan.edge(index) + read_ns[wake_index], VDD * level))
        table[f"v(dout{bit})"] = steps(times, 0, changes)
    for rail, held in (("xdut.vvp", RAIL_HELD_V[0]), ("xdut.vvc", RAIL_HELD_V[1])):
        changes = [(fall + 0.1, held) for fall in plan.wake_falls] + [(rise + 1.0, VDD) for rise in plan.wake_rises]
        table[f"v({rail})"] = steps(times, VDD, changes)
    return table


RAIL_HELD_V = (0.0012, 0.0005)   # vvp and vvc in power-down


def wake_bench_plan(monkeypatch):
    monkeypatch.delenv(sequence.WAKE_LEAD_VARIABLE, raising=False)
    return sequence.macro_wake()


def first_read_after(plan, rise):
    return next(index for index, cycle in enumerate(plan.cycles) if plan.edge(index) > rise and cycle.expect is not None)


def test_wake_bench_known_answer(monkeypatch):
    plan = wake_bench_plan(monkeypatch)
    figures = macro_post.figures("macro_wake", wake_bench_table(plan, (4.0, 3.0), (2.0, 1.0)), VDD)
    # first wake: write at t_wake, its read one period later, data 2 ns into it
    first = sequence.WAKE_TO_ACCESS_NS + sequence.PERIOD_NS + 2.0
    assert figures["wake_ns"] == pytest.approx(first, abs=0.03)
    assert figures["release_ns"] == pytest.approx(4.0, abs=0.03)
    assert figures["errors"] == 0
    assert figures["rail_pd_mv"] == pytest.approx(1.2, abs=0.01)


@pytest.mark.parametrize("release, read, worst_release, worst_wake", [
    ((4.0, 5.0), (1.0, 6.0), 5.0, sequence.LOW_PHASE_LEAD_NS + sequence.PERIOD_NS + 6.0),
    ((5.0, 4.0), (6.0, 1.0), 5.0, sequence.WAKE_TO_ACCESS_NS + sequence.PERIOD_NS + 6.0)])
def test_wake_bench_takes_the_worse_wake_in_either_order(monkeypatch, release, read, worst_release, worst_wake):
    plan = wake_bench_plan(monkeypatch)
    figures = macro_post.figures("macro_wake", wake_bench_table(plan, release, read), VDD)
    assert figures["release_ns"] == pytest.approx(worst_release, abs=0.03)
    assert figures["wake_ns"] == pytest.approx(worst_wake, abs=0.03)


def test_wake_bench_counts_wrong_bits_and_times_the_next_good_read(monkeypatch):
    plan = wake_bench_plan(monkeypatch)
    lost = first_read_after(plan, plan.wake_rises[0])
    flips = {(lost, bit) for bit in range(16)}
    figures = macro_post.figures("macro_wake", wake_bench_table(plan, (4.0, 3.0), (2.0, 1.0), flips), VDD)
    assert figures["errors"] == 16
    assert figures["wake_ns"] == pytest.approx(sequence.WAKE_TO_ACCESS_NS + 2 * sequence.PERIOD_NS + 2.0, abs=0.03)


@pytest.mark.parametrize("node", ["v(xdut.hold)", "v(dout7)", "v(wake)", "v(xdut.vvc)"])
def test_wake_bench_without_a_column_fails(monkeypatch, node):
    plan = wake_bench_plan(monkeypatch)
    table = wake_bench_table(plan, (4.0, 3.0), (2.0, 1.0))
    del table[node]
    with pytest.raises(macro_post.MeasureError):
        macro_post.figures("macro_wake", table, VDD)


def test_wake_bench_with_a_short_record_counts_the_reads_past_it(monkeypatch):
    plan = wake_bench_plan(monkeypatch)
    table = wake_bench_table(plan, (4.0, 3.0), (2.0, 1.0))
    keep = table["time"] < (plan.edge(len(plan.cycles) - 1) - 1) * NS
    table = {name: values[keep] for name, values in table.items()}
    assert macro_post.figures("macro_wake", table, VDD)["errors"] == 16
