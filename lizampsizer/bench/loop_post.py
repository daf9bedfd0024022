from __future__ import annotations

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import records

# sweep and tables of benches/loop.sp
AC_START_HZ = 1.0
AC_STOP_HZ = 1e9
AC_POINTS_PER_DECADE = 40
SWEEP_TOLERANCE_DECADES = 1e-6
VOLTAGE_FILE = "loop_voltage.txt"
CURRENT_FILE = "loop_current.txt"
CLOSED_FILE = "loop_closed.txt"
PROBE_COLUMNS = ("frequency", "v(inn)", "v(inn)", "i(vprobe_system)", "i(vprobe_system)", "v(minn)", "v(minn)",
                 "i(vprobe_main)", "i(vprobe_main)")
CLOSED_COLUMNS = ("frequency", "v(inp)", "v(inp)", "v(xdut.x)", "v(xdut.x)", "v(out)", "v(out)")
LOOPS = {"system": ("v(inn)", "i(vprobe_system)"), "main": ("v(minn)", "i(vprobe_main)")}

# closed-loop readings
CLOSED_AT_HZ = 1e3
BANDWIDTH_DROP_DB = 3.0


class LoopError(RuntimeError):
    """A table or loop gain that gives no figure; the message names the file."""


def read_table(folder: Path, name: str, columns: tuple[str, ...]) -> tuple[np.ndarray, str]:
    path = folder / name
    if not path.is_file():
        raise LoopError(f"{path} is missing: the deck wrote no table")
    table = records.read_wrdata(path.read_text(errors="replace"), columns, str(path), LoopError)
    check_sweep(table[:, 0], str(path))
    return table, str(path)


def check_sweep(f: np.ndarray, where: str) -> None:
    """The deck's sweep, checked point by point."""
    if np.any(f <= 0):
        k = int(np.argmax(f <= 0))
        raise LoopError(f"{where}, line {k + 2}: frequency {f[k]:g} Hz")
    records.check_log_sweep(f, AC_START_HZ, AC_STOP_HZ, AC_POINTS_PER_DECADE, where, LoopError)
    grid = AC_START_HZ * 10 ** (np.arange(len(f)) / AC_POINTS_PER_DECADE)
    off = np.abs(np.log10(f / grid)) > SWEEP_TOLERANCE_DECADES
    if np.any(off):
        k = int(np.argmax(off))
        raise LoopError(f"{where}, line {k + 2}: {f[k]:.10g} Hz, want {grid[k]:.10g} Hz")


def column(table: np.ndarray, columns: tuple[str, ...], name: str) -> np.ndarray:
    """A complex vector from its real and imaginary columns."""
    k = columns.index(name)
    return table[:, k] + 1j * table[:, k + 1]


def tian_gain(vx1: np.ndarray, ix1: np.ndarray, vx2: np.ndarray, ix2: np.ndarray) -> np.ndarray:
    """The loop gain from the node voltage and the probe's current under voltage (1) and current (2) injection."""
    with np.errstate(all="ignore"):
        return -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))


