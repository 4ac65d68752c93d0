# =============================================================================
# sequence.py: cycle plans of the whole-macro benches
# =============================================================================
"""Each plan is a list of cycles on a fixed 10 ns grid of rising clock edges.

A cycle holds the inputs that are set up for its rising edge (they change at
the previous falling edge), whether the clock pulses at that edge, and for a
read the word that dout must show 0.5 ns before the next rising edge.
"""

import dataclasses
import os

PERIOD_NS = 10.0
FIRST_EDGE_NS = 20.0
POWER_DOWN_CYCLES = 100    # 1 us
WAKE_TO_ACCESS_NS = 6.25
RESET_PULSE_NS = 7.0        # shortest rst_n pulse of the pin rules
LOW_PHASE_LEAD_NS = 2.5    # wake 7.5 ns after a rising edge, in the low phase
WAKE_LEAD_VARIABLE = "SRAM_WAKE_LEAD_NS"


@dataclasses.dataclass
class Cycle:
    ce: int = 0
    we: int = 0
    addr: int = 0
    din: int = 0
    clock: bool = True
    expect: int | None = None
    group: str = ""          # the groups that a read counts in, separated by spaces
    interrupted: bool = False


@dataclasses.dataclass
class Plan:
    name: str
    cycles: list
    wake_falls: list = dataclasses.field(default_factory=list)   # ns
    wake_rises: list = dataclasses.field(default_factory=list)   # ns
    resets: list = dataclasses.field(default_factory=list)       # (fall, rise) of rst_n in ns
    stop_ns: float = 0.0
    max_step_ns: float = 1.0   # largest time step of the transient
    first_edge_ns: float = FIRST_EDGE_NS

    def edge(self, index):
        return self.first_edge_ns + index * PERIOD_NS


def checkerboard(address, inverse=False):
    word = 0x5555 if address % 2 == 0 else 0xAAAA
    return word ^ 0xFFFF if inverse else word


def unique_word(address):
    """Every address gets its own word, so two addresses that share a row show."""
    nibble = address & 0xF
    return (nibble << 12) | ((~nibble & 0xF) << 8) | (nibble << 4) | (~nibble & 0xF)


def writes(words, group, addresses=None):
    addresses = range(len(words)) if addresses is None else addresses
    return [Cycle(ce=1, we=1, addr=address, din=word, group=group) for address, word in zip(addresses, words)]


def reads(words, group, addresses=None):
    addresses = range(len(words)) if addresses is None else addresses
    return [Cycle(ce=1, we=0, addr=address, expect=word, group=group) for address, word in zip(addresses, words)]


def power_down(plan, wake_lead_ns, during_read=None):
    """wake low for 1 us with the clock stopped, then high wake_lead_ns ahead of an edge.

    Entry comes 2 ns after an idle edge, or 2 ns into a read of the given
    address, whose data is then not judged. The clock runs again for two idle
    edges before wake rises. An access may be issued at an edge at least
    WAKE_TO_ACCESS_NS after wake, so where the lead is shorter that edge stays
    idle too, and the caller's next cycle comes one period later.
    """
    cycles = plan.cycles
    cycles.append(Cycle() if during_read is None else Cycle(ce=1, addr=during_read, interrupted=True))
    entry = len(cycles) - 1
    plan.wake_falls.append(plan.edge(entry) + 2.0)
    for _ in range(POWER_DOWN_CYCLES - 2):
        cycles.append(Cycle(clock=False))
    cycles.append(Cycle())
    cycles.append(Cycle())
    plan.wake_rises.append(plan.edge(len(cycles)) - wake_lead_ns)
    if wake_lead_ns < WAKE_TO_ACCESS_NS:
        cycles.append(Cycle())


def reset_during(plan, cycle):
    """Append the access and pull rst_n low from 1 ns to 8 ns after its edge, the shortest pulse allowed."""
    cycle.interrupted = True
    plan.cycles.append(cycle)
    edge = plan.edge(len(plan.cycles) - 1)
    plan.resets.append((edge + 1.0, edge + 1.0 + RESET_PULSE_NS))


