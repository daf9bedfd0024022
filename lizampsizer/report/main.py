from __future__ import annotations

import json
import math
import re
import shlex
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import runs, spice
from ..bench.main_pz import (CROSSOVER_RESIDUAL, DOUBLET_SPREAD, FIT_WINDOW, HELD_AC_POINTS_PER_DECADE, HELD_AC_START_HZ,
                             HELD_AC_STOP_HZ, HOLD_TOLERANCE_V, LOAD_OHM, POSTED, ROOT_AGREEMENT, SENSE_OHM, MainError,
                             Root, check_log_sweep, read_crossover_lines, read_root_lines, read_wrdata)
from ..size import main as sizer

REPO = Path(__file__).resolve().parents[2]
CONFIG = Path("signoff/scamp.toml")
CROSSINGS_CONFIG = Path("signoff/scamp_crossings.toml")
LIMITS = Path("signoff/scamp.limits.toml")
SIZES = Path("design/scamp_main.sizes.json")
REPORT = REPO / "doc" / "scamp_main.md"
CROSSINGS_CSV = REPO / "doc" / "scamp_main.crossings.csv"
BODE = REPO / "doc" / "scamp_main_bode.png"
RUNS = Path("build/main_report")
NETLIST = Path("build/netlist/scamp_main.spice")
BIAS_NETLIST = Path("build/netlist/scamp_bias.spice")
CELL = "scamp_main"
PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "REF", "VBN", "VBP", "VCP", "VBNO", "VBPO", "SD", "ISP", "ISN"]
BIAS_CELL = "scamp_bias"
BIAS_PORTS = ["VDD", "VSS", "VBN_ADD", "VBP_ADD", "VCN_ADD", "VCP_ADD", "VBN_MAIN", "VBP_MAIN", "VCN_MAIN",
              "VCP_MAIN", "VBN_OUT", "VBP_OUT", "VBF_ADD"]
COMMAND = "make main-report"
CROSSINGS_COMMAND = "make main-crossings"
SIZE_COMMAND = f"lizampsizer size main --out {SIZES}"

BENCHES = ("mainamp", "main_op", "main_drive", "main_pz", "main_cl")
DECKS = {bench: REPO / "benches" / f"{bench}.sp" for bench in BENCHES}
AMP_FIGURES = ("dc_gain_db", "sum_gain_db", "out_gain_db", "dc_phase_deg", "dc_servo_return", "gate_ratio",
               "gbw_hz")
OP_FIGURES = ("i_mop_ua", "i_mon_ua", "i_man_ua", "i_map_ua", "i_mfp_ua", "i_mfn_ua", "supply_ua", "isp_ua",
              "isn_ua", "gm_mn1_us", "gm_mp1_us", "gm_mop_us", "gm_mon_us", "gds_out_us", "out_v", "gp_v", "gn_v",
              "fb2_v", "ft2_v", "van_v", "vap_v", "mb2_margin_v", "mnc2_margin_v", "mt2_margin_v", "mpc2_margin_v")
DRIVE_FIGURES = tuple(f"{side}_{name}" for side in ("src", "snk")
                      for name in ("ma", "sense_ua", "ratio", "peak_v", "peak_sense_ua", "peak_ratio", "short_v",
                                   "short_ma", "short_sense_ua", "short_ratio"))
PZ_FIGURES = ("out_servo", "inn_servo", "out_held", "poles_found", "poles_confirmed", "zeros_found",
              "zeros_confirmed", "pole_search_complete", "zero_search_complete", "p1_hz", "unity_hz", "p2_hz",
              "p2_q", "p2_in_pz")
CL_FIGURES = ("cl_gain_db", "cl_peak_db", "peaking", "cl_f3db_hz", "out_settled", "out_max", "out_before",
              "overshoot_pct", "step_gain")
BENCH_FIGURES = {"mainamp": AMP_FIGURES, "main_op": OP_FIGURES, "main_drive": DRIVE_FIGURES, "main_pz": PZ_FIGURES,
                 "main_cl": CL_FIGURES}
# analyses of a run's deck: mainamp an ac, main_op and main_pz an op, main_drive two dc sweeps, main_cl an ac and
# a tran
ANALYSES = {"mainamp": 1, "main_op": 1, "main_drive": 2, "main_pz": 1, "main_cl": 2}
CROSSINGS_HEADER = ["corner", "bench", "figure", "value"]

PREDICTED_CORNERS = ("tt", "ss", "ff", "sf", "fs")
PREDICTED_KEYS = ("sum_gain_db", "out_gain_db", "dc_gain_db", "iq_out_ua", "i_man_ua", "i_map_ua", "gbw_hz",
                  "pm2_hz", "a_m0", "supply_ua")

# the decks' conditions
AC_START_HZ = 1e-3
AC_STOP_HZ = 1e8
AC_POINTS_PER_DECADE = 20
AMP_COLUMNS = ("frequency", "gain", "gain", "sum_gain", "sum_gain")
DC_READ_HZ = 0.1
RAIL_MARGIN_V = 0.2
SENSE_RATIO = 0.01
CL_R4_OHM = 50e3
CL_R3_OHM = 100e3
CL_GAIN = 1 + CL_R4_OHM / CL_R3_OHM
CL_READ_HZ = 100.0
CL_STEP_V = 0.01

# limits that the report judges: the specification's main_gain row, and the drive that the sizer holds
def spec_min(row: str) -> float:
    rows = [r for r in runs.load_toml(LIMITS).get("spec", []) if r.get("name") == row]
    if len(rows) != 1 or not isinstance(rows[0].get("min"), (int, float)):
        raise runs.RunError(f"{LIMITS}: no single row {row} with a min")
    return float(rows[0]["min"])


MAIN_GAIN_MIN_DB = spec_min("main_gain")
PEAK_MA = sizer.PEAK_A * 1e3
HOLD_MARGIN = round(sizer.DRIVE_MARGIN - 1, 9)
HOLD_MA = round(PEAK_MA * sizer.DRIVE_MARGIN, 9)

# The DC gain stands only where its reading is flat: the dominant pole ten times above the reading or more, and
# the servo returning under 1 % of the input.
DC_PHASE_MAX_DEG = math.degrees(math.atan(0.1))
SERVO_RETURN_MAX = 0.01


