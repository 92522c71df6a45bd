#!/usr/bin/env python3
"""Control overhead: the macro's current over a frame at two VRECT levels under the clamp's onset, plus the logic's."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "overhead"
LEVELS = ("1.3", "1.4")


class OverheadError(Exception):
    pass


def deck_text(source, includes):
    """The deck with the sign-off header and netlists after its title, and its own includes made absolute."""
    lines = source.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)\s*$", line)
        if match and not Path(match.group(1)).is_absolute():
            line = f".include {ROOT / match.group(1)}"
        body.append(line)
    return "\n".join([lines[0], *[f".include {path}" for path in includes], *body]) + "\n"


def read_figures(log, names):
    """Values printed as 'name = number' for each name; a missing or garbled one fails."""
    found = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.MULTILINE)
        if len(values) != 1:
            raise OverheadError(f"expected one line '{name} = ...', found {len(values)}")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise OverheadError(f"garbled value for {name}: {values[0]}") from None
    return found


def simulate(name, includes, folder, names):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(DECKS / f"{name}.sp", includes))
    print(f"overhead: simulating {deck}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or "Timestep too small" in log or re.search(r"^Error", log, re.MULTILINE):
        raise OverheadError(f"the {name} simulation failed; see {folder / (name + '.log')}")
    return read_figures(result.stdout, names)


def totals(macro, logic):
    """Overhead at each level: the macro's current and the logic's, both drawn from VRECT."""
    return {level: macro[f"macro_ua_{level}"] + logic for level in LEVELS}


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        pdk = os.environ["PDK_ROOT"]
    except KeyError as missing:
        raise OverheadError(f"{missing.args[0]} is not set; run this through signoff") from None
    cells = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    logic = simulate("logic", [header, cells], folder, ["logic_ua"])["logic_ua"]
    print(f"logic_ua = {logic:.4g}", flush=True)
    macro = simulate("macro", [header, netlist], folder, [f"macro_ua_{level}" for level in LEVELS])
    for level, total in totals(macro, logic).items():
        print(f"overhead: VRECT {level} V, macro {macro['macro_ua_' + level]:.4g} uA, logic {logic:.4g} uA", flush=True)
        print(f"i_ua = {total:.4g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except OverheadError as error:
        print(f"overhead: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
