# ----------------------------------------------------------------------------
# test_sizing.py  Known answers and input checks of the sizing
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nenlad import sizing

CASES = Path(__file__).parent / "cases" / "sizing"
ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def fits():
    return {
        (law, step): sizing.fit_heights(law, step, 16.0, 2.5)
        for law in sizing.LAWS
        for step in (2.0, 3.0)
    }


# ----------------------------------------------------------------------------
# Peak equations
# ----------------------------------------------------------------------------

def test_peak_and_zero_known_answer():
    r_prime, k1 = 10e3, 530e-6
    assert sizing.peak_current(r_prime, k1) == pytest.approx(4.71698e-6, rel=1e-5)
    assert sizing.zero_current(r_prime, k1) == pytest.approx(18.8679e-6, rel=1e-5)

    # Same W/L as M1, so the peak is a quarter of its own input current
    iin = np.linspace(0.1e-6, 25e-6, 249901)
    iout = sizing.nagata_square_law(iin, r_prime, k1, k1)
    assert iin[np.argmax(iout)] == pytest.approx(4.717e-6, abs=2e-9)
    assert iout.max() == pytest.approx(1.17925e-6, rel=1e-5)
    assert sizing.nagata_square_law(18.80e-6, r_prime, k1, k1) > 0.0
    assert sizing.nagata_square_law([18.87e-6, 22e-6], r_prime, k1, k1).tolist() == [0.0, 0.0]


def test_weak_inversion_peak_known_answer():
    ut = sizing.thermal_voltage(27.0)
    assert ut == pytest.approx(25.865e-3, rel=1e-4)
    assert sizing.weak_inversion_peak_current(10e3, 1.3, ut) == pytest.approx(3.3625e-6, rel=1e-4)

    iin = np.linspace(0.1e-6, 20e-6, 199001)
    iout = sizing.nagata_weak_inversion(iin, 10e3, 1.0, 1.3, ut)
    assert iin[np.argmax(iout)] == pytest.approx(3.3625e-6, abs=2e-9)


# ----------------------------------------------------------------------------
# Window ripple
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1], ids=["worst first", "worst last"])
def test_worst_window_pick(order):
    samples = np.array([[1.0, 1.5, 1.0], [1.0, 1.1, 1.0], [2.0, 2.0, 2.0]])[::order]
    assert sizing.window_ripple(samples)[::order].tolist() == pytest.approx([42.857, 9.677, 0.0], abs=1e-3)
    assert sizing.worst_window_ripple(samples) == pytest.approx(42.857, abs=1e-3)


def test_window_grid_covers_span():
    grid = sizing.window_grid(0.7, 16.0, 2.5, 5, 3)
    assert grid[0, 0] == pytest.approx(0.7)
    assert grid[-1, -1] == pytest.approx(11.2)
    assert grid[:, -1] / grid[:, 0] == pytest.approx(np.full(5, 2.5))


# ----------------------------------------------------------------------------
# Height fit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("law", list(sizing.LAWS))
def test_step_two_worse_than_three(fits, law):
    coarse, fine = fits[(law, 2.0)].ripple, fits[(law, 3.0)].ripple
    assert coarse > 10.0
    assert fine < 6.0
    assert coarse > 2.0 * fine
    assert np.all(fits[(law, 2.0)].heights >= 0.0)


def test_first_cut_meets_targets(fits):
    values = sizing.load_input(CASES / "valid.toml")
    cut = sizing.first_cut(values, fits[("square law", 3.0)])
    assert cut.resistors[0].ohms == pytest.approx(650.78e3, rel=1e-4)
    assert cut.resistors[0].squares == pytest.approx(478.5, abs=0.1)

    # Ladder segments add up to the tap resistances
    segments = np.cumsum([item.ohms for item in cut.resistors[1:]])
    assert segments == pytest.approx([item.r_prime for item in cut.devices])

    # Rebuilt from the device values, the sum averages the target over the span
    iin = np.geomspace(0.7e-6, 11.2e-6, 4001)
    isum = sum(
        sizing.nagata_square_law(iin, item.r_prime, cut.k1, 53e-6 * item.ratio)
        for item in cut.devices
    )
    assert np.mean(isum) == pytest.approx(1.0e-6, rel=2e-3)


@pytest.mark.xfail(strict=True, reason=(
    "R' is placed from the square-law peak, which moves as 1/R'^2, while the weak-inversion "
    "peak moves as 1/R'. M5 and M4 run near weak inversion at these sizes, so their peaks are "
    "only about sqrt(s) apart until ngspice refines the ladder."))
def test_first_cut_keeps_step_in_weak_inversion(fits):
    values = sizing.load_input(CASES / "valid.toml")
    cut = sizing.first_cut(values, fits[("square law", 3.0)])
    weak_peaks = [item.weak_peak for item in cut.devices]
    assert np.min(np.array(weak_peaks[:-1]) / np.array(weak_peaks[1:])) >= 2.6


# ----------------------------------------------------------------------------
# Input file
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("absent.toml", "no such file"),
    ("missing_key.toml", "missing key process.vth_v"),
    ("garbled.toml", "not valid TOML"),
    ("negative_value.toml", "process.rsheet_ohm must be positive"),
    ("wrong_type.toml", "fit.step must be a number"),
])
def test_bad_input_fails(name, message, capsys):
    with pytest.raises(sizing.SizingInputError, match=message):
        sizing.load_input(CASES / name)
    assert sizing.main([str(CASES / name)]) == 1
    assert message in capsys.readouterr().err


def test_bad_input_exits_nonzero():
    result = subprocess.run(
        [sys.executable, "-m", "nenlad.sizing", str(CASES / "garbled.toml")],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )
    assert result.returncode != 0
    assert "not valid TOML" in result.stderr
    assert result.stdout == ""
