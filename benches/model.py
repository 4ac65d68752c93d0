#!/usr/bin/env python3
# =============================================================================
# model.py: block runs, the model's table and its check
# =============================================================================
"""Run through signoff as a command bench at each corner.

Each block of the read path runs on its own, its input from a kit buffer and
its output loaded by the real next stage: the controller with the strobes,
the decoder with the wordline drivers, the sense-enable delay at every code,
and the column with its output stage. The power sequencer gives the release
and single devices give the power-down leakage of each part. The figures
fill the model's table (timing.svh), the model reads the far row in Icarus
at the trim table's code, and its access time is held against the far-row
read path of the same run on transistors.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro_post  # noqa: E402
import ngspice_run  # noqa: E402
import sequence  # noqa: E402
import stimulus  # noqa: E402
import trim  # noqa: E402
import trim_table  # noqa: E402

ROOT = ngspice_run.ROOT
NS = 1e-9
OPTIONS = "klu method=trap"
CODES = trim.CODES
LOAD_COLUMNS = trim.LOAD_COLUMNS
WORDLINES = " ".join(f"wl{row}" for row in range(16))

# Block runs start with the rails at 0 V, so the first edge comes once they
# are released, and the second edge is timed: the first one also sets the
# controller's access flop, which makes it late.
FIRST_EDGE_NS = 10.0
TIMED_EDGE_NS = 20.0
# The column deck's row enable falls here, once the rails are up
WORDLINE_NS = 12.0
WAKE_NS = 12.0

MODEL_FILES = ["model/sram16x16.sv", "rtl/sram_ctrl.sv"]
KIT_VERILOG = ["$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v",
               "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v"]
TESTBENCH = ROOT / "benches" / "model_tb.sv"


class ModelError(Exception):
    pass


# -----------------------------------------------------------------------------
# Deck parts
# -----------------------------------------------------------------------------
def preamble(title, header, column, netlist_text, trim_code=0):
    """Title, netlists, supplies through 1 ohm, static pins and the gated rails, as the macro has them."""
    lines = [f"model: {title}", f'.include "{header}"', f'.include "{column}"', f".include {ngspice_run.KIT_CELLS}"]
    lines += ngspice_run.project_includes(netlist_text,
                                          ["sram_ctrl", "sram_rows", "sram_strobes", "sram_se_delay", "sram_dout",
                                           "sram_power_ctrl", "sram_header", "sram_decap", "sram_bitcell",
                                           "sram_dummy_cell", "sram_precharge", "sram_write_driver",
                                           "sram_sense_amp"])
    lines += [f".options {OPTIONS}", "",
              "* supplies through 1 ohm",
              "vsupply   vdd_source  0 {vdd}", "rsupply   vdd_source  vdd  1",
              "vsupply_l vddl_source 0 {vdd}", "rsupply_l vddl_source vddl 1",
              "vbench    vbench      0 {vdd}", "",
              "* static pins through kit buffers",
              "vwake_source wake_source 0 {vdd}",
              "xbuffer_wake wake wake_source vbench 0 sg13g2_buf_1",
              "vzero_source zero_source 0 0",
              "xbuffer_zero zero zero_source vbench 0 sg13g2_buf_1",
              "vone_source one_source 0 {vdd}",
              "xbuffer_one one one_source vbench 0 sg13g2_buf_1",
              f"vtrim1_source trim1_source 0 {'{vdd}' if trim_code & 2 else 0}",
              "xbuffer_trim1 trim1 trim1_source vbench 0 sg13g2_buf_1",
              f"vtrim0_source trim0_source 0 {'{vdd}' if trim_code & 1 else 0}",
              "xbuffer_trim0 trim0 trim0_source vbench 0 sg13g2_buf_1",
              "vrst_n_source rst_n_source 0 pwl(0 0 4.975n 0 5.025n {vdd})",
              "xbuffer_rst_n rst_n rst_n_source vbench 0 sg13g2_buf_1", ""]
    units = trim.rail_units(ngspice_run.TOP.read_text())
    lines += ["* power control and rails",
              "xpower wake rst_n vvp vvc hdr_n dis clamp_on hold rst_core_n rst_data_n vdd 0 sram_power_ctrl"]
    lines += [f"xheader_p{k} vdd vvp hdr_n sram_header" for k in range(units["xheader_p"])]
    lines += [f"xheader_c{k} vddl vvc hdr_n sram_header" for k in range(units["xheader_c"])]
    lines += [f"xdecap_p{k} vvp 0 sram_decap" for k in range(units["xdecap_p"])]
    lines += [f"xdecap_c{k} vvc 0 sram_decap" for k in range(units["xdecap_c"])]
    return lines + [""]


def driven(pin, changes, start=0, cell="sg13g2_buf_4"):
    """A PWL of logic levels into a kit buffer whose output is the node pin."""
    return [f"v{pin}_source {pin}_source 0 {stimulus.pwl(changes, start)}",
            f"xbuffer_{pin} {pin} {pin}_source vbench 0 {cell}"]


def wire_loads(netlist_text, prefix, lines_of, count=LOAD_COLUMNS):
    """Copies of the measured column's wiring on the load columns' lines, as the trim deck has them."""
    wiring = trim.column_wiring(netlist_text)
    loads = []
    for k in range(1, count + 1):
        loads += [f"xwire_{prefix}{k}_{line} {node.format(k=k)} 0 cparasitic c={wiring[line]:.6g}"
                  for line, node in lines_of if wiring[line] > 0]
    return loads


def ending(saved, stop_ns, name, initial=()):
    return [*initial, "", f".save {saved}", ".control", "set wr_singlescale", "set wr_vecnames",
            f"tran 10p {stop_ns:g}n 0 0.5n uic", f"wrdata {name}.dat {saved}", ".endc", ".end"]


def read_edges():
    """A read of row 0 at both edges: ce high from the start, we and the address low."""
    edges = [FIRST_EDGE_NS, TIMED_EDGE_NS]
    clock = [change for edge in edges for change in ((edge, 1), (edge + sequence.PERIOD_NS / 2, 0))]
    return driven("clk", clock) + driven("ce", [(FIRST_EDGE_NS - 5.0, 1)], cell="sg13g2_buf_1")


# -----------------------------------------------------------------------------
# Block decks
# -----------------------------------------------------------------------------
def controller_deck(header, column, text):
    """Clock to row enable and to the sense-enable launch: controller and strobes, loaded by the decoder and the delay."""
    din = " ".join(["zero"] * 16)
    din_q = " ".join(f"din_q{bit}" for bit in range(15, -1, -1))
    lines = preamble("clock to row enable, controller and strobes", header, column, text)
    lines += read_edges()
    lines += ["", "* controller and strobes, sae held low",
              f"xctrl clk ce zero zero zero zero zero {din} rst_core_n rst_data_n addr_q3 addr_q2 addr_q1 addr_q0",
              f"+ {din_q} row_go wr_go rd_go vvc 0 sram_ctrl",
              "xstrobes row_go wr_go rd_go zero pre_n row_en_n we_p se_go vvp 0 sram_strobes",
              "", "* next stages",
              "xwire_pre pre_n    0 cparasitic c=10f",
              "xwire_we  we_p     0 cparasitic c=10f",
              "xwire_row row_en_n 0 cparasitic c=8f",
              f"xrows addr_q3 addr_q2 addr_q1 addr_q0 row_en_n clamp_on {WORDLINES} vvp 0 sram_rows",
              "xsense_delay se_go trim1 trim0 sae vvp 0 sram_se_delay",
              "xwire_sae sae 0 cparasitic c=10f"]
    return "\n".join(lines + ending("v(clk) v(row_en_n) v(se_go)", TIMED_EDGE_NS + 3, "controller")) + "\n"


def sense_delay_deck(header, column, text):
    """Launch to sae at every code: one delay line a code, each loaded by 16 sense amplifiers and the sae wiring."""
    lines = preamble("sense-enable launch to sae at every code", header, column, text)
    lines += driven("se_go", [(TIMED_EDGE_NS, 1), (TIMED_EDGE_NS + 2.0, 0)])
    for code in CODES:
        trim1, trim0 = ("one" if code & 2 else "zero"), ("one" if code & 1 else "zero")
        lines += ["", f"* code {code}",
                  f"xsense_delay{code} se_go {trim1} {trim0} sae{code} vvp 0 sram_se_delay",
                  f"xwire_sae{code} sae{code} 0 cparasitic c=10f",
                  f"xcolumn{code} {' '.join(['zero'] * 16)} zero zero zero sae{code} rst_core_n dq{code} "
                  f"bl{code} blb{code} vdd vvp 0 sram_column"]
        lines += [f"xload_sense{code}_{k} vvp vvp sae{code} lq{code}_{k} lqb{code}_{k} vvp 0 sram_sense_amp"
                  for k in range(1, LOAD_COLUMNS + 1)]
        lines += [line.replace(" sae ", f" sae{code} ") for line in wire_loads(text, f"s{code}_", [("sae", "sae")])]
    saved = "v(se_go) " + " ".join(f"v(sae{code})" for code in CODES)
    return "\n".join(lines + ending(saved, TIMED_EDGE_NS + 2, "sense_delay")) + "\n"


def column_deck(header, column, text, code):
    """The far row read as 1 and as 0 in two columns, from the strobes as the controller drives them.

    The strobes make the row enable, the launch and pre_n; the decoder with
    its drivers opens the far wordline, loaded by the two columns and the
    cells of 14 more bits, and the sense-enable delay at the code drives
    sae, loaded by their sense amplifiers, each line with the measured
    column's wiring.
    """
    joiner = ngspice_run.cell_joiner(text)
    lines = preamble(f"column read at code {code}, sense and output", header, column, text, trim_code=code)
    start = WORDLINE_NS
    lines += driven("row_go", [(start, 1), (start + sequence.PERIOD_NS / 2, 0)], cell="sg13g2_buf_1")
    lines += driven("rd_go", [(start, 1), (start + sequence.PERIOD_NS / 2, 0)], cell="sg13g2_buf_1")
    lines += ["", "* strobes, decoder and drivers with row 0 addressed, and the sense-enable delay",
              "xstrobes row_go zero rd_go sae pre_n row_en_n we_p se_go vvp 0 sram_strobes",
              f"xrows zero zero zero zero row_en_n clamp_on {WORDLINES} vvp 0 sram_rows",
              "xsense_delay se_go trim1 trim0 sae vvp 0 sram_se_delay",
              "xwire_pre pre_n    0 cparasitic c=10f",
              "xwire_we  we_p     0 cparasitic c=10f",
              "xwire_sae sae      0 cparasitic c=10f",
              "xwire_row row_en_n 0 cparasitic c=8f"]
    initial = []
    for word in (1, 0):
        lines += ["", f"* column reading {word}",
                  f"xcolumn{word} {WORDLINES} pre_n we_p zero sae rst_core_n dq{word} bl{word} blb{word} vdd vvp 0 "
                  "sram_column",
                  f"xdout{word} dq{word} hold dout{word} vvp 0 sram_dout",
                  f"cload_dout{word} dout{word} 0 10f"]
        initial.append(stimulus.cell_state(f"xcolumn{word}.xcell0", word == 1, joiner))
        initial += [stimulus.cell_state(f"xcolumn{word}.xcell{row}", row % 2 == 0, joiner) for row in range(1, 16)]
    lines += ["", "* loads of the other 14 bits"]
    for k in range(1, LOAD_COLUMNS):
        lines += [f"xload_cell{k} lbl{k} lblb{k} wl0 vdd 0 sram_bitcell",
                  f"xload_pre{k} lbl{k} lblb{k} pre_n vvp sram_precharge",
                  f"xload_write{k} lbl{k} lblb{k} zero we_p vvp 0 sram_write_driver",
                  f"xload_sense{k} lbl{k} lblb{k} sae lq{k} lqb{k} vvp 0 sram_sense_amp"]
        initial.append(stimulus.cell_state(f"xload_cell{k}", k % 2 == 0))
    lines += wire_loads(text, "c", [("bl", "lbl{k}"), ("blb", "lblb{k}"), ("wl", "wl0"), ("pre_n", "pre_n"),
                                    ("we_p", "we_p"), ("sae", "sae")], count=LOAD_COLUMNS - 1)
    saved = "v(row_en_n) v(wl0) v(sae) v(bl1) v(blb1) v(bl0) v(blb0) v(dout1) v(dout0)"
    return "\n".join(lines + ending(saved, start + 3.0, "column", initial)) + "\n"


def release_deck(header, column, text):
    """Wake to release: the power sequencer with the headers and decoupling of both rails."""
    lines = preamble("wake to release, power sequencer", header, column, text)
    lines = [line for line in lines if not line.startswith(("vwake_source", "xbuffer_wake"))]
    lines += driven("wake", [(WAKE_NS, 1)], cell="sg13g2_buf_1")
    saved = "v(wake) v(rst_core_n) v(rst_data_n) v(hold) v(clamp_on)"
    return "\n".join(lines + ending(saved, WAKE_NS + 12, "release")) + "\n"


LEAKAGE_SOURCES = ["vcell", "vdummy", "vheader_p", "valways"]
LEAKAGE_STOP_NS = 60


def leakage_deck(header, column, text):
    """Power-down currents of one bitcell, one dummy cell, one header and the always-on part, each on its own source.

    A short transient from a stored 1 settles them; a DC solution of the
    lone cell can land on its metastable point.
    """
    lines = ["model: power-down leakage of each part", f'.include "{header}"', f'.include "{column}"',
             f".include {ngspice_run.KIT_CELLS}"]
    lines += ngspice_run.project_includes(text, ["sram_bitcell", "sram_dummy_cell", "sram_header", "sram_power_ctrl"])
    lines += [".options klu", "",
              "vcell vcell 0 {vdd}", "vdummy vdummy 0 {vdd}", "vheader_p vheader_p 0 {vdd}",
              "valways valways 0 {vdd}", "vzero zero 0 0", "vbl bl_low 0 0", "vgate one_p 0 {vdd}",
              "vrail rail_p 0 0", "",
              "* one cell holding 1, its bitlines on the discharged rail",
              "xcell bl_low bl_low zero vcell 0 sram_bitcell",
              stimulus.cell_state("xcell", True),
              "xdummy vdummy 0 sram_dummy_cell",
              "* one header unit, off, with its rail at 0 V",
              "xheader vheader_p rail_p one_p sram_header",
              "* the power sequencer in power-down, its rails discharged",
              "xpower zero one_p vvp vvc hdr_n dis clamp_on hold rst_core_n rst_data_n valways 0 sram_power_ctrl",
              "rvvp vvp 0 1g", "rvvc vvc 0 1g",
              ".control", f"tran 0.1n {LEAKAGE_STOP_NS}n 0 1n uic"]
    lines += [f"meas tran leak_{source} avg i({source}) from={LEAKAGE_STOP_NS - 10}n to={LEAKAGE_STOP_NS}n"
              for source in LEAKAGE_SOURCES]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------
def delay(table, start, start_rising, stop, stop_rising, after, vdd, stop_level=0.5):
    """From start at 50% to stop at stop_level of vdd, both after the given time, in ns."""
    begin = macro_post.first_crossing(table, start, vdd / 2, start_rising, after, table["time"][-1], start)
    level = stop_level * vdd if stop_rising else (1 - stop_level) * vdd
    end = macro_post.first_crossing(table, stop, level, stop_rising, begin, table["time"][-1], stop)
    return (end - begin) / NS


def controller_figures(table, vdd):
    after = (TIMED_EDGE_NS - 1.0) * NS
    return {"clk_row": delay(table, "clk", True, "row_en_n", False, after, vdd),
            "clk_launch": delay(table, "clk", True, "se_go", True, after, vdd)}


def sense_delay_figures(table, vdd):
    after = (TIMED_EDGE_NS - 1.0) * NS
    return {f"launch_sae{code}": delay(table, "se_go", True, f"sae{code}", True, after, vdd) for code in CODES}


def column_figures(table, vdd):
    """Split at sae, the wordline-to-sae time, and sae to dout at 90%.

    The split is the lesser of the two words'. Its rate over the time from
    the wordline's 50% to sae's holds at the code that the column ran: the
    wordline is still rising while the split grows, so the split is not
    proportional to that time across the codes.
    """
    end = table["time"][-1]
    after = (WORDLINE_NS - 1.0) * NS
    enable = macro_post.first_crossing(table, "row_en_n", vdd / 2, False, after, end, "row_en_n")
    wordline = macro_post.first_crossing(table, "wl0", vdd / 2, True, enable, end, "wl0")
    sense = macro_post.first_crossing(table, "sae", vdd / 2, True, wordline, end, "sae")
    splits = []
    for word in (1, 0):
        high, low = (f"bl{word}", f"blb{word}") if word else (f"blb{word}", f"bl{word}")
        splits.append((macro_post.value_at(table, high, sense) - macro_post.value_at(table, low, sense)) * 1000)
    if min(splits) <= 0:
        raise macro_post.MeasureError(f"a column read the wrong way: splits {splits} mV")
    # dout0 starts low and stays low on a right read of 0, so only the 1 is timed
    settled = macro_post.first_crossing(table, "dout1", 0.9 * vdd, True, sense, end, "dout1")
    development = (sense - wordline) / NS
    return {"row_wl": (wordline - enable) / NS, "split_mv": min(splits), "development": development,
            "sense_out": (settled - sense) / NS, "split_rate": min(splits) / development}


def release_figure(table, vdd):
    wake = macro_post.first_crossing(table, "wake", vdd / 2, True, (WAKE_NS - 1) * NS, (WAKE_NS + 1) * NS, "wake")
    signals = [("rst_core_n", True), ("rst_data_n", True), ("hold", False), ("clamp_on", False)]
    release = max(macro_post.first_crossing(table, node, vdd / 2, rising, wake, table["time"][-1], "release")
                  for node, rising in signals)
    return (release - wake) / NS


PRINTED = re.compile(r"^\s*leak_(\w+)\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)(?:\s+from=.*)?$", re.I | re.M)


def leakage_figures(log_text):
    """Currents in nA drawn from each source of the leakage deck; ngspice prints a drawn current as negative."""
    found = {name.lower(): -float(value) * 1e9 for name, value in PRINTED.findall(log_text)}
    if missing := [name for name in LEAKAGE_SOURCES if name not in found]:
        raise macro_post.MeasureError(f"the leakage run printed no current of {', '.join(missing)}")
    if any(found[name] < 0 for name in LEAKAGE_SOURCES):
        raise macro_post.MeasureError(f"a power-down current flows back into its supply: {found}")
    return {name: found[name] for name in LEAKAGE_SOURCES}


# -----------------------------------------------------------------------------
# Model table and run
# -----------------------------------------------------------------------------
def table_values(blocks, units):
    """The model's parameters from the block figures; units counts the header units of each rail."""
    launch = blocks["clk_launch"] - blocks["clk_row"]
    values = {"T_CLK_ROW_NS": blocks["clk_row"], "T_ROW_WL_NS": blocks["row_wl"],
              "T_SENSE_OUT_NS": blocks["sense_out"], "SPLIT_MV_PER_NS": blocks["split_rate"],
              "T_RELEASE_NS": blocks["release"],
              "I_CELL_NA": blocks["vcell"], "I_DUMMY_NA": blocks["vdummy"],
              "I_HEADER_P_NA": blocks["vheader_p"] * units["xheader_p"],
              "I_HEADER_C_NA": blocks["vheader_p"] * units["xheader_c"],
              "I_ALWAYS_ON_NA": blocks["valways"]}
    for code in CODES:
        values[f"T_SE{code}_NS"] = launch + blocks[f"launch_sae{code}"]
    return values


