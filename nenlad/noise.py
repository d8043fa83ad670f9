# ----------------------------------------------------------------------------
# noise.py  Output noise cascade from block .noise runs
# ----------------------------------------------------------------------------

import math
import re

import numpy as np

from nenlad.blocks import run_deck

BAND_HZ = (1.0, 1e5)
BLOCKS = ("ladder", "mirror", "sinks")
DENSITIES = BLOCKS + ("output",)
GAIN_STEP = 1e-3
OP_TOLERANCE = 0.03
RECORD_TOLERANCE = 1e-6


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

def check_spectrum(frequency, density, name="spectrum", band=BAND_HZ):
    """Frequency and density as arrays, failing unless the density is a usable spectrum of the band."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2:
        raise ValueError(f"{name}: the frequency grid has {frequency.size} points")
    if density.shape != frequency.shape:
        raise ValueError(f"{name}: {density.size} values for {frequency.size} frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError(f"{name}: a value is not a number")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError(f"{name}: the frequencies do not rise from above zero")

    # Some kits' models give a fully-on thick-oxide switch negative thermal
    # noise, which reaches here as a zero, negative or NaN density.
    if np.any(density <= 0):
        raise ValueError(f"{name}: the density is not positive at {frequency[np.argmax(density <= 0)]:.4g} Hz")

    low, high = band
    if not (math.isclose(frequency[0], low, rel_tol=RECORD_TOLERANCE)
            and math.isclose(frequency[-1], high, rel_tol=RECORD_TOLERANCE)):
        raise ValueError(f"{name}: covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, not {low:g} to {high:g} Hz")
    return frequency, density


def band_rms(frequency, density, band=BAND_HZ):
    """rms of a density (A/sqrt(Hz)) over the band, in A.

    Each segment is integrated as the power law through its two end points,
    which is exact for white and 1/f noise and follows ngspice's own total.
    """
    frequency, density = check_spectrum(frequency, density, band=band)
    power = density ** 2
    span = np.log(frequency[1:] / frequency[:-1])
    growth = np.log(power[1:] / power[:-1]) + span

    # expm1(x)/x, with its limit 1 at x = 0 (1/f segment)
    small = np.abs(growth) < 1e-12
    factor = np.ones_like(growth)
    factor[~small] = np.expm1(growth[~small]) / growth[~small]

    return float(math.sqrt(np.sum(power[:-1] * frequency[:-1] * span * factor)))


# ----------------------------------------------------------------------------
# Cascade
# ----------------------------------------------------------------------------

def cascade(ladder, mirror, sinks, mirror_gain, sink_gain):
    """Output density from the block densities: S_out = Gs^2 (Gm^2 S_ladder + S_mirror) + S_sinks."""
    ladder, mirror, sinks = (np.asarray(x, dtype=float) for x in (ladder, mirror, sinks))
    power = sink_gain ** 2 * (mirror_gain ** 2 * ladder ** 2 + mirror ** 2) + sinks ** 2
    return np.sqrt(power)


def shares(record):
    """Each block's density as it reaches the output."""
    density = record["density_a"]
    gm, gs = record["mirror_gain"], record["sink_gain"]
    return {"ladder": gs * gm * np.asarray(density["ladder"]),
            "mirror": gs * np.asarray(density["mirror"]),
            "sinks": np.asarray(density["sinks"], dtype=float)}


def current_gains(model, vdd, point):
    """Small-signal current gains of the mirror and of sink 1, each output node held."""
    isum, iref, iout = point["isum"], point["iref"], point["iout"][0]
    v_iref = model.sinks.reference_voltage(iref)
    v_out = model.load.voltage(vdd, iout)
    step = GAIN_STEP

    mirror = (model.mirror.output(isum * (1 + step), vdd, v_iref)
              - model.mirror.output(isum * (1 - step), vdd, v_iref)) / (2 * step * isum)
    sink = (model.sinks.output(0, iref * (1 + step), v_out)
            - model.sinks.output(0, iref * (1 - step), v_out)) / (2 * step * iref)
    return float(mirror), float(sink)


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def printed_value(log, name):
    """A scalar that an ngspice print line gives in a run log."""
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise RuntimeError(f"{name} is not printed in the run log")
    return float(match.group(1))


