# ----------------------------------------------------------------------------
# sizing.py  First-cut sizing of the Nagata peak ladder
# ----------------------------------------------------------------------------

import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import constants, optimize, sparse

DEFAULT_INPUT = Path(__file__).with_name("sizing.toml")
PEAKS = 4

# Fit grid and the finer grid that judges the fitted heights
FIT_WINDOWS = 40
FIT_POINTS = 25
JUDGE_WINDOWS = 161
JUDGE_POINTS = 101
RIPPLE_TOLERANCE = 1e-4


class SizingInputError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Nagata curves
# ----------------------------------------------------------------------------

def peak_current(r_prime, k1):
    return 1.0 / (4.0 * r_prime**2 * k1)


def zero_current(r_prime, k1):
    return 1.0 / (r_prime**2 * k1)


def peak_resistance(peak, k1):
    return 1.0 / np.sqrt(4.0 * k1 * peak)


def nagata_square_law(iin, r_prime, k1, kn):
    iin = np.asarray(iin, dtype=float)
    overdrive = np.sqrt(iin / k1) - iin * r_prime
    return np.where(overdrive > 0.0, kn * overdrive**2, 0.0)


def nagata_weak_inversion(iin, r_prime, width_ratio, slope, ut):
    iin = np.asarray(iin, dtype=float)
    return width_ratio * iin * np.exp(-iin * r_prime / (slope * ut))


def weak_inversion_peak_current(r_prime, slope, ut):
    return slope * ut / r_prime


def thermal_voltage(temperature_c):
    return constants.k * (temperature_c + constants.zero_Celsius) / constants.e


# ----------------------------------------------------------------------------
# Curves normalised to their own peak
# ----------------------------------------------------------------------------

def square_law_shape(u):
    u = np.asarray(u, dtype=float)
    root = np.sqrt(np.clip(u, 0.0, 4.0))
    return np.where(u <= 4.0, u * (2.0 - root) ** 2, 0.0)


def weak_inversion_shape(u):
    u = np.asarray(u, dtype=float)
    return u * np.exp(1.0 - u)


LAWS = {
    "square law": square_law_shape,
    "weak inversion": weak_inversion_shape,
}


def peak_positions(lowest, step, count=PEAKS):
    return lowest * step ** np.arange(count)


def peak_sum(iin, heights, peaks, shape):
    iin = np.asarray(iin, dtype=float)
    return sum(height * shape(iin / peak) for height, peak in zip(heights, peaks))


# ----------------------------------------------------------------------------
# Window ripple
# ----------------------------------------------------------------------------

def window_grid(low, span, window, windows, points):
    """Input currents of every window [x, window x] inside [low, span low], one row each."""
    starts = low * (span / window) ** np.linspace(0.0, 1.0, windows)
    steps = window ** np.linspace(0.0, 1.0, points)
    return starts[:, None] * steps[None, :]


def window_ripple(samples):
    samples = np.asarray(samples, dtype=float)
    spread = samples.max(axis=-1) - samples.min(axis=-1)
    mean = samples.mean(axis=-1)

    # A window where every peak has died out counts as the worst there is
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(mean > 0.0, spread / mean * 100.0, np.inf)


def worst_window_ripple(samples):
    return float(np.max(window_ripple(samples)))


# ----------------------------------------------------------------------------
# Height fit
# ----------------------------------------------------------------------------

@dataclass
class Fit:
    law: str
    step: float
    span: float
    window: float
    start: float           # span low end over the lowest peak
    heights: np.ndarray    # lowest peak first, sum averages 1 over the windows
    ripple: float          # worst window, %

    @property
    def peaks(self):
        return span_peaks(self.step, self.start)


def span_peaks(step, start):
    """Peak positions in units of the span low end."""
    return peak_positions(1.0, step) / start


def peak_basis(grid, peaks, shape):
    return np.stack([shape(grid / peak) for peak in peaks], axis=-1)


