# ----------------------------------------------------------------------------
# test_stress.py  Gate stress measure against hand-set voltages
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nenlad import stress  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "stress"
DECK = CASES / "trio.sp"
RAW = CASES / "trio.raw"


def measure(capsys, *options, deck=DECK, raws=(RAW,)):
    arguments = ["--deck", str(deck)]
    for raw in raws:
        arguments += ["--raw", str(raw)]
    for option in options:
        arguments += option.split(" ", 1)
    code = stress.main(arguments)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figure(output):
    lines = [line for line in output.splitlines() if " = " in line]
    assert len(lines) == 1
    name, value = lines[0].split(" = ")
    assert name == "max_gate_v"
    return float(value)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_interpolated_known_answer(capsys, tmp_path, monkeypatch):
    # Halfway between points XMN1 has Vgs 0.45 V and Vgd -2.40 V, so it conducts
    monkeypatch.chdir(tmp_path)
    code, out, _ = measure(capsys, "--at 1.5e-6", "--exclude *.xmin*")
    assert code == 0
    assert figure(out) == pytest.approx(2.40, abs=1e-9)
    assert "xdut.xmn1 gate-drain -2.4000 V at 1.5e-06 s" in out


def test_input_stage_counts_unless_excluded(capsys):
    code, out, _ = measure(capsys, "--at 1e-6")
    assert code == 0
    assert figure(out) == pytest.approx(3.0)
    assert "xdut.xminx gate-source +3.0000 V" in out


@pytest.mark.parametrize("order", [("1e-6", "2e-6"), ("2e-6", "1e-6")])
def test_worst_time_in_either_order(capsys, order):
    code, out, _ = measure(capsys, f"--at {order[0]}", f"--at {order[1]}", "--exclude *.xmin*")
    assert code == 0
    assert figure(out) == pytest.approx(2.0)
    assert "at 1e-06 s" in out


@pytest.mark.parametrize("at, value, device", [
    ("1e-6", 2.0, "xdut.xmn1 gate-drain -2.0000"),   # worst device listed first
    ("2e-6", 1.8, "xdut.xmp1 gate-drain +1.8000"),   # worst device listed last
])
def test_worst_device_in_either_position(capsys, at, value, device):
    code, out, _ = measure(capsys, f"--at {at}", "--exclude *.xmin*")
    assert code == 0
    assert figure(out) == pytest.approx(value)
    assert device in out


@pytest.mark.parametrize("at, value", [
    ("2e-6", 0.3),   # Vgs 0.3 V, off, so its Vgd of -2.8 V is left out
    ("1e-6", 2.0),   # Vgs 0.6 V, on, so its Vgd of -2.0 V counts
    ("3e-6", 0.5),   # Vgs 0.2 V with Vgd 0.5 V, on with drain and source swapped
])
def test_nmos_gate_drain_only_while_conducting(capsys, at, value):
    code, out, _ = measure(capsys, f"--at {at}", "--exclude *.xmin*", "--exclude *.xmp1")
    assert code == 0
    assert figure(out) == pytest.approx(value)


@pytest.mark.parametrize("at, value", [
    ("1e-6", 0.2),   # Vgs -0.2 V, off, so its Vgd of +2.5 V is left out
    ("2e-6", 1.8),   # Vgs -1.3 V, on, so its Vgd of +1.8 V counts
    ("3e-6", 0.6),   # Vgs -0.2 V with Vgd -0.6 V, on with drain and source swapped
])
def test_pmos_conducts_on_negative_gate(capsys, at, value):
    code, out, _ = measure(capsys, f"--at {at}", "--exclude *.xmin*", "--exclude *.xmn1")
    assert code == 0
    assert figure(out) == pytest.approx(value)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("deck, raw, options, message", [
    ("trio.sp", "absent.raw", ["--at 1e-6"], "no such file"),
    ("trio.sp", "trio_truncated.raw", ["--at 1e-6"], "truncated"),
    ("trio.sp", "trio_missing_node.raw", ["--at 1e-6"], "node xdut.dn is missing"),
    ("bad_line.sp", "trio.raw", ["--at 1e-6"], "cannot parse MOS line"),
    ("unknown_cell.sp", "trio.raw", ["--at 1e-6"], "unknown subcircuit nenlad_nosuchcell"),
    ("trio.sp", "trio.raw", ["--at 1e-6", "--at 4e-6"], "outside the run"),
    ("trio.sp", "trio.raw", ["--at 1e-6", "--exclude *"], "no MOS is left"),
])
def test_bad_input_fails(capsys, deck, raw, options, message):
    code, out, err = measure(capsys, *options, deck=CASES / deck, raws=(CASES / raw,))
    assert code != 0
    assert message in err
    assert "max_gate_v" not in out


# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------

OPERATING_POINT = CASES / "trio_op.raw"
OPERATING_POINT_LOW = CASES / "trio_op_low.raw"


