#!/usr/bin/env bash
# NOVICA trim logic through the stock OpenROAD flow
set -euo pipefail

root=$(pwd)
run=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
results=$run/results/ihp-sg13g2/novica_trim/base
reports=$run/reports/ihp-sg13g2/novica_trim/base
mkdir -p "$run"

# Start from an empty flow tree
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results"

# Run the flow from synthesis to the final database, in a make of its own: under make -j the parent's job
# server reaches the flow through MAKEFLAGS, and its floorplan step then starts before synthesis has written
# the SDC
echo "flow: ORFS for novica_trim in $run"
start=$(date +%s)
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$run" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" NOVICA_ROOT="$root" \
        WORK_HOME="$run" NUM_CORES=2 finish > "$run/orfs.log" 2>&1; then
    tail -n 40 "$run/orfs.log"
    echo "flow: ORFS failed, see $run/orfs.log" >&2
    exit 1
fi
echo "flow: ORFS done in $(( $(date +%s) - start )) s"

# Time the final database one corner at a time
declare -A corner_lib=(
    [slow]=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow fast; do
    echo "flow: timing at the $corner corner"
    if ! FLOW_CORNER=$corner FLOW_LIB=${corner_lib[$corner]} FLOW_ODB=$results/6_final.odb \
            FLOW_SDC=$root/flow/novica_trim.sdc \
            FLOW_RCX=$FLOW_HOME/platforms/ihp-sg13g2/IHP_rcx_patterns.rules \
            openroad -exit -no_init -no_splash "$root/flow/report_corner.tcl" \
            > "$run/timing_$corner.log" 2>&1; then
        tail -n 20 "$run/timing_$corner.log"
        echo "flow: timing failed at the $corner corner" >&2
        exit 1
    fi
done

# Print the figures
python3 "$root/flow/flow_report.py" --drc "$reports/5_route_drc.rpt" \
    --slow "$run/timing_slow.log" --fast "$run/timing_fast.log"
