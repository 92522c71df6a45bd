"""Thin-oxide terminal pairs of a flattened deck"""
import argparse
import sys
from collections import OrderedDict
from pathlib import Path


def read_lines(paths):
    lines = []
    for path in paths:
        for line in path.read_text().lower().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return lines


def parse(lines):
    subcircuits, top, current = {}, [], None
    for line in lines:
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = (words[1], [word for word in words[2:] if "=" not in word], [])
            subcircuits[words[1]] = current
        elif words[0] == ".ends":
            current = None
        elif words[0][0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            (current[2] if current else top).append((words[0], nodes[:-1], nodes[-1]))
    return subcircuits, top


def thin_devices(subcircuits, instances, path="", mapping=None):
    mapping = mapping or {}
    for name, nodes, model in instances:
        full = f"{path}.{name}" if path else name
        resolved = ["0" if node == "0" else mapping.get(node, f"{path}.{node}" if path else node) for node in nodes]
        if model.startswith("sg13_lv_"):
            yield full, resolved
        elif model in subcircuits:
            _, ports, body = subcircuits[model]
            yield from thin_devices(subcircuits, body, full, dict(zip(ports, resolved)))


def voltage(first, second):
    if first == "0":
        return f"v({second})"
    if second == "0":
        return f"v({first})"
    return f"v({first})-v({second})"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", type=Path, nargs="+", help="the run's netlist files, top level last")
    arguments = parser.parse_args()
    subcircuits, top = parse(read_lines(arguments.deck))
    groups, seen, nodes, count = OrderedDict(), set(), set(), 0
    for device, terminals in thin_devices(subcircuits, top):
        count += 1
        unique = list(dict.fromkeys(terminals))
        nodes.update(node for node in unique if node != "0")
        for i, first in enumerate(unique):
            for second in unique[i + 1:]:
                pair = tuple(sorted((first, second)))
                if pair not in seen:
                    seen.add(pair)
                    groups.setdefault(device.rsplit(".", 1)[0], []).append(voltage(*pair))
    if not count:
        sys.exit("thin_oxide_pairs: no sg13_lv device found")
    print("* thin-oxide terminal pairs of the clamp deck, written by scripts/thin_oxide_pairs.py")
    print(f"thin_oxide_pairs: {count} devices, {len(seen)} pairs, {len(nodes)} nodes", file=sys.stderr)
    saved = [f"v({node})" for node in sorted(nodes)]
    print(".save " + " ".join(saved[:8]))
    for start in range(8, len(saved), 8):
        print("+ " + " ".join(saved[start:start + 8]))
    print(".control")
    for n, (block, pairs) in enumerate(groups.items()):
        print(f"* {block}")
        print("set thin_pairs = ( " + ("$thin_pairs " if n else "") + " ".join(pairs) + " )")
    print(".endc")


if __name__ == "__main__":
    main()
