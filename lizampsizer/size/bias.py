"""scamp_bias: a VGS/R reference with start-up, and the bias outputs of every branch of the amplifier."""

from __future__ import annotations

import argparse
import json
import math
import shlex
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from .. import gmid, runs, spice
from .. import kit as kit_facts
from ..report import rnet as rnet_report
from ..files import write_atomic

CELL = "scamp_bias"
KIT = "sky130A"
# quiescent current of each branch at tt (uA): the AddAmp, the MainAmp's input and summing stages, its output stage
PLAN_BRANCHES_UA = {"add": 45.0, "main": 80.0, "out": 90.0}
# branches whose cascode gate voltages the cell makes on its own diodes
CASCODED = ("main",)
# Current outputs, in unit currents, into diodes that the branch's cell draws beside its degeneration resistors,
# so that its cascode and sink gates track them.
CURRENT_OUTPUTS = {"add": {"VCN": 2, "VCP": 1, "VBF": 1}}
IQ_HOLD_UA = 360.0
MIRROR_TOL = 0.05
MIRROR_SWING_V = 0.3
MIRROR_VDS_V = 0.5
UNIT_DIVIDER = 4
FINGER_UM = 10.0
W_MIN_UM = 0.42
RNET_SIZES = Path("design/scamp_rnet.sizes.json")
CONFIG = Path("signoff/scamp.toml")
LIMITS = Path("signoff/scamp.limits.toml")

# operating choices, by gm/ID (1/V) and L (um)
MN1_L = 2.0
RESISTOR_UNIT_CHOICES = (2, 3, 4, 5)
MN1_MAX_FINGERS = 40
MN1_VDS = 2.0
MN2_L, MN2_GM_ID = 2.0, 12.0
MP_L, MP_GM_ID = 4.0, 8.0
UNIT_L, UNIT_GM_ID = 2.0, 10.0
CASCODE_L = 4.0
CASCODE_MARGIN_V = 0.15
# the cascode-bias nfet runs at twice the unit current, so that its width stays above the kit's least
CASCODE_N_CURRENT = 2
CGM_L, CGM_K = 2.0, 4
# Start-up: MSP copies I_ref into SU against the weak pull-down stack MSN, and the pfet MS1 kicks NA while SU is
# low. The stack is longer than the lookups reach, so its current is held as an allowance.
START_UP_ALLOWANCE_UA = 1.0
MSN_STACK, MSN_W_UM, MSN_L_UM = 4, 0.42, 16.0
# The loop through NA rings at about 6 MHz and oscillates at ss without a capacitor on NA; 20 x 20 um of MIM
# (about 0.8 pF) settles both ramps of bias_start at every corner and crossing.
COMPENSATION = {"device": "sky130_fd_pr__cap_mim_m3_1", "w_um": 20.0, "l_um": 20.0, "a": "NA", "b": "VSS"}


class SizingError(ValueError):
    """Bad input or a check that failed; the message names the value."""


# reference operating point from the lookups
def _root(f, low: float = 0.05e-6, high: float = 60e-6) -> float:
    """The one sign change of f on a log grid of currents, refined by brentq."""
    currents = np.geomspace(low, high, 80)
    values = []
    for current in currents:
        try:
            values.append(f(current))
        except gmid.TableError:
            values.append(np.nan)
    values = np.array(values)
    for k in range(len(currents) - 1):
        if np.isfinite(values[k]) and np.isfinite(values[k + 1]) and values[k] * values[k + 1] < 0:
            return float(brentq(f, currents[k], currents[k + 1], xtol=1e-14))
    raise SizingError("the reference has no operating point between 0.05 and 60 uA in the lookups")


def vgs_r_current(table: gmid.Table, w_um: float, r_ohm: float) -> float:
    """I = VGS(MN1, I)/R."""
    return _root(lambda i: table.vgs_at_current("nfet", L=MN1_L, VDS=MN1_VDS, VSB=0.0, id_w=i / w_um) - i * r_ohm)


