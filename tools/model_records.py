#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_records.py  Long model records against the extracted macro
# ----------------------------------------------------------------------------

import argparse
import csv
import dataclasses
import re
import shlex
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from nenlad import model as nm  # noqa: E402

CONFIG = "signoff/nenlad.toml"
RECORDS = ROOT / "build" / "records"
DOC = ROOT / "doc"

CORNERS = ("typical", "slow", "fast")
TEMPERATURES = (-40, -15, 10, 27, 60, 90, 125)
SUPPLY_POINTS = (2.0, 3.3, 3.6)
PROCESS_SUPPLY = 3.3
PROCESS_TEMP = 27

MISMATCH_SEED = 20261225
MODEL_SAMPLES = 1000
BENCH_SAMPLES = 40

FIGURE_SIZE = (6.4, 4.1)
FIGURE_DPI = 110
COLOURS = {"typical": "tab:blue", "slow": "tab:orange", "fast": "tab:red"}


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

def output_error_pct(currents, first, second):
    """Error of output FIRST against SECOND in % of the mean of the four, per row.

    Outputs are numbered 1 to 4, as in the matching bench.
    """
    currents = np.asarray(currents, dtype=float)
    if currents.ndim == 1:
        currents = currents[np.newaxis, :]
    if currents.ndim != 2 or currents.shape[1] != nm.OUTPUTS or currents.shape[0] == 0:
        raise ValueError(f"expected rows of {nm.OUTPUTS} output currents, got shape {currents.shape}")
    if not np.all(np.isfinite(currents)):
        raise ValueError("an output current is not a number")
    if not (1 <= first <= nm.OUTPUTS and 1 <= second <= nm.OUTPUTS) or first == second:
        raise ValueError(f"outputs {first} and {second} are not two of 1 to {nm.OUTPUTS}")
    mean = currents.mean(axis=1)
    if np.any(mean <= 0):
        raise ValueError("the mean of the four outputs is not a positive current")
    return 100 * (currents[:, first - 1] - currents[:, second - 1]) / mean


