"""scamp_main: the MainAmp, complementary input pairs with a current switch, a folded-cascode summing circuit with a
floating current source and floating class-AB control, a common-source rail-to-rail output and a Miller
capacitor from OUT to each output gate, sized by gm/ID from the lookups and the bias of scamp_bias."""

from __future__ import annotations

import argparse
import json
import math
import shlex
import sys
from pathlib import Path

import numpy as np
import scipy.linalg
from scipy.optimize import brentq

from .. import gmid, runs, spice
from ..files import write_atomic
from ..kit import mim_capacitance, mim_coefficients
from .add import CLAMP_L_UM, CLAMP_W_UM, Corner, SizingError, _get, _positive, _read_json, _rounded, device

CELL = "scamp_main"
KIT = "sky130A"
MIM = "sky130_fd_pr__cap_mim_m3_1"
BIAS_SIZES = Path("design/scamp_bias.sizes.json")
LIMITS = Path("signoff/scamp.limits.toml")
CROSSINGS = Path("signoff/scamp_crossings.toml")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "REF", "VBN", "VBP", "VCP", "VBNO", "VBPO", "SD", "ISP", "ISN"]

# targets at every corner, into 1 kOhm parallel 300 pF
GBW_HZ = 1e6
DC_GAIN_DB = 90.0
GAIN_SPARE_DB = 0.5
IQ_OUT_A = 90e-6
LOAD_OHM = 1e3
LOAD_F = 300e-12
# The MainAmp loop closes at 1 + R4/R3 = 1.5 and must keep this margin at every corner in the model, so that
# 45 deg holds after extraction.
MAIN_FEEDBACK = 2 / 3
PM_MAIN_MIN_DEG = 55.0
# Output drive: 1.3 mA at 0.2 V from either rail with 30 % margin, at the crossing where the output devices are
# weakest, with the driver's gate limit taken there too. Until the layout is extracted, 10 % more width stands in
# for the source and drain wiring.
DRIVE_CORNER = "ss_hot_3v0"
PEAK_A = 1.3e-3
DRIVE_MARGIN = 1.3
WIRING_ALLOWANCE = 1.1
RAIL_GAP_V = 0.2
GATE_GAP_V = 0.1
SENSE_RATIO = 100
SENSE_OHM = 10e3
W_MIN_UM = 0.42

# operating choices
TAIL_UNITS = 12
FOLD_UNITS = 16
STACK_UNITS = 4
FINGER_UM = 10.0
# The input pairs are those of scamp_inquad's rows: 4 + 4 nfet and 8 + 8 pfet fingers of 10/2 um.
INPUT = {"nfet": (10.0, 2.0, 4), "pfet": (10.0, 2.0, 8)}
SWITCH_MIRROR = (4.0, 4.0)
TOP_L_UM, TOP_GM_ID = 4.0, 10.0
# The top mirror and its cascode share the output pfet's VSG at the quiescent point (0.88 V at ff), and each keeps
# more gm/gds the further it sits from the triode edge, so the cascode is made wide enough to split it evenly at tt.
TOP_SPLIT = 0.5
BOTTOM_CASCODE = (10.0, 2.0, 4)
# The booster's VGS sets FB, and GN sits only one VGS of the output nfet above VSS, so a short booster at a low
# current density keeps the boosted cascode MNC2 0.1 V or more above Vdsat (it reached triode at sf with L = 1 um).
BOOSTER = (10.0, 0.5, 4)
CLASS_AB = {"nfet": (8.0, 1.0, 1), "pfet": (10.0, 1.0, 2)}
OUTPUT_L_UM = 0.5
MILLER_UNITS = 8
MIM_W_UM = (5.0, 30.0)
SMALL = {"inverter": 1.0, "gate_pull": 2.0, "bias_pull": 1.0}
SMALL_L_UM = 0.5


# device points
def width(entry: dict) -> float:
    return entry["w_um"] * entry["nf"]


def fingers(width_um: float) -> tuple[float, int]:
    """A width as fingers of at most FINGER_UM, each on a 10 nm grid and rounded up."""
    nf = max(1, math.ceil(width_um / FINGER_UM - 1e-9))
    return max(W_MIN_UM, math.ceil(width_um / nf * 100 - 1e-6) / 100), nf


def current_at(c: Corner, kind: str, w_um: float, l_um: float, vgs: float, vds: float, vsb: float = 0.0) -> float:
    return c.table.at_vgs(kind, "id", L=l_um, VDS=vds, VSB=vsb, VGS=vgs) * w_um / c.table.width(kind)


def unit_current(c: Corner, kind: str, vds: float) -> float:
    """Current of a bias unit whose gate sits at the VGS of its diode at the unit current, at a drain voltage."""
    u = c.units[kind]
    vgs = c.unit_vgs(kind)
    return c.unit_table.at_vgs(kind, "id", L=u["l_um"], VDS=vds, VSB=0.0, VGS=vgs)


