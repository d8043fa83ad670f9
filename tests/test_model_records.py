# ----------------------------------------------------------------------------
# test_model_records.py  Measures of the model records
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import model_records as records  # noqa: E402
from nenlad import model as nm  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model_records"


# ----------------------------------------------------------------------------
# Output error in % of the mean of four
# ----------------------------------------------------------------------------

def test_error_known_answer():
    # Mean of four 0.95, not the pair's 0.9, so 0.6 / 0.95
    currents = [1.2e-6, 1.0e-6, 1.0e-6, 0.6e-6]
    assert records.output_error_pct(currents, 1, 4)[0] == pytest.approx(63.1578947, rel=1e-7)
    assert records.output_error_pct(currents, 2, 3)[0] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("first, second, expected", [(1, 4, 40.0), (4, 1, -40.0), (2, 3, 20.0), (3, 2, -20.0)])
def test_error_sign_follows_order(first, second, expected):
    currents = [[1.2e-6, 1.1e-6, 0.9e-6, 0.8e-6]]
    assert records.output_error_pct(currents, first, second)[0] == pytest.approx(expected, rel=1e-9)


def test_error_per_row():
    currents = [[1.01e-6, 1.0e-6, 1.0e-6, 0.99e-6], [0.99e-6, 1.0e-6, 1.0e-6, 1.01e-6]]
    assert records.output_error_pct(currents, 1, 4) == pytest.approx([2.0, -2.0], rel=1e-9)


@pytest.mark.parametrize("currents, first, second", [
    ([1e-6, 1e-6, 1e-6], 1, 4),
    ([1e-6, 1e-6, np.nan, 1e-6], 1, 4),
    ([-1e-6, -1e-6, -1e-6, -1e-6], 1, 4),
    ([1e-6, 1e-6, 1e-6, 1e-6], 1, 1),
    ([1e-6, 1e-6, 1e-6, 1e-6], 0, 4),
    ([1e-6, 1e-6, 1e-6, 1e-6], 1, 5),
    (np.zeros((0, 4)), 1, 4),
])
def test_error_refuses_bad_input(currents, first, second):
    with pytest.raises(ValueError):
        records.output_error_pct(currents, first, second)


# ----------------------------------------------------------------------------
# Spread and worst error
# ----------------------------------------------------------------------------

def test_spread_known_answer():
    mean, sigma = records.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(np.sqrt(5 / 3))


@pytest.mark.parametrize("values", [[1.0], [], [1.0, np.inf, 2.0]])
def test_spread_refuses_bad_input(values):
    with pytest.raises(ValueError):
        records.spread(values)


@pytest.mark.parametrize("model, expected", [
    ([1.02, 0.97], -3.0), ([0.97, 1.02], -3.0),
    ([1.03, 0.98], 3.0), ([0.98, 1.03], 3.0),
])
def test_worst_error_in_both_orders(model, expected):
    assert nm.worst_error_pct(model, [1.0, 1.0]) == pytest.approx(expected)


def test_worst_error_against_the_extracted_value():
    # 1.5 against 1.0 is +50 %, 1.0 against 1.5 would be -33 %
    assert nm.worst_error_pct([1.5], [1.0]) == pytest.approx(50.0)


@pytest.mark.parametrize("model, extracted", [
    ([1.0, 1.0], [1.0]), ([], []), ([1.0, np.nan], [1.0, 1.0]), ([1.0, 1.0], [1.0, 0.0]),
])
def test_worst_error_refuses_bad_input(model, extracted):
    with pytest.raises(ValueError):
        nm.worst_error_pct(model, extracted)


# ----------------------------------------------------------------------------
# Curves of a model run
# ----------------------------------------------------------------------------

def test_curves_in_amperes():
    supply, extracted, model = records.read_curves(CASES / "curves.csv")
    assert supply == pytest.approx([2.0, 3.3, 3.6])
    assert extracted[1] == pytest.approx([2.0e-6, 2.1e-6, 2.2e-6, 2.3e-6])
    assert model[1] == pytest.approx([1.9e-6, 2.1e-6, 2.2e-6, 2.3e-6])
    assert model[2, 3] == pytest.approx(4.08e-6)


def test_value_at_a_grid_point():
    supply, extracted, model = records.read_curves(CASES / "curves.csv")
    assert records.at_supply(supply, extracted, 3.3) == pytest.approx([2.0e-6, 2.1e-6, 2.2e-6, 2.3e-6])
    assert nm.worst_error_pct(records.at_supply(supply, model, 3.3),
                                   records.at_supply(supply, extracted, 3.3)) == pytest.approx(-5.0)
    with pytest.raises(RuntimeError):
        records.at_supply(supply, extracted, 3.31)


@pytest.mark.parametrize("name", ["curves_garbled.csv", "curves_header.csv", "curves_short_row.csv",
                                  "curves_falling.csv", "curves_absent.csv"])
def test_curves_refuse_bad_files(name):
    with pytest.raises(RuntimeError):
        records.read_curves(CASES / name)


# ----------------------------------------------------------------------------
# Logs and headers
# ----------------------------------------------------------------------------

def test_measures_known_answer():
    values = records.read_measures(CASES / "matching" / "typical_sample_2" / "run.log", ["i1", "i2", "i3", "i4"])
    assert values == pytest.approx([0.9e-6, 1.0e-6, 1.0e-6, 0.96e-6])


@pytest.mark.parametrize("name", ["missing_i4.log", "garbled.log", "absent.log"])
def test_measures_refuse_bad_logs(name):
    with pytest.raises(RuntimeError):
        records.read_measures(CASES / name, ["i1", "i2", "i3", "i4"])


def test_outputs_of_either_sign():
    values = records.read_measures(CASES / "negative.log", ["i1", "i2", "i3", "i4"])
    assert records.output_currents(values, "negative.log") == pytest.approx([1.01e-6, 1e-6, 1e-6, 0.99e-6])
    with pytest.raises(RuntimeError):
        records.output_currents([1e-6, -1e-6, 1e-6, 1e-6], "mixed")


def test_bench_samples_in_seed_order():
    currents, seeds = records.bench_mismatch(CASES / "matching", 2)
    assert seeds == [1, 2]
    assert records.output_error_pct(currents, 1, 4) == pytest.approx([2.0, -6.2176166], rel=1e-7)


def test_bench_samples_must_match_their_printed_error():
    with pytest.raises(RuntimeError):
        records.bench_mismatch(CASES / "swapped", 1)


def test_bench_samples_must_all_be_there():
    with pytest.raises(RuntimeError):
        records.bench_mismatch(CASES / "matching", 3)


def test_header_known_answer():
    assert records.read_header(CASES) == (2.0, -15.0)


def test_header_without_temperature(tmp_path):
    (tmp_path / "header.spice").write_text((CASES / "header_no_temp.spice").read_text())
    with pytest.raises(RuntimeError):
        records.read_header(tmp_path)
