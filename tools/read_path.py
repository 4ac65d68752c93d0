#!/usr/bin/env python3
# =============================================================================
# read_path.py: trimmed read path of one signoff sim log
# =============================================================================
"""python3 tools/read_path.py LOG

Prints the trim code, split and access time that the trim bench gave in the
log of `signoff sim ... trim --corner C`, and exits 1 when the log holds no
complete line of the bench's figures. Whether those figures meet their rows
is for `signoff run` to judge, not this script.
"""

import re
import sys
from pathlib import Path

WANTED = {"trim_code": "trim code", "split_mv": "split (mV)", "access_ns": "access (ns)"}


class LogError(Exception):
    pass


def figures(text):
    """The trim bench's figures, {name: value}, from the one line 'trim CORNER ...: name=value, ...'."""
    lines = re.findall(r"(?m)^trim ([^:\n]+): (.*)$", text)
    if len(lines) != 1:
        raise LogError(f"the log holds {len(lines)} lines of trim figures, not one")
    where, rest = lines[0]
    found = {}
    for pair in rest.split(", "):
        name, equals, value = pair.partition("=")
        if not equals:
            raise LogError(f"unreadable figure {pair!r}")
        try:
            found[name.strip()] = float(value)
        except ValueError:
            raise LogError(f"unreadable figure {pair!r}") from None
    if missing := [name for name in WANTED if name not in found]:
        raise LogError(f"the trim figures at {where} lack {', '.join(missing)}")
    return where, found


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: read_path.py LOG")
    path = Path(argv[1])
    try:
        if not path.is_file():
            raise LogError(f"no log {path}")
        where, found = figures(path.read_text())
    except LogError as error:
        raise SystemExit(f"read_path.py: error: {error}") from None
    print(f"read path at {where}")
    for name, label in WANTED.items():
        print(f"  {label:<12} {found[name]:g}")


if __name__ == "__main__":
    main(sys.argv)
