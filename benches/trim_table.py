#!/usr/bin/env python3
# =============================================================================
# trim_table.py: sense-enable trim code of each corner
# =============================================================================
import csv
import os
from pathlib import Path

TABLE = Path(__file__).resolve().parent / "trim_codes.csv"
CODES = range(4)


class TableError(Exception):
    pass


def read(path=TABLE):
    """The table as {(corner, temperature): code}."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no trim table {path}")
    codes = {}
    rows = [row for row in csv.reader(path.read_text().splitlines()) if row and not row[0].startswith("#")]
    if not rows or [word.strip() for word in rows[0]] != ["corner", "temp", "code"]:
        raise TableError(f"{path}: the first row must name corner, temp, code")
    for row in rows[1:]:
        if len(row) != 3:
            raise TableError(f"{path}: row {row} has not three fields")
        try:
            corner, temp, code = row[0].strip(), round(float(row[1])), int(row[2])
        except ValueError:
            raise TableError(f"{path}: unreadable row {row}") from None
        if code not in CODES:
            raise TableError(f"{path}: code {code} of {corner} is not 0 to 3")
        if (corner, temp) in codes:
            raise TableError(f"{path}: {corner} at {temp} C is given twice")
        codes[corner, temp] = code
    return codes


def code(corner, temp, path=TABLE):
    codes = read(path)
    key = (corner, round(float(temp)))
    if key not in codes:
        raise TableError(f"the trim table has no code for {corner} at {key[1]} C")
    return codes[key]


def corner_code(path=TABLE):
    """The code of the corner and temperature that signoff gives a command bench."""
    try:
        corner, temp = os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_TEMP"]
    except KeyError as error:
        raise TableError(f"{error} is not set; run the bench through signoff") from None
    try:
        return code(corner, temp, path)
    except ValueError:
        raise TableError(f"SIGNOFF_TEMP {temp!r} is not a number") from None
