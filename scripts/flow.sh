#!/bin/bash
# OpenROAD flow of cal_ctrl on sky130hd
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"
work=$root/build/flow
reports=$work/report
results=$work/results/sky130hd/cal_ctrl/base
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
start=$SECONDS

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Keep an outer make's flags and overrides out of the flow's own make
unset MAKEFLAGS MAKEOVERRIDES MFLAGS MAKELEVEL

# Put the environment's Python ahead of any shim in a home folder, because the flow runs its scripts as python3
export PYTHON_EXE=${PYTHON_EXE:-/usr/bin/python3}
export PATH="$(dirname "$PYTHON_EXE"):$PATH"

orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

# Start from an empty run folder
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$reports"
mkdir -p "$reports"

# Run the stock flow to the final layout
echo "flow: ORFS synthesis to final report of cal_ctrl, log in build/flow/flow.log"
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the OpenROAD flow failed"
fi
for name in 6_final.odb 6_final.spef 6_final.v 6_final.gds; do
    [ -s "$results/$name" ] || fail "the flow left no $name"
done
echo "flow: routed in $((SECONDS - start)) s"

# Stop on tie cells, because this configuration gives conb_1 no placement padding
if grep -q 'sky130_fd_sc_hd__conb_1' "$results/6_final.v"; then
    fail "the netlist holds conb_1 cells, which need set_placement_padding -left 1 -right 1 before each legalisation"
fi

# Check routing, antennas and unrouted nets
export FLOW_RESULTS=$results FLOW_REPORTS=$reports CAL_CTRL_SDC=$root/flow/constraint.sdc
echo "flow: routing checks of the final layout"
openroad -exit -no_init -threads 1 flow/final_route.tcl > "$reports/final_route.log" 2>&1 ||
    { tail -n 20 "$reports/final_route.log" >&2; fail "the routing checks failed"; }

# Time the routed layout at each library corner of the flow
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    libraries=$("${orfs[@]}" -s "print-$variable" | sed -n "s/^$variable: //p") ||
        fail "the flow configuration could not be read"
    [ -n "$libraries" ] || fail "the flow configuration gives no $variable"
    echo "flow: timing at the $corner corner with $(basename -a $libraries | tr '\n' ' ')"
    FLOW_LIBERTY=$libraries FLOW_REPORT=$reports/timing_$corner.rpt \
        openroad -exit -no_init -threads 1 flow/final_timing.tcl > "$reports/timing_$corner.log" 2>&1 ||
        { tail -n 20 "$reports/timing_$corner.log" >&2; fail "timing at the $corner corner failed"; }
done

# Print the figures
tclsh scripts/flow_report.tcl --drc "$reports/drc.rpt" --antenna "$reports/antenna.rpt" \
    --unrouted "$reports/unrouted.rpt" --slow "$reports/timing_slow.rpt" --fast "$reports/timing_fast.rpt"
echo "flow: done in $((SECONDS - start)) s"
