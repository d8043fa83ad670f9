# ----------------------------------------------------------------------------
# test_model.py  Error model known answers and input checks
# ----------------------------------------------------------------------------

import json
import math
from dataclasses import asdict, replace

import numpy as np
import pytest

from nenlad import model as nm
from nenlad import model_bench as bench
from nenlad.blocks import read_table

UT = nm.thermal_voltage(27)


def flat_surface(value=0.0):
    """ln(ratio) equal to value everywhere."""
    coefficients = [0.0] * 21
    coefficients[0] = value
    return nm.Surface(tuple(coefficients), 1.5, 1.0, 6, 2)


def small_macro():
    """A macro of known parts: one EKV unit, unity mirrors, 0.1 V per e-fold drops."""
    unit = nm.Ekv(3.27e-8, 1.23, 0.52, UT)
    ladder = nm.Ladder(unit=unit, segment_ohm=4821.0, m1_offset=0.0, drain=nm.Polynomial((1.0,), 0.0, 1.0),
                       drain_reference=1.6)
    drop = nm.Polynomial((0.75, 0.1), 0.0, 1.0)
    return nm.Nenlad(corner="typical", temp=27.0,
                     branch=nm.InputBranch(153 * 4821.0, 1e-3, 0.7),
                     ladder=ladder,
                     mirror=nm.Mirror(flat_surface(), drop, nm.Polynomial((0.6,), 0.0, 1.0),
                                      nm.Polynomial((0.0,), 0.0, 1.0)),
                     sinks=nm.Sinks(tuple(flat_surface() for _ in range(4)), nm.Polynomial((0.72, 0.1), 0.0, 1.0)),
                     load=nm.Load(drop),
                     power_down=nm.PowerDown((2.0, 3.6), (0.9, 0.9)))


# ----------------------------------------------------------------------------
# Nagata cell
# ----------------------------------------------------------------------------

def test_square_law_nagata_peak_and_zero():
    k1, k2, resistance = 2e-5, 6e-5, 50e3
    peak = 1 / (4 * resistance ** 2 * k1)
    currents = np.linspace(0.01, 5, 200001) * peak
    output = nm.nagata_current(currents, resistance, nm.SquareLaw(k1), nm.SquareLaw(k2))

    assert currents[np.argmax(output)] == pytest.approx(peak, rel=1e-4)
    assert output.max() == pytest.approx(k2 / (16 * resistance ** 2 * k1 ** 2), rel=1e-6)
    assert nm.nagata_current(4 * peak, resistance, nm.SquareLaw(k1), nm.SquareLaw(k2)) == pytest.approx(0, abs=1e-18)
    assert nm.nagata_current(3.9 * peak, resistance, nm.SquareLaw(k1), nm.SquareLaw(k2)) > 0


def test_square_law_nagata_peak_moves_with_resistance():
    k1 = 2e-5
    currents = np.linspace(0.01e-6, 40e-6, 400001)
    low = nm.nagata_current(currents, 50e3, nm.SquareLaw(k1), nm.SquareLaw(k1))
    high = nm.nagata_current(currents, 100e3, nm.SquareLaw(k1), nm.SquareLaw(k1))
    assert currents[np.argmax(low)] / currents[np.argmax(high)] == pytest.approx(4, rel=1e-3)


def test_ekv_strong_inversion_is_square_law():
    device = nm.Ekv(1e-7, 1.3, 0.5, UT)
    overdrive = 1.5
    square = device.ispec * (overdrive / (2 * device.n * device.ut)) ** 2
    assert device.current(device.vt + overdrive) == pytest.approx(square, rel=0.05)


def test_ekv_weak_inversion_slope_and_round_trip():
    device = nm.Ekv(1e-7, 1.3, 0.5, UT)
    low = device.current(device.vt - 0.6)
    higher = device.current(device.vt - 0.6 + device.n * device.ut * math.log(10))
    assert higher / low == pytest.approx(10, rel=0.02)
    assert device.gm_over_id(1e-16) == pytest.approx(1 / (device.n * device.ut), rel=1e-3)
    currents = np.array([1e-9, 1e-7, 1e-5])
    assert device.current(device.vgs(currents)) == pytest.approx(currents, rel=1e-9)


# ----------------------------------------------------------------------------
# Mirror ratio and output conductance
# ----------------------------------------------------------------------------

def test_mirror_ratio_with_known_output_conductance():
    current = np.repeat([0.5e-6, 1e-6, 2e-6], 31)
    voltage = np.tile(np.linspace(0.5, 3.5, 31), 3)
    ratio = 1.02 * (1 + 0.01 * (voltage - 1.0))
    level = nm.Polynomial((0.75,), 0.0, 1.0)
    mirror = nm.Mirror(nm.Surface.fit(current, voltage, ratio), level, level, nm.Polynomial((0.0,), 0.0, 1.0))

    vdd, v_iref = 3.6, 1.6
    assert mirror.output(1e-6, vdd, v_iref) == pytest.approx(1e-6 * 1.02 * 1.01, rel=1e-5)
    conductance = (mirror.output(1e-6, vdd, v_iref - 0.1) - mirror.output(1e-6, vdd, v_iref + 0.1)) / 0.2
    assert conductance == pytest.approx(1e-6 * 1.02 * 0.01, rel=1e-3)


