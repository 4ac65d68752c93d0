#!/usr/bin/env python3
# =============================================================================
# trim.py: sense-enable trim search on the far-row read path
# =============================================================================
"""Run through signoff as a command bench with cell = sram_column.

Each code gets its own transient of the far-row (row 0) read path, in which
every stage drives its real next stage: the controller, strobes, sense delay,
decoder and drivers as in the macro, the column, and for the other 15 bits
the cells, precharge, write drivers and sense amplifiers that load the
wordline, pre_n, we_p and sae. The search starts at the trim table's code.
Where its split reaches 100 mV, the codes below it run in turn until one
misses, and the pick is the last that reached it; where it misses, the codes
above it run until one reaches 100 mV. So the split at the table's code is
always measured.

A code below a run is left unrun, and counts as a miss, only where the
split that the run predicts for it lies GUARD_MV below 100 mV
(predicted_splits, doc/solver.rst 2.8), and never at a point where a code
that ran came out more than PREDICTION_ERROR_MV above its prediction. A
prediction that reads high can only make a code run that need not. The last
code runs as well at the slow process, where trim_headroom judges its split
(split_top_mv); elsewhere it runs only where the search climbs to it.
"""

import os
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
TIMED = "timed"     # group of a read whose dout moves, which gives the access time
REPEAT = "repeat"   # group of a read that follows a read of the same word
FAR_ROW, OTHER_ROW = 0, 1
# The rails rise from 0 V and release about 7 ns after the start at slow
# devices, 85 C, so the first edge, a write, comes at 10 ns. The run ends
# once the last read has fired its sense amplifier and closed its wordline.
FIRST_EDGE_NS = 10.0
LAST_READ_NS = 5.0
LOAD_COLUMNS = 15
# Lines whose wiring a load column copies from the measured column: the
# column's node of each (the far wordline for the wordline)
WIRED = {"bl": "bl", "blb": "blb", "wl": "wl0", "pre_n": "pre_n", "we_p": "we_p", "sae": "sae"}
NS = 1e-9
# The tap of the sense-enable chain that each code passes to sae
TAPS = {0: "xsense_delay.t2", 1: "xsense_delay.t4", 2: "xsense_delay.t6", 3: "xsense_delay.t8"}
HEADROOM_PROCESS = "ss"     # the process whose last code's split is judged (trim_headroom)
GUARD_MV = 10.0             # a code is left unrun only where its predicted split is this far below 100 mV
PREDICTION_ERROR_MV = 3.0   # and no run code's split came out more than this above its prediction


# -----------------------------------------------------------------------------
# Plan
# -----------------------------------------------------------------------------
def plan():
    """The far row read as 1 and as 0, each after a write of the inverse to row 1, and read again.

    The far row starts at 1 and row 1 at 0, as the checkerboard leaves them.
    A read after a write of the inverse word to another row and a read after
    a read of the same word are the two histories measured to give the least
    split (doc/failures.rst 5.13 and 5.16). din changes from the inverse word
    to the word read in the setup of the read, the case that moved the
    bitlines most before din_q loaded on writes alone.
    """
    cycles = []
    for word in (1, 0):
        if word == 0:
            cycles.append(sequence.Cycle(ce=1, we=1, addr=FAR_ROW, din=word))
        cycles += [sequence.Cycle(ce=1, we=1, addr=OTHER_ROW, din=1 - word),
                   sequence.Cycle(ce=1, addr=FAR_ROW, din=word, expect=word, group=TIMED),
                   sequence.Cycle(ce=1, addr=FAR_ROW, din=word, expect=word, group=REPEAT)]
    result = sequence.Plan("trim", cycles, first_edge_ns=FIRST_EDGE_NS)
    result.stop_ns = result.edge(len(cycles) - 1) + LAST_READ_NS
    return result


