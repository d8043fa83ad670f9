# ----------------------------------------------------------------------------
# test_noise.py  Noise integral, cascade and record against hand values
# ----------------------------------------------------------------------------

import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nenlad import model as nm  # noqa: E402
from nenlad import noise  # noqa: E402
from nenlad.blocks import read_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "noise"
GRID = np.logspace(0, 5, 101)


# ----------------------------------------------------------------------------
# Band integral
# ----------------------------------------------------------------------------

def test_white_noise():
    density = np.full(GRID.size, 1e-12)
    assert noise.band_rms(GRID, density) == pytest.approx(1e-12 * math.sqrt(99999), rel=1e-9)


def test_flicker_noise():
    # S = K/f in A^2/Hz
    k = 4e-22
    density = np.sqrt(k / GRID)
    assert noise.band_rms(GRID, density) == pytest.approx(math.sqrt(k * math.log(1e5)), rel=1e-9)


def test_flicker_and_white_on_a_coarse_grid():
    # K ln(1e5) + W^2 (1e5 - 1), with the corner inside the band
    k, white = 1e-20, 1e-12
    grid = np.logspace(0, 5, 21)
    density = np.sqrt(k / grid + white ** 2)
    expected = math.sqrt(k * math.log(1e5) + white ** 2 * 99999)
    assert noise.band_rms(grid, density) == pytest.approx(expected, rel=2e-3)


def test_ngspice_total():
    # onoise_total that ngspice printed for the same run
    table = read_table(CASES / "ladder_typical.txt")
    rms = noise.band_rms(table["frequency"], table["onoise_spectrum"])
    assert rms == pytest.approx(2.0131668227e-10, rel=1e-4)


def test_printed_operating_current():
    log = (CASES / "ladder_typical.log").read_text()
    assert noise.printed_value(log, "sense_current") == pytest.approx(9.7396992544e-07, rel=1e-12)


def test_missing_operating_current():
    with pytest.raises(RuntimeError, match="sense_current"):
        noise.printed_value((CASES / "ladder_no_op.log").read_text(), "sense_current")


# ----------------------------------------------------------------------------
# Bad spectra
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("garble", [
    lambda f, s: (f, s[:-1]),
    lambda f, s: (f[:-1], s[:-1]),
    lambda f, s: (f[1:], s[1:]),
    lambda f, s: (f, np.where(np.arange(s.size) == 40, np.nan, s)),
    lambda f, s: (f, np.where(np.arange(s.size) == 40, -s, s)),
    lambda f, s: (f, np.where(np.arange(s.size) == 40, 0.0, s)),
    lambda f, s: (f[::-1], s),
    lambda f, s: (f[:1], s[:1]),
], ids=["short", "truncated", "late_start", "nan", "negative", "zero", "reversed", "one_point"])
def test_bad_spectrum_fails(garble):
    frequency, density = garble(GRID, np.full(GRID.size, 1e-12))
    with pytest.raises(ValueError):
        noise.band_rms(frequency, density)


@pytest.mark.parametrize("name", ["ladder_truncated.txt", "ladder_nan.txt", "ladder_negative.txt"])
def test_bad_spectrum_file_fails(name):
    with pytest.raises((RuntimeError, ValueError)):
        table = read_table(CASES / name)
        noise.band_rms(table["frequency"], table["onoise_spectrum"])


# ----------------------------------------------------------------------------
# Cascade
# ----------------------------------------------------------------------------

def test_cascade_hand_value():
    # Gs^2 (Gm^2 1 + 2^2) + 4^2 with Gm = 2, Gs = 3
    assert noise.cascade([1.0], [2.0], [4.0], 2.0, 3.0)[0] == pytest.approx(math.sqrt(88))


def test_cascade_gains_in_other_order():
    # Gs^2 (Gm^2 1 + 2^2) + 4^2 with Gm = 3, Gs = 2
    assert noise.cascade([1.0], [2.0], [4.0], 3.0, 2.0)[0] == pytest.approx(math.sqrt(68))


def test_shares_add_up_to_the_output():
    record = make_record()
    parts = noise.shares(record)
    total = np.sqrt(sum(part ** 2 for part in parts.values()))
    assert np.allclose(total, record["density_a"]["output"], rtol=1e-12)
    assert parts["ladder"][0] == pytest.approx(3.0 * 2.0 * record["density_a"]["ladder"][0])


