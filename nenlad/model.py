# ----------------------------------------------------------------------------
# model.py  NENLAD error and noise model
# ----------------------------------------------------------------------------

import json
import math
import os
import re
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from nenlad.noise import check_record

BOLTZMANN_OVER_CHARGE = 8.617333e-5
OUTPUTS = 4
ITERATIONS = 40


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_CHARGE * (temp_c + 273.15)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class SquareLaw:
    """Id = K (Vgs - Vt)^2 in saturation."""
    k: float
    vt: float = 0.0

    def current(self, vgs):
        overdrive = np.maximum(np.asarray(vgs, dtype=float) - self.vt, 0.0)
        return self.k * overdrive ** 2

    def vgs(self, current):
        return self.vt + np.sqrt(np.asarray(current, dtype=float) / self.k)


@dataclass(frozen=True)
class Ekv:
    """Id = Ispec ln^2(1 + exp((Vgs - Vt) / (2 n Ut))), weak to strong inversion."""
    ispec: float
    n: float
    vt: float
    ut: float

    def current(self, vgs):
        x = (np.asarray(vgs, dtype=float) - self.vt) / (2 * self.n * self.ut)
        return self.ispec * np.logaddexp(0.0, x) ** 2

    def vgs(self, current):
        root = np.sqrt(np.asarray(current, dtype=float) / self.ispec)
        return self.vt + 2 * self.n * self.ut * (root + np.log(-np.expm1(-root)))

    def gm_over_id(self, current):
        root = np.sqrt(np.asarray(current, dtype=float) / self.ispec)
        return -np.expm1(-root) / (self.n * self.ut * root)

    def units(self, count, vt_shift=0.0, beta_error=0.0):
        return replace(self, ispec=self.ispec * count * (1 + beta_error), vt=self.vt + vt_shift)


def nagata_current(iin, resistance, input_device, output_device):
    """Output of one Nagata cell: the output gate sits Iin R below the input gate.

    With square-law devices this is K2 (sqrt(Iin/K1) - Iin R)^2, which peaks at
    Iin = 1/(4 R^2 K1) and falls to zero at four times that current.
    """
    return output_device.current(input_device.vgs(iin) - np.asarray(iin) * resistance)


def pelgrom_sigma(coefficient, width_um, length_um, count=1):
    """Sigma of a parameter of COUNT parallel units, coefficient in unit*um."""
    if width_um <= 0 or length_um <= 0 or count < 1:
        raise ValueError("device area and count must be positive")
    return coefficient / math.sqrt(width_um * length_um * count)


# ----------------------------------------------------------------------------
# Fitted curves
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Polynomial:
    """y = sum c_i ((x - centre) / scale)^i, fitted by least squares."""
    coefficients: tuple
    centre: float
    scale: float

    @classmethod
    def fit(cls, x, y, degree):
        x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
        centre, scale = float(x.mean()), float(np.ptp(x) / 2 or 1.0)
        coefficients = np.polynomial.polynomial.polyfit((x - centre) / scale, y, degree)
        return cls(tuple(float(c) for c in coefficients), centre, scale)

    def __call__(self, x):
        return np.polynomial.polynomial.polyval((np.asarray(x, dtype=float) - self.centre) / self.scale,
                                                self.coefficients)

    def slope(self, x):
        derivative = np.polynomial.polynomial.polyder(self.coefficients)
        return np.polynomial.polynomial.polyval((np.asarray(x, dtype=float) - self.centre) / self.scale,
                                                derivative) / self.scale