def least(values: dict[str, float]) -> tuple[str, float]:
    """The key of the least value, the first such key where two are equal."""
    if not values:
        raise MainError("no value to take the least of")
    key = min(values, key=lambda k: (values[k], list(values).index(k)))
    return key, values[key]


def linear_error_pct(predicted_db: float, simulated_db: float) -> float:
    return 100 * (10 ** ((predicted_db - simulated_db) / 20) - 1)


def error_pct(predicted: float, simulated: float) -> float:
    if simulated == 0:
        raise MainError(f"simulated value zero against the prediction {predicted:g}")
    return 100 * (predicted - simulated) / simulated


# sizes file

def load_sizes(path: Path) -> dict:
    try:
        sizes = json.loads(path.read_text())
    except (OSError, ValueError) as exc:
        raise MainError(f"{path}: {exc}") from None
    for section in ("devices", "capacitors", "predicted"):
        if not isinstance(sizes.get(section), dict):
            raise MainError(f"{path}: no {section} section")
    return sizes


def predictions(sizes: dict, corner: str, where: str) -> dict[str, float]:
    """predicted[corner] of the sizes file, every key a finite number."""
    table = sizes["predicted"].get(corner)
    if not isinstance(table, dict):
        raise MainError(f"{where}: predicted.{corner} is missing; `{SIZE_COMMAND}` writes it")
    values = {}
    for key in PREDICTED_KEYS:
        if key not in table:
            raise MainError(f"{where}: predicted.{corner}.{key} is missing; `{SIZE_COMMAND}` writes it")
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MainError(f"{where}: predicted.{corner}.{key} = {value!r} is not a number")
        values[key] = float(value)
    return values


def instances(sizes: dict) -> dict[str, tuple[str, int]]:
    """Netlist instance (lower case, without the X) of every unit: its device and its count."""
    found = {}
    for name, entry in sizes["devices"].items():
        count = int(entry["count"])
        kind = "nfet" if "nfet" in entry["device"] else "pfet"
        for unit in ([name] if count == 1 else [f"{name}_{k}" for k in range(1, count + 1)]):
            found[unit.lower()] = (kind, count)
    return found


_PROBE = re.compile(r"@m\.xmain\.x(\w+)\.msky130_fd_pr__(nfet|pfet)_g5v0d10v5\[(\w+)\]", re.IGNORECASE)


def check_decks(texts: dict[str, str], sizes: dict, where: str) -> None:
    """Every device that a deck probes is a unit of the sizes file of the right kind, and a current is read only
    from a device of one unit, whose current is the whole device's."""
    units = instances(sizes)
    for deck, text in texts.items():
        for name, kind, parameter in _PROBE.findall(text):
            name, kind = name.lower(), kind.lower()
            if name not in units:
                raise MainError(f"{deck} probes x{name}, which {where} does not hold")
            if units[name][0] != kind:
                raise MainError(f"{deck} reads x{name} as a {kind}; {where} makes it a {units[name][0]}")
            if parameter.lower() == "id" and units[name][1] != 1:
                raise MainError(f"{deck} reads the current of x{name}, one of {units[name][1]} units")


# mainamp's Bode table

