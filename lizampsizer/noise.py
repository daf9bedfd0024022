from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import gmid, runs, spice
from .files import write_atomic

KIT = "sky130A"
FORMAT = 1
DEVICES = gmid.DEVICES
CONFIG = Path("signoff/scamp.toml")
BENCH = "noise_fit"
BUILD_COMMAND = "python3 -m lizampsizer lookup noise"
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# The kit's models use BSIM4's fnoimod = 1 (noia, noib, noic and the frequency exponent ef; kf and af are
# unused) and tnoimod = 1 (holistic thermal noise with tnoia, tnoib, rnoia, rnoib). Neither gives an
# input-referred K_f or gamma that is constant, so both are fitted as ln y = c . (1, gm/ID, (gm/ID)^2, ln L,
# (ln L)^2) with L in um; AF is ef, a single number of each device.
TERMS = ("1", "gm_id", "gm_id^2", "ln_l", "ln_l^2")
FIT_LIMIT = 0.20
RANGE_TOLERANCE = 1e-9


class NoiseError(LookupError):
    """Noise coefficients that are missing or damaged, a fit that is poor, or a point outside the fit."""


def noise_path() -> Path:
    return spice.build_dir() / "gmid" / "noise.json"


def thermal_energy(temp_c: float) -> float:
    return BOLTZMANN * (temp_c + ZERO_CELSIUS)


# bias and length dependence
def basis(gm_id, l_um) -> np.ndarray:
    gm_id, l_um = np.broadcast_arrays(np.asarray(gm_id, float), np.asarray(l_um, float))
    log_length = np.log(l_um)
    return np.stack([np.ones_like(gm_id), gm_id, gm_id ** 2, log_length, log_length ** 2], axis=-1)


def form_value(coefficients, gm_id, l_um) -> np.ndarray:
    return np.exp(basis(gm_id, l_um) @ np.asarray(coefficients, float))


def worst_error(fitted, values) -> tuple[int, float]:
    """Index and relative error (fitted / value - 1) of the point that the fit misses most."""
    fitted, values = np.asarray(fitted, float), np.asarray(values, float)
    if fitted.shape != values.shape or values.size == 0:
        raise NoiseError(f"{fitted.size} fitted values for {values.size} points")
    errors = fitted / values - 1
    if not np.all(np.isfinite(errors)):
        raise NoiseError("a fitted value or a point that is not a finite number")
    k = int(np.argmax(np.abs(errors)))
    return k, float(errors[k])


def fit_form(gm_id, l_um, values, *, limit: float = FIT_LIMIT) -> tuple[list[float], float]:
    """Coefficients of ln y over TERMS by least squares, and the worst relative error; NoiseError past the limit."""
    gm_id, l_um, values = (np.asarray(a, float) for a in (gm_id, l_um, values))
    if not (gm_id.shape == l_um.shape == values.shape) or values.size < 2 * len(TERMS):
        raise NoiseError(f"{values.size} points: want {2 * len(TERMS)} or more, each with gm/ID and L")
    if not np.all(np.isfinite(values) & (values > 0)) or np.any(gm_id <= 0) or np.any(l_um <= 0):
        raise NoiseError("a value, gm/ID or L that is zero, negative or not finite")
    matrix = basis(gm_id, l_um)
    if np.linalg.matrix_rank(matrix) < len(TERMS):
        raise NoiseError("the points do not span gm/ID and L: three values of each are needed at least")
    coefficients = np.linalg.lstsq(matrix, np.log(values), rcond=None)[0]
    k, error = worst_error(form_value(coefficients, gm_id, l_um), values)
    if abs(error) > limit:
        raise NoiseError(f"the fit misses the point at gm/ID {gm_id[k]:g}, L {l_um[k]:g} um by {error:+.1%}, "
                         f"more than {limit:.0%}")
    return [float(c) for c in coefficients], error


