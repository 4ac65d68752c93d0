#!/usr/bin/env python3
# =============================================================================
# macro_run.py: whole-macro bench at the corner's trim code
# =============================================================================
"""python3 benches/macro_run.py BENCH

Run through signoff as a command bench with cell = sram_column, so the column
is the one that signoff gives (drawn and extracted once it has a layout). The
deck is written from the bench's cycle plan with the trim pins at the code
that the trim table gives for the corner, and the figures are printed from its
waveforms.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro_post  # noqa: E402
import ngspice_run  # noqa: E402
import sequence  # noqa: E402
import stimulus  # noqa: E402
import trim_table  # noqa: E402


# Solver settings of each bench (doc/solver.rst records the comparison)
# macro_rw and macro_wake run gear, the header's method: the trapezoidal rule
# stopped with 'timestep too small' on vdd at a power-down entry, macro_rw's
# at fs_hot and macro_wake's at fs_hot, -40 C (doc/solver.rst 2.6, 2.7).
OPTIONS = {"macro_rw": "klu", "macro_power": "klu method=trap", "macro_leakage": "klu",
           "macro_wake": "klu"}
MINUTES = {"macro_rw": 115, "macro_power": 55, "macro_leakage": 55, "macro_wake": 55}


def includes(header, netlist, folder):
    """The deck's files, the project's netlists copied without their idle transistors (doc/solver.rst 2.10)."""
    text = Path(netlist).read_text()
    found = [line.split('"')[1] for line in ngspice_run.project_includes(text, ["sram16x16"], extra=[ngspice_run.TOP])]
    netlists = [ngspice_run.idle_free_copy(path, folder) for path in [netlist, *found]]
    return [str(header), str(netlists[0]), os.path.expandvars(ngspice_run.KIT_CELLS)] + [str(path) for path in netlists[1:]]


def main(argv):
    if len(argv) != 2 or argv[1] not in sequence.PLANS:
        raise SystemExit(f"usage: macro_run.py {{{'|'.join(sequence.PLANS)}}}")
    bench = argv[1]
    try:
        header, netlist, folder, vdd = ngspice_run.corner_environment()
        code = trim_table.corner_code()
        plan = sequence.PLANS[bench]()
        joiner = ngspice_run.cell_joiner(Path(netlist).read_text())
        column = ngspice_run.scaled_netlist(netlist, folder)
        deck = stimulus.deck(plan, code, includes(header, column, folder), OPTIONS[bench], joiner)
        ngspice_run.run(deck, folder, bench, minutes=MINUTES[bench])
        results = macro_post.figures(bench, macro_post.read_table(Path(folder) / f"{bench}.dat"), vdd)
    except (ngspice_run.BenchError, macro_post.MeasureError, trim_table.TableError, ValueError) as error:
        raise SystemExit(f"macro_run.py: error: {error}") from None
    print(f"trim_code = {code}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
