#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# refine_ladder.py  ngspice refinement of the peak ladder
# ----------------------------------------------------------------------------

import argparse
import json
import sys
from itertools import product
from pathlib import Path

import numpy as np
from scipy.optimize import linprog, minimize

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nenlad.devices import mos, rhigh, rhigh_length, rhigh_ohms
from nenlad.ngspice import corner_libraries, simulate, write_spiceinit

RUN = Path("build/refine")
UNITS = Path(__file__).resolve().parents[1] / "nenlad" / "ladder.toml"

# Corners and crossings, (process, resistor and capacitor corner, temperature)
CASES = {
    "typical":    ("tt", "typ", 27),
    "slow":       ("ss", "wcs", -40),
    "fast":       ("ff", "bcs", 125),
    "ss_bcs_125": ("ss", "bcs", 125),
    "ff_wcs_m40": ("ff", "wcs", -40),
    "ss_wcs_125": ("ss", "wcs", 125),
    "ff_wcs_125": ("ff", "wcs", 125),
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

# Unit search
MOST_LADDER_SEGMENTS = 16
LADDER_CANDIDATES = 12
SEGMENT_STEPS = 6
FINGER_LOW, FINGER_HIGH = 3.0, 15.0
MOST_PEAK_UNITS = 48
ISUM_TARGET_UA = 1.013
SCALE_STEPS = 8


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

def chain(name, start, end, count, length):
    """Series rhigh segments of one length, each a separate instance."""
    nodes = [start] + [f"{name}_{k}" for k in range(1, count)] + [end]
    return [rhigh(f"{name}_S{k}", nodes[k], nodes[k + 1], length) for k in range(count)]


def resistor(design, name, start, end):
    """Rin (name RIN) or ladder resistor Rk (name R1 to R4) of a design."""
    if "segment" in design:
        count = design["rin_units"] if name == "RIN" else design["ladder_units"][int(name[1]) - 1]
        return chain(f"X{name}", start, end, count, design["segment"])
    if name == "RIN":
        return [rhigh("XRIN", start, end, design["rin"], RIN_BENDS)]
    return [rhigh(f"X{name}", start, end, design["ladder"][int(name[1]) - 1])]


def m1_line(design, drain="FOOT"):
    if "m1_units" in design:
        width, fingers = design["m1_units"] * design["unit_width"], design["m1_units"]
    else:
        width, fingers = design["m1_width"], design["m1_fingers"]
    return mos("XM1", drain, "TOP", "0", "0", "nmos", width, design["length"], fingers)


def ladder_lines(design, unit_width, drains):
    length = design["length"]
    taps = ["TOP", "T1", "T2", "T3", "FOOT"]
    lines = [m1_line(design)]
    for k in range(4):
        lines += resistor(design, f"R{k + 1}", taps[k], taps[k + 1])
        lines.append(mos(f"XM{k + 2}", f"D{k}", taps[k + 1], "0", "0", "nmos", unit_width, length))
        lines.append(f"VP{k} {drains} D{k} 0")
    return lines


def supply_sweep(design, case):
    """Unit peak currents over VDD, drains held 1 V below VDD as at ISUM."""
    unit = 10.0 * design["length"] / 10.0
    lines = header(case) + [
        "VDD VDD 0 3.3", f"VPDG PDG 0 {PDG_LOW_V}",
        mos("XMPD", "NIN", "PDG", "VDD", "VDD", "pmos", 20, 1),
    ] + resistor(design, "RIN", "NIN", "TOPS") + [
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
        m1_line(design, "M1D"),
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


def evaluate(design, coarse=True):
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


def score(x, base, coarse=True):
    return evaluate(design_from(x, base), coarse)


# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

def ladder_counts(ladder_ohms, most):
    """Segment counts of R1 to R4 whose cumulative shape is within 12% of the
    continuous fit, closest first."""
    target = np.cumsum(ladder_ohms) / np.sum(ladder_ohms)
    found = []
    for counts in np.ndindex(*(most,) * 4):
        counts = np.array(counts) + 1
        if counts.sum() > most:
            continue
        error = np.abs(np.cumsum(counts) / counts.sum() / target - 1).max()
        if error < 0.12:
            found.append((error, tuple(int(c) for c in counts)))
    return [counts for _, counts in sorted(found)]


def with_segment(base, counts, segment, rin_ohms):
    design = dict(base, segment=segment, ladder_units=list(counts))
    design["rin_units"] = max(1, round(rin_ohms / rhigh_ohms(segment)))
    return design


def best_segment(base, counts, prime_ohms, rin_ohms):
    """Segment length for the given counts, by a short golden-section search
    about the length that matches the continuous R'4."""
    middle = rhigh_length(prime_ohms / sum(counts))
    low, high = 0.85 * middle, 1.15 * middle
    ratio = (np.sqrt(5) - 1) / 2
    cost = {}

    def trial(segment):
        if segment not in cost:
            cost[segment] = evaluate(with_segment(base, counts, segment, rin_ohms))[0]
        return cost[segment]

    for _ in range(SEGMENT_STEPS):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if trial(left) < trial(right):
            high = right
        else:
            low = left
    segment = min(cost, key=cost.get)
    return cost[segment], round(segment, 2)


def whole_units(sweeps, widths_um, unit_device_um):
    """Finger width and unit counts of M2 to M5 with the least worst ripple."""
    best = None
    for finger in np.arange(FINGER_LOW, FINGER_HIGH, 0.05):
        counts = np.maximum(1, np.round(widths_um / finger))
        if counts.sum() > MOST_PEAK_UNITS:
            continue
        multiples = counts * finger / unit_device_um
        worst = max(ripple_pct(sweep["unit"] @ multiples) for sweep in sweeps)
        if best is None or worst < best[0] - 0.05:
            best = (worst, finger, counts.astype(int))
    return best


def quantize(base, continuous, fixed=None):
    """Whole resistor segments and transistor units near a continuous fit,
    with the ladder counts and segment length searched unless fixed."""
    ladder_ohms = [rhigh_ohms(length) for length in continuous["ladder"]]
    rin_ohms = (RIN_BENDS + 1) * rhigh_ohms(continuous["rin"])
    results = []
    for counts in ([] if fixed else ladder_counts(ladder_ohms, MOST_LADDER_SEGMENTS)[:LADDER_CANDIDATES]):
        cost, segment = best_segment(base, counts, sum(ladder_ohms), rin_ohms)
        print(f"counts {counts} segment {segment:.2f} um cost {cost:.2f}", flush=True)
        results.append((cost, counts, segment))
    _, counts, segment = min(results) if results else (0, *fixed)
    design = with_segment(base, counts, segment, rin_ohms)

    # Peak and input units of one finger width, scaled for the typical sum
    unit_device = base["length"]
    _, _, sweeps, widths, _, _ = evaluate(design, coarse=False)
    worst, finger, units = whole_units(sweeps, widths * 1e-6 * unit_device, unit_device)
    design.update(unit_width=finger, peak_units=[int(u) for u in units])
    design["m1_units"] = max(1, round(base["m1_width"] / finger))
    set_finger(design)

    # Neighbouring unit counts, each with its finger set again
    best = (1e3, design)
    start = dict(design)
    m1_units, peak_units = start["m1_units"], start["peak_units"]
    for steps in product(range(-1, 2), repeat=4):
        trial = dict(start, m1_units=max(1, m1_units + steps[0]))
        trial["peak_units"] = [peak_units[0]] + [max(1, units + step) for units, step in zip(peak_units[1:], steps[1:])]
        set_finger(trial)
        ripple = worst_ripple(trial)
        print(f"M1 {trial['m1_units']} peaks {trial['peak_units']} finger {trial['unit_width']} "
              f"worst ripple {ripple:.2f}%", flush=True)
        if ripple < best[0]:
            best = (ripple, trial)

    # Every unit split in two, so that every count is even and each device
    # can sit point-symmetric about the centre of the array
    design = best[1]
    design["m1_units"] *= 2
    design["peak_units"] = [2 * units for units in design["peak_units"]]
    design["unit_width"] = round(design["unit_width"] / 2, 3)
    set_finger(design)
    return design


def worst_ripple(design):
    multiples = np.array(design["peak_units"]) * design["unit_width"] / design["length"]
    sweeps = [supply_sweep(design, case) for case in CASES]
    worst = max(ripple_pct(sweep["unit"] @ multiples) for sweep in sweeps)
    margin = min(sweep["margin"].min() for sweep in sweeps)
    return worst + 200 * max(0, M1_MARGIN_V - margin)


def set_finger(design):
    """Finger width that gives the typical sum. M1 grows with the finger too
    and moves the peaks down, so this is a secant search, not a scaling."""
    def typical_sum(finger):
        trial = dict(design, unit_width=finger)
        multiples = np.array(design["peak_units"]) * finger / design["length"]
        return (supply_sweep(trial, "typical")["unit"] @ multiples).mean() * 1e6 - ISUM_TARGET_UA

    finger = design["unit_width"]
    points = [(finger, typical_sum(finger)), (1.02 * finger, typical_sum(1.02 * finger))]
    for _ in range(SCALE_STEPS):
        (x0, y0), (x1, y1) = points[-2], points[-1]
        if abs(y1) < 1e-3 or y1 == y0:
            break
        step = np.clip(-y1 * (x1 - x0) / (y1 - y0), -0.1 * x1, 0.1 * x1)
        points.append((x1 + step, typical_sum(x1 + step)))
    design["unit_width"] = round(min(points, key=lambda point: abs(point[1]))[0], 3)
    return design


def units_toml(design):
    rows = [
        ("length_um", f"{design['length']:g}", "L of M1 to M5"),
        ("finger_um", f"{design['unit_width']:g}", "W of one transistor unit"),
        ("m1_units", f"{design['m1_units']}", "input device M1"),
        ("peak_units", str(design["peak_units"]), "M2 to M5"),
        ("segment_um", f"{design['segment']:g}", "l of one rhigh segment, w = 0.5 um"),
        ("rin_units", f"{design['rin_units']}", "Rin"),
        ("ladder_units", str(design["ladder_units"]), "R1 to R4"),
    ]
    lines = ["# " + "-" * 76, "# ladder.toml  Unit counts of the input branch and ladder", "# " + "-" * 76,
             "# Written by tools/refine_ladder.py --units; rerun it rather than editing.", "", "[units]"]
    lines += [f"{key:<13}= {value:<18}# {note}" for key, value, note in rows]
    return "\n".join(lines) + "\n"


def unit_report(design):
    multiples = np.array(design["peak_units"]) * design["unit_width"] / design["length"]
    sweeps = [supply_sweep(design, case) for case in CASES]
    peaks, _ = intrinsic_peaks(design)
    segment = rhigh_ohms(design["segment"])
    lines = [f"Unit ladder, L = {design['length']:g} um, finger W = {design['unit_width']:g} um, "
             f"segment l = {design['segment']:g} um ({segment / 1e3:.2f} kohm)", ""]
    lines.append(f"Rin {design['rin_units']} segments ({design['rin_units'] * segment / 1e3:.1f} kohm), "
                 f"R1 to R4 {design['ladder_units']} segments, M1 {design['m1_units']} units")
    lines.append(f"M2 to M5 {design['peak_units']} units, peaks "
                 + ", ".join(f"{peak * 1e6:.2f}" for peak in peaks) + " uA (typical), steps "
                 + ", ".join(f"{step:.2f}" for step in peaks[:-1] / peaks[1:]))
    lines.append("")
    lines.append(f"{'Case':<12}{'Ripple (%)':>11}{'Mean (uA)':>11}{'M1 margin (V)':>15}")
    for case, sweep in zip(CASES, sweeps):
        total = sweep["unit"] @ multiples
        lines.append(f"{case:<12}{ripple_pct(total):>11.2f}{total.mean() * 1e6:>11.3f}{sweep['margin'].min():>15.3f}")
    return "\n".join(lines)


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
    parser.add_argument("--units", action="store_true",
                        help="only quantize the continuous fit in RUN/ladder.json and write nenlad/ladder.toml")
    parser.add_argument("--counts", type=float, nargs=5, metavar=("N1", "N2", "N3", "N4", "SEGMENT"),
                        help="with --units, take these ladder segment counts and segment length (um)")
    parser.add_argument("--start", type=float, nargs=5, default=[21.04, 14.73e3, 12.20e3, 23.99e3, 48.13e3],
                        metavar=("RIN_L", "R1", "R2", "R3", "R4"), help="Rin segment length (um) and R1 to R4 (ohm)")
    args = parser.parse_args()

    global RUN
    RUN = Path(args.run)
    RUN.mkdir(parents=True, exist_ok=True)
    write_spiceinit(RUN)
    base = dict(length=args.length, m1_width=args.m1_width, m1_fingers=args.m1_fingers)
    if args.units:
        fixed = (tuple(int(n) for n in args.counts[:4]), args.counts[4]) if args.counts else None
        continuous = json.loads((RUN / "ladder.json").read_text())["design"]
        design = quantize(base, continuous, fixed)
        print(unit_report(design))
        UNITS.write_text(units_toml(design))
        return 0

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