# ----------------------------------------------------------------------------
# Record and parameter file
# ----------------------------------------------------------------------------

def make_record(mirror_gain=2.0, sink_gain=3.0):
    ladder = np.sqrt(1e-22 / GRID + 1e-25)
    mirror = np.sqrt(2e-22 / GRID + 1e-25)
    sinks = np.full(GRID.size, 5e-13)
    output = noise.cascade(ladder, mirror, sinks, mirror_gain, sink_gain)
    return {"mirror_gain": mirror_gain, "sink_gain": sink_gain,
            "frequency_hz": GRID.tolist(),
            "density_a": {"ladder": ladder.tolist(), "mirror": mirror.tolist(),
                          "sinks": sinks.tolist(), "output": output.tolist()},
            "rms_na": noise.band_rms(GRID, output) * 1e9}


def small_model(record):
    flat = nm.Surface((0.0,) * 21, 1.0, 1.0, 6, 2)
    level = nm.Polynomial((1.0,), 0.0, 1.0)
    model = nm.Nenlad(corner="typical", temp=27.0,
                      branch=nm.InputBranch(738e3, 1e-4, 0.5),
                      ladder=nm.Ladder(nm.Ekv(1e-7, 1.3, 0.5, 0.0257), 4800.0, 0.0, level, 1.6),
                      mirror=nm.Mirror(flat, level, level, nm.Polynomial((0.0,), 0.0, 1.0)), sinks=nm.Sinks((flat,) * 4, level),
                      load=nm.Load(level), power_down=nm.PowerDown((2.0, 3.6), (0.9, 1.0)))
    return replace(model, noise=record)


def test_record_round_trip(tmp_path):
    path = tmp_path / "model.json"
    nm.save(small_model(make_record()), path)
    loaded = nm.load(path)
    assert loaded.noise["rms_na"] == pytest.approx(make_record()["rms_na"], rel=1e-12)
    assert loaded.noise["density_a"]["output"] == make_record()["density_a"]["output"]


def test_model_without_noise_loads(tmp_path):
    path = tmp_path / "model.json"
    nm.save(small_model({}), path)
    assert nm.load(path).noise == {}


def set_entry(record, path, value):
    *keys, last = path
    target = record
    for key in keys:
        target = target[key]
    if value is KeyError:
        del target[last]
    else:
        target[last] = value(target[last]) if callable(value) else value


@pytest.mark.parametrize("path,value", [
    (("density_a", "mirror"), lambda v: v[:-1]),
    (("density_a", "sinks"), lambda v: v[:40] + [float("nan")] + v[41:]),
    (("density_a", "ladder"), lambda v: v[:40] + [-v[40]] + v[41:]),
    (("density_a", "output"), lambda v: [2 * x for x in v]),
    (("density_a", "sinks"), KeyError),
    (("frequency_hz",), lambda v: v[:-1]),
    (("mirror_gain",), KeyError),
    (("sink_gain",), -3.0),
    (("rms_na",), lambda v: 2 * v),
    (("rms_na",), "garbled"),
], ids=["short", "nan", "negative", "output_doubled", "missing_block", "short_grid",
        "missing_gain", "negative_gain", "rms_doubled", "rms_text"])
def test_garbled_record_fails_to_load(tmp_path, path, value):
    record = make_record()
    set_entry(record, path, value)
    file = tmp_path / "model.json"
    nm.save(small_model(record), file)
    with pytest.raises(ValueError):
        nm.load(file)


def test_garbled_json_fails_to_load(tmp_path):
    file = tmp_path / "model.json"
    nm.save(small_model(make_record()), file)
    text = file.read_text()
    file.write_text(text[: len(text) // 2])
    with pytest.raises(ValueError):
        nm.load(file)


def test_record_gains_are_not_swapped():
    record = make_record(2.0, 3.0)
    record["mirror_gain"], record["sink_gain"] = 3.0, 2.0
    with pytest.raises(ValueError, match="cascade"):
        noise.check_record(json.loads(json.dumps(record)))
