#!/usr/bin/env python3
"""Datasheet plot from the table that the whole bench writes."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def whole(folder, out, title):
    table = measure.read_table(folder / "whole.txt", ["vout", "vrect", "vlogic", "parallel_h", "join", "stop"])
    time_us = [t * 1e6 for t in table["x"]]
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(time_us, table["vrect"], label="VRECT")
    axes.plot(time_us, table["vout"], label="VOUT")
    axes.plot(time_us, table["parallel_h"], label="parallel_h", linewidth=0.8)
    axes.axvline(table["join"][0] * 1e6, color="grey", linestyle=":", linewidth=0.8)
    axes.axhspan(1.14, 1.26, color="green", alpha=0.1)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot: {out}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the run folder that holds the bench's table")
    parser.add_argument("out", type=Path)
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    whole(args.folder, args.out, args.title)


if __name__ == "__main__":
    measure.main_guard(main)
