"""The predict bench: the tool's AddAmp model against ngspice in the Fig. 1 configuration and on scamp_rnet."""

from __future__ import annotations

import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import paper, runs, spice

REPO = Path(__file__).resolve().parents[2]
BENCH = "predict"
CONFIG = Path("signoff/scamp.toml")

# R2/R1 of each Fig. 1 run; R1 + R2 stays that of scamp_rnet, the load the AddAmp's a0 is sized with
RATIOS = {"r2_r1": 1.0, "r2_2r1": 2.0, "r2_half_r1": 0.5}
MODEL_KEYS = ("a0", "p1_rad_s", "p2_rad_s", "z_rad_s")
FIGURES = {"zero": "zero_err_pct", "gain": "gain_err_pct"}

HOLD_TOLERANCE_V = 0.1
ZERO_WINDOW = 3.0
AC_START_HZ = 1e-3
AC_STOP_HZ = 1e9
AC_POINTS_PER_DECADE = 50
BIAS_NETS = ("vbn", "vbp", "vcn", "vcp", "vbf")

# rational fit of H around the crossing
FIT_ORDERS = ((1, 1), (1, 2), (2, 2), (2, 3), (3, 3), (3, 4))
FIT_RESIDUAL = 1e-4
FIT_ITERATIONS = 20
FIT_MIN_POINTS = 12
# a fitted zero with a fitted pole this close (relative) is a doublet, not the zero of interest
DOUBLET_SPREAD = 0.1
# a .pz zero must lie this close (relative) to the fitted zero, and only one may
ZERO_AGREEMENT = 0.01
# |A| may fall by this much over the first decade of the sweep, so that its first point reads the DC gain
DC_FLATNESS = 0.01
RNET_DRIVE_V = 0.1


class PredictError(spice.SpiceError):
    """A sizes file, simulation or result that the bench cannot use; the message names it."""


# the tool's side

@dataclass(frozen=True)
class AddModel:
    """A(s) = a0 (1 - s/z) / ((1 + s/p1)(1 + s/p2)) in rad/s; z < 0 is a left-half-plane zero."""
    a0: float
    p1: float
    p2: float
    z: float


