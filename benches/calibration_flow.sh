#!/usr/bin/env bash
set -euo pipefail

# Fastest VCO frequency at the calibration voltage of 0.7 V: band 7 at ss_cold on the extracted
# core, from the model bench's transistor runs (design notes, section Band calibration)
VCO_MAX_MHZ=567.7
CLOCK_MARGIN=1.2

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/calibration_flow
results=$work/results/sky130hd/band_cal/base
logs=$work/logs/sky130hd/band_cal/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

period=$(python3 -c "print(f'{1000 / ($VCO_MAX_MHZ / 2 * $CLOCK_MARGIN):.4f}')")
period_ps=$(python3 -c "print(round($period * 1000))")

fail() {
    echo "calibration_flow: $*" >&2
    exit 1
}

# STOCK FLOW
rm -rf "$work"
mkdir -p "$work"
cd "$work"
start=$SECONDS
if ! DIV_CLK_PERIOD_NS=$period make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/band_cal/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 ABC_CLOCK_PERIOD_IN_PS="$period_ps" finish > flow.log 2>&1; then
    tail -n 30 flow.log >&2
    fail "the flow failed, see $work/flow.log"
fi
echo "calibration_flow: flow took $((SECONDS - start)) s" >&2

# FINAL TIMING, ONE CORNER A SESSION
for corner in slow fast; do
    case $corner in
        slow) lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    TIMING_LIB=$lib RESULTS_DIR=$results openroad -no_init -no_splash -exit \
        "$root/flow/band_cal/final_timing.tcl" > "timing_$corner.log" 2>&1 \
        || fail "timing at the $corner corner failed, see $work/timing_$corner.log"
done

number='^-?[0-9]+(\.[0-9]+)?$'
setup=$(awk '$1 == "worst" && $3 == "max" {print $4}' timing_slow.log)
hold=$(awk '$1 == "worst" && $3 == "min" {print $4}' timing_fast.log)
[[ $setup =~ $number ]] || fail "no setup slack in timing_slow.log"
[[ $hold =~ $number ]] || fail "no hold slack in timing_fast.log"

summary=$(python3 - "$logs" <<'PY'
import json, sys
route = json.load(open(f"{sys.argv[1]}/5_2_route.json"))
final = json.load(open(f"{sys.argv[1]}/6_report.json"))
count = final["finish__design__instance__count__stdcell"] - final["finish__design__instance__count__class:tap_cell"]
area = final["finish__design__instance__area__stdcell"] - final["finish__design__instance__area__class:tap_cell"]
print(route["detailedroute__route__drc_errors"], count, f"{area:.0f}")
PY
) || fail "no final violation count or cell count in $logs"
read -r violations cells area <<< "$summary"
[[ $violations =~ ^[0-9]+$ ]] || fail "unreadable violation count in 5_2_route.json"
echo "calibration_flow: $cells cells besides taps, $area um2" >&2

echo "div_clk_period_ns = $period"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
