# ----------------------------------------------------------------------------
# model_bench.py  Model fit from block runs against the macro
# ----------------------------------------------------------------------------

import argparse
import csv
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from nenlad import model as nm
from nenlad import noise
from nenlad.blocks import Corner, finish, run_deck

PDG_LEVEL_V = 0.9
DRAIN_REFERENCE_V = 0.8
BLOCK_SUPPLY_V = 3.6
RAMP_START_S = 200e-6
SUPPLY_GRID = np.round(np.arange(2.0, 3.6001, 0.02), 3)


# ----------------------------------------------------------------------------
# Table helpers
# ----------------------------------------------------------------------------

def positive(table, name):
    """A current column, all of one sign, returned positive."""
    values = table[name]
    if np.all(values > 0):
        return values
    if np.all(values < 0):
        return -values
    raise RuntimeError(f"{name} changes sign, so it is not one current")


def sweep_grid(table, scale, outer):
    """Split a two-source DC table into (outer, inner) rows by the inner sweep restarts."""
    inner = table[scale]
    restarts = np.flatnonzero(np.diff(inner) < 0)
    length = restarts[0] + 1 if restarts.size else inner.size
    if inner.size % length:
        raise RuntimeError(f"{inner.size} rows do not split into sweeps of {length}")
    return {name: values.reshape(-1, length) for name, values in table.items()}, positive(table, outer).reshape(-1, length)


# ----------------------------------------------------------------------------
# Block fits
# ----------------------------------------------------------------------------

def fit_ladder(supply, drain, switch, temp):
    ut = nm.thermal_voltage(temp)
    iin = positive(supply, "i(vdd)")
    peaks = np.array([positive(supply, f"i(vp{k})") for k in range(1, 5)])
    total = peaks.sum(axis=0)

    ladder = nm.Ladder(unit=nm.Ekv(1e-7, 1.3, 0.0, ut), segment_ohm=1.0, m1_offset=0.0,
                       drain=nm.Polynomial((1.0,), 0.0, 1.0), drain_reference=DRAIN_REFERENCE_V)
    segments = ladder.tap_segments[-1]
    segment_ohm = float(np.mean((supply["v(xladder.top)"] - supply["v(xladder.foot)"]) / iin / segments))
    ladder = replace(ladder, segment_ohm=segment_ohm)

    # Nagata curves: the unit's threshold cancels, M1's offset does not
    def error(p):
        trial = replace(ladder, unit=nm.Ekv(p[0] * 1e-8, p[1], 0.0, ut), m1_offset=p[2])
        return ((trial.peaks(iin, DRAIN_REFERENCE_V) - peaks) / total).ravel()

    fit = least_squares(error, [3.0, 1.3, 0.0], bounds=([0.01, 0.8, -0.1], [1e3, 3.0, 0.1]))
    unit = nm.Ekv(fit.x[0] * 1e-8, fit.x[1], 0.0, ut)
    m1_offset = float(fit.x[2])
    input_threshold = supply["v(xladder.top)"] - unit.units(ladder.input_units).vgs(iin)
    unit = replace(unit, vt=float(np.mean(input_threshold)) - m1_offset)

    drain_sum = sum(positive(drain, f"i(vp{k})") for k in range(1, 5))
    drain_curve = nm.Polynomial.fit(drain["v-sweep"], drain_sum / np.interp(DRAIN_REFERENCE_V, drain["v-sweep"], drain_sum), 6)
    ladder = replace(ladder, unit=unit, m1_offset=m1_offset, drain=drain_curve)

    # MPD in triode at two gate levels
    rin = float(np.mean((supply["v(xladder.nin)"] - supply["v(xladder.top)"]) / iin))
    overdrive = np.concatenate([supply["v(vdd)"] - supply["v(pdg)"], switch["v(vdd)"] - switch["v(pdg)"]])
    conductance = np.concatenate([iin / (supply["v(vdd)"] - supply["v(xladder.nin)"]),
                                  positive(switch, "i(vdd)") / (switch["v(vdd)"] - switch["v(xladder.nin)"])])
    slope, intercept = np.polyfit(overdrive, conductance, 1)
    branch = nm.InputBranch(rin, float(slope), float(-intercept / slope))
    return branch, ladder


def fit_mirror(table, supply):
    grid, isum = sweep_grid(table, "v-sweep", "i(vin)")
    iout = np.abs(grid["i(vout)"])
    vsd = BLOCK_SUPPLY_V - grid["v-sweep"]
    transfer = nm.Surface.fit(isum.ravel(), vsd.ravel(), (iout / isum).ravel())
    current = np.log(isum[:, 0] / 1e-6)
    drop = nm.Polynomial.fit(current, BLOCK_SUPPLY_V - grid["v(xmirror.gate)"][:, 0], 4)
    level = nm.Polynomial.fit(current, grid["v(isum)"][:, 0], 4)

    # Cascode bias over the supply, zero at the block supply
    vdd = supply["v(vdd)"]
    shift = supply["v(isum)"] - np.interp(BLOCK_SUPPLY_V, vdd, supply["v(isum)"])
    return nm.Mirror(transfer, drop, level, nm.Polynomial.fit(vdd, shift, 3))


