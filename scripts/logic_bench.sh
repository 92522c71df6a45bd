#!/usr/bin/env bash
# jamrect controller logic bench
set -euo pipefail

cd "$(dirname "$0")/.."
build=build/logic
mkdir -p "$build"

echo "compiling the controller and its testbench"
iverilog -g2012 -Wall -Wno-timescale -o "$build/jamrect_ctrl_tb.vvp" \
    tests/logic/jamrect_ctrl_tb.sv rtl/jamrect_ctrl.sv

echo "running the testbench"
vvp -n "$build/jamrect_ctrl_tb.vvp" | tee "$build/jamrect_ctrl_tb.log"

# A run that stops before its summary has no figure to give.
if ! grep -q '^failures = [0-9][0-9]*$' "$build/jamrect_ctrl_tb.log"; then
    echo "logic bench ended without a failure count" >&2
    exit 1
fi
