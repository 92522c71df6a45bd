"""Rectifier core netlist"""
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import core_netlist  # noqa: E402

GDS = ROOT / "build/layout/rect_core.gds"
WELLS = ROOT / "build/layout/rect_core.wells.json"

MAGIC = """* rect_core, extracted by Magic
.subckt rect_core rf vrect vss parallel_h series_h
X0 a p p p sg13_lv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.15u pre_layout=0
X1 p p a p sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.15u pre_layout=0
X2 b g vss vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X3 rf p cap_cmim l=36.5u w=36.5u
C0 p vss 1.5e-14
.ends rect_core
"""


def test_junction_of_a_diode_well():
    farads = core_netlist.junction_farads(6.06, 6.21)
    print(f"netlist: diode well {farads * 1e15:.2f} fF")
    assert farads == pytest.approx(19.82e-15, rel=1e-3)


def test_junction_grows_with_the_well():
    assert core_netlist.junction_farads(36.23, 11.24) > 3 * core_netlist.junction_farads(6.06, 6.21)


def test_fingers_join_in_either_orientation():
    text = core_netlist.build(MAGIC, [{"net": "p", "width": 6.06, "height": 6.21}])
    devices = [line for line in text.splitlines() if line.startswith("XM")]
    print("netlist: " + " | ".join(devices))
    assert len(devices) == 2
    diode = next(line for line in devices if "lv_pmos" in line)
    assert "w=10u" in diode and "ng=2" in diode
    assert "ad=1.9p" in diode and "as=2.65p" in diode
    assert "pd=10.76u" in diode and "ps=16.06u" in diode


def test_wiring_and_capacitors_are_kept():
    text = core_netlist.build(MAGIC, [{"net": "p", "width": 6.06, "height": 6.21}])
    assert "C0 p vss 1.5e-14" in text
    assert "X3 rf p cap_cmim" in text
    assert "Cwell0 p vss 1.98" in text
    assert text.splitlines()[-1].startswith(".ends")


def test_well_on_no_device_body_fails():
    with pytest.raises(ValueError, match="well net"):
        core_netlist.build(MAGIC, [{"net": "rf", "width": 6.06, "height": 6.21}])


def test_garbled_netlist_fails():
    with pytest.raises(ValueError):
        core_netlist.build(MAGIC.replace(".subckt rect_core", "* no subcircuit"), [])
    with pytest.raises(ValueError):
        core_netlist.build(MAGIC.replace("ad=0.95p", "ad=wide"), [])


def test_wells_file_matches_the_drawn_wells():
    gdstk = pytest.importorskip("gdstk")
    if not GDS.exists() or not WELLS.exists():
        pytest.fail("the layout is not built: run make layout")
    top = gdstk.read_gds(str(GDS)).top_level()[0]
    drawn = []
    for polygon in gdstk.boolean(top.get_polygons(layer=31, datatype=0), [], "or"):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        assert polygon.area() == pytest.approx((x1 - x0) * (y1 - y0)), "every well is a rectangle"
        drawn.append((round(x1 - x0, 2), round(y1 - y0, 2)))
    listed = [(round(well["width"], 2), round(well["height"], 2)) for well in json.loads(WELLS.read_text())]
    print(f"netlist: {len(drawn)} wells drawn, {len(listed)} listed")
    assert sorted(drawn) == sorted(listed)