def fit_sinks(table):
    grid, iref = sweep_grid(table, "v-sweep", "i(vin)")
    vout = grid["v-sweep"]
    keep = vout[0] >= 0.8
    transfers = tuple(nm.Surface.fit(iref[:, keep].ravel(), vout[:, keep].ravel(),
                                     (np.abs(grid[f"i(vs{k})"][:, keep]) / iref[:, keep]).ravel())
                      for k in range(1, 5))
    drop = nm.Polynomial.fit(np.log(iref[:, 0] / 1e-6), grid["v(iref)"][:, 0], 4)
    return nm.Sinks(transfers, drop)


def fit_load(table):
    current = positive(table, "i(vld)")
    return nm.Load(nm.Polynomial.fit(np.log(current / 1e-6), BLOCK_SUPPLY_V - table["v(ld)"], 4))


def fit_power_down(table):
    ramp = table["time"] >= RAMP_START_S * 0.75
    vdd, pdg = table["v(vdd)"][ramp], table["v(pdg)"][ramp]
    order = np.argsort(vdd)
    return nm.PowerDown(tuple(float(v) for v in vdd[order]), tuple(float(v) for v in pdg[order]))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def build_model(corner, macro=True):
    """Run the block benches (and the macro alongside), fit the model, return both."""
    process = None
    if macro:
        process = run_deck(corner, "macro", "bench/model/macro.spice", outputs=["macro.txt"], wait=False)
    pd = run_deck(corner, "pd", "bench/model/pd.spice", outputs=["pd.txt"])
    ladder = run_deck(corner, "ladder", "bench/model/ladder.spice",
                      {"pdg_v": PDG_LEVEL_V, "drain_v": DRAIN_REFERENCE_V},
                      ["ladder_supply.txt", "ladder_drain.txt", "ladder_switch.txt"])
    mirror = run_deck(corner, "mirror", "bench/model/mirror.spice", {"supply_v": BLOCK_SUPPLY_V},
                      ["mirror.txt", "mirror_supply.txt"])
    sinks = run_deck(corner, "sinks", "bench/model/sinks.spice", {"supply_v": BLOCK_SUPPLY_V},
                     ["sinks.txt", "load.txt"])

    branch, ladder_model = fit_ladder(ladder["ladder_supply.txt"], ladder["ladder_drain.txt"],
                                      ladder["ladder_switch.txt"], corner.temp)
    model = nm.Nenlad(corner=corner.name, temp=corner.temp, branch=branch, ladder=ladder_model,
                      mirror=fit_mirror(mirror["mirror.txt"], mirror["mirror_supply.txt"]), sinks=fit_sinks(sinks["sinks.txt"]),
                      load=fit_load(sinks["load.txt"]), power_down=fit_power_down(pd["pd.txt"]))
    simulated = finish(process)["macro.txt"] if process else None
    return model, simulated


def macro_curves(table, supply=SUPPLY_GRID):
    ramp = {name: values[table["time"] >= RAMP_START_S] for name, values in table.items()}
    vdd = ramp["v(vdd)"]
    if np.any(np.diff(vdd) < 0) or vdd[0] > supply[0] + 0.01 or vdd[-1] < supply[-1] - 0.01:
        raise RuntimeError(f"the macro ramp covers {vdd[0]:.3f} to {vdd[-1]:.3f} V, not the whole supply span")
    supply = np.clip(supply, vdd[0], vdd[-1])
    return np.array([np.interp(supply, vdd, positive(ramp, f"i(vs{k})")) for k in range(1, 5)]).T


def write_curves(path, supply, simulated, predicted):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vdd_v"] + [f"iout{k}_ua_extracted" for k in range(1, 5)]
                        + [f"iout{k}_ua_model" for k in range(1, 5)])
        for row in zip(supply, simulated * 1e6, predicted * 1e6):
            writer.writerow([f"{row[0]:.3f}"] + [f"{v:.6f}" for v in row[1]] + [f"{v:.6f}" for v in row[2]])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the model from block runs and compare it with the macro.")
    parser.add_argument("--header", type=Path, help="corner header (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", type=Path, help="cells (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--no-macro", action="store_true", help="fit the model only")
    parser.add_argument("--noise", action="store_true", help="add the block noise cascade at the corner supply")
    arguments = parser.parse_args(argv)

    corner = Corner.from_environment()
    corner = replace(corner, header=arguments.header or corner.header, netlist=arguments.netlist or corner.netlist)
    model, table = build_model(corner, macro=not arguments.no_macro)
    if arguments.noise:
        model = replace(model, noise=noise.block_noise(model, corner))
        print(f"model_noise_na = {model.noise['rms_na']:.4f}")
    nm.save(model, corner.folder / "model.json")
    if table is None:
        return 0

    simulated = macro_curves(table)
    predicted = model.outputs(SUPPLY_GRID)
    write_curves(corner.folder / "curves.csv", SUPPLY_GRID, simulated, predicted)
    agreement = nm.agreement_pct(predicted, simulated)
    worst = np.unravel_index(np.argmax(np.abs(predicted - simulated) / simulated), simulated.shape)
    print(f"agree_vdd_v = {SUPPLY_GRID[worst[0]]:.3f}")
    print(f"agree_output = {worst[1] + 1}")
    print(f"agree_pct = {agreement:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
