#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# refine_ladder.py  ngspice refinement of the peak ladder
# ----------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import linprog, minimize

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nenlad.devices import mos, rhigh, rhigh_length, rhigh_ohms
from nenlad.ngspice import corner_libraries, simulate, write_spiceinit

RUN = Path("build/refine")

# Corners and crossings, (process, resistor and capacitor corner, temperature)
CASES = {
    "typical":    ("tt", "typ", 27),
    "slow":       ("ss", "wcs", -40),
    "fast":       ("ff", "bcs", 125),
    "ss_bcs_125": ("ss", "bcs", 125),
    "ff_wcs_m40": ("ff", "wcs", -40),
    "ss_wcs_125": ("ss", "wcs", 125),
    "tt_m40":     ("tt", "typ", -40),
    "tt_125":     ("tt", "typ", 125),
}

STEP_LOW, STEP_HIGH = 2.6, 3.0
M1_MARGIN_V = 0.08
HEIGHT_FLOOR = 0.15
IIN_TYPICAL = 4.0e-6
RIN_BENDS = 8
PDG_LOW_V = 0.9
EVALUATIONS = 220


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def header(case):
    process, passive, temp = CASES[case]
    return [f"* refine {case}"] + corner_libraries(process, passive) + [
        f".temp {temp}", ".option method=gear reltol=1e-4"]


def sweep_table(name, lines, columns):
    table = simulate(RUN, name, lines)
    return table[:, 0], table[:, 1::2][:, :columns]


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def ladder_lines(design, unit_width, drains):
    length = design["length"]
    taps = ["TOP", "T1", "T2", "T3", "FOOT"]
    lines = [mos("XM1", "FOOT", "TOP", "0", "0", "nmos", design["m1_width"], length, design["m1_fingers"])]
    for k in range(4):
        lines.append(rhigh(f"XR{k + 1}", taps[k], taps[k + 1], design["ladder"][k]))
        lines.append(mos(f"XM{k + 2}", f"D{k}", taps[k + 1], "0", "0", "nmos", unit_width, length))
        lines.append(f"VP{k} {drains} D{k} 0")
    return lines


def supply_sweep(design, case):
    """Unit peak currents over VDD, drains held 1 V below VDD as at ISUM."""
    unit = 10.0 * design["length"] / 10.0
    lines = header(case) + [
        "VDD VDD 0 3.3", f"VPDG PDG 0 {PDG_LOW_V}",
        mos("XMPD", "NIN", "PDG", "VDD", "VDD", "pmos", 20, 1),
        rhigh("XRIN", "NIN", "TOPS", design["rin"], RIN_BENDS),
        "VIIN TOPS TOP 0",
        "EDRAIN DX 0 VDD 0 1", "VDROP DX DD 1.0",
    ] + ladder_lines(design, unit, "DD") + [
        ".save all @n.xm1.nsg13_hv_nmos[vdss]",
        ".control", "dc VDD 2.0 3.6 0.05",
        f"wrdata sweep_{case}.txt i(VIIN) v(FOOT) @n.xm1.nsg13_hv_nmos[vdss] "
        + " ".join(f"i(VP{k})" for k in range(4)),
        ".endc", ".end"]
    vdd, values = sweep_table(f"sweep_{case}", lines, 7)
    return dict(vdd=vdd, iin=values[:, 0], foot=values[:, 1], margin=values[:, 1] - values[:, 2],
                unit=values[:, 3:7])


def intrinsic_peaks(design, case="typical"):
    """Peak positions with M1 held saturated by a loop, so every tap peaks."""
    unit = 10.0 * design["length"] / 10.0
    lines = header(case) + [
        "IIN 0 M1A 1u", "VAM M1A M1D 0", "ETOP TOP 0 M1D REF 1000", "VREF REF 0 1.0",
        mos("XM1", "M1D", "TOP", "0", "0", "nmos", design["m1_width"], design["length"], design["m1_fingers"]),
        "FSINK FOOT NEG VAM 1", "VNEG NEG 0 -20", "VDRAIN DD 0 2.0",
    ] + ladder_lines(design, unit, "DD")[1:] + [
        ".control", "dc IIN 0.02u 40u 0.02u",
        f"wrdata peaks_{case}.txt " + " ".join(f"i(VP{k})" for k in range(4)),
        ".endc", ".end"]
    iin, values = sweep_table(f"peaks_{case}", lines, 4)
    return iin[np.argmax(values, axis=0)], values.max(axis=0)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def ripple_pct(current):
    return (current.max() - current.min()) / current.mean() * 100.0


def flattest_widths(sweeps, floors):
    """Unit-width multiples giving the least worst ripple, typical mean of 1 A,
    each at least its floor."""
    low, high, best = 0.0, 100.0, None
    for _ in range(40):
        trial = 0.5 * (low + high)
        rows = []
        for sweep in sweeps:
            unit = sweep["unit"]
            mean = unit.mean(axis=0)
            for i in range(len(unit)):
                for j in range(len(unit)):
                    if i != j:
                        rows.append(unit[i] - unit[j] - trial / 100.0 * mean)
        result = linprog(np.zeros(4), A_ub=np.array(rows), b_ub=np.zeros(len(rows)),
                         A_eq=[sweeps[0]["unit"].mean(axis=0)], b_eq=[1.0],
                         bounds=[(floor, None) for floor in floors], method="highs")
        if result.status == 0:
            high, best = trial, result.x
        else:
            low = trial
    return best, high