# output drive
def gate_limits(c: Corner, devices: dict, fold_a: float, top_a: float) -> dict:
    """How close the summing circuit pulls each output gate to its rail: GP down to the nfet sink and its cascode
    at Vdsat each plus GATE_GAP_V, GN up to the top mirror and its cascode the same way, each carrying its
    branch's whole current."""
    un = c.units["nfet"]
    sink = c.unit_table.at_vgs("nfet", "vdsat", L=un["l_um"], VDS=0.5, VGS=c.unit_vgs("nfet"))

    def vdsat(name: str, kind: str, current: float, vsb: float = 0.0) -> float:
        e = devices[name]
        return c.table.at_current(kind, "vdsat", L=e["l_um"], VDS=0.5, VSB=vsb, id_w=current / width(e))

    cascode_n = vdsat("MNC2", "nfet", fold_a, vsb=0.3)
    mirror = vdsat("MT2", "pfet", top_a)
    cascode_p = vdsat("MPC2", "pfet", top_a)
    return {"gp_min_v": sink + cascode_n + GATE_GAP_V, "gn_gap_v": mirror + cascode_p + GATE_GAP_V,
            "vdsat_sink_v": sink, "vdsat_cascode_n_v": cascode_n, "vdsat_mirror_v": mirror,
            "vdsat_cascode_p_v": cascode_p}


def drive_current(c: Corner, kind: str, w_um: float, vgs: float) -> float:
    """Current of an output device at RAIL_GAP_V across it with its gate vgs from its rail."""
    return current_at(c, kind, w_um, OUTPUT_L_UM, vgs, RAIL_GAP_V)


def check_drive(current_a: float, hold_a: float, what: str) -> None:
    if not current_a >= hold_a:
        raise SizingError(f"{what} drives {current_a * 1e3:.3f} mA at {RAIL_GAP_V:g} V from its rail, "
                          f"under the hold of {hold_a * 1e3:.3f} mA")


def output_width(c: Corner, kind: str, vgs: float, hold_a: float) -> float:
    """Least width whose drive current at the gate limit meets hold_a."""
    per_um = drive_current(c, kind, 1.0, vgs)
    if not per_um > 0:
        raise SizingError(f"output {kind} carries no current at VGS = {vgs:.3f} V in the {c.name} table")
    return hold_a / per_um


# quiescent point
def class_ab_point(c: Corner, sizes: dict, i_mid: float, stacks: tuple[float, float]) -> dict:
    """Output quiescent current and the split of the class-AB pair from the two translinear loops.

    VGS(MDN1) + VGS(MDN2) = VGS(MON) + VGS(MAN) on the nfet side and the same in VSG on the pfet side, with
    I(MAN) + I(MAP) = i_mid, the right branch's current. OUT sits at mid-rail, so MOP and MON carry one current.
    """
    dev = sizes["devices"]
    half = c.vdd / 2
    i_sn, i_sp = stacks

    def vgs(name: str, kind: str, current: float, vds: float, vsb: float = 0.0) -> float:
        e = dev[name]
        return c.table.vgs_at_current(kind, L=e["l_um"], VDS=vds, VSB=vsb, id_w=current / width(e))

    dn1 = vgs("MDN1", "nfet", i_sn, 0.9)
    dn1 = vgs("MDN1", "nfet", i_sn, dn1)
    van = dn1 + vgs("MDN2", "nfet", i_sn, 1.0, vsb=dn1)
    dp1 = vgs("MDP1", "pfet", i_sp, 1.0)
    dp1 = vgs("MDP1", "pfet", i_sp, dp1)
    vsg_ap = dp1 + vgs("MDP2", "pfet", i_sp, 1.0)

    def pair(iq: float) -> tuple[float, float, float, float]:
        gn = vgs("MON", "nfet", iq, half)
        gp_from_vdd = vgs("MOP", "pfet", iq, half)
        man = dev["MAN"]
        i_man = current_at(c, "nfet", width(man), man["l_um"], van - gn,
                                vds=max(c.vdd - gp_from_vdd - gn, 0.1), vsb=gn)
        map_ = dev["MAP"]
        i_map = current_at(c, "pfet", width(map_), map_["l_um"], vsg_ap - gp_from_vdd,
                                vds=max(c.vdd - gp_from_vdd - gn, 0.1), vsb=0.0)
        return i_man, i_map, gn, c.vdd - gp_from_vdd

    def balance(log_iq: float) -> float:
        i_man, i_map, _, _ = pair(math.exp(log_iq))
        return math.log((i_man + i_map) / i_mid)

    low, high = math.log(2e-6), math.log(2e-3)
    try:
        log_iq = brentq(balance, low, high, xtol=1e-6)
    except ValueError:
        raise SizingError(f"{c.name}: the translinear loops have no quiescent point between 2 uA and 2 mA") from None
    iq = math.exp(log_iq)
    i_man, i_map, gn, gp = pair(iq)
    return {"iq": iq, "i_man": i_man, "i_map": i_map, "gn_v": gn, "gp_v": gp, "van_v": van, "vap_v": c.vdd - vsg_ap}