@dataclass(frozen=True)
class Surface:
    """ln(Iout/Iin) as a polynomial in output voltage and ln(Iin / 1 uA)."""
    coefficients: tuple
    voltage_centre: float
    voltage_scale: float
    voltage_degree: int
    current_degree: int

    @classmethod
    def fit(cls, current, voltage, ratio, voltage_degree=6, current_degree=2):
        current, voltage = np.asarray(current, dtype=float), np.asarray(voltage, dtype=float)
        centre, scale = float(voltage.mean()), float(np.ptp(voltage) / 2)
        basis = cls._basis(current, (voltage - centre) / scale, voltage_degree, current_degree)
        coefficients, *_ = np.linalg.lstsq(basis, np.log(np.asarray(ratio, dtype=float)), rcond=None)
        return cls(tuple(float(c) for c in coefficients), centre, scale, voltage_degree, current_degree)

    @staticmethod
    def _basis(current, voltage, voltage_degree, current_degree):
        level = np.log(current / 1e-6)
        return np.stack([voltage ** i * level ** j for i in range(voltage_degree + 1)
                         for j in range(current_degree + 1)], axis=-1)

    def ratio(self, current, voltage):
        current, voltage = np.broadcast_arrays(np.asarray(current, dtype=float), np.asarray(voltage, dtype=float))
        basis = self._basis(current, (voltage - self.voltage_centre) / self.voltage_scale,
                            self.voltage_degree, self.current_degree)
        return np.exp(basis @ np.asarray(self.coefficients))


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class InputBranch:
    """VDD = Iin (Rin + Ron) + V(TOP), MPD in triode with 1/Ron = beta (Vsg - Vt)."""
    rin_ohm: float
    switch_beta: float
    switch_vt: float

    def switch_ohm(self, vdd, v_pdg):
        return 1 / (self.switch_beta * (vdd - v_pdg - self.switch_vt))

    def current(self, vdd, v_pdg, ladder):
        series = self.rin_ohm + self.switch_ohm(vdd, v_pdg)
        return brentq(lambda iin: vdd - iin * series - ladder.top_voltage(iin), 1e-12, vdd / series)


@dataclass(frozen=True)
class Ladder:
    """M1 and the four peak devices, each a count of one EKV unit, on rhigh taps."""
    unit: Ekv
    segment_ohm: float
    m1_offset: float
    drain: Polynomial
    drain_reference: float
    input_units: int = 14
    peak_units: tuple = (2, 4, 4, 28)
    tap_segments: tuple = (2, 4, 8, 15)
    tap_ohm: tuple = None
    vt_shift: tuple = (0.0,) * 5
    beta_error: tuple = (0.0,) * 5

    def taps(self):
        return np.asarray(self.tap_ohm if self.tap_ohm else [self.segment_ohm * n for n in self.tap_segments])

    def input_device(self):
        return self.unit.units(self.input_units, self.m1_offset + self.vt_shift[0], self.beta_error[0])

    def top_voltage(self, iin):
        return self.input_device().vgs(iin)

    def peaks(self, iin, v_drain):
        """The four Nagata curves, with the peak drains at v_drain."""
        gain = self.drain(v_drain) / self.drain(self.drain_reference)
        return np.array([nagata_current(iin, resistance, self.input_device(),
                                        self.unit.units(count, shift, error)) * gain
                         for resistance, count, shift, error in zip(self.taps(), self.peak_units,
                                                                    self.vt_shift[1:], self.beta_error[1:])])


@dataclass(frozen=True)
class Mirror:
    """Cascoded PMOS mirror behind the peak-drain cascode: Iref = Isum ratio(Isum, Vsd of the output).

    input_drop is VDD less the PMOS diode's gate over ln(Isum / 1 uA). The
    peak drains sit at the cascode's source, input_level over ln(Isum / 1 uA)
    at the block supply plus supply_shift over VDD.
    """
    transfer: Surface
    input_drop: Polynomial
    input_level: Polynomial
    supply_shift: Polynomial
    ratio_error: float = 0.0

    def input_voltage(self, vdd, isum):
        return self.input_level(np.log(isum / 1e-6)) + self.supply_shift(vdd)

    def gm_over_id(self, isum):
        return 1 / self.input_drop.slope(np.log(isum / 1e-6))

    def output(self, isum, vdd, v_iref):
        return isum * self.transfer.ratio(isum, vdd - v_iref) * (1 + self.ratio_error)