def constant_gm_current(table: gmid.Table, w_um: float, r_ohm: float) -> float:
    """The beta multiplier, VGS1(I) = VGS2(I) + I R with M2 K times M1."""
    def f(i):
        v1 = table.vgs_at_current("nfet", L=CGM_L, VDS=1.0, VSB=0.0, id_w=i / w_um)
        v2 = table.vgs_at_current("nfet", L=CGM_L, VDS=1.5, VSB=min(i * r_ohm, 2.0), id_w=i / (CGM_K * w_um))
        return v1 - v2 - i * r_ohm
    return _root(f)


def tc_factor(temp_c: float, tc: dict) -> float:
    """The kit's tc1 and tc2 of the res_xhigh_po body, which ngspice 45 does not apply."""
    return kit_facts.tc_factor(tc["body_tc1"], tc["body_tc2"], tc["body_tnom"], temp_c)


def worst(values: dict[str, float]) -> tuple[str, float]:
    """The key of the greatest value; the first such key where two are equal."""
    if not values:
        raise SizingError("no corner to take the worst of")
    key = max(values, key=lambda k: (values[k], -list(values).index(k)))
    return key, values[key]


def fingers(width_um: float) -> tuple[float, int]:
    """A width as fingers of at most FINGER_UM, on a 10 nm grid."""
    nf = max(1, math.ceil(width_um / FINGER_UM - 1e-9))
    finger = max(W_MIN_UM, math.ceil(width_um / nf * 100 - 1e-6) / 100)
    return finger, nf


def device(kind: str, w_um: float, l_um: float, nf: int = 1) -> dict:
    return {"device": gmid.DEVICES[kind], "w_um": round(w_um, 2), "l_um": l_um, "nf": nf}


def mirror_error(table: gmid.Table, kind: str, l_um: float, vgs: float) -> float:
    """Relative change of the drain current over MIRROR_SWING_V of drain movement from MIRROR_VDS_V."""
    low = table.at_vgs(kind, "id", L=l_um, VDS=MIRROR_VDS_V, VSB=0.0, VGS=vgs)
    high = table.at_vgs(kind, "id", L=l_um, VDS=MIRROR_VDS_V + MIRROR_SWING_V, VSB=0.0, VGS=vgs)
    return high / low - 1


def mirror_factors(table: gmid.Table, i_ref: float, mirror: dict) -> tuple[float, float]:
    """Ratio errors from drain voltages (k_p, k_n): the pfet mirror leg against its diode, the nfet replica at
    mid-rail against the nfet diode; both at the currents that i_ref sets."""
    unit = i_ref / UNIT_DIVIDER
    vdd = float(table.meta["vdd"])
    vsg = table.vgs_at_current("pfet", L=MP_L, VDS=1.0, id_w=unit / mirror["pfet_finger"])
    vsg = table.vgs_at_current("pfet", L=MP_L, VDS=vsg, id_w=unit / mirror["pfet_finger"])
    vbn = table.vgs_at_current("nfet", L=UNIT_L, VDS=1.0, id_w=unit / mirror["nfet_unit"])
    vbn = table.vgs_at_current("nfet", L=UNIT_L, VDS=vbn, id_w=unit / mirror["nfet_unit"])
    k_p = (table.at_vgs("pfet", "id", L=MP_L, VDS=vdd - vbn, VGS=vsg)
           / table.at_vgs("pfet", "id", L=MP_L, VDS=vsg, VGS=vsg))
    k_n = (table.at_vgs("nfet", "id", L=UNIT_L, VDS=vdd / 2, VGS=vbn)
           / table.at_vgs("nfet", "id", L=UNIT_L, VDS=vbn, VGS=vbn))
    return k_p, k_n


def leg_units(branch: str) -> int:
    """Unit currents of a branch's legs in the cell: the VBN and VBP diodes, the cascode diodes where the cell
    makes them (the VCN diode at CASCODE_N_CURRENT units), and each current output."""
    units = 2
    if branch in CASCODED:
        units += CASCODE_N_CURRENT + 1
    return units + sum(CURRENT_OUTPUTS.get(branch, {}).values())


