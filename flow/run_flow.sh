#!/bin/sh
# Stock ORFS flow of headsag_ctrl on ihp-sg13g2, timing at both corners, and its figures
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/headsag_ctrl/base
reports=$work/reports/ihp-sg13g2/headsag_ctrl/base
logs=$work/logs/ihp-sg13g2/headsag_ctrl/base
platform=$FLOW_HOME/platforms/ihp-sg13g2
rules=$PDK_ROOT/ihp-sg13g2/libs.tech/librelane/openrcx

# fresh run, so that the figures follow the current RTL
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# ORFS writes only under WORK_HOME and the current folder
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 finish >"$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: ORFS failed, see $work/flow.log" >&2
    exit 1
fi

# one corner a session, each with its own Liberty and extraction rules
run_sta() {
    FLOW_CORNER=$1 FLOW_LIBERTY=$2 FLOW_RCX_RULES=$3 FLOW_RESULTS=$results \
        FLOW_SDC="$root/flow/constraint.sdc" \
        openroad -no_init -no_splash -threads 2 -exit "$root/flow/sta.tcl" \
        >"$reports/sta_$1.rpt" 2>&1 || {
            tail -n 20 "$reports/sta_$1.rpt" >&2
            echo "flow: timing at $1 failed" >&2
            exit 1
        }
}
run_sta slow "$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" "$rules/ihp-sg13g2.max.magic.rules"
run_sta fast "$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" "$rules/ihp-sg13g2.min.magic.rules"

python3 "$root/scripts/flow_figures.py" "$logs/5_2_route.log" "$reports/sta_slow.rpt" "$reports/sta_fast.rpt"