@dataclass(frozen=True)
class Sinks:
    """Four cascoded sinks: Iout = Iref ratio_k(Iref, Vout)."""
    transfers: tuple
    reference_drop: Polynomial
    ratio_error: tuple = (0.0,) * OUTPUTS

    def reference_voltage(self, iref):
        return self.reference_drop(np.log(iref / 1e-6))

    def gm_over_id(self, iref):
        return 1 / self.reference_drop.slope(np.log(iref / 1e-6))

    def output(self, index, iref, v_out):
        return iref * self.transfers[index].ratio(iref, v_out) * (1 + self.ratio_error[index])


@dataclass(frozen=True)
class Load:
    """Next-stage PMOS diode: Vout = VDD - drop(I)."""
    drop: Polynomial

    def voltage(self, vdd, current):
        return vdd - self.drop(np.log(current / 1e-6))


@dataclass(frozen=True)
class PowerDown:
    """Enabled PDG level against VDD, from the PD buffer's supply ramp."""
    vdd: tuple
    pdg: tuple

    def pdg_level(self, vdd):
        return float(np.interp(vdd, self.vdd, self.pdg))


# ----------------------------------------------------------------------------
# Macro
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Nenlad:
    corner: str
    temp: float
    branch: InputBranch
    ladder: Ladder
    mirror: Mirror
    sinks: Sinks
    load: Load
    power_down: PowerDown
    noise: dict = field(default_factory=dict)

    def operating_point(self, vdd):
        """Iin, ISUM, IREF and the four outputs at one supply."""
        iin = self.branch.current(vdd, self.power_down.pdg_level(vdd), self.ladder)

        isum = float(self.ladder.peaks(iin, vdd - 1.0).sum())
        for _ in range(ITERATIONS):
            isum = float(self.ladder.peaks(iin, self.mirror.input_voltage(vdd, isum)).sum())

        iref = isum
        for _ in range(ITERATIONS):
            iref = float(self.mirror.output(isum, vdd, self.sinks.reference_voltage(iref)))

        outputs = []
        for index in range(OUTPUTS):
            iout = iref
            for _ in range(ITERATIONS):
                iout = float(self.sinks.output(index, iref, self.load.voltage(vdd, iout)))
            outputs.append(iout)
        return {"iin": iin, "isum": isum, "iref": iref, "iout": np.array(outputs)}

    def outputs(self, supply):
        return np.array([self.operating_point(vdd)["iout"] for vdd in supply])

    def peak_curves(self, iin, v_drain):
        return self.ladder.peaks(np.asarray(iin), v_drain)


def worst_error_pct(model, simulated):
    """Signed model error of largest size, in % of the transistor value."""
    model, simulated = np.asarray(model, dtype=float), np.asarray(simulated, dtype=float)
    if model.shape != simulated.shape or model.size == 0:
        raise ValueError(f"curves differ in shape: {model.shape} and {simulated.shape}")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(simulated))):
        raise ValueError("a curve holds a value that is not a number")
    if np.any(simulated <= 0):
        raise ValueError("a transistor output is not a positive current")
    errors = (model - simulated) / simulated * 100
    return float(errors.ravel()[np.argmax(np.abs(errors))])


def agreement_pct(model, simulated):
    """Largest model error along the curves, in % of the transistor value."""
    return abs(worst_error_pct(model, simulated))


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Matching:
    """Pelgrom coefficients of the kit (threshold in V um, beta and rsh relative um)."""
    nmos_vt: float
    nmos_beta: float
    pmos_vt: float
    pmos_beta: float
    rhigh: float
    rhigh_mean_sigmas: float = 0.0
    rhigh_width_loss_um: float = 0.04