def pin_waves(read_plan):
    pins = {"clk": (0, []), "ce": (0, []), "we": (0, []), "addr0": (0, []), "din0": (0, []),
            "rst_n": (0, [(5.0, 1)])}
    for index, cycle in enumerate(read_plan.cycles):
        edge = read_plan.edge(index)
        setup = edge - sequence.PERIOD_NS / 2
        pins["ce"][1].append((setup, cycle.ce))
        pins["we"][1].append((setup, cycle.we))
        pins["addr0"][1].append((setup, cycle.addr & 1))
        pins["din0"][1].append((setup, cycle.din & 1))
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
        if not line.strip()[:1].lower() == "c":
            continue
        nodes, value = ngspice_run.capacitor(line.strip())
        for node in set(nodes) & set(totals):
            totals[node] += value
    return {line: totals[node] for line, node in WIRED.items()}


def deck(read_plan, code, header, netlist, column, options=OPTIONS):
    """The read path at one code; netlist is signoff's column, column the copy that the deck includes."""
    text = Path(netlist).read_text()
    wordlines = " ".join(f"wl{row}" for row in range(16))
    lines = [f"trim: far-row read path at sense-enable code {code}",
             f'.include "{header}"', f'.include "{column}"', f".include {ngspice_run.KIT_CELLS}"]
    lines += ngspice_run.project_includes(text,
                                          ["sram_ctrl", "sram_rows", "sram_strobes", "sram_se_delay", "sram_dout",
                                           "sram_power_ctrl", "sram_header", "sram_decap", "sram_bitcell",
                                           "sram_precharge", "sram_write_driver", "sram_sense_amp"])
    lines += [f".options {options}", "",
              "* supplies through 1 ohm",
              "vsupply   vdd_source  0 {vdd}", "rsupply   vdd_source  vdd  1",
              "vsupply_l vddl_source 0 {vdd}", "rsupply_l vddl_source vddl 1",
              "vbench    vbench      0 {vdd}",
              "vwake_source wake_source 0 {vdd}",
              "", "* inputs through kit buffers",
              "xbuffer_wake wake wake_source vbench 0 sg13g2_buf_1",
              "vzero_source zero_source 0 0",
              "xbuffer_zero zero zero_source vbench 0 sg13g2_buf_1",
              f"vtrim1_source trim1_source 0 {'{vdd}' if code & 2 else 0}",
              "xbuffer_trim1 trim1 trim1_source vbench 0 sg13g2_buf_1",
              f"vtrim0_source trim0_source 0 {'{vdd}' if code & 1 else 0}",
              "xbuffer_trim0 trim0 trim0_source vbench 0 sg13g2_buf_1"]
    for pin, (start, changes) in pin_waves(read_plan).items():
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
              f"xctrl clk ce we zero zero zero addr0 {din} rst_core_n rst_data_n addr_q3 addr_q2 addr_q1 addr_q0",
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
    wiring = column_wiring(text)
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
    joiner = ngspice_run.cell_joiner(text)
    lines += [stimulus.cell_state(f"xcolumn.xcell{row}", row % 2 == 0, joiner) for row in range(16)]
    lines += [stimulus.cell_state(f"xload_cell{k}", k % 2 == 0) for k in range(1, LOAD_COLUMNS + 1)]
    saved = "v(clk) v(dout0) v(bl) v(blb) v(sae) v(wl0) v(wl1) " + " ".join(f"v({tap})" for tap in TAPS.values())
    lines += ["", f".save {saved}",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 20p {read_plan.stop_ns:g}n 0 1n uic", "rusage all",
              f"wrdata {run_name(code)}.dat {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_name(code):
    return f"trim_code{code}"


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def sense_time(table, read_plan, index, vdd):
    edge, stop = read_plan.edge(index) * NS, read_plan.edge(index + 1) * NS
    return macro_post.first_crossing(table, "sae", vdd / 2, True, edge, stop, "sae")


def split_at_mv(table, read_plan, index, time):
    """Split at the given time in mV, signed so that a right read is positive."""
    high, low = ("bl", "blb") if read_plan.cycles[index].expect else ("blb", "bl")
    return (macro_post.value_at(table, high, time) - macro_post.value_at(table, low, time)) * 1000


def read_split_mv(table, read_plan, index, vdd):
    """Split at sae 50% in mV, signed so that a right read is positive."""
    return split_at_mv(table, read_plan, index, sense_time(table, read_plan, index, vdd))


def tap_time(table, read_plan, index, code, vdd, stop):
    edge = read_plan.edge(index) * NS
    return macro_post.first_crossing(table, TAPS[code], vdd / 2, True, edge, stop, f"tap of code {code}")


def predicted_splits(table, code, read_plan, vdd, higher=None):
    """Least split of the four reads that each code below code would give, from the run of code.

    Until sae rises the bitlines do not depend on the code, which only picks
    the tap of the sense-enable chain that drives sae through the same pass
    gate and buffers. In its own run the picked tap also drives the
    multiplexer, which makes it later by the load's delay, and sae follows
    it by the multiplexer's delay. A lower code's tap drives no multiplexer
    in this run; its sae is taken the load's delay later than that tap, and
    the multiplexer's delay after that, and its split is the split at that
    time. The load's delay is the picked tap's lateness against the run of
    a higher code (higher) where there is one, else the lateness of the
    picked tap's stage pair against the pair before it in this run. The
    last tap has no stage after it and a faster edge, so a run of code 3
    predicts nothing (doc/solver.rst 2.8).
    """
    if code == CODES[-1] or (higher is None and code < 2):
        return {}
    reads = [index for index, cycle in enumerate(read_plan.cycles) if cycle.expect is not None]
    splits = {lower: [] for lower in CODES if lower < code}
    for index in reads:
        edge = read_plan.edge(index) * NS
        fire = sense_time(table, read_plan, index, vdd)
        own = tap_time(table, read_plan, index, code, vdd, fire)
        if higher is None:
            before, first = (tap_time(table, read_plan, index, other, vdd, own) for other in (code - 1, code - 2))
            load = (own - before) - (before - first)
        else:
            load = own - tap_time(higher, read_plan, index, code, vdd, sense_time(higher, read_plan, index, vdd))
        for lower in splits:
            at = tap_time(table, read_plan, index, lower, vdd, own) + load + (fire - own)
            if not edge < at < fire:
                raise macro_post.MeasureError(f"code {lower} would fire at {at / NS:.3f} ns, outside the read")
            splits[lower].append(split_at_mv(table, read_plan, index, at))
    return {lower: min(values) for lower, values in splits.items()}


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
    """Least split of the four reads, the least of each word, the slower access of the two timed reads, deepest dip."""
    reads = [index for index, cycle in enumerate(read_plan.cycles) if cycle.expect is not None]
    timed = [index for index in reads if read_plan.cycles[index].group == TIMED]
    words = sorted(read_plan.cycles[index].expect for index in reads)
    if len(reads) != 4 or len(timed) != 2 or words != [0, 0, 1, 1]:
        raise macro_post.MeasureError(f"the plan has {len(reads)} reads and {len(timed)} timed, not two of each word")
    for index in timed:
        edge = read_plan.edge(index - 1) * NS
        if not macro_post.crossings(table, "wl1", vdd / 2, True, edge, edge + sequence.PERIOD_NS * NS):
            raise macro_post.MeasureError(f"the write to row {OTHER_ROW} at {edge / NS:.1f} ns opened no wordline")
    splits = {index: read_split_mv(table, read_plan, index, vdd) for index in reads}
    least = {word: min(split for index, split in splits.items() if read_plan.cycles[index].expect == word)
             for word in (0, 1)}
    return {"split": min(least.values()), "split_one": least[1], "split_zero": least[0],
            "access": max(read_access_ns(table, read_plan, index, vdd) for index in timed),
            "dip": max(bitline_dip_mv(table, read_plan, index, vdd) for index in reads)}


def measure(code, read_plan, header, netlist, column, folder, vdd):
    """The figures of one code's run, and its waveforms."""
    name = run_name(code)
    ngspice_run.run(deck(read_plan, code, header, netlist, column), folder, name, minutes=15)
    table = macro_post.read_table(Path(folder) / f"{name}.dat")
    return code_figures(table, read_plan, vdd), table


class Skipper:
    """Which codes the search may leave unrun, from the splits that the runs so far predict."""

    def __init__(self, read_plan, vdd):
        self.read_plan, self.vdd = read_plan, vdd
        self.tables = {}
        self.predictions = {}   # run code: {lower code: predicted split in mV}
        self.errors = []        # split less predicted split, mV, of each run code that had a prediction
        self.skipped = {}       # code: predicted split in mV

    def nearest_above(self, code):
        """The lowest code above code that ran, or None."""
        return min((other for other in self.tables if other > code), default=None)

    def prediction(self, code):
        """The split that the lowest run code above code predicts for it, or None."""
        above = self.nearest_above(code)
        return None if above is None else self.predictions[above].get(code)

    def ran(self, code, split, table):
        predicted = self.prediction(code)
        if predicted is not None:
            self.errors.append(split - predicted)
        above = self.nearest_above(code)
        higher = None if above is None else self.tables[above]
        self.tables[code] = table
        self.predictions[code] = predicted_splits(table, code, self.read_plan, self.vdd, higher)

    def __call__(self, code):
        predicted = self.prediction(code)
        if predicted is None or any(error > PREDICTION_ERROR_MV for error in self.errors):
            return False
        if predicted + GUARD_MV >= SPLIT_MIN_MV:
            return False
        self.skipped[code] = predicted
        return True


def results(figures, pick, listed, skipper=None):
    """The printed figures of a search: each code that ran, the pick, and the table's code."""
    lines = []
    for code in sorted(figures):
        lines += [f"split_code{code}_mv = {figures[code]['split']:.4g}",
                  f"access_code{code}_ns = {figures[code]['access']:.4g}"]
    if skipper is not None:
        lines += [f"predicted_code{code}_mv = {value:.4g}" for code, value in sorted(skipper.skipped.items())]
        if skipper.errors:
            worst = max(skipper.errors, key=abs)
            lines.append(f"prediction_error_mv = {worst:.4g}")
    chosen = figures[pick]
    lines += [f"trim_code = {pick}",
              f"table_code = {listed}",
              f"code_short = {max(0, pick - listed)}",
              f"code_spare = {listed - pick}",
              f"split_mv = {chosen['split']:.4g}",
              f"access_ns = {chosen['access']:.4g}",
              f"bitline_dip_mv = {chosen['dip']:.4g}",
              f"read_asymmetry_mv = {chosen['split_one'] - chosen['split_zero']:.4g}",
              f"table_split_mv = {figures[listed]['split']:.4g}"]
    if CODES[-1] in figures:
        lines.append(f"split_top_mv = {figures[CODES[-1]]['split']:.4g}")
    return lines


def main():
    try:
        header, netlist, folder, vdd = ngspice_run.corner_environment()
        listed = trim_table.corner_code()
        column = ngspice_run.scaled_netlist(netlist, folder)
        read_plan = plan()
        figures = {}
        skipper = Skipper(read_plan, vdd)

        def split(code):
            figures[code], table = measure(code, read_plan, header, netlist, column, folder, vdd)
            skipper.ran(code, figures[code]["split"], table)
            return figures[code]["split"]

        pick = search.from_table(CODES, split, listed, SPLIT_MIN_MV, skip=skipper)
        if os.environ.get("SIGNOFF_PROCESS") == HEADROOM_PROCESS and CODES[-1] not in figures:
            split(CODES[-1])
    except (ngspice_run.BenchError, macro_post.MeasureError, trim_table.TableError, search.SearchError) as error:
        raise SystemExit(f"trim.py: error: {error}") from None
    print("\n".join(results(figures, pick, listed, skipper)))


if __name__ == "__main__":
    main()
