#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  Datasheet curves from ngspice runs
# ----------------------------------------------------------------------------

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
from nenlad.ngspice import corner_libraries, simulate, write_spiceinit

RUN = ROOT / "build" / "plots"
OUT = ROOT / "doc"

CORNERS = {
    "typical": ("tt", "typ", 27,  3.3),
    "slow":    ("ss", "wcs", -40, 2.0),
    "fast":    ("ff", "bcs", 125, 3.6),
}
CIRCUITS = ["nenlad_pd", "nenlad_ladder", "nenlad_mirror", "nenlad_sinks", "nenlad"]

# Last commit without the peak-drain cascode and the gate-line filter
BEFORE_REPAIR = "abf279d"


def header(corner, circuits=ROOT / "circuit"):
    process, passive, temp, _ = CORNERS[corner]
    lines = [f"* plot {corner}"] + corner_libraries(process, passive, capacitors=True)
    lines += [f".temp {temp}", ".option method=gear reltol=1e-4"]
    lines += [f".include {Path(circuits) / (name + '.spice')}" for name in CIRCUITS]
    return lines + [f".include {ROOT / 'bench' / 'load.spice'}"]


def macro_with_loads():
    """The macro with a current sense and the next-stage load on each output."""
    lines = ["XDUT VDD 0 PD IOUT1 IOUT2 IOUT3 IOUT4 nenlad"]
    for k in range(1, 5):
        lines += [f"VS{k} LD{k} IOUT{k} 0", f"XL{k} VDD 0 LD{k} nenlad_load"]
    return lines


# ----------------------------------------------------------------------------
# Output against supply
# ----------------------------------------------------------------------------

def output_versus_supply(corner):
    lines = header(corner) + [
        # Power-up, then a slow ramp, as in bench/linereg.spice, since the
        # first point of a DC sweep can settle in the off state
        "VSUP SUP 0 PWL(0 0 10u 2.0 200u 2.0 4.2m 3.6)", "RSUP SUP VDD 10", "RPD PD 0 10k",
    ] + macro_with_loads() + [
        ".control", "tran 1u 4.2m", "linearize v(VDD) i(VS1)",
        f"wrdata supply_{corner}.txt v(VDD) i(VS1)", ".endc", ".end"]
    table = simulate(RUN, f"supply_{corner}", lines)
    ramp = table[:, 0] >= 200e-6
    return table[ramp, 1], table[ramp, 3]


def plot_supply():
    figure, axis = plt.subplots(figsize=(5.0, 3.2), dpi=110)
    for corner in CORNERS:
        vdd, iout = output_versus_supply(corner)
        ripple = (iout.max() - iout.min()) / iout.mean() * 100
        axis.plot(vdd, iout * 1e6, label=f"{corner} ({ripple:.1f}% p-p)")
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("IOUT1 (uA)")
    axis.set_yscale("log")
    axis.set_title("Output against supply, schematic")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "output_vs_supply.png")


# ----------------------------------------------------------------------------
# Peak currents against input current
# ----------------------------------------------------------------------------

def plot_peaks():
    # The ladder is driven from an ideal current into TOP, its peak drains held
    # at 2.0 V, so the curves run past M1's own saturation limit.
    lines = header("typical") + [
        "VDD VDD 0 3.3", "VPDG PDG 0 3.3", "VPDN PDN 0 0",
        "IIN 0 XLADDER.TOP 1u",
        "XLADDER VDD 0 PDG PDN P1 P2 P3 P4 nenlad_ladder",
        "VD D 0 2.0", "VP1 D P1 0", "VP2 D P2 0", "VP3 D P3 0", "VP4 D P4 0",
        ".control", "dc IIN 0.05u 12u 0.05u",
        "wrdata peaks.txt i(VP1) i(VP2) i(VP3) i(VP4) v(XLADDER.FOOT)", ".endc", ".end",
    ]
    lines = [line.replace("IIN 0 XLADDER.TOP 1u", "IIN 0 TOPX 1u\nVTOP TOPX XLADDER.TOP 0") for line in lines]
    table = simulate(RUN, "peaks", lines)
    iin = table[:, 0]
    currents = table[:, [1, 3, 5, 7]]
    figure, axis = plt.subplots(figsize=(5.0, 3.2), dpi=110)
    for k in range(4):
        axis.plot(iin * 1e6, currents[:, k] * 1e6, label=f"M{k + 2}")
    axis.plot(iin * 1e6, currents.sum(axis=1) * 1e6, "k", label="ISUM")
    axis.set_xscale("log")
    axis.set_xlabel("Iin (uA)")
    axis.set_ylabel("Drain current (uA)")
    axis.set_title("Peak currents, typical, schematic")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "peak_currents.png")


