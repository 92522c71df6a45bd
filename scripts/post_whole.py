#!/usr/bin/env python3
"""Figures of the whole-circuit run: VOUT from the join to the end, the kept configuration, droop, VLOGIC."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

NAMES = ["vout", "vrect", "vlogic", "parallel_h", "join", "stop", "sag", "kept", "down"]
# the deck stops once kept passes 1 V, 1 us after the frame's keep; kept ramps at 1 V/us
KEPT_STOP = 1.0
KEPT_SLOPE = 1e6
# or once VOUT has spent 1 us in all below 1.0 V after the join, where down passes 1 V
DOWN_STOP = 1.0
# VRECT's time constant with both halves joined, for the drift to the next frame
VRECT_TAU = 12e-6
SLOPE_SPAN = 0.5e-6
# the join's step on VRECT is read over this span
JOIN_SPAN = 1e-6


def stages_at(table, index):
    """Stages set by the switches' gate net: parallel_h above half of VRECT is 2 stages."""
    return 2 if table["parallel_h"][index] > 0.5 * table["vrect"][index] else 4


def sag_set(table):
    """1 if the sag latch was set at any time of the run, read against half of VRECT."""
    return int(any(sag > 0.5 * vrect for sag, vrect in zip(table["sag"], table["vrect"])))


def main():
    folder = measure.run_folder()
    print(f"post_whole: reading {folder / 'whole.txt'}", file=sys.stderr, flush=True)
    table = measure.read_table(folder / "whole.txt", NAMES)
    x = table["x"]
    join, latest = table["join"][0], table["stop"][0]
    kept_end, down_end = table["kept"][-1], table["down"][-1]
    stopped = kept_end >= KEPT_STOP * (1 - 1e-3) or down_end >= DOWN_STOP * (1 - 1e-3)
    if x[-1] < latest * (1 - 1e-6) and not stopped:
        raise measure.MeasureError(f"the run ends at {x[-1]}, before the frame's keep, before VOUT's fall and before {latest}")
    # the window ends where the run ends: 1 us after the keep, after VOUT's fall, or at the latest end
    stop = x[-1]

    # join and frame
    start = measure.index_at(x, join)
    low, high = measure.window(x, table["vout"], join, stop)
    measure.figure("vout", low)
    measure.figure("vout", high)
    measure.figure("join_step_mv", 1e3 * (table["vrect"][measure.index_at(x, join + JOIN_SPAN)] - table["vrect"][start]))
    vrect_low, _ = measure.window(x, table["vrect"], join, stop)
    measure.figure("droop_mv", 1e3 * (table["vrect"][start] - vrect_low))
    measure.figure("vlogic_min", measure.window(x, table["vlogic"], join, stop)[0])
    measure.figure("stages_start", stages_at(table, start))
    measure.figure("stages", stages_at(table, len(x) - 1))
    measure.figure("sag_set", sag_set(table))
    # whether the frame kept a configuration within the run, and when, from the join
    measure.figure("frame_kept", int(kept_end > 0))
    # whether VOUT spent 1 us in all below 1.0 V after the join, which stops the run
    measure.figure("vout_fell", int(down_end >= DOWN_STOP * (1 - 1e-3)))
    if kept_end > 0:
        measure.figure("keep_us", 1e6 * (x[-1] - kept_end / KEPT_SLOPE - join))

    # VRECT at the next frame, by its time constant from the slope at the end
    slope = measure.drift(x, table["vrect"], SLOPE_SPAN) / SLOPE_SPAN
    measure.figure("vrect_next_v", table["vrect"][-1] + slope * VRECT_TAU)


if __name__ == "__main__":
    measure.main_guard(main)
