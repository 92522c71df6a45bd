#!/usr/bin/env python3
"""gm/ID tables of the kit's MOS devices."""
import argparse
import csv
import math
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import corners  # noqa: E402

DEVICES = {
    "sg13_lv_nmos": {"lengths": [0.13, 0.5, 1.0, 2.0, 5.0], "vds": 0.6, "vmax": 1.2, "sign": 1},
    "sg13_lv_pmos": {"lengths": [0.13, 0.5, 1.0, 2.0, 5.0], "vds": 0.6, "vmax": 1.2, "sign": -1},
    "sg13_hv_nmos": {"lengths": [0.45, 1.0, 2.0, 5.0], "vds": 1.0, "vmax": 2.5, "sign": 1},
    "sg13_hv_pmos": {"lengths": [0.4, 1.0, 2.0, 5.0], "vds": 1.0, "vmax": 2.5, "sign": -1},
}
WIDTH_UM = 5.0
STEPS = 121
COLUMNS = ["l_um", "vgs", "id_per_um", "gm_id", "gds_id", "ft_hz", "vth"]


def deck(corner, device, length, spec, data):
    sign = spec["sign"]
    step = spec["vmax"] / (STEPS - 1)
    name = f"n.xm1.n{device}"
    quantities = ["ids", "gm", "gds", "cgg", "vth"]
    saves = " ".join(f"@{name}[{q}]" for q in quantities)
    columns = " ".join(f"@{name}[{q}]" for q in quantities)
    return "\n".join([
        f"gm/ID sweep {device} L={length}u at {corner['name']}",
        corners.header(corner),
        f"xm1 d g 0 0 {device} w={WIDTH_UM}u l={length}u",
        f"vd d 0 {sign * spec['vds']}",
        "vg g 0 0",
        f".save {saves}",
        ".control",
        f"dc vg 0 {sign * spec['vmax']} {sign * step}",
        f"wrdata {data} {columns}",
        ".endc",
        ".end",
        "",
    ])


def sweep(corner, device, spec, folder):
    rows = []
    for length in spec["lengths"]:
        data = folder / f"{device}_{length}.txt"
        path = folder / f"{device}_{length}.sp"
        path.write_text(deck(corner, device, length, spec, data))
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
        if result.returncode != 0 or not data.exists():
            raise RuntimeError(f"ngspice failed on {path}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        for line in data.read_text().split("\n"):
            words = line.split()
            if len(words) < 10:
                continue
            vgs, ids, _, gm, _, gds, _, cgg, _, vth = (float(word) for word in words[:10])
            ids = abs(ids)
            if ids < 1e-15:
                continue
            ft = gm / (2 * math.pi * cgg) if cgg > 0 else 0.0
            rows.append([length, abs(vgs), ids / WIDTH_UM, gm / ids, gds / ids, ft, abs(vth)])
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "gmid"))
    parser.add_argument("--corner", action="append", help="corner name (default: all)")
    args = parser.parse_args()

    chosen = [c for c in corners.CORNERS if not args.corner or c["name"] in args.corner]
    if not chosen:
        sys.exit(f"no corner among {args.corner}")
    for corner in chosen:
        folder = Path(args.out) / corner["name"]
        folder.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryDirectory() as scratch:
            scratch = Path(scratch)
            corners.spiceinit(scratch)
            for device, spec in DEVICES.items():
                print(f"gmid: {device} at {corner['name']}", flush=True)
                rows = sweep(corner, device, spec, scratch)
                with open(folder / f"{device}.csv", "w", newline="") as stream:
                    writer = csv.writer(stream)
                    writer.writerow(COLUMNS)
                    writer.writerows(rows)
    print(f"gmid: tables in {args.out}")


if __name__ == "__main__":
    main()
