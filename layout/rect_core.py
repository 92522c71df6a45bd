"""rect_core layout"""
import argparse
import json
from pathlib import Path

import gdstk

ACTIV, GATPOLY, CONT, PSD, NWELL, THICKOX = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
CUTS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
TEXT = 25

PITCH = 42.0
DIODE_Y = 70.0
SWITCH_Y = 34.0
TRACKS = ["vss", "parallel_h", "series_h", "b_in", "a_out", "vrect", "a_mid", "b_mid"]
TRACK_Y0, TRACK_STEP, TRACK_WIDTH = 52.0, 1.4, 0.6
TRACK_X = (-12.0, 185.0)
COUPLING_Y, STORAGE_Y = 82.0, 0.0

# stage units, A B B A from left to right
STAGES = [
    {"input": "vss", "pump": "a_pump1", "output": "a_mid"},
    {"input": "b_in", "pump": "b_pump1", "output": "b_mid"},
    {"input": "b_mid", "pump": "b_pump2", "output": "vrect"},
    {"input": "a_mid", "pump": "a_pump2", "output": "a_out"},
]


# nets of the extracted netlist, by the names used here
FLAT = {"a_pump1": "xa_pump1", "a_pump2": "xa_pump2", "a_mid": "xa_mid",
        "b_pump1": "xb_pump1", "b_pump2": "xb_pump2", "b_mid": "xb_mid"}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def cut_array(cell, layer, x0, y0, x1, y1, size, space):
    count_x = max(1, int((x1 - x0 + space) // (size + space)))
    count_y = max(1, int((y1 - y0 + space) // (size + space)))
    start_x = (x0 + x1 - count_x * size - (count_x - 1) * space) / 2
    start_y = (y0 + y1 - count_y * size - (count_y - 1) * space) / 2
    for i in range(count_x):
        for j in range(count_y):
            x, y = start_x + i * (size + space), start_y + j * (size + space)
            rect(cell, layer, x, y, x + size, y + size)


def stack(cell, x, y, bottom, top, half=0.6, first=None):
    """Pads on metals bottom..top (1 is Metal1, 6 is TopMetal1) around (x, y), with cuts between them.
    first limits the lowest cuts to a bar already drawn on the bottom metal."""
    for level in range(bottom, top + 1):
        size = max(half, 1.0) if level >= 5 and top == 6 else half
        if level == 1 and first:
            continue
        rect(cell, METALS[level - 1], x - size, y - size, x + size, y + size)
    for level in range(bottom, top):
        if level == 5:
            cut_array(cell, CUTS[4], x - 0.21, y - 0.21, x + 0.21, y + 0.21, 0.42, 0.42)
            continue
        x0, y0, x1, y1 = x - half + 0.05, y - half + 0.05, x + half - 0.05, y + half - 0.05
        if level == bottom and first:
            x0, y0 = max(x0, first[0] + 0.05), max(y0, first[1] + 0.02)
            x1, y1 = min(x1, first[2] - 0.05), min(y1, first[3] - 0.02)
        cut_array(cell, CUTS[level - 1], x0, y0, x1, y1, 0.19, 0.29)


def via_row(cell, x0, x1, y0, y1):
    """Via1 along an M1 bar, with a Metal2 bar over it."""
    cut_array(cell, CUTS[0], x0 + 0.05, y0 + 0.025, x1 - 0.05, y1 - 0.025, 0.19, 0.29)
    rect(cell, METALS[1], x0, y0 - 0.01, x1, y1 + 0.01)


def contacts(cell, x0, y0, x1, y1):
    cut_array(cell, CONT, x0, y0, x1, y1, 0.16, 0.2)


def device(path, name):
    library = gdstk.read_gds(str(path / f"{name}.gds"))
    return next(cell for cell in library.top_level() if cell.name == name)


def diode_unit(path):
    """sg13_lv_pmos w=40u ng=8 with gate, source and its own well joined on one top bar."""
    cell = device(path, "diode").copy("diode_unit")
    strips = [0.07 + 0.53 * i for i in range(9)]
    fingers = [0.34 + 0.53 * j for j in range(8)]

    # draw the gate bar and its contacts
    rect(cell, GATPOLY, fingers[0] - 0.08, 5.1, fingers[-1] + 0.23, 5.54)
    for x in fingers:
        rect(cell, CONT, x - 0.005, 5.25, x + 0.155, 5.41)
    rect(cell, PSD, -0.18, 5.0, 4.72, 5.64)

    # join sources to the gate bar, drains to their own
    for i, x in enumerate(strips):
        if i % 2 == 0:
            rect(cell, METALS[0], x, 5.0, x + 0.16, 5.45)
        else:
            rect(cell, METALS[0], x, -0.45, x + 0.16, 0.0)
    rect(cell, METALS[0], 0.07, 5.21, 5.25, 5.45)
    rect(cell, METALS[0], strips[1], -0.69, strips[7] + 0.16, -0.45)
    via_row(cell, 0.07, 5.25, 5.21, 5.45)
    via_row(cell, strips[1], strips[7] + 0.16, -0.69, -0.45)

    # tie the well beside the device
    rect(cell, ACTIV, 4.95, 0.0, 5.35, 5.0)
    contacts(cell, 5.07, 0.08, 5.23, 4.92)
    rect(cell, METALS[0], 5.05, 0.03, 5.25, 5.45)
    rect(cell, NWELL, -0.31, -0.31, 5.75, 5.9)
    return cell


def switch_unit(path, name, fingers, height, kind, ties):
    """Thick-oxide switch: gate bar on top, drain bar below, source on a Metal2 bar across the middle."""
    cell = device(path, name).copy(f"{name}_unit")
    pitch = 0.83
    strips = [0.07 + pitch * i for i in range(fingers + 1)]
    polys = [0.34 + pitch * j for j in range(fingers)]
    width = strips[-1] + 0.23
    middle = height / 2

    # draw the gate bar
    rect(cell, GATPOLY, polys[0] - 0.1, height + 0.1, polys[-1] + 0.55, height + 0.54)
    for x in polys:
        rect(cell, CONT, x + 0.145, height + 0.25, x + 0.305, height + 0.41)
    rect(cell, METALS[0], strips[0], height + 0.21, strips[-1] + 0.16, height + 0.45)

    # join drains below, sources on Metal2
    for i, x in enumerate(strips):
        if i % 2:
            rect(cell, METALS[0], x, -0.45, x + 0.16, 0.0)
        else:
            rect(cell, METALS[0], x - 0.05, middle - 0.145, x + 0.21, middle + 0.145)
            rect(cell, CUTS[0], x - 0.015, middle - 0.095, x + 0.175, middle + 0.095)
    rect(cell, METALS[0], strips[1], -0.69, strips[-2] + 0.16, -0.45)
    rect(cell, METALS[1], strips[0] - 0.1, middle - 0.2, strips[-1] + 0.26, middle + 0.2)

    # tie the body to the source bar
    sides = {"left": -0.71, "right": width + 0.38}
    for side in ties:
        left = sides[side]
        rect(cell, ACTIV, left, 0.0, left + 0.4, height)
        contacts(cell, left + 0.12, 0.08, left + 0.28, height - 0.08)
        rect(cell, METALS[0], left + 0.1, 0.03, left + 0.3, height - 0.03)
        rect(cell, METALS[0], left + 0.07, middle - 0.145, left + 0.33, middle + 0.145)
        rect(cell, CUTS[0], left + 0.105, middle - 0.095, left + 0.295, middle + 0.095)
        rect(cell, METALS[1], min(left, 0) - 0.05, middle - 0.2, max(left + 0.4, width) + 0.05, middle + 0.2)
        if kind == "n":
            rect(cell, PSD, left - 0.1, -0.1, left + 0.5, height + 0.1)
    low = min([sides[side] for side in ties] + [0.0]) - 0.62
    high = max([sides[side] + 0.4 for side in ties] + [width]) + 0.62
    rect(cell, THICKOX, low, -0.62, high, height + 0.62)
    if kind == "p":
        rect(cell, PSD, -0.18, -0.4, width + 0.18, height + 0.64)
        rect(cell, NWELL, low, -0.62, high, height + 0.62)
    return cell, {"gate": (strips[0], height + 0.21, strips[-1] + 0.16, height + 0.45),
                  "drain": (strips[1], -0.69, strips[-2] + 0.16, -0.45),
                  "source": (strips[0] - 0.1, middle - 0.2, strips[-1] + 0.26, middle + 0.2)}


def track_y(net):
    return TRACK_Y0 + TRACK_STEP * TRACKS.index(net)


def drop(cell, x, y, net):
    """Metal4 from a pad at (x, y) to the net's track, with Via3 on the track."""
    target = track_y(net)
    rect(cell, METALS[3], x - 0.3, min(y, target) - 0.3, x + 0.3, max(y, target) + 0.3)
    rect(cell, CUTS[2], x - 0.095, target - 0.095, x + 0.095, target + 0.095)


def capacitor_row(cell, unit, x_centers, y, size):
    for x in x_centers:
        cell.add(gdstk.Reference(unit, (snap(x - size / 2), snap(y))))


def build(devices):
    top = gdstk.Cell("rect_core")
    diode = diode_unit(devices)
    couple, store, small = (device(devices, name) for name in ("couple", "store", "input"))
    switch_a, pins_a = switch_unit(devices, "switch_a", 40, 10.0, "p", ["left", "right"])
    switch_b, pins_b = switch_unit(devices, "switch_b", 4, 5.0, "n", ["right"])
    switch_c, pins_c = switch_unit(devices, "switch_c", 8, 5.0, "p", ["right"])
    cells = [top, diode, couple, store, small, switch_a, switch_b, switch_c]
    wells = []

    # place both capacitor arrays, dummies at the ends
    centers = [PITCH * k + PITCH / 2 for k in range(-1, 5)]
    capacitor_row(top, couple, centers, COUPLING_Y, 36.5)
    capacitor_row(top, store, centers, STORAGE_Y, 25.8)

    # join rf plates, short the dummies
    middle = COUPLING_Y + 18.25
    rect(top, METALS[5], centers[0] - 18.0, middle - 2.0, centers[-1] + 18.0, middle + 2.0)
    for x in (0.0, 4 * PITCH):
        stack(top, x, middle, 5, 6, half=1.0)
        side = -1 if x == 0.0 else 1
        rect(top, METALS[4], min(x, x + side * 2.2), middle - 1.0, max(x, x + side * 2.2), middle + 1.0)

    # join vss plates, short the dummies
    middle = STORAGE_Y + 12.9
    rect(top, METALS[5], centers[0] - 12.5, middle - 2.0, 226.0, middle + 2.0)
    for x in (0.0, 4 * PITCH):
        stack(top, x, middle, 4, 6, half=1.0)
        side = -1 if x == 0.0 else 1
        rect(top, METALS[4], min(x, x + side * 7.6), middle - 1.0, max(x, x + side * 7.6), middle + 1.0)
        drop(top, x, middle, "vss")

    # place the input capacitor
    x_small = 4 * PITCH + 39.85 + 0.6 + 1.0
    y_small = COUPLING_Y + 14.0
    top.add(gdstk.Reference(small, (snap(x_small + 0.6), snap(y_small))))
    rect(top, METALS[4], 4 * PITCH + 39.0, y_small - 0.6, x_small + 1.0, y_small + 3.6)
    rect(top, METALS[5], 222.0, STORAGE_Y + 10.9, 226.0, y_small + 2.4)
    rect(top, METALS[5], x_small + 1.5, y_small + 0.6, 226.0, y_small + 2.4)

    # draw the bus tracks
    for net in TRACKS:
        y = track_y(net)
        rect(top, METALS[2], TRACK_X[0], y - TRACK_WIDTH / 2, TRACK_X[1], y + TRACK_WIDTH / 2)

    # place stage units
    # The output diode is mirrored, so its drain bar meets the pump diode's gate bar on one Metal2 wire.
    for k, stage in enumerate(STAGES):
        x0 = PITCH * k
        pump_x, output_x = x0 + 9.0, x0 + 25.0
        top.add(gdstk.Reference(diode, (pump_x, DIODE_Y)))
        top.add(gdstk.Reference(diode, (output_x, DIODE_Y + 4.76), x_reflection=True))
        wells += [(stage["pump"], diode), (stage["output"], diode)]
        bar_y = DIODE_Y + 5.33
        rect(top, METALS[1], pump_x + 0.07, bar_y - 0.13, output_x + 3.94, bar_y + 0.13)
        stack(top, x0 + 18.0, bar_y, 2, 5)
        rect(top, METALS[4], x0 + 17.0, bar_y, x0 + 19.0, COUPLING_Y - 0.3)

        low_y = DIODE_Y - 0.57
        stack(top, pump_x + 2.27, low_y, 2, 4)
        drop(top, pump_x + 2.27, low_y, stage["input"])
        stack(top, output_x + 2.6, low_y, 2, 5)
        rect(top, METALS[4], output_x + 1.6, STORAGE_Y + 25.8, output_x + 3.6, low_y)
        if stage["output"] in TRACKS:
            drop(top, output_x + 2.6, low_y, stage["output"])

    # place switches and drop their pins
    switches = [
        (switch_a, pins_a, 56.0, "parallel_h", "b_in", "a_out", (4.0, 8.0, 18.0)),
        (switch_b, pins_b, 100.0, "parallel_h", "b_in", "vss", (0.6, 2.2, 4.2)),
        (switch_c, pins_c, 114.0, "series_h", "a_out", "vrect", (1.0, 3.0, 6.6)),
    ]
    for unit, pins, x, gate, drain, source, pads in switches:
        top.add(gdstk.Reference(unit, (x, SWITCH_Y)))
        if unit is not switch_b:
            wells.append((source, unit))
        for pin, net, pad in zip(("gate", "drain", "source"), (gate, drain, source), pads):
            bar = pins[pin]
            y = SWITCH_Y + (bar[1] + bar[3]) / 2
            bottom = 2 if pin == "source" else 1
            first = (x + bar[0], SWITCH_Y + bar[1], x + bar[2], SWITCH_Y + bar[3]) if bottom == 1 else None
            stack(top, x + pad, y, bottom, 4, first=first)
            drop(top, x + pad, y, net)

    # label the ports
    ports = [("rf", 5, 0.0, COUPLING_Y + 18.25)]
    ports += [(net, 2, TRACK_X[0] + 0.5, track_y(net)) for net in ("vss", "vrect", "parallel_h", "series_h")]
    for text, level, x, y in ports:
        top.add(gdstk.Label(text, (x, y), layer=METALS[level][0], texttype=TEXT))

    library = gdstk.Library("rect_core", unit=1e-6, precision=1e-9)
    library.add(*cells)
    return library, [well_size(FLAT.get(net, net), cell) for net, cell in wells]


def well_size(net, cell):
    (x0, y0), (x1, y1) = gdstk.Cell("well").add(*cell.get_polygons(layer=NWELL[0], datatype=NWELL[1])).bounding_box()
    return {"net": net, "width": round(x1 - x0, 3), "height": round(y1 - y0, 3)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--devices", default="build/layout/devices", type=Path)
    parser.add_argument("--out", default="build/layout/rect_core.gds", type=Path)
    arguments = parser.parse_args()

    library, wells = build(arguments.devices)
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(arguments.out))
    arguments.out.with_suffix(".wells.json").write_text(json.dumps(wells, indent=1) + "\n")
    (x0, y0), (x1, y1) = library.top_level()[0].bounding_box()
    print(f"rect_core: {x1 - x0:.1f} x {y1 - y0:.1f} um, written to {arguments.out}")


if __name__ == "__main__":
    main()
