#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/calibration_logic}
mkdir -p "$work"

iverilog -g2012 -Wall -Wno-timescale -s calibration_logic_tb -o "$work/calibration_logic.vvp" \
    "$root/rtl/band_cal.sv" "$root/benches/calibration_logic_tb.sv"
vvp -n "$work/calibration_logic.vvp" > "$work/calibration_logic.log"
grep -E '^target ' "$work/calibration_logic.log" || true

figure=$(grep -E '^failures = [0-9]+$' "$work/calibration_logic.log" || true)
if [ "$(printf '%s' "$figure" | grep -c .)" -ne 1 ]; then
    echo "calibration_logic: no single failures line in $work/calibration_logic.log" >&2
    exit 1
fi
echo "$figure"
