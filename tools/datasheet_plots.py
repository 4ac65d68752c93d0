#!/usr/bin/env python3
# =============================================================================
# datasheet_plots.py: the datasheet's curves from a sign-off run
# =============================================================================
"""python3 tools/datasheet_plots.py RUN OUT

RUN is the spec folder of a whole `signoff run signoff/sram16x16.toml`
(build/signoff/sram16x16/spec), OUT the folder of the PNG files. Each plot
reads the waveforms and logs that the benches left there.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import macro_post  # noqa: E402

NS = 1e-9
CORNERS = {"tt": 1.2, "ss_cold": 1.08, "sf_cold": 1.08, "fs_hot": 1.08, "ff_hot": 1.32}
FIGURE = {"figsize": (6.4, 3.6), "dpi": 110}


class PlotError(Exception):
    pass


def figures_of(log):
    """The name = value lines of a bench's log."""
    if not log.is_file():
        raise PlotError(f"no log {log}")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", log.read_text())}


def trace(axis, table, node, start, stop, label, offset=0.0):
    times = table["time"]
    inside = (times >= start * NS) & (times <= stop * NS)
    axis.plot(times[inside] / NS, macro_post.column(table, node)[inside] + offset, label=label, linewidth=1)


# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------
def read_waveform(run, out):
    """The timed read of 1 at the slow corner, 1.08 V and 85 C, at the table's code."""
    table = macro_post.read_table(run / "trim" / "ss_cold_temp_85" / "trim_code2.dat")
    figure, axis = plt.subplots(**FIGURE)
    for node, label in [("clk", "clk"), ("wl0", "wl0 (far row)"), ("bl", "bl"), ("blb", "blb"), ("sae", "sae"),
                        ("dout0", "dout0")]:
        trace(axis, table, node, 19.5, 24.0, label)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.set_title("Read of 1, far row, ss 1.08 V 85 C, code 2, extracted column")
    axis.legend(fontsize=7, ncol=3, loc="center right")
    figure.tight_layout()
    figure.savefig(out / "read_ss_85.png")


def trim_codes(run, out):
    """Split and access against the code at each corner, measured and predicted by the trim search."""
    figure, (left, right) = plt.subplots(1, 2, **FIGURE)
    for corner in CORNERS:
        found = figures_of(run / "trim" / corner / "command.log")
        measured = sorted((int(name[10]), value) for name, value in found.items() if re.fullmatch(r"split_code\d_mv", name))
        predicted = sorted((int(name[14]), value) for name, value in found.items()
                           if re.fullmatch(r"predicted_code\d_mv", name))
        access = sorted((int(name[11]), value) for name, value in found.items() if re.fullmatch(r"access_code\d_ns", name))
        if not measured or not access:
            raise PlotError(f"the trim log of {corner} holds no split or access of a code")
        line = left.plot(*zip(*measured), "o-", label=corner)[0]
        if predicted:
            left.plot(*zip(*(predicted + measured[:1])), "o--", markerfacecolor="none", color=line.get_color())
        right.plot(*zip(*access), "o-", color=line.get_color(), label=corner)
    left.axhline(100, color="grey", linewidth=0.8)
    for axis, label in ((left, "split at sae (mV)"), (right, "access (ns)")):
        axis.set_xlabel("trim code")
        axis.set_ylabel(label)
        axis.set_xticks(range(4))
    left.legend(fontsize=7)
    figure.suptitle("Far-row read path, extracted column; open: predicted, left unrun", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "trim_codes.png")


def butterfly(run, out):
    """Read butterflies of the schematic bitcell: the 100 mismatch samples at tt, and fs_hot at 85 C."""
    figure, axis = plt.subplots(figsize=(4.2, 4.2), dpi=110)
    samples = sorted((run / "bitcell_snm").glob("tt_sample_*"))
    if not samples:
        raise PlotError("no mismatch sample of bitcell_snm")
    for folder, style in [(sample, {"color": "0.7", "linewidth": 0.5}) for sample in samples] + \
                         [(run / "bitcell_snm" / "fs_hot_temp_85", {"color": "C3", "linewidth": 1.2})]:
        force_q = numpy.loadtxt(folder / "snm_force_q.txt", skiprows=1)
        force_qb = numpy.loadtxt(folder / "snm_force_qb.txt", skiprows=1)
        axis.plot(force_q[:, 0], force_q[:, 2], **style)
        axis.plot(force_qb[:, 1], force_qb[:, 0], **style)
    axis.set_xlabel("q (V)")
    axis.set_ylabel("qb (V)")
    axis.set_title("Read butterfly: 100 samples at tt (grey), fs 85 C (red)", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "butterfly.png")


def offsets(run, out):
    """Input offset of the sense amplifier over the mismatch samples, extracted column."""
    values = [figures_of(folder / "command.log")["offset_mv"] for folder in sorted((run / "sa_offset").glob("tt_sample_*"))]
    if len(values) < 10:
        raise PlotError(f"only {len(values)} offset samples")
    figure, axis = plt.subplots(**FIGURE)
    axis.hist(values, bins=15, color="C0")
    mean, sigma = numpy.mean(values), numpy.std(values, ddof=1)
    for edge in (mean - 3 * sigma, mean + 3 * sigma):
        axis.axvline(edge, color="C3", linewidth=0.8)
    axis.set_xlabel("offset (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"{len(values)} samples at tt: mean {mean:.1f} mV, 3 sigma {3 * sigma:.1f} mV", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "offset.png")


def wake(run, out):
    """The first wake of the wake bench at the slow corner, 1.08 V and 85 C."""
    table = macro_post.read_table(run / "macro_wake" / "ss_cold_temp_85" / "macro_wake.dat")
    rise = macro_post.crossings(table, "wake", 0.54, True, 100 * NS, table["time"][-1])
    if not rise:
        raise PlotError("the wake bench's waveform holds no wake")
    start = rise[0] / NS - 2
    figure, axis = plt.subplots(**FIGURE)
    for node, label, offset in [("wake", "wake", 6.0), ("clk", "clk", 4.5), ("xdut.vvp", "vvp", 3.0),
                                ("xdut.rst_core_n", "rst_core_n (ready)", 1.5), ("dout0", "dout0", 0.0)]:
        trace(axis, table, node, start, start + 22, label, offset)
    axis.set_yticks([])
    axis.set_xlabel("time (ns)")
    axis.set_title("Wake at ss 1.08 V 85 C: write at t_wake, then read", fontsize=9)
    axis.legend(fontsize=7, loc="center right")
    figure.tight_layout()
    figure.savefig(out / "wake.png")


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    run, out = Path(argv[1]), Path(argv[2])
    if not run.is_dir():
        raise SystemExit(f"datasheet_plots.py: no run folder {run}")
    out.mkdir(parents=True, exist_ok=True)
    try:
        for plot in (read_waveform, trim_codes, butterfly, offsets, wake):
            plot(run, out)
    except (PlotError, macro_post.MeasureError, OSError, ValueError) as error:
        raise SystemExit(f"datasheet_plots.py: error: {error}") from None


if __name__ == "__main__":
    main(sys.argv)