# small-signal model
def node_matrices(m: dict) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """G, C and the input vector of the nodes GP, GN and OUT, for (G + sC) v = b vin.

    The n pair's share of the input current enters at GP through the top cascode and the p pair's at GN through
    the bottom one. The class-AB pair carries gm(MAP) v(GP) - (gm + gmbs)(MAN) v(GN) from GP to GN. Each Miller
    capacitor runs from OUT to its output device's gate.
    """
    pair = m["gds_pair"]
    g = np.array([
        [1 / m["r_top"] + m["gm_map"] + pair, -m["gm_man"] - pair, 0.0],
        [-m["gm_map"] - pair, 1 / m["r_bottom"] + m["gm_man"] + pair, 0.0],
        [m["gm_p"], m["gm_n"], m["g_out"]],
    ])
    c1, c2 = m["c1"], m["c2"]
    c = np.array([
        [m["c_gp"] + c1, 0.0, -c1],
        [0.0, m["c_gn"] + c2, -c2],
        [-c1, -c2, m["c_load"] + c1 + c2],
    ])
    b = np.array([-m["g_top"], -m["g_bottom"], 0.0])
    return g, c, b


def open_loop(m: dict, freqs) -> np.ndarray:
    """OUT over the differential input at each frequency."""
    g, c, b = node_matrices(m)
    return np.array([np.linalg.solve(g + 2j * math.pi * f * c, b)[2] for f in np.atleast_1d(freqs)])


def loop_figures(m: dict, feedback: float) -> dict:
    """Unity-gain frequency, the MainAmp loop's phase margin at feedback factor F, and the open-loop poles."""
    freqs = np.logspace(2, 9, 1401)
    gain = open_loop(m, freqs)
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))

    def crossing(level: float) -> int:
        below = np.nonzero(magnitude < level)[0]
        if below.size == 0 or below[0] == 0:
            raise SizingError(f"the model's gain never falls through {level:g} between 100 Hz and 1 GHz")
        return below[0]

    def at(level: float, values: np.ndarray) -> float:
        k = crossing(level)
        x = np.log(magnitude[k - 1:k + 1][::-1])
        return float(np.interp(math.log(level), x, values[k - 1:k + 1][::-1]))

    g, c, _ = node_matrices(m)
    poles = np.sort(np.abs(scipy.linalg.eigvals(-g, c))) / (2 * math.pi)
    return {"ugf_hz": math.exp(at(1.0, np.log(freqs))), "pm_main_deg": 180 + at(1 / feedback, phase),
            "pole_hz": [float(p) for p in poles[np.isfinite(poles)]]}