def spread(values):
    """Mean and sigma (n - 1) of a sample set."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size < 2:
        raise ValueError(f"{values.size} samples, at least 2 are needed for a sigma")
    if not np.all(np.isfinite(values)):
        raise ValueError("a sample is not a number")
    return float(values.mean()), float(values.std(ddof=1))


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def read_curves(path):
    """curves.csv of a model run: supply, extracted and model outputs in A."""
    path = Path(path)
    if not path.exists():
        raise RuntimeError(f"{path} was not written")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    expected = (["vdd_v"] + [f"iout{k}_ua_extracted" for k in range(1, 5)]
                + [f"iout{k}_ua_model" for k in range(1, 5)])
    if not rows or rows[0] != expected:
        raise RuntimeError(f"{path} does not start with the curves header")
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise RuntimeError(f"{path} cannot be read: {error}") from error
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(expected):
        raise RuntimeError(f"{path} holds no full table")
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path} holds a value that is not a number")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RuntimeError(f"{path} supply column does not rise")
    return data[:, 0], data[:, 1:5] * 1e-6, data[:, 5:9] * 1e-6


def at_supply(supply, values, vdd):
    """The row of VALUES at supply VDD, which must be a point of the grid."""
    supply = np.asarray(supply, dtype=float)
    index = np.flatnonzero(np.abs(supply - vdd) < 1e-6)
    if index.size != 1:
        raise RuntimeError(f"{vdd} V is not a point of the supply grid")
    return np.asarray(values)[index[0]]


MEASURE = re.compile(r"^\s*(\w+)\s+=\s+(\S+)\s+from=", re.MULTILINE)


def read_measures(path, names):
    """Named .meas results of one ngspice log."""
    path = Path(path)
    if not path.exists():
        raise RuntimeError(f"{path} was not written")
    found = {}
    for name, value in MEASURE.findall(path.read_text()):
        try:
            found[name.lower()] = float(value)
        except ValueError as error:
            raise RuntimeError(f"{path}: {name} is not a number: {value}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"{path} lacks {', '.join(missing)}")
    values = np.array([found[name] for name in names])
    if not np.all(np.isfinite(values)):
        raise RuntimeError(f"{path}: a measure is not a number")
    return values


def output_currents(values, where):
    """Four sink currents of one sign, returned positive."""
    values = np.asarray(values, dtype=float)
    if np.all(values > 0):
        return values
    if np.all(values < 0):
        return -values
    raise RuntimeError(f"{where}: the outputs are not all of one sign")


def read_header(folder):
    """Supply and temperature of a run, from its corner header."""
    text = (Path(folder) / "header.spice").read_text()
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.MULTILINE)
    temp = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE)
    if not vdd or not temp:
        raise RuntimeError(f"{folder}/header.spice names no supply or temperature")
    return float(vdd.group(1)), float(temp.group(1))


def condition_folder(bench_folder, corner, **keys):
    """A run folder as signoff names it, e.g. typical_temp_-40.0."""
    name = corner + "".join(f"_{key}_{float(value):.1f}" for key, value in keys.items())
    folder = Path(bench_folder) / name
    if not folder.is_dir():
        raise RuntimeError(f"{folder} is missing")
    return folder


def signoff_sim(out, benches, corners, jobs, extra=(), simulate=True):
    """Run signoff sim into OUT, or reuse the folder when simulate is false."""
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners),
               "-j", str(jobs), *extra, "--out", str(out.relative_to(ROOT))]
    print(f"$ {shlex.join(command)}", flush=True)
    if not simulate:
        if not out.is_dir():
            raise RuntimeError(f"{out} is missing, run without --no-sim")
        print("  (reused)")
        return out / "spec"
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        print(f"  signoff sim exit {result.returncode}, a row missed or a run failed. "
              "The figures below are read from the run folders, and a missing value stops the record.")
    return out / "spec"


def print_table(headers, rows):
    texts = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(str(headers[i])), *(len(row[i]) for row in texts)) for i in range(len(headers))]
    line = "  ".join(f"{header:>{width}}" for header, width in zip(headers, widths))
    print(line)
    print("-" * len(line))
    for row in texts:
        print("  ".join(f"{cell:>{width}}" for cell, width in zip(row, widths)))


def plot_setup():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    return plt


def save_plot(figure, name):
    path = DOC / name
    figure.tight_layout()
    figure.savefig(path, dpi=FIGURE_DPI)
    print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)")


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

def model_mismatch(model, vdd, samples, seed, zero_mean=False):
    rng = np.random.default_rng(seed)
    matching = nm.kit_matching()
    if zero_mean:
        matching = dataclasses.replace(matching, rhigh_mean_sigmas=0.0)
    return np.array([nm.mismatch_sample(model, rng, matching).operating_point(vdd)["iout"]
                     for _ in range(samples)])


def bench_mismatch(folder, samples):
    """Outputs of each mismatch run, checked against the errors that the bench printed."""
    currents, seeds = [], []
    for seed in range(1, samples + 1):
        sample = Path(folder) / f"typical_sample_{seed}"
        iout = output_currents(read_measures(sample / "run.log", ["i1", "i2", "i3", "i4"]), sample)
        printed = re.search(r"^error_pct = (\S+)", (sample / "run.log").read_text(), re.MULTILINE)
        if not printed or abs(float(printed.group(1)) - output_error_pct(iout, 1, 4)[0]) > 1e-3:
            raise RuntimeError(f"{sample}: error_pct in the log does not follow from i1 to i4")
        currents.append(iout)
        seeds.append(seed)
    return np.array(currents), seeds


def mismatch(arguments):
    # Model fit and transistor samples
    out = RECORDS / "mismatch"
    spec = signoff_sim(out / "model", ["model"], ["typical"], 1, simulate=arguments.simulate)
    folder = spec / "model" / "typical"
    vdd, _ = read_header(folder)
    model = nm.load(folder / "model.json")
    spec = signoff_sim(out / "matching", ["matching"], ["typical"], arguments.jobs,
                       ["--samples", str(BENCH_SAMPLES)], simulate=arguments.simulate)
    extracted, _ = bench_mismatch(spec / "matching", BENCH_SAMPLES)

    # Model samples
    nominal = model.operating_point(vdd)["iout"]
    modelled = model_mismatch(model, vdd, arguments.samples, MISMATCH_SEED)

    # The kit draws rhigh about a mean of one sigma; the same seed without it
    centred = model_mismatch(model, vdd, arguments.samples, MISMATCH_SEED, zero_mean=True)
    print(f"\nMismatch at typical, {vdd:g} V, model seed {MISMATCH_SEED}, bench seeds 1 to {BENCH_SAMPLES}, "
          f"model without mismatch {nominal.mean() * 1e6:.4f} uA")
    rows, errors = [], {}
    for label, currents in (("model", modelled), ("model, rhigh zero-mean", centred), ("extracted", extracted)):
        outer = output_error_pct(currents, 1, 4)
        inner = output_error_pct(currents, 2, 3)
        errors[label] = outer
        outer_mean, outer_sigma = spread(outer)
        _, inner_sigma = spread(inner)
        iout_mean, iout_sigma = spread(currents[:, 0])
        rows.append([label, len(currents), f"{outer_sigma:.3f}", f"{inner_sigma:.3f}", f"{outer_mean:+.3f}",
                     f"{iout_mean * 1e6:.4f}", f"{iout_sigma / iout_mean * 100:.2f}"])
    print_table(["Source", "Samples", "Sigma 1-4 %", "Sigma 2-3 %", "Mean 1-4 %",
                 "Mean IOUT1 uA", "Sigma IOUT1 %"], rows)

    # Histogram
    plt = plot_setup()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    edge = np.ceil(max(np.abs(errors["model"]).max(), np.abs(errors["extracted"]).max()) * 4) / 4
    axis.hist(errors["model"], bins=np.arange(-edge, edge + 0.05, 0.1), density=True, color="tab:blue",
              alpha=0.45, label=f"model, {len(modelled)} samples, sigma {spread(errors['model'])[1]:.2f} %")

    # Wider bins for the 40 transistor samples, so that single samples do not read as peaks
    axis.hist(errors["extracted"], bins=np.arange(-edge, edge + 0.1, 0.25), density=True, histtype="step",
              color="black", linewidth=1.3,
              label=f"extracted, {len(extracted)} samples, sigma {spread(errors['extracted'])[1]:.2f} %")
    axis.plot(errors["extracted"], np.zeros_like(errors["extracted"]), "|", color="black", markersize=10)
    axis.set_xlabel("IOUT1 against IOUT4 (% of the mean of four)")
    axis.set_ylabel("Density (1/%)")
    axis.set_title(f"Output mismatch, typical, {vdd:g} V, model and extracted")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper right")
    save_plot(figure, "mismatch_histogram.png")


# ----------------------------------------------------------------------------
# Temperature
# ----------------------------------------------------------------------------

def temperature(arguments):
    spec = signoff_sim(RECORDS / "temperature", ["model"], ["typical"], 1,
                       ["--at", "temp=" + ",".join(str(t) for t in TEMPERATURES)], simulate=arguments.simulate)
    rows, table = [], []
    for temp in TEMPERATURES:
        folder = condition_folder(spec / "model", "typical", temp=temp)
        model = nm.load(folder / "model.json")
        supply, extracted, _ = read_curves(folder / "curves.csv")
        for vdd in SUPPLY_POINTS:
            predicted = model.operating_point(vdd)["iout"]
            simulated = at_supply(supply, extracted, vdd)
            table.append((temp, vdd, predicted, simulated))
            rows.append([f"{temp:g}", f"{vdd:.1f}", f"{predicted.mean() * 1e6:.4f}",
                         f"{simulated.mean() * 1e6:.4f}", f"{nm.worst_error_pct(predicted, simulated):+.2f}"])
    print("\nOutputs at typical process, mean of four, error the worst of the four outputs")
    print_table(["Temp C", "VDD V", "Model uA", "Extracted uA", "Error %"], rows)

    # Every output, for the record
    with open(RECORDS / "temperature.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["temp_c", "vdd_v"] + [f"iout{k}_ua_model" for k in range(1, 5)]
                        + [f"iout{k}_ua_extracted" for k in range(1, 5)])
        for temp, vdd, predicted, simulated in table:
            writer.writerow([temp, vdd] + [f"{v * 1e6:.6f}" for v in (*predicted, *simulated)])
    print(f"wrote {(RECORDS / 'temperature.csv').relative_to(ROOT)}")

    # Plot
    plt = plot_setup()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    temps = np.array(TEMPERATURES, dtype=float)
    for vdd, colour in zip(SUPPLY_POINTS, ("tab:orange", "tab:blue", "tab:red")):
        rows_at = [entry for entry in table if entry[1] == vdd]
        axis.plot(temps, [entry[2].mean() * 1e6 for entry in rows_at], "-", color=colour,
                  label=f"{vdd:.1f} V, model")
        axis.plot(temps, [entry[3].mean() * 1e6 for entry in rows_at], "o", color=colour,
                  markerfacecolor="none", label=f"{vdd:.1f} V, extracted")
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("Output, mean of four (uA)")
    axis.set_title("Output against temperature, typical process, model and extracted")
    axis.grid(True, alpha=0.3)
    axis.legend(ncol=3)
    save_plot(figure, "output_vs_temperature.png")


# ----------------------------------------------------------------------------
# Process
# ----------------------------------------------------------------------------

def process(arguments):
    spec = signoff_sim(RECORDS / "process", ["model", "function"], CORNERS, 1,
                       ["--at", f"vdd={PROCESS_SUPPLY}", "--at", f"temp={PROCESS_TEMP}"],
                       simulate=arguments.simulate)
    rows = []
    for corner in CORNERS:
        keys = {"temp": PROCESS_TEMP, "vdd": PROCESS_SUPPLY}
        folder = condition_folder(spec / "model", corner, **keys)
        model = nm.load(folder / "model.json")
        supply, extracted, _ = read_curves(folder / "curves.csv")
        predicted = model.operating_point(PROCESS_SUPPLY)["iout"]
        ramp = at_supply(supply, extracted, PROCESS_SUPPLY)
        run = condition_folder(spec / "function", corner, **keys)
        settled = output_currents(read_measures(run / "run.log", ["iout1", "iout2", "iout3", "iout4"]), run)
        rows.append([corner, f"{predicted.mean() * 1e6:.4f}", f"{ramp.mean() * 1e6:.4f}",
                     f"{settled.mean() * 1e6:.4f}", f"{nm.worst_error_pct(predicted, settled):+.2f}",
                     f"{nm.worst_error_pct(predicted, ramp):+.2f}"])
    print(f"\nOutputs at {PROCESS_SUPPLY} V and {PROCESS_TEMP} C, mean of four, "
          "error the worst of the four outputs")
    print_table(["Corner", "Model uA", "Macro ramp uA", "Function uA", "Error to function %",
                 "Error to ramp %"], rows)


# ----------------------------------------------------------------------------
# Supply and peak plots
# ----------------------------------------------------------------------------

def plots(arguments):
    spec = signoff_sim(RECORDS / "corners", ["model"], CORNERS, 1, simulate=arguments.simulate)
    models, rows = {}, []
    plt = plot_setup()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    for corner in CORNERS:
        folder = spec / "model" / corner
        _, temp = read_header(folder)
        models[corner] = nm.load(folder / "model.json")
        supply, extracted, predicted = read_curves(folder / "curves.csv")
        colour = COLOURS[corner]
        for k in range(nm.OUTPUTS):
            top.plot(supply, extracted[:, k] * 1e6, "-", color=colour, linewidth=1.2,
                     label=f"{corner}, extracted" if k == 0 else None)
            top.plot(supply, predicted[:, k] * 1e6, "--", color="black", linewidth=0.8,
                     label="model" if k == 0 and corner == CORNERS[0] else None)
            bottom.plot(supply, (predicted[:, k] - extracted[:, k]) / extracted[:, k] * 100, color=colour,
                        linewidth=1.0, label=corner if k == 0 else None)
        rows.append([corner, f"{temp:g}", f"{extracted.mean() * 1e6:.4f}",
                     f"{nm.worst_error_pct(predicted, extracted):+.2f}"])
    # Supply plot
    top.set_ylabel("IOUT1 to IOUT4 (uA)")
    top.set_title("Output against supply, extracted (lines) and model (dashed)")
    top.legend(ncol=2)
    bottom.set_xlabel("VDD (V)")
    bottom.set_ylabel("Model error (%)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    save_plot(figure, "model_vs_supply.png")
    print()
    print_table(["Corner", "Temp C", "Extracted mean uA", "Worst model error %"], rows)

    # Peak currents at the drain reference, where the drain term is one
    figure, axes = plt.subplots(1, len(CORNERS), figsize=FIGURE_SIZE, sharey=True)
    iin = np.geomspace(0.3e-6, 12e-6, 300)
    spans = []
    for axis, corner in zip(axes, CORNERS):
        model = models[corner]
        peaks = model.peak_curves(iin, model.ladder.drain_reference)
        for k in range(len(peaks)):
            axis.plot(iin * 1e6, peaks[k] * 1e6, linewidth=1.0, label=f"M{k + 2}")
        axis.plot(iin * 1e6, peaks.sum(axis=0) * 1e6, "k", linewidth=1.4, label="ISUM")
        low, high = (model.operating_point(vdd)["iin"] for vdd in (SUPPLY_POINTS[0], SUPPLY_POINTS[-1]))
        axis.axvspan(low * 1e6, high * 1e6, color=COLOURS[corner], alpha=0.15, label="Iin, 2.0 to 3.6 V")
        spans.append([corner, f"{model.temp:g}", f"{low * 1e6:.2f}", f"{high * 1e6:.2f}", f"{high / low:.2f}"])
        axis.set_xscale("log")
        axis.set_xlabel("Iin (uA)")
        axis.set_title(f"{corner}, {model.temp:g} C")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("Drain current (uA)")
    axes[0].legend(loc="upper left")
    figure.suptitle(f"Peak currents, model, drains at {models['typical'].ladder.drain_reference:g} V", fontsize=9)
    save_plot(figure, "model_peaks.png")
    print()
    print_table(["Corner", "Temp C", "Iin at 2.0 V uA", "Iin at 3.6 V uA", "Ratio"], spans)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Model records against the extracted macro.")
    parser.add_argument("--no-sim", dest="simulate", action="store_false",
                        help="read the run folders of an earlier record")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="cores for the mismatch bench")
    commands = parser.add_subparsers(dest="record", required=True)
    command = commands.add_parser("mismatch", help="model mismatch samples against the matching bench")
    command.add_argument("--samples", type=int, default=MODEL_SAMPLES)
    commands.add_parser("temperature", help="model and macro over temperature, typical process")
    commands.add_parser("process", help="model, macro and function bench over process at 3.3 V, 27 C")
    commands.add_parser("plots", help="outputs against supply and peak currents at the three corners")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    print(f"$ python3 tools/model_records.py {shlex.join(argv if argv is not None else sys.argv[1:])}")
    RECORDS.mkdir(parents=True, exist_ok=True)
    {"mismatch": mismatch, "temperature": temperature, "process": process, "plots": plots}[arguments.record](arguments)
    print(f"elapsed {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
