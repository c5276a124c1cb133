#!/usr/bin/env bash
# Threshold search through OpenROAD-flow-scripts
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT PROJECT_ROOT=$root TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}

# Start from an empty folder, so no stale result can pass
rm -rf "$work"
mkdir -p "$work"
cd "$work"

echo "flow: synthesis to routed layout in $work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
    > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "flow: ORFS failed"; exit 1; }

# Time the routed design one corner at a time
results=$work/results/sky130hd/thr_search/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow:ss_n40C_1v60 fast:ff_n40C_1v95; do
    name=${corner%%:*}
    echo "flow: timing at the $name corner"
    CORNER=$name LIBERTY=$lib/sky130_fd_sc_hd__${corner#*:}.lib RESULTS=$results \
        SDC=$root/flow/constraint.sdc \
        openroad -exit -no_init "$root/flow/timing.tcl" > "$work/timing_$name.log" 2>&1 \
        || { tail -20 "$work/timing_$name.log"; echo "flow: timing failed at $name"; exit 1; }
done

# Print the worst figures
tclsh "$root/flow/report.tcl" "$work/logs/sky130hd/thr_search/base/5_2_route.log" \
    "$work/reports/sky130hd/thr_search/base/5_route_drc.rpt" \
    "$work/timing_slow.log" "$work/timing_fast.log"
