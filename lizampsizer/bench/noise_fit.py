from __future__ import annotations

import json
import math
import os
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import gmid, mismatch, noise, runs, spice
from ..files import write_atomic

DEVICES = gmid.DEVICES
CELL = gmid.CELL
INNER = gmid.INNER
MADE_BY = f"python3 -m lizampsizer.bench.noise_fit, run by `signoff sim {noise.CONFIG} {noise.BENCH}`"

# (nfet W, pfet W, L) in um: 10 um devices over the length range, a wide one, and scamp_bias's unit devices
SIZES_UM = ((10.0, 10.0, 0.5), (10.0, 10.0, 1.0), (40.0, 40.0, 1.0), (10.0, 10.0, 2.0), (10.0, 10.0, 4.0),
            (gmid.UNIT_WIDTHS_UM["nfet"], gmid.UNIT_WIDTHS_UM["pfet"], 2.0),
            (gmid.UNIT_WIDTHS_UM["nfet"], gmid.UNIT_WIDTHS_UM["pfet"], 4.0))
GM_ID_TARGETS = (4.0, 6.0, 8.0, 10.0, 12.0, 14.0, 16.0, 18.0, 20.0, 22.0)
# A diode of nfet_g5v0d10v5 peaks at gm/ID 18 to 19; a target above 0.98 of a size's peak sits where gm/ID
# hardly moves with the current, so it is left out of that size and recorded as skipped.
PEAK_MARGIN = 0.98

# bias sweep: current per square from 0.1 nA to 100 uA, log steps
SWEEP_SQUARE_CURRENT_A = 1e-10
SWEEP_DECADES = 6
SWEEP_STEP = 0.05

# noise analyses
FREQUENCY_START_HZ = 1.0
FREQUENCY_STOP_HZ = 1e6
POINTS_PER_DECADE = 5
POWER_LAW_LIMIT = 0.01
WHITE_FLATNESS = 0.02
AF_SPREAD = 0.01
GAMMA_RANGE = (0.1, 3.0)
SATURATION_MARGIN_V = 0.05
# the junctions and gmin take up to about 1e-12 A of a diode's feed, a few 1e-4 of the smallest
CURRENT_TOLERANCE = 1e-3

# The second method: one device of each kind at a size, gm/ID and VDS that the fit did not use, gate-biased
# with its drain held, simulated at 1 kHz and over the audio band and compared with the fitted density.
CHECKS = {"nfet": {"w_um": 3.0, "l_um": 1.5, "gm_id": 13.0, "vds_v": 1.5},
          "pfet": {"w_um": 6.0, "l_um": 3.0, "gm_id": 9.0, "vds_v": 1.5}}
CHECK_SPOT_HZ = 1e3
CHECK_BAND_HZ = (20.0, 20e3)
CHECK_LIMIT = 0.20


@dataclass(frozen=True)
class Point:
    kind: str
    size: int
    w_um: float
    l_um: float
    target: float
    current_a: float

    @property
    def instance(self) -> str:
        return f"xq{self.kind[0]}{self.size}g{self.target:g}"

    @property
    def node(self) -> str:
        return f"q{self.kind[0]}{self.size}g{self.target:g}"


def _param(instance: str, kind: str, quantity: str) -> str:
    return f"@m.{instance}.{INNER[kind]}.m{DEVICES[kind]}[{quantity}]"


def _contribution(instance: str, kind: str, source: str) -> str:
    return f"onoise.m.{instance}.{INNER[kind]}.m{DEVICES[kind]}.{source}"


def _save_lines(names: list[str]) -> list[str]:
    return ["save " + " ".join(names[i:i + 8]) for i in range(0, len(names), 8)]


def _sweep_sizes() -> list[tuple[str, float, float, float]]:
    """(instance, nfet W, pfet W, L) of every diode of the sweep: the fit's sizes and the checks'."""
    sizes = [(f"xs{s}", wn, wp, l) for s, (wn, wp, l) in enumerate(SIZES_UM)]
    sizes += [(f"xk{kind[0]}", c["w_um"], c["w_um"], c["l_um"]) for kind, c in CHECKS.items()]
    return sizes


def frequency_grid() -> np.ndarray:
    count = int(round(POINTS_PER_DECADE * math.log10(FREQUENCY_STOP_HZ / FREQUENCY_START_HZ))) + 1
    return FREQUENCY_START_HZ * 10 ** (np.arange(count) / POINTS_PER_DECADE)


