#!/usr/bin/env bash
# jamrect controller reset test
set -euo pipefail

cd "$(dirname "$0")/.."
build=build/logic
mkdir -p "$build"

echo "compiling the controller and the reset test"
iverilog -g2012 -Wall -Wno-timescale -o "$build/jamrect_ctrl_reset_tb.vvp" \
    tests/logic/jamrect_ctrl_reset_tb.sv rtl/jamrect_ctrl.sv

echo "running from unknown state through reset"
vvp -n "$build/jamrect_ctrl_reset_tb.vvp" | tee "$build/jamrect_ctrl_reset_tb.log"

if ! grep -q '^unknown_outputs = [0-9][0-9]*$' "$build/jamrect_ctrl_reset_tb.log"; then
    echo "reset test ended without a count of unknown outputs" >&2
    exit 1
fi