def totals(i_ref: float, ratios: dict[str, int], k_p: float = 1.0, k_n: float = 1.0) -> dict[str, float]:
    """Branch and total currents (uA) that follow from a reference current (A).

    Each unit leg of the bias carries i_ref / UNIT_DIVIDER times k_p, and a branch of the amplifier takes its count
    of units of that, times k_n for a mirror device held at mid-rail. The supply current of the bias counts every
    current output, because each is drawn from the supply, through the bias or through the cell it feeds.
    """
    unit = i_ref / UNIT_DIVIDER * k_p
    legs = sum(leg_units(b) for b in ratios)
    out = {"i_ref_ua": i_ref * 1e6, "unit_ua": unit * 1e6,
           "bias_ua": (2 * i_ref + legs * unit) * 1e6 + START_UP_ALLOWANCE_UA}
    out.update({f"{b}_ua": n * unit * k_n * 1e6 for b, n in ratios.items()})
    out.update({f"{b}_{o.lower()}_ua": n * unit * 1e6 for b in ratios for o, n in CURRENT_OUTPUTS.get(b, {}).items()})
    out["total_ua"] = out["bias_ua"] + sum(out[f"{b}_ua"] for b in ratios)
    return out


# corners
def corner_conditions(names: list[str], jobs: int, root: Path) -> dict[str, dict]:
    """Temperature and one unit resistor of scamp_rnet at each corner, the resistor from rnet_dc in signoff sim."""
    corners = {c["name"]: c for c in runs.corners_of(LIMITS, root)}
    missing = [n for n in names if n not in corners]
    if missing:
        raise SizingError(f"corner {', '.join(missing)} is not in {LIMITS}")
    ports = json.loads((root / RNET_SIZES).read_text())["ports"]

    def one(name: str) -> dict:
        figures = rnet_report.run_sim(CONFIG, corners[name], "schematic", Path("build/bias/rnet") / name, ports,
                                      root=root)
        return {"temp_c": float(corners[name]["temp"]), "r_unit_ohm": figures["r4_ohm"]}

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {n: pool.submit(one, n) for n in names}
        return {n: f.result() for n, f in futures.items()}


def predict(tables: dict[str, gmid.Table], conditions: dict[str, dict], tc: dict, current_of, w_um: float,
            units: int, ratios: dict[str, int], mirror: dict) -> dict[str, dict]:
    """Per corner, the currents as ngspice simulates them and with the kit's tc applied by hand."""
    out = {}
    for name, table in tables.items():
        r_sim = units * conditions[name]["r_unit_ohm"]
        r_tc = r_sim * tc_factor(conditions[name]["temp_c"], tc)
        out[name] = {}
        for how, r in (("simulated", r_sim), ("hand_tc", r_tc)):
            i_ref = current_of(table, w_um, r)
            out[name][how] = totals(i_ref, ratios, *mirror_factors(table, i_ref, mirror))
    return out


def worst_total(prediction: dict[str, dict]) -> tuple[str, str, float]:
    values = {f"{c} {how}": p[how]["total_ua"] for c, p in prediction.items() for how in ("simulated", "hand_tc")}
    key, value = worst(values)
    corner, how = key.split(" ")
    return corner, how, value


def check_hold(prediction: dict[str, dict], hold_ua: float = IQ_HOLD_UA) -> tuple[str, str, float]:
    corner, how, value = worst_total(prediction)
    if value > hold_ua:
        raise SizingError(f"total quiescent current {value:.1f} uA at {corner} ({how.replace('_', ' ')}) "
                          f"exceeds the hold of {hold_ua:g} uA")
    return corner, how, value


