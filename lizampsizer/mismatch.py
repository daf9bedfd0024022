"""Pelgrom mismatch coefficients of nfet_g5v0d10v5 and pfet_g5v0d10v5, fitted to the kit's mismatch models.

Coefficients follow the pair convention: the sigma of the difference of two equal devices is A/sqrt(W L), with
A_vt in mV um and A_beta in % um, W and L in um.
"""

from __future__ import annotations

import json
import math
import os
import re
from pathlib import Path

import numpy as np

from . import gmid, runs, spice
from .files import write_atomic

KIT = "sky130A"
FORMAT = 1
DEVICES = gmid.DEVICES
CELL = gmid.CELL
INNER = gmid.INNER
CONFIG = Path("signoff/scamp.toml")
FIT_BENCH = "gmid_mismatch"
PAIRS_BENCH = "gmid_pairs"
BUILD_COMMAND = "python3 -m lizampsizer lookup mismatch"
# signoff sim takes --samples 0 or 2 and more; build runs two samples and keeps the first
BUILD_SAMPLES = 2

# fit bench
SIZES_UM = ((10.0, 0.5), (10.0, 1.0), (10.0, 2.0), (5.0, 4.0), (20.0, 4.0))
# The cell passes w and l down as expressions, so ngspice keeps all 105 bin models of its two devices in every
# instance (a device given numbers keeps one) and the parse time grows faster than the count. 60 a size
# (300 instances) take about 5 s of CPU, 80 a size take 14 s.
INSTANCES = 60
VDS_V = 0.1
# about 0.3 V above the nominal VT of every size (nfet 0.80 to 0.84 V, pfet 0.95 to 1.02 V at VDS = 0.1 V)
VGS_V = {"nfet": 1.1, "pfet": 1.3}

# pairs bench
PAIRS = 100
PAIR_SIZE_UM = (10.0, 2.0)
PAIR_CURRENT_A = 5e-6


class MismatchError(LookupError):
    """Coefficients that are missing or damaged, or a bench that cannot run; the message names which."""


def mismatch_path() -> Path:
    return spice.build_dir() / "gmid" / "mismatch.json"


def _header_params(text: str) -> dict[str, str]:
    """Every `name=value` of the header's .param lines, later lines winning, names in lower case."""
    found = {}
    for line in text.splitlines():
        if re.match(r"^\s*\.param\b", line, flags=re.IGNORECASE):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                found[name.lower()] = value
    return found


def mismatch_switch(text: str) -> float | None:
    value = _header_params(text).get("mc_mm_switch")
    try:
        return float(value) if value is not None else None
    except ValueError:
        return None


def header_seed(text: str) -> int | None:
    seeds = re.findall(r"^\s*\.option\b.*\bseed\s*=\s*(\d+)", text, flags=re.IGNORECASE | re.MULTILINE)
    return int(seeds[-1]) if seeds else None


def _param(instance: str, kind: str, quantity: str) -> str:
    return f"@m.{instance}.{INNER[kind]}.m{DEVICES[kind]}[{quantity}]"


def _save_lines(names: list[str]) -> list[str]:
    return ["save " + " ".join(names[i:i + 8]) for i in range(0, len(names), 8)]


def _fit_instance(s: int, k: int) -> str:
    return f"xf{s}i{k}"