def predict_corner(c: Corner, sizes: dict) -> dict:
    """Currents, levels and the small-signal gains of the MainAmp at one corner, inputs at mid-rail, OUT at
    mid-rail, into 1 kOhm parallel 300 pF. The summing node's gain is taken at GP, the output pfet's gate."""
    dev = sizes["devices"]
    vcm = c.vdd / 2
    unit_n, unit_p = c.units["nfet"], c.units["pfet"]

    # levels of the folds: FB at the booster's VGS, FT at VCP plus the top cascode's VSG
    boost_a = unit_current(c, "pfet", 1.0)
    mx = dev["MX2"]
    fb = c.table.vgs_at_current("nfet", L=mx["l_um"], VDS=1.5, id_w=boost_a / width(mx))
    sink = dev["MB2"]["count"] * unit_current(c, "nfet", fb)
    tail = dev["MTP"]["count"] * unit_current(c, "pfet", 1.0)
    # At mid-rail the switch, one device against the pair's two, carries a third of the tail.
    i_p, i_n = 2 * tail / 3, tail / 3
    i_mid = sink - i_p / 2
    if i_mid <= 0:
        raise SizingError(f"{c.name}: the sinks carry {sink * 1e6:.2f} uA, less than half the p pair's "
                          f"{i_p * 1e6:.2f} uA")
    i_top = i_mid + i_n / 2
    stacks = (dev["MBN"]["count"] * unit_current(c, "pfet", c.vdd / 2),
              dev["MBP"]["count"] * unit_current(c, "nfet", c.vdd / 2))
    ab = class_ab_point(c, sizes, i_mid, stacks)

    vcp_gap = c.vgs("pfet", c.unit_a, 0.87, 4.0, vds=1.5)
    vcp_gap = c.vgs("pfet", c.unit_a, 0.87, 4.0, vds=vcp_gap)
    mpc = dev["MPC2"]
    vsg_mpc = c.table.vgs_at_current("pfet", L=mpc["l_um"], VDS=0.6, id_w=i_mid / width(mpc))
    vsd_top = vcp_gap - vsg_mpc
    if vsd_top <= 0.1:
        raise SizingError(f"{c.name}: the top mirror keeps {vsd_top:.3f} V across it, VCP sits too close to VDD "
                          f"for the top cascode")
    ft = c.vdd - vsd_top

    # small signal
    def point(name: str, kind: str, current: float, vds: float, vsb: float = 0.0) -> dict:
        e = dev[name]
        return c.point(kind, current, width(e), e["l_um"], vds=min(max(vds, 0.1), 3.6), vsb=vsb)

    mn1 = point("MN1", "nfet", i_n / 2, ft - (vcm - 0.9))
    mp1 = point("MP1", "pfet", i_p / 2, vcm + 1.1 - fb)
    mt2 = point("MT2", "pfet", i_top, vsd_top)
    mpc2 = point("MPC2", "pfet", i_mid, ft - ab["gp_v"])
    mnc2 = point("MNC2", "nfet", i_mid, ab["gn_v"] - fb, vsb=fb)
    mx2 = point("MX2", "nfet", boost_a, fb + 1.0)
    gb = fb + mnc2["vgs"]
    load = c.unit_table.at_vgs("pfet", "gds", L=unit_p["l_um"], VDS=c.vdd - gb, VGS=c.unit_vgs("pfet"))
    mb_gds = dev["MB2"]["count"] * c.unit_table.at_vgs("nfet", "gds", L=unit_n["l_um"], VDS=fb, VGS=c.unit_vgs("nfet"))
    mop = point("MOP", "pfet", ab["iq"], vcm)
    mon = point("MON", "nfet", ab["iq"], vcm)

    # The class-AB pair holds its own current, so GN follows GP by gm(MAP)/(gm + gmbs)(MAN), not one to one.
    pair_vds = max(ab["gp_v"] - ab["gn_v"], 0.1)
    man, map_ = dev["MAN"], dev["MAP"]
    man_gm = point("MAN", "nfet", ab["i_man"], pair_vds, vsb=ab["gn_v"])["gm"]
    man_gmbs = c.table.at_current("nfet", "gmbs", L=man["l_um"], VDS=pair_vds, VSB=ab["gn_v"],
                                  id_w=ab["i_man"] / width(man)) * width(man) / c.table.width("nfet")
    map_gm = point("MAP", "pfet", ab["i_map"], pair_vds)["gm"]
    follow = map_gm / (man_gm + man_gmbs)

    gm_in = mn1["gm"] + mp1["gm"]
    r_top = mpc2["gm"] / mpc2["gds"] / (mt2["gds"] + mn1["gds"])
    boost = mx2["gm"] / (mx2["gds"] + load)
    r_bottom = boost * mnc2["gm"] / mnc2["gds"] / (mb_gds + mp1["gds"])
    r_sum = 1 / (1 / r_top + follow / r_bottom)
    sum_gain = gm_in * r_sum
    gm_out = mop["gm"] + follow * mon["gm"]
    g_out = 1 / LOAD_OHM + mop["gds"] + mon["gds"]
    out_gain = gm_out / g_out
    a_m0 = sum_gain * out_gain

    coeff = mim_coefficients(c.cap, sizes["kit"])
    caps = sizes["capacitors"]
    miller = {name: caps[name]["count"] * mim_capacitance(caps[name]["w_um"], caps[name]["l_um"], coeff)
              for name in ("CM1", "CM2")}
    model = {
        "g_top": mn1["gm"], "g_bottom": mp1["gm"], "r_top": r_top, "r_bottom": r_bottom,
        "gm_map": map_gm, "gm_man": man_gm + man_gmbs, "gds_pair": 0.0,
        "gm_p": mop["gm"], "gm_n": mon["gm"], "g_out": g_out,
        "c_gp": mop["cgg"] - mop["cgd"], "c_gn": mon["cgg"] - mon["cgd"],
        "c1": miller["CM1"] + mop["cgd"], "c2": miller["CM2"] + mon["cgd"], "c_load": LOAD_F,
    }
    loop = loop_figures(model, MAIN_FEEDBACK)
    supply = tail + 2 * i_top + sum(stacks) + 2 * boost_a + ab["iq"] * (1 + 1 / SENSE_RATIO)
    db = lambda x: 20 * math.log10(x)
    return {
        "unit_ua": c.unit_a * 1e6, "tail_ua": tail * 1e6, "sink_ua": sink * 1e6, "i_mid_ua": i_mid * 1e6,
        "i_top_ua": i_top * 1e6, "stack_n_ua": stacks[0] * 1e6, "stack_p_ua": stacks[1] * 1e6,
        "iq_out_ua": ab["iq"] * 1e6, "i_man_ua": ab["i_man"] * 1e6, "i_map_ua": ab["i_map"] * 1e6,
        "supply_ua": supply * 1e6,
        "gp_v": ab["gp_v"], "gn_v": ab["gn_v"], "van_v": ab["van_v"], "vap_v": ab["vap_v"], "fb_v": fb, "ft_v": ft,
        "cascode_n_vds_v": ab["gn_v"] - fb, "cascode_p_vsd_v": ft - ab["gp_v"], "top_vsd_v": vsd_top,
        "gm_in_us": gm_in * 1e6, "r_top_mohm": r_top * 1e-6, "r_bottom_mohm": r_bottom * 1e-6, "boost": boost,
        "gn_follows_gp": follow, "r_sum_mohm": r_sum * 1e-6, "sum_gain_db": db(sum_gain), "gm_out_ms": gm_out * 1e3,
        "out_gain_db": db(out_gain), "a_m0": a_m0, "dc_gain_db": db(a_m0),
        "c_miller_pf": (miller["CM1"] + miller["CM2"]) * 1e12, "gbw_hz": loop["ugf_hz"],
        "pm_main_deg": loop["pm_main_deg"], "pm1_hz": loop["pole_hz"][0], "pm2_hz": loop["pole_hz"][1],
        "gain_met": bool(db(a_m0) >= DC_GAIN_DB + GAIN_SPARE_DB),
    }