# sizing
def size(iref_ua: float, branches: dict[str, float], *, kit: str = KIT, jobs: int = 2,
         root: Path | None = None, hold_ua: float = IQ_HOLD_UA) -> dict:
    root = Path(root) if root else spice.build_dir().parent
    if not (math.isfinite(iref_ua) and iref_ua > 0):
        raise SizingError(f"reference current {iref_ua!r} uA must be greater than zero")
    for name, current in branches.items():
        if name not in PLAN_BRANCHES_UA:
            raise SizingError(f"branch {name!r} is not a branch of the plan ({', '.join(PLAN_BRANCHES_UA)})")
        if not (math.isfinite(current) and current > 0):
            raise SizingError(f"branch {name} current {current!r} uA must be greater than zero")
    try:
        spice.kit_lib(kit)
    except spice.KitError as exc:
        raise SizingError(f"kit {kit!r}: {exc}") from None
    if kit != KIT:
        raise SizingError(f"kit {kit!r}: the gm/ID tables are built for {KIT} only")

    names = list(gmid.CORNERS)
    tables = {n: gmid.load(n, kit=kit) for n in names}
    tt = tables["tt"]
    rnet = json.loads((root / RNET_SIZES).read_text())
    conditions = corner_conditions(names, jobs, root)
    r_unit = conditions["tt"]["r_unit_ohm"]
    tc = kit_facts.kit_tc(kit)
    i_ref = iref_ua * 1e-6
    unit = i_ref / UNIT_DIVIDER
    ratios = {b: max(1, round(current * 1e-6 / unit)) for b, current in branches.items()}

    # mirror and unit devices by gm/ID at the target unit current
    mp_finger, _ = fingers(unit / tt.lookup("pfet", "id_w", L=MP_L, VDS=1.0, gm_id=MP_GM_ID))
    n_unit, _ = fingers(unit / tt.lookup("nfet", "id_w", L=UNIT_L, VDS=1.0, gm_id=UNIT_GM_ID))
    p_unit, _ = fingers(unit / tt.lookup("pfet", "id_w", L=UNIT_L, VDS=1.0, gm_id=UNIT_GM_ID))
    mirror = {"pfet_finger": mp_finger, "nfet_unit": n_unit}

    # VGS/R: the count of resistor units chosen by the worst total over corners, simulated and with the hand tc;
    # MN1's width then puts I_ref on its target, which sets its gm/ID
    candidates = {}
    for units in RESISTOR_UNIT_CHOICES:
        vgs = i_ref * units * r_unit
        try:
            finger, nf = fingers(i_ref / tt.at_vgs("nfet", "id_w", L=MN1_L, VDS=MN1_VDS, VSB=0.0, VGS=vgs))
            prediction = predict(tables, conditions, tc, vgs_r_current, finger * nf, units, ratios, mirror)
        except (gmid.TableError, SizingError):
            continue
        if nf > MN1_MAX_FINGERS:
            continue
        gm_id = tt.at_vgs("nfet", "gm_id", L=MN1_L, VDS=MN1_VDS, VSB=0.0, VGS=vgs)
        candidates[units] = {"finger": finger, "nf": nf, "units": units, "gm_id": gm_id, "prediction": prediction,
                             "worst": worst_total(prediction)}
    if not candidates:
        raise SizingError(f"no count of resistor units in {RESISTOR_UNIT_CHOICES} gives a VGS/R reference of "
                          f"{iref_ua:g} uA within {MN1_MAX_FINGERS} fingers of MN1")
    chosen_units = min(candidates, key=lambda n: (candidates[n]["worst"][2], n))
    vgs_r = candidates[chosen_units]

    # constant gm, for the record: a beta multiplier on one unit resistor, its width set for the same I_ref at tt
    cgm_units = 1
    widths = [w for w in np.geomspace(0.5, 200, 120)]
    currents = {}
    for w in widths:
        try:
            currents[w] = constant_gm_current(tt, w, cgm_units * r_unit)
        except SizingError:
            continue
    if not currents:
        raise SizingError("the constant-gm candidate has no operating point in the lookups")
    cgm_finger, cgm_nf = fingers(min(currents, key=lambda w: abs(currents[w] - i_ref)))
    cgm_prediction = predict(tables, conditions, tc, constant_gm_current, cgm_finger * cgm_nf, cgm_units, ratios,
                             mirror)
    cgm_worst = worst_total(cgm_prediction)

    if cgm_worst[2] < vgs_r["worst"][2]:
        raise SizingError(f"constant gm ({cgm_worst[2]:.1f} uA at {cgm_worst[0]}) beats VGS/R "
                          f"({vgs_r['worst'][2]:.1f} uA): the schematic holds only VGS/R")
    check_hold(vgs_r["prediction"], hold_ua)

    # the reference's operating point at tt
    w1 = vgs_r["finger"] * vgs_r["nf"]
    i_tt = vgs_r["prediction"]["tt"]["simulated"]["i_ref_ua"] * 1e-6
    vgs1 = tt.vgs_at_current("nfet", L=MN1_L, VDS=MN1_VDS, id_w=i_tt / w1)
    unit_tt = i_tt / UNIT_DIVIDER

    # devices by gm/ID at the tt operating point
    vsg_mp = tt.vgs_at_current("pfet", L=MP_L, VDS=1.0, id_w=unit_tt / mp_finger)
    mn2_finger, mn2_nf = fingers(i_tt / tt.lookup("nfet", "id_w", L=MN2_L, VDS=1.0, VSB=vgs1, gm_id=MN2_GM_ID))

    # cascode biases: the unit source device at Vdsat plus a margin, its cascode above it
    cascode = {}
    for kind, w_unit in (("nfet", n_unit), ("pfet", p_unit)):
        vgs_unit = tt.vgs_at_current(kind, L=UNIT_L, VDS=1.0, id_w=unit_tt / w_unit)
        vds_source = tt.at_vgs(kind, "vdsat", L=UNIT_L, VDS=1.0, VGS=vgs_unit) + CASCODE_MARGIN_V
        v_gate = vds_source + tt.vgs_at_current(kind, L=UNIT_L, VDS=1.0, VSB=vds_source, id_w=unit_tt / w_unit)
        current = unit_tt * (CASCODE_N_CURRENT if kind == "nfet" else 1)
        width = current / tt.at_vgs(kind, "id_w", L=CASCODE_L, VDS=v_gate, VSB=0.0, VGS=v_gate)
        if width < W_MIN_UM:
            raise SizingError(f"cascode bias {kind} needs W = {width:.3f} um at L = {CASCODE_L:g} um, "
                              f"under the kit's {W_MIN_UM} um")
        cascode[kind] = {"w_um": round(width, 2), "v_gate_v": v_gate, "vds_source_v": vds_source}

    # mirrors must hold their ratio over the drain movement
    mirrors = {}
    for label, kind, l_um, w_um, current in (("pfet mirror", "pfet", MP_L, mp_finger, unit_tt),
                                             ("nfet unit", "nfet", UNIT_L, n_unit, unit_tt),
                                             ("pfet unit", "pfet", UNIT_L, p_unit, unit_tt)):
        vgs = tt.vgs_at_current(kind, L=l_um, VDS=1.0, id_w=current / w_um)
        error = mirror_error(tt, kind, l_um, vgs)
        mirrors[label] = error
        if abs(error) > MIRROR_TOL:
            raise SizingError(f"{label} (L = {l_um:g} um) moves {error:.1%} over {MIRROR_SWING_V:g} V of drain, "
                              f"more than {MIRROR_TOL:.0%}")

    devices = {
        "MN1": device("nfet", vgs_r["finger"], MN1_L, vgs_r["nf"]),
        "MN2": device("nfet", mn2_finger, MN2_L, mn2_nf),
        "MP1": device("pfet", mp_finger, MP_L, UNIT_DIVIDER),
        "MP2": device("pfet", mp_finger, MP_L, UNIT_DIVIDER),
        "MS1": device("pfet", 1.0, 1.0),
        "MSP": device("pfet", mp_finger, MP_L, UNIT_DIVIDER),
        "MSN": device("nfet", MSN_W_UM, MSN_L_UM),
    }
    for b in ratios:
        devices[f"MPN_{b}"] = device("pfet", mp_finger, MP_L)
        devices[f"MNB_{b}"] = device("nfet", n_unit, UNIT_L)
        devices[f"MNP_{b}"] = device("nfet", n_unit, UNIT_L)
        devices[f"MPB_{b}"] = device("pfet", p_unit, UNIT_L)
        if b in CASCODED:
            devices[f"MPC_{b}"] = device("pfet", mp_finger, MP_L, CASCODE_N_CURRENT)
            devices[f"MNC_{b}"] = device("nfet", cascode["nfet"]["w_um"], CASCODE_L)
            devices[f"MNQ_{b}"] = device("nfet", n_unit, UNIT_L)
            devices[f"MPQ_{b}"] = device("pfet", cascode["pfet"]["w_um"], CASCODE_L)
        # current outputs: VCN and VBF from the pfet mirror, VCP from an nfet unit on VBN
        outputs = CURRENT_OUTPUTS.get(b, {})
        for name, output in (("MPC", "VCN"), ("MNQ", "VCP"), ("MPF", "VBF")):
            if output in outputs:
                kind, w_um, l_um = ("nfet", n_unit, UNIT_L) if name == "MNQ" else ("pfet", mp_finger, MP_L)
                devices[f"{name}_{b}"] = device(kind, w_um, l_um, outputs[output])

    def rounded(prediction: dict) -> dict:
        return {c: {how: {k: round(v, 3) for k, v in p[how].items()} for how in p} for c, p in prediction.items()}

    corner, how, value = vgs_r["worst"]
    return {
        "cell": CELL,
        "kit": kit,
        "reference": {
            "type": "VGS/R",
            "mn1_gm_id_tt": round(vgs_r["gm_id"], 3),
            "iref_target_ua": iref_ua,
            "iref_tt_ua": round(i_tt * 1e6, 4),
            "vgs_mn1_tt_v": round(vgs1, 4),
            "resistor": {"device": rnet["device"], "l_um": rnet["unit"]["l_um"], "units": vgs_r["units"],
                         "r_unit_tt_ohm": round(r_unit, 1)},
        },
        "startup": {"pull_down_stack": MSN_STACK, "allowance_ua": START_UP_ALLOWANCE_UA},
        "compensation": COMPENSATION,
        "unit_divider": UNIT_DIVIDER,
        "units": {
            "nfet": device("nfet", n_unit, UNIT_L),
            "pfet": device("pfet", p_unit, UNIT_L),
            "unit_current_tt_ua": round(unit_tt * 1e6, 4),
            "vsg_pfet_mirror_tt_v": round(vsg_mp, 4),
        },
        "cascode": {k: {"w_um": v["w_um"], "l_um": CASCODE_L, "v_gate_tt_v": round(v["v_gate_v"], 4),
                        "vds_source_tt_v": round(v["vds_source_v"], 4)} for k, v in cascode.items()},
        "mirror_error_over_0p3_v": {k: round(v, 5) for k, v in mirrors.items()},
        "branches": {b: {"plan_ua": branches[b], "units": n, "cascoded": b in CASCODED,
                         "current_outputs": dict(CURRENT_OUTPUTS.get(b, {})),
                         "tt_ua": round(n * unit_tt * 1e6, 3)} for b, n in ratios.items()},
        "devices": devices,
        "predicted": rounded(vgs_r["prediction"]),
        "worst_total": {"corner": corner, "how": how, "ua": round(value, 2), "hold_ua": hold_ua},
        "candidates": {
            "VGS/R": {f"units_{n}": {"nf": c["nf"], "finger_um": c["finger"], "mn1_gm_id_tt": round(c["gm_id"], 3),
                                     "worst_total_ua": round(c["worst"][2], 2),
                                     "worst_at": f"{c['worst'][0]} {c['worst'][1]}"}
                      for n, c in candidates.items()},
            "constant gm": {"units": cgm_units, "nf": cgm_nf, "finger_um": cgm_finger, "k": CGM_K,
                            "worst_total_ua": round(cgm_worst[2], 2), "worst_at": f"{cgm_worst[0]} {cgm_worst[1]}",
                            "predicted": rounded(cgm_prediction)},
        },
        "ports": ports(ratios),
    }


