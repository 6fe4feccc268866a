#!/usr/bin/env bash
# ----------------------------------------------------------------------------------------------------------------
# run_flow.sh  Trim register through the stock OpenROAD flow
# ----------------------------------------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/quarail_trim_reg/base
threads=2

for tool in yosys openroad iverilog vvp make python3; do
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

# The routed netlist runs the testbench and the reset test on the kit's cell models (zero delay: Icarus
# skips their specify blocks); a failure stops the flow.
cells=$FLOW_HOME/platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v
for bench in quarail_trim_reg_tb quarail_trim_reg_reset_tb; do
    iverilog -g2012 -o "$work/$bench.vvp" "$cells" "$results/6_final.v" "$root/benches/logic/$bench.sv" \
        >"$work/$bench.log" 2>&1 || { echo "flow: Icarus can't compile the routed netlist with $bench" >&2; exit 1; }
    vvp -n "$work/$bench.vvp" >>"$work/$bench.log" 2>&1
done
grep -qx 'failures = 0' "$work/quarail_trim_reg_tb.log" \
    || { echo "flow: the routed netlist fails the testbench (see build/flow/quarail_trim_reg_tb.log)" >&2; exit 1; }
grep -qx 'reset_unknowns = 0' "$work/quarail_trim_reg_reset_tb.log" \
    || { echo "flow: the routed netlist has unknown outputs after reset" >&2; exit 1; }
checks=$(sed -n 's/^checks = \([0-9]*\)$/\1/p' "$work/quarail_trim_reg_tb.log")
echo "routed netlist, zero delay: $checks checks of the testbench, none failed; no unknown output after reset"

cd "$root"
python3 -m quarail.flow_report --route-log "$work/logs/ihp-sg13g2/quarail_trim_reg/base/5_2_route.log" \
    --drc "$work/reports/ihp-sg13g2/quarail_trim_reg/base/5_route_drc.rpt" \
    --checks "$work/checks.rpt" --slow "$work/sta_slow.rpt" --fast "$work/sta_fast.rpt"