# inputs
def load_inputs(root: Path, tables_dir: Path | None = None) -> dict:
    bias = _read_json(root / BIAS_SIZES, "scamp_bias sizes")
    units = {k: {"w_um": _positive(f"units.{k}.w_um", _get(bias, BIAS_SIZES, "units", k, "w_um")),
                 "l_um": _positive(f"units.{k}.l_um", _get(bias, BIAS_SIZES, "units", k, "l_um"))}
             for k in ("nfet", "pfet")}
    unit_a = {c: _positive(f"predicted.{c}.simulated.unit_ua",
                           _get(bias, BIAS_SIZES, "predicted", c, "simulated", "unit_ua")) * 1e-6 for c in CORNERS}
    # scamp_bias predicts the five corners only; the drive crossing shares ss's process and takes its unit current
    unit_a[DRIVE_CORNER] = unit_a["ss"]
    corners = {c["name"]: c for c in runs.corners_of(root / LIMITS, root)}
    corners.update({c["name"]: c for c in runs.corners_of(root / CROSSINGS, root)})
    missing = [c for c in (*CORNERS, DRIVE_CORNER) if c not in corners]
    if missing:
        raise SizingError(f"corner {', '.join(missing)} is in neither {LIMITS} nor {CROSSINGS}")
    return {"units": units, "unit_a": unit_a, "corners": corners, "tables_dir": tables_dir}


def corner_of(name: str, inputs: dict, kit: str = KIT) -> Corner:
    spec = inputs["corners"][name]
    cap = {"high": "high", "low": "low"}.get(spec.get("cap", ""), "nom")
    table = gmid.load(name, kit=kit, directory=inputs["tables_dir"])
    unit_table = gmid.load_units(name, kit=kit, directory=inputs["tables_dir"])
    return Corner(name, table, unit_table, float(spec["vdd"]), inputs["unit_a"][name], inputs["units"], cap)


