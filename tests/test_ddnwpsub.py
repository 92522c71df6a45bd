"""The isolbox stand-in for the kit's well diode, against ddnwpsub itself.

signoff's netlist reader knows no ddnwpsub, so the blocks write each isolated n-well's
junction as the kit's isolbox with its p-well terminal on the n-well. This deck shows
that the two draw the same current and hold the same charge.
"""
import os
import re
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


def run_deck(folder, temp):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    deck = folder / "equivalence.sp"
    text = (CASES / "ddnwpsub_equivalence.sp").read_text()
    deck.write_text(text.replace("{models}", str(models)).replace("{temp}", str(temp)).replace("{out}", str(folder)))
    print(f"running the well-diode equivalence deck at {temp} C", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [[float(word) for word in line.split()] for line in (folder / "current.txt").read_text().splitlines() if line.strip()]
    charge = {name: float(value) for name, value in re.findall(r"^(kit_c|box_c) = (\S+)$", result.stdout, re.MULTILINE)}
    return rows, charge


@pytest.mark.parametrize("temp", [-40, 25, 85])
def test_isolbox_stand_in_equals_ddnwpsub(tmp_path, temp):
    rows, charge = run_deck(tmp_path, temp)
    assert len(rows) == 63
    for row in rows:
        kit, box = row[1], row[3]
        assert box == pytest.approx(kit, rel=1e-6, abs=1e-18)
    # forward current at -0.6 V, so the comparison is not of two zeros
    assert abs(rows[0][1]) > 1e-12
    assert charge["box_c"] == pytest.approx(charge["kit_c"], rel=1e-6)
    assert abs(charge["kit_c"]) > 1e-9
