"""rect_core netlist with well junctions"""
import argparse
import json
import re
import sys
from collections import defaultdict
from pathlib import Path

# kit ddnwpsub at zero bias: bottom (F/um2), sidewall (F/um) and its fixed corner term (F)
BOTTOM_F = 70.13e-18
SIDEWALL_F = 471.3008e-18
CORNER_F = 389.8354e-18 * 14.4

SCALE = {"p": 1e-12, "u": 1e-6, "n": 1e-9, "f": 1e-15, "": 1.0}


def number(text):
    found = re.fullmatch(r"([-+\d.eE]+)([punf]?)", text)
    if not found:
        raise ValueError(f"cannot read the value {text!r}")
    return float(found[1]) * SCALE[found[2]]


def junction_farads(width, height):
    return BOTTOM_F * width * height + SIDEWALL_F * 2 * (width + height) + CORNER_F


def merge_fingers(lines):
    """Join the fingers that Magic writes one by one into the kit's multi-finger device."""
    groups, order, others = defaultdict(lambda: defaultdict(float)), [], []
    for line in lines:
        words = line.split()
        if not (words and words[0][0] in "Xx" and len(words) > 5 and re.fullmatch(r"sg13_[lh]v_[np]mos", words[5])):
            others.append(line)
            continue
        drain, gate, source, body, model = words[1:6]
        values = dict(word.split("=", 1) for word in words[6:])
        key = (model, tuple(sorted((drain, source))), gate, body, values["l"], values["w"])
        if key not in groups:
            order.append(key)
        total = groups[key]
        total["count"] += 1
        total["area " + drain] += number(values["ad"])
        total["area " + source] += number(values["as"])
        total["perimeter " + drain] += number(values["pd"])
        total["perimeter " + source] += number(values["ps"])

    devices = []
    for n, key in enumerate(order):
        model, (one, other), gate, body, length, width = key
        total, count = groups[key], int(groups[key]["count"])
        devices.append(f"XM{n} {one} {gate} {other} {body} {model} w={number(width) * count * 1e6:.6g}u l={length} ng={count}"
                       f" ad={total['area ' + one] * 1e12:.6g}p as={total['area ' + other] * 1e12:.6g}p"
                       f" pd={total['perimeter ' + one] * 1e6:.6g}u ps={total['perimeter ' + other] * 1e6:.6g}u pre_layout=0")
    return devices, others


def build(magic_text, wells, substrate="vss"):
    lines = magic_text.splitlines()
    start = next((i for i, line in enumerate(lines) if line.lower().startswith(".subckt rect_core")), None)
    end = next((i for i, line in enumerate(lines) if line.lower().startswith(".ends")), None)
    if start is None or end is None or end < start:
        raise ValueError("no .subckt rect_core in the extracted netlist")
    devices, others = merge_fingers(lines[start + 1:end])
    if not devices:
        raise ValueError("the extracted netlist holds no MOS device")

    # check each well against a device body
    bodies = {line.split()[4] for line in devices if "_pmos" in line}
    junctions = []
    for n, well in enumerate(wells):
        if well["net"] not in bodies:
            raise ValueError(f"no p-channel device has its body on the well net {well['net']}")
        farads = junction_farads(well["width"], well["height"])
        junctions.append(f"Cwell{n} {well['net']} {substrate} {farads:.6g}")

    header = ["* rect_core, extracted by the project: Magic's netlist with its fingers joined and the n-well junctions added"]
    return "\n".join(header + lines[start:start + 1] + devices + others + junctions + lines[end:end + 1]) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("magic", type=Path)
    parser.add_argument("wells", type=Path)
    parser.add_argument("--out", default="build/layout/rect_core.spice", type=Path)
    arguments = parser.parse_args()

    try:
        text = build(arguments.magic.read_text(), json.loads(arguments.wells.read_text()))
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"core_netlist: {error}")
    arguments.out.write_text(text)
    added = sum(junction_farads(well["width"], well["height"]) for well in json.loads(arguments.wells.read_text()))
    print(f"core_netlist: {text.count(' ng=')} devices, {added * 1e15:.1f} fF of well junctions, written to {arguments.out}")


if __name__ == "__main__":
    main()
