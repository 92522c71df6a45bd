#!/usr/bin/env python3
"""Figures of the whole-circuit run: VOUT over the frame, the kept configuration, droop, VLOGIC."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

NAMES = ["vout", "vrect", "vlogic", "parallel_h", "stages", "release", "stop"]
# about one time constant of VRECT with the halves apart
DRIFT_SPAN = 0.5e-6
DRIFT_LIMIT = 0.02


def stages_at(table, index):
    """Stages set by the switches' gate net: parallel_h above half of VRECT is 2 stages."""
    return 2 if table["parallel_h"][index] > 0.5 * table["vrect"][index] else 4


def main():
    folder = measure.run_folder()
    print(f"post_whole: reading {folder / 'whole.txt'}", file=sys.stderr, flush=True)
    table = measure.read_table(folder / "whole.txt", NAMES)
    x = table["x"]
    release, stop = table["release"][0], table["stop"][0]
    if x[-1] < stop * (1 - 1e-6):
        raise measure.MeasureError(f"the run ends at {x[-1]}, before {stop}")

    # settled before release
    settled = [(t, v) for t, v in zip(x, table["vrect"]) if t <= release]
    drift = measure.drift([t for t, _ in settled], [v for _, v in settled], DRIFT_SPAN)
    measure.figure("vrect_drift_mv", 1e3 * drift)
    if abs(drift) > DRIFT_LIMIT:
        raise measure.MeasureError(f"VRECT still moves by {1e3 * drift:.1f} mV in the last {1e6 * DRIFT_SPAN:g} us before release")

    # frame
    low, high = measure.window(x, table["vout"], release, stop)
    measure.figure("vout", low)
    measure.figure("vout", high)
    vrect_low, _ = measure.window(x, table["vrect"], release, stop)
    start = measure.index_at(x, release)
    measure.figure("droop_mv", 1e3 * (table["vrect"][start] - vrect_low))
    measure.figure("vlogic_min", measure.window(x, table["vlogic"], release, stop)[0])
    measure.figure("stages_start", stages_at(table, start))
    measure.figure("stages", stages_at(table, len(x) - 1))


if __name__ == "__main__":
    measure.main_guard(main)
