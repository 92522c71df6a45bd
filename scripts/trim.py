#!/usr/bin/env python3
"""Trim procedure: the code whose output lies nearest 1.2 V at the typical corner."""
import os
import re
import subprocess
import sys
from pathlib import Path

TARGET = 1.2
# code (trim1, trim0) and its nominal offset in mV
CODES = {"00": 0, "01": 25, "10": -50, "11": -25}
ROOT = Path(__file__).resolve().parent.parent
SHIPPED = ROOT / "benches" / "lib" / "trim.sp"

DECK = """* jamrect trim search
.include {header}
.include {netlist}
.include {root}/cells/ldo.sp

* supply, system reference and bias
vrect vrect 0 1.8
vrefsys vrefsys 0 0.6
rref vrefsys vref 10k
ibias 0 ibias 100n

* load and trim pins from VOUT
.param bit1=0 bit0=0
bload vout 0 i={{10u*tanh(v(vout)/0.1)}}
cload vout 0 20p
btrim1 trim1 0 v={{bit1*v(vout)}}
btrim0 trim0 0 v={{bit0*v(vout)}}

xldo vrect vout 0 vref ibias 0 trim0 trim1 ldo
.option rshunt=1e10

* Each point ends a DC sweep of VRECT from 1.0 V, so the solver follows the regulator
* up from dropout and needs no node set.
.control
save v(vout)
{runs}.endc
.end
"""

RUN = """alterparam bit1 = {bit1}
alterparam bit0 = {bit0}
reset
dc vrect 1.0 1.8 0.01
let last = length(v(vout)) - 1
let vend = v(vout)[last]
echo "vout_code_{code} = $&vend"
destroy all
"""


class TrimError(Exception):
    pass


def deck_text(header, netlist):
    runs = "".join(RUN.format(bit1=code[0], bit0=code[1], code=code) for code in CODES)
    return DECK.format(header=header, netlist=netlist, root=ROOT, runs=runs)


def read_outputs(log):
    """Output voltage of every code from the simulator's log; a missing or garbled line fails."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^vout_code_(\d\d) = (\S+)\s*$", line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise TrimError(f"garbled output for code {match.group(1)}: {line.strip()}") from None
        if not 0.0 < value < 3.0:
            raise TrimError(f"output of code {match.group(1)} out of range: {value}")
        found[match.group(1)] = value
    missing = [code for code in CODES if code not in found]
    if missing:
        raise TrimError(f"no output for code {', '.join(missing)}")
    return found


def pick(outputs):
    """Code nearest the target, and the errors in mV before trim (code 00) and after."""
    code = min(CODES, key=lambda name: (abs(outputs[name] - TARGET), name))
    return code, 1e3 * (outputs["00"] - TARGET), 1e3 * (outputs[code] - TARGET)


def shipped_code(path=SHIPPED):
    """The code that the benches apply, from its .param line."""
    text = Path(path).read_text()
    match = re.search(r"^\.param trim1_bit=([01]) trim0_bit=([01])\s*$", text, re.MULTILINE)
    if not match:
        raise TrimError(f"{path} has no line '.param trim1_bit=B trim0_bit=B'")
    return match.group(1) + match.group(2)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise TrimError(f"{missing.args[0]} is not set; run this through signoff") from None
    deck = folder / "trim.sp"
    deck.write_text(deck_text(header, netlist))
    print(f"trim: simulating the four codes in {deck}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (folder / "trim.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TrimError(f"ngspice exited with {result.returncode}; see {folder / 'trim.log'}")
    outputs = read_outputs(result.stdout)
    for code, value in outputs.items():
        print(f"trim: code {code} gives {value:.4f} V", flush=True)
    code, before, after = pick(outputs)
    print(f"trim: code {code} picked", flush=True)
    print(f"error_before_mv = {abs(before):.3f}")
    print(f"error_after_mv = {abs(after):.3f}")
    print(f"code = {int(code, 2)}")
    print(f"shipped_is_picked = {int(shipped_code() == code)}")


if __name__ == "__main__":
    try:
        main()
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