def timing_include(values, corner):
    """The parameter overrides that a bench puts in the model's instance ahead of .CORNER, one line each."""
    lines = [f"// written by benches/model.py from the block runs at {corner}"]
    lines += [f".{name:<16}({values[name]:.6g})," for name in sorted(values)]
    return "\n".join(lines) + "\n"


MODEL_LINE = re.compile(r"^\s*model\.(\w+)\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)\s*$", re.M)


def model_figures(output):
    """The figures that the model's testbench prints as model.NAME = value."""
    found = {name: float(value) for name, value in MODEL_LINE.findall(output)}
    wanted = ["access_ns", "split_mv", "wake_ns", "leakage_na", "failures"]
    if missing := [name for name in wanted if name not in found]:
        raise ModelError(f"the model's testbench printed no {', '.join(missing)}")
    if found["failures"] != 0:
        raise ModelError(f"the model read {found['failures']:g} wrong words")
    return found


def run_model(values, code, corner, folder):
    folder = Path(folder)
    (folder / "timing.svh").write_text(timing_include(values, corner))
    binary = folder / "model_tb.vvp"
    sources = [str(ROOT / name) for name in MODEL_FILES] + [os.path.expandvars(name) for name in KIT_VERILOG]
    try:
        built = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-I", str(folder), f"-DTRIM_CODE={code}",
                                f'-DCORNER="{corner}"',
                                "-s", "model_tb", str(TESTBENCH), *sources], capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("iverilog is not installed") from None
    if built.returncode != 0:
        raise ModelError(f"iverilog failed: {built.stderr.strip().splitlines()[-1] if built.stderr else built.returncode}")
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / "model_tb.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise ModelError(f"the model's testbench ended with exit {ran.returncode}")
    return model_figures(ran.stdout)


