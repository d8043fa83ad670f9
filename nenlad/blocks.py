# ----------------------------------------------------------------------------
# blocks.py  Block and macro runs for the error and noise model
# ----------------------------------------------------------------------------

import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        """The corner that signoff hands to a command bench."""
        names = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                 "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise RuntimeError(f"not set: {', '.join(missing)}")
        env = os.environ
        return cls(env["SIGNOFF_CORNER"], env["SIGNOFF_PROCESS"], float(env["SIGNOFF_VDD"]),
                   float(env["SIGNOFF_TEMP"]), Path(env["SIGNOFF_HEADER"]),
                   Path(env["SIGNOFF_NETLIST"]), Path(env["SIGNOFF_DIR"]))


def read_table(path):
    """A wrdata table written with wr_singlescale and wr_vecnames, by column name."""
    path = Path(path)
    if not path.exists():
        raise RuntimeError(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names:
        raise RuntimeError(f"{path.name} has no header line")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise RuntimeError(f"{path.name} cannot be read: {error}") from error
    if data.shape[0] == 0 or data.shape[1] != len(names):
        raise RuntimeError(f"{path.name} has {data.shape[1]} columns for {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path.name} holds a value that is not a number")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def run_deck(corner, name, deck, parameters=None, outputs=(), wait=True):
    """Write NAME.sp (header, cells, deck, parameters) in the corner's folder and run it.

    Returns the tables that the deck writes, by file name, or the process when
    wait is false (collect it with finish()).
    """
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    lines = [f"* NENLAD model run {name} at {corner.name}",
             f".include {corner.header}",
             f".include {corner.netlist}"]
    lines += [f".param {key}={value}" for key, value in (parameters or {}).items()]
    lines += [f".include {ROOT / deck if not Path(deck).is_absolute() else deck}", ".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT)
    process.run_name, process.outputs, process.folder, process.log = name, outputs, folder, log
    return finish(process) if wait else process


def finish(process):
    """Wait for a run, fail on any ngspice error, and read its tables."""
    process.wait()
    process.log.close()
    text = (process.folder / f"{process.run_name}.log").read_text()
    failed = process.returncode != 0 or any(
        word in text for word in ("Error", "error:", "Simulation interrupted", "doAnalyses", "aborted"))
    if failed:
        raise RuntimeError(f"ngspice failed on {process.run_name}.sp:\n{text[-1500:]}")
    return {output: read_table(process.folder / output) for output in process.outputs}