def ports(ratios) -> list[str]:
    out = ["VDD", "VSS"]
    for b in ratios:
        outputs = CURRENT_OUTPUTS.get(b, {})
        out += [f"VBN_{b.upper()}", f"VBP_{b.upper()}"]
        out += [f"{o}_{b.upper()}" for o in ("VCN", "VCP") if b in CASCODED or o in outputs]
    # VBF_ADD came after the cell's first netlists, so it goes last and every port before it keeps its place
    for b in ratios:
        out += [f"{o}_{b.upper()}" for o in CURRENT_OUTPUTS.get(b, {}) if o not in ("VCN", "VCP")]
    return out


def format_table(sizes: dict) -> str:
    lines = [f"{'corner':<8} {'I_ref sim':>10} {'I_ref tc':>10} " +
             " ".join(f"{b + ' sim':>10}" for b in sizes["branches"]) + f" {'total sim':>10} {'total tc':>10}"]
    for c, p in sizes["predicted"].items():
        lines.append(f"{c:<8} {p['simulated']['i_ref_ua']:>10.3f} {p['hand_tc']['i_ref_ua']:>10.3f} " +
                     " ".join(f"{p['simulated'][b + '_ua']:>10.2f}" for b in sizes["branches"]) +
                     f" {p['simulated']['total_ua']:>10.2f} {p['hand_tc']['total_ua']:>10.2f}")
    w = sizes["worst_total"]
    cgm = sizes["candidates"]["constant gm"]
    lines.append(f"worst total {w['ua']:.1f} uA at {w['corner']} ({w['how'].replace('_', ' ')}), hold {w['hold_ua']:g} uA;"
                 f" constant gm would reach {cgm['worst_total_ua']:.1f} uA at {cgm['worst_at'].replace('_', ' ')}")
    return "\n".join(lines) + "\n"


