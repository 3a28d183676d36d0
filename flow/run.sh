#!/usr/bin/env bash
# Ilotra trim register flow
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# Run the stock flow to the routed, filled block
echo "flow: running the ihp-sg13g2 flow in $work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" ILOTRA_ROOT="$root" WORK_HOME="$work" NUM_CORES=2 \
    > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "flow: the flow failed, see $work/flow.log"; exit 1; }

# Time and check the routed block
echo "flow: timing the routed block at slow and fast"
results="$work/results/ihp-sg13g2/ilotra_trim/base"
ILOTRA_ROOT="$root" RESULTS_DIR="$results" REPORTS_DIR="$work/reports/ihp-sg13g2/ilotra_trim/base" \
    PLATFORM_DIR="$FLOW_HOME/platforms/ihp-sg13g2" \
    openroad -no_init -exit "$root/flow/report.tcl" > "$work/report.log" 2>&1 \
    || { cat "$work/report.log"; echo "flow: the report failed"; exit 1; }
echo "flow: done, report in $work/report.log"
