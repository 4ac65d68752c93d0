#!/usr/bin/env python3
# =============================================================================
# macro_post.py: figures of the whole-macro benches from their waveforms
# =============================================================================
"""python3 benches/macro_post.py BENCH [DATA]

Reads the columns that the deck wrote with wrdata (in $SIGNOFF_DIR unless
DATA is given) and prints each figure as 'name = value'. Any missing column,
short record or measure that finds nothing stops it with an error.
"""

import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sequence  # noqa: E402

NS = 1e-9
SAMPLE_BEFORE_EDGE_NS = 0.5
BITS = 16


class MeasureError(Exception):
    pass


# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------
def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = lines[0].split()
    try:
        data = numpy.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another length")
    if names[0].lower() != "time" or numpy.any(numpy.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: the first column is not a rising time")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def column(table, node):
    key = f"v({node})".lower()
    if key not in table:
        raise MeasureError(f"no column {key}")
    return table[key]


def value_at(table, node, time):
    times = table["time"]
    if time < times[0] or time > times[-1]:
        raise MeasureError(f"v({node}) has no value at {time / NS:.3f} ns")
    return float(numpy.interp(time, times, column(table, node)))


def crossings(table, node, level, rising, start, stop):
    """Times at which the node crosses level in one direction within [start, stop]."""
    times, values = table["time"], column(table, node)
    inside = numpy.nonzero((times >= start) & (times <= stop))[0]
    if inside.size < 2:
        return []
    first, last = max(inside[0] - 1, 0), inside[-1]
    found = []
    for index in range(first, last):
        low, high = values[index], values[index + 1]
        hit = low < level <= high if rising else low > level >= high
        if hit:
            time = times[index] + (level - low) / (high - low) * (times[index + 1] - times[index])
            if start <= time <= stop:
                found.append(time)
    return found


def first_crossing(table, node, level, rising, start, stop, what):
    found = crossings(table, node, level, rising, start, stop)
    if not found:
        raise MeasureError(f"{what}: v({node}) never crosses {level:.3f} V between {start / NS:.2f} and {stop / NS:.2f} ns")
    return found[0]


# -----------------------------------------------------------------------------
# Read data
# -----------------------------------------------------------------------------
def bit_errors(table, plan, index, vdd):
    """Wrong bits of the read whose edge has this index. A read past the record counts all bits."""
    cycle = plan.cycles[index]
    time = (plan.edge(index + 1) - SAMPLE_BEFORE_EDGE_NS) * NS
    if time > table["time"][-1]:
        return BITS
    wrong = 0
    for bit in range(BITS):
        level = value_at(table, f"dout{bit}", time)
        expected = vdd if (cycle.expect >> bit) & 1 else 0.0
        wrong += abs(level - expected) > 0.1 * vdd
    return wrong


def read_errors(table, plan, group, vdd):
    reads = [index for index, cycle in enumerate(plan.cycles) if group in cycle.group.split()]
    if not reads:
        raise MeasureError(f"the plan {plan.name} has no read in group {group}")
    return sum(bit_errors(table, plan, index, vdd) for index in reads)


def wake_ns(table, plan, vdd):
    """Wake at 50% to the last 1-bit of the first good read after it at 90%, worst over the wake-ups."""
    worst = None
    for rise in plan.wake_rises:
        wake = first_crossing(table, "wake", vdd / 2, True, (rise - 1) * NS, (rise + 1) * NS, "wake")
        reads = [index for index, cycle in enumerate(plan.cycles) if cycle.expect is not None and plan.edge(index) > rise]
        good = next((index for index in reads if bit_errors(table, plan, index, vdd) == 0), None)
        if good is None:
            raise MeasureError(f"no read after the wake at {rise:.1f} ns returned its word")
        word = plan.cycles[good].expect
        if word == 0:
            raise MeasureError("the first read after a wake has no 1-bit to time")
        start, stop = plan.edge(good) * NS, plan.edge(good + 1) * NS
        last = max(first_crossing(table, f"dout{bit}", 0.9 * vdd, True, start, stop, "wake read")
                   for bit in range(BITS) if (word >> bit) & 1)
        figure = (last - wake) / NS
        worst = figure if worst is None else max(worst, figure)
    if worst is None:
        raise MeasureError(f"the plan {plan.name} has no wake-up")
    return worst


# -----------------------------------------------------------------------------
# Design-review margins
# -----------------------------------------------------------------------------
def accesses(plan):
    """Accesses that run to their end, so their strobes can be timed."""
    return [index for index, cycle in enumerate(plan.cycles) if cycle.ce and cycle.clock and not cycle.interrupted]


PREDECODED = [f"xdut.xrows.xdecoder.p{k}_{half}_n" for half in ("low", "high") for k in range(4)]
RELEASE_SIGNALS = [("xdut.rst_core_n", True), ("xdut.rst_data_n", True), ("xdut.hold", False), ("xdut.clamp_on", False)]

# Smallest short-channel PMOS threshold of the kit's process specification
# (0.41 V), less about 0.1 V for 85 C.
PRECHARGE_TURN_ON_V = 0.3
WORDLINES = [f"xdut.wl{row}" for row in range(16)]


def row_margin_ps(table, plan, vdd):
    """Row enable falling at the NOR3 gates, less the last predecoded line to settle."""
    worst = None
    for index in accesses(plan):
        edge = plan.edge(index) * NS
        enable = first_crossing(table, "xdut.row_en_n", vdd / 2, False, edge, edge + 4 * NS, "row enable")
        moves = [time for node in PREDECODED for rising in (True, False)
                 for time in crossings(table, node, vdd / 2, rising, edge, edge + 4 * NS)]
        if not moves:
            continue
        margin = (enable - max(moves)) / NS * 1000
        worst = margin if worst is None else min(worst, margin)
    if worst is None:
        raise MeasureError("no access moved a predecoded line")
    return worst


def reset_row_margin_ps(table, plan, vdd):
    """After a reset in an access, the first predecoded line to move, less the last wordline above 10% of vdd.

    The data reset clears the address register about 1 ns after rst_n
    falls, and the predecoded lines then select row 0. A wordline still open
    then, or one that opens after it, writes or disturbs row 0. The window
    runs from the access's edge to 2 ns after the predecoded lines move, so a
    row that opens then and stays open gives a margin of -2 ns at most.
    """
    worst = None
    times = table["time"]
    for fall, _ in plan.resets:
        start, reset = (fall - 1.0) * NS, fall * NS
        moves = [time for node in PREDECODED for rising in (True, False)
                 for time in crossings(table, node, vdd / 2, rising, reset, reset + 5 * NS)]
        if not moves:
            raise MeasureError(f"no predecoded line moved after the reset at {fall:.1f} ns")
        change = min(moves)
        window = (times >= start) & (times <= change + 2 * NS)
        open_rows = numpy.zeros(times.shape, dtype=bool)
        for node in WORDLINES:
            open_rows |= column(table, node) > 0.1 * vdd
        last = numpy.nonzero(window & open_rows)[0]
        if not last.size:
            raise MeasureError(f"no wordline opened in the access reset at {fall:.1f} ns")
        closed = times[min(last[-1] + 1, times.size - 1)]
        margin = (change - closed) / NS * 1000
        worst = margin if worst is None else min(worst, margin)
    if worst is None:
        raise MeasureError(f"the plan {plan.name} has no reset")
    return worst


def wordline_to_precharge_ps(table, plan, vdd):
    """Last wordline below 10% of vdd to precharge turning on (pre_n a PMOS threshold below vdd).

    A read wordline closes once sae has fired, ahead of the falling clock
    edge, so the wordline is timed over the whole cycle.
    """
    worst = None
    for index in accesses(plan):
        fall = (plan.edge(index) + sequence.PERIOD_NS / 2) * NS
        stop = plan.edge(index + 1) * NS
        low = [time for node in WORDLINES for time in crossings(table, node, 0.1 * vdd, False, plan.edge(index) * NS, stop)]
        if not low:
            raise MeasureError(f"no wordline fell after the access at {plan.edge(index):.1f} ns")
        precharge = first_crossing(table, "xdut.pre_n", vdd - PRECHARGE_TURN_ON_V, False, fall, stop, "precharge")
        margin = (precharge - max(low)) / NS * 1000
        worst = margin if worst is None else min(worst, margin)
    if worst is None:
        raise MeasureError("the plan has no access")
    return worst


def power_down_windows(plan):
    if len(plan.wake_falls) != len(plan.wake_rises):
        raise MeasureError("a power-down without its wake-up")
    return list(zip(plan.wake_falls, plan.wake_rises))


def rail_at_wake_mv(table, plan):
    return max(value_at(table, rail, (rise - 0.1) * NS) * 1000
               for _, rise in power_down_windows(plan) for rail in ("xdut.vvp", "xdut.vvc"))


def held_in_power_down_mv(table, plan, nodes):
    """Highest level of the nodes from 1 ns after wake falls until wake rises."""
    highest = None
    times = table["time"]
    for fall, rise in power_down_windows(plan):
        window = (times >= (fall + 1) * NS) & (times <= rise * NS)
        if not window.any():
            raise MeasureError(f"no samples in the power-down from {fall:.1f} ns")
        level = max(float(column(table, node)[window].max()) for node in nodes) * 1000
        highest = level if highest is None else max(highest, level)
    return highest


def release_ns(table, plan, vdd):
    """Wake at 50% to the last of the four release signals at 50%, worst over the wake-ups."""
    worst = None
    for rise in plan.wake_rises:
        wake = first_crossing(table, "wake", vdd / 2, True, (rise - 1) * NS, (rise + 1) * NS, "wake")
        release = max(first_crossing(table, node, vdd / 2, rising, wake, wake + 30 * NS, "release")
                      for node, rising in RELEASE_SIGNALS)
        figure = (release - wake) / NS
        worst = figure if worst is None else max(worst, figure)
    return worst


def lowest_rail_pct(table, plan, rail, vdd):
    times, values = table["time"], column(table, rail)
    lowest = None
    for index in accesses(plan):
        window = (times >= plan.edge(index) * NS) & (times <= plan.edge(index + 1) * NS)
        if not window.any():
            raise MeasureError(f"no samples in the access at {plan.edge(index):.1f} ns")
        level = float(values[window].min()) / vdd * 100
        lowest = level if lowest is None else min(lowest, level)
    return lowest


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------
def supply_current(table, name):
    key = f"i({name})"
    if key not in table:
        raise MeasureError(f"no column {key}")
    return table[key]


def mean_over(table, values, start, stop):
    """Time average over [start, stop]; the record may end up to 1 ps short of stop, as ngspice rounds."""
    times = table["time"]
    if stop > times[-1] + 1e-3 * NS or start < times[0]:
        raise MeasureError(f"the record ends before {stop / NS:.1f} ns")
    window = (times >= start) & (times <= stop)
    if window.sum() < 2:
        raise MeasureError("too few samples to average")
    return float(numpy.trapezoid(values[window], times[window]) / (times[window][-1] - times[window][0]))


def figures(bench, table, vdd):
    plan = sequence.PLANS[bench]()
    if bench == "macro_rw":
        return {
            "errors": read_errors(table, plan, "errors", vdd),
            "retention_errors": read_errors(table, plan, "retention", vdd),
            "wake_ns": wake_ns(table, plan, vdd),
            "release_ns": release_ns(table, plan, vdd),
            "row_margin_ps": row_margin_ps(table, plan, vdd),
            "wl_to_pre_ps": wordline_to_precharge_ps(table, plan, vdd),
            "reset_row_margin_ps": reset_row_margin_ps(table, plan, vdd),
            "rail_pd_mv": rail_at_wake_mv(table, plan),
            "ready_pd_mv": held_in_power_down_mv(table, plan, ["ready"]),
            "dout_pd_mv": held_in_power_down_mv(table, plan, [f"dout{bit}" for bit in range(BITS)]),
            "vvp_min_pct": lowest_rail_pct(table, plan, "xdut.vvp", vdd),
            "vvc_min_pct": lowest_rail_pct(table, plan, "xdut.vvc", vdd),
        }
    if bench == "macro_wake":
        return {
            "errors": read_errors(table, plan, "errors", vdd),
            "release_ns": release_ns(table, plan, vdd),
            "wake_ns": wake_ns(table, plan, vdd),
            "rail_pd_mv": rail_at_wake_mv(table, plan),
        }
    if bench == "macro_power":
        reads = read_errors(table, plan, "power", vdd)
        start, stop = plan.edge(2) * NS, plan.edge(len(plan.cycles) - 1) * NS
        current = -mean_over(table, supply_current(table, "vsupply"), start, stop)
        return {"power_mw": current * vdd * 1000, "power_errors": reads}
    if bench == "macro_leakage":
        stop = plan.stop_ns * NS
        current = -(supply_current(table, "vsupply") + supply_current(table, "vsupply_l"))
        last = mean_over(table, current, stop - 1000 * NS, stop)
        before = mean_over(table, current, stop - 2000 * NS, stop - 1000 * NS)
        if last <= 0:
            raise MeasureError(f"the power-down current is {last * 1e9:.3g} nA, not a leakage")
        if abs(before - last) > 0.02 * last:
            raise MeasureError(f"the leakage had not settled: {before * 1e9:.2f} nA then {last * 1e9:.2f} nA")
        return {"leakage_na": last * 1e9}
    raise MeasureError(f"unknown bench {bench}")


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in sequence.PLANS:
        raise SystemExit(f"usage: macro_post.py {{{'|'.join(sequence.PLANS)}}} [DATA]")
    bench = argv[1]
    path = Path(argv[2]) if len(argv) == 3 else Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{bench}.dat"
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        results = figures(bench, read_table(path), vdd)
    except KeyError:
        raise SystemExit("macro_post.py: SIGNOFF_VDD is not set") from None
    except MeasureError as error:
        raise SystemExit(f"macro_post.py: error: {error}") from None
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