# sizing
def size(*, gbw_hz: float = GBW_HZ, iq_out_ua: float = IQ_OUT_A * 1e6, tail_units: int = TAIL_UNITS,
         fold_units: int = FOLD_UNITS, kit: str = KIT, root: Path = Path("."),
         tables_dir: Path | None = None) -> dict:
    gbw_hz = _positive("GBW", gbw_hz)
    iq = _positive("output quiescent current (uA)", iq_out_ua) * 1e-6
    for name, value in (("tail units", tail_units), ("fold units", fold_units)):
        if isinstance(value, bool) or not (isinstance(value, int) and value >= 1):
            raise SizingError(f"{name} = {value!r} must be a whole number of 1 or more")
    if kit != KIT:
        raise SizingError(f"kit {kit!r}: the gm/ID tables are built for {KIT} only")
    if 2 * fold_units < tail_units + 2:
        raise SizingError(f"{fold_units} fold units a side leave the right branch under a unit when the p pair "
                          f"takes the tail of {tail_units} units")
    inputs = load_inputs(Path(root), tables_dir)
    tt = corner_of("tt", inputs, kit)
    hot = corner_of(DRIVE_CORNER, inputs, kit)
    un, up = inputs["units"]["nfet"], inputs["units"]["pfet"]
    vref = tt.vdd / 2

    # top mirror at TOP_GM_ID, its cascode wide enough to leave the mirror TOP_SPLIT of the output pfet's VSG at tt
    tail_tt = tail_units * unit_current(tt, "pfet", 1.0)
    i_top = fold_units * tt.unit_a - tail_tt / 3 + tail_tt / 6
    i_mid = fold_units * tt.unit_a - tail_tt / 3
    mt_w = i_top / tt.table.lookup("pfet", "id_w", L=TOP_L_UM, VDS=0.5, gm_id=TOP_GM_ID)
    mt_f, mt_nf = fingers(mt_w)
    vcp_gap = tt.vgs("pfet", tt.unit_a, 0.87, 4.0, vds=1.5)
    vcp_gap = tt.vgs("pfet", tt.unit_a, 0.87, 4.0, vds=vcp_gap)
    # output devices at the drive crossing, each gate as far from its rail as the summing circuit lets it go. The
    # top cascode's width follows the output pfet's VSG and the gate limit follows the cascode, so the two are
    # sized in turn from a first guess of the output pfet, which settles in a few passes.
    bc_w, bc_l, bc_nf = BOTTOM_CASCODE
    hold = PEAK_A * DRIVE_MARGIN
    tail_hot = tail_units * unit_current(hot, "pfet", 1.0)
    w_op = 100.0
    for _ in range(4):
        vsg_out = tt.table.vgs_at_current("pfet", L=OUTPUT_L_UM, VDS=vref, id_w=iq / w_op)
        vsg_mpc = vcp_gap - TOP_SPLIT * vsg_out
        mpc_w = i_mid / tt.table.at_vgs("pfet", "id_w", L=TOP_L_UM, VDS=0.6, VSB=0.0, VGS=vsg_mpc)
        mpc_f, mpc_nf = fingers(mpc_w)
        mirror = {"MNC2": device("nfet", bc_w, bc_l, bc_nf, 1, "GN", "GB2", "FB2", "VSS"),
                  "MT2": device("pfet", mt_f, TOP_L_UM, mt_nf, 1, "FT2", "L1", "VDD", "VDD"),
                  "MPC2": device("pfet", mpc_f, TOP_L_UM, mpc_nf, 1, "GP", "VCP", "FT2", "FT2")}
        limits = gate_limits(hot, mirror, fold_units * hot.unit_a, fold_units * hot.unit_a + tail_hot / 2)
        vsg_max = hot.vdd - limits["gp_min_v"]
        vgs_max = hot.vdd - limits["gn_gap_v"]
        w_op = output_width(hot, "pfet", vsg_max, hold) * WIRING_ALLOWANCE
    w_on = output_width(hot, "nfet", vgs_max, hold) * WIRING_ALLOWANCE
    # the sense replica is one finger of a hundredth of the width, so the nfet also keeps it at the kit's least
    w_on = max(w_on, SENSE_RATIO * W_MIN_UM)
    op_f, op_nf = fingers(w_op)
    on_f, on_nf = fingers(w_on)
    drive = {
        "corner": DRIVE_CORNER, "vdd": hot.vdd, "peak_ma": PEAK_A * 1e3, "margin": DRIVE_MARGIN,
        "wiring_allowance": WIRING_ALLOWANCE, "hold_ma": hold * 1e3,
        **limits, "vsg_max_v": vsg_max, "vgs_max_v": vgs_max,
        "src_ma": drive_current(hot, "pfet", op_f * op_nf, vsg_max) * 1e3,
        "snk_ma": drive_current(hot, "nfet", on_f * on_nf, vgs_max) * 1e3,
    }
    check_drive(drive["src_ma"] * 1e-3 / WIRING_ALLOWANCE, hold, "output pfet")
    check_drive(drive["snk_ma"] * 1e-3 / WIRING_ALLOWANCE, hold, "output nfet")

    n_w, n_l, n_nf = INPUT["nfet"]
    p_w, p_l, p_nf = INPUT["pfet"]
    bx_w, bx_l, bx_nf = BOOSTER
    an_w, an_l, an_nf = CLASS_AB["nfet"]
    ap_w, ap_l, ap_nf = CLASS_AB["pfet"]
    sw_w, sw_l = SWITCH_MIRROR
    devices = {
        "MTP": device("pfet", up["w_um"], up["l_um"], 1, tail_units, "SP", "VBP", "VDD", "VDD"),
        "MP1": device("pfet", p_w, p_l, p_nf, 1, "FB2", "INP", "SP", "VDD"),
        "MP2": device("pfet", p_w, p_l, p_nf, 1, "FB1", "INN", "SP", "VDD"),
        "MSW": device("pfet", p_w, p_l, p_nf, 1, "SWD", "REF", "SP", "VDD"),
        "MMD": device("nfet", sw_w, sw_l, 1, 1, "SWD", "SWD", "VSS", "VSS"),
        "MMO": device("nfet", sw_w, sw_l, 1, 1, "SN", "SWD", "VSS", "VSS"),
        "MN1": device("nfet", n_w, n_l, n_nf, 1, "FT2", "INP", "SN", "VSS"),
        "MN2": device("nfet", n_w, n_l, n_nf, 1, "FT1", "INN", "SN", "VSS"),
        "MB1": device("nfet", un["w_um"], un["l_um"], 1, fold_units, "FB1", "VBN", "VSS", "VSS"),
        "MB2": device("nfet", un["w_um"], un["l_um"], 1, fold_units, "FB2", "VBN", "VSS", "VSS"),
        "MNC1": device("nfet", bc_w, bc_l, bc_nf, 1, "L2", "GB1", "FB1", "VSS"),
        "MNC2": device("nfet", bc_w, bc_l, bc_nf, 1, "GN", "GB2", "FB2", "VSS"),
        "MX1": device("nfet", bx_w, bx_l, bx_nf, 1, "GB1", "FB1", "VSS", "VSS"),
        "MX2": device("nfet", bx_w, bx_l, bx_nf, 1, "GB2", "FB2", "VSS", "VSS"),
        "MXL1": device("pfet", up["w_um"], up["l_um"], 1, 1, "GB1", "VBP", "VDD", "VDD"),
        "MXL2": device("pfet", up["w_um"], up["l_um"], 1, 1, "GB2", "VBP", "VDD", "VDD"),
        "MT1": device("pfet", mt_f, TOP_L_UM, mt_nf, 1, "FT1", "L1", "VDD", "VDD"),
        "MT2": device("pfet", mt_f, TOP_L_UM, mt_nf, 1, "FT2", "L1", "VDD", "VDD"),
        "MPC1": device("pfet", mpc_f, TOP_L_UM, mpc_nf, 1, "L1", "VCP", "FT1", "FT1"),
        "MPC2": device("pfet", mpc_f, TOP_L_UM, mpc_nf, 1, "GP", "VCP", "FT2", "FT2"),
        "MFP": device("pfet", ap_w, ap_l, ap_nf, 1, "L2", "VAP", "L1", "L1"),
        "MFN": device("nfet", an_w, an_l, an_nf, 1, "L1", "VAN", "L2", "VSS"),
        "MAP": device("pfet", ap_w, ap_l, ap_nf, 1, "GN", "VAP", "GP", "GP"),
        "MAN": device("nfet", an_w, an_l, an_nf, 1, "GP", "VAN", "GN", "VSS"),
        "MBN": device("pfet", up["w_um"], up["l_um"], 1, STACK_UNITS, "VAN", "VBPO", "VDD", "VDD"),
        "MBP": device("nfet", un["w_um"], un["l_um"], 1, STACK_UNITS, "VAP", "VBNO", "VSS", "VSS"),
        "MOP": device("pfet", op_f, OUTPUT_L_UM, op_nf, 1, "OUT", "GP", "VDD", "VDD"),
        "MON": device("nfet", on_f, OUTPUT_L_UM, on_nf, 1, "OUT", "GN", "VSS", "VSS"),
        "MSP": device("pfet", round(op_f * op_nf / SENSE_RATIO, 2), OUTPUT_L_UM, 1, 1, "ISP", "GP", "VDD", "VDD"),
        "MSN": device("nfet", round(on_f * on_nf / SENSE_RATIO, 2), OUTPUT_L_UM, 1, 1, "ISN", "GN", "VSS", "VSS"),
        "MIP": device("pfet", SMALL["inverter"], SMALL_L_UM, 1, 1, "SDB", "SD", "VDD", "VDD"),
        "MIN": device("nfet", SMALL["inverter"], SMALL_L_UM, 1, 1, "SDB", "SD", "VSS", "VSS"),
        "MSGP": device("pfet", SMALL["gate_pull"], SMALL_L_UM, 1, 1, "GP", "SDB", "VDD", "VDD"),
        "MSGN": device("nfet", SMALL["gate_pull"], SMALL_L_UM, 1, 1, "GN", "SD", "VSS", "VSS"),
        "MSAP": device("pfet", SMALL["bias_pull"], SMALL_L_UM, 1, 1, "VAP", "SDB", "VDD", "VDD"),
        "MSAN": device("nfet", SMALL["bias_pull"], SMALL_L_UM, 1, 1, "VAN", "SD", "VSS", "VSS"),
    }

    # In scamp the inputs sit between res_xhigh_po resistors and gates only, and an op of the whole driver at
    # ss_hot_3v0 landed on a root of the kit's resistor model with M at -311 V. An off device of the least size
    # on each input to each rail gives the node a junction to both rails (as the AddAmp's fold nodes have).
    for name, kind, node in (("MQP1", "pfet", "INP"), ("MQN1", "nfet", "INP"),
                             ("MQP2", "pfet", "INN"), ("MQN2", "nfet", "INN")):
        rail = "VDD" if kind == "pfet" else "VSS"
        devices[name] = device(kind, CLAMP_W_UM, CLAMP_L_UM, 1, 1, node, rail, rail, rail)

    # Class-AB bias stacks: MDN2 and MDP2 at the current density of MAN and MAP at an even split of the right
    # branch, MDN1 and MDP1 a fraction of the output devices; the fraction is then set so that the translinear
    # loops give the target quiescent current at tt.
    stacks = (STACK_UNITS * unit_current(tt, "pfet", tt.vdd / 2),
              STACK_UNITS * unit_current(tt, "nfet", tt.vdd / 2))
    half_mid = i_mid / 2
    devices["MDN2"] = device("nfet", round(an_w * an_nf * stacks[0] / half_mid, 2), an_l, 1, 1,
                             "VAN", "VAN", "DN", "VSS")
    mdp2_f, mdp2_nf = fingers(ap_w * ap_nf * stacks[1] / half_mid)
    devices["MDP2"] = device("pfet", mdp2_f, ap_l, mdp2_nf, 1, "VAP", "VAP", "DP", "DP")
    ratio_n, ratio_p = iq / stacks[0], iq / stacks[1]
    sizes = {"cell": CELL, "kit": kit, "ports": PORTS, "devices": devices, "capacitors": {}}
    for _ in range(12):
        devices["MDN1"] = device("nfet", round(on_f * on_nf / ratio_n, 2), OUTPUT_L_UM, 1, 1, "DN", "DN", "VSS", "VSS")
        mdp1_f, mdp1_nf = fingers(op_f * op_nf / ratio_p)
        devices["MDP1"] = device("pfet", mdp1_f, OUTPUT_L_UM, mdp1_nf, 1, "DP", "DP", "VDD", "VDD")
        point = class_ab_point(tt, sizes, i_mid, stacks)
        if abs(point["iq"] / iq - 1) < 0.01 and abs(point["i_man"] / point["i_map"] - 1) < 0.2:
            break
        ratio_n *= iq / point["iq"] * math.sqrt(point["i_map"] / point["i_man"])
        ratio_p *= iq / point["iq"] * math.sqrt(point["i_man"] / point["i_map"])
    else:
        raise SizingError(f"the class-AB loops give {point['iq'] * 1e6:.1f} uA at tt after 12 steps, "
                          f"target {iq * 1e6:g} uA")

    # Miller capacitors: one from OUT to each output gate, of MILLER_UNITS square units each, as large as puts the
    # model's unity-gain frequency on GBW_M at tt
    coeff = mim_coefficients("nom", kit)

    def capacitors(w_um: float) -> dict:
        w_um = round(w_um, 2)
        return {"CM1": {"device": MIM, "w_um": w_um, "l_um": w_um, "count": MILLER_UNITS, "top": "GP",
                        "bottom": "OUT"},
                "CM2": {"device": MIM, "w_um": w_um, "l_um": w_um, "count": MILLER_UNITS, "top": "GN",
                        "bottom": "OUT"}}

    def excess(w_um: float) -> float:
        return math.log(predict_corner(tt, {**sizes, "capacitors": capacitors(w_um)})["gbw_hz"] / gbw_hz)

    try:
        mim_w = brentq(excess, MIM_W_UM[0], MIM_W_UM[1], xtol=0.005)
    except ValueError:
        raise SizingError(f"no Miller unit from {MIM_W_UM[0]:g} to {MIM_W_UM[1]:g} um puts GBW_M at "
                          f"{gbw_hz / 1e3:g} kHz at tt") from None
    sizes["capacitors"] = capacitors(mim_w)

    predicted = {name: predict_corner(corner_of(name, inputs, kit), sizes) for name in CORNERS}
    for name, p in predicted.items():
        if p["pm_main_deg"] < PM_MAIN_MIN_DEG:
            raise SizingError(f"{name}: the model's MainAmp loop keeps {p['pm_main_deg']:.1f} deg of phase margin "
                              f"at GBW_M = {gbw_hz / 1e3:g} kHz, under {PM_MAIN_MIN_DEG:g} deg")
    choices = {
        "gbw_hz": gbw_hz, "iq_out_ua": iq * 1e6, "tail_units": tail_units, "fold_units": fold_units,
        "stack_units": STACK_UNITS, "load_ohm": LOAD_OHM, "load_f": LOAD_F, "dc_gain_db": DC_GAIN_DB,
        "gain_spare_db": GAIN_SPARE_DB, "top_gm_id": TOP_GM_ID, "main_feedback": MAIN_FEEDBACK,
        "pm_main_min_deg": PM_MAIN_MIN_DEG,
        "c_miller_unit_f": mim_capacitance(sizes["capacitors"]["CM1"]["w_um"], sizes["capacitors"]["CM1"]["l_um"],
                                           coeff), "sense_ratio": SENSE_RATIO,
        "sense_ohm": SENSE_OHM, "drive": drive,
    }
    return {**sizes, "choices": choices, "predicted": predicted}