def error_pct(model, transistors):
    if transistors <= 0:
        raise ModelError(f"the transistors' access time {transistors} ns is not positive")
    return 100.0 * (model - transistors) / transistors


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def read_path_plan():
    """The far row read as 1, written with 0 and read again, after an idle edge that sets the access flop."""
    cycles = [sequence.Cycle(),
              sequence.Cycle(ce=1, addr=trim.FAR_ROW, expect=1, group=trim.TIMED),
              sequence.Cycle(ce=1, we=1, addr=trim.FAR_ROW, din=0),
              sequence.Cycle(ce=1, addr=trim.FAR_ROW, expect=0, group=trim.TIMED)]
    result = sequence.Plan("model", cycles, first_edge_ns=trim.FIRST_EDGE_NS)
    result.stop_ns = result.edge(len(cycles) - 1) + sequence.PERIOD_NS / 2
    return result


def simulate(name, text, folder):
    ngspice_run.run(text, folder, name, minutes=15)
    return macro_post.read_table(Path(folder) / f"{name}.dat")


def main():
    try:
        header, netlist, folder, vdd = ngspice_run.corner_environment()
        code = trim_table.corner_code()
        column = ngspice_run.scaled_netlist(netlist, folder)
        text = Path(netlist).read_text()
        units = trim.rail_units(ngspice_run.TOP.read_text())

        blocks = controller_figures(simulate("controller", controller_deck(header, column, text), folder), vdd)
        blocks |= sense_delay_figures(simulate("sense_delay", sense_delay_deck(header, column, text), folder), vdd)
        blocks |= column_figures(simulate("column", column_deck(header, column, text, code), folder), vdd)
        blocks["release"] = release_figure(simulate("release", release_deck(header, column, text), folder), vdd)
        log = ngspice_run.run(leakage_deck(header, column, text), folder, "leakage", minutes=15)
        blocks |= leakage_figures(log.read_text())

        values = table_values(blocks, units)
        model = run_model(values, code, os.environ.get("SIGNOFF_CORNER", "unnamed"), folder)

        read_plan = read_path_plan()
        # access needs no tighter tolerance than the header's (doc/solver.rst 2.2)
        ngspice_run.run(trim.deck(read_plan, code, header, netlist, column, OPTIONS), folder, trim.run_name(code),
                        minutes=15)
        path = macro_post.read_table(Path(folder) / f"{trim.run_name(code)}.dat")
        timed = [index for index, cycle in enumerate(read_plan.cycles) if cycle.group == trim.TIMED]
        transistors = max(trim.read_access_ns(path, read_plan, index, vdd) for index in timed)
    except (ngspice_run.BenchError, macro_post.MeasureError, trim_table.TableError, ModelError) as error:
        raise SystemExit(f"model.py: error: {error}") from None
    print(f"trim_code = {code}")
    for name, value in sorted(values.items()):
        print(f"{name.lower()} = {value:.5g}")
    print(f"access_ns = {model['access_ns']:.5g}")
    print(f"read_path_access_ns = {transistors:.5g}")
    print(f"access_error_pct = {error_pct(model['access_ns'], transistors):.4g}")
    print(f"split_mv = {model['split_mv']:.5g}")
    print(f"column_split_mv = {blocks['split_mv']:.5g}")
    print(f"wake_ns = {model['wake_ns']:.5g}")
    print(f"leakage_na = {model['leakage_na']:.5g}")


if __name__ == "__main__":
    main()
