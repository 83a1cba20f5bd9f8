#!/bin/sh
# Stock OpenROAD flow of the logic

set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
flow_home=/opt/orfs/flow

# Yosys's abc hangs under a long TMPDIR
export TMPDIR=/tmp
export MAKFRAC_ROOT="$root"
export FLOW_HOME="$flow_home"

# Run every stage to the final report
echo "flow: ORFS in $work"
make -C "$flow_home" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES=2 finish

# Power of the routed netlist at the reference and divider rates
echo "flow: power at typical"
results="$work/results/ihp-sg13g2/makfrac_logic/base"
FLOW_RESULTS="$results" FLOW_REPORTS="$work/reports/ihp-sg13g2/makfrac_logic/base" \
  openroad -no_init -threads 1 -exit "$root/flow/power.tcl" \
  > "$work/logs/ihp-sg13g2/makfrac_logic/base/7_power.log" 2>&1
echo "flow: done"
