#!/usr/bin/env python3
# =============================================================================
# device_count.py: transistors of a SPICE hierarchy
# =============================================================================
"""Count the transistors under one subcircuit.

A transistor is an M card or an X card of a kit MOS subcircuit. Wire loads
(cparasitic) are counted apart. Every other X card must name a subcircuit
that one of the files defines.
"""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

TRANSISTORS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
WIRES = {"cparasitic"}


class CountError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(texts):
    """Subcircuit name to the list of its instance cards."""
    subcircuits, body = {}, None
    for text in texts:
        for line in logical_lines(text):
            word = line.split()[0].lower()
            if word == ".subckt":
                body = subcircuits.setdefault(line.split()[1].lower(), [])
            elif word == ".ends":
                body = None
            elif body is not None and word[0] in "mx":
                body.append(line)
    return subcircuits


def instance_model(card):
    fields = [field for field in card.split() if "=" not in field]
    if len(fields) < 2:
        raise CountError(f"an instance with no model: {card!r}")
    return fields[-1].lower()


def count(subcircuits, top):
    totals, done = {}, {}

    def visit(name, path):
        if name in done:
            return done[name]
        if name in path:
            raise CountError(f"{name} instantiates itself")
        if name not in subcircuits:
            raise CountError(f"no file defines {name}")
        tally = Counter()
        for card in subcircuits[name]:
            if card[0].lower() == "m":
                tally["transistors"] += 1
                continue
            model = instance_model(card)
            if model in TRANSISTORS:
                tally["transistors"] += 1
            elif model in WIRES:
                tally["wire_loads"] += 1
            else:
                tally += visit(model, (*path, name))
        done[name] = tally
        return tally

    totals = visit(top.lower(), ())
    return totals["transistors"], totals["wire_loads"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("top")
    parser.add_argument("netlists", nargs="+", type=Path)
    args = parser.parse_args(argv)
    try:
        missing = [str(path) for path in args.netlists if not path.is_file()]
        if missing:
            raise CountError(f"no such netlist: {', '.join(missing)}")
        subcircuits = read_subcircuits(path.read_text() for path in args.netlists)
        transistors, wires = count(subcircuits, args.top)
    except CountError as error:
        raise SystemExit(f"device_count.py: error: {error}") from None
    print(f"transistors = {transistors}")
    print(f"wire_loads = {wires}")


if __name__ == "__main__":
    sys.exit(main())
