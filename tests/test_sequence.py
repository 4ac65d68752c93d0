# =============================================================================
# test_sequence.py: the cycle plans read back what they wrote
# =============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import sequence  # noqa: E402


def memory_model(plan, row=lambda address: address):
    """Replays the plan on a memory whose address opens row(address), starting in the checkerboard.

    Returns the reads whose word differs from the plan's.
    """
    memory = {address: sequence.checkerboard(address) for address in range(16)}
    wrong = []
    for index, cycle in enumerate(plan.cycles):
        if not (cycle.clock and cycle.ce) or cycle.interrupted:
            continue
        if cycle.we:
            memory[row(cycle.addr)] = cycle.din
        elif cycle.expect is not None and memory.get(row(cycle.addr)) != cycle.expect:
            wrong.append(index)
    return wrong


@pytest.mark.parametrize("name", ["macro_rw", "macro_power", "macro_wake"])
def test_every_read_expects_the_word_last_written_there(name):
    assert memory_model(sequence.PLANS[name]()) == []


@pytest.mark.parametrize("lost, kept", [(2, 0), (0, 2), (13, 7), (7, 13)])
def test_rw_plan_fails_a_decoder_that_opens_one_row_for_two_addresses_of_one_parity(lost, kept):
    plan = sequence.macro_rw()
    assert memory_model(plan, lambda address: kept if address == lost else address) != []


def test_power_plan_writes_the_address_that_it_reads():
    plan = sequence.macro_power()
    pairs = [(a.addr, b.addr) for a, b in zip(plan.cycles, plan.cycles[1:]) if a.we and b.expect is not None]
    assert pairs == [(address, address) for address in range(8)]


def test_replay_catches_a_write_to_the_wrong_address():
    plan = sequence.macro_power()
    plan.cycles[4].addr = 0        # the write of word 1 sent to address 0
    assert memory_model(plan) != []


def test_writes_take_the_addresses_given():
    cycles = sequence.writes([0x1234, 0xABCD], "", [9, 3])
    assert [(c.addr, c.din, c.we) for c in cycles] == [(9, 0x1234, 1), (3, 0xABCD, 1)]


def first_access_after(plan, rise):
    return next(index for index, cycle in enumerate(plan.cycles)
                if plan.edge(index) > rise and cycle.ce and cycle.clock)


@pytest.mark.parametrize("name", ["macro_rw", "macro_wake"])
def test_wakes_meet_the_first_access_rule(name, monkeypatch):
    monkeypatch.delenv(sequence.WAKE_LEAD_VARIABLE, raising=False)
    plan = sequence.PLANS[name]()
    for rise in plan.wake_rises:
        index = first_access_after(plan, rise)
        assert plan.edge(index) - rise >= sequence.WAKE_TO_ACCESS_NS - 1e-9
        early = [i for i, c in enumerate(plan.cycles) if rise < plan.edge(i) < plan.edge(index) and c.ce]
        assert early == []


def test_rw_plan_writes_at_exactly_t_wake():
    plan = sequence.macro_rw()
    index = first_access_after(plan, plan.wake_rises[0])
    assert (round(plan.edge(index) - plan.wake_rises[0], 6), plan.cycles[index].we) == (sequence.WAKE_TO_ACCESS_NS, 1)


def test_wake_plan_wakes_in_both_phases_and_enters_a_power_down_during_a_read(monkeypatch):
    monkeypatch.delenv(sequence.WAKE_LEAD_VARIABLE, raising=False)
    plan = sequence.macro_wake()
    phases = [(rise - sequence.FIRST_EDGE_NS) % sequence.PERIOD_NS for rise in plan.wake_rises]
    assert any(phase > sequence.PERIOD_NS / 2 for phase in phases)
    assert any(phase < sequence.PERIOD_NS / 2 for phase in phases)
    entries = [plan.cycles[round((fall - 2.0 - sequence.FIRST_EDGE_NS) / sequence.PERIOD_NS)] for fall in plan.wake_falls]
    assert any(cycle.ce and not cycle.we and cycle.interrupted for cycle in entries)


def test_rw_plan_raises_every_output_after_a_read_of_zero():
    plan = sequence.macro_rw()
    reads = [cycle.expect for cycle in plan.cycles if cycle.expect is not None and cycle.clock]
    assert (0x0000, 0xFFFF) in list(zip(reads, reads[1:]))


def test_reset_during_a_write_carries_data_unlike_word_zero():
    plan = sequence.macro_rw()
    interrupted = [cycle for cycle in plan.cycles if cycle.interrupted and cycle.we]
    assert len(interrupted) == 1
    assert interrupted[0].din ^ sequence.checkerboard(0) == 0xFFFF


def test_replay_catches_a_reset_that_writes_row_zero():
    plan = sequence.macro_rw()
    index = next(i for i, cycle in enumerate(plan.cycles) if cycle.interrupted and cycle.we)
    plan.cycles.insert(index + 1, sequence.Cycle(ce=1, we=1, addr=0, din=plan.cycles[index].din))
    assert memory_model(plan) != []