def bode(text: str, where: str) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Frequency, gain over INP - INN and summing-node gain of a mainamp table."""
    table = read_wrdata(text, AMP_COLUMNS, where)
    check_log_sweep(table[:, 0], AC_START_HZ, AC_STOP_HZ, AC_POINTS_PER_DECADE, where)
    return table[:, 0], table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4]


def unity_crossings(f: np.ndarray, gain: np.ndarray, where: str) -> tuple[int, float]:
    """How often |gain| passes 0 dB, and the frequency of the last passage, linear in log f."""
    magnitude = 20 * np.log10(np.abs(gain))
    above = magnitude >= 0
    changes = np.nonzero(above[:-1] != above[1:])[0]
    if len(changes) == 0:
        raise MainError(f"{where}: the gain does not pass 0 dB between {f[0]:g} and {f[-1]:g} Hz")
    i = int(changes[-1])
    share = -magnitude[i] / (magnitude[i + 1] - magnitude[i])
    return len(changes), float(10 ** (math.log10(f[i]) + share * math.log10(f[i + 1] / f[i])))


def check_amp(figures: dict[str, float], where: str) -> None:
    if not abs(figures["dc_phase_deg"]) <= DC_PHASE_MAX_DEG:
        raise MainError(f"{where}: phase {figures['dc_phase_deg']:.2f} deg at {DC_READ_HZ:g} Hz, more than"
                        f" {DC_PHASE_MAX_DEG:.2f} deg: the dominant pole lies within a decade of the DC reading")
    if not figures["dc_servo_return"] <= SERVO_RETURN_MAX:
        raise MainError(f"{where}: the servo returns {figures['dc_servo_return']:.3g} of the input at"
                        f" {DC_READ_HZ:g} Hz, more than {SERVO_RETURN_MAX:g}")


# signoff sim

# A meas of a maximum writes `name = value at= where`, which spice.parse_figures does not take.
_LOGGED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)(?:\s+at=\s*\S+)?\s*$")


def logged_figures(log: str) -> dict[str, str]:
    """Every `name = value` line of a log, with or without the place of a meas, later lines winning."""
    found: dict[str, str] = {}
    for line in log.splitlines():
        m = _LOGGED.match(line)
        if m:
            found[m.group(1)] = m.group(2)
    return found


@dataclass
class Run:
    bench: str
    corner: str
    command: str
    found: dict[str, str]
    error: str | None
    folder: Path | None = None


_MISSED_ROW = re.compile(r"^row \S+, missed\b")


def exit_fault(sim: runs.Sim, bench: str, corner: str) -> str | None:
    """What is wrong with a run's exit, or None. signoff sim exits 1 when the bench's figure misses a row of the
    specification; the report judges that limit itself, so such a run is read as any other."""
    if sim.returncode == 0:
        return None
    lines = [ln.strip() for ln in sim.said.split(" / ")]
    rows = [ln for ln in lines if _MISSED_ROW.match(ln)]
    rest = [ln for ln in lines if not _MISSED_ROW.match(ln) and not ln.startswith(f"{bench} {corner}: ")
            and not ln.startswith("Not a sign-off.")]
    if sim.returncode == 1 and rows and not rest:
        return None
    return f"exit code {sim.returncode}: {sim.said}"


def run_bench(config: Path, bench: str, corner: dict, out: Path, *, root: Path = REPO) -> Run:
    """One bench at one corner through `signoff sim` on one core, with the figures of its deck and post.

    A run that fails comes back with its error; one that leaves no folder, log or netlist of the ports raises.
    """
    name = corner["name"]
    sim = runs.call(runs.sim_command(config, bench, name, out), runs.spec_folder(root, out, bench, name), root=root)
    log, log_path = runs.read_run(sim, CELL, PORTS)
    runs.check_ports(sim.folder() / "cells.spice", BIAS_CELL, BIAS_PORTS)
    error = spice.error_line(log)
    if error is None:
        error = runs.temp_fault(log, [float(corner["temp"])] * ANALYSES[bench])
    if error is None:
        error = exit_fault(sim, bench, name)
    found = {}
    if error is None:
        texts = [log] + ([sim.log("post.log")[0]] if bench in POSTED else [])
        found = {k: v for text in texts for k, v in logged_figures(text).items() if k in BENCH_FIGURES[bench]}
        try:
            logged = spice.numbers_of(found, BENCH_FIGURES[bench], f"{sim.where} (logs in {log_path.parent})")
        except spice.SpiceError as exc:
            raise MainError(str(exc)) from exc
        runs.check_agree(runs.printed_figures(sim.stdout, bench, name, sim.where), logged, sim.where)
    return Run(bench, name, sim.command, found, error, sim.folder())


def run_folder(config: Path, corner: str, bench: str) -> Path:
    return RUNS / config.stem / f"{corner}-{bench}"


def run_command(config: Path, corner: str, bench: str) -> str:
    return shlex.join(runs.sim_command(config, bench, corner, run_folder(config, corner, bench)))


def run_all(config: Path, corners: list[dict], jobs: int, *, root: Path = REPO) -> dict[tuple[str, str], Run]:
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {(c["name"], b): pool.submit(run_bench, config, b, c, run_folder(config, c["name"], b), root=root)
                   for c in corners for b in BENCHES}
        return {key: future.result() for key, future in futures.items()}


def figures_of(run: Run) -> dict[str, float]:
    if run.error:
        raise MainError(f"`{run.command}`: {run.error}")
    try:
        return spice.numbers_of(run.found, BENCH_FIGURES[run.bench], f"`{run.command}`")
    except spice.SpiceError as exc:
        raise MainError(str(exc)) from exc


# crossings figures, kept between runs

def write_crossings(path: Path, results: dict[tuple[str, str], Run]) -> None:
    runs.write_records(path, CROSSINGS_COMMAND, "lizampsizer/report/main.py", CROSSINGS_HEADER,
                       runs.crossing_rows(results, BENCH_FIGURES))


def read_crossings(path: Path, config: Path, corners: list[dict]) -> dict[tuple[str, str], Run]:
    """The crossings' runs as written: every crossing and bench, no figure twice, no figure of another bench."""
    rows = runs.read_records(path, CROSSINGS_COMMAND, CROSSINGS_HEADER)
    try:
        records = {(c["name"], b): Run(b, c["name"], run_command(config, c["name"], b), {}, None)
                   for c in corners for b in BENCHES}
        runs.fill_crossings(path, CROSSINGS_COMMAND, config, rows, records, BENCH_FIGURES)
    except runs.RunError as exc:
        raise MainError(str(exc)) from exc
    return records


# the rows of the report

@dataclass
class Corner:
    name: str
    amp: dict[str, float]
    op: dict[str, float]
    drive: dict[str, float]
    pz: dict[str, float]
    cl: dict[str, float]
    predicted: dict[str, float] | None


def evaluate(results: dict[tuple[str, str], Run], corners: list[dict], sizes: dict | None) -> list[Corner]:
    """The figures of every corner; with sizes, each corner's predictions as well."""
    rows = []
    for c in corners:
        name = c["name"]
        amp = figures_of(results[(name, "mainamp")])
        check_amp(amp, f"`{results[(name, 'mainamp')].command}`")
        rows.append(Corner(name, amp, figures_of(results[(name, "main_op")]),
                           figures_of(results[(name, "main_drive")]), figures_of(results[(name, "main_pz")]),
                           figures_of(results[(name, "main_cl")]),
                           predictions(sizes, name, str(SIZES)) if sizes is not None else None))
    return rows


def misses(rows: list[Corner]) -> list[str]:
    found = []
    for r in rows:
        if not r.amp["dc_gain_db"] >= MAIN_GAIN_MIN_DB:
            found.append(f"DC gain at {r.name}: {r.amp['dc_gain_db']:.2f} dB, under {MAIN_GAIN_MIN_DB:g} dB.")
        for side, words in (("src", f"Source current at VDD - {RAIL_MARGIN_V:g} V"),
                            ("snk", f"Sink current at {RAIL_MARGIN_V:g} V")):
            if not r.drive[f"{side}_ma"] >= HOLD_MA:
                found.append(f"{words} at {r.name}: {r.drive[f'{side}_ma']:.3f} mA, under {HOLD_MA:.2f} mA.")
    return found


def worst(rows: list[Corner]) -> dict[str, tuple[str, float]]:
    """The least DC gain and the least drive each way, with their corners."""
    return {"dc_gain_db": least({r.name: r.amp["dc_gain_db"] for r in rows}),
            "src_ma": least({r.name: r.drive["src_ma"] for r in rows}),
            "snk_ma": least({r.name: r.drive["snk_ma"] for r in rows})}


# the page

