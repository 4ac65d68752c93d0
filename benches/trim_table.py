#!/usr/bin/env python3
# =============================================================================
# trim_table.py: sense-enable trim code of each process corner
# =============================================================================
"""The code of a part is set once for its whole range of supply and temperature.

The trim procedure runs the trim search at 1.08 V at -40 C and at 85 C and
takes the larger of the two codes, because the split grows with supply and
the bench's other points need no longer delay. trim_codes.csv holds that
code for each process corner.
"""

import csv
import os
from pathlib import Path

TABLE = Path(__file__).resolve().parent / "trim_codes.csv"
CODES = range(4)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class TableError(Exception):
    pass


def read(path=TABLE):
    """The table as {process: code}."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no trim table {path}")
    codes = {}
    rows = [row for row in csv.reader(path.read_text().splitlines()) if row and not row[0].startswith("#")]
    if not rows or [word.strip() for word in rows[0]] != ["process", "code"]:
        raise TableError(f"{path}: the first row must name process, code")
    for row in rows[1:]:
        if len(row) != 2:
            raise TableError(f"{path}: row {row} has not two fields")
        process = row[0].strip()
        try:
            code = int(row[1])
        except ValueError:
            raise TableError(f"{path}: unreadable row {row}") from None
        if process not in PROCESSES:
            raise TableError(f"{path}: {process!r} is not a process corner")
        if code not in CODES:
            raise TableError(f"{path}: code {code} of {process} is not 0 to 3")
        if process in codes:
            raise TableError(f"{path}: {process} is given twice")
        codes[process] = code
    return codes


def code(process, path=TABLE):
    codes = read(path)
    if process not in codes:
        raise TableError(f"the trim table has no code for process {process}")
    return codes[process]


def corner_code(path=TABLE):
    """The code of the process that signoff gives a command bench."""
    try:
        process = os.environ["SIGNOFF_PROCESS"]
    except KeyError as error:
        raise TableError(f"{error} is not set; run the bench through signoff") from None
    return code(process, path)