def design_from(x, base):
    design = dict(base)
    design["rin"] = float(np.exp(x[0]))
    design["ladder"] = [max(0.3, rhigh_length(ohms)) for ohms in np.exp(x[1:])]
    return design


def score(x, base, coarse=True):
    design = design_from(x, base)
    sweeps = [supply_sweep(design, case) for case in CASES]
    if coarse:
        for sweep in sweeps:
            for key in sweep:
                sweep[key] = sweep[key][::2]
    # Every peak keeps a height of at least HEIGHT_FLOOR of the typical sum
    peaks, heights = intrinsic_peaks(design)
    steps = peaks[:-1] / peaks[1:]
    widths, worst = flattest_widths(sweeps, HEIGHT_FLOOR / heights)
    if widths is None:
        return 1e3, design, sweeps, widths, peaks, steps

    # Penalties for the step rule, M1 saturation and the typical input current
    penalty = sum(40 * max(0, STEP_LOW - step) + 40 * max(0, step - STEP_HIGH) for step in steps)
    penalty += sum(200 * max(0, M1_MARGIN_V - sweep["margin"].min()) for sweep in sweeps)
    penalty += 20 * abs(np.log(np.interp(3.3, sweeps[0]["vdd"], sweeps[0]["iin"]) / IIN_TYPICAL))
    return worst + penalty, design, sweeps, widths, peaks, steps


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(design, sweeps, widths, peaks, steps):
    unit = 10.0 * design["length"] / 10.0
    peak_widths = widths * 1e-6 * unit
    cumulative = np.cumsum([rhigh_ohms(length) for length in design["ladder"]])
    lines = [f"Refined ladder, L = {design['length']:g} um, M1 W = {design['m1_width']:g} um", ""]
    lines.append(f"{'Element':<8}{'l (um)':>9}{'R (kohm)':>10}{'R prime (kohm)':>16}")
    lines.append(f"{'Rin':<8}{design['rin']:>9.2f}{(RIN_BENDS + 1) * rhigh_ohms(design['rin']) / 1e3:>10.1f}"
                 f"   ({RIN_BENDS + 1} segments)")
    for k, length in enumerate(design["ladder"]):
        lines.append(f"{'R' + str(k + 1):<8}{length:>9.2f}{rhigh_ohms(length) / 1e3:>10.2f}{cumulative[k] / 1e3:>16.1f}")
    lines.append("")
    lines.append(f"{'Device':<8}{'W (um)':>9}{'Peak (uA)':>11}{'Step':>7}")
    for k in range(4):
        step = f"{steps[k]:.2f}" if k < 3 else ""
        lines.append(f"{'M' + str(k + 2):<8}{peak_widths[k]:>9.2f}{peaks[k] * 1e6:>11.2f}{step:>7}")
    lines.append("")
    lines.append(f"{'Case':<12}{'Ripple (%)':>11}{'Mean (uA)':>11}{'FOOT min (V)':>14}{'M1 margin (V)':>15}{'Iin (uA)':>14}")
    for case, sweep in zip(CASES, sweeps):
        total = sweep["unit"] @ widths
        lines.append(f"{case:<12}{ripple_pct(total):>11.2f}{total.mean():>11.3f}{sweep['foot'].min():>14.3f}"
                     f"{sweep['margin'].min():>15.3f}"
                     f"{sweep['iin'][0] * 1e6:>7.2f}-{sweep['iin'][-1] * 1e6:.2f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Refine the peak ladder in ngspice over corners and crossings.")
    parser.add_argument("--length", type=float, default=30.0, help="L of M1 to M5, um")
    parser.add_argument("--m1-width", type=float, default=90.0, help="W of M1, um (W/L of 3)")
    parser.add_argument("--m1-fingers", type=int, default=9)
    parser.add_argument("--run", default="build/refine", help="run folder")
    parser.add_argument("--start", type=float, nargs=5, default=[21.04, 14.73e3, 12.20e3, 23.99e3, 48.13e3],
                        metavar=("RIN_L", "R1", "R2", "R3", "R4"), help="Rin segment length (um) and R1 to R4 (ohm)")
    args = parser.parse_args()

    global RUN
    RUN = Path(args.run)
    RUN.mkdir(parents=True, exist_ok=True)
    write_spiceinit(RUN)
    base = dict(length=args.length, m1_width=args.m1_width, m1_fingers=args.m1_fingers)
    start = np.log(args.start)
    result = minimize(lambda x: score(x, base)[0], start, method="Nelder-Mead",
                      options=dict(maxfev=EVALUATIONS, xatol=0.01, fatol=0.02))
    _, design, sweeps, widths, peaks, steps = score(result.x, base, coarse=False)
    print(report(design, sweeps, widths, peaks, steps))
    summary = dict(design=design, widths_um=list(widths * 1e-6 * 10.0 * design["length"] / 10.0),
                   peaks_ua=list(peaks * 1e6), steps=list(steps))
    (RUN / "ladder.json").write_text(json.dumps(summary, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