def heights_within(basis, ripple):
    """Heights whose every window stays within ripple (a fraction), or None.

    Each window w gets a ceiling U and a floor L on the sum, and the linear
    programme asks for U - L <= ripple * mean over w with the sum averaging 1.
    """
    windows, points, peaks = basis.shape
    samples = basis.reshape(windows * points, peaks)
    window_index = np.repeat(np.arange(windows), points)
    rows = np.arange(windows * points)
    ones = np.ones(windows * points)

    select = sparse.csr_matrix((ones, (rows, window_index)), shape=(windows * points, windows))
    identity = sparse.identity(windows, format="csr")
    empty = sparse.csr_matrix((windows * points, windows))
    below_ceiling = sparse.hstack([sparse.csr_matrix(samples), -select, empty])
    above_floor = sparse.hstack([sparse.csr_matrix(-samples), empty, select])
    spread = sparse.hstack([sparse.csr_matrix(-ripple * basis.mean(axis=1)), identity, -identity])

    inequality = sparse.vstack([below_ceiling, above_floor, spread], format="csr")
    equality = np.concatenate([basis.mean(axis=(0, 1)), np.zeros(2 * windows)])[None, :]
    result = optimize.linprog(
        np.zeros(peaks + 2 * windows),
        A_ub=inequality, b_ub=np.zeros(inequality.shape[0]),
        A_eq=equality, b_eq=[1.0],
        bounds=(0.0, None), method="highs",
    )
    return result.x[:peaks] if result.status == 0 else None


def minimax_heights(basis):
    """Bisect on the worst-window ripple for the flattest heights at one placement."""
    heights = np.ones(basis.shape[-1]) / basis.mean(axis=(0, 1)).sum()
    high = worst_window_ripple(basis @ heights) / 100.0
    if not np.isfinite(high):
        return heights, np.inf
    low = 0.0
    while high - low > RIPPLE_TOLERANCE:
        middle = 0.5 * (low + high)
        trial = heights_within(basis, middle)
        if trial is None:
            low = middle
        else:
            heights, high = trial, middle
    return heights, 100.0 * high


def fit_heights(law, step, span, window):
    """Flattest heights and span placement for four peaks a step apart."""
    shape = LAWS[law]
    grid = window_grid(1.0, span, window, FIT_WINDOWS, FIT_POINTS)

    def ripple_at(log_start):
        return minimax_heights(peak_basis(grid, span_peaks(step, np.exp(log_start)), shape))[1]

    # Span centre on the peaks' centre, then one step either way
    centre = np.log(step ** ((PEAKS - 1) / 2.0) / np.sqrt(span))
    offsets = np.linspace(-1.0, 1.0, 9) * np.log(step)
    coarse = [ripple_at(centre - offset) for offset in offsets]
    best = int(np.argmin(coarse))
    pitch = offsets[1] - offsets[0]
    lower = centre - offsets[best] - pitch
    upper = centre - offsets[best] + pitch
    result = optimize.minimize_scalar(ripple_at, bounds=(lower, upper), method="bounded",
                                      options={"xatol": 1e-3})

    # The ripple has corners in the placement, so keep the grid point if the search lost it
    log_start = result.x if result.fun <= coarse[best] else centre - offsets[best]
    start = float(np.exp(log_start))
    peaks = span_peaks(step, start)
    heights, _ = minimax_heights(peak_basis(grid, peaks, shape))
    judge = window_grid(1.0, span, window, JUDGE_WINDOWS, JUDGE_POINTS)
    ripple = worst_window_ripple(peak_sum(judge, heights, peaks, shape))
    return Fit(law, step, span, window, start, heights, ripple)


def span_mean(fit, points=2001):
    """Mean of the sum over the span, evenly weighted in log Iin."""
    grid = np.geomspace(1.0, fit.span, points)
    return float(np.mean(peak_sum(grid, fit.heights, fit.peaks, LAWS[fit.law])))


# ----------------------------------------------------------------------------
# Input file
# ----------------------------------------------------------------------------

SCHEMA = {
    "fit": ("step", "span", "window"),
    "process": ("kprime_ua_per_v2", "vth_v", "slope", "temperature_c",
                "rsheet_ohm", "res_width_um", "res_width_eff_um"),
    "design": ("span_low_ua", "m1_ratio", "length_um", "iin_ua", "vdd_v", "isum_ua"),
}