def addamp_model(sizes: dict, corner: str, where: str) -> AddModel:
    """The AddAmp model of a corner from the predicted section of its sizes file."""
    node, path = sizes, []
    for key in ("predicted", corner, "model"):
        path.append(key)
        if not isinstance(node, dict) or not isinstance(node.get(key), dict):
            raise PredictError(f"{where}: {'.'.join(path)} is missing")
        node = node[key]
    values = []
    for key in MODEL_KEYS:
        name = ".".join(path + [key])
        if key not in node:
            raise PredictError(f"{where}: {name} is missing")
        value = node[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PredictError(f"{where}: {name} = {value!r} is not a number")
        if key == "z_rad_s" and value == 0:
            raise PredictError(f"{where}: {name} = {value!r} is zero; a left-half-plane zero is given negative")
        if key != "z_rad_s" and value <= 0:
            raise PredictError(f"{where}: {name} = {value!r} is not a positive number")
        values.append(float(value))
    return AddModel(*values)


@dataclass(frozen=True)
class Network:
    total_ohm: float
    gain: float


def rnet_network(sizes: dict, where: str) -> Network:
    """R1 + R2 and 1 + R4/R3 of scamp_rnet from its unit counts and unit resistance."""
    try:
        unit = float(sizes["unit"]["r_ohm"])
        units = {name: int(sizes["resistors"][name]["units"]) for name in ("R1", "R2", "R3", "R4")}
    except (KeyError, TypeError, ValueError) as exc:
        raise PredictError(f"{where}: no unit resistance or unit count ({exc!r})") from None
    if not (math.isfinite(unit) and unit > 0) or min(units.values()) < 1:
        raise PredictError(f"{where}: unit resistance {unit} or unit counts {units} out of range")
    return Network((units["R1"] + units["R2"]) * unit, 1 + units["R4"] / units["R3"])


def split(total_ohm: float, ratio: float) -> tuple[float, float]:
    """R1 and R2 with R1 + R2 = total and R2 = ratio R1."""
    r1 = total_ohm / (1 + ratio)
    return r1, total_ohm - r1


def smallest_root(roots) -> complex:
    """The root of smallest magnitude; of a complex pair, the member above the real axis."""
    roots = np.asarray(roots, dtype=complex)
    root = complex(roots[np.argmin(np.abs(roots))])
    return complex(root.real, abs(root.imag))


def predicted_zero(model: AddModel, r1: float, r2: float) -> complex:
    """zA: the smaller root of R1 A(s) + R2 = 0 for the two-pole model, its zero in either half-plane."""
    # R2 (1 + s/p1)(1 + s/p2) + R1 a0 (1 - s/z) = 0
    coefficients = [r2 / (model.p1 * model.p2),
                    r2 / model.p1 + r2 / model.p2 - r1 * model.a0 / model.z,
                    r2 + r1 * model.a0]
    return smallest_root(np.roots(coefficients))


def zero_eq9(model: AddModel, r1: float, r2: float) -> float:
    return float(paper.zero_eq9(R1=r1, R2=r2, w0=model.a0 * model.p1))


def predicted_h0(model: AddModel, r1: float, r2: float) -> float:
    return float(np.real(paper.addamp_transfer(R1=r1, R2=r2, A=model.a0)))


# reading ngspice's results

_ZERO_LINE = re.compile(r"^zero\((\d+)\)\s*=\s*(\S+),(\S+)$")
# ngspice's pz gives these as warnings or notes, yet may leave roots or another plot to print
_PZ_GAVE_UP = re.compile(r"pole-zero (iteration limit|converging to numerical aberrations|analysis interrupted)"
                         r"|pz simulation\(s\) aborted", re.IGNORECASE)


def check_pz_log(log: str, where: str) -> None:
    spice.check_log(log, where)
    m = _PZ_GAVE_UP.search(log)
    if m:
        raise PredictError(f"{where}: pz gave up ({m.group(0)})")


def pz_zeros(text: str, where: str) -> np.ndarray:
    """The zeros that `print all` writes after a pz analysis, numbered from 1, complex ones in conjugate pairs."""
    zeros = []
    for line in text.splitlines():
        if not line.strip():
            continue
        m = _ZERO_LINE.match(line.strip())
        if not m:
            raise PredictError(f"{where}: not a zero: {line.strip()!r}")
        try:
            value = complex(float(m.group(2)), float(m.group(3)))
        except ValueError:
            raise PredictError(f"{where}: not a number: {line.strip()!r}") from None
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise PredictError(f"{where}: not finite: {line.strip()!r}")
        if int(m.group(1)) != len(zeros) + 1:
            raise PredictError(f"{where}: zero({m.group(1)}) follows zero({len(zeros)})")
        zeros.append(value)
    if not zeros:
        raise PredictError(f"{where}: no zeros")
    zeros = np.array(zeros)
    for value in zeros[zeros.imag != 0]:
        if not np.any(np.isclose(zeros, value.conjugate(), rtol=1e-9, atol=0)):
            raise PredictError(f"{where}: zero {value} has no conjugate")
    return zeros


@dataclass(frozen=True)
class Sweep:
    w: np.ndarray         # rad/s
    gain: np.ndarray      # A = V(V0)/V(INP)
    transfer: np.ndarray  # H = V(X)/V(INP)


AC_HEADER = ["frequency", "v(v0)", "v(v0)", "v(x)", "v(x)"]


def read_sweep(text: str, where: str) -> Sweep:
    """The ac sweep that wrdata writes with one scale column and the vectors' names."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or [name.lower() for name in lines[0]] != AC_HEADER:
        raise PredictError(f"{where}: header {lines[0] if lines else 'missing'}, want {' '.join(AC_HEADER)}")
    try:
        data = np.array([[float(v) for v in row] for row in lines[1:]])
    except ValueError:
        raise PredictError(f"{where}: a row that is not numbers") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(AC_HEADER) or not np.all(np.isfinite(data)):
        raise PredictError(f"{where}: want rows of {len(AC_HEADER)} finite numbers, at least two")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise PredictError(f"{where}: frequencies do not rise")
    return Sweep(2 * np.pi * data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4])


def crossing(w: np.ndarray, magnitude: np.ndarray, level: float, where: str) -> float:
    """The first frequency at which the magnitude falls through the level, interpolated on log scales."""
    if magnitude[0] < level:
        raise PredictError(f"{where}: |A| = {magnitude[0]:.4g} at the first point, below {level:.4g}")
    below = np.flatnonzero(magnitude < level)
    if not below.size:
        raise PredictError(f"{where}: |A| never falls below {level:.4g}")
    k = below[0]
    fraction = math.log(magnitude[k - 1] / level) / math.log(magnitude[k - 1] / magnitude[k])
    return float(w[k - 1] * (w[k] / w[k - 1]) ** fraction)


def rational_fit(w: np.ndarray, response: np.ndarray, numerator_order: int,
                 denominator_order: int) -> tuple[np.ndarray, np.ndarray, float]:
    """Zeros, poles and largest relative error of N(s)/D(s) fitted to the response on s = jw by Sanathanan-Koerner
    iteration, with s scaled to the geometric centre of w."""
    scale = math.sqrt(w[0] * w[-1])
    s = 1j * w / scale
    weight = 1 / np.abs(response)
    for _ in range(FIT_ITERATIONS):
        # N(s) - response D(s) = 0 with D(0) = 1, each row weighted by 1/|response D_previous|
        columns = [s ** k for k in range(numerator_order + 1)]
        columns += [-response * s ** k for k in range(1, denominator_order + 1)]
        matrix = np.array(columns).T * weight[:, None]
        target = response * weight
        solution = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)[0]
        numerator = solution[:numerator_order + 1]
        denominator = np.concatenate([[1.0], solution[numerator_order + 1:]])
        weight = 1 / np.abs(response * np.polyval(denominator[::-1], s))
    fitted = np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)
    error = float(np.max(np.abs(fitted / response - 1)))
    return np.roots(numerator[::-1]) * scale, np.roots(denominator[::-1]) * scale, error


def upper(roots) -> np.ndarray:
    """Real roots and the upper member of each complex pair."""
    roots = np.asarray(roots, dtype=complex)
    return roots[roots.imag >= 0]


@dataclass(frozen=True)
class FittedZero:
    zero: complex
    numerator_order: int
    denominator_order: int
    error: float


def fitted_zero(w: np.ndarray, transfer: np.ndarray, w_cross: float, where: str,
                window: float = ZERO_WINDOW) -> FittedZero:
    """The zero of H near the crossing from the ac sweep: the lowest-order rational fit within FIT_RESIDUAL over
    the window about the crossing, and of its zeros outside doublets the one nearest the crossing."""
    inside = (w >= w_cross / window) & (w <= w_cross * window)
    if np.count_nonzero(inside) < FIT_MIN_POINTS:
        raise PredictError(f"{where}: {np.count_nonzero(inside)} ac points within a factor {window:g} of the "
                           f"crossing, want {FIT_MIN_POINTS}")
    errors = []
    for orders in FIT_ORDERS:
        zeros, poles, error = rational_fit(w[inside], transfer[inside], *orders)
        errors.append(f"{orders[0]}/{orders[1]}: {error:.2g}")
        if error <= FIT_RESIDUAL:
            break
    else:
        raise PredictError(f"{where}: no rational fit of H within {FIT_RESIDUAL:g} about the crossing at "
                           f"{w_cross:.4g} rad/s ({', '.join(errors)})")
    single = [complex(z) for z in upper(zeros)
              if not np.any(np.abs(poles - z) <= DOUBLET_SPREAD * abs(z))]
    near = [z for z in single if abs(math.log(abs(z) / w_cross)) <= math.log(window)]
    if not near:
        raise PredictError(f"{where}: the fit of order {orders[0]}/{orders[1]} has no zero outside a doublet within "
                           f"a factor {window:g} of the crossing at {w_cross:.4g} rad/s (zeros {zeros}, poles {poles})")
    zero = min(near, key=lambda z: abs(math.log(abs(z) / w_cross)))
    return FittedZero(zero, *orders, error)


def select_zero(zeros, fitted: complex, where: str,
                agreement: float = ZERO_AGREEMENT) -> tuple[complex, complex | None]:
    """The one .pz zero within the agreement of the zero fitted to the ac sweep, and the .pz zero next nearest to
    it. pz prints spurious roots beside the true ones, so two zeros within the agreement leave the choice open and
    fail."""
    candidates = upper(zeros)
    if not candidates.size:
        raise PredictError(f"{where}: pz gave no zeros")
    distance = np.abs(candidates - fitted) / abs(fitted)
    order = np.argsort(distance, kind="stable")
    agreeing = candidates[distance <= agreement]
    if not agreeing.size:
        raise PredictError(f"{where}: no pz zero within {agreement:.0%} of {fitted:.6g} rad/s, the zero fitted to "
                           f"the ac sweep (nearest {complex(candidates[order[0]]):.6g})")
    if agreeing.size > 1:
        raise PredictError(f"{where}: {agreeing.size} pz zeros within {agreement:.0%} of {fitted:.6g} rad/s, the zero "
                           f"fitted to the ac sweep ({', '.join(f'{complex(z):.6g}' for z in agreeing)})")
    runner_up = complex(candidates[order[1]]) if len(order) > 1 else None
    return complex(candidates[order[0]]), runner_up


def dc_gain(w: np.ndarray, response: np.ndarray, where: str) -> float:
    """|response| at the first point, once it is flat over the first decade."""
    decade = int(np.searchsorted(w, 10 * w[0]))
    if decade >= len(w):
        raise PredictError(f"{where}: the sweep spans less than a decade")
    if abs(response[decade]) < (1 - DC_FLATNESS) * abs(response[0]):
        raise PredictError(f"{where}: |A| falls from {abs(response[0]):.6g} to {abs(response[decade]):.6g} over "
                           f"the first decade; the first pole is too close to {w[0]:.3g} rad/s")
    return float(abs(response[0]))


def check_hold(servo_v0: float, held_v0: float, where: str, tolerance: float = HOLD_TOLERANCE_V) -> None:
    if abs(held_v0 - servo_v0) > tolerance:
        raise PredictError(f"{where}: V0 {held_v0:.6g} V with INN held, {servo_v0:.6g} V under the servo, "
                           f"more than {tolerance:g} V apart")


def check_temps(log: str, temp_c: float, where: str) -> None:
    temps = runs.temps_of(log)
    if not temps or any(abs(t - temp_c) > 1e-6 for t in temps):
        raise PredictError(f"{where}: analyses at TEMP {temps}, want {temp_c:g}")


# comparisons

@dataclass(frozen=True)
class Comparison:
    name: str
    group: str
    predicted: complex
    simulated: complex

    @property
    def error_pct(self) -> float:
        if self.simulated == 0:
            raise PredictError(f"{self.name}: the simulated value is zero")
        return abs(self.predicted - self.simulated) / abs(self.simulated) * 100


def worst(comparisons: list[Comparison], group: str) -> Comparison:
    members = [c for c in comparisons if c.group == group]
    if not members:
        raise PredictError(f"no {group} compared")
    return max(members, key=lambda c: c.error_pct)


def value_lines(name: str, value: complex) -> list[str]:
    """`name = real`, and `name_imag = imaginary` for a complex value; a unit suffix stays last."""
    value = complex(value)
    lines = [f"{name} = {value.real:.10g}"]
    if value.imag:
        stem, unit = (name[:-len("_rad_s")], "_rad_s") if name.endswith("_rad_s") else (name, "")
        lines.append(f"{stem}_imag{unit} = {value.imag:.10g}")
    return lines


def comparison_lines(c: Comparison, unit: str = "") -> list[str]:
    return [*value_lines(f"{c.name}_pred{unit}", c.predicted), *value_lines(f"{c.name}_sim{unit}", c.simulated),
            f"{c.name}_err_pct = {c.error_pct:.6g}"]


# decks

FIG1 = """Vdd vdd 0 {{vdd}}
Vref ref 0 {{vdd/2}}
xadd vdd 0 inp inn v0 ref vbn vbp vcn vcp vbf scamp_add
Vinp inp 0 dc {{vdd/2}} ac 1
R1 inp x {r1:.10g}
R2 x v0 {r2:.10g}
"""
BIAS = "xbias vdd 0 vbn vbp vcn vcp vbn_main vbp_main vcn_main vcp_main vbn_out vbp_out vbf scamp_bias\n"
SERVO_FIGURES = ("v0_servo", "inn_servo", *(f"{net}_servo" for net in BIAS_NETS))


def _deck(title: str, header: Path, netlist: Path, body: str, control: str) -> str:
    return (f"* {title}\n.include {header}\n.include {netlist}\n{body}.control\nset numdgt=12\n{control}"
            f".endc\n.end\n")


def servo_deck(header: Path, netlist: Path, r1: float, r2: float) -> str:
    body = BIAS + FIG1.format(r1=r1, r2=r2) + "Lservo v0 inn 1e9\nCservo inn 0 1\n"
    lets = "".join(f"let {net}_servo = v({net})\n" for net in ("v0", "inn", *BIAS_NETS))
    control = f"op\n{lets}print {' '.join(SERVO_FIGURES)} > op.txt\n"
    return _deck("predict: Fig. 1 operating point, V0 servoed to INN", header, netlist, body, control)


def held_deck(header: Path, netlist: Path, r1: float, r2: float, servo: dict[str, float]) -> str:
    # ngspice's pz loses itself with the 1e9 H servo in the circuit, so the servo only sets the operating point and
    # INN is held here at the voltage it found. The results go to files because ngspice's notes on stderr
    # can land in the middle of a printed line.
    # The bias lines are held as well and scamp_bias is left out, because pz gives up on the whole netlist at ss.
    # The lines drive gates only and carry no signal current, so a DC source changes only their Cgd coupling,
    # which scamp_bias's low output impedance nearly shorts anyway.
    body = FIG1.format(r1=r1, r2=r2) + f"Vinn inn 0 dc {servo['inn_servo']:.12e}\n"
    body += "".join(f"V{net} {net} 0 dc {servo[f'{net}_servo']:.12e}\n" for net in BIAS_NETS)
    control = ("op\nlet v0_held = v(v0)\nprint v0_held > op.txt\n"
               "pz inp 0 x 0 vol zer\nprint all > pz.txt\n"
               f"ac dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}\n"
               "set wr_singlescale\nset wr_vecnames\nwrdata ac.txt v(v0) v(x)\n")
    return _deck("predict: Fig. 1 with INN and the bias lines held, zeros from INP to X and the ac sweep", header,
                 netlist, body, control)


def rnet_deck(header: Path, netlist: Path) -> str:
    body = (f"Vref ref 0 {{vdd/2}}\nVout out 0 {{vdd/2 + {RNET_DRIVE_V:g}}}\n"
            "xrnet ref x ref out m ref 0 scamp_rnet\n")
    control = "op\nlet g_rnet = (v(out) - v(ref))/(v(m) - v(ref))\nprint g_rnet > op.txt\n"
    return _deck("predict: scamp_rnet, 1 + R4/R3 from OUT to M", header, netlist, body, control)


def _result(folder: Path, name: str, where: str) -> str:
    path = folder / name
    if not path.is_file():
        raise PredictError(f"{where}: no {name}")
    return path.read_text(errors="replace")


def simulate(name: str, deck: str, run_dir: Path, temp_c: float) -> tuple[Path, str]:
    """One ngspice run in its own folder under run_dir: the folder and a name for messages."""
    log, folder = spice.run_files(name, deck, runs_dir=run_dir)
    where = f"{folder / (name + '.spice')} (log {folder / 'ngspice.log'})"
    check_pz_log(log, where)
    check_temps(log, temp_c, where)
    return folder, where


def op_values(folder: Path, names: tuple[str, ...], where: str) -> dict[str, float]:
    text = _result(folder, "op.txt", where)
    spice.check_log(text, where)
    return spice.numbers_of(spice.parse_figures(text), names, where)


# the bench

def fig1_ratio(tag: str, ratio: float, model: AddModel, network: Network, header: Path, netlist: Path,
               run_dir: Path, temp_c: float) -> tuple[list[str], list[Comparison]]:
    r1, r2 = split(network.total_ohm, ratio)

    folder, where = simulate(f"servo_{tag}", servo_deck(header, netlist, r1, r2), run_dir, temp_c)
    servo = op_values(folder, SERVO_FIGURES, where)

    folder, where = simulate(f"held_{tag}", held_deck(header, netlist, r1, r2, servo), run_dir, temp_c)
    held = op_values(folder, ("v0_held",), where)
    check_hold(servo["v0_servo"], held["v0_held"], where)
    zeros = pz_zeros(_result(folder, "pz.txt", where), f"{where}, pz.txt")
    sweep = read_sweep(_result(folder, "ac.txt", where), f"{where}, ac.txt")

    w_cross = crossing(sweep.w, np.abs(sweep.gain), r2 / r1, where)
    fit = fitted_zero(sweep.w, sweep.transfer, w_cross, where)
    zero, runner_up = select_zero(zeros, fit.zero, where)
    compared = [
        Comparison(f"zero_{tag}", "zero", predicted_zero(model, r1, r2), zero),
        Comparison(f"a0_{tag}", "gain", model.a0, dc_gain(sweep.w, sweep.gain, where)),
        Comparison(f"h0_{tag}", "gain", predicted_h0(model, r1, r2), dc_gain(sweep.w, sweep.transfer, where)),
    ]
    lines = [f"r1_{tag}_ohm = {r1:.10g}", f"r2_{tag}_ohm = {r2:.10g}",
             f"v0_{tag}_servo_v = {servo['v0_servo']:.10g}", f"v0_{tag}_held_v = {held['v0_held']:.10g}",
             f"zero_{tag}_crossing_rad_s = {w_cross:.10g}",
             *comparison_lines(compared[0], "_rad_s"),
             *value_lines(f"zero_{tag}_ac_fit_rad_s", fit.zero),
             f"zero_{tag}_ac_fit_numerator_order = {fit.numerator_order}",
             f"zero_{tag}_ac_fit_denominator_order = {fit.denominator_order}",
             f"zero_{tag}_ac_fit_err_pct = {fit.error * 100:.4g}",
             *(value_lines(f"zero_{tag}_next_sim_rad_s", runner_up) if runner_up is not None else []),
             f"zero_{tag}_eq9_rad_s = {zero_eq9(model, r1, r2):.10g}",
             *comparison_lines(compared[1]), *comparison_lines(compared[2])]
    return lines, compared


def rnet_gain(network: Network, header: Path, netlist: Path, run_dir: Path,
              temp_c: float) -> tuple[list[str], list[Comparison]]:
    folder, where = simulate("rnet", rnet_deck(header, netlist), run_dir, temp_c)
    compared = Comparison("g_rnet", "gain", network.gain, op_values(folder, ("g_rnet",), where)["g_rnet"])
    return comparison_lines(compared), [compared]


def load_json(path: Path) -> dict:
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as exc:
        raise PredictError(f"{path}: {exc}") from None


def bench(corner: str, header: Path, netlist: Path, run_dir: Path, temp_c: float, add_sizes: Path,
          rnet_sizes: Path) -> list[str]:
    """Every line the bench prints, the worst errors last."""
    model = addamp_model(load_json(add_sizes), corner, str(add_sizes))
    network = rnet_network(load_json(rnet_sizes), str(rnet_sizes))
    lines = [f"a0_model = {model.a0:.10g}", f"p1_model_rad_s = {model.p1:.10g}",
             f"p2_model_rad_s = {model.p2:.10g}", f"z_model_rad_s = {model.z:.10g}"]
    compared: list[Comparison] = []
    for tag, ratio in RATIOS.items():
        more_lines, more = fig1_ratio(tag, ratio, model, network, header, netlist, run_dir, temp_c)
        lines += more_lines
        compared += more
    more_lines, more = rnet_gain(network, header, netlist, run_dir, temp_c)
    lines += more_lines
    compared += more
    for group, figure in FIGURES.items():
        lines.append(f"{figure} = {worst(compared, group).error_pct:.6g}")
    return lines


def run(add_sizes: Path, rnet_sizes: Path) -> int:
    """The bench under signoff sim, which sets the SIGNOFF_ variables; 1 on any failure, 2 outside signoff."""
    env = {key: os.environ.get(f"SIGNOFF_{key}") for key in ("HEADER", "NETLIST", "DIR", "CORNER", "TEMP")}
    missing = [f"SIGNOFF_{key}" for key, value in env.items() if not value]
    if missing:
        print(f"{BENCH}: {', '.join(missing)} not set: run it through `signoff sim {CONFIG} {BENCH}`", file=sys.stderr)
        return 2
    header, netlist, run_dir = (Path(env[key]).resolve() for key in ("HEADER", "NETLIST", "DIR"))
    try:
        for path in (header, netlist):
            if not path.is_file():
                raise PredictError(f"{path} is missing")
        lines = bench(env["CORNER"], header, netlist, run_dir, float(env["TEMP"]), REPO / add_sizes,
                      REPO / rnet_sizes)
    except (spice.SpiceError, paper.RelationError, ValueError) as exc:
        print(f"{BENCH}: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