def unwrapped_phase(gain: np.ndarray) -> np.ndarray:
    """Phase in degrees, unwrapped from the first point, which lies in (-180, 180]."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if phase[0] <= -180:
        phase += 360
    return phase


def share_of(y: np.ndarray, i: int, level: float) -> float:
    return float((level - y[i]) / (y[i + 1] - y[i]))


def between(f: np.ndarray, i: int, share: float) -> float:
    """The frequency a share of the way from point i to i + 1 in log f."""
    return float(10 ** (math.log10(f[i]) + share * math.log10(f[i + 1] / f[i])))


def last_unity(f: np.ndarray, magnitude_db: np.ndarray, phase_deg: np.ndarray) -> tuple[float, float]:
    """The last fall of the magnitude through 0 dB, linear in dB against log f, and the phase there."""
    above = magnitude_db >= 0
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) == 0:
        raise LoopError(f"the magnitude does not fall through 0 dB between {f[0]:g} and {f[-1]:g} Hz")
    i = int(falls[-1])
    share = share_of(magnitude_db, i, 0.0)
    return between(f, i, share), float(phase_deg[i] + share * (phase_deg[i + 1] - phase_deg[i]))


def phase_crossing(f: np.ndarray, magnitude_db: np.ndarray, phase_deg: np.ndarray) -> tuple[float, float] | None:
    """The first fall of the phase through -180 deg, linear against log f, and the gain margin (-|T| in dB)
    there; None when the phase stays above."""
    falls = np.nonzero((phase_deg[:-1] > -180) & (phase_deg[1:] <= -180))[0]
    if len(falls) == 0:
        return None
    i = int(falls[0])
    share = share_of(phase_deg, i, -180.0)
    return between(f, i, share), -float(magnitude_db[i] + share * (magnitude_db[i + 1] - magnitude_db[i]))


def loop_lines(name: str, f: np.ndarray, gain: np.ndarray, where: str) -> list[str]:
    bad = ~np.isfinite(gain)
    if np.any(bad):
        k = int(np.argmax(bad))
        raise LoopError(f"{where}, line {k + 2}: the {name} loop gain is not finite at {f[k]:g} Hz")
    magnitude = 20 * np.log10(np.abs(gain))
    if not magnitude[0] > 0:
        raise LoopError(f"{where}, line 2: the {name} loop gain is {magnitude[0]:.2f} dB at {f[0]:g} Hz,"
                        " want above 0 dB")
    if magnitude[-1] >= 0:
        raise LoopError(f"{where}: the {name} loop gain is {magnitude[-1]:.2f} dB at {f[-1]:g} Hz, no last 0 dB"
                        " crossing in the sweep")
    phase = unwrapped_phase(gain)
    try:
        unity, phase_unity = last_unity(f, magnitude, phase)
    except LoopError as exc:
        raise LoopError(f"{where}: the {name} loop: {exc}") from None
    lines = [f"{name}_dc_gain_db = {magnitude[0]:.10e}", f"{name}_crossing_hz = {unity:.10e}",
             f"{name}_pm_deg = {180 + phase_unity:.10e}"]
    crossing = phase_crossing(f, magnitude, phase)
    if crossing is None:
        lines.append(f"{name}: the phase stays above -180 deg up to {AC_STOP_HZ / 1e9:g} GHz")
    else:
        lines += [f"{name}_phase_crossing_hz = {crossing[0]:.10e}", f"{name}_gain_margin_db = {crossing[1]:.10e}"]
    return lines + [f"pm_deg = {180 + phase_unity:.10e}"]


def point_of(f: np.ndarray, at: float, where: str) -> int:
    hits = np.nonzero(np.abs(np.log10(f / at)) <= SWEEP_TOLERANCE_DECADES)[0]
    if len(hits) != 1:
        raise LoopError(f"{where}: {at:g} Hz is not a point of the sweep")
    return int(hits[0])


def bandwidth(f: np.ndarray, gain_db: np.ndarray, k: int) -> float:
    """The first frequency above point k where the gain falls BANDWIDTH_DROP_DB under its value there, linear in
    dB against log f."""
    level = gain_db[k] - BANDWIDTH_DROP_DB
    under = np.nonzero(gain_db[k + 1:] <= level)[0]
    if len(under) == 0:
        raise LoopError(f"the gain does not fall {BANDWIDTH_DROP_DB:g} dB under its {f[k]:g} Hz value up to"
                        f" {f[-1]:g} Hz")
    i = k + int(under[0])
    return between(f, i, share_of(gain_db, i, level))


def closed_lines(table: np.ndarray, where: str) -> list[str]:
    f = table[:, 0]
    inp, x, out = (column(table, CLOSED_COLUMNS, name) for name in ("v(inp)", "v(xdut.x)", "v(out)"))
    with np.errstate(all="ignore"):
        main_gain, system_gain = np.abs(out / x), np.abs(out / inp)
    for gain in (main_gain, system_gain):
        bad = ~(np.isfinite(gain) & (gain > 0))
        if np.any(bad):
            k = int(np.argmax(bad))
            raise LoopError(f"{where}, line {k + 2}: a closed-loop gain of {gain[k]:g} at {f[k]:g} Hz")
    k = point_of(f, CLOSED_AT_HZ, where)
    try:
        corner = bandwidth(f, 20 * np.log10(main_gain), k)
    except LoopError as exc:
        raise LoopError(f"{where}: v(out)/v(xdut.x): {exc}") from None
    return [f"main_cl_gain = {main_gain[k]:.10e}", f"main_cl_bandwidth_hz = {corner:.10e}",
            f"system_cl_gain = {system_gain[k]:.10e}"]


def post(folder: Path) -> list[str]:
    """Every line that the post prints, once all three tables have been read and checked."""
    voltage, voltage_path = read_table(folder, VOLTAGE_FILE, PROBE_COLUMNS)
    current, current_path = read_table(folder, CURRENT_FILE, PROBE_COLUMNS)
    closed, closed_path = read_table(folder, CLOSED_FILE, CLOSED_COLUMNS)

    lines = []
    for name, (node, probe) in LOOPS.items():
        gain = tian_gain(column(voltage, PROBE_COLUMNS, node), column(voltage, PROBE_COLUMNS, probe),
                         column(current, PROBE_COLUMNS, node), column(current, PROBE_COLUMNS, probe))
        lines += loop_lines(name, voltage[:, 0], gain, f"{voltage_path} and {current_path}")
    return lines + closed_lines(closed, closed_path)


def main() -> int:
    try:
        lines = post(Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as exc:
        print(f"loop_post: {exc} is not set; signoff sim sets it", file=sys.stderr)
        return 1
    except (LoopError, OSError, ValueError) as exc:
        print(f"loop_post: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
