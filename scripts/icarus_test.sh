#!/usr/bin/env bash
# jamrect controller testbench in Icarus
set -euo pipefail

if [ $# -ne 2 ]; then
    echo "usage: $0 TESTBENCH FIGURE" >&2
    exit 2
fi
bench=$1
figure=$2

cd "$(dirname "$0")/.."
build=build/logic
mkdir -p "$build"

echo "compiling the controller and $bench"
iverilog -g2012 -Wall -Wno-timescale -o "$build/$bench.vvp" \
    "tests/logic/$bench.sv" rtl/jamrect_ctrl.sv

echo "running $bench"
vvp -n "$build/$bench.vvp" | tee "$build/$bench.log"

# A run that stops before its summary has no figure to give.
if ! grep -q "^$figure = [0-9][0-9]*\$" "$build/$bench.log"; then
    echo "$bench ended without a line '$figure = N'" >&2
    exit 1
fi
