#!/usr/bin/env python3
# =============================================================================
# fake_ngspice.py: a stand-in for ngspice in pipe mode, for the offset bench's tests
# =============================================================================
"""Answers the offset bench's decision commands with a sense amplifier whose
offset is FAKE_OFFSET_MV: dq is high where bl less blb exceeds it. At the
transient numbered FAKE_FAIL_AT it prints an ngspice error, and at the one
numbered FAKE_DIE_AT it exits."""
import os
import sys

offset = float(os.environ.get("FAKE_OFFSET_MV", "0")) / 1000
fail_at = int(os.environ.get("FAKE_FAIL_AT", "0"))
die_at = int(os.environ.get("FAKE_DIE_AT", "0"))
level = {"vbl": 0.0, "vblb": 0.0}
runs = 0
for line in sys.stdin:
    words = line.split()
    print(f"ngspice {runs} -> {line.strip()}")
    if words[:1] == ["alter"]:
        level[words[1]] = float(words[-1])
    elif words[:1] == ["tran"]:
        runs += 1
        if runs == die_at:
            sys.exit(3)
        if runs == fail_at:
            print("Error: timestep too small; time = 1e-9")
    elif words[:3] == ["meas", "tran", "dq_level"]:
        print(f"dq_level            =  {1.2 if level['vbl'] - level['vblb'] > offset else 0.0:e}")
    elif words[:3] == ["meas", "tran", "input_mv"]:
        print(f"input_mv            =  {(level['vbl'] - level['vblb']) * 1000:e}")
    elif words[:1] == ["echo"]:
        print(" ".join(words[1:]))
    elif words[:1] == ["quit"]:
        sys.exit(0)
    sys.stdout.flush()
