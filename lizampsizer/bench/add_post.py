"""Post script of add_cm and add_ol, run by signoff sim in the run's folder: the handover and gm spread of the
follower sweep, and the gain, GBW, margins and second pole of the open-loop sweep."""

from __future__ import annotations

import math
import os
import sys
from functools import partial
from pathlib import Path

import numpy as np

from . import records

BENCHES = ("add_cm", "add_ol")
DATA = {"add_cm": "add_cm.txt", "add_ol": "add_ol.txt"}
CM_COLUMNS = ("v-sweep", "gm_n", "gm_p", "gm_total", "follow_error")
OL_COLUMNS = ("frequency", "gain", "gain")

# sweeps of the decks
SWEEP_MARGIN_V = 0.1
SWEEP_STEP_V = 0.01
AC_START_HZ = 1e-3
AC_STOP_HZ = 1e8
AC_POINTS_PER_DECADE = 20

# the window of the gm spread about the handover
SPREAD_WINDOW_V = 0.2


class AddError(RuntimeError):
    """A run, record or figure that the report cannot use; the message names it."""


# wrdata tables

read_wrdata = partial(records.read_wrdata, error=AddError)
check_log_sweep = partial(records.check_log_sweep, error=AddError)


def check_linear_sweep(x: np.ndarray, first: float, last: float, step: float, where: str) -> None:
    count = round((last - first) / step) + 1
    if abs(x[0] - first) > 0.01 * step or abs(x[-1] - last) > 0.01 * step or len(x) != count:
        raise AddError(f"{where}: sweep from {x[0]:.4g} to {x[-1]:.4g} V in {len(x)} points, want {first:.4g} to"
                       f" {last:.4g} V in {count}")
    if np.any(np.abs(np.diff(x) - step) > 0.01 * step):
        raise AddError(f"{where}: the sweep's steps are not all {step:g} V")


def check_log_sweep(f: np.ndarray, first: float, last: float, per_decade: int, where: str) -> None:
    count = round(per_decade * math.log10(last / first)) + 1
    if abs(math.log10(f[0] / first)) > 1e-6 or abs(math.log10(f[-1] / last)) > 1e-6 or len(f) != count:
        raise AddError(f"{where}: sweep from {f[0]:.4g} to {f[-1]:.4g} Hz in {len(f)} points, want {first:g} to"
                       f" {last:g} Hz in {count}")


# add_cm

def handover(inputs: np.ndarray, gm_n: np.ndarray, gm_p: np.ndarray) -> float:
    """The input voltage where gm_n equals gm_p, linear between points; exactly one crossing is allowed."""
    difference = gm_n - gm_p
    crossings = [i for i in range(len(inputs) - 1)
                 if difference[i] == 0 or difference[i] * difference[i + 1] < 0]
    if difference[-1] == 0:
        crossings.append(len(inputs) - 1)
    if len(crossings) != 1:
        raise AddError(f"gm_n and gm_p cross {len(crossings)} times over {inputs[0]:.3g} to {inputs[-1]:.3g} V,"
                       " want exactly once")
    i = crossings[0]
    if difference[i] == 0:
        return float(inputs[i])
    return float(inputs[i] + (inputs[i + 1] - inputs[i]) * difference[i] / (difference[i] - difference[i + 1]))


def extreme(inputs: np.ndarray, values: np.ndarray, greatest: bool) -> tuple[float, float]:
    """The least or greatest value and its input, the first such input where two are equal."""
    i = int(np.argmax(values) if greatest else np.argmin(values))
    return float(values[i]), float(inputs[i])


def gm_window(inputs: np.ndarray, total: np.ndarray, low: float, high: float):
    """Spread (max/min - 1), least and greatest total gm of the inputs from low to high."""
    inside = (inputs >= low - 1e-9) & (inputs <= high + 1e-9)
    if inside.sum() < 2:
        raise AddError(f"fewer than two points from {low:.3g} to {high:.3g} V")
    least = extreme(inputs[inside], total[inside], greatest=False)
    greatest = extreme(inputs[inside], total[inside], greatest=True)
    if not least[0] > 0:
        raise AddError(f"total gm {least[0]:.4g} S at {least[1]:.3g} V")
    return greatest[0] / least[0] - 1, least, greatest


def cm_figures(table: np.ndarray, vdd: float, where: str = "add_cm") -> dict[str, float]:
    inputs, gm_n, gm_p, total, follow = table.T
    check_linear_sweep(inputs, SWEEP_MARGIN_V, vdd - SWEEP_MARGIN_V, SWEEP_STEP_V, where)
    if np.any(np.abs(total - gm_n - gm_p) > 1e-6 * np.abs(total)):
        raise AddError(f"{where}: gm_total is not gm_n + gm_p")
    try:
        centre = handover(inputs, gm_n, gm_p)
        spread, least, greatest = gm_window(inputs, total, SPREAD_WINDOW_V, vdd - SPREAD_WINDOW_V)
    except AddError as exc:
        raise AddError(f"{where}: {exc}") from None
    inside = (inputs >= SPREAD_WINDOW_V - 1e-9) & (inputs <= vdd - SPREAD_WINDOW_V + 1e-9)
    worst = int(np.argmax(np.abs(follow[inside])))
    return {"centre_v": centre, "centre_ref_mv": 1e3 * (centre - vdd / 2), "gm_spread_pct": 100 * spread,
            "gm_least_us": 1e6 * least[0], "gm_least_at_v": least[1],
            "gm_greatest_us": 1e6 * greatest[0], "gm_greatest_at_v": greatest[1],
            "follow_ref_mv": 1e3 * float(np.interp(vdd / 2, inputs, follow)),
            "follow_max_mv": 1e3 * float(follow[inside][worst])}