def test_drop_slope_gives_gm_over_id():
    sinks = nm.Sinks(tuple(flat_surface() for _ in range(4)), nm.Polynomial((0.72, 0.1), 0.0, 1.0))
    assert sinks.gm_over_id(1e-6) == pytest.approx(10.0)
    assert sinks.reference_voltage(math.e * 1e-6) == pytest.approx(0.82)


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

def test_pelgrom_sigma_of_known_area():
    assert nm.pelgrom_sigma(7e-3, 7, 14) == pytest.approx(7e-3 / math.sqrt(98))
    assert nm.pelgrom_sigma(7e-3, 7, 14, count=2) == pytest.approx(7e-3 / 14)
    with pytest.raises(ValueError):
        nm.pelgrom_sigma(7e-3, 0, 14)


def test_sooch_stack_shares():
    assert nm.stack_weights((7.0, 14.0), (14.0, 7.0), 2) == pytest.approx((0.8, 0.2))
    assert nm.stack_weights((30.0, 5.0), (60.0, 2.5)) == pytest.approx((0.8, 0.2))
    assert nm.stack_weights((14.0, 7.0), (7.0, 14.0)) == pytest.approx((0.2, 0.8))


def test_kit_matching_coefficients():
    matching = nm.kit_matching()
    assert matching.nmos_vt == pytest.approx(0.007)
    assert matching.pmos_vt == pytest.approx(0.0045)
    assert matching.nmos_beta == pytest.approx(0.005)
    assert matching.rhigh == pytest.approx(0.05)
    assert matching.rhigh_mean_sigmas == pytest.approx(1.0)


def test_kit_matching_fails_on_missing_library(tmp_path):
    with pytest.raises(FileNotFoundError):
        nm.kit_matching(tmp_path)


def test_output_error_sigma_follows_pelgrom():
    macro = small_macro()
    matching = nm.Matching(0.007, 0.005, 0.0045, 0.004, 0.05)
    rng = np.random.default_rng(7)
    errors = []
    geometry = nm.Geometry(sink_bottom=(7.0, 14.0), sink_cascode=(14.0, 7.0))
    for _ in range(1500):
        sample = nm.mismatch_sample(macro, rng, matching, geometry)
        outputs = np.array([sample.sinks.output(k, 1e-6, 1.5) for k in range(4)])
        errors.append((outputs[0] - outputs[3]) / outputs.mean())
    # Stack shares 0.8 and 0.2, every unit 98 um2, two units a part
    share = math.hypot(0.8, 0.2)
    vt_group = share * 0.007 / math.sqrt(98) / math.sqrt(2)
    beta_group = share * 0.005 / math.sqrt(98) / math.sqrt(2)
    expected = math.sqrt(2) * math.hypot(10.0 * vt_group, beta_group)
    assert np.std(errors) == pytest.approx(expected, rel=0.08)


def test_mismatch_moves_the_peaks():
    macro = small_macro()
    rng = np.random.default_rng(3)
    sample = nm.mismatch_sample(macro, rng, nm.Matching(0.007, 0.005, 0.0045, 0.004, 0.05))
    assert sample.ladder.tap_ohm != macro.ladder.tap_ohm
    assert sample.operating_point(3.3)["isum"] != pytest.approx(macro.operating_point(3.3)["isum"], rel=1e-6)


# ----------------------------------------------------------------------------
# Macro solution
# ----------------------------------------------------------------------------

def test_operating_point_is_consistent():
    macro = small_macro()
    point = macro.operating_point(3.3)
    top = macro.ladder.top_voltage(point["iin"])
    series = macro.branch.rin_ohm + macro.branch.switch_ohm(3.3, 0.9)
    assert 3.3 - point["iin"] * series == pytest.approx(top, abs=1e-6)
    assert point["isum"] == pytest.approx(macro.ladder.peaks(point["iin"], 1.6).sum(), rel=1e-9)
    assert point["iout"] == pytest.approx([point["iref"]] * 4, rel=1e-9)


# ----------------------------------------------------------------------------
# Agreement figure
# ----------------------------------------------------------------------------

def test_agreement_is_the_worst_point_in_either_order():
    simulated = np.array([1.0, 2.0, 1.0])
    assert nm.agreement_pct([1.05, 2.0, 0.9], simulated) == pytest.approx(10.0)
    assert nm.agreement_pct([0.9, 2.0, 1.05], simulated) == pytest.approx(10.0)
    assert nm.agreement_pct([1.0, 2.1, 1.0], simulated) == pytest.approx(5.0)