@dataclass(frozen=True)
class Geometry:
    """Drawn unit sizes in um."""
    ladder_unit: tuple = (7.912, 30.0)
    segment: tuple = (0.5, 1.39)
    rin_segments: int = 153
    mirror_bottom: tuple = (30.0, 5.0)
    mirror_cascode: tuple = (60.0, 2.5)
    sink_bottom: tuple = (7.0, 14.0)
    sink_cascode: tuple = (20.0, 5.0)
    sink_units: int = 2


def stack_weights(bottom, cascode, units=1):
    """Share of each device's threshold in a Sooch stack, by its L/W.

    The stack acts as one device of the summed L/W, so a threshold shift of
    one part moves the stack by that part's share of the whole L/W.
    """
    bottom_length = bottom[1] / (bottom[0] * units)
    cascode_length = cascode[1] / (cascode[0] * units)
    total = bottom_length + cascode_length
    return bottom_length / total, cascode_length / total


def stack_draw(rng, matching_vt, matching_beta, bottom, cascode, units, stacks):
    """Threshold and beta shifts of STACKS Sooch stacks of UNITS parallel units each."""
    weights = stack_weights(bottom, cascode, units)
    vt, beta = 0.0, 0.0
    for weight, (width, length) in zip(weights, (bottom, cascode)):
        vt = vt + weight * rng.normal(0, pelgrom_sigma(matching_vt, width, length), (stacks, units)).mean(axis=1)
        beta = beta + weight * rng.normal(0, pelgrom_sigma(matching_beta, width, length), (stacks, units)).mean(axis=1)
    return vt, beta


def kit_matching(kit_models=None):
    """Read the Pelgrom coefficients from the kit's ngspice mismatch libraries."""
    if kit_models is None:
        kit_models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    mos = _parameters(Path(kit_models) / "sg13g2_moshv_mismatch.lib", "=")
    resistors = (Path(kit_models) / "resistors_mod_mismatch.lib").read_text()
    rhigh_block = resistors[resistors.index(".subckt rhigh"):]
    rhigh_block = rhigh_block[:rhigh_block.index(".ends rhigh")]
    rhigh = float(re.search(r"^\+smm_rsh=([0-9.eE+-]+)", rhigh_block, re.MULTILINE).group(1))

    # The kit draws the sheet-resistance count about a mean of one sigma, not
    # zero, so every rhigh segment of a mismatch run reads high by one sigma.
    mean = float(re.search(r"nsmm_rsh='gauss\(([0-9.eE+-]+),", rhigh_block).group(1))
    return Matching(mos["sg13g2_hv_nmos_delvto_mm"], mos["sg13g2_hv_nmos_factuo_mm"],
                    mos["sg13g2_hv_pmos_delvto_mm"], mos["sg13g2_hv_pmos_factuo_mm"], rhigh / 100, mean)


def _parameters(path, separator):
    values = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith(".param"):
            name, value = line[len(".param"):].split(separator)
            values[name.strip()] = float(value.split()[0])
    return values


