# =============================================================================
# test_sequence.py: the cycle plans read back what they wrote
# =============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import sequence  # noqa: E402


def memory_model(plan):
    """Replays the plan on an ideal memory; returns the reads whose word differs from the plan's."""
    memory = {}
    wrong = []
    for index, cycle in enumerate(plan.cycles):
        if not (cycle.clock and cycle.ce) or cycle.interrupted:
            continue
        if cycle.we:
            memory[cycle.addr] = cycle.din
        elif cycle.expect is not None and memory.get(cycle.addr) != cycle.expect:
            wrong.append(index)
    return wrong


@pytest.mark.parametrize("name", ["macro_rw", "macro_power"])
def test_every_read_expects_the_word_last_written_there(name):
    assert memory_model(sequence.PLANS[name]()) == []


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