def load_input(path):
    path = Path(path)
    try:
        with path.open("rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        raise SizingInputError(f"{path}: no such file") from None
    except OSError as error:
        raise SizingInputError(f"{path}: cannot read ({error.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingInputError(f"{path}: not valid TOML ({error})") from None

    values = {}
    for table, keys in SCHEMA.items():
        section = data.get(table)
        if not isinstance(section, dict):
            raise SizingInputError(f"{path}: missing table [{table}]")
        for key in section:
            if key not in keys:
                raise SizingInputError(f"{path}: unknown key {table}.{key}")
        for key in keys:
            name = f"{table}.{key}"
            if key not in section:
                raise SizingInputError(f"{path}: missing key {name}")
            value = section[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SizingInputError(f"{path}: {name} must be a number, not {type(value).__name__}")
            # Temperature is in Celsius, so only its absolute value must be positive
            floor = -constants.zero_Celsius if key == "temperature_c" else 0.0
            if not np.isfinite(value) or value <= floor:
                raise SizingInputError(f"{path}: {name} must be positive, not {value}")
            values[key] = float(value)
    for table in data:
        if table not in SCHEMA:
            raise SizingInputError(f"{path}: unknown table [{table}]")

    if values["step"] <= 1.0 or values["window"] <= 1.0:
        raise SizingInputError(f"{path}: fit.step and fit.window must exceed 1")
    if values["span"] <= values["window"]:
        raise SizingInputError(f"{path}: fit.span must exceed fit.window")
    if values["res_width_eff_um"] > values["res_width_um"]:
        raise SizingInputError(f"{path}: process.res_width_eff_um exceeds the drawn width")
    return values


# ----------------------------------------------------------------------------
# First-cut devices
# ----------------------------------------------------------------------------

@dataclass
class Resistor:
    name: str
    nodes: str
    ohms: float
    squares: float
    length_um: float


@dataclass
class PeakDevice:
    name: str
    gate: str
    r_prime: float
    peak: float
    weak_peak: float
    height: float
    ratio: float
    width_um: float


@dataclass
class FirstCut:
    fit: Fit
    k1: float
    vgs1: float
    m1_width_um: float
    span_top: float
    inversion_m1: float
    resistors: list
    devices: list


def first_cut(values, fit):
    micro = 1e-6
    k1 = values["kprime_ua_per_v2"] * micro * values["m1_ratio"]
    ut = thermal_voltage(values["temperature_c"])
    span_low = values["span_low_ua"] * micro
    iin = values["iin_ua"] * micro

    # Lowest peak belongs to M5 at the foot, highest to M2 at T1
    peaks = fit.peaks * span_low
    heights = fit.heights * values["isum_ua"] * micro / span_mean(fit)
    peaks, heights = peaks[::-1], heights[::-1]
    r_prime = peak_resistance(peaks, k1)
    segments = np.diff(np.concatenate([[0.0], r_prime]))

    vgs1 = values["vth_v"] + np.sqrt(iin / k1)
    r_in = (values["vdd_v"] - vgs1) / iin
    if r_in <= 0.0:
        raise SizingInputError(f"vdd_v of {values['vdd_v']} V leaves no drop across Rin (VGS1 {vgs1:.3f} V)")

    def resistor(name, nodes, ohms):
        squares = ohms / values["rsheet_ohm"]
        return Resistor(name, nodes, ohms, squares, squares * values["res_width_eff_um"])

    taps = ["TOP", "T1", "T2", "T3", "FOOT"]
    resistors = [resistor("Rin", "VDD-TOP", r_in)]
    resistors += [resistor(f"R{k + 1}", f"{taps[k]}-{taps[k + 1]}", segments[k]) for k in range(PEAKS)]

    devices = []
    for k in range(PEAKS):
        ratio = 4.0 * values["m1_ratio"] * heights[k] / peaks[k]
        devices.append(PeakDevice(
            f"M{k + 2}", taps[k + 1], r_prime[k], peaks[k],
            weak_inversion_peak_current(r_prime[k], values["slope"], ut),
            heights[k], ratio, ratio * values["length_um"],
        ))

    specific = 2.0 * values["slope"] * 2.0 * k1 * ut**2
    return FirstCut(fit, k1, vgs1, values["m1_ratio"] * values["length_um"],
                    span_low * fit.span, iin / specific, resistors, devices)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

RULE = "-" * 104
R_PRIME = "R' (kohm)"


def report(values, cut, fits):
    fit = cut.fit
    lines = [
        f"NENLAD first-cut sizing, {fit.law}, s = {fit.step:.2f}, "
        f"span {values['span_low_ua']:.2f} to {values['span_low_ua'] * fit.span:.2f} uA",
        "",
        RULE,
        f"{'Element':<8}{'Nodes':<10}{'R (kohm)':>10}{R_PRIME:>16}{'Squares':>9}{'l (um)':>8}"
        f"{'W/L':>8}{'W (um)':>8}{'Peak (uA)':>11}{'WI peak (uA)':>14}{'Height (uA)':>13}",
        RULE,
    ]
    for item in cut.resistors:
        lines.append(f"{item.name:<8}{item.nodes:<10}{item.ohms / 1e3:>10.2f}{'':>16}"
                     f"{item.squares:>9.1f}{item.length_um:>8.1f}")
    lines.append(f"{'M1':<8}{'TOP/FOOT':<10}{'':>10}{'':>16}{'':>9}{'':>8}"
                 f"{values['m1_ratio']:>8.2f}{cut.m1_width_um:>8.1f}")
    for item in cut.devices:
        lines.append(f"{item.name:<8}{item.gate:<10}{'':>10}{item.r_prime / 1e3:>16.2f}{'':>9}{'':>8}"
                     f"{item.ratio:>8.2f}{item.width_um:>8.1f}{item.peak * 1e6:>11.3f}"
                     f"{item.weak_peak * 1e6:>14.3f}{item.height * 1e6:>13.3f}")
    lines += [
        RULE,
        f"rhigh unit segment w = {values['res_width_um']:.2f} um ({values['res_width_eff_um']:.2f} um effective), "
        f"{values['rsheet_ohm']:.0f} ohm/sq. L of M1 to M5 = {values['length_um']:.1f} um.",
        f"VGS1 = {cut.vgs1:.3f} V at Iin = {values['iin_ua']:.2f} uA and VDD = {values['vdd_v']:.2f} V. "
        f"M1 inversion coefficient there = {cut.inversion_m1:.2f}.",
        f"M1 headroom at the span top needs Iin R'4 below VTH: "
        f"{cut.span_top * cut.devices[-1].r_prime:.3f} V against {values['vth_v']:.3f} V.",
        "WI peak is the weak-inversion peak of the same R'.",
        "",
        RULE,
        f"{'Peak':<8}{'Device':<8}"
        + "".join(f"{law + ', peak/low':>26}{'height':>10}" for law in LAWS),
        RULE,
    ]
    for k in range(PEAKS):
        row = f"{k:<8}{'M' + str(PEAKS + 1 - k):<8}"
        for law in LAWS:
            row += f"{fits[law].peaks[k]:>26.3f}{fits[law].heights[k]:>10.3f}"
        lines.append(row)
    lines += [
        RULE,
        "Peaks are over the span low end. Heights are normalised to a sum averaging 1 over the windows.",
        "",
    ]
    for law in LAWS:
        lines.append(f"Worst {fit.window:.1f}x window over {fit.span:.0f}x, {law:<16}"
                     f"{fits[law].ripple:>6.2f} %")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m nenlad.sizing [INPUT.toml]", file=sys.stderr)
        return 2
    try:
        values = load_input(argv[0] if argv else DEFAULT_INPUT)
        fits = {law: fit_heights(law, values["step"], values["span"], values["window"]) for law in LAWS}
        cut = first_cut(values, fits["square law"])
    except SizingInputError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print(report(values, cut, fits))
    return 0


if __name__ == "__main__":
    sys.exit(main())