def format_table(sizes: dict) -> str:
    lines = [f"{'corner':<7} {'Iq uA':>7} {'MAN uA':>7} {'MAP uA':>7} {'supply':>7} {'gm_in uS':>8} "
             f"{'sum dB':>7} {'out dB':>7} {'A_M0 dB':>8} {'GBW kHz':>8}"]
    for name, p in sizes["predicted"].items():
        lines.append(f"{name:<7} {p['iq_out_ua']:>7.1f} {p['i_man_ua']:>7.2f} {p['i_map_ua']:>7.2f} "
                     f"{p['supply_ua']:>7.1f} {p['gm_in_us']:>8.2f} {p['sum_gain_db']:>7.2f} "
                     f"{p['out_gain_db']:>7.2f} {p['dc_gain_db']:>8.2f} {p['gbw_hz'] / 1e3:>8.1f}")
    d = sizes["choices"]["drive"]
    lines.append(f"drive at {d['corner']}: pfet {d['src_ma']:.3f} mA (VSG {d['vsg_max_v']:.3f} V), nfet "
                 f"{d['snk_ma']:.3f} mA (VGS {d['vgs_max_v']:.3f} V) at {RAIL_GAP_V:g} V, hold {d['hold_ma']:.3f} mA "
                 f"and {WIRING_ALLOWANCE:g} times for the wiring")
    return "\n".join(lines) + "\n"