# add_ol

def _log_interpolate(f: np.ndarray, y: np.ndarray, i: int, level: float) -> float:
    """The frequency between points i and i + 1 where y reaches level, linear in log f."""
    share = (level - y[i]) / (y[i + 1] - y[i])
    return float(10 ** (math.log10(f[i]) + share * math.log10(f[i + 1] / f[i])))


def ol_figures(f: np.ndarray, gain: np.ndarray) -> dict[str, float]:
    """Gain at the first point, the GBW (the first 0 dB crossing) and the phase margins as a follower from the
    unwrapped phase there and at the last 0 dB crossing, and the second pole where the phase reaches -135 deg."""
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45:
        raise AddError(f"phase {phase[0]:.1f} deg at {f[0]:g} Hz: the loop does not start non-inverting")
    if magnitude[0] < 0:
        raise AddError(f"gain {magnitude[0]:.2f} dB at {f[0]:g} Hz: under 0 dB from the start")
    if magnitude[-1] >= 0:
        raise AddError(f"gain {magnitude[-1]:.2f} dB at {f[-1]:g} Hz: no last 0 dB crossing in the sweep")
    above = magnitude >= 0
    changes = np.nonzero(above[:-1] != above[1:])[0]
    crossings = []
    for i in (changes[0], changes[-1]):
        unity = _log_interpolate(f, magnitude, int(i), 0.0)
        share = math.log10(unity / f[i]) / math.log10(f[i + 1] / f[i])
        crossings.append((unity, float(phase[i] + share * (phase[i + 1] - phase[i]))))
    (gbw, phase_gbw), (last, phase_last) = crossings
    below = np.nonzero(phase <= -135)[0]
    if len(below) == 0:
        raise AddError(f"the phase does not fall to -135 deg between {f[0]:g} and {f[-1]:g} Hz")
    second = _log_interpolate(f, phase, int(below[0]) - 1, -135.0)
    return {"dc_gain_db": float(magnitude[0]), "gbw_hz": gbw, "pm_gbw_deg": 180 + phase_gbw,
            "unity_crossings": float(len(changes)), "unity_last_hz": last, "pm_deg": 180 + phase_last,
            "gain_margin_db": gain_margin(f, magnitude, phase), "p2_hz": second, "p2_gbw": second / gbw}


def gain_margin(f: np.ndarray, magnitude: np.ndarray, phase: np.ndarray) -> float:
    """How far under 0 dB the gain stays wherever the unwrapped phase passes -180 deg, or a whole turn from it."""
    gains = []
    for i in range(len(f) - 1):
        low, high = sorted((phase[i], phase[i + 1]))
        for turn in range(math.ceil((low + 180) / 360), math.floor((high + 180) / 360) + 1):
            share = (-180 + 360 * turn - phase[i]) / (phase[i + 1] - phase[i])
            gains.append(float(magnitude[i] + share * (magnitude[i + 1] - magnitude[i])))
    if not gains:
        raise AddError(f"the phase does not reach -180 deg between {f[0]:g} and {f[-1]:g} Hz, no gain margin")
    return -max(gains)


def ol_gain(table: np.ndarray, where: str = "add_ol") -> tuple[np.ndarray, np.ndarray]:
    f = table[:, 0]
    check_log_sweep(f, AC_START_HZ, AC_STOP_HZ, AC_POINTS_PER_DECADE, where)
    return f, table[:, 1] + 1j * table[:, 2]


# post script of the benches, run by signoff sim in the run's folder

def post(bench: str, folder: Path, vdd: float) -> dict[str, float]:
    path = folder / DATA[bench]
    if not path.is_file():
        raise AddError(f"{path} is missing: the deck wrote no table")
    text = path.read_text(errors="replace")
    if bench == "add_cm":
        return cm_figures(read_wrdata(text, CM_COLUMNS, str(path)), vdd, str(path))
    try:
        return ol_figures(*ol_gain(read_wrdata(text, OL_COLUMNS, str(path)), str(path)))
    except AddError as exc:
        raise AddError(f"{path}: {exc}") from None


def run_post(bench: str) -> int:
    try:
        if bench not in BENCHES:
            raise AddError(f"no bench {bench}, want one of {', '.join(BENCHES)}")
        folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
        figures = post(bench, folder, vdd)
    except KeyError as exc:
        print(f"add_post: {exc} is not set; signoff sim sets it", file=sys.stderr)
        return 1
    except (AddError, OSError, ValueError) as exc:
        print(f"add_post: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.10e}")
    return 0


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m lizampsizer.bench.add_post add_cm|add_ol", file=sys.stderr)
        return 2
    return run_post(argv[0])


if __name__ == "__main__":
    raise SystemExit(main())
