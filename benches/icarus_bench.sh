#!/usr/bin/env bash
# Usage: icarus_bench.sh NAME FIGURE, for the testbench module NAME_tb in benches/NAME_tb.sv
set -euo pipefail

name=$1
figure_name=$2
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/$name}
mkdir -p "$work"

iverilog -g2012 -Wall -Wno-timescale -s "${name}_tb" -o "$work/$name.vvp" \
    "$root/rtl/band_cal.sv" "$root/benches/calibration_top.sv" "$root/benches/${name}_tb.sv"
vvp -n "$work/$name.vvp" > "$work/$name.log"
grep -E '^target ' "$work/$name.log" || true

figure=$(grep -E "^$figure_name = [0-9]+\$" "$work/$name.log" || true)
if [ "$(printf '%s' "$figure" | grep -c .)" -ne 1 ]; then
    echo "$name: no single $figure_name line in $work/$name.log" >&2
    exit 1
fi
echo "$figure"
