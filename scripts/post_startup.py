#!/usr/bin/env python3
"""Cold-start time: VOUT within 5 % of its target to the end of the run."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

TARGET = 1.2
TOLERANCE = 0.05


def main():
    folder = measure.run_folder()
    print(f"post_startup: reading {folder / 'startup.txt'}", file=sys.stderr, flush=True)
    table = measure.read_table(folder / "startup.txt", ["vout", "vrect", "vlogic"])
    settled = measure.settle_time(table["x"], table["vout"], TARGET, TOLERANCE)
    measure.figure("vout_end", table["vout"][-1])
    if settled is None:
        raise measure.MeasureError(f"VOUT is {table['vout'][-1]:.4f} V at the end, outside 5 % of {TARGET} V")
    measure.figure("t_settle_us", 1e6 * settled)
    measure.figure("vout_peak", max(table["vout"]))


if __name__ == "__main__":
    measure.main_guard(main)
