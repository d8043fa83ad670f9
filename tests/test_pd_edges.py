# ----------------------------------------------------------------------------
# test_pd_edges.py  PD buffer edge measure against typed waveforms
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nenlad import pd_edges  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
EDGES = CASES / "pd_edges"


def measure(capsys, raw, *options):
    code = pd_edges.main(["--raw", str(raw), *options])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(output):
    found = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            assert name not in found
            found[name] = float(value)
    return found


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

# VDD is 3.0 V and PD crosses 1.5 V at 10.5 us (rise) and 20.5 us (fall). Each
# output ramps linearly from that instant to its new level, so its 90% point
# falls at 0.9 of its ramp time.
def test_levels_known_answer(capsys):
    code, out, _ = measure(capsys, EDGES / "edges.raw")
    assert code == 0
    found = figures(out)
    expected = {"pdb_on_v": 3.0, "pdb_off_v": 1.0, "pdg_on_v": 1.0, "pdg_off_v": 3.0,
                "pdn_on_v": 0.0, "pdn_off_v": 2.5}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=1e-9)


def test_delays_known_answer(capsys):
    code, out, _ = measure(capsys, EDGES / "edges.raw")
    assert code == 0
    found = figures(out)
    expected = {"pdb_sleep_us": 1.8, "pdb_wake_us": 0.9, "pdg_sleep_us": 0.9, "pdg_wake_us": 2.7,
                "pdn_sleep_us": 0.45, "pdn_wake_us": 0.45}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=1e-6)


@pytest.mark.parametrize("raw, sleep, wake, load, notes", [
    # slowest sleep in the first output, slowest wake in the second, load worst on the last
    ("edges.raw", 1.8, 2.7, 2.5,
     ["worst load: pdn on the pull-downs, power-down", "slowest sleep: pdb", "slowest wake: pdg"]),
    # slowest sleep in the last output, slowest wake and load worst on the first
    ("edges_swapped.raw", 1.8, 2.7, 2.7,
     ["worst load: pdb on the mirror pull-up, power-down", "slowest sleep: pdn", "slowest wake: pdb"]),
])
def test_worst_in_either_position(capsys, raw, sleep, wake, load, notes):
    code, out, _ = measure(capsys, EDGES / raw)
    assert code == 0
    found = figures(out)
    assert found["pd_sleep_us"] == pytest.approx(sleep, abs=1e-6)
    assert found["pd_wake_us"] == pytest.approx(wake, abs=1e-6)
    assert found["load_gate_v"] == pytest.approx(load, abs=1e-9)
    for note in notes:
        assert note in out


# The second cycle of edges_cycles.raw repeats the first 20 us later with PDN
# settling at 2.0 V instead of 2.5 V, so reading it would change the figures.
def test_until_reads_first_cycle(capsys):
    code, out, _ = measure(capsys, EDGES / "edges_cycles.raw", "--until", "27e-6")
    assert code == 0
    assert figures(out) == figures(measure(capsys, EDGES / "edges.raw")[1])


def test_whole_run_of_two_cycles_fails(capsys):
    code, _, err = measure(capsys, EDGES / "edges_cycles.raw")
    assert code == 1
    assert "the run has 4 crossings" in err


@pytest.mark.parametrize("until, message", [
    ("5e-6", "the run has 0 crossings"),
    ("-1e-6", "ends before the run starts"),
])
def test_until_too_early_fails(capsys, until, message):
    code, out, err = measure(capsys, EDGES / "edges_cycles.raw", f"--until={until}")
    assert code == 1
    assert message in err
    assert " = " not in out


def test_until_garbled_fails(capsys):
    with pytest.raises(SystemExit) as stop:
        pd_edges.main(["--raw", str(EDGES / "edges_cycles.raw"), "--until", "late"])
    assert stop.value.code == 2


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("raw, message", [
    (EDGES / "absent.raw", "no such file"),
    (EDGES / "edges_truncated.raw", "truncated"),
    (EDGES / "edges_garbled.raw", "cannot parse number"),
    (EDGES / "edges_missing_node.raw", "node pdn is missing"),
    (EDGES / "edges_no_wake.raw", "the run has 1 crossings"),
    (EDGES / "edges_stuck.raw", "pdg does not switch"),
    (EDGES / "edges_wrong_way.raw", "pdn does not switch"),
    (EDGES / "edges_late.raw", "pdg does not reach 1.200 V after the PD wake edge"),
    (CASES / "stress" / "trio_op.raw", "a transient is needed"),
])
def test_bad_input_fails(capsys, raw, message):
    code, out, err = measure(capsys, raw)
    assert code == 1
    assert message in err
    assert " = " not in out
