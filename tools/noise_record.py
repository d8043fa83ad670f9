#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise_record.py  Model noise cascade against the macro's .noise
# ----------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from nenlad import model as nm
from nenlad import noise
from nenlad.blocks import Corner, read_table, run_deck

CONFIG = "signoff/nenlad.toml"
LIMITS = ROOT / "signoff" / "nenlad.limits.toml"
SIM = ROOT / "build" / "signoff" / "nenlad.sim.model"
RECORD = ROOT / "build" / "noise_record"
PLOT = ROOT / "doc" / "noise_spectrum.png"
CORNERS = ("typical", "slow", "fast")
OP_LIMIT_PCT = 1.0

SHARE_COLOURS = {"ladder": "tab:blue", "mirror": "tab:orange", "sinks": "tab:green"}


def corners():
    data = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in data["corner"]}


def figure_line(text, name):
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise RuntimeError(f"{name} was not printed")
    return float(match.group(1))


# ----------------------------------------------------------------------------
# Runs at one corner
# ----------------------------------------------------------------------------

def run_corner(name, entry):
    """signoff's model bench, then the noise fit and the macro .noise in its run folder."""
    result = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", name], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout.strip().splitlines()[0] if result.stdout.strip() else "", flush=True)
    if result.returncode != 0:
        raise RuntimeError(f"signoff sim model --corner {name} failed:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")

    folder = SIM / "spec" / "model" / name
    corner = Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                    folder / "header.spice", folder / "cells.spice", folder)
    environment = dict(os.environ,
                       SIGNOFF_CORNER=name, SIGNOFF_PROCESS=corner.process,
                       SIGNOFF_VDD=str(corner.vdd), SIGNOFF_TEMP=str(corner.temp),
                       SIGNOFF_HEADER=str(corner.header), SIGNOFF_NETLIST=str(corner.netlist),
                       SIGNOFF_DIR=str(folder), SPICE_USERINIT_DIR=str(SIM / "spice"))

    # The model was just fitted without noise, and the macro ramp is not needed again
    result = subprocess.run([sys.executable, "-m", "nenlad.model_bench", "--noise", "--no-macro"],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"model_bench --noise failed at {name}:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
    model_na = figure_line(result.stdout, "model_noise_na")

    os.environ["SPICE_USERINIT_DIR"] = str(SIM / "spice")
    run_deck(corner, "noise_macro", "bench/model/noise_macro.spice", {"vdd_v": corner.vdd}, ["noise_macro.txt"])
    op_error = figure_line((folder / "noise_macro.log").read_text(), "op_error_pct")
    if op_error > OP_LIMIT_PCT:
        raise RuntimeError(f"macro operating point {op_error:.3f} % off the settled transient at {name}")

    keep = RECORD / name
    keep.mkdir(parents=True, exist_ok=True)
    for file in ("model.json", "noise_macro.txt", "noise_macro.log"):
        shutil.copy(folder / file, keep / file)
    print(f"{name}: model_noise_na = {model_na:.4f}, macro op_error_pct = {op_error:.2e}", flush=True)


def read_corner(name):
    """The stored model record and macro spectrum of one corner."""
    record = nm.load(RECORD / name / "model.json").noise
    if not record:
        raise RuntimeError(f"{name}: model.json holds no noise record")
    table = read_table(RECORD / name / "noise_macro.txt")
    frequency, macro = noise.check_spectrum(table["frequency"], table["onoise_spectrum"], f"{name} macro")
    return record, frequency, macro


# ----------------------------------------------------------------------------
# Table and plot
# ----------------------------------------------------------------------------

def print_table(results):
    print(f"{'corner':<9}{'model_na':>10}{'macro_na':>10}{'diff_pct':>10}")
    for name, (record, frequency, macro) in results.items():
        macro_na = noise.band_rms(frequency, macro) * 1e9
        difference = (record["rms_na"] - macro_na) / macro_na * 100
        print(f"{name:<9}{record['rms_na']:>10.4f}{macro_na:>10.4f}{difference:>+10.2f}")


def plot(results):
    figure, axes = plt.subplots(1, len(results), figsize=(7.0, 4.5), dpi=100, sharey=True)
    for axis, (name, (record, frequency, macro)) in zip(np.atleast_1d(axes), results.items()):
        grid = np.asarray(record["frequency_hz"])
        for block, share in noise.shares(record).items():
            axis.loglog(grid, share * 1e12, color=SHARE_COLOURS[block], linewidth=0.8, label=block)
        axis.loglog(frequency, macro * 1e12, color="black", linewidth=1.6, label="macro")
        axis.loglog(grid, np.asarray(record["density_a"]["output"]) * 1e12, color="tab:red",
                    linestyle="--", linewidth=1.2, label="model")
        macro_na = noise.band_rms(frequency, macro) * 1e9
        axis.set_title(f"{name}\nmodel {record['rms_na']:.3f}, macro {macro_na:.3f} nA", fontsize=8)
        axis.set_xlabel("Frequency (Hz)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, which="major", alpha=0.3)
    axes[0].set_ylabel("IOUT1 noise (pA/sqrt(Hz))", fontsize=8)
    axes[0].legend(fontsize=7, loc="lower left")
    figure.suptitle("IOUT1 current noise, estimate from .noise, rms over 1 Hz to 100 kHz", fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOT, pil_kwargs={"optimize": True})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model noise cascade against the macro's .noise at every corner.")
    parser.add_argument("--replot", action="store_true", help="plot the stored runs in build/noise_record only")
    arguments = parser.parse_args(argv)

    table = corners()
    if not arguments.replot:
        for name in CORNERS:
            run_corner(name, table[name])
    results = {name: read_corner(name) for name in CORNERS}
    print_table(results)
    plot(results)
    print(f"wrote {PLOT.relative_to(ROOT)} ({PLOT.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
