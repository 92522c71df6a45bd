#!/usr/bin/env bash
# jamrect controller through OpenROAD-flow-scripts
set -euo pipefail

if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
    echo "FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
    exit 1
fi

cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
config=$root/flow/config.mk
results=$work/results/ihp-sg13g2/jamrect_ctrl/base
logs=$work/logs/ihp-sg13g2/jamrect_ctrl/base
reports=$work/reports/ihp-sg13g2/jamrect_ctrl/base
lib_dir=$FLOW_HOME/platforms/ihp-sg13g2/lib
threads=${FLOW_THREADS:-2}

# Start from an empty work folder so that no stale stage is reused.
rm -rf "$work"
mkdir -p "$work"
started=$(date +%s)

# run the stock flow stage by stage
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" \
            NUM_CORES="$threads" "$stage" >>"$work/flow.log" 2>&1; then
        tail -n 40 "$work/flow.log" >&2
        echo "flow: $stage failed, see $work/flow.log" >&2
        exit 1
    fi
done

# time the routed block at each corner alone
declare -A setup hold drv
for corner in slow fast; do
    case $corner in
        slow) liberty=$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    echo "timing: $corner corner"
    STA_LIBERTY=$liberty STA_RESULTS=$results STA_SDC=$root/flow/constraint.sdc \
        STA_REPORT=$work/sta_$corner.rpt \
        openroad -no_init -no_splash -exit flow/sta.tcl >"$work/sta_$corner.log" 2>&1 || {
            tail -n 20 "$work/sta_$corner.log" >&2
            echo "timing at the $corner corner failed" >&2
            exit 1
        }
    setup[$corner]=$(sed -n 's/^setup_slack_ns = //p' "$work/sta_$corner.log")
    hold[$corner]=$(sed -n 's/^hold_slack_ns = //p' "$work/sta_$corner.log")
    if [[ -z "${setup[$corner]}" || -z "${hold[$corner]}" ]]; then
        echo "timing at the $corner corner gave no slack" >&2
        exit 1
    fi
    echo "  setup ${setup[$corner]} ns, hold ${hold[$corner]} ns"
    for check in slew capacitance fanout; do
        count=$(sed -n "s/^max_${check}_violations = \([0-9][0-9]*\)\$/\1/p" "$work/sta_$corner.log")
        if [[ -z "$count" ]]; then
            echo "timing at the $corner corner gave no max $check count" >&2
            exit 1
        fi
        drv[$check]=$(( ${drv[$check]:-0} + count ))
    done
done

# count what the detailed router left
# Its report is empty when the route is clean, so the log's last count must agree.
route_log=$logs/5_2_route.log
route_report=$reports/5_route_drc.rpt
if ! grep -q 'Complete detail routing' "$route_log" || [[ ! -f "$route_report" ]]; then
    echo "the detailed router left no complete log and report" >&2
    exit 1
fi
violations=$(grep -c 'violation type' "$route_report" || true)
last_count=$(sed -n 's/.*Number of violations = \([0-9]*\).*/\1/p' "$route_log" | tail -n 1)
if [[ "$violations" != "$last_count" ]]; then
    echo "the router's report lists $violations violations and its log $last_count" >&2
    exit 1
fi

# report wall time and the CPU time of every tool run
wall=$(( $(date +%s) - started ))
times >"$work/times.txt"
cpu=$(tail -n 1 "$work/times.txt" | awk '{ split($1, user, "m"); split($2, kernel, "m");
    printf "%.0f", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2] }')
echo "flow took $wall s of wall time and $cpu s of CPU time"

worst() { printf '%s\n' "$@" | sort -g | head -n 1; }
echo "setup_slack_ns = $(worst "${setup[slow]}" "${setup[fast]}")"
echo "hold_slack_ns = $(worst "${hold[slow]}" "${hold[fast]}")"
echo "route_violations = $violations"
echo "slew_violators = ${drv[slew]}"
echo "capacitance_violators = ${drv[capacitance]}"
echo "fanout_violators = ${drv[fanout]}"
