#!/bin/bash
# =============================================================================
# run.sh: sram_ctrl through the stock flow and its figures
# =============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
results=$work/results/ihp-sg13g2/sram_ctrl/base
reports=$work/reports/ihp-sg13g2/sram_ctrl/base

# Yosys's abc hangs when TMPDIR is a long path.
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work/check"
cd "$work"

# Flow
if ! make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" WORK_HOME="$work" \
    DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2 finish > flow.log 2>&1; then
  tail -n 40 flow.log
  exit 1
fi

# Checks, one corner a session
for corner in route slow fast; do
  if ! CHECK_CORNER=$corner CHECK_RESULTS=$results CHECK_REPORT=$work/check/$corner.rpt \
      CHECK_SDC=$root/flow/sram_ctrl.sdc FLOW_HOME=$flow_home \
      openroad -no_init -no_splash -exit "$root/flow/check.tcl" > "check/$corner.log" 2>&1; then
    tail -n 20 "check/$corner.log"
    exit 1
  fi
done

# Figures
python3 "$root/tools/flow_figures.py" "$reports/5_route_drc.rpt" \
  check/route.rpt check/slow.rpt check/fast.rpt

# CPU time of every process that the script waited for
# times runs in this shell, not in a pipe, whose subshell has no children.
times > cpu_time.txt
awk 'NR == 2 {
  split($1, user, /[ms]/); split($2, kernel, /[ms]/)
  printf "flow took %.1f CPU minutes\n", user[1] + user[2] / 60 + kernel[1] + kernel[2] / 60
}' cpu_time.txt
