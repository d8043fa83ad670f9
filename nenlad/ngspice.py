# ----------------------------------------------------------------------------
# ngspice.py  Batch ngspice runs for the design tools
# ----------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import numpy as np

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = KIT / "models"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def write_spiceinit(run):
    """One thread per run and the kit's compiled models, in the run folder."""
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {KIT / 'osdi' / name}" for name in OSDI]
    (Path(run) / ".spiceinit").write_text("\n".join(lines) + "\n")


def corner_libraries(process, passive, capacitors=False):
    lines = [f".lib {MODELS / 'cornerMOShv.lib'} mos_{process}",
             f".lib {MODELS / 'cornerRES.lib'} res_{passive}"]
    if capacitors:
        lines.append(f".lib {MODELS / 'cornerCAP.lib'} cap_{passive}")
    return lines


def simulate(run, name, lines):
    """Run NAME.sp in the run folder and return the table that it writes to NAME.txt."""
    run = Path(run)
    deck = run / f"{name}.sp"
    data = run / f"{name}.txt"
    data.unlink(missing_ok=True)
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run, capture_output=True, text=True)
    if result.returncode != 0 or not data.exists():
        raise RuntimeError(f"ngspice failed on {deck}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return np.loadtxt(data)
