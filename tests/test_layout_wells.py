"""Rectifier core wells"""
import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest

gdstk = pytest.importorskip("gdstk")

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/layout/rect_core.gds"
BENCH = ROOT / "benches/core.sp"

# The kit's extraction leaves the n-well junctions out of the simulated core, so their
# measured effect on core.vrect must stay well inside the margin of core_m6.
BOUND_MV = 15.0


def drawn_wells():
    top = gdstk.read_gds(str(GDS)).top_level()[0]
    merged = gdstk.boolean(top.get_polygons(layer=31, datatype=0), [], "or")
    sizes = []
    for polygon in merged:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        assert len(polygon.points) == 4, "every well is a rectangle"
        sizes.append((round(x1 - x0, 2), round(y1 - y0, 2)))
    return Counter(sizes)


def bench_wells():
    found = re.findall(r"(?im)^xwell_s\d+\s+\S+\s+\S+\s+well_junction\s+w=([\d.]+)u\s+l=([\d.]+)u", BENCH.read_text())
    return Counter((float(w), float(l)) for w, l in found)


def vrect(corner, wells):
    command = ["signoff", "sim", "signoff/rect_core.toml", "core", "--corner", corner, "--schematic",
               "--at", "pav=-6", "--at", f"wells={wells}"]
    print(f"wells: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    values = re.findall(r"vrect\s*=\s*([-+\d.eE]+)", result.stdout)
    assert result.returncode == 0 and values, f"the core bench gave no vrect:\n{result.stdout[-2000:]}{result.stderr[-2000:]}"
    return float(values[-1])


def test_bench_holds_the_drawn_wells():
    if not GDS.exists():
        pytest.fail(f"{GDS} is missing: run make layout")
    drawn, written = drawn_wells(), bench_wells()
    print(f"wells: drawn {dict(drawn)}, in the bench {dict(written)}")
    assert drawn == written


def test_parser_reads_the_bench_sizes():
    written = bench_wells()
    assert written[(6.06, 6.21)] == 8
    assert sum(written.values()) == 10


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_well_junctions_move_vrect_little(corner):
    without, with_wells = vrect(corner, 0), vrect(corner, 1)
    change = 1000 * (with_wells - without)
    print(f"wells: {corner} vrect {without:.4f} V without, {with_wells:.4f} V with, {change:+.1f} mV")
    assert 0.5 < without < 3.0 and 0.5 < with_wells < 3.0
    assert abs(change) < BOUND_MV