# command line
def add_arguments(p: argparse.ArgumentParser) -> None:
    p.add_argument("--gbw-hz", type=float, default=GBW_HZ, help="unity-gain frequency at tt (default 1e6)")
    p.add_argument("--iq-ua", type=float, default=IQ_OUT_A * 1e6, help="output quiescent current at tt (default 90)")
    p.add_argument("--tail-units", type=int, default=TAIL_UNITS, help="bias units of the input tail (default 12)")
    p.add_argument("--fold-units", type=int, default=FOLD_UNITS, help="bias units of each fold sink (default 16)")
    p.add_argument("--kit", default=KIT, help=f"kit under $PDK_ROOT (default {KIT})")
    p.add_argument("--out", type=Path, default=Path("design/scamp_main.sizes.json"))


def run(args: argparse.Namespace, argv: list[str]) -> int:
    try:
        if args.out.is_dir():
            raise SizingError(f"--out {args.out} is a folder, not a file")
        sizes = size(gbw_hz=args.gbw_hz, iq_out_ua=args.iq_ua, tail_units=args.tail_units,
                     fold_units=args.fold_units, kit=args.kit)
    except (SizingError, gmid.TableError, spice.SpiceError, spice.KitError, runs.RunError) as exc:
        print(f"lizampsizer size main: {exc}", file=sys.stderr)
        return 1
    command = "lizampsizer " + shlex.join(argv)
    sizes = {"generated": f"Written by `lizampsizer size main` (lizampsizer/size/main.py), command `{command}`."
                          " Do not edit: change the inputs and run it again.", **_rounded(sizes)}
    write_atomic(args.out, json.dumps(sizes, indent=1) + "\n")
    sys.stdout.write(format_table(sizes))
    print(f"wrote {args.out}")
    return 0