ROLES = {
    "MTP": "p tail (VBP)", "MP1": "p input, INP", "MP2": "p input, INN", "MSW": "current switch (REF)",
    "MMD": "switch mirror, diode", "MMO": "switch mirror, n tail", "MN1": "n input, INP", "MN2": "n input, INN",
    "MB1": "fold sink, left (VBN)", "MB2": "fold sink, right (VBN)", "MNC1": "nfet cascode, left",
    "MNC2": "nfet cascode, right", "MX1": "gain boost, left", "MX2": "gain boost, right",
    "MXL1": "gain boost load, left (VBP)", "MXL2": "gain boost load, right (VBP)", "MT1": "top mirror, left",
    "MT2": "top mirror, right", "MPC1": "pfet cascode, left (VCP)", "MPC2": "pfet cascode, right (VCP)",
    "MFP": "floating source, pfet (VAP)", "MFN": "floating source, nfet (VAN)",
    "MAP": "class-AB control, pfet (VAP)", "MAN": "class-AB control, nfet (VAN)", "MBN": "VAN feed (VBPO)",
    "MDN2": "VAN diode, upper", "MDN1": "VAN diode, lower", "MBP": "VAP feed (VBNO)", "MDP2": "VAP diode, lower",
    "MDP1": "VAP diode, upper", "MOP": "output, pfet", "MON": "output, nfet", "MSP": "sense replica of MOP",
    "MSN": "sense replica of MON", "MIP": "shutdown inverter, pfet", "MIN": "shutdown inverter, nfet",
    "MSGP": "shutdown, GP to VDD", "MSGN": "shutdown, GN to VSS", "MSAP": "shutdown, VAP to VDD",
    "MSAN": "shutdown, VAN to VSS",
    "MQP1": "off clamp, INP to VDD", "MQN1": "off clamp, INP to VSS", "MQP2": "off clamp, INN to VDD",
    "MQN2": "off clamp, INN to VSS", "CM1": "Miller capacitor", "CM2": "Miller capacitor",
}


def _sizes_table(sizes: dict) -> list[str]:
    lines = ["| device | role | type | W (um) | L (um) | nf | units | d g s b |", "|---" * 8 + "|"]
    for name, e in sizes["devices"].items():
        t = e["terminals"]
        kind = "nfet" if "nfet" in e["device"] else "pfet"
        lines.append(f"| {name} | {ROLES.get(name, '')} | {kind} | {e['w_um'] * e['nf']:.2f} | {e['l_um']:g} |"
                     f" {e['nf']} | {e['count']} | {t['d']} {t['g']} {t['s']} {t['b']} |")
    for name, e in sizes["capacitors"].items():
        lines.append(f"| {name} | {ROLES.get(name, '')} | cap_mim_m3_1 | {e['w_um']:g} | {e['l_um']:g} | |"
                     f" {e['count']} | {e['top']} (top) {e['bottom']} |")
    return lines


def _pair(predicted: float | None, simulated: float, digits: str) -> str:
    return f"{simulated:{digits}}" if predicted is None else f"{predicted:{digits}} / {simulated:{digits}}"


