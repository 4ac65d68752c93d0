#!/usr/bin/env python3
# =============================================================================
# trim.py: sense-enable trim search on the far-row read path
# =============================================================================
"""Run through signoff as a command bench with cell = sram_column.

One transient reads the far row (row 0) with each trim code in turn, a 1 and
then a 0, on a read path whose every stage drives its real next stage: the
controller, strobes, sense delay, decoder and drivers as in the macro, the
column, and for the other 15 bits the cells, precharge, write drivers and
sense amplifiers that load the wordline, pre_n, we_p and sae. The smallest
code whose split reaches 100 mV is chosen, and the access time at that code
is printed with it.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro_post  # noqa: E402
import ngspice_run  # noqa: E402
import search  # noqa: E402
import sequence  # noqa: E402
import stimulus  # noqa: E402
import trim_table  # noqa: E402

CODES = [0, 1, 2, 3]
OPTIONS = "klu method=trap reltol=1e-5"   # the split needs the tighter tolerance (doc/solver.rst)
SPLIT_MIN_MV = 100.0
REPEAT = "repeat"   # group of a read that follows a read of the same word, whose dout does not move
LOAD_COLUMNS = 15
# Lines whose wiring a load column copies from the measured column: the
# column's node of each (the far wordline for the wordline)
WIRED = {"bl": "bl", "blb": "blb", "wl": "wl0", "pre_n": "pre_n", "we_p": "we_p", "sae": "sae"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NS = 1e-9


# -----------------------------------------------------------------------------
# Plan
# -----------------------------------------------------------------------------
def plan():
    """Two idle edges, then per code: write 1, read, read again, write 0, read, read again.

    The code is set up with the first write. The first read of each word
    moves dout and gives the access time; the second reads the same word of
    the same row again, the history of those tried that gives the least split
    (2 mV to 4 mV less than a read after a write, doc/solver.rst 2.4), and
    gives a split only. Every read gives a bitline dip.
    """
    cycles, trims = [sequence.Cycle(), sequence.Cycle()], [CODES[0], CODES[0]]
    for code in CODES:
        for word in (1, 0):
            cycles += [sequence.Cycle(ce=1, we=1, din=word),
                       sequence.Cycle(ce=1, expect=word, group=f"code{code}"),
                       sequence.Cycle(ce=1, expect=word, group=f"code{code} {REPEAT}")]
        trims += [code] * 6
    cycles.append(sequence.Cycle())
    trims.append(CODES[-1])
    result = sequence.Plan("trim", cycles)
    result.stop_ns = result.edge(len(cycles) - 1) + 1.0
    return result, trims


def pin_waves(read_plan, trims):
    pins = {"clk": (0, []), "ce": (0, []), "we": (0, []), "din0": (0, []), "rst_n": (0, [(5.0, 1)]),
            "trim1": ((trims[0] >> 1) & 1, []), "trim0": (trims[0] & 1, [])}
    for index, cycle in enumerate(read_plan.cycles):
        edge = read_plan.edge(index)
        setup = edge - sequence.PERIOD_NS / 2
        pins["ce"][1].append((setup, cycle.ce))
        pins["we"][1].append((setup, cycle.we))
        pins["din0"][1].append((setup, cycle.din & 1))
        pins["trim1"][1].append((setup, (trims[index] >> 1) & 1))
        pins["trim0"][1].append((setup, trims[index] & 1))
        pins["clk"][1].extend([(edge, 1), (edge + sequence.PERIOD_NS / 2, 0)])
    return pins


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def rail_units(top_text):
    """Header and decoupling units of each gated rail, counted in the top netlist so both decks agree."""
    units = {}
    for prefix in ("xheader_p", "xheader_c", "xdecap_p", "xdecap_c"):
        units[prefix] = len(re.findall(rf"(?im)^{prefix}\d+\s", top_text))
        if not units[prefix]:
            raise ngspice_run.BenchError(f"the top netlist has no {prefix} instance")
    return units


def spice_number(word):
    """A SPICE value such as 4.4e-16 or 23.1f, in SI units."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)", word.lower())
    if not match:
        raise ngspice_run.BenchError(f"unreadable capacitor value {word!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def column_wiring(netlist_text):
    """Wiring capacitance in farads on each line of WIRED: the sum of the capacitors at its node in sram_column.

    signoff's extraction of the drawn column gives its wiring as capacitors
    between nodes; the schematic column has none, so its wiring is zero.
    """
    body = re.search(r"(?ims)^\s*\.subckt\s+sram_column\b(.*?)^\s*\.ends", netlist_text)
    if not body:
        raise ngspice_run.BenchError("the column netlist defines no subcircuit sram_column")
    totals = {node: 0.0 for node in WIRED.values()}
    for line in body[1].splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise ngspice_run.BenchError(f"unreadable capacitor line {line.strip()!r}")
        value = spice_number(words[3])
        for node in {words[1].lower(), words[2].lower()} & set(totals):
            totals[node] += value
    return {line: totals[node] for line, node in WIRED.items()}


def deck(read_plan, trims, header, netlist):
    wordlines = " ".join(f"wl{row}" for row in range(16))
    lines = ["trim: far-row read path at every sense-enable code",
             f'.include "{header}"', f'.include "{netlist}"', f".include {ngspice_run.KIT_CELLS}"]
    lines += ngspice_run.project_includes(Path(netlist).read_text(),
                                          ["sram_ctrl", "sram_rows", "sram_strobes", "sram_se_delay", "sram_dout",
                                           "sram_power_ctrl", "sram_header", "sram_decap", "sram_bitcell",
                                           "sram_precharge", "sram_write_driver", "sram_sense_amp"])
    lines += [f".options {OPTIONS}", "",
              "* supplies through 1 ohm",
              "vsupply   vdd_source  0 {vdd}", "rsupply   vdd_source  vdd  1",
              "vsupply_l vddl_source 0 {vdd}", "rsupply_l vddl_source vddl 1",
              "vbench    vbench      0 {vdd}",
              "vwake_source wake_source 0 {vdd}",
              "", "* inputs through kit buffers",
              "xbuffer_wake wake wake_source vbench 0 sg13g2_buf_1",
              "vzero_source zero_source 0 0",
              "xbuffer_zero zero zero_source vbench 0 sg13g2_buf_1"]
    for pin, (start, changes) in pin_waves(read_plan, trims).items():
        cell = "sg13g2_buf_4" if pin == "clk" else "sg13g2_buf_1"
        lines += [f"v{pin}_source {pin}_source 0 {stimulus.pwl(changes, start)}",
                  f"xbuffer_{pin} {pin} {pin}_source vbench 0 {cell}"]
    din = " ".join(["zero"] * 15 + ["din0"])
    din_q = " ".join(f"din_q{bit}" for bit in range(15, -1, -1))
    lines += ["", "* power control and rails",
              "xpower wake rst_n vvp vvc hdr_n dis clamp_on hold rst_core_n rst_data_n vdd 0 sram_power_ctrl"]
    units = rail_units(ngspice_run.TOP.read_text())
    lines += [f"xheader_p{k} vdd vvp hdr_n sram_header" for k in range(units["xheader_p"])]
    lines += [f"xheader_c{k} vddl vvc hdr_n sram_header" for k in range(units["xheader_c"])]
    lines += [f"xdecap_p{k} vvp 0 sram_decap" for k in range(units["xdecap_p"])]
    lines += [f"xdecap_c{k} vvc 0 sram_decap" for k in range(units["xdecap_c"])]
    lines += ["", "* controller, strobes and rows",
              f"xctrl clk ce we zero zero zero zero {din} rst_core_n rst_data_n addr_q3 addr_q2 addr_q1 addr_q0",
              f"+ {din_q} row_go wr_go rd_go vvc 0 sram_ctrl",
              "xstrobes row_go wr_go rd_go sae pre_n row_en_n we_p se_go vvp 0 sram_strobes",
              "xsense_delay se_go trim1 trim0 sae vvp 0 sram_se_delay",
              "xwire_pre pre_n    0 cparasitic c=10f",
              "xwire_we  we_p     0 cparasitic c=10f",
              "xwire_sae sae      0 cparasitic c=10f",
              "xwire_row row_en_n 0 cparasitic c=8f",
              f"xrows addr_q3 addr_q2 addr_q1 addr_q0 row_en_n clamp_on {wordlines} vvp 0 sram_rows",
              "", "* the measured column, bit 0",
              f"xcolumn {wordlines} pre_n we_p din_q0 sae rst_core_n dq0 bl blb vdd vvp 0 sram_column",
              "xdout dq0 hold dout0 vvp 0 sram_dout",
              "cload_dout0 dout0 0 10f",
              "", "* loads of the other 15 bits on the far wordline and the strobes, each with the wiring",
              "* that the measured column's netlist holds on the same lines, scaled by the kit's",
              "* capacitor corner as the other wire estimates are"]
    wiring = column_wiring(Path(netlist).read_text())
    wires = [("a", "lbl{k}", "bl"), ("b", "lblb{k}", "blb"), ("w", "wl0", "wl"),
             ("p", "pre_n", "pre_n"), ("e", "we_p", "we_p"), ("s", "sae", "sae")]
    for k in range(1, LOAD_COLUMNS + 1):
        lines += [f"xload_cell{k}  lbl{k} lblb{k} wl0 vdd 0 sram_bitcell",
                  f"xload_pre{k}   lbl{k} lblb{k} pre_n vvp sram_precharge",
                  f"xload_write{k} lbl{k} lblb{k} din_q{k} we_p vvp 0 sram_write_driver",
                  f"xload_sense{k} lbl{k} lblb{k} sae lq{k} lqb{k} vvp 0 sram_sense_amp"]
        lines += [f"xload_wire{k}{tag} {node.format(k=k)} 0 cparasitic c={wiring[line]:.6g}"
                  for tag, node, line in wires if wiring[line] > 0]
    lines += ["", "* initial state, a checkerboard down the column and along the far row"]
    joiner = ngspice_run.cell_joiner(Path(netlist).read_text())
    lines += [stimulus.cell_state(f"xcolumn.xcell{row}", row % 2 == 0, joiner) for row in range(16)]
    lines += [stimulus.cell_state(f"xload_cell{k}", k % 2 == 0) for k in range(1, LOAD_COLUMNS + 1)]
    saved = "v(clk) v(dout0) v(bl) v(blb) v(sae) v(wl0) v(se_go) v(vvp)"
    lines += ["", f".save {saved}",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 20p {read_plan.stop_ns:g}n 0 1n uic",
              f"wrdata trim.dat {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def read_split_mv(table, read_plan, index, vdd):
    """Split at sae 50% in mV, signed so that a right read is positive."""
    cycle = read_plan.cycles[index]
    edge, stop = read_plan.edge(index) * NS, read_plan.edge(index + 1) * NS
    fire = macro_post.first_crossing(table, "sae", vdd / 2, True, edge, stop, "sae")
    high, low = ("bl", "blb") if cycle.expect else ("blb", "bl")
    return (macro_post.value_at(table, high, fire) - macro_post.value_at(table, low, fire)) * 1000


def read_access_ns(table, read_plan, index, vdd):
    """Clock at 50% to dout at 90% of its swing, for a read whose word differs from the last one."""
    cycle = read_plan.cycles[index]
    edge, stop = read_plan.edge(index) * NS, read_plan.edge(index + 1) * NS
    clock = macro_post.first_crossing(table, "clk", vdd / 2, True, edge - 0.5 * NS, edge + 0.5 * NS, "clk")
    level, rising = (0.9 * vdd, True) if cycle.expect else (0.1 * vdd, False)
    settled = macro_post.first_crossing(table, "dout0", level, rising, edge, stop, "dout0")
    return (settled - clock) / NS


def bitline_dip_mv(table, read_plan, index, vdd):
    """Largest fall of the bitline that must stay high, from the edge, while the wordline is above 10%."""
    cycle = read_plan.cycles[index]
    edge, stop = read_plan.edge(index) * NS, read_plan.edge(index + 1) * NS
    high = "bl" if cycle.expect else "blb"
    times = table["time"]
    window = (times >= edge) & (times <= stop) & (macro_post.column(table, "wl0") > 0.1 * vdd)
    if not window.any():
        raise macro_post.MeasureError(f"the wordline never opened in the read at {edge / NS:.1f} ns")
    start = macro_post.value_at(table, high, edge)
    return (start - float(macro_post.column(table, high)[window].min())) * 1000


def code_figures(table, read_plan, vdd):
    """For each code the least split and deepest bitline dip of its four reads, and the slower access of two."""
    result = {}
    for code in CODES:
        reads = [index for index, cycle in enumerate(read_plan.cycles) if f"code{code}" in cycle.group.split()]
        timed = [index for index in reads if REPEAT not in read_plan.cycles[index].group.split()]
        if len(reads) != 4 or len(timed) != 2:
            raise macro_post.MeasureError(f"code {code} has {len(reads)} reads and {len(timed)} timed, not 4 and 2")
        split = min(read_split_mv(table, read_plan, index, vdd) for index in reads)
        access = max(read_access_ns(table, read_plan, index, vdd) for index in timed)
        dip = max(bitline_dip_mv(table, read_plan, index, vdd) for index in reads)
        result[code] = (split, access, dip)
    return result


def choose(figures):
    """The smallest code that reaches the split; where none does, the longest code, which then fails its row."""
    try:
        code, _ = search.trim(CODES, lambda code: figures[code][0], SPLIT_MIN_MV)
    except search.SearchError:
        code = CODES[-1]
    return code


def main():
    try:
        header, netlist, folder, vdd = ngspice_run.corner_environment()
        listed = trim_table.corner_code()
        read_plan, trims = plan()
        ngspice_run.run(deck(read_plan, trims, header, netlist), folder, "trim", minutes=40)
        figures = code_figures(macro_post.read_table(folder / "trim.dat"), read_plan, vdd)
    except (ngspice_run.BenchError, macro_post.MeasureError, trim_table.TableError) as error:
        raise SystemExit(f"trim.py: error: {error}") from None
    code = choose(figures)
    for each in CODES:
        print(f"split_code{each}_mv = {figures[each][0]:.4g}")
        print(f"access_code{each}_ns = {figures[each][1]:.4g}")
    print(f"trim_code = {code}")
    print(f"table_code = {listed}")
    print(f"code_mismatch = {abs(code - listed)}")
    print(f"split_mv = {figures[code][0]:.4g}")
    print(f"access_ns = {figures[code][1]:.4g}")
    print(f"bitline_dip_mv = {figures[code][2]:.4g}")


if __name__ == "__main__":
    main()