# command line
def _branch(text: str) -> tuple[str, float]:
    name, eq, value = text.partition("=")
    if not eq:
        raise argparse.ArgumentTypeError(f"{text!r}: want NAME=UA, e.g. add=45")
    try:
        return name, float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r}: {value!r} is not a number") from None


def add_arguments(p: argparse.ArgumentParser) -> None:
    p.add_argument("--iref-ua", type=float, default=5.0, help="reference current at tt, uA (default 5)")
    p.add_argument("--branch", type=_branch, action="append", default=None, metavar="NAME=UA",
                   help="quiescent current of a branch at tt (default: "
                        + ", ".join(f"{k}={v:g}" for k, v in PLAN_BRANCHES_UA.items()) + ")")
    p.add_argument("--kit", default=KIT, help=f"kit under $PDK_ROOT (default {KIT})")
    p.add_argument("--jobs", type=int, default=2, help="signoff sim runs at once (default 2)")
    p.add_argument("--out", type=Path, default=Path("design/scamp_bias.sizes.json"))


def run(args: argparse.Namespace, argv: list[str]) -> int:
    branches = dict(PLAN_BRANCHES_UA)
    if args.branch:
        branches = dict(args.branch)
    try:
        if args.out.is_dir():
            raise SizingError(f"--out {args.out} is a folder, not a file")
        sizes = size(args.iref_ua, branches, kit=args.kit, jobs=args.jobs)
    except (SizingError, gmid.TableError, spice.SpiceError, spice.KitError, rnet_report.RnetError) as exc:
        print(f"lizampsizer size bias: {exc}", file=sys.stderr)
        return 1
    command = "lizampsizer " + shlex.join(argv)
    sizes = {"generated": f"Written by `lizampsizer size bias` (lizampsizer/size/bias.py), command `{command}`."
                          " Do not edit: change the inputs and run it again.", **sizes}
    write_atomic(args.out, json.dumps(sizes, indent=1) + "\n")
    sys.stdout.write(format_table(sizes))
    print(f"wrote {args.out}")
    return 0
