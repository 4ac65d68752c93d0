#!/usr/bin/env python3
# =============================================================================
# stimulus.py: whole-macro decks from their cycle plans
# =============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sequence  # noqa: E402

EDGE_NS = 0.05
BITS = range(15, -1, -1)
TITLES = {
    "macro_rw": "whole macro on transistors: read, write, retention and wake-up at 100 MHz",
    "macro_power": "whole macro on transistors: active power, alternating write and read at 100 MHz",
    "macro_leakage": "whole macro on transistors: power-down leakage with the checkerboard stored",
    "macro_wake": "whole macro on transistors: accesses at the first edges after wake-up",
}


def pwl(changes, start):
    """A PWL of logic levels: each change is (time in ns, 0 or 1), centred on its time."""
    points, level = [(0.0, start)], start
    for time, value in sorted(changes):
        if value == level:
            continue
        points += [(time - EDGE_NS / 2, level), (time + EDGE_NS / 2, value)]
        level = value
    text = " ".join(f"{time:.4f}n {'{vdd}' if value else '0'}" for time, value in points)
    return f"pwl({text})"


def waves(plan, code):
    """Every input pin as (start level, changes), with the trim pins at the code."""
    resets = [(5.0, 1)] + [change for fall, rise in plan.resets for change in ((fall, 0), (rise, 1))]
    pins = {"clk": (0, []), "ce": (0, []), "we": (0, []), "rst_n": (0, resets),
            "wake": (1, [(t, 0) for t in plan.wake_falls] + [(t, 1) for t in plan.wake_rises])}
    for bit in range(4):
        pins[f"addr{bit}"] = (0, [])
    for bit in range(16):
        pins[f"din{bit}"] = (0, [])
    pins["trim1"] = ((code >> 1) & 1, [])
    pins["trim0"] = (code & 1, [])
    for index, cycle in enumerate(plan.cycles):
        edge = plan.edge(index)
        setup = edge - sequence.PERIOD_NS / 2
        pins["ce"][1].append((setup, cycle.ce))
        pins["we"][1].append((setup, cycle.we))
        for bit in range(4):
            pins[f"addr{bit}"][1].append((setup, (cycle.addr >> bit) & 1))
        for bit in range(16):
            pins[f"din{bit}"][1].append((setup, (cycle.din >> bit) & 1))
        if cycle.clock:
            pins["clk"][1].extend([(edge, 1), (edge + sequence.PERIOD_NS / 2, 0)])
    return pins


def cell_state(cell, high, joiner="."):
    """One .ic line that starts a bitcell with q high or low; joiner is '_' in a flat extraction."""
    q, qb = ("{vdd}", "0") if high else ("0", "{vdd}")
    return f".ic v({cell}{joiner}q)={q} v({cell}{joiner}qb)={qb}"


def initial_state(plan, joiner="."):
    """Every cell starts in the checkerboard.

    The run starts from these values with uic and skips the operating point,
    which took many minutes of gmin stepping on the whole macro and failed
    outright at ss, -40 C.
    """
    lines = []
    for row in range(16):
        word = sequence.checkerboard(row)
        lines += [cell_state(f"xdut.xcolumn{bit}.xcell{row}", (word >> bit) & 1, joiner) for bit in range(16)]
    return lines


def saved(name):
    nodes = ["clk", "wake", *(f"dout{b}" for b in BITS), "ready", "xdut.vvp", "xdut.vvc", "xdut.rst_core_n"]
    if name == "macro_rw":
        nodes += ["xdut.rst_data_n", "xdut.hold", "xdut.clamp_on"]
        nodes += ["xdut.row_en_n", "xdut.pre_n", *(f"xdut.wl{r}" for r in range(16))]
        nodes += [f"xdut.xrows.xdecoder.p{k}_{half}_n" for half in ("low", "high") for k in range(4)]
    if name == "macro_wake":
        nodes += ["xdut.rst_data_n", "xdut.hold", "xdut.clamp_on"]
    currents = ["i(vsupply)", "i(vsupply_l)"] if name in ("macro_power", "macro_leakage") else []
    return [f"v({node})" for node in nodes] + currents


def deck(plan, code, includes, options="", joiner="."):
    """The deck of a plan, reading the corner's models, the column and the other blocks from includes.

    joiner names the nodes inside a column's cells: '.' for the schematic
    column, '_' for signoff's flat extraction.
    """
    name = plan.name
    lines = [f"{name}: {TITLES[name]}", ""]
    lines += [f'.include "{path}"' for path in includes]
    if options:
        lines.append(f".options {options}")
    lines += ["",
              "* supplies through 1 ohm",
              "vsupply   vdd_source  0 {vdd}",
              "rsupply   vdd_source  vdd  1",
              "vsupply_l vddl_source 0 {vdd}",
              "rsupply_l vddl_source vddl 1",
              "vbench    vbench      0 {vdd}",
              "",
              "* inputs through kit buffers"]
    for pin, (start, changes) in waves(plan, code).items():
        cell = "sg13g2_buf_4" if pin == "clk" else "sg13g2_buf_1"
        lines.append(f"v{pin}_source {pin}_source 0 {pwl(changes, start)}")
        lines.append(f"xbuffer_{pin} {pin} {pin}_source vbench 0 {cell}")
    din = " ".join(f"din{b}" for b in BITS)
    dout = " ".join(f"dout{b}" for b in BITS)
    lines += ["", "* macro",
              f"xdut clk ce we addr3 addr2 addr1 addr0 {din} trim1 trim0 wake rst_n",
              f"+ {dout} ready vdd vddl 0 sram16x16",
              "", "* output loads"]
    lines += [f"cload_dout{b} dout{b} 0 10f" for b in BITS] + ["cload_ready ready 0 10f", ""]
    lines += ["* initial state"] + initial_state(plan, joiner) + [""]
    lines += [".save " + " ".join(saved(name)), "",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran 20p {plan.stop_ns:g}n 0 {plan.max_step_ns:g}n uic",
              "rusage all",
              f"wrdata {name}.dat " + " ".join(saved(name)),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"