def test_operating_point_known_answer(capsys):
    # XMP1 has its gate at 0.2 V under a 3.0 V source
    code, out, _ = measure(capsys, "--exclude *.xmin*", raws=[OPERATING_POINT])
    assert code == 0
    assert figure(out) == pytest.approx(2.8)
    assert "xdut.xmp1 gate-source -2.8000 V at the operating point of trio_op.raw" in out


@pytest.mark.parametrize("raws, value", [
    ((RAW, OPERATING_POINT), 2.8),        # operating point worst, given last
    ((OPERATING_POINT, RAW), 2.8),        # operating point worst, given first
    ((RAW, OPERATING_POINT_LOW), 2.0),    # transient worst, given first
    ((OPERATING_POINT_LOW, RAW), 2.0),    # transient worst, given last
])
def test_worst_over_transient_and_operating_point(capsys, raws, value):
    code, out, _ = measure(capsys, "--at 1e-6", "--exclude *.xmin*", raws=raws)
    assert code == 0
    assert figure(out) == pytest.approx(value)


def test_transient_without_time_fails(capsys):
    code, out, err = measure(capsys, "--exclude *.xmin*", raws=[RAW, OPERATING_POINT])
    assert code == 1 and "max_gate_v" not in out
    assert "needs at least one --at" in err


def test_operating_point_with_two_points_fails(capsys):
    code, out, err = measure(capsys, raws=[CASES / "trio_op_two_points.raw"])
    assert code == 1 and "max_gate_v" not in out


# ----------------------------------------------------------------------------
# Terminal naming
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("deck", ["trio.sp", "trio_swapped.sp"])
def test_source_taken_from_voltages_not_names(capsys, deck):
    # An extracted netlist names drain and source by geometry. XMP1's gate
    # sits 2.8 V under its higher channel terminal in both decks.
    code, out, _ = measure(capsys, "--exclude *.xmin*", deck=CASES / deck, raws=(CASES / "trio_op.raw",))
    assert code == 0
    assert figure(out) == pytest.approx(2.8)
    assert "xdut.xmp1 gate-source -2.8000 V" in out


# ----------------------------------------------------------------------------
# Windows and all pairs
# ----------------------------------------------------------------------------

def window_figures(output):
    return [float(line.split(" = ")[1]) for line in output.splitlines() if line.startswith("max_gate_v = ")]


def test_window_known_answer(capsys):
    # XMN1 conducts at 1 us with Vgd -2.0 V, the worst point of the window
    code, out, _ = measure(capsys, "--during 1e-6:2e-6", "--exclude *.xmin*")
    assert code == 0
    assert window_figures(out) == [pytest.approx(2.0)]
    assert "xdut.xmn1 gate-drain -2.0000 V at 1e-06 s, within 1e-06 to 2e-06 s" in out


@pytest.mark.parametrize("span, value", [
    ("1.5e-6:2.5e-6", 3.1),   # XMN1's gate spikes to 3.1 V at 2 us, the ends read 2.05 V
    ("0:1e-6", 1.0),          # before the spike
    ("3e-6:4e-6", 1.0),       # after it
])
def test_window_takes_every_point_inside(capsys, span, value):
    code, out, _ = measure(capsys, f"--during {span}", "--exclude *.xmin*", raws=(CASES / "trio_spike.raw",))
    assert code == 0
    assert window_figures(out) == [pytest.approx(value)]


@pytest.mark.parametrize("first, second, values", [
    ("2e-6:3e-6", "1e-6:2e-6", [1.8, 2.0]),
    ("1e-6:2e-6", "2e-6:3e-6", [2.0, 1.8]),
])
def test_each_window_prints_its_own_figure(capsys, first, second, values):
    code, out, _ = measure(capsys, f"--during {first}", f"--during {second}", "--exclude *.xmin*")
    assert code == 0
    assert window_figures(out) == [pytest.approx(value) for value in values]


@pytest.mark.parametrize("options, value", [
    (["--exclude *.xmp1"], 0.3),                   # XMN1 off, its Vgd of -2.8 V left out
    (["--exclude *.xmp1", "--all-pairs"], 2.8),    # counted whether or not it conducts
])
def test_all_pairs_counts_gate_drain_of_an_off_device(capsys, options, value):
    code, out, _ = measure(capsys, "--at 2e-6", "--exclude *.xmin*", *options)
    assert code == 0
    assert figure(out) == pytest.approx(value)


def test_figure_name_option(capsys):
    code, out, _ = measure(capsys, "--at 1e-6", "--figure edge_gate_v")
    assert code == 0
    assert "edge_gate_v = 3.0000" in out and "max_gate_v" not in out


@pytest.mark.parametrize("text", ["2e-6:1e-6", "1e-6", "a:b", "1e-6:nan"])
def test_garbled_window_fails(capsys, text):
    with pytest.raises(SystemExit) as stop:
        measure(capsys, f"--during {text}")
    assert stop.value.code != 0


def test_window_outside_run_fails(capsys):
    code, out, err = measure(capsys, "--during 1e-6:4e-6")
    assert code == 1 and "max_gate_v" not in out
    assert "outside the run" in err