def macro_rw():
    """Checkerboard, then read and overwritten address by address, then a power-down.

    Each address is read and at once written with the inverse, in rising
    order (a March element), so a row that opens with another of the same
    parity shows as a wrong read. Words 1 and 2 get 0x0000 and 0xFFFF in
    place of the inverse, so a later read of word 2 raises all 16 outputs
    at once and the rail droop sees its worst data. A reset falls in the
    middle of a write (word 7, with the inverse of word 0's data, written
    again after it), so a reset that opened row 0 with the write's bitlines
    would show, and of a read (word 5, read again after it); every other
    word is read later, so a change to it shows. These words are then read
    back after 1 us of power-down and count for both groups. The wake rises
    exactly WAKE_TO_ACCESS_NS ahead of an edge that writes word 3. A wake in
    the low phase and a power-down entered during a read are macro_wake's,
    which runs at both temperature ends of every corner.
    """
    board = [checkerboard(a) for a in range(16)]
    stored = [checkerboard(a, inverse=True) for a in range(16)]
    stored[1], stored[2] = 0x0000, 0xFFFF
    plan = Plan("macro_rw", [Cycle(), Cycle()])
    plan.cycles += writes(board[:7], "")
    reset_during(plan, Cycle(ce=1, we=1, addr=7, din=board[0] ^ 0xFFFF))
    plan.cycles += writes(board[7:], "", range(7, 16))
    for address in range(16):
        if address == 5:
            reset_during(plan, Cycle(ce=1, addr=5))
        plan.cycles += reads([board[address]], "errors", [address])
        plan.cycles += writes([stored[address]], "", [address])
    power_down(plan, WAKE_TO_ACCESS_NS)
    words = list(stored)
    words[3] = board[3]
    plan.cycles += writes([words[3]], "", [3])
    plan.cycles += reads(words, "errors retention")
    plan.cycles.append(Cycle())
    plan.stop_ns = plan.edge(len(plan.cycles) - 1) + 1.0
    return plan


def macro_power():
    plan = Plan("macro_power", [Cycle(), Cycle()])
    for address in range(8):
        word = unique_word(address)
        plan.cycles += writes([word], "", [address])
        plan.cycles += [Cycle(ce=1, we=0, addr=address, expect=word, group="power")]
    plan.cycles.append(Cycle())
    plan.stop_ns = plan.edge(len(plan.cycles) - 1) + 1.0
    return plan


def macro_leakage():
    """Power-down straight from the initial state, which holds the checkerboard.

    Nothing switches after the entry, so the largest step is 5 ns (the same
    leakage to 0.1 pA as with 1 ns steps, doc/solver.rst 2.4).
    """
    plan = Plan("macro_leakage", [Cycle()], max_step_ns=5.0)
    plan.wake_falls.append(plan.edge(0) + 2.0)
    plan.cycles.append(Cycle(clock=False))
    plan.stop_ns = 4000.0
    return plan


def wake_leads():
    """Leads of the two wakes ahead of the next edge, both set by SRAM_WAKE_LEAD_NS where it is set."""
    text = os.environ.get(WAKE_LEAD_VARIABLE)
    if text is None:
        return WAKE_TO_ACCESS_NS, LOW_PHASE_LEAD_NS
    try:
        lead = float(text)
    except ValueError:
        raise ValueError(f"{WAKE_LEAD_VARIABLE} is not a number of ns: {text!r}") from None
    if not 0 < lead < WAKE_TO_ACCESS_NS + PERIOD_NS:
        raise ValueError(f"{WAKE_LEAD_VARIABLE} = {lead} ns lies outside (0, {WAKE_TO_ACCESS_NS + PERIOD_NS}) ns")
    return lead, lead


def macro_wake():
    """Two wakes from 1 us of power-down, each followed at once by accesses.

    The first wake rises WAKE_TO_ACCESS_NS ahead of the edge that writes the
    inverse of word 3 (0x5555), which is read back at the next edge, followed
    by word 6 as stored. Word 6 holds the same word, so where the write is
    lost, its read still moves dout and can be timed. The second power-down
    is entered 2 ns into a read of word 5, and its wake rises in the low
    phase of the clock, 7.5 ns after an edge, so its first access, a read of
    word 5, comes at the second edge after it. Word 9 is then overwritten
    with its inverse and read back, with word 1 as stored.
    """
    first, second = wake_leads()
    words = [checkerboard(a) for a in range(16)]
    plan = Plan("macro_wake", [Cycle()])
    power_down(plan, first)
    words[3] ^= 0xFFFF
    plan.cycles += writes([words[3]], "", [3])
    plan.cycles += reads([words[3], words[6]], "errors", [3, 6])
    power_down(plan, second, during_read=5)
    plan.cycles += reads([words[5]], "errors", [5])
    words[9] ^= 0xFFFF
    plan.cycles += writes([words[9]], "", [9])
    plan.cycles += reads([words[9], words[1]], "errors", [9, 1])
    plan.cycles.append(Cycle())
    plan.stop_ns = plan.edge(len(plan.cycles) - 1) + 1.0
    return plan


PLANS = {"macro_rw": macro_rw, "macro_power": macro_power, "macro_leakage": macro_leakage, "macro_wake": macro_wake}
