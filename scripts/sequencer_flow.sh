#!/usr/bin/env bash
# Sequencer place and route
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
results=$work/results/ihp-sg13g2/sequencer/base
logs=$work/logs/ihp-sg13g2/sequencer/base
lib_dir=$flow_home/platforms/ihp-sg13g2/lib
cores=${SEQUENCER_FLOW_CORES:-2}

[ -f "$flow_home/Makefile" ] || { echo "missing ORFS: no Makefile under $flow_home" >&2; exit 1; }

# Run the stock flow from a clean folder
echo "running ORFS on rtl/sequencer.sv with $cores cores, log in build/flow/flow.log" >&2
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/sequencer/config.mk" \
        WORK_HOME="$work" NUM_CORES="$cores" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "ORFS failed" >&2
    exit 1
fi
[ -s "$results/6_final.odb" ] && [ -s "$results/6_final.spef" ] || { echo "ORFS left no routed design" >&2; exit 1; }

# Read the violations left by the detailed router
violations=$(sed -n 's/.*Number of violations = \([0-9]*\)\..*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$violations" ] || { echo "no violation count in $logs/5_2_route.log" >&2; exit 1; }
echo "route_violations = $violations"

# Time each corner alone
for corner in slow fast; do
    case $corner in
        slow) liberty=$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    echo "timing the routed design at $corner" >&2
    output=$(SEQUENCER_CORNER=$corner SEQUENCER_LIBERTY=$liberty SEQUENCER_RESULTS=$results \
             SEQUENCER_SDC="$root/flow/sequencer/constraint.sdc" \
             openroad -no_init -no_splash -exit -threads 1 "$root/flow/sequencer/slack.tcl" 2>&1) \
        || { echo "$output" >&2; echo "OpenSTA failed at $corner" >&2; exit 1; }
    echo "$output" > "$work/slack_$corner.log"
    for check in setup hold; do
        slack=$(sed -n "s/^${check}_slack_ns = \([-0-9.]*\)$/\1/p" <<< "$output")
        [ -n "$slack" ] || { echo "$output" >&2; echo "no $check slack at $corner" >&2; exit 1; }
        echo "${check}_slack_${corner}_ns = $slack"
    done
done
