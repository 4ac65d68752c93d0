#!/usr/bin/env python3
# =============================================================================
# solver_profile.py: ngspice effort of each bench run from its logs
# =============================================================================
"""python3 tools/solver_profile.py SPEC_FOLDER [BENCH ...]

Reads the 'rusage all' statistics that the macro and trim decks print at the
end of their logs, under SPEC_FOLDER/BENCH/POINT/, and prints one line a deck
and the sum of each bench.
"""

import argparse
import re
import sys
from pathlib import Path

FIELDS = {
    "iterations": "Transient iterations",
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "analysis_s": "Transient analysis time",
    "load_s": "Transient load time",
}


class ProfileError(Exception):
    pass


def statistics(text, source):
    """The FIELDS of one ngspice log, as numbers."""
    found = {}
    for key, label in FIELDS.items():
        values = re.findall(rf"^{re.escape(label)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise ProfileError(f"{source}: {len(values)} lines of '{label}'")
        try:
            found[key] = float(values[0])
        except ValueError:
            raise ProfileError(f"{source}: '{label}' is not a number: {values[0]!r}") from None
    if found["accepted"] <= 0 or found["analysis_s"] <= 0:
        raise ProfileError(f"{source}: no timepoint or no analysis time")
    if found["load_s"] > found["analysis_s"]:
        raise ProfileError(f"{source}: the load time exceeds the analysis time")
    return found


def profiles(folder, benches):
    """[(bench, point, deck, statistics)] of every deck log that printed its statistics."""
    rows = []
    for bench in benches:
        logs = [(path, path.read_text(errors="replace")) for path in sorted((folder / bench).glob("*/*.log"))]
        decks = [(path, text) for path, text in logs if FIELDS["iterations"] in text]
        if not decks:
            raise ProfileError(f"no deck of {bench} under {folder} printed its statistics")
        rows += [(bench, path.parent.name, path.stem, statistics(text, path)) for path, text in decks]
    return rows


def table(rows):
    lines = [f"{'bench':<14}{'point':<28}{'deck':<14}{'CPU s':>9}{'accepted':>10}{'rejected':>10}"
             f"{'iter/pt':>9}{'load %':>8}"]

    def line(bench, point, deck, s):
        points = s["accepted"] + s["rejected"]
        return (f"{bench:<14}{point:<28}{deck:<14}{s['analysis_s']:>9.0f}{s['accepted']:>10.0f}"
                f"{s['rejected']:>10.0f}{s['iterations'] / points:>9.2f}{100 * s['load_s'] / s['analysis_s']:>8.1f}")

    for bench, point, deck, stats in rows:
        lines.append(line(bench, point, deck, stats))
    for bench in dict.fromkeys(row[0] for row in rows):
        total = {key: sum(row[3][key] for row in rows if row[0] == bench) for key in FIELDS}
        lines.append(line(bench, "all", "", total))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="ngspice effort of each bench run")
    parser.add_argument("folder", type=Path, help="the spec folder of a signoff run")
    parser.add_argument("benches", nargs="*", default=["macro_rw", "macro_wake", "macro_power", "macro_leakage", "trim"])
    args = parser.parse_args(argv)
    try:
        print(table(profiles(args.folder, args.benches)))
    except (OSError, ProfileError) as error:
        print(f"solver_profile: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