def _gain_table(rows: list[Corner]) -> list[str]:
    lines = ["| corner | DC gain (dB) | error | summing node (dB) | error | output stage (dB) | error |"
             " GBW (MHz) | error | GN/GP |", "|---" * 10 + "|"]
    for r in rows:
        a, p = r.amp, r.predicted
        cells = [r.name]
        for key in ("dc_gain_db", "sum_gain_db", "out_gain_db"):
            cells += [_pair(p and p[key], a[key], ".1f"),
                      f"{linear_error_pct(p[key], a[key]):+.0f} %" if p else ""]
        cells += [_pair(p and p["gbw_hz"] / 1e6, a["gbw_hz"] / 1e6, ".3f"),
                  f"{error_pct(p['gbw_hz'], a['gbw_hz']):+.0f} %" if p else "", f"{a['gate_ratio']:.2f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def _pole_table(rows: list[Corner]) -> list[str]:
    lines = ["| corner | p1 (Hz) | GBW / A0 (Hz) | unity, held (MHz) | GBW, mainamp (MHz) | p2 (MHz) | error |"
             " Q of p2 | p2 in pz | pz poles | confirmed | pz zeros | confirmed |", "|---" * 13 + "|"]
    for r in rows:
        z, p = r.pz, r.predicted
        a0 = 10 ** (r.amp["dc_gain_db"] / 20)
        error = f"{error_pct(p['pm2_hz'], z['p2_hz']):+.0f} %" if p else ""
        poles = f"{z['poles_found']:.0f}" + ("" if z["pole_search_complete"] else " (gave up)")
        zeros = f"{z['zeros_found']:.0f}" + ("" if z["zero_search_complete"] else " (gave up)")
        q = f"{z['p2_q']:.2f}" if z["p2_q"] > 0.5 + 1e-9 else "real"
        lines.append(f"| {r.name} | {z['p1_hz']:.3g} | {r.amp['gbw_hz'] / a0:.3g} | {z['unity_hz'] / 1e6:.3f} |"
                     f" {r.amp['gbw_hz'] / 1e6:.3f} | {_pair(p and p['pm2_hz'] / 1e6, z['p2_hz'] / 1e6, '.3f')} |"
                     f" {error} | {q} | {'yes' if z['p2_in_pz'] else 'no'} | {poles} |"
                     f" {z['poles_confirmed']:.0f} | {zeros} | {z['zeros_confirmed']:.0f} |")
    return lines


def _hz(value: complex) -> str:
    real, imag = value.real / (2 * math.pi), value.imag / (2 * math.pi)
    return f"{real:.4g}" + (f" {'+' if imag > 0 else '-'} {abs(imag):.4g}j" if imag else "")


def _root_table(table: list[Root]) -> list[str]:
    lines = ["| kind | pz root (Hz) | magnitude (Hz) | status | ac fit (Hz) |", "|---" * 5 + "|"]
    for r in table:
        if r.fitted is not None:
            lines.append(f"| {r.kind} | {_hz(r.value)} | {abs(r.value) / (2 * math.pi):.4g} | {r.status} |"
                         f" {_hz(r.fitted)} |")
    return lines


def _crossover_table(table: list[tuple[str, complex]], unity: float) -> list[str]:
    lines = ["| kind | root (Hz) | magnitude (Hz) | Q | inside the window |", "|---" * 5 + "|"]
    for kind, value in table:
        q = f"{abs(value) / (2 * abs(value.real)):.2f}" if value.imag and value.real else ""
        inside = "yes" if unity / FIT_WINDOW <= abs(value) <= unity * FIT_WINDOW else "no"
        lines.append(f"| {kind} | {_hz(value)} | {abs(value) / (2 * math.pi):.4g} | {q} | {inside} |")
    return lines


def _closed_table(rows: list[Corner]) -> list[str]:
    lines = [f"| corner | gain at {CL_READ_HZ:g} Hz (dB) | peaking (dB) | -3 dB (MHz) | overshoot (%) |",
             "|---" * 5 + "|"]
    for r in rows:
        c = r.cl
        lines.append(f"| {r.name} | {c['cl_gain_db']:.4f} | {c['peaking']:.3f} | {c['cl_f3db_hz'] / 1e6:.3f} |"
                     f" {c['overshoot_pct']:.1f} |")
    return lines


def _current_table(rows: list[Corner]) -> list[str]:
    lines = ["| corner | MOP (uA) | MON (uA) | error | MAP (uA) | error | MAN (uA) | error | MFP (uA) | MFN (uA) |"
             " supply (uA) | error |", "|---" * 12 + "|"]
    for r in rows:
        o, p = r.op, r.predicted
        iq = p["iq_out_ua"] if p else None
        errors = {key: f"{error_pct(p[pkey], o[key]):+.0f} %" if p else ""
                  for key, pkey in (("i_map_ua", "i_map_ua"), ("i_man_ua", "i_man_ua"), ("supply_ua", "supply_ua"))}
        iq_error = (f"{error_pct(iq, o['i_mop_ua']):+.0f} %, {error_pct(iq, o['i_mon_ua']):+.0f} %" if p else "")
        lines.append(f"| {r.name} | {_pair(iq, o['i_mop_ua'], '.1f')} | {o['i_mon_ua']:.1f} | {iq_error} |"
                     f" {_pair(p and p['i_map_ua'], o['i_map_ua'], '.2f')} | {errors['i_map_ua']} |"
                     f" {_pair(p and p['i_man_ua'], o['i_man_ua'], '.2f')} | {errors['i_man_ua']} |"
                     f" {o['i_mfp_ua']:.2f} | {o['i_mfn_ua']:.2f} |"
                     f" {_pair(p and p['supply_ua'], o['supply_ua'], '.1f')} | {errors['supply_ua']} |")
    return lines


def _node_table(rows: list[Corner]) -> list[str]:
    lines = ["| corner | OUT | GP | GN | FB2 | FT2 | VAN | VAP | MB2 | MNC2 | MT2 | MPC2 |", "|---" * 12 + "|"]
    for r in rows:
        o = r.op
        lines.append("| " + " | ".join([r.name] + [f"{o[k]:.3f}" for k in (
            "out_v", "gp_v", "gn_v", "fb2_v", "ft2_v", "van_v", "vap_v", "mb2_margin_v", "mnc2_margin_v",
            "mt2_margin_v", "mpc2_margin_v")]) + " |")
    return lines


def _drive_table(rows: list[Corner]) -> list[str]:
    lines = [f"| corner | source at VDD - {RAIL_MARGIN_V:g} V (mA) | sink at {RAIL_MARGIN_V:g} V (mA) |"
             " short to VSS, source (mA) | short to VDD, sink (mA) |", "|---" * 5 + "|"]
    for r in rows:
        d = r.drive
        lines.append(f"| {r.name} | {d['src_ma']:.3f} | {d['snk_ma']:.3f} | {d['src_short_ma']:.2f} |"
                     f" {d['snk_short_ma']:.2f} |")
    return lines


def _sense_table(rows: list[Corner]) -> list[str]:
    lines = [f"| corner | OUT at {PEAK_MA:g} mA source (V) | ISP/MOP there | ISP/MOP, short to VSS |"
             f" OUT at {PEAK_MA:g} mA sink (V) | ISN/MON there | ISN/MON, short to VDD |"
             f" ISP/MOP at VDD - {RAIL_MARGIN_V:g} V | ISN/MON at {RAIL_MARGIN_V:g} V |", "|---" * 9 + "|"]
    for r in rows:
        d = r.drive
        lines.append(f"| {r.name} | {d['src_peak_v']:.3f} | {d['src_peak_ratio']:.5f} | {d['src_short_ratio']:.5f} |"
                     f" {d['snk_peak_v']:.3f} | {d['snk_peak_ratio']:.5f} | {d['snk_short_ratio']:.5f} |"
                     f" {d['src_ratio']:.5f} | {d['snk_ratio']:.5f} |")
    return lines


def _units(sizes: dict, name: str) -> str:
    count = int(sizes["devices"][name]["count"])
    return {1: "one", 2: "two", 3: "three", 4: "four", 6: "six", 8: "eight"}.get(count, str(count))


def _compensation(caps: dict) -> str:
    parts = [f"{name} ({int(e['count'])} units of {e['w_um']:g} x {e['l_um']:g} um) from {e['top']} to {e['bottom']}"
             for name, e in caps.items()]
    if len(parts) == 1:
        return f"The Miller capacitor {parts[0]} compensates the amplifier."
    return f"The Miller capacitors are {', '.join(parts[:-1])} and {parts[-1]}."


def _times(count: int) -> str:
    return {1: "once", 2: "twice"}.get(count, f"{count} times")


def _runs(bench: str) -> str:
    return (f"`{run_command(CONFIG, 'NAME', bench)}` at the corners and"
            f" `{run_command(CROSSINGS_CONFIG, 'NAME', bench)}` at the crossings")


def render(corners: list[dict], rows: list[Corner], crossings: list[dict], crossing_rows: list[Corner],
           sizes: dict, roots: list[Root], crossover: list[tuple[str, complex]], tt_crossings: tuple[int, float],
           found_misses: list[str], version: str = "ngspice") -> str:
    every = rows + crossing_rows
    low = worst(every)
    tt_row = next(r for r in rows if r.name == "tt")
    caps = sizes["capacitors"]
    unconfirmed = sum(1 for r in roots if r.fitted is None)
    decks = [str(DECKS[b].relative_to(REPO)) for b in BENCHES]
    level_db = 20 * math.log10(CL_GAIN) - 3
    L = [
        f"Generated by `{COMMAND}` (python3 -m lizampsizer.report.main, lizampsizer/report/main.py, with the benches"
        f" {', '.join(decks[:-1])} and {decks[-1]}) from {SIZES}. Do not edit it, run it again.",
        "",
        "# scamp_main: the MainAmp",
        "",
        "scamp_main is the output amplifier of the system-corrected driver. It drives OUT into the load of 1 kOhm"
        " parallel 300 pF to mid-rail. It is a rail-to-rail operational amplifier after Hogervorst et al., with"
        " complementary input pairs, a folded-cascode summing circuit, a floating class-AB control and a push-pull"
        " output stage. Its bias comes from the main and out outputs of scamp_bias, and no ideal source feeds it in"
        " any bench.",
        "",
        "The p pair MP1 and MP2 shares its tail SP with the current switch MSW, whose gate is on REF. When the"
        " inputs rise above REF, the switch takes the tail current, and the mirror MMD and MMO hands it to the n"
        " pair MN1 and MN2 at SN. The total gm of the input stage therefore stays nearly constant over the input"
        " range.",
        "",
        "The p pair folds into the nfet sinks MB1 and MB2 at FB1 and FB2, and the n pair into the top mirror MT1"
        " and MT2 at FT1 and FT2. The nfet cascodes MNC1 and MNC2 are gain-boosted by the common-source devices MX1"
        " and MX2, each loaded by one pfet bias unit. The pfet cascodes MPC1 and MPC2 have their gates on VCP and"
        " their wells on their sources. The left branch holds the floating current source MFP and MFN between L1"
        " and L2, and the right branch the floating class-AB control MAP and MAN between GP and GN.",
        "",
        f"VAN is set by the stacked nfet diodes MDN2 and MDN1, fed by {_units(sizes, 'MBN')} pfet bias units MBN,"
        f" and VAP by the pfet diodes MDP2 and MDP1, fed by {_units(sizes, 'MBP')} nfet bias units MBP. The"
        " translinear loop VGS(MDN1) + VGS(MDN2) = VGS(MON) + VGS(MAN) and its pfet twin set the quiescent current"
        " of the output devices MOP and MON.",
        "",
        f"{_compensation(caps)} Each unit is a cap_mim_m3_1 with its top plate on the first net. The output"
        " devices' quiescent gate voltages leave the folds little room: GN sits one VGS of MON above VSS (0.75 V at"
        " ff), so the nfet fold is gain-boosted rather than cascoded deeper, and a large capacitor on its boosted"
        " node FB2 would make the booster loop ring. Cascoded Miller compensation through the top cascode at FT2"
        " was tried first and gives a lightly damped pole pair near 2.5 MHz with 300 pF on OUT, so each capacitor"
        " runs from OUT straight to its output gate.",
        "",
        "MSP and MSN copy MOP and MON at 1/100 into ISP and ISN, where the over-current shutdown senses them"
        f" through resistors of {SENSE_OHM / 1e3:g} kOhm to OUT. When SD is high, the inverter MIP and MIN drives"
        " SDB low, MSGP pulls GP to VDD and MSGN pulls GN to VSS, and MSAP and MSAN pull VAP to VDD and VAN to VSS."
        " Every bench of this page holds SD at VSS.",
        "",
        "## Ports",
        "",
        "| port | direction | connection |",
        "|---|---|---|",
        "| VDD, VSS | supply | |",
        "| INP, INN | input | non-inverting and inverting inputs |",
        "| OUT | output | to the load |",
        "| REF | input | mid-rail reference, gate of MSW |",
        "| VBN, VBP, VCP | input | VBN_MAIN, VBP_MAIN and VCP_MAIN of scamp_bias |",
        "| VBNO, VBPO | input | VBN_OUT and VBP_OUT of scamp_bias |",
        "| SD | input | shutdown, active high |",
        "| ISP, ISN | output | drains of the sense replicas MSP and MSN |",
        "",
        "## Sizes",
        "",
        f"The sizes are those of `{SIZE_COMMAND}`, which the schematic xschem/scamp_main.sch reads. W is the"
        " width of one unit over all its fingers, and units are repeated instances.",
        "",
        *_sizes_table(sizes),
        "",
        "## Testbenches",
        "",
        f"Every bench simulates the schematic netlists {NETLIST} and {BIAS_NETLIST} through `signoff sim"
        f" --schematic`, one {version} run a bench and corner on one core. scamp_main takes its bias from scamp_bias"
        f" at the same corner. REF sits at VDD/2, SD at VSS, ISP and ISN return to OUT through {SENSE_OHM / 1e3:g}"
        f" kOhm each, and OUT is loaded by {LOAD_OHM / 1e3:g} kOhm parallel 300 pF to VDD/2. The .subckt ports of"
        " both cells are checked against the order that the benches drive, and every device that a bench probes"
        f" is checked against {SIZES}.",
        "",
        "| bench | deck | conditions |",
        "|---|---|---|",
        "| mainamp | benches/mainamp.sp | open loop, DC servo from OUT to INN through 1e9 H and 1 F, ac of 1 V on"
        f" INP from {AC_START_HZ * 1e3:g} mHz to {AC_STOP_HZ / 1e6:g} MHz |",
        "| main_op | benches/main_op.sp | the same servo, op, scamp_bias on a supply of its own |",
        f"| main_drive | benches/main_drive.sp | no servo, INP 0.1 V above and then below INN (VDD/2), OUT forced"
        " from 0 V to VDD in steps of 10 mV |",
        "| main_pz | benches/main_pz.sp | the servo's op, then pz and ac with INN and the bias lines held there |",
        "| main_cl | benches/main_cl.sp | closed loop through R4 and R3, ac and a step on INP |",
        "",
        "The runs are `signoff sim CONFIG BENCH --corner NAME --schematic -j 1 --out"
        f" {RUNS}/STEM/NAME-BENCH`, with CONFIG {CONFIG} at the corners and {CROSSINGS_CONFIG} at the crossings"
        f" (`{CROSSINGS_COMMAND}`), and STEM the name of CONFIG without its suffix. Each table below names its"
        " runs. The predictions of the tables come from predicted.CORNER of"
        f" {SIZES}, for the five corners of the specification only.",
        "",
        "## Open loop",
        "",
        "Each gain of mainamp is taken over INP - INN, so the part of OUT that the servo still returns to INN at"
        f" low frequency does not count as gain. The DC gain is read at {DC_READ_HZ:g} Hz, and the run fails unless"
        f" the phase there stays within {DC_PHASE_MAX_DEG:.1f} deg (the dominant pole a decade or more above) and"
        f" the servo returns under {SERVO_RETURN_MAX:.0%} of the input. The summing-node gain is GP over INP - INN,"
        " and the output-stage gain OUT over GP. GN/GP is the magnitude of their ratio at the same frequency. The"
        f" GBW is the first 0 dB crossing. The DC gain must be {MAIN_GAIN_MIN_DB:g} dB or more (row main_gain), and"
        f" the least is {low['dc_gain_db'][1]:.1f} dB at {low['dc_gain_db'][0]}. Where a prediction exists, a cell"
        " gives predicted / simulated, and the errors of the gains compare linear gains.",
        "",
        f"Runs: {_runs('mainamp')}.",
        "",
        *_gain_table(every),
        "",
        f"![Bode plot of mainamp at tt]({BODE.name})",
        "",
        f"The Bode plot is drawn from the tt run of mainamp by `{COMMAND}` (lizampsizer/report/main.py). At tt"
        f" the gain passes 0 dB {_times(tt_crossings[0])}, the last time at {tt_crossings[1] / 1e6:.3g} MHz.",
        "",
        "## Closed MainAmp",
        "",
        f"main_cl closes scamp_main at a gain of 1 + R4/R3 = {CL_GAIN:g}, with R4 = {CL_R4_OHM / 1e3:g} kOhm from OUT"
        f" to INN and R3 = {CL_R3_OHM / 1e3:g} kOhm from INN to REF, and drives INP from VDD/2 with an ac of 1 V from"
        f" 10 Hz to 100 MHz and a step of {CL_STEP_V * 1e3:g} mV at 2 us (10 ns rise, transient to 30 us in 5 ns"
        f" steps). The closed-loop gain is read at {CL_READ_HZ:g} Hz, and the peaking is the largest gain of the"
        f" sweep less that reading. The -3 dB frequency is where the gain first falls through {level_db:.4f} dB,"
        f" 3 dB under the ideal {20 * math.log10(CL_GAIN):.4f} dB. The overshoot is the peak of OUT between 2 and"
        " 19 us over its value at 19 us, as a share of the step of OUT from 1.9 to 19 us.",
        "",
        "These figures gate nothing. The phase margin of this loop (row phase_margin) and its gain (row"
        " main_cl_gain) are judged on the bench loop, which comes with the assembly.",
        "",
        f"Runs: {_runs('main_cl')}.",
        "",
        *_closed_table(every),
        "",
        "## Poles and zeros",
        "",
        "main_pz finds the operating point under the servo. Its post script (`python3 -m lizampsizer.bench.main_pz`)"
        " then holds INN and the bias lines at their voltages in a deck of scamp_main alone. That"
        " deck starts every node from the servo's solution (.nodeset), because through the open-loop gain the op's"
        f" own tolerance at INN moves OUT by a tenth of a volt, and OUT must stay within {HOLD_TOLERANCE_V:g} V of"
        " the servo's value. In that deck it runs pz for"
        " the poles from INP to OUT with an ac sweep of OUT from"
        f" {HELD_AC_START_HZ * 1e3:g} mHz to {HELD_AC_STOP_HZ / 1e9:g} GHz at {HELD_AC_POINTS_PER_DECADE} points a"
        " decade, and pz for the zeros in a second run, because the zero search can give up where the pole search"
        " does not.",
        "",
        "ngspice's pz gets lost in a circuit of this size. It prints hundreds of spurious roots and can miss true"
        " ones. A pz root therefore counts only when a rational fit of the ac sweep within a factor"
        f" {FIT_WINDOW:g} of its frequency has a root of the same kind within {ROOT_AGREEMENT:.0%} of it, and it is"
        " the pz root nearest to that fitted root. A confirmed root with a root of the other kind within"
        f" {DOUBLET_SPREAD:.0%} in the same fit is marked as a doublet. p1 is the confirmed pole of least"
        " magnitude outside doublets. The poles beyond the GBW come from the crossover fit, the lowest-order"
        f" rational fit of the ac sweep within {CROSSOVER_RESIDUAL:g} over a factor {FIT_WINDOW:g} about the"
        " unity-gain frequency of the held deck. p2 is its pole of least magnitude from the lower end of the"
        f" window up, outside doublets, and its magnitude is compared with pm2_hz of {SIZES}. Every pz root with"
        " its status, and the crossover fit, stand in the run's post.log.",
        "",
        "The held deck feeds the bias lines from ideal sources, so its unity-gain frequency can differ from the GBW"
        " of mainamp, where scamp_bias drives them. Both are given.",
        "",
        f"Runs: {_runs('main_pz')}. GBW / A0 and the GBW of mainamp come from mainamp.",
        "",
        *_pole_table(every),
        "",
        f"At tt pz found {len(roots)} roots in the upper half-plane, of which {unconfirmed} stay unconfirmed or lie"
        " within the fit window of the ends of the sweep. The confirmed ones are"
        f" (`{run_command(CONFIG, 'tt', 'main_pz')}`):",
        "",
        *_root_table(roots),
        "",
        "The crossover fit of the same run, about the unity-gain frequency of"
        f" {tt_row.pz['unity_hz'] / 1e6:.3g} MHz. Roots outside the window are extrapolated and stand only as"
        " the fit's terms:",
        "",
        *_crossover_table(crossover, 2 * math.pi * tt_row.pz["unity_hz"]),
        "",
        "## Quiescent currents and margins",
        "",
        "main_op reads the drain currents of the output devices, the class-AB control and the floating source,"
        " and the current of the supply of scamp_main alone. Each predicted output current is iq_out, set against"
        " MOP and against MON.",
        "",
        f"Runs: {_runs('main_op')}.",
        "",
        *_current_table(every),
        "",
        "Node voltages, and the drain-source voltage of MB2, MNC2, MT2 and MPC2 less its Vdsat (V):",
        "",
        *_node_table(every),
        "",
        "## Output drive and sense ratio",
        "",
        f"main_drive reads the current that MOP sources at OUT = VDD - {RAIL_MARGIN_V:g} V and the current that"
        f" MON sinks at OUT = {RAIL_MARGIN_V:g} V. Each must hold {HOLD_MA:.2f} mA, the peak of {PEAK_MA:g} mA with"
        f" {HOLD_MARGIN:.0%} margin. The least source current is {low['src_ma'][1]:.3f} mA at {low['src_ma'][0]}"
        f" and the least sink current {low['snk_ma'][1]:.3f} mA at {low['snk_ma'][0]}.",
        "",
        f"Runs: {_runs('main_drive')}.",
        "",
        *_drive_table(every),
        "",
        f"The sense ratio is the current through the sense resistor over that of the output device, {SENSE_RATIO:g}"
        f" by design. It is given where the output device carries {PEAK_MA:g} mA and with OUT shorted to the"
        " opposite rail.",
        "",
        *_sense_table(every),
        "",
        "## Corners",
        "",
        *runs.corner_table(corners),
        "",
        f"The crossings are corners of {CROSSINGS_CONFIG}, which includes {CONFIG}. Their figures are kept in"
        f" {CROSSINGS_CSV.relative_to(REPO)} by `{CROSSINGS_COMMAND}`, run outside CI, and `{COMMAND}` renders"
        " them from that file.",
        "",
        *runs.corner_table(crossings),
        "",
        "## Misses",
        "",
    ]
    L += [f"- {m}" for m in found_misses] if found_misses else ["None."]
    L += [
        "",
        "## Checks",
        "",
        "tests/test_main_report.py (`python3 -m pytest -q tests/test_main_report.py`): each bench's figures and"
        " tables with a garbled or missing value, the root confirmation on a made-up transfer, a case just past"
        f" each limit ({MAIN_GAIN_MIN_DB:g} dB, {HOLD_MA:.2f} mA), the worst picks in both orders, and at tt and ff"
        " through `signoff sim` the summing-node and output-stage gains against the prediction within 30 % and the"
        " output quiescent current within 20 %. The same tests hold the drive of the sweep against an op at the"
        " same point (bench main_drive_op), the dominant pole against the 3 dB corner of mainamp, the GBW and the"
        " held unity-gain frequency against the gm of MN1 and MP1 into the Miller capacitors with the gain of the"
        " output stage, the output-stage gain against the gm and gds of MOP and MON, the currents at OUT"
        f" against each other, and at tt the closed-loop gain of main_cl at {CL_READ_HZ:g} Hz and its step gain"
        f" against 1 + R4/R3 = {CL_GAIN:g} within 0.1 %.",
        "",
    ]
    return "\n".join(L)


def draw_bode(run: Run, path: Path) -> tuple[int, float]:
    """The Bode plot of a mainamp run, and its 0 dB crossings: how many, and the last."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    source = run.folder / "mainamp.txt"
    f, gain, sum_gain = bode(source.read_text(errors="replace"), str(source))
    count, last = unity_crossings(f, gain, str(source))
    figs = figures_of(run)
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4), dpi=90)
    top.semilogx(f, 20 * np.log10(np.abs(gain)), color="tab:blue", label="OUT / (INP - INN)")
    top.semilogx(f, 20 * np.log10(np.abs(sum_gain)), color="tab:grey", lw=0.8, label="GP / (INP - INN)")
    top.axhline(0, color="grey", lw=0.6)
    top.axvline(figs["gbw_hz"], color="tab:green", lw=0.6, ls="--", label=f"GBW {figs['gbw_hz'] / 1e6:.2f} MHz")
    if count > 1:
        top.axvline(last, color="tab:orange", lw=0.6, ls="--", label=f"last 0 dB crossing {last / 1e6:.2f} MHz")
    top.set_ylabel("gain (dB)")
    top.legend(fontsize=7, loc="upper right")
    bottom.semilogx(f, np.degrees(np.unwrap(np.angle(gain))), color="tab:red")
    bottom.axhline(-180, color="grey", lw=0.6)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.grid(True, which="major", lw=0.3)
        axis.tick_params(labelsize=7)
    top.set_title(f"scamp_main open loop, mainamp at {run.corner} (lizampsizer/report/main.py)", fontsize=8)
    fig.tight_layout()
    fig.savefig(path, metadata={"Software": None})
    plt.close(fig)
    return count, last


def tt_roots(run: Run) -> tuple[list[Root], list[tuple[str, complex]]]:
    path = run.folder / "post.log"
    if not path.is_file():
        raise MainError(f"`{run.command}`: no {path}")
    text = path.read_text(errors="replace")
    return read_root_lines(text, str(path)), read_crossover_lines(text, str(path))


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    args = runs.report_parser("main_report", "scamp_main's benches over corners and crossings; writes the report.",
                              REPORT, CROSSINGS_CONFIG, CROSSINGS_CSV).parse_args(argv)
    try:
        sizes = load_sizes(REPO / SIZES)
        check_decks({str(DECKS[b].relative_to(REPO)): DECKS[b].read_text() for b in BENCHES}, sizes, str(SIZES))
        for name in PREDICTED_CORNERS:
            predictions(sizes, name, str(SIZES))
        corners = runs.corners_of(LIMITS)
        crossings = runs.corners_of(CROSSINGS_CONFIG)
        if args.crossings:
            write_crossings(CROSSINGS_CSV, run_all(CROSSINGS_CONFIG, crossings, args.jobs))
        crossing_rows = evaluate(read_crossings(CROSSINGS_CSV, CROSSINGS_CONFIG, crossings), crossings, None)
        results = run_all(CONFIG, corners, args.jobs)
        rows = evaluate(results, corners, sizes)
        found = misses(rows + crossing_rows)
        roots, crossover = tt_roots(results[("tt", "main_pz")])
        tt_crossings = draw_bode(results[("tt", "mainamp")], BODE)
        text = render(corners, rows, crossings, crossing_rows, sizes, roots, crossover, tt_crossings, found,
                      spice.ngspice_version())
    except (MainError, spice.SpiceError, OSError, KeyError, ValueError) as exc:
        print(f"main_report: error: {exc}", file=sys.stderr)
        return 1
    runs.write_report(args.out, text)
    if found:
        print(f"main_report: {len(found)} misses, listed under Misses in {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