@pytest.mark.parametrize("model, simulated", [
    ([1.0, 2.0], [1.0]),
    ([1.0, float("nan")], [1.0, 1.0]),
    ([1.0, 1.0], [1.0, -1.0]),
    ([], []),
])
def test_agreement_fails_on_garbled_curves(model, simulated):
    with pytest.raises(ValueError):
        nm.agreement_pct(model, simulated)


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def test_parameters_round_trip(tmp_path):
    macro = small_macro()
    nm.save(macro, tmp_path / "model.json")
    again = nm.load(tmp_path / "model.json")
    assert again.outputs([2.0, 3.6]) == pytest.approx(macro.outputs([2.0, 3.6]), rel=1e-12)


def test_parameters_missing_entry_fails(tmp_path):
    data = asdict(small_macro())
    del data["ladder"]["segment_ohm"]
    (tmp_path / "model.json").write_text(json.dumps(data))
    with pytest.raises(ValueError, match="missing"):
        nm.load(tmp_path / "model.json")


def test_parameters_garbled_value_fails(tmp_path):
    data = asdict(small_macro())
    data["branch"]["rin_ohm"] = float("nan")
    (tmp_path / "model.json").write_text(json.dumps(data))
    with pytest.raises(ValueError, match="finite"):
        nm.load(tmp_path / "model.json")


def test_parameters_not_json_fails(tmp_path):
    (tmp_path / "model.json").write_text("corner = typical\n")
    with pytest.raises(ValueError):
        nm.load(tmp_path / "model.json")


def test_parameters_wrong_sink_count_fails(tmp_path):
    macro = small_macro()
    macro = replace(macro, sinks=replace(macro.sinks, transfers=macro.sinks.transfers[:3]))
    nm.save(macro, tmp_path / "model.json")
    with pytest.raises(ValueError):
        nm.load(tmp_path / "model.json")


# ----------------------------------------------------------------------------
# Bench tables
# ----------------------------------------------------------------------------

def test_table_reads_named_columns():
    table = read_table("tests/cases/model/sweep.txt")
    assert list(table) == ["v-sweep", "i(vin)", "i(vout)"]
    assert table["i(vout)"][-1] == pytest.approx(-2.2e-6)


@pytest.mark.parametrize("name", ["missing.txt", "sweep_garbled.txt", "sweep_short_row.txt"])
def test_table_fails_on_bad_input(name):
    with pytest.raises(RuntimeError):
        read_table(f"tests/cases/model/{name}")


def test_two_source_sweep_is_split_by_restarts():
    table = read_table("tests/cases/model/sweep.txt")
    grid, outer = bench.sweep_grid(table, "v-sweep", "i(vin)")
    assert grid["v-sweep"].shape == (2, 3)
    assert outer[:, 0] == pytest.approx([1e-6, 2e-6])


def test_current_of_changing_sign_fails():
    with pytest.raises(RuntimeError):
        bench.positive({"i(vs1)": np.array([1e-6, -1e-9])}, "i(vs1)")
    assert bench.positive({"i(vs1)": np.array([-1e-6, -2e-6])}, "i(vs1)") == pytest.approx([1e-6, 2e-6])


def test_macro_ramp_must_cover_the_supply():
    time = np.linspace(0, 1.2e-3, 1201)
    vdd = np.where(time < 200e-6, 2.0, 2.0 + 1.6 * (time - 200e-6) / 1e-3)
    table = {"time": time, "v(vdd)": vdd}
    table.update({f"i(vs{k})": np.full_like(time, 1e-6 * k) for k in range(1, 5)})
    curves = bench.macro_curves(table)
    assert curves.shape == (bench.SUPPLY_GRID.size, 4)
    assert curves[:, 3] == pytest.approx(4e-6)

    short = dict(table, **{"v(vdd)": np.minimum(vdd, 3.0)})
    with pytest.raises(RuntimeError):
        bench.macro_curves(short)


def test_rhigh_mean_offset_follows_the_kit():
    macro = small_macro()
    matching = nm.Matching(0.007, 0.005, 0.0045, 0.004, 0.05, rhigh_mean_sigmas=1.0)
    rng = np.random.default_rng(11)
    ratios = [nm.mismatch_sample(macro, rng, matching).branch.rin_ohm / macro.branch.rin_ohm for _ in range(400)]
    sigma_segment = 0.05 / math.sqrt((0.5 - 0.04) * 1.39)
    assert np.mean(ratios) - 1 == pytest.approx(sigma_segment, rel=0.05)


def test_mirror_input_follows_cascode_level_and_supply():
    drop = nm.Polynomial((0.9, 0.05), 0.0, 1.0)
    level = nm.Polynomial((0.6, 0.04), 0.0, 1.0)
    shift = nm.Polynomial((-0.36, 0.1), 0.0, 1.0)
    mirror = nm.Mirror(flat_surface(), drop, level, shift)

    assert mirror.input_voltage(3.6, 1e-6) == pytest.approx(0.6)
    assert mirror.input_voltage(2.0, 1e-6) == pytest.approx(0.44)
    assert mirror.input_voltage(3.6, 1e-6 * np.e) == pytest.approx(0.64)
    assert mirror.gm_over_id(1e-6) == pytest.approx(20.0)
