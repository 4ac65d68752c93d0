#!/usr/bin/env python3
# =============================================================================
# sa_offset.py: signed sense-amplifier offset on the column
# =============================================================================
"""Run through signoff as a command bench with cell = sram_column.

Each decision is one short transient of the column: precharge, then the
bitlines are held by the bench at a common level 50 mV below vdd with a
difference dv (bl less blb), sae fires, and dq tells which side won 3 ns
later, the time that a read leaves the sense amplifier before its reset. The
offset is the dv at which the decision changes, found by bisection to 0.5 mV.
"""

import itertools
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice_run  # noqa: E402
import search  # noqa: E402

RANGE_MV = 150.0
COMMON_BELOW_VDD = 0.05


def deck(header, netlist, dv_mv):
    wordlines = " ".join(["0"] * 16)
    return "\n".join([
        "sa_offset: one decision of the column sense amplifier",
        f'.include "{header}"', f'.include "{netlist}"', f".include {ngspice_run.KIT_CELLS}",
        f".param dv={dv_mv / 1000:.6g}",
        "",
        "vsupply vdd_source 0 {vdd}", "rsupply vdd_source vdd 1",
        "vperiphery vvp_source 0 {vdd}", "rperiphery vvp_source vvp 1",
        "vbench vbench 0 {vdd}",
        "",
        "* bitlines held through 1 kohm once precharge is off",
        "vbl  bl_source  0 {vdd - %g + dv / 2}" % COMMON_BELOW_VDD,
        "vblb blb_source 0 {vdd - %g - dv / 2}" % COMMON_BELOW_VDD,
        "rbl  bl_source  bl  1k",
        "rblb blb_source blb 1k",
        "",
        "* controls through kit buffers",
        "vpre_source pre_source 0 pwl(0 0 1.975n 0 2.025n {vdd})",
        "xbuffer_pre pre_n pre_source vbench 0 sg13g2_buf_4",
        "vrst_source rst_source 0 pwl(0 0 0.975n 0 1.025n {vdd})",
        "xbuffer_rst rst_n rst_source vbench 0 sg13g2_buf_1",
        "vsae_source sae_source 0 pwl(0 0 2.975n 0 3.025n {vdd})",
        "xbuffer_sae sae sae_source vbench 0 sg13g2_buf_4",
        "vidle_source idle_source 0 0",
        "xbuffer_idle idle idle_source vbench 0 sg13g2_buf_1",
        "",
        f"xcolumn {wordlines} pre_n idle idle sae rst_n dq bl blb vdd vvp 0 sram_column",
        "",
        ".control",
        "tran 5p 6.1n 0 50p",
        "meas tran dq_level find v(dq) at=6n",
        "let input = (v(bl) - v(blb)) * 1000",
        "meas tran input_mv find input at=2.98n",
        ".endc",
        ".end",
    ]) + "\n"


def parse_decision(text, vdd, dv_mv):
    """True where dq rose, so bl won; the log must show the bitlines at the asked difference."""
    level = re.search(r"(?m)^\s*dq_level\s*=\s*(\S+)", text)
    applied = re.search(r"(?m)^\s*input_mv\s*=\s*(\S+)", text)
    if not level or not applied:
        raise ngspice_run.BenchError("the decision log has no dq_level or input_mv")
    try:
        value, held = float(level[1]), float(applied[1])
    except ValueError:
        raise ngspice_run.BenchError(f"unreadable figures {level[1]!r}, {applied[1]!r}") from None
    if abs(held - dv_mv) > max(1.0, 0.05 * abs(dv_mv)):
        raise ngspice_run.BenchError(f"the bitlines held {held:.2f} mV, not {dv_mv:.2f} mV")
    if 0.2 * vdd < value < 0.8 * vdd:
        raise ngspice_run.BenchError(f"dq is {value:.3f} V at dv = {dv_mv:.2f} mV, neither level")
    return value > vdd / 2


def decision(header, netlist, folder, vdd, dv_mv, runs=itertools.count(1)):
    log = ngspice_run.run(deck(header, netlist, dv_mv), folder, f"decision{next(runs)}", minutes=5)
    return parse_decision(log.read_text(), vdd, dv_mv)


def main():
    try:
        header = ngspice_run.environment_path("SIGNOFF_HEADER")
        netlist = ngspice_run.environment_path("SIGNOFF_NETLIST")
        folder = ngspice_run.environment_path("SIGNOFF_DIR")
        vdd = float(os.environ["SIGNOFF_VDD"])
        offset = search.threshold(lambda dv: decision(header, netlist, folder, vdd, dv), -RANGE_MV, RANGE_MV)
    except (ngspice_run.BenchError, search.SearchError, KeyError, ValueError) as error:
        raise SystemExit(f"sa_offset.py: error: {error}") from None
    print(f"offset_mv = {offset:.4g}")


if __name__ == "__main__":
    main()
