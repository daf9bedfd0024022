"""scamp_add: the AddAmp, a complementary-input folded cascode with a current switch and a Miller-compensated
class-A second stage, sized by gm/ID from the lookups and the bias of scamp_bias."""

from __future__ import annotations

import argparse
import json
import math
import shlex
import sys
from pathlib import Path

from scipy.optimize import brentq

from .. import gmid, mismatch, runs, spice
from ..files import write_atomic
from ..kit import mim_capacitance, mim_coefficients

CELL = "scamp_add"
KIT = "sky130A"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
BIAS_SIZES = Path("design/scamp_bias.sizes.json")
RNET_SIZES = Path("design/scamp_rnet.sizes.json")
LIMITS = Path("signoff/scamp.limits.toml")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
PORTS = ["VDD", "VSS", "INP", "INN", "V0", "REF", "VBN", "VBP", "VCN", "VCP"]

# targets of the AddAmp at every corner
GBW_HZ = 250e3
SECOND_POLE_RATIO = 8.0
MILLER_ZERO_RATIO = 10.0
DC_GAIN_DB = 80.0
INPUT_MARGIN_V = 0.2
GM_SPREAD = 0.10
HANDOVER_CENTRE_V = 0.1
# handover step budget at 3 sigma, and the share of the area stretch that the input devices may take
STEP_BUDGET_V = 0.3e-3
AREA_SHARE = 0.25
SWING_VPP = 2.4

# operating choices
INPUT_L_UM = 4.0
FINGER_UM = 20.0
TAIL_UNITS = 2
TAIL_L_UM = 4.0
FOLD_UNITS = 3
MIRROR_L_UM = 4.0
MIRROR_W_UM = 4.0
MIM_UNIT_UM = 30.0
# The nulling resistor is a pfet in triode with its gate on VSS, in a well of its own on OUT1, a tenth above
# 1/gm2 at tt. A poly resistor there carries no DC current, and the kink of the kit's model at zero volts stalls
# ngspice's dc sweeps. The pfet's resistance moves more than 1/gm2 over the corners (Rz gm2 from 0.84 at ff to
# 2.3 at ss), which puts the Miller zero in the left half-plane at 6 GBW_A at ss and in the right at 75 at ff.
NULLING_GM2 = 1.1
NULLING_L_UM = 2.0
# The input devices' gate capacitance feeds the signal past their gm into the tail and the fold. add_ol at tt puts
# the resulting lag at about that of a pole at 4.5 gm/Cgg of one input device at mid-rail, so fT at the tail's half
# is held at FT_RATIO GBW_A, which keeps the phase above -135 deg up to 8 GBW_A.
FT_RATIO = 8.0
INPUT_LAG_FACTOR = 4.5
# the fold nodes see each input device's drain and the cascodes' sources, about this much per um of input width
FOLD_F_PER_UM = 0.35e-15


class SizingError(ValueError):
    """Bad input or a check that failed; the message names the value."""