def mismatch_sample(model, rng, matching, geometry=Geometry()):
    """One mismatch draw of every unit, applied to the model's blocks."""
    ladder = model.ladder
    unit_vt = pelgrom_sigma(matching.nmos_vt, *geometry.ladder_unit)
    unit_beta = pelgrom_sigma(matching.nmos_beta, *geometry.ladder_unit)
    counts = (ladder.input_units,) + tuple(ladder.peak_units)
    vt_shift = tuple(float(rng.normal(0, unit_vt, n).mean()) for n in counts)
    beta_error = tuple(float(rng.normal(0, unit_beta, n).mean()) for n in counts)

    weff = geometry.segment[0] - matching.rhigh_width_loss_um
    sigma_segment = pelgrom_sigma(matching.rhigh, weff, geometry.segment[1])
    offset = matching.rhigh_mean_sigmas * sigma_segment
    segments = ladder.segment_ohm * (1 + offset + rng.normal(0, sigma_segment, ladder.tap_segments[-1]))
    tap_ohm = tuple(float(segments[:n].sum()) for n in ladder.tap_segments)
    rin = model.branch.rin_ohm * (1 + offset + rng.normal(0, sigma_segment, geometry.rin_segments).mean())

    mirror_vt, mirror_beta = stack_draw(rng, matching.pmos_vt, matching.pmos_beta,
                                        geometry.mirror_bottom, geometry.mirror_cascode, 1, 2)
    mirror_error = (mirror_beta[1] - mirror_beta[0]) - model.mirror.gm_over_id(1e-6) * (mirror_vt[1] - mirror_vt[0])

    sink_vt, sink_beta = stack_draw(rng, matching.nmos_vt, matching.nmos_beta, geometry.sink_bottom,
                                    geometry.sink_cascode, geometry.sink_units, OUTPUTS + 1)
    gm = model.sinks.gm_over_id(1e-6)
    sink_error = tuple(float((sink_beta[k + 1] - sink_beta[0]) - gm * (sink_vt[k + 1] - sink_vt[0]))
                       for k in range(OUTPUTS))

    return replace(model,
                   branch=replace(model.branch, rin_ohm=float(rin)),
                   ladder=replace(ladder, vt_shift=vt_shift, beta_error=beta_error, tap_ohm=tap_ohm),
                   mirror=replace(model.mirror, ratio_error=float(mirror_error)),
                   sinks=replace(model.sinks, ratio_error=sink_error))


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def save(model, path):
    Path(path).write_text(json.dumps(asdict(model), indent=1) + "\n")


def load(path):
    """Read a parameter file, failing on any missing, extra or non-finite entry."""
    text = Path(path).read_text()
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not a parameter file: {error}") from error
    try:
        ladder = dict(data["ladder"])
        ladder["unit"] = Ekv(**ladder["unit"])
        ladder["drain"] = Polynomial(**ladder["drain"])
        for key in ("peak_units", "tap_segments", "vt_shift", "beta_error"):
            ladder[key] = tuple(ladder[key])
        if ladder.get("tap_ohm") is not None:
            ladder["tap_ohm"] = tuple(ladder["tap_ohm"])
        mirror = dict(data["mirror"])
        mirror["transfer"] = Surface(**mirror["transfer"])
        for key in ("input_drop", "input_level", "supply_shift"):
            mirror[key] = Polynomial(**mirror[key])
        sinks = dict(data["sinks"])
        sinks["transfers"] = tuple(Surface(**surface) for surface in sinks["transfers"])
        sinks["reference_drop"] = Polynomial(**sinks["reference_drop"])
        sinks["ratio_error"] = tuple(sinks["ratio_error"])
        model = Nenlad(corner=data["corner"], temp=float(data["temp"]),
                       branch=InputBranch(**data["branch"]), ladder=Ladder(**ladder),
                       mirror=Mirror(**mirror), sinks=Sinks(**sinks),
                       load=Load(Polynomial(**data["load"]["drop"])),
                       power_down=PowerDown(tuple(data["power_down"]["vdd"]), tuple(data["power_down"]["pdg"])),
                       noise=data.get("noise", {}))
    except (KeyError, TypeError) as error:
        raise ValueError(f"{path}: missing or unknown parameter: {error}") from error
    _check_finite(data, path)
    if len(model.sinks.transfers) != OUTPUTS:
        raise ValueError(f"{path}: {len(model.sinks.transfers)} sink transfers, not {OUTPUTS}")
    if model.noise:
        try:
            check_record(model.noise)
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from error
    return model


def _check_finite(value, path, name="parameters"):
    if isinstance(value, dict):
        for key, item in value.items():
            _check_finite(item, path, f"{name}.{key}")
    elif isinstance(value, (list, tuple)):
        for item in value:
            _check_finite(item, path, name)
    elif isinstance(value, bool) or value is None or isinstance(value, str):
        return
    elif not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{path}: {name} is not a finite number: {value!r}")