def wake_accesses(plan):
    """For each wake: its lead to the first access, and the first three accesses as (we, addr)."""
    found = []
    for rise in plan.wake_rises:
        index = first_access_after(plan, rise)
        following = [i for i in range(index, len(plan.cycles)) if plan.cycles[i].ce and plan.cycles[i].clock][:3]
        found.append((round(plan.edge(index) - rise, 6), [(plan.cycles[i].we, plan.cycles[i].addr) for i in following]))
    return found


def test_wake_plan_writes_at_exactly_t_wake_and_reads_at_the_first_edge_after_a_low_phase_wake(monkeypatch):
    monkeypatch.delenv(sequence.WAKE_LEAD_VARIABLE, raising=False)
    plan = sequence.macro_wake()
    first, second = wake_accesses(plan)
    assert first == (sequence.WAKE_TO_ACCESS_NS, [(1, 3), (0, 3), (0, 6)])
    assert second == (sequence.LOW_PHASE_LEAD_NS + sequence.PERIOD_NS, [(0, 5), (1, 9), (0, 9)])
    assert (plan.wake_rises[1] - sequence.FIRST_EDGE_NS) % sequence.PERIOD_NS == pytest.approx(7.5)
    write = plan.cycles[first_access_after(plan, plan.wake_rises[0])]
    assert write.din != sequence.checkerboard(3)


def test_wake_plan_holds_1_us_of_power_down_before_each_wake(monkeypatch):
    monkeypatch.delenv(sequence.WAKE_LEAD_VARIABLE, raising=False)
    plan = sequence.macro_wake()
    lengths = [rise - fall for fall, rise in zip(plan.wake_falls, plan.wake_rises)]
    assert lengths == pytest.approx([1000 - 2 + 10 - sequence.WAKE_TO_ACCESS_NS, 1000 - 2 + 10 - sequence.LOW_PHASE_LEAD_NS])


def test_retention_plan_holds_1_us_of_power_down():
    plan = sequence.macro_rw()
    lengths = [rise - fall for fall, rise in zip(plan.wake_falls, plan.wake_rises)]
    assert lengths == pytest.approx([1000 - 2 + 10 - sequence.WAKE_TO_ACCESS_NS])
    assert plan.stop_ns > plan.edge(len(plan.cycles) - 2) + sequence.PERIOD_NS


@pytest.mark.parametrize("lead, first", [(3.0, 13.0), (7.0, 7.0), (10.0, 10.0)])
def test_wake_lead_from_the_environment_moves_both_wakes(monkeypatch, lead, first):
    monkeypatch.setenv(sequence.WAKE_LEAD_VARIABLE, str(lead))
    plan = sequence.macro_wake()
    assert [found[0] for found in wake_accesses(plan)] == [first, first]
    assert [round(sequence.FIRST_EDGE_NS - rise, 6) % sequence.PERIOD_NS for rise in plan.wake_rises] == [lead % 10] * 2
    assert memory_model(plan) == []


@pytest.mark.parametrize("text", ["", "six", "0", "-1", "40"])
def test_garbled_wake_lead_fails(monkeypatch, text):
    monkeypatch.setenv(sequence.WAKE_LEAD_VARIABLE, text)
    with pytest.raises(ValueError):
        sequence.macro_wake()


@pytest.mark.parametrize("code", [1, 2])
def test_deck_sets_the_trim_pins_to_the_code(code):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import stimulus
    text = stimulus.deck(sequence.macro_power(), code, ["header.spice", "column.spice"], "klu")
    levels = {pin: text.split(f"v{pin}_source {pin}_source 0 pwl(0.0000n ")[1].split(")")[0] for pin in ("trim1", "trim0")}
    assert levels == {"trim1": "{vdd}" if code & 2 else "0", "trim0": "{vdd}" if code & 1 else "0"}
    assert '.include "header.spice"' in text and ".options klu" in text


@pytest.mark.parametrize("name, step", [("macro_rw", "1n"), ("macro_leakage", "5n"), ("macro_wake", "1n")])
def test_deck_runs_the_plans_largest_step(name, step):
    import stimulus
    text = stimulus.deck(sequence.PLANS[name](), 3, ["header.spice"], "klu")
    stop = sequence.PLANS[name]().stop_ns
    assert f"tran 20p {stop:g}n 0 {step} uic" in text.splitlines()


def test_wake_deck_saves_the_release_signals():
    import stimulus
    text = stimulus.deck(sequence.macro_wake(), 3, ["header.spice"], "klu")
    saved = next(line for line in text.splitlines() if line.startswith(".save"))
    for node in ("wake", "xdut.rst_core_n", "xdut.rst_data_n", "xdut.hold", "xdut.clamp_on", "dout0", "dout15"):
        assert f"v({node})" in saved.split()