def _positive(name: str, value) -> float:
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise SizingError(f"{name} = {value!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise SizingError(f"{name} = {value!r} must be greater than zero")
    return value


def _read_json(path: Path, what: str) -> dict:
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: no {what}") from None
    except json.JSONDecodeError as exc:
        raise SizingError(f"{path}: not JSON ({exc})") from None


def _get(data: dict, path: Path, *keys):
    value = data
    for k in keys:
        if not isinstance(value, dict) or k not in value:
            raise SizingError(f"{path}: no {'.'.join(keys)}")
        value = value[k]
    return value


# handover
def step_sigma(a_vt_n: float, a_vt_p: float, area_n_um2: float, area_p_um2: float, fold_sigma_v: float = 0.0) -> float:
    """Sigma (V) of Vos_n - Vos_p from the Pelgrom coefficients (V um, pair convention) and the pairs' gate areas."""
    for name, value in (("A_VT nfet", a_vt_n), ("A_VT pfet", a_vt_p), ("nfet area", area_n_um2),
                        ("pfet area", area_p_um2)):
        _positive(name, value)
    return math.sqrt(a_vt_n ** 2 / area_n_um2 + a_vt_p ** 2 / area_p_um2 + fold_sigma_v ** 2)


def area_for_step(a_vt_n: float, a_vt_p: float, sigma_v: float) -> tuple[float, float]:
    """Least gate area of one device of each pair for a step sigma, the areas in proportion to the coefficients."""
    _positive("sigma", sigma_v)
    k = (a_vt_n + a_vt_p) / sigma_v ** 2
    return k * a_vt_n, k * a_vt_p


def step_thd_db(step_v: float, amplitude_v: float = SWING_VPP / 2) -> float:
    """THD (harmonics 2 to 10) of a sine whose offset steps by step_v at each zero crossing.

    The step adds a square wave of step_v / 2 amplitude, whose odd harmonics are 2 step_v / (pi k).
    """
    _positive("step", step_v)
    _positive("amplitude", amplitude_v)
    harmonics = sum(1.0 / k ** 2 for k in (3, 5, 7, 9))
    return 20 * math.log10(2 * step_v / math.pi * math.sqrt(harmonics) / amplitude_v)


# device points
class Corner:
    """Lookups of one corner with the bias of scamp_bias there.

    The unit devices of scamp_bias are read from the unit tables at their own width, every other device from the
    10 um tables scaled by its width: narrow units show up to three times the gds of the wide curves.
    """

    def __init__(self, name: str, table: gmid.Table, unit_table: gmid.UnitTable, vdd: float, unit_a: float,
                 units: dict, cap: str):
        self.name, self.table, self.unit_table = name, table, unit_table
        self.vdd, self.unit_a, self.units, self.cap = vdd, unit_a, units, cap

    def _source(self, kind: str, w_um: float, l_um: float) -> tuple[gmid.Table, float]:
        """The table of a device and the factor from its curves to the device."""
        u = self.units[kind]
        if abs(w_um - u["w_um"]) < 1e-9 and abs(l_um - u["l_um"]) < 1e-9:
            width = self.unit_table.width(kind)
            if abs(width - w_um) > 1e-9:
                raise SizingError(f"{kind} unit of {w_um} um, the unit tables hold {width} um: rebuild the lookups")
            return self.unit_table, 1.0
        return self.table, w_um / self.table.width(kind)

    def vgs(self, kind: str, current: float, w_um: float, l_um: float, vds: float, vsb: float = 0.0) -> float:
        table, _ = self._source(kind, w_um, l_um)
        return table.vgs_at_current(kind, L=l_um, VDS=vds, VSB=vsb, id_w=current / w_um)

    def point(self, kind: str, current: float, w_um: float, l_um: float, vds: float, vsb: float = 0.0) -> dict:
        """gm, gds, cgg, cgd (of the whole device) and VGS at a drain current."""
        table, scale = self._source(kind, w_um, l_um)
        out = {"vgs": table.vgs_at_current(kind, L=l_um, VDS=vds, VSB=vsb, id_w=current / w_um), "id": current}
        for q in ("gm", "gds", "cgg", "cgd"):
            out[q] = table.at_current(kind, q, L=l_um, VDS=vds, VSB=vsb, id_w=current / w_um) * scale
        return out

    def unit_vgs(self, kind: str, current: float | None = None, vds: float | None = None) -> float:
        u = self.units[kind]
        current = self.unit_a if current is None else current
        v = 1.0 if vds is None else vds
        for _ in range(20):
            g = self.vgs(kind, current, u["w_um"], u["l_um"], v)
            if vds is not None or abs(g - v) < 1e-5:
                return g
            v = g
        return g


def _clamp(x: float, low: float, high: float) -> float:
    return min(max(x, low), high)


def tail_current(c: Corner, w_um: float, l_um: float, vsd: float = 1.0) -> float:
    """Current of the tail pfet whose gate sits at VBP, the VSG of a unit pfet diode at the unit current."""
    vsg = c.unit_vgs("pfet")
    return c.table.at_vgs("pfet", "id", L=l_um, VDS=vsd, VSB=0.0, VGS=vsg) * w_um / c.table.width("pfet")


def input_points(c: Corner, sizes: dict, vcm: float, tail_a: float, split: tuple[float, float]) -> dict:
    """The n and p input devices at an input common mode, with split = (current of one p device, of one n device)."""
    dev = sizes["devices"]
    wp = dev["MP1"]["w_um"] * dev["MP1"]["nf"]
    wn = dev["MN1"]["w_um"] * dev["MN1"]["nf"]
    lp, ln = dev["MP1"]["l_um"], dev["MN1"]["l_um"]
    ip, i_n = split
    fold_top = c.vdd - 0.31
    fold_bottom = 0.29
    vsg = 1.0
    for _ in range(30):
        tail = vcm + vsg
        p = c.point("pfet", ip, wp, lp, vds=_clamp(tail - fold_bottom, 0.1, 3.6), vsb=0.0)
        if abs(p["vgs"] - vsg) < 1e-5:
            break
        vsg = p["vgs"]
    vgs = 0.8
    for _ in range(30):
        source = vcm - vgs
        n = c.point("nfet", i_n, wn, ln, vds=_clamp(fold_top - source, 0.1, 3.6), vsb=0.0)
        if abs(n["vgs"] - vgs) < 1e-5:
            break
        vgs = n["vgs"]
    return {"p": p, "n": n, "ptail_v": vcm + p["vgs"], "ntail_v": vcm - n["vgs"]}


def fold_levels(c: Corner, cascode_current: float, k: int) -> tuple[float, float]:
    """VDS of the fold sinks and VSD of the top mirror, from the cascode gates of scamp_bias.

    VCN is the VGS of a 0.63/4 um nfet diode at two unit currents, VCP the VSG of a 0.87/4 um pfet diode at one;
    the amplifier's cascodes are unit devices.
    """
    vcn = c.vgs("nfet", 2 * c.unit_a, 0.63, 4.0, vds=1.4)
    vcn = c.vgs("nfet", 2 * c.unit_a, 0.63, 4.0, vds=vcn)
    vcp = c.vgs("pfet", c.unit_a, 0.87, 4.0, vds=1.5)
    vcp = c.vgs("pfet", c.unit_a, 0.87, 4.0, vds=vcp)
    un, up = c.units["nfet"], c.units["pfet"]
    vds_sink = 0.3
    for _ in range(20):
        g = c.vgs("nfet", cascode_current / k, un["w_um"], un["l_um"], vds=1.0, vsb=vds_sink)
        new = _clamp(vcn - g, 0.1, 1.0)
        if abs(new - vds_sink) < 1e-5:
            break
        vds_sink = new
    vsd_top = 0.3
    for _ in range(20):
        g = c.vgs("pfet", cascode_current / k, up["w_um"], up["l_um"], vds=1.0)
        new = _clamp(vcp - g, 0.1, 1.0)
        if abs(new - vsd_top) < 1e-5:
            break
        vsd_top = new
    return vds_sink, vsd_top


def input_width_for_ft(c: Corner, kind: str, current: float, l_um: float, ft_min_hz: float, vds: float,
                       vsb: float) -> float:
    """Greatest input width at which one device at its current still has fT = gm / (2 pi Cgg) of ft_min_hz."""
    def margin(log_w: float) -> float:
        p = c.point(kind, current, math.exp(log_w), l_um, vds, vsb)
        return math.log(p["gm"] / (2 * math.pi * p["cgg"]) / ft_min_hz)

    low, high = math.log(current / 1e-6), math.log(current / 1e-12)
    try:
        if margin(low) < 0:
            raise SizingError(f"{kind} input at {current * 1e6:.2f} uA never reaches fT = {ft_min_hz / 1e3:.0f} kHz")
    except gmid.TableError:
        low = math.log(current / 2e-7)
    # the lookups stop at the bottom of weak inversion, so the search keeps to widths that they cover
    while True:
        try:
            margin(high)
            break
        except gmid.TableError:
            high -= 0.25
            if high <= low:
                raise SizingError(f"{kind} input at {current * 1e6:.2f} uA: no width in the lookups") from None
    if margin(high) > 0:
        return math.exp(high)
    return math.exp(brentq(margin, low, high, xtol=1e-4))


def nulling_conductance(c: Corner, w_um: float) -> float:
    """Channel conductance of the nulling pfet near zero VDS, its source and body at OUT1 and its gate on VSS.

    The lookups start at |VDS| = 0.1 V, where gds is within a few percent of its value at zero.
    """
    out1 = c.vdd - c.unit_vgs("pfet")
    return c.table.at_vgs("pfet", "gds", L=NULLING_L_UM, VDS=0.1, VSB=0.0, VGS=out1) * w_um / c.table.width("pfet")


def split_fingers(width_um: float) -> tuple[float, int]:
    nf = max(1, round(width_um / FINGER_UM))
    return round(width_um / nf, 2), nf


# sizing
def device(kind: str, w_um: float, l_um: float, nf: int, count: int, d: str, g: str, s: str, b: str) -> dict:
    return {"device": NFET if kind == "nfet" else PFET, "w_um": w_um, "l_um": l_um, "nf": nf, "count": count,
            "terminals": {"d": d, "g": g, "s": s, "b": b}}


def load_inputs(root: Path, kit: str) -> dict:
    bias = _read_json(root / BIAS_SIZES, "scamp_bias sizes")
    rnet = _read_json(root / RNET_SIZES, "scamp_rnet sizes")
    units = {k: {"w_um": _positive(f"units.{k}.w_um", _get(bias, BIAS_SIZES, "units", k, "w_um")),
                 "l_um": _positive(f"units.{k}.l_um", _get(bias, BIAS_SIZES, "units", k, "l_um"))}
             for k in ("nfet", "pfet")}
    unit_a = {c: _positive(f"predicted.{c}.simulated.unit_ua",
                           _get(bias, BIAS_SIZES, "predicted", c, "simulated", "unit_ua")) * 1e-6 for c in CORNERS}
    load_ohm = sum(_positive(f"resistors.{r}.target_ohm", _get(rnet, RNET_SIZES, "resistors", r, "target_ohm"))
                   for r in ("R1", "R2"))
    corners = {c["name"]: c for c in runs.corners_of(root / LIMITS, root)}
    missing = [c for c in CORNERS if c not in corners]
    if missing:
        raise SizingError(f"corner {', '.join(missing)} is not in {LIMITS}")
    area_stretch = None
    for row in runs.load_toml(root / LIMITS, root).get("spec", []):
        if row.get("name") == "area":
            area_stretch = _positive("spec area max", row.get("max"))
    if area_stretch is None:
        raise SizingError(f"{LIMITS} has no area row")
    try:
        pelgrom = json.loads(mismatch.mismatch_path().read_text())["devices"]
        a_vt = {k: _positive(f"A_vt {k}", pelgrom[k]["A_vt_mV_um"]) * 1e-3 for k in ("nfet", "pfet")}
        a_beta = {k: _positive(f"A_beta {k}", pelgrom[k]["A_beta_pct_um"]) * 1e-2 for k in ("nfet", "pfet")}
    except FileNotFoundError:
        raise SizingError(f"{mismatch.mismatch_path()}: no Pelgrom fit; run `lizampsizer lookup mismatch`") from None
    except (KeyError, TypeError, json.JSONDecodeError) as exc:
        raise SizingError(f"{mismatch.mismatch_path()}: unreadable Pelgrom fit ({exc})") from None
    return {"units": units, "unit_a": unit_a, "load_ohm": load_ohm, "corners": corners, "area_stretch": area_stretch,
            "a_vt": a_vt, "a_beta": a_beta}


def corner_of(name: str, inputs: dict, kit: str, tables_dir: Path | None = None) -> Corner:
    spec = inputs["corners"][name]
    cap = {"high": "high", "low": "low"}.get(spec.get("cap", ""), "nom")
    table = gmid.load(name, kit=kit, directory=tables_dir)
    unit_table = gmid.load_units(name, kit=kit, directory=tables_dir)
    return Corner(name, table, unit_table, float(spec["vdd"]), inputs["unit_a"][name], inputs["units"], cap)


def size(*, gbw_hz: float = GBW_HZ, tail_units: int = TAIL_UNITS, fold_units: int = FOLD_UNITS,
         ft_ratio: float = FT_RATIO, kit: str = KIT, root: Path = Path("."), tables_dir: Path | None = None) -> dict:
    gbw_hz = _positive("GBW", gbw_hz)
    ft_ratio = _positive("fT ratio", ft_ratio)
    for name, value in (("tail units", tail_units), ("fold units", fold_units)):
        if not (isinstance(value, int) and value >= 1):
            raise SizingError(f"{name} = {value!r} must be a whole number of 1 or more")
    if kit != KIT:
        raise SizingError(f"kit {kit!r}: the gm/ID tables are built for {KIT} only")
    inputs = load_inputs(Path(root), kit)
    tt = corner_of("tt", inputs, kit, tables_dir)
    units = inputs["units"]
    vref = tt.vdd / 2

    # tail and its split at the handover
    tail_w = round(tail_units * units["pfet"]["w_um"] * TAIL_L_UM / units["pfet"]["l_um"], 2)
    tail = tail_current(tt, tail_w, TAIL_L_UM)
    if fold_units * tt.unit_a < 1.25 * tail:
        raise SizingError(f"{fold_units} fold units carry {fold_units * tt.unit_a * 1e6:.2f} uA a side, less than "
                          f"1.25 times the tail of {tail * 1e6:.2f} uA")

    # input widths: each pair at its fT limit, within its share of the area allowance
    ft_min = ft_ratio * gbw_hz
    w_p = input_width_for_ft(tt, "pfet", tail / 2, INPUT_L_UM, ft_min, vds=1.8, vsb=0.0)
    w_n = input_width_for_ft(tt, "nfet", tail / 2, INPUT_L_UM, ft_min, vds=1.2, vsb=0.0)
    allowance = AREA_SHARE * inputs["area_stretch"]
    a_n, a_p = inputs["a_vt"]["nfet"], inputs["a_vt"]["pfet"]
    # two n and three p devices (the pair and the switch)
    share = allowance / (2 * a_n + 3 * a_p)
    w_n = min(w_n, share * a_n / INPUT_L_UM)
    w_p = min(w_p, share * a_p / INPUT_L_UM)
    pf, pnf = split_fingers(w_p)
    nf_w, nnf = split_fingers(w_n)

    # switch mirror ratio that gives the n pair the p pair's gm
    trial = {"devices": {"MP1": {"w_um": pf, "nf": pnf, "l_um": INPUT_L_UM},
                         "MN1": {"w_um": nf_w, "nf": nnf, "l_um": INPUT_L_UM}}}
    p_only = input_points(tt, trial, vref - 0.3, tail, (tail / 2, tail / 2))
    n_only = input_points(tt, trial, vref + 0.3, tail, (tail / 2, tail / 2))
    ratio = round(p_only["p"]["gm"] / n_only["n"]["gm"], 3)

    # Miller capacitor for GBW_A at tt, at the handover point of the predict bench
    at_ref = input_points(tt, trial, vref, tail, (tail / 3, ratio * tail / 6))
    gm1 = at_ref["p"]["gm"] + at_ref["n"]["gm"]
    cc_target = gm1 / (2 * math.pi * gbw_hz)
    coeff = mim_coefficients("nom", kit)
    cap_units = math.ceil(cc_target / mim_capacitance(MIM_UNIT_UM, MIM_UNIT_UM, coeff))
    # square units of the kit's area term: ca (w + dw)^2 = C / units
    mim_w = round(math.sqrt(cc_target / cap_units / coeff["ca_f_per_um2"]) - coeff["dw_um"], 2)
    unit_c = mim_capacitance(mim_w, mim_w, coeff)

    # second stage: unit pfets over unit nfets, enough units to hold the Miller zero at MILLER_ZERO_RATIO GBW_A
    m2_unit = tt.point("pfet", tt.unit_a, units["pfet"]["w_um"], units["pfet"]["l_um"], vds=tt.vdd / 2)
    stage2_units = math.ceil(MILLER_ZERO_RATIO * gm1 / m2_unit["gm"])

    # The pfet cascodes sit in wells of their own, tied to their sources: at -40 C their impact-ionisation current
    # to a body on VDD loads OUT1 past the cascode and costs 20 dB of DC gain at ss.
    un, up = units["nfet"], units["pfet"]
    mirror_out_w = round(MIRROR_W_UM * ratio, 2)
    devices = {
        "MT": device("pfet", tail_w, TAIL_L_UM, 1, 1, "PTAIL", "VBP", "VDD", "VDD"),
        "MP1": device("pfet", pf, INPUT_L_UM, pnf, 1, "FBR", "INP", "PTAIL", "PTAIL"),
        "MP2": device("pfet", pf, INPUT_L_UM, pnf, 1, "FBL", "INN", "PTAIL", "PTAIL"),
        "MSW": device("pfet", pf, INPUT_L_UM, pnf, 1, "SWD", "REF", "PTAIL", "PTAIL"),
        "MMD": device("nfet", MIRROR_W_UM, MIRROR_L_UM, 1, 1, "SWD", "SWD", "VSS", "VSS"),
        "MMO": device("nfet", mirror_out_w, MIRROR_L_UM, 1, 1, "NTAIL", "SWD", "VSS", "VSS"),
        "MN1": device("nfet", nf_w, INPUT_L_UM, nnf, 1, "FTR", "INP", "NTAIL", "NTAIL"),
        "MN2": device("nfet", nf_w, INPUT_L_UM, nnf, 1, "FTL", "INN", "NTAIL", "NTAIL"),
        "MB1": device("nfet", un["w_um"], un["l_um"], 1, fold_units, "FBL", "VBN", "VSS", "VSS"),
        "MB2": device("nfet", un["w_um"], un["l_um"], 1, fold_units, "FBR", "VBN", "VSS", "VSS"),
        "MNC1": device("nfet", un["w_um"], un["l_um"], 1, fold_units, "MIR", "VCN", "FBL", "VSS"),
        "MNC2": device("nfet", un["w_um"], un["l_um"], 1, fold_units, "OUT1", "VCN", "FBR", "VSS"),
        "MPC1": device("pfet", up["w_um"], up["l_um"], 1, fold_units, "MIR", "VCP", "FTL", "FTL"),
        "MPC2": device("pfet", up["w_um"], up["l_um"], 1, fold_units, "OUT1", "VCP", "FTR", "FTR"),
        "MT1": device("pfet", up["w_um"], up["l_um"], 1, fold_units, "FTL", "MIR", "VDD", "VDD"),
        "MT2": device("pfet", up["w_um"], up["l_um"], 1, fold_units, "FTR", "MIR", "VDD", "VDD"),
        "M2": device("pfet", up["w_um"], up["l_um"], 1, stage2_units, "V0", "OUT1", "VDD", "VDD"),
        "ML": device("nfet", un["w_um"], un["l_um"], 1, stage2_units, "V0", "VBN", "VSS", "VSS"),
    }
    capacitors = {"CC": {"device": MIM, "w_um": mim_w, "l_um": mim_w, "count": cap_units,
                         "top": "CT", "bottom": "V0"}}
    gm2_tt = stage2_units * m2_unit["gm"]
    rz_target = NULLING_GM2 / gm2_tt
    rz_w = round(tt.table.width("pfet") / (nulling_conductance(tt, tt.table.width("pfet")) * rz_target), 2)
    if rz_w < 0.42:
        raise SizingError(f"nulling pfet of {rz_target:.0f} ohm needs W = {rz_w} um, under 0.42 um")
    devices["MRZ"] = device("pfet", rz_w, NULLING_L_UM, 1, 1, "CT", "VSS", "OUT1", "OUT1")
    sizes = {"cell": CELL, "kit": kit, "ports": PORTS, "devices": devices, "capacitors": capacitors}

    predicted = {name: predict_corner(corner_of(name, inputs, kit, tables_dir), sizes, inputs) for name in CORNERS}

    # handover step: both pairs and the fold's current sources
    area_n = nf_w * nnf * INPUT_L_UM
    area_p = pf * pnf * INPUT_L_UM
    fold = max(p["handover"]["fold_sigma_v"] for p in predicted.values())
    sigma = step_sigma(a_n, a_p, area_n, area_p, fold)
    need_n, need_p = area_for_step(a_n, a_p, STEP_BUDGET_V / 3)
    input_area = 2 * area_n + 3 * area_p
    handover = {
        "a_vt_nfet_mv_um": round(a_n * 1e3, 3), "a_vt_pfet_mv_um": round(a_p * 1e3, 3),
        "area_nfet_um2": round(area_n, 1), "area_pfet_um2": round(area_p, 1),
        "input_area_um2": round(input_area, 1), "allowance_um2": round(allowance, 1),
        "sigma_mv": round(sigma * 1e3, 4), "three_sigma_mv": round(3 * sigma * 1e3, 4),
        "fold_sigma_mv": round(fold * 1e3, 4),
        "thd_three_sigma_db": round(step_thd_db(3 * sigma), 2),
        "budget_three_sigma_mv": STEP_BUDGET_V * 1e3,
        "area_for_budget_nfet_um2": round(need_n, 0), "area_for_budget_pfet_um2": round(need_p, 0),
        "area_for_budget_um2": round(2 * need_n + 2 * need_p, 0),
        "limited_by": "input fT" if input_area < 0.999 * allowance else "area allowance",
        "met": bool(3 * sigma <= STEP_BUDGET_V),
    }
    choices = {"gbw_hz": gbw_hz, "tail_units": tail_units, "fold_units": fold_units, "ft_ratio": ft_ratio,
               "input_l_um": INPUT_L_UM, "mirror_ratio": ratio, "stage2_units": stage2_units,
               "cc_target_f": cc_target, "cc_unit_f": unit_c, "load_ohm": inputs["load_ohm"],
               "nulling_gm2": NULLING_GM2, "nulling_tt_ohm": rz_target}
    return {**sizes, "choices": choices, "handover": handover, "predicted": predicted}


def predict_corner(c: Corner, sizes: dict, inputs: dict) -> dict:
    """Currents, small-signal model and checks of the AddAmp at one corner, input at mid-rail."""
    dev = sizes["devices"]
    un, up = inputs["units"]["nfet"], inputs["units"]["pfet"]
    k = dev["MB1"]["count"]
    k2 = dev["M2"]["count"]
    vref = c.vdd / 2
    tail = tail_current(c, dev["MT"]["w_um"], dev["MT"]["l_um"])
    ratio = dev["MMO"]["w_um"] / dev["MMD"]["w_um"]

    # at mid-rail the switch and each p device carry a third of the tail
    pts = input_points(c, sizes, vref, tail, (tail / 3, ratio * tail / 6))
    p, n = pts["p"], pts["n"]
    gm1 = p["gm"] + n["gm"]
    i_sink = k * c.unit_a
    i_casc = i_sink - p["id"]
    if i_casc <= 0.2 * i_sink:
        raise SizingError(f"{c.name}: the fold cascodes keep {i_casc * 1e6:.2f} uA of {i_sink * 1e6:.2f} uA")
    vds_sink, vsd_top = fold_levels(c, i_casc, k)
    out1 = c.vdd - c.unit_vgs("pfet", c.unit_a * 1.0)
    sink = c.point("nfet", c.unit_a, un["w_um"], un["l_um"], vds=vds_sink)
    ncas = c.point("nfet", i_casc / k, un["w_um"], un["l_um"], vds=_clamp(out1 - vds_sink, 0.1, 3.6), vsb=vds_sink)
    pcas = c.point("pfet", i_casc / k, up["w_um"], up["l_um"], vds=_clamp(c.vdd - vsd_top - out1, 0.1, 3.6))
    top = c.point("pfet", (i_casc + n["id"]) / k, up["w_um"], up["l_um"], vds=vsd_top)
    r_down = k * ncas["gm"] / (k * ncas["gds"]) / (k * sink["gds"] + p["gds"])
    r_up = k * pcas["gm"] / (k * pcas["gds"]) / (k * top["gds"] + n["gds"])
    r1 = 1 / (1 / r_down + 1 / r_up)

    # second stage at the unit current, V0 at mid-rail
    i2 = k2 * c.unit_a
    m2 = c.point("pfet", c.unit_a, up["w_um"], up["l_um"], vds=c.vdd - vref)
    ml = c.point("nfet", c.unit_a, un["w_um"], un["l_um"], vds=vref)
    gm2 = k2 * m2["gm"]
    r2 = 1 / (1 / inputs["load_ohm"] + k2 * (m2["gds"] + ml["gds"]))
    a0 = gm1 * r1 * gm2 * r2

    # capacitances and time constants
    cap = sizes["capacitors"]["CC"]
    cc = cap["count"] * mim_capacitance(cap["w_um"], cap["l_um"], mim_coefficients(c.cap))
    c1 = k2 * m2["cgg"] + k * (ncas["cgd"] + pcas["cgd"])
    c2 = k2 * (m2["cgd"] + ml["cgd"])
    p_miller = gm2 * cc / (c1 * c2 + cc * (c1 + c2))
    wp = dev["MP1"]["w_um"] * dev["MP1"]["nf"]
    c_fold = FOLD_F_PER_UM * wp + k * (sink["cgd"] + ncas["cgg"])
    p_fold = k * ncas["gm"] / c_fold
    p_input = INPUT_LAG_FACTOR * min(p["gm"] / p["cgg"], n["gm"] / n["cgg"])
    # nulling pfet at the corner; z is negative for a left-half-plane zero
    rz = 1 / nulling_conductance(c, dev["MRZ"]["w_um"])
    z = 1 / ((cc + k2 * m2["cgd"]) * (1 / gm2 - rz))
    p_nulling = 1 / (rz * c1)
    # The input devices' feed-forward lags the loop like a pole but leaves the zeros of H nearly where the
    # two-pole model puts them, so the model keeps the Miller and fold poles and the lag counts for the margin.
    p2 = 1 / (1 / p_miller + 1 / p_fold + 1 / p_nulling)
    p2_lag = 1 / (1 / p2 + 1 / p_input)
    gbw = gm1 / cc / (2 * math.pi)
    p1 = 2 * math.pi * gbw / a0

    # handover: centre, fold contribution to the step, and the pairs' gm in each region
    p_only = input_points(c, sizes, vref - 0.3, tail, (tail / 2, tail / 2))
    n_only = input_points(c, sizes, vref + 0.3, tail, (ratio * tail / 2, ratio * tail / 2))
    gm_p, gm_n = p_only["p"]["gm"], n_only["n"]["gm"]
    centre = math.log(2) * p["id"] / p["gm"]
    a_vt = inputs["a_vt"]
    unit_area = {"nfet": un["w_um"] * un["l_um"] * k, "pfet": up["w_um"] * up["l_um"] * k}
    sigma_i = math.hypot(a_vt["nfet"] / math.sqrt(unit_area["nfet"]) * sink["gm"] / sink["id"],
                         a_vt["pfet"] / math.sqrt(unit_area["pfet"]) * top["gm"] / top["id"])
    fold_sigma = sigma_i * k * c.unit_a * abs(1 / gm_n - 1 / gm_p)

    return {
        "vdd_v": c.vdd, "unit_ua": round(c.unit_a * 1e6, 4), "tail_ua": round(tail * 1e6, 4),
        "stage2_ua": round(i2 * 1e6, 3), "supply_ua": round((tail + k * c.unit_a * 2 + i2) * 1e6, 3),
        "gm1_us": round(gm1 * 1e6, 4), "gm2_us": round(gm2 * 1e6, 3), "r1_gohm": round(r1 * 1e-9, 4),
        "r2_kohm": round(r2 * 1e-3, 2), "cc_pf": round(cc * 1e12, 4), "c1_pf": round(c1 * 1e12, 4),
        "c2_pf": round(c2 * 1e12, 4), "gbw_hz": round(gbw, 1), "a0_db": round(20 * math.log10(a0), 2),
        "p2_over_gbw": round(p2 / (2 * math.pi * gbw), 2), "lag_pole_over_gbw": round(p2_lag / (2 * math.pi * gbw), 2),
        "z_over_gbw": round(z / (2 * math.pi * gbw), 2),
        "poles_rad_s": {"miller": p_miller, "fold": p_fold, "nulling": p_nulling, "input": p_input},
        "rz_ohm": round(rz, 1),
        "vds_sink_v": round(vds_sink, 4), "vsd_top_v": round(vsd_top, 4), "out1_v": round(out1, 4),
        "model": {"a0": a0, "p1_rad_s": p1, "p2_rad_s": p2, "z_rad_s": z},
        "handover": {"centre_above_ref_v": round(centre, 4), "gm_p_only_us": round(gm_p * 1e6, 4),
                     "gm_n_only_us": round(gm_n * 1e6, 4), "gm_ratio_n_p": round(gm_n / gm_p, 4),
                     "fold_sigma_v": fold_sigma},
        "checks": {
            "dc_gain": bool(20 * math.log10(a0) >= DC_GAIN_DB),
            "second_pole": bool(p2_lag >= SECOND_POLE_RATIO * 2 * math.pi * gbw),
            "handover_centre": bool(centre <= HANDOVER_CENTRE_V),
        },
    }


def format_table(sizes: dict) -> str:
    lines = [f"{'corner':<7} {'tail uA':>8} {'gm1 uS':>8} {'Cc pF':>7} {'GBW kHz':>8} {'A0 dB':>7} {'lag/GBW':>7} "
             f"{'z/GBW':>7} {'centre mV':>9} {'gm n/p':>7}"]
    for name, p in sizes["predicted"].items():
        lines.append(f"{name:<7} {p['tail_ua']:>8.3f} {p['gm1_us']:>8.3f} {p['cc_pf']:>7.3f} {p['gbw_hz'] / 1e3:>8.1f} "
                     f"{p['a0_db']:>7.1f} {p['lag_pole_over_gbw']:>7.2f} {p['z_over_gbw']:>7.2f} "
                     f"{p['handover']['centre_above_ref_v'] * 1e3:>9.1f} {p['handover']['gm_ratio_n_p']:>7.3f}")
    h = sizes["handover"]
    lines.append(f"handover step {h['three_sigma_mv']:.3f} mV at 3 sigma (THD {h['thd_three_sigma_db']:.1f} dB), "
                 f"budget {h['budget_three_sigma_mv']:g} mV needs {h['area_for_budget_um2']:.0f} um2 of input pairs; "
                 f"drawn {h['input_area_um2']:.0f} um2 ({h['limited_by']})")
    return "\n".join(lines) + "\n"


# command line
def add_arguments(p: argparse.ArgumentParser) -> None:
    p.add_argument("--gbw-hz", type=float, default=GBW_HZ, help="unity-gain frequency at tt (default 250e3)")
    p.add_argument("--tail-units", type=int, default=TAIL_UNITS, help="bias units of the input tail (default 2)")
    p.add_argument("--fold-units", type=int, default=FOLD_UNITS, help="bias units of each fold side (default 3)")
    p.add_argument("--kit", default=KIT, help=f"kit under $PDK_ROOT (default {KIT})")
    p.add_argument("--out", type=Path, default=Path("design/scamp_add.sizes.json"))


def _rounded(value):
    if isinstance(value, float):
        return float(f"{value:.6g}")
    if isinstance(value, dict):
        return {k: _rounded(v) for k, v in value.items()}
    if isinstance(value, list):
        return [_rounded(v) for v in value]
    return value


def run(args: argparse.Namespace, argv: list[str]) -> int:
    try:
        if args.out.is_dir():
            raise SizingError(f"--out {args.out} is a folder, not a file")
        sizes = size(gbw_hz=args.gbw_hz, tail_units=args.tail_units, fold_units=args.fold_units, kit=args.kit)
    except (SizingError, gmid.TableError, spice.SpiceError, spice.KitError, runs.RunError) as exc:
        print(f"lizampsizer size add: {exc}", file=sys.stderr)
        return 1
    command = "lizampsizer " + shlex.join(argv)
    sizes = {"generated": f"Written by `lizampsizer size add` (lizampsizer/size/add.py), command `{command}`."
                          " Do not edit: change the inputs and run it again.", **_rounded(sizes)}
    write_atomic(args.out, json.dumps(sizes, indent=1) + "\n")
    sys.stdout.write(format_table(sizes))
    print(f"wrote {args.out}")
    return 0
