#!/usr/bin/env python3
"""Efficiency at the largest load in regulation, from the eff bench's ramps."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

VMIN = 1.14
SETTLE = 4e-6
CONFIGS = {"series": "eff_0.txt", "parallel": "eff_1.txt"}


def efficiency(path):
    table = measure.read_table(path, ["vout", "load", "vrect", "power"])
    start = measure.index_at(table["x"], SETTLE)
    load = table["load"][start:]
    vout = table["vout"][start:]
    best, index = measure.largest_load(load, vout, VMIN)
    return 100 * vout[index] * best / table["power"][start], best


def main():
    folder = measure.run_folder()
    results = {}
    for name, file in CONFIGS.items():
        print(f"post_eff: reading {folder / file}", file=sys.stderr, flush=True)
        results[name] = efficiency(folder / file)
        measure.figure(f"eff_{name}_pct", results[name][0])
        measure.figure(f"iload_{name}_ua", results[name][1] * 1e6)
    measure.figure("eff_pct", max(value[0] for value in results.values()))


if __name__ == "__main__":
    measure.main_guard(main)