# ----------------------------------------------------------------------------
# Supply rejection, before and after the repair
# ----------------------------------------------------------------------------

def circuits_before():
    folder = RUN / "before"
    folder.mkdir(parents=True, exist_ok=True)
    for name in CIRCUITS:
        (folder / f"{name}.spice").write_text(git_show(f"circuit/{name}.spice"))
    return folder


def git_show(path, revision=BEFORE_REPAIR):
    return subprocess.run(["git", "show", f"{revision}:{path}"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout


def configuration_options(text):
    """ngspice options of a sign-off configuration, with the bench's own iteration limit."""
    return tomllib.loads(text)["spice"]["options"] + " itl1=1000"


def rejection(corner, circuits, name, options):
    # As in bench/supply_rejection.spice: the AC analysis after a settled
    # transient, its operating point held against the transient's end
    lines = header(corner, circuits) + [
        f".option {options}",
        f"VSUP SUP 0 DC {CORNERS[corner][3]} AC 1", "RSUP SUP VDD 10", "RPD PD 0 10k",
    ] + macro_with_loads() + [
        ".control", "tran 1u 250u uic", "meas tran settled avg i(VS1) from=230u to=250u",
        "op", "let dc1 = i(VS1)", "ac dec 10 10 10meg",
        "let ripple = 100*mag(i(VS1))/mag(v(VDD))/abs(op1.dc1)",
        "let op_error = 0*ripple + 100*abs(op1.dc1/tran1.settled - 1)",
        f"wrdata {name}.txt ripple op_error", ".endc", ".end"]
    table = simulate(RUN, name, lines)
    if table[0, 3] > 1:
        raise RuntimeError(f"{name}: operating point {table[0, 3]:.3g} % off the settled transient")
    return table[:, 0], table[:, 1]


def plot_rejection():
    before = circuits_before()
    before_options = configuration_options(git_show("signoff/nenlad.toml"))
    options = configuration_options((ROOT / "signoff" / "nenlad.toml").read_text())
    figure, axis = plt.subplots(figsize=(5.0, 3.4), dpi=110)
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        frequency, ripple = rejection(corner, before, f"rejection_before_{corner}", before_options)
        axis.loglog(frequency, ripple, color=colour, linestyle="--", linewidth=1)
        frequency, ripple = rejection(corner, ROOT / "circuit", f"rejection_{corner}", options)
        band = frequency <= 1.01e6
        axis.loglog(frequency, ripple, color=colour, label=f"{corner} (peak {ripple[band].max():.1f} %/V)")
    axis.axhline(20, color="black", linewidth=0.8)
    axis.axvline(1e6, color="grey", linewidth=0.6)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("IOUT1 ripple (% per V of supply)")
    axis.set_title("Supply rejection, schematic, dashed before repair")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "supply_rejection.png")


def main():
    RUN.mkdir(parents=True, exist_ok=True)
    write_spiceinit(RUN)
    plot_supply()
    plot_peaks()
    plot_rejection()
    return 0


if __name__ == "__main__":
    sys.exit(main())