def fit_deck(header: Path, netlist: Path, sizes=SIZES_UM, instances: int = INSTANCES) -> str:
    """Every instance on the same four bias nodes, one operating point, one raw file."""
    lines = [f"* Pelgrom fit of {' and '.join(DEVICES.values())}, {instances} instances a size",
             f".include {header}", f".include {netlist}",
             f"vgn gn 0 {VGS_V['nfet']}", f"vdn dn 0 {VDS_V}",
             f"vgp gp 0 {-VGS_V['pfet']}", f"vdp dp 0 {-VDS_V}"]
    saves = []
    for s, (w, l) in enumerate(sizes):
        for k in range(instances):
            name = _fit_instance(s, k)
            lines.append(f"{name} dn gn 0 0 dp gp 0 0 {CELL} w={w} l={l}")
            saves += [_param(name, kind, q) for kind in DEVICES for q in ("vth", "id", "gm")]
    lines += [".control", "set filetype=binary"] + _save_lines(saves)
    lines += ["op", "write fit.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def size_statistics(vth, drain_current, gm) -> tuple[float, float]:
    """Single-device sigma of VT (V) and of the current factor (fraction) over the instances of one size.

    Deviations are taken from the mean of the size. The current factor of an instance follows from
    d(ln beta) = d(ln ID) + (gm/ID) dVT, with gm/ID averaged between the instance and the mean of the size.
    """
    vth, drain_current, gm = (np.abs(np.asarray(a, float)) for a in (vth, drain_current, gm))
    if vth.size < 2 or not (vth.size == drain_current.size == gm.size):
        raise MismatchError(f"{vth.size}, {drain_current.size} and {gm.size} values: want equal counts of two "
                            f"or more")
    if np.any(drain_current <= 0) or not np.all(np.isfinite(np.concatenate([vth, drain_current, gm]))):
        raise MismatchError("a drain current that is zero or a value that is not finite")
    gm_id = gm / drain_current
    delta_vt = vth - vth.mean()
    log_current = np.log(drain_current)
    delta_beta = log_current - log_current.mean() + 0.5 * (gm_id + gm_id.mean()) * delta_vt
    return float(np.std(vth, ddof=1)), float(np.std(delta_beta, ddof=1))


def pelgrom_coefficient(areas_um2, sigmas_single) -> float:
    """Pair coefficient: least squares of sqrt(2) sigma_single against 1/sqrt(WL), through the origin."""
    x = 1 / np.sqrt(np.asarray(areas_um2, float))
    y = math.sqrt(2) * np.asarray(sigmas_single, float)
    return float(np.sum(x * y) / np.sum(x * x))


def fit_from_raw(raw: dict[str, np.ndarray], sizes=SIZES_UM, instances: int = INSTANCES) -> dict:
    devices = {}
    for kind in DEVICES:
        rows = []
        for s, (w, l) in enumerate(sizes):
            values = {}
            for q in ("vth", "id", "gm"):
                names = [_param(_fit_instance(s, k), kind, q).lower() for k in range(instances)]
                missing = [n for n in names if n not in raw]
                if missing:
                    raise MismatchError(f"{len(missing)} vectors missing from the fit, the first {missing[0]}")
                values[q] = np.array([raw[n][0] for n in names])
            sigma_vt, sigma_beta = size_statistics(values["vth"], values["id"], values["gm"])
            rows.append({"w_um": w, "l_um": l, "sigma_vt_mV": 1e3 * sigma_vt, "sigma_beta_pct": 1e2 * sigma_beta})
        areas = [r["w_um"] * r["l_um"] for r in rows]
        devices[kind] = {
            "A_vt_mV_um": pelgrom_coefficient(areas, [r["sigma_vt_mV"] for r in rows]),
            "A_beta_pct_um": pelgrom_coefficient(areas, [r["sigma_beta_pct"] for r in rows]),
            "vgs_v": VGS_V[kind], "vds_v": VDS_V, "sizes": rows}
    return devices


def pairs_deck(header: Path, netlist: Path, pairs: int = PAIRS) -> str:
    """Diode-connected pairs, each device on its own node and fed its own current."""
    w, l = PAIR_SIZE_UM
    lines = [f"* diode-connected pairs of {' and '.join(DEVICES.values())} at {PAIR_CURRENT_A * 1e6:g} uA",
             f".include {header}", f".include {netlist}"]
    saves = [_param("xq0a", kind, q) for kind in DEVICES for q in ("gm", "id")]
    for k in range(pairs):
        for side in "ab":
            n, p = f"n{k}{side}", f"p{k}{side}"
            lines += [f"xq{k}{side} {n} {n} 0 0 {p} {p} 0 0 {CELL} w={w} l={l}",
                      f"in{k}{side} 0 {n} {PAIR_CURRENT_A}", f"ip{k}{side} {p} 0 {PAIR_CURRENT_A}"]
            saves += [f"v({n})", f"v({p})"]
    lines += [".control", "set filetype=binary"] + _save_lines(saves)
    lines += ["op", "write pairs.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pairs_from_raw(raw: dict[str, np.ndarray], pairs: int = PAIRS) -> dict[str, float]:
    figures = {"pairs": float(pairs)}
    for kind, node in (("nfet", "n"), ("pfet", "p")):
        names = [f"v({node}{k}{side})" for k in range(pairs) for side in "ab"]
        missing = [n for n in names if n not in raw]
        if missing:
            raise MismatchError(f"{len(missing)} node voltages missing from the pairs run, the first {missing[0]}")
        vgs = np.abs(np.array([raw[n][0] for n in names])).reshape(pairs, 2)
        gm, drain_current = (abs(float(raw[_param("xq0a", kind, q).lower()][0])) for q in ("gm", "id"))
        figures[f"{kind}_sigma_dvgs_mv"] = 1e3 * float(np.std(vgs[:, 0] - vgs[:, 1], ddof=1))
        figures[f"{kind}_vgs_v"] = float(vgs.mean())
        figures[f"{kind}_gm_id"] = gm / drain_current
    return figures


def _bench_inputs(bench: str) -> tuple[Path, Path, Path, str]:
    """Header, netlist, run folder and header text of a command bench; MismatchError unless mismatch is on."""
    env = {key: os.environ.get(f"SIGNOFF_{key}") for key in ("HEADER", "NETLIST", "DIR")}
    missing = [f"SIGNOFF_{key}" for key, value in env.items() if not value]
    if missing:
        raise MismatchError(f"{', '.join(missing)} not set: run it through `signoff sim {CONFIG} {bench}`")
    header, netlist, run_dir = (Path(env[key]) for key in ("HEADER", "NETLIST", "DIR"))
    for path in (header, netlist):
        if not path.is_file():
            raise MismatchError(f"{path} is missing")
    text = header.read_text()
    switch = mismatch_switch(text)
    if switch != 1:
        found = "not set" if switch is None else f"{switch:g}"
        raise MismatchError(f"{header}: MC_MM_SWITCH is {found}, want 1 (a run without mismatch gives no "
                            f"coefficient); run it with --samples {BUILD_SAMPLES} or more")
    return header.resolve(), netlist.resolve(), run_dir, text


def _run(name: str, deck: str, run_dir: Path) -> dict[str, np.ndarray]:
    log, folder = spice.run_files(name, deck, runs_dir=run_dir)
    spice.check_log(log, str(folder))
    try:
        raw = gmid.read_raw(folder / f"{name}.raw")
    except gmid.TableError as exc:
        raise MismatchError(str(exc)) from exc
    (folder / f"{name}.raw").unlink()
    return raw


# reading the coefficients
def load(path: Path | None = None, *, kit: str = KIT) -> dict:
    """The fitted coefficients, checked; MismatchError naming the file and how to build it."""
    if kit != KIT:
        spice.kit_lib(kit)
        raise MismatchError(f"kit {kit!r}: mismatch coefficients are fitted for {KIT} only")
    path = Path(path) if path is not None else mismatch_path()
    rebuild = f"build it with `{BUILD_COMMAND}`"
    if not path.is_file():
        raise MismatchError(f"{path}: no mismatch coefficients; {rebuild}")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise MismatchError(f"{path}: not readable JSON ({type(exc).__name__}: {exc}); {rebuild}") from exc
    if not isinstance(data, dict) or data.get("format") != FORMAT:
        found = data.get("format") if isinstance(data, dict) else type(data).__name__
        raise MismatchError(f"{path}: format {found!r}, want {FORMAT}; {rebuild}")
    if data.get("kit") != kit:
        raise MismatchError(f"{path}: fitted for kit {data.get('kit')!r}, want {kit!r}; {rebuild}")
    devices = data.get("devices")
    for kind in DEVICES:
        fit = devices.get(kind) if isinstance(devices, dict) else None
        values = [fit.get(key) for key in ("A_vt_mV_um", "A_beta_pct_um")] if isinstance(fit, dict) else [None]
        if not all(isinstance(v, (int, float)) and math.isfinite(v) and v >= 0 for v in values) or values[0] <= 0:
            raise MismatchError(f"{path}: no valid coefficients of {kind}; {rebuild}")
    return data


def coefficients(device: str, *, kit: str = KIT, path: Path | None = None) -> tuple[float, float]:
    """(A_vt in mV um, A_beta in % um) of a device, pair convention."""
    data = load(path, kit=kit)
    if device not in data["devices"]:
        raise MismatchError(f"device {device!r} is not fitted (devices: {', '.join(data['devices'])})")
    fit = data["devices"][device]
    return float(fit["A_vt_mV_um"]), float(fit["A_beta_pct_um"])


def sigma_pair_vgs_mv(device: str, w_um: float, l_um: float, gm_id: float, *, kit: str = KIT,
                      path: Path | None = None) -> float:
    """Sigma of VGS1 - VGS2 of a pair at equal currents, in mV, with W and L in um and gm/ID in 1/V."""
    if not (w_um > 0 and l_um > 0 and gm_id > 0):
        raise MismatchError(f"W = {w_um!r} um, L = {l_um!r} um and gm/ID = {gm_id!r} 1/V must be positive")
    a_vt, a_beta = coefficients(device, kit=kit, path=path)
    beta_term = a_beta / 100 / gm_id * 1e3
    return math.hypot(a_vt, beta_term) / math.sqrt(w_um * l_um)


def build(root: Path | None = None, *, config: Path = CONFIG, out: Path = Path("build/gmid/runs/mismatch")) -> Path:
    """The fit at tt through `signoff sim`, mismatch sample 1 (seed 1) kept in build/gmid/mismatch.json."""
    root = Path(root) if root else spice.build_dir().parent
    sim = runs.signoff_sim(config, FIT_BENCH, "tt", Path(out), root=root, samples=BUILD_SAMPLES)
    first = sim.run_dir / "mismatch.json"
    load(first)
    path = root / "build" / "gmid" / "mismatch.json"
    write_atomic(path, first.read_text())
    return path

