#!/usr/bin/env bash
# kirtrim_reg place and route
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
cores=${FLOW_CORES:-2}

# Start from an empty work folder, so that every run is fresh from the RTL
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
echo "flow: kirtrim_reg on ihp-sg13g2 in $work, $cores cores"
start=$(date +%s)

# Run the stock flow from the work folder, so that nothing lands in FLOW_HOME
make -C "$work" -f "$FLOW_HOME/Makefile" --no-print-directory \
    FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log"
    echo "flow: failed, log in $work/flow.log"
    exit 1
}

# Check the GDS with the kit's minimal deck. Its density rules are left out, because they
# judge the chip's fill over 800 um windows and the whole die, never a 16-flop block.
base=$work/results/ihp-sg13g2/kirtrim_reg/base
reports=$work/reports/ihp-sg13g2/kirtrim_reg/base
klayout -zz -rd in_gds="$base/6_final.gds" -rd report_file="$reports/6_drc.lyrdb" \
    -rd densityRules=false -rd threads=1 \
    -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" > "$work/drc.log" 2>&1 || {
    tail -n 20 "$work/drc.log"
    echo "flow: DRC failed, log in $work/drc.log"
    exit 1
}

echo "flow: finished in $(( $(date +%s) - start )) s, log in $work/flow.log"