# bias sweep
def sweep_deck(header: Path, netlist: Path) -> str:
    """Every size as a pair of diodes, all fed one current per square that a dc sweep raises exponentially."""
    lines = [f"* diode sweeps of {' and '.join(DEVICES.values())} for the noise fit",
             f".include {header}", f".include {netlist}", "vc c 0 0"]
    saves = []
    for name, wn, wp, l in _sweep_sizes():
        n, p = f"n{name[1:]}", f"p{name[1:]}"
        lines += [f"{name} {n} {n} 0 0 {p} {p} 0 0 {CELL} wn={wn} wp={wp} l={l}",
                  f"b{n} 0 {n} i={wn / l:.6g}*{SWEEP_SQUARE_CURRENT_A:g}*exp(v(c))",
                  f"b{p} {p} 0 i={wp / l:.6g}*{SWEEP_SQUARE_CURRENT_A:g}*exp(v(c))"]
        saves += [f"v({n})", f"v({p})"] + [_param(name, kind, q) for kind in DEVICES for q in ("gm", "id")]
    stop = SWEEP_DECADES * math.log(10)
    lines += [".control", "set filetype=binary"] + _save_lines(saves)
    lines += [f"dc vc 0 {stop:.6f} {SWEEP_STEP}", "write sweep.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _curve(raw: dict[str, np.ndarray], name: str, kind: str) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """gm/ID, current and |VGS| of one diode from the sweep's highest current down to the first peak of gm/ID.

    Going down in current, gm/ID rises to a first peak; the long nfet dips and rises again below it (at a few
    nA), which is left out, so that the kept part rises steadily.
    """
    node = f"{'n' if kind == 'nfet' else 'p'}{name[1:]}"
    vectors = [_param(name, kind, "gm").lower(), _param(name, kind, "id").lower(), f"v({node})"]
    missing = [v for v in vectors if v not in raw]
    if missing:
        raise noise.NoiseError(f"sweep: no vector {missing[0]}")
    gm, current, vgs = (np.abs(raw[v])[::-1] for v in vectors)
    if not (np.all(np.isfinite(gm)) and np.all(current > 0)) or gm.size < 2:
        raise noise.NoiseError(f"sweep of {kind} {name}: a current that is zero or a gm that is not finite")
    gm_id = gm / current
    falls = np.flatnonzero(np.diff(gm_id) <= 0)
    end = int(falls[0]) + 1 if falls.size else gm_id.size
    return gm_id[:end], current[:end], vgs[:end]


def _at_gm_id(curve, target: float, where: str) -> tuple[float, float]:
    """Current and |VGS| at a gm/ID on the rising part of a diode's curve."""
    gm_id, current, vgs = curve
    if not gm_id[0] <= target <= gm_id[-1]:
        raise noise.NoiseError(f"{where}: gm/ID {target:g} is outside the sweep, {gm_id[0]:.3g} to {gm_id[-1]:.3g}")
    return math.exp(float(np.interp(target, gm_id, np.log(current)))), float(np.interp(target, gm_id, vgs))


def points_from_sweep(raw: dict[str, np.ndarray]) -> tuple[list[Point], dict, dict]:
    """The fit's points, the targets skipped near each size's peak, and the checks' |VGS|."""
    points, skipped = [], {kind: [] for kind in DEVICES}
    for s, (wn, wp, l) in enumerate(SIZES_UM):
        for kind, w in (("nfet", wn), ("pfet", wp)):
            curve = _curve(raw, f"xs{s}", kind)
            peak = float(curve[0][-1])
            for target in GM_ID_TARGETS:
                if target > PEAK_MARGIN * peak:
                    skipped[kind].append({"w_um": w, "l_um": l, "gm_id": target, "peak_gm_id": peak})
                    continue
                current, _ = _at_gm_id(curve, target, f"{kind} W {w:g} L {l:g}")
                points.append(Point(kind, s, w, l, target, current))
    check_vgs = {}
    for kind, check in CHECKS.items():
        curve = _curve(raw, f"xk{kind[0]}", kind)
        check_vgs[kind] = _at_gm_id(curve, check["gm_id"], f"{kind} check")[1]
    return points, skipped, check_vgs


# noise deck
def noise_deck(header: Path, netlist: Path, points: list[Point], check_vgs: dict[str, float]) -> str:
    """Each point a diode fed by its own current source, each check a gate-biased device with its drain held.

    The diode's .noise input is its current source, so inoise is the drain's noise current whatever the node's
    impedance. The check's output is its drain current through a CCVS, and its input the gate source, so inoise
    there is the gate-referred density itself.
    """
    lines = [f"* noise of diode-connected {' and '.join(DEVICES.values())} for the noise fit",
             f".include {header}", f".include {netlist}"]
    saves = []
    for pt in points:
        w_other = SIZES_UM[pt.size][1 if pt.kind == "nfet" else 0]
        wn, wp = (pt.w_um, w_other) if pt.kind == "nfet" else (w_other, pt.w_um)
        if pt.kind == "nfet":
            lines += [f"{pt.instance} {pt.node} {pt.node} 0 0 0 0 0 0 {CELL} wn={wn} wp={wp} l={pt.l_um}",
                      f"i{pt.node} 0 {pt.node} dc {pt.current_a:.9e} ac 1"]
        else:
            lines += [f"{pt.instance} 0 0 0 0 {pt.node} {pt.node} 0 0 {CELL} wn={wn} wp={wp} l={pt.l_um}",
                      f"i{pt.node} {pt.node} 0 dc {pt.current_a:.9e} ac 1"]
        saves += [f"v({pt.node})"] + [_param(pt.instance, pt.kind, q) for q in ("gm", "id", "vdsat")]
    for kind, check in CHECKS.items():
        k = kind[0]
        sign = 1 if kind == "nfet" else -1
        pins = f"dc{k} gc{k} 0 0 0 0 0 0" if kind == "nfet" else f"0 0 0 0 dc{k} gc{k} 0 0"
        lines += [f"xc{k} {pins} {CELL} w={check['w_um']} l={check['l_um']}",
                  f"vgc{k} gc{k} 0 dc {sign * check_vgs[kind]:.9g} ac 1",
                  f"vdc{k} dc{k} 0 dc {sign * check['vds_v']:g}",
                  f"hc{k} oc{k} 0 vdc{k} 1"]
        saves += [_param(f"xc{k}", kind, q) for q in ("gm", "id", "vdsat")]
    sweep = f"dec {POINTS_PER_DECADE} {FREQUENCY_START_HZ:g} {FREQUENCY_STOP_HZ:g}"
    lines += [".control", "set filetype=binary"] + _save_lines(saves)
    lines += ["op", "write op.raw", "destroy all", "save all"]
    # the trailing 1 asks for each noise source's own spectrum; destroy all keeps the spectrum at noise1
    for pt in points:
        sources = " ".join(_contribution(pt.instance, pt.kind, s) for s in ("1overf", "id"))
        lines += [f"noise v({pt.node}) i{pt.node} {sweep} 1", "setplot noise1",
                  f"write {pt.node}.raw onoise_spectrum inoise_spectrum {sources}", "destroy all"]
    low, high = CHECK_BAND_HZ
    for kind in CHECKS:
        k = kind[0]
        lines += [f"noise v(oc{k}) vgc{k} {sweep}", "setplot noise1", f"write check_{kind}.raw inoise_spectrum",
                  "destroy all",
                  f"noise v(oc{k}) vgc{k} dec 20 {low:g} {high:g}", "setplot noise2",
                  f"write check_{kind}_band.raw inoise_total", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _vector(raw: dict[str, np.ndarray], name: str, where: str) -> np.ndarray:
    """A vector by name; ngspice writes a plot without a scale (the integrated noise) as v(name)."""
    for key in (name.lower(), f"v({name.lower()})"):
        if key in raw:
            return raw[key]
    raise noise.NoiseError(f"{where}: no vector {name}")


def _frequencies(raw: dict[str, np.ndarray], where: str) -> np.ndarray:
    frequency = _vector(raw, "frequency", where)
    grid = frequency_grid()
    if frequency.shape != grid.shape or not np.allclose(frequency, grid, rtol=1e-9):
        raise noise.NoiseError(f"{where}: frequencies are not the {grid.size} asked for")
    return frequency


def _operating_point(op: dict[str, np.ndarray], instance: str, kind: str, vds: float, where: str) -> dict:
    gm, current, vdsat = (abs(float(_vector(op, _param(instance, kind, q), where)[0])) for q in ("gm", "id", "vdsat"))
    if not (gm > 0 and current > 0 and math.isfinite(gm / current)):
        raise noise.NoiseError(f"{where}: gm {gm!r} S and ID {current!r} A")
    if vds - vdsat < SATURATION_MARGIN_V:
        raise noise.NoiseError(f"{where}: VDS {vds:.3f} V is within {SATURATION_MARGIN_V:g} V of Vdsat "
                               f"{vdsat:.3f} V; the device must sit in saturation")
    return {"gm": gm, "id": current, "vdsat": vdsat, "vds": vds}


def point_from_spectra(frequency, total, input_referred, flicker, channel, *, gm: float, w_um: float, l_um: float,
                       kt: float, where: str) -> dict:
    """K_f, AF and gamma of one diode from its .noise spectra.

    total and the two contributions are output voltages, input_referred the drain noise current (all per root
    Hz). Their ratio turns each contribution into a drain current; the white part is all that is not flicker.
    """
    arrays = [np.asarray(a, float) for a in (frequency, total, input_referred, flicker, channel)]
    if len({a.shape for a in arrays}) != 1:
        raise noise.NoiseError(f"{where}: spectra of unequal lengths")
    frequency, total, input_referred, flicker, channel = arrays
    # the sign trap: a device's negative thermal noise comes out as nan or as a low total
    for name, values in (("total", total), ("input-referred", input_referred), ("flicker", flicker),
                         ("channel thermal", channel)):
        if not np.all(np.isfinite(values) & (values > 0)):
            raise noise.NoiseError(f"{where}: the {name} noise is zero, negative or not a number")
    transimpedance = total / input_referred
    total_gate = (input_referred / gm) ** 2
    flicker_gate = (flicker / transimpedance / gm) ** 2
    coefficient, exponent, deviation = noise.fit_power_law(frequency, flicker_gate)
    if abs(deviation) > POWER_LAW_LIMIT:
        raise noise.NoiseError(f"{where}: the flicker noise leaves a power law by {deviation:+.2%}")
    white = total_gate - flicker_gate
    level = float(np.mean(white))
    flatness = float(np.max(np.abs(white / level - 1))) if level > 0 else math.inf
    if flatness > WHITE_FLATNESS:
        raise noise.NoiseError(f"{where}: the white noise varies by {flatness:.1%} over the band")
    gamma = level * gm / (4 * kt)
    if not GAMMA_RANGE[0] <= gamma <= GAMMA_RANGE[1]:
        raise noise.NoiseError(f"{where}: gamma {gamma:.3g} is outside {GAMMA_RANGE[0]:g} to {GAMMA_RANGE[1]:g}")
    return {"kf": coefficient * w_um * l_um, "af": exponent, "gamma": gamma, "white_v2_hz": level,
            "flatness": flatness}


def fit_device(rows: list[dict]) -> dict:
    """AF, and the forms of K_f and gamma, of one kind's points."""
    exponents = np.array([r["af"] for r in rows])
    af = float(np.mean(exponents))
    spread = float(np.max(np.abs(exponents - af)))
    if spread > AF_SPREAD:
        raise noise.NoiseError(f"AF spreads by {spread:.3g} about {af:.4g}, more than {AF_SPREAD:g}")
    gm_id = np.array([r["gm_id"] for r in rows])
    length = np.array([r["l_um"] for r in rows])
    fit = {"af": af, "af_spread": spread}
    for key in ("kf", "gamma"):
        try:
            coefficients, error = noise.fit_form(gm_id, length, [r[key] for r in rows])
        except noise.NoiseError as exc:
            raise noise.NoiseError(f"{key}: {exc}") from None
        fit[key] = {"terms": list(noise.TERMS), "coefficients": coefficients, "worst_error": error}
    fit["gm_id_range"] = [float(gm_id.min()), float(gm_id.max())]
    fit["l_range_um"] = [float(length.min()), float(length.max())]
    return fit


def check_device(kind: str, spectrum: dict, band: dict, op: dict, record: dict) -> dict:
    """The fitted density against a direct .noise of the check device, at 1 kHz and over the audio band."""
    check = CHECKS[kind]
    where = f"{kind} check"
    frequency = _frequencies(spectrum, where)
    spot = np.flatnonzero(np.isclose(frequency, CHECK_SPOT_HZ, rtol=1e-9))
    if spot.size != 1:
        raise noise.NoiseError(f"{where}: no frequency point at {CHECK_SPOT_HZ:g} Hz")
    simulated_spot = float(_vector(spectrum, "inoise_spectrum", where)[spot[0]]) ** 2
    simulated_band = float(_vector(band, "inoise_total", where)[0]) ** 2
    if not (simulated_spot > 0 and simulated_band > 0):
        raise noise.NoiseError(f"{where}: the simulated noise is zero, negative or not a number")
    gm_id = op["gm"] / op["id"]
    density = noise.gate_density(kind, w_um=check["w_um"], l_um=check["l_um"], gm_id=gm_id, gm=op["gm"],
                                 data=record)
    fitted_spot = density.at(CHECK_SPOT_HZ)
    fitted_band = density.integral(*CHECK_BAND_HZ)
    result = {"w_um": check["w_um"], "l_um": check["l_um"], "vds_v": check["vds_v"], "gm_id": gm_id,
              "gm_s": op["gm"], "simulated_spot_v2_hz": simulated_spot, "fitted_spot_v2_hz": fitted_spot,
              "spot_ratio": fitted_spot / simulated_spot, "simulated_band_v2": simulated_band,
              "fitted_band_v2": fitted_band, "band_ratio": fitted_band / simulated_band}
    for name in ("spot_ratio", "band_ratio"):
        if abs(result[name] - 1) > CHECK_LIMIT:
            raise noise.NoiseError(f"{where}: fitted over simulated {name.replace('_', ' ')} {result[name]:.3f}, "
                                   f"more than {CHECK_LIMIT:.0%} off")
    return result


def _bench_inputs() -> tuple[Path, Path, Path, str]:
    env = {key: os.environ.get(f"SIGNOFF_{key}") for key in ("HEADER", "NETLIST", "DIR")}
    missing = [f"SIGNOFF_{key}" for key, value in env.items() if not value]
    if missing:
        raise noise.NoiseError(f"{', '.join(missing)} not set: run it through `signoff sim {noise.CONFIG} "
                               f"{noise.BENCH}`")
    header, netlist, run_dir = (Path(env[key]) for key in ("HEADER", "NETLIST", "DIR"))
    for path in (header, netlist):
        if not path.is_file():
            raise noise.NoiseError(f"{path} is missing")
    text = header.read_text()
    if mismatch.mismatch_switch(text) not in (None, 0):
        raise noise.NoiseError(f"{header}: mismatch is on; the fit wants the nominal devices, run it without "
                               f"--samples")
    return header.resolve(), netlist.resolve(), run_dir, text


def _read(path: Path) -> dict[str, np.ndarray]:
    try:
        raw = gmid.read_raw(path)
    except gmid.TableError as exc:
        raise noise.NoiseError(str(exc)) from exc
    path.unlink()
    return raw


def _temperature(log: str, where: str) -> float:
    temps = runs.temps_of(log)
    if not temps or max(temps) - min(temps) > 1e-9:
        raise noise.NoiseError(f"{where}: analyses at TEMP {temps}, want one temperature")
    return temps[0]


def fit(header: Path, netlist: Path, run_dir: Path) -> dict:
    """Both runs, every point and the fit of each kind, as the record that noise.json holds."""
    log, folder = spice.run_files("sweep", sweep_deck(header, netlist), runs_dir=run_dir)
    spice.check_log(log, str(folder))
    points, skipped, check_vgs = points_from_sweep(_read(folder / "sweep.raw"))

    log, folder = spice.run_files("noise", noise_deck(header, netlist, points, check_vgs), runs_dir=run_dir)
    spice.check_log(log, str(folder))
    temp_c = _temperature(log, str(folder))
    kt = noise.thermal_energy(temp_c)
    op = _read(folder / "op.raw")

    rows = {kind: [] for kind in DEVICES}
    for pt in points:
        where = f"{pt.kind} W {pt.w_um:g} L {pt.l_um:g} gm/ID {pt.target:g}"
        vgs = abs(float(_vector(op, f"v({pt.node})", where)[0]))
        bias = _operating_point(op, pt.instance, pt.kind, vgs, where)
        if abs(bias["id"] / pt.current_a - 1) > CURRENT_TOLERANCE:
            raise noise.NoiseError(f"{where}: ID {bias['id']:.6g} A, fed {pt.current_a:.6g} A")
        raw = _read(folder / f"{pt.node}.raw")
        spectra = [_vector(raw, name, where) for name in
                   ("onoise_spectrum", "inoise_spectrum", _contribution(pt.instance, pt.kind, "1overf"),
                    _contribution(pt.instance, pt.kind, "id"))]
        found = point_from_spectra(_frequencies(raw, where), *spectra, gm=bias["gm"], w_um=pt.w_um,
                                   l_um=pt.l_um, kt=kt, where=where)
        rows[pt.kind].append({"w_um": pt.w_um, "l_um": pt.l_um, "gm_id": bias["gm"] / bias["id"],
                              "id_a": bias["id"], "gm_s": bias["gm"], "vgs_v": vgs, "vdsat_v": bias["vdsat"],
                              **found})

    devices = {}
    for kind in DEVICES:
        try:
            devices[kind] = fit_device(rows[kind])
        except noise.NoiseError as exc:
            raise noise.NoiseError(f"{kind}: {exc}") from None
        devices[kind].update(points=rows[kind], skipped=skipped[kind])
    record = {"format": noise.FORMAT, "kit": noise.KIT, "corner": os.environ.get("SIGNOFF_CORNER") or "tt",
              "temp_c": temp_c, "made_by": MADE_BY, "devices": devices}

    for kind in DEVICES:
        k = kind[0]
        where = f"{kind} check"
        bias = _operating_point(op, f"xc{k}", kind, CHECKS[kind]["vds_v"], where)
        spectrum, band = _read(folder / f"check_{kind}.raw"), _read(folder / f"check_{kind}_band.raw")
        devices[kind]["check"] = dict(check_device(kind, spectrum, band, bias, record), vgs_v=check_vgs[kind])
    return record


def _term_name(term: str) -> str:
    return {"1": "const"}.get(term, term.replace("^", ""))


def main() -> int:
    try:
        header, netlist, run_dir, text = _bench_inputs()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        record = fit(header, netlist, run_dir)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
    except (noise.NoiseError, spice.SpiceError) as exc:
        print(f"noise_fit: {exc}", file=sys.stderr)
        return 1
    record.update(ngspice=spice.ngspice_version(), header=[ln for ln in text.splitlines() if ln.strip()])
    write_atomic(run_dir / "noise.json", json.dumps(record, indent=1) + "\n")

    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"temp_c = {record['temp_c']:g}")
    print(f"ngspice_cpu_s = {cpu:.2f}")
    for kind, device_fit in record["devices"].items():
        print(f"{kind}_points = {len(device_fit['points'])}")
        print(f"{kind}_af = {device_fit['af']:.4f}")
        for key in ("kf", "gamma"):
            for term, c in zip(device_fit[key]["terms"], device_fit[key]["coefficients"]):
                print(f"{kind}_ln_{key}_{_term_name(term)} = {c:.6g}")
            print(f"{kind}_{key}_worst_error_pct = {100 * device_fit[key]['worst_error']:.2f}")
        print(f"{kind}_gm_id_low = {device_fit['gm_id_range'][0]:.4g}")
        print(f"{kind}_gm_id_high = {device_fit['gm_id_range'][1]:.4g}")
        kf, _, gamma = noise.coefficients(kind, gm_id=10.0, l_um=1.0, data=record)
        print(f"{kind}_kf_v2um2_gm_id10_l1 = {kf:.4g}")
        print(f"{kind}_gamma_gm_id10_l1 = {gamma:.4g}")
        check = device_fit["check"]
        print(f"{kind}_check_gm_id = {check['gm_id']:.4g}")
        print(f"{kind}_check_spot_nv_rthz = {1e9 * math.sqrt(check['simulated_spot_v2_hz']):.4g}")
        print(f"{kind}_check_spot_ratio = {check['spot_ratio']:.4f}")
        print(f"{kind}_check_band_uv_rms = {1e6 * math.sqrt(check['simulated_band_v2']):.4g}")
        print(f"{kind}_check_band_ratio = {check['band_ratio']:.4f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