def run_spectrum(corner, name, parameters, expected_a):
    """Run one noise fragment, check its operating current, return its spectrum."""
    table = run_deck(corner, name, f"bench/model/{name}.spice", parameters, [f"{name}.txt"])[f"{name}.txt"]
    log = (corner.folder / f"{name}.log").read_text()
    current = printed_value(log, "sense_current")
    if expected_a is not None and abs(current - expected_a) > OP_TOLERANCE * expected_a:
        raise RuntimeError(f"{name}: operating current {current:.4e} A against {expected_a:.4e} A from the model")
    return check_spectrum(table["frequency"], table["onoise_spectrum"], name)


def block_noise(model, corner):
    """Run the three block fragments at the model's operating point and build the noise record."""
    vdd = corner.vdd
    point = model.operating_point(vdd)
    isum, iref, iout = point["isum"], point["iref"], float(point["iout"][0])

    runs = {
        "ladder": ({"vdd_v": vdd,
                    "pdg_v": model.power_down.pdg_level(vdd),
                    "drain_v": float(model.mirror.input_voltage(vdd, isum))}, isum),
        "mirror": ({"vdd_v": vdd,
                    "isum_a": isum,
                    "iref_v": float(model.sinks.reference_voltage(iref))}, iref),
        "sinks":  ({"iref_a": iref,
                    "vout_v": float(model.load.voltage(vdd, iout))}, iout),
    }
    frequency, density = None, {}
    for block, (parameters, expected) in runs.items():
        grid, density[block] = run_spectrum(corner, f"noise_{block}", parameters, expected)
        if frequency is not None and not np.array_equal(grid, frequency):
            raise RuntimeError(f"noise_{block} has its own frequency grid")
        frequency = grid

    mirror_gain, sink_gain = current_gains(model, vdd, point)
    density["output"] = cascade(density["ladder"], density["mirror"], density["sinks"], mirror_gain, sink_gain)
    record = {
        "vdd": vdd,
        "isum_a": isum,
        "iref_a": iref,
        "iout_a": iout,
        "mirror_gain": mirror_gain,
        "sink_gain": sink_gain,
        "frequency_hz": [float(f) for f in frequency],
        "density_a": {name: [float(v) for v in values] for name, values in density.items()},
        "rms_na": band_rms(frequency, density["output"]) * 1e9,
    }
    check_record(record)
    return record


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def check_record(record):
    """Fail unless a noise record is whole and agrees with itself."""
    try:
        frequency = record["frequency_hz"]
        density = record["density_a"]
        gains = (float(record["mirror_gain"]), float(record["sink_gain"]))
        rms_na = float(record["rms_na"])
        spectra = {name: check_spectrum(frequency, density[name], name)[1] for name in DENSITIES}
    except (KeyError, TypeError) as error:
        raise ValueError(f"noise record: missing or malformed entry: {error}") from error

    if not all(math.isfinite(g) and g > 0 for g in gains):
        raise ValueError(f"noise record: current gains {gains} are not positive")
    expected = cascade(spectra["ladder"], spectra["mirror"], spectra["sinks"], *gains)
    if not np.allclose(spectra["output"], expected, rtol=RECORD_TOLERANCE, atol=0):
        raise ValueError("noise record: the output density is not the cascade of the blocks")
    if not math.isclose(rms_na, band_rms(frequency, spectra["output"]) * 1e9, rel_tol=RECORD_TOLERANCE):
        raise ValueError(f"noise record: rms_na {rms_na} is not the rms of the output density")
    return record