def fit_power_law(frequency, density) -> tuple[float, float, float]:
    """(coefficient at 1 Hz, exponent, worst relative deviation) of density = coefficient / f^exponent."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.shape != density.shape or frequency.ndim != 1 or frequency.size < 3:
        raise NoiseError(f"{frequency.size} frequencies for {density.size} densities: want equal counts of 3 "
                         f"or more")
    if not (np.all(np.isfinite(frequency)) and np.all(frequency > 0) and np.all(np.diff(frequency) > 0)):
        raise NoiseError("frequencies that are not positive and rising")
    if not np.all(np.isfinite(density) & (density > 0)):
        raise NoiseError("a density that is zero, negative or not finite")
    slope, intercept = np.polyfit(np.log(frequency), np.log(density), 1)
    fitted = np.exp(intercept) * frequency ** slope
    return float(np.exp(intercept)), float(-slope), worst_error(fitted, density)[1]


# densities and their integrals
def _check_band(f_low: float, f_high: float) -> None:
    if not (math.isfinite(f_low) and math.isfinite(f_high) and 0 < f_low < f_high):
        raise NoiseError(f"band {f_low!r} to {f_high!r} Hz: want 0 < f_low < f_high, both finite")


@dataclass(frozen=True)
class Density:
    """S(f) = sum of coefficient / f^exponent over the terms, in V^2/Hz with f in Hz; exponent 0 is white."""

    terms: tuple[tuple[float, float], ...]

    def __post_init__(self):
        for coefficient, exponent in self.terms:
            if not (math.isfinite(coefficient) and coefficient >= 0 and math.isfinite(exponent)):
                raise NoiseError(f"term {coefficient!r} / f^{exponent!r}: want a finite coefficient of 0 or more "
                                 f"and a finite exponent")

    def at(self, frequency):
        f = np.asarray(frequency, float)
        if not np.all(np.isfinite(f) & (f > 0)):
            raise NoiseError("a frequency that is zero, negative or not finite")
        total = sum((c * f ** -a for c, a in self.terms), np.zeros_like(f))
        return float(total) if total.ndim == 0 else total

    def scaled(self, factor: float) -> "Density":
        return Density(tuple((factor * c, a) for c, a in self.terms))

    def __add__(self, other: "Density") -> "Density":
        return Density(self.terms + other.terms)

    def integral(self, f_low: float, f_high: float) -> float:
        """Power in V^2 between two frequencies, in closed form."""
        _check_band(f_low, f_high)
        log_ratio = math.log(f_high / f_low)
        total = 0.0
        for coefficient, exponent in self.terms:
            # f1^(1-a) (r^(1-a) - 1) / (1-a) written with expm1, so an exponent at or near 1 needs no branch
            b = (1 - exponent) * log_ratio
            growth = math.expm1(b) / b if b != 0 else 1.0
            total += coefficient * f_low ** (1 - exponent) * log_ratio * growth
        return total


def integral_trapezoid(density, f_low: float, f_high: float, points_per_decade: int = 200) -> float:
    """The same power by the trapezoid rule on a log grid: S(f) f integrated over ln f."""
    _check_band(f_low, f_high)
    if points_per_decade < 2:
        raise NoiseError(f"{points_per_decade} points a decade: want 2 or more")
    count = max(3, int(math.ceil(points_per_decade * math.log10(f_high / f_low))) + 1)
    log_f = np.linspace(math.log(f_low), math.log(f_high), count)
    values = np.asarray(density(np.exp(log_f)), float) * np.exp(log_f)
    if values.shape != log_f.shape or not np.all(np.isfinite(values)):
        raise NoiseError("the density gave values that are not finite, or not one a frequency")
    return float(np.trapezoid(values, log_f))


# reading the coefficients
def _number(value, where: str, *, low: float = -math.inf, high: float = math.inf) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise NoiseError(f"{where}: {value!r} is not a finite number")
    if not low < value < high:
        raise NoiseError(f"{where}: {value!r} outside {low:g} to {high:g}")
    return float(value)


def _range(value, where: str) -> tuple[float, float]:
    if not isinstance(value, list) or len(value) != 2:
        raise NoiseError(f"{where}: {value!r} is not a pair [low, high]")
    low, high = (_number(v, where, low=0) for v in value)
    if not low < high:
        raise NoiseError(f"{where}: {low:g} is not below {high:g}")
    return low, high


def _check_device(fit, where: str) -> None:
    if not isinstance(fit, dict):
        raise NoiseError(f"{where}: missing")
    _number(fit.get("af"), f"{where}.af", low=0, high=2)
    for key in ("kf", "gamma"):
        form = fit.get(key)
        if not isinstance(form, dict):
            raise NoiseError(f"{where}.{key}: missing")
        if form.get("terms") != list(TERMS):
            raise NoiseError(f"{where}.{key}.terms: {form.get('terms')!r}, want {list(TERMS)}")
        coefficients = form.get("coefficients")
        if not isinstance(coefficients, list) or len(coefficients) != len(TERMS):
            raise NoiseError(f"{where}.{key}.coefficients: want {len(TERMS)} numbers")
        for k, c in enumerate(coefficients):
            _number(c, f"{where}.{key}.coefficients[{k}]")
    _range(fit.get("gm_id_range"), f"{where}.gm_id_range")
    _range(fit.get("l_range_um"), f"{where}.l_range_um")


def load(path: Path | None = None, *, kit: str = KIT) -> dict:
    """The fitted coefficients, checked; NoiseError naming the file, the key and how to build it."""
    if kit != KIT:
        spice.kit_lib(kit)
        raise NoiseError(f"kit {kit!r}: noise coefficients are fitted for {KIT} only")
    path = Path(path) if path is not None else noise_path()
    rebuild = f"build it with `{BUILD_COMMAND}`"
    if not path.is_file():
        raise NoiseError(f"{path}: no noise coefficients; {rebuild}")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise NoiseError(f"{path}: not readable JSON ({type(exc).__name__}: {exc}); {rebuild}") from exc
    try:
        if not isinstance(data, dict) or data.get("format") != FORMAT:
            found = data.get("format") if isinstance(data, dict) else type(data).__name__
            raise NoiseError(f"format: {found!r}, want {FORMAT}")
        if data.get("kit") != kit:
            raise NoiseError(f"kit: {data.get('kit')!r}, want {kit!r}")
        _number(data.get("temp_c"), "temp_c", low=-ZERO_CELSIUS)
        devices = data.get("devices")
        for kind in DEVICES:
            _check_device(devices.get(kind) if isinstance(devices, dict) else None, f"devices.{kind}")
    except NoiseError as exc:
        raise NoiseError(f"{path}: {exc}; {rebuild}") from None
    return data


def coefficients(device: str, *, gm_id: float, l_um: float, data: dict) -> tuple[float, float, float]:
    """(K_f in V^2 um^2 at 1 Hz, AF, gamma) of a device at a gm/ID in 1/V and a length in um."""
    if device not in DEVICES:
        raise NoiseError(f"device {device!r} is not fitted (devices: {', '.join(DEVICES)})")
    fit = data["devices"][device]
    for name, value, (low, high) in (("gm/ID", gm_id, fit["gm_id_range"]), ("L", l_um, fit["l_range_um"])):
        if not (math.isfinite(value) and low * (1 - RANGE_TOLERANCE) <= value <= high * (1 + RANGE_TOLERANCE)):
            raise NoiseError(f"{device}: {name} = {value!r} is outside the fit, {low:g} to {high:g}")
    kf = float(form_value(fit["kf"]["coefficients"], gm_id, l_um))
    gamma = float(form_value(fit["gamma"]["coefficients"], gm_id, l_um))
    return kf, float(fit["af"]), gamma


def gate_density(device: str, *, w_um: float, l_um: float, gm_id: float, gm: float,
                 path: Path | None = None, data: dict | None = None) -> Density:
    """Input-referred gate noise of one device: K_f / (W L f^AF) + 4 k T gamma / gm, at the fit's temperature."""
    if not (w_um > 0 and l_um > 0 and gm_id > 0 and gm > 0):
        raise NoiseError(f"W = {w_um!r} um, L = {l_um!r} um, gm/ID = {gm_id!r} 1/V and gm = {gm!r} S must be "
                         f"positive")
    data = data if data is not None else load(path)
    kf, af, gamma = coefficients(device, gm_id=gm_id, l_um=l_um, data=data)
    white = 4 * thermal_energy(data["temp_c"]) * gamma / gm
    return Density(((kf / (w_um * l_um), af), (white, 0.0)))


def build(root: Path | None = None, *, config: Path = CONFIG, out: Path = Path("build/gmid/runs/noise")) -> Path:
    """The fit at tt through `signoff sim`, its noise.json kept in build/gmid/noise.json."""
    root = Path(root) if root else spice.build_dir().parent
    sim = runs.signoff_sim(config, BENCH, "tt", Path(out), root=root)
    made = sim.run_dir / "noise.json"
    load(made)
    path = root / "build" / "gmid" / "noise.json"
    write_atomic(path, made.read_text())
    return path
