#!/usr/bin/env bash
# =============================================================================
# run_flow.sh  Trim register through the stock OpenROAD flow
# =============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/quarail_trim_reg/base
threads=2

for tool in yosys openroad make python3; do
    command -v "$tool" >/dev/null || { echo "flow: required tool '$tool' is not installed" >&2; exit 1; }
done
[ -d "${FLOW_HOME:-}/platforms/ihp-sg13g2" ] || { echo "flow: no ORFS platform ihp-sg13g2 under \$FLOW_HOME" >&2; exit 1; }

# synthesis to routed layout, fill and extraction
rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" QUARAIL_ROOT="$root" \
    NUM_CORES=$threads finish >"$work/flow.log" 2>&1 \
    || { tail -n 30 "$work/flow.log" >&2; echo "flow: ORFS failed (see build/flow/flow.log)" >&2; exit 1; }

# one OpenSTA session for each corner
for corner in slow fast; do
    case $corner in
        slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    QUARAIL_RESULTS=$results QUARAIL_CORNER=$corner QUARAIL_LIB=$lib QUARAIL_SDC=$root/flow/constraint.sdc \
        openroad -no_init -no_splash -exit -threads $threads "$root/flow/sta.tcl" >"$work/sta_$corner.rpt" 2>&1
done

# antennas and unrouted nets
QUARAIL_RESULTS=$results openroad -no_init -no_splash -exit -threads $threads "$root/flow/checks.tcl" \
    >"$work/checks.rpt" 2>&1

cd "$root"
python3 -m quarail.flow_report --route-log "$work/logs/ihp-sg13g2/quarail_trim_reg/base/5_2_route.log" \
    --drc "$work/reports/ihp-sg13g2/quarail_trim_reg/base/5_route_drc.rpt" \
    --checks "$work/checks.rpt" --slow "$work/sta_slow.rpt" --fast "$work/sta_fast.rpt"
