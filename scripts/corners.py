"""Corners of the locked limits, as ngspice header lines."""
import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if not os.environ.get("PDK_ROOT"):
    raise SystemExit("PDK_ROOT is not set")
PDK = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = PDK / "models"

with open(ROOT / "signoff" / "jamrect.limits.toml", "rb") as stream:
    CORNERS = tomllib.load(stream)["corner"]


def by_name(name):
    for corner in CORNERS:
        if corner["name"] == name:
            return corner
    raise KeyError(f"no corner {name}")


def header(corner):
    """Model, temperature and supply lines of one corner."""
    process = corner["process"]
    passive = {"res": corner.get("res", "typ"), "cap": corner.get("cap", "typ"), "hbt": corner.get("hbt", "typ")}
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{passive['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{passive['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{passive['hbt']}",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ])


def spiceinit(folder):
    """Write the .spiceinit that loads the kit's compiled models."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {PDK}/osdi/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
