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

from .. import gmid, mismatch, noise, runs, spice
from ..files import write_atomic
from .. import kit as kit_facts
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
PORTS = ["VDD", "VSS", "INP", "INN", "V0", "REF", "VBN", "VBP", "VCN", "VCP", "VBF"]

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
FOLD_UNITS = 2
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
# is held at FT_RATIO GBW_A. The degenerated top mirror adds a doublet near 15 GBW_A, so the ratio is 10 where 8 kept
# the phase above -135 deg up to 8 GBW_A with the old fold (add_ol gave 7.3 GBW_A at ff with 8).
FT_RATIO = 10.0
INPUT_LAG_FACTOR = 4.5
# The fold sources are units of a device over a res_xhigh_po to its rail, each at the unit current: the resistor
# takes their gm, and with it their mismatch and noise at the input, down to about 1/R.
FOLD_L_UM = 4.0
DEGENERATION_V = 0.6
# The top mirror carries the n pair's tail on top of the unit current in the n region, so its resistors are sized
# for that current, and RCN and RCP hold the margin there, where the cascodes' currents are greatest.
TOP_DEGENERATION_V = 0.55
SOURCE_MARGIN_V = 0.1
# The top devices' drains are the n pair's, so each volt their margin takes comes off the n pair at the top of the
# input range, where the total gm would sag; they keep half the sinks' margin.
TOP_SOURCE_MARGIN_V = 0.05
# input-referred sigma at tt, one pair active, that the devices of the sinks and of the top mirror may each add
SINK_DEVICE_SIGMA_V = 0.25e-3
TOP_DEVICE_SIGMA_V = 0.55e-3
OFFSET_AIM_V = 1e-3
# the off clamp devices on the fold's resistor nodes, of the kit's least size
CLAMP_W_UM = 0.42
CLAMP_L_UM = 0.5
# input noise: the spot frequency and the band of the noise row
NOISE_SPOT_HZ = 1e3
NOISE_BAND_HZ = (20.0, 20e3)
MIRROR_POLE_RATIO = 8.0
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
def area_for_step(a_vt_n: float, a_vt_p: float, sigma_v: float) -> tuple[float, float]:
    """Least gate area of one device of each pair for a step sigma, the areas in proportion to the coefficients."""
    for name, value in (("A_VT nfet", a_vt_n), ("A_VT pfet", a_vt_p), ("sigma", sigma_v)):
        _positive(name, value)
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
                 units: dict, cap: str, res: str = "nom", sheet_factor: float = 1.0):
        self.name, self.table, self.unit_table = name, table, unit_table
        self.vdd, self.unit_a, self.units, self.cap = vdd, unit_a, units, cap
        self.res, self.sheet_factor = res, sheet_factor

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
        """gm, gds, gmbs, cgg, cgd (of the whole device), VGS and Vdsat at a drain current."""
        table, scale = self._source(kind, w_um, l_um)
        out = {"vgs": table.vgs_at_current(kind, L=l_um, VDS=vds, VSB=vsb, id_w=current / w_um), "id": current,
               "vdsat": table.at_current(kind, "vdsat", L=l_um, VDS=vds, VSB=vsb, id_w=current / w_um)}
        for q in ("gm", "gds", "gmbs", "cgg", "cgd"):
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


# fold sources
def resistor_length(r_ohm: float, resistor: dict) -> float:
    """Body length (um) of a res_xhigh_po of scamp_rnet's width for a resistance at tt, from scamp_rnet's unit fit."""
    return (_positive("resistance", r_ohm) - resistor["r_ends_ohm"]) / resistor["rs_ohm_per_um"]


def resistance(l_um: float, resistor: dict, c: Corner) -> float:
    """Resistance at a corner: the body moves with the corner's sheet resistance, the heads stay."""
    return resistor["r_ends_ohm"] + resistor["rs_ohm_per_um"] * l_um * c.sheet_factor


def diode_vgs(c: Corner, kind: str, current: float, w_um: float, l_um: float, vsb: float = 0.0) -> float:
    v = 1.0
    for _ in range(30):
        g = c.vgs(kind, current, w_um, l_um, vds=_clamp(v, 0.1, 3.6), vsb=vsb)
        if abs(g - v) < 1e-6:
            return g
        v = g
    raise SizingError(f"{c.name}: the {kind} diode {w_um:g}/{l_um:g} um at {current * 1e6:.3g} uA has no VGS after "
                      "30 steps")


def source_point(c: Corner, kind: str, current: float, w_um: float, l_um: float, r_ohm: float, vds: float) -> dict:
    """A fold source unit: the device at its current, its source r_ohm off the rail and its body on the rail.
    gm_eff is the unit's output transconductance and r_out its output resistance."""
    v_source = current * r_ohm
    p = c.point(kind, current, w_um, l_um, vds=_clamp(vds, 0.1, 3.6), vsb=v_source)
    g = p["gm"] + p["gmbs"]
    return {**p, "v_source": v_source, "r_ohm": r_ohm, "gm_eff": p["gm"] / (1 + g * r_ohm),
            "r_out": r_ohm + (1 + g * r_ohm) / p["gds"]}


def fold_levels(c: Corner, sizes: dict, resistor: dict, i_ncas: float, i_pcas: float, i_sink: float,
                i_top: float) -> dict:
    """Drain voltages of the fold's source devices, set by the diodes and resistors on VCN and VCP.

    VCN is the VGS of MCD over RCN, one unit current of scamp_bias in each unit of MCD, and the nfet cascodes'
    sources sit a VGS below it; VCP is the same for MCP and RCP. Currents are those of one unit of each device.
    """
    dev, res = sizes["devices"], sizes["resistors"]
    mcd, mcp, ncas, pcas = dev["MCD"], dev["MCP"], dev["MNC1"], dev["MPC1"]
    i_cn = mcd["count"] * c.unit_a
    v_scn = i_cn * resistance(res["RCN"]["l_um"], resistor, c) / res["RCN"]["count"]
    vcn = v_scn + diode_vgs(c, "nfet", i_cn / mcd["count"], mcd["w_um"], mcd["l_um"], vsb=v_scn)
    fb = 0.3
    for _ in range(30):
        new = _clamp(vcn - c.vgs("nfet", i_ncas, ncas["w_um"], ncas["l_um"], vds=1.0, vsb=fb), 0.05, 2.0)
        if abs(new - fb) < 1e-6:
            break
        fb = new
    else:
        raise SizingError(f"{c.name}: the fold node under the nfet cascodes has no level after 30 steps")
    i_cp = mcp["count"] * c.unit_a
    drop = i_cp * resistance(res["RCP"]["l_um"], resistor, c) / res["RCP"]["count"]
    drop += diode_vgs(c, "pfet", i_cp / mcp["count"], mcp["w_um"], mcp["l_um"], vsb=drop)
    ft_drop = _clamp(drop - c.vgs("pfet", i_pcas, pcas["w_um"], pcas["l_um"], vds=1.0), 0.05, 2.0)
    r_sink = resistance(res["RB1"]["l_um"], resistor, c)
    r_top = resistance(res["RT1"]["l_um"], resistor, c)
    return {"vcn": vcn, "fb": fb, "vds_sink": fb - i_sink * r_sink, "vcp_drop": drop, "ft_drop": ft_drop,
            "vsd_top": ft_drop - i_top * r_top, "r_sink": r_sink, "r_top": r_top}


def greatest(values: dict[str, float]) -> str:
    """The key of the greatest value, the first such key where two are equal."""
    if not values:
        raise SizingError("no value to take the greatest of")
    keys = list(values)
    return max(keys, key=lambda k: (values[k], -keys.index(k)))


def pair_sigma(a_vt: float, a_beta: float, area_um2: float, gm_id: float) -> float:
    """Sigma (V) of the VGS difference of two equal devices at equal currents, A_VT in V um and A_beta as a
    fraction times um (pair convention)."""
    return math.hypot(a_vt, a_beta / gm_id) / math.sqrt(area_um2)


def resistor_sigma(a_r: float, w_um: float, l_um: float, count: int) -> float:
    """Relative sigma of the difference of two equal resistors of count parallel units each; a_r is the kit's
    relative sigma of one body times sqrt(w l)."""
    return math.sqrt(2) * a_r / math.sqrt(w_um * l_um * count)


def source_width(c: Corner, kind: str, count: int, r_ohm: float, gm_in: float, sigma_v: float, a_vt: float,
                 a_beta: float) -> float:
    """Width of a fold source device for which count units a side add sigma_v at the input (gm_in)."""
    w = 10.0
    for _ in range(40):
        s = source_point(c, kind, c.unit_a, w, FOLD_L_UM, r_ohm, vds=0.3)
        need = (math.hypot(a_vt, a_beta / (s["gm"] / s["id"])) * count * s["gm_eff"] / (gm_in * sigma_v)) ** 2
        new = need / (count * FOLD_L_UM)
        if abs(new - w) < 1e-4 * w:
            return new
        w = new
    raise SizingError(f"{c.name}: no {kind} fold source width for {sigma_v * 1e3:g} mV after 40 steps")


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
    area_stretch = offset_max = None
    for row in runs.load_toml(root / LIMITS, root).get("spec", []):
        if row.get("name") == "area":
            area_stretch = _positive("spec area max", row.get("max"))
        if row.get("name") == "offset":
            offset_max = _positive("spec offset max", row.get("max")) * 1e-3
    if area_stretch is None:
        raise SizingError(f"{LIMITS} has no area row")
    if offset_max is None:
        raise SizingError(f"{LIMITS} has no offset row")
    resistor = {"device": _get(rnet, RNET_SIZES, "device"),
                "w_um": _positive("unit.w_um", _get(rnet, RNET_SIZES, "unit", "w_um")),
                "rs_ohm_per_um": _positive("fit.rs_ohm_per_um", _get(rnet, RNET_SIZES, "fit", "rs_ohm_per_um")),
                "r_ends_ohm": _positive("fit.r_ends_ohm", _get(rnet, RNET_SIZES, "fit", "r_ends_ohm"))}
    try:
        pelgrom = json.loads(mismatch.mismatch_path().read_text())["devices"]
        a_vt = {k: _positive(f"A_vt {k}", pelgrom[k]["A_vt_mV_um"]) * 1e-3 for k in ("nfet", "pfet")}
        a_beta = {k: _positive(f"A_beta {k}", pelgrom[k]["A_beta_pct_um"]) * 1e-2 for k in ("nfet", "pfet")}
    except FileNotFoundError:
        raise SizingError(f"{mismatch.mismatch_path()}: no Pelgrom fit; run `lizampsizer lookup mismatch`") from None
    except (KeyError, TypeError, json.JSONDecodeError) as exc:
        raise SizingError(f"{mismatch.mismatch_path()}: unreadable Pelgrom fit ({exc})") from None
    try:
        noise_fit = noise.load(kit=kit)
    except noise.NoiseError as exc:
        raise SizingError(str(exc)) from None
    outputs = _get(bias, BIAS_SIZES, "branches", "add", "current_outputs")
    for name in ("VCN", "VCP", "VBF"):
        count = outputs.get(name) if isinstance(outputs, dict) else None
        if not (isinstance(count, int) and not isinstance(count, bool) and count >= 1):
            raise SizingError(f"{BIAS_SIZES}: branches.add.current_outputs.{name} = {count!r}, want a whole number of"
                              " unit currents of 1 or more")
    return {"units": units, "unit_a": unit_a, "load_ohm": load_ohm, "corners": corners, "area_stretch": area_stretch,
            "bias_outputs": {name: outputs[name] for name in ("VCN", "VCP", "VBF")},
            "offset_max": offset_max, "a_vt": a_vt, "a_beta": a_beta, "resistor": resistor,
            "a_r": kit_facts.res_mismatch(kit), "noise": noise_fit}


def corner_of(name: str, inputs: dict, kit: str, tables_dir: Path | None = None) -> Corner:
    spec = inputs["corners"][name]
    cap = {"high": "high", "low": "low"}.get(spec.get("cap", ""), "nom")
    res = {"high": "high", "low": "low"}.get(spec.get("res", ""), "nom")
    table = gmid.load(name, kit=kit, directory=tables_dir)
    unit_table = gmid.load_units(name, kit=kit, directory=tables_dir)
    sheet = kit_facts.res_sheet(res, kit) / kit_facts.res_sheet("nom", kit)
    return Corner(name, table, unit_table, float(spec["vdd"]), inputs["unit_a"][name], inputs["units"], cap, res,
                  sheet)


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

    # fold sources: resistors for DEGENERATION_V at the unit current, devices for their share of the offset
    resistor = inputs["resistor"]
    l_fold = round(resistor_length(DEGENERATION_V / tt.unit_a, resistor), 2)
    r_fold = resistance(l_fold, resistor, tt)
    top_n_region = tt.unit_a + ratio * tail / (2 * fold_units)
    l_top = round(resistor_length(TOP_DEGENERATION_V / top_n_region, resistor), 2)
    r_top = resistance(l_top, resistor, tt)
    gm_in = p_only["p"]["gm"]
    a_beta = inputs["a_beta"]
    sink_w, sink_nf = split_fingers(source_width(tt, "nfet", fold_units, r_fold, gm_in, SINK_DEVICE_SIGMA_V, a_n,
                                                 a_beta["nfet"]))
    top_w, top_nf = split_fingers(source_width(tt, "pfet", fold_units, r_top, gm_in, TOP_DEVICE_SIGMA_V, a_p,
                                               a_beta["pfet"]))

    # The pfet cascodes sit in wells of their own, tied to their sources: at -40 C their impact-ionisation current
    # to a body on VDD loads OUT1 past the cascode and costs 20 dB of DC gain at ss.
    # The kit's res_xhigh_po turns its resistance negative at hundreds of volts (its voltage coefficient), and
    # ngspice's dc sweeps of mismatch samples landed on such roots with a resistor's node at +-2 kV. So every node
    # between a resistor and a source carries a junction to each rail: the source device's own to its body on the
    # near rail, and the drain of an off clamp device of the least size to the far rail.
    un, up = units["nfet"], units["pfet"]
    outputs = inputs["bias_outputs"]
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
        "MB1": device("nfet", sink_w, FOLD_L_UM, sink_nf, fold_units, "FBL", "VBF", "SBL", "VSS"),
        "MB2": device("nfet", sink_w, FOLD_L_UM, sink_nf, fold_units, "FBR", "VBF", "SBR", "VSS"),
        "MBR": device("nfet", sink_w, FOLD_L_UM, sink_nf, outputs["VBF"], "VBF", "VBF", "SBF", "VSS"),
        "MNC1": device("nfet", un["w_um"], un["l_um"], 1, fold_units, "MIR", "VCN", "FBL", "VSS"),
        "MNC2": device("nfet", un["w_um"], un["l_um"], 1, fold_units, "OUT1", "VCN", "FBR", "VSS"),
        "MPC1": device("pfet", up["w_um"], up["l_um"], 1, fold_units, "MIR", "VCP", "FTL", "FTL"),
        "MPC2": device("pfet", up["w_um"], up["l_um"], 1, fold_units, "OUT1", "VCP", "FTR", "FTR"),
        "MT1": device("pfet", top_w, FOLD_L_UM, top_nf, fold_units, "FTL", "MIR", "STL", "VDD"),
        "MT2": device("pfet", top_w, FOLD_L_UM, top_nf, fold_units, "FTR", "MIR", "STR", "VDD"),
        "MCD": device("nfet", un["w_um"], un["l_um"], 1, outputs["VCN"], "VCN", "VCN", "SCN", "VSS"),
        "MCP": device("pfet", up["w_um"], up["l_um"], 1, outputs["VCP"], "VCP", "VCP", "SCP", "VDD"),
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
    for name, kind, node in (("MQB1", "pfet", "SBL"), ("MQB2", "pfet", "SBR"), ("MQBR", "pfet", "SBF"),
                             ("MQCN", "pfet", "SCN"), ("MQT1", "nfet", "STL"), ("MQT2", "nfet", "STR"),
                             ("MQCP", "nfet", "SCP")):
        rail = "VDD" if kind == "pfet" else "VSS"
        devices[name] = device(kind, CLAMP_W_UM, CLAMP_L_UM, 1, 1, node, rail, rail, rail)
    resistors = {
        "RB1": resistor_entry(resistor, l_fold, fold_units, "SBL", "VSS"),
        "RB2": resistor_entry(resistor, l_fold, fold_units, "SBR", "VSS"),
        "RBR": resistor_entry(resistor, l_fold, outputs["VBF"], "SBF", "VSS"),
        "RT1": resistor_entry(resistor, l_top, fold_units, "VDD", "STL"),
        "RT2": resistor_entry(resistor, l_top, fold_units, "VDD", "STR"),
        "RCN": resistor_entry(resistor, l_fold, 1, "SCN", "VSS"),
        "RCP": resistor_entry(resistor, l_fold, 1, "VDD", "SCP"),
    }
    sizes = {"cell": CELL, "kit": kit, "ports": PORTS, "devices": devices, "resistors": resistors,
             "capacitors": capacitors}
    stack_lengths(tt, sizes, inputs, tail, ratio)

    predicted = {name: predict_corner(corner_of(name, inputs, kit, tables_dir), sizes, inputs) for name in CORNERS}

    # handover step: both pairs and the fold's current sources, at the corner where it is greatest
    area_n = nf_w * nnf * INPUT_L_UM
    area_p = pf * pnf * INPUT_L_UM
    step_corner = greatest({name: p["offset"]["step_mv"] for name, p in predicted.items()})
    sigma = predicted[step_corner]["offset"]["step_mv"] * 1e-3
    need_n, need_p = area_for_step(a_n, a_p, STEP_BUDGET_V / 3)
    input_area = 2 * area_n + 3 * area_p
    handover = {
        "a_vt_nfet_mv_um": round(a_n * 1e3, 3), "a_vt_pfet_mv_um": round(a_p * 1e3, 3),
        "area_nfet_um2": round(area_n, 1), "area_pfet_um2": round(area_p, 1),
        "input_area_um2": round(input_area, 1), "allowance_um2": round(allowance, 1),
        "sigma_mv": round(sigma * 1e3, 4), "three_sigma_mv": round(3 * sigma * 1e3, 4), "at": step_corner,
        "thd_three_sigma_db": round(step_thd_db(3 * sigma), 2),
        "budget_three_sigma_mv": STEP_BUDGET_V * 1e3,
        "area_for_budget_nfet_um2": round(need_n, 0), "area_for_budget_pfet_um2": round(need_p, 0),
        "area_for_budget_um2": round(2 * need_n + 2 * need_p, 0),
        "limited_by": "input fT" if input_area < 0.999 * allowance else "area allowance",
        "met": bool(3 * sigma <= STEP_BUDGET_V),
    }
    # input offset at mid-rail, the greatest sigma over the corners against the aim and the row
    offset_corner = greatest({name: p["offset"]["regions"]["mid"]["total_mv"] for name, p in predicted.items()})
    sigma_greatest = predicted[offset_corner]["offset"]["regions"]["mid"]["total_mv"]
    offset = {
        "sigma_mid_mv": predicted["tt"]["offset"]["regions"]["mid"]["total_mv"],
        "step_sigma_mv": predicted["tt"]["offset"]["step_mv"],
        "greatest_sigma_mid_mv": sigma_greatest, "at": offset_corner,
        "aim_mv": OFFSET_AIM_V * 1e3, "row_max_mv": round(inputs["offset_max"] * 1e3, 6),
        "aim_met": bool(sigma_greatest <= OFFSET_AIM_V * 1e3),
        "row_met": bool(3 * sigma_greatest <= inputs["offset_max"] * 1e3),
    }
    choices = {"gbw_hz": gbw_hz, "tail_units": tail_units, "fold_units": fold_units, "ft_ratio": ft_ratio,
               "input_l_um": INPUT_L_UM, "mirror_ratio": ratio, "stage2_units": stage2_units,
               "cc_target_f": cc_target, "cc_unit_f": unit_c, "load_ohm": inputs["load_ohm"],
               "nulling_gm2": NULLING_GM2, "nulling_tt_ohm": rz_target, "degeneration_v": DEGENERATION_V,
               "fold_r_tt_ohm": r_fold, "top_degeneration_v": TOP_DEGENERATION_V, "top_r_tt_ohm": r_top,
               "source_margin_v": SOURCE_MARGIN_V, "top_source_margin_v": TOP_SOURCE_MARGIN_V,
               "sink_device_sigma_mv": SINK_DEVICE_SIGMA_V * 1e3, "top_device_sigma_mv": TOP_DEVICE_SIGMA_V * 1e3,
               "bias_units": outputs}
    return {**sizes, "choices": choices, "handover": handover, "offset": offset,
            "noise": predicted["tt"].pop("noise"), "predicted": predicted}


def resistor_entry(resistor: dict, l_um: float, count: int, end_a: str, end_b: str) -> dict:
    return {"device": resistor["device"], "w_um": resistor["w_um"], "l_um": l_um, "count": count,
            "ends": [end_a, end_b], "body": "VSS"}


def stack_lengths(c: Corner, sizes: dict, inputs: dict, tail: float, ratio: float) -> None:
    """Lengths of RCN and RCP that put the sink and top devices SOURCE_MARGIN_V and TOP_SOURCE_MARGIN_V above Vdsat
    in the n region, where
    the p pair gives the cascodes its share and the n pair loads the top mirror with its tail."""
    dev, res, resistor = sizes["devices"], sizes["resistors"], inputs["resistor"]
    k = dev["MB1"]["count"]
    i_casc = k * c.unit_a
    i_top = (i_casc + ratio * tail / 2) / k
    mb, mt = dev["MB1"], dev["MT1"]
    for _ in range(40):
        levels = fold_levels(c, sizes, resistor, i_casc / k, i_casc / k, c.unit_a, i_top)
        sink = source_point(c, "nfet", c.unit_a, mb["w_um"] * mb["nf"], mb["l_um"], levels["r_sink"],
                            levels["vds_sink"])
        top = source_point(c, "pfet", i_top, mt["w_um"] * mt["nf"], mt["l_um"], levels["r_top"], levels["vsd_top"])
        miss_n = sink["vdsat"] + SOURCE_MARGIN_V - levels["vds_sink"]
        miss_p = top["vdsat"] + TOP_SOURCE_MARGIN_V - levels["vsd_top"]
        if max(abs(miss_n), abs(miss_p)) < 1e-5:
            break
        res["RCN"]["l_um"] += miss_n / (dev["MCD"]["count"] * c.unit_a * resistor["rs_ohm_per_um"])
        res["RCP"]["l_um"] += miss_p / (dev["MCP"]["count"] * c.unit_a * resistor["rs_ohm_per_um"])
    else:
        raise SizingError(f"{c.name}: RCN and RCP leave the fold sources {miss_n * 1e3:+.1f} and {miss_p * 1e3:+.1f} mV "
                          "off their margins after 40 steps")
    for name in ("RCN", "RCP"):
        res[name]["l_um"] = round(res[name]["l_um"], 2)


def offset_terms(c: Corner, sizes: dict, inputs: dict, pts: dict, sink: dict, tops: dict, r1: float) -> dict:
    """Sigma (mV) of every source of input offset, with the region's total: p with the p pair alone, n with the
    n pair alone, mid at mid-rail with both; and the sigma of the handover step from p to n.

    The fold's sources put a current between the two sides, which reaches the input divided by the region's gm.
    The sinks carry the same current in every region, but the top mirror carries the n pair's tail in the n
    region and gives up the p pair's in the p region, so its share moves with the region (tops: its unit at each
    region's current). pts holds the input devices of each region (p, n, mid_p, mid_n) and the tail current.
    """
    dev, res = sizes["devices"], sizes["resistors"]
    a_vt, a_beta, a_r = inputs["a_vt"], inputs["a_beta"], inputs["a_r"]
    k = dev["MB1"]["count"]

    def area(name: str) -> float:
        d = dev[name]
        return d["w_um"] * d["nf"] * d["l_um"]

    def gm_id(point: dict) -> float:
        return point["gm"] / point["id"]

    def source_currents(unit: dict, kind: str, name: str, resistor: dict) -> tuple[float, float]:
        """Sigma (A) of the side-to-side current that the devices and the resistors of a source put out."""
        device = pair_sigma(a_vt[kind], a_beta[kind], k * area(name), gm_id(unit)) * k * unit["gm_eff"]
        sheet = resistor_sigma(a_r, resistor["w_um"], resistor["l_um"], resistor["count"])
        return device, sheet * k * unit["id"] * (1 - unit["gm_eff"] / unit["gm"])

    pair_p = pair_sigma(a_vt["pfet"], a_beta["pfet"], area("MP1"), gm_id(pts["p"]))
    pair_n = pair_sigma(a_vt["nfet"], a_beta["nfet"], area("MN1"), gm_id(pts["n"]))
    gm = {"p": pts["p"]["gm"], "n": pts["n"]["gm"], "mid": pts["mid_p"]["gm"] + pts["mid_n"]["gm"]}
    sink_device, sink_sheet = source_currents(sink, "nfet", "MB1", res["RB1"])
    currents = {}
    for region in gm:
        top_device, top_sheet = source_currents(tops[region], "pfet", "MT1", res["RT1"])
        currents[region] = {"sink devices": sink_device, "sink resistors": sink_sheet, "top devices": top_device,
                            "top resistors": top_sheet}
    # the second stage's VSG error moves OUT1, which the first stage's gain divides
    stage2 = a_vt["pfet"] / math.sqrt(2 * area("M2") * dev["M2"]["count"])
    pairs = {"p": {"p pair": pair_p}, "n": {"n pair": pair_n},
             "mid": {"p pair": pair_p * pts["mid_p"]["gm"] / gm["mid"], "n pair": pair_n * pts["mid_n"]["gm"] / gm["mid"]}}
    regions = {}
    for region, g in gm.items():
        terms = {**pairs[region], **{name: i / g for name, i in currents[region].items()},
                 "second stage": stage2 / (g * r1)}
        regions[region] = {"terms_mv": {name: round(v * 1e3, 5) for name, v in terms.items()},
                           "total_mv": round(math.sqrt(sum(v * v for v in terms.values())) * 1e3, 5),
                           "leading": greatest(terms)}

    # The step is the n region's offset less the p region's. Each fold source counts once, with its n-region
    # share less its p-region share. The n pair's gm also moves with the mismatch of the switch's mirror MMD/MMO,
    # which scales the whole n-region offset.
    step_terms = {"n pair": pair_n, "p pair": pair_p}
    for name in currents["n"]:
        step_terms[name] = abs(currents["n"][name] / gm["n"] - currents["p"][name] / gm["p"])
    mmd, mmo = dev["MMD"], dev["MMO"]
    mirror = c.point("nfet", pts["tail"], mmd["w_um"], mmd["l_um"],
                     vds=diode_vgs(c, "nfet", pts["tail"], mmd["w_um"], mmd["l_um"]))
    split = (gm_id(mirror) * a_vt["nfet"] * math.sqrt((1 / area("MMD") + 1 / area("MMO")) / 2))
    step_terms["n tail mirror"] = regions["n"]["total_mv"] * 1e-3 * split
    fold = math.sqrt(sum(i * i for i in currents["mid"].values()))
    return {"regions": regions, "fold_current_na": round(fold * 1e9, 4), "fold_current_a": fold,
            "step_terms_mv": {name: round(v * 1e3, 5) for name, v in step_terms.items()},
            "step_mv": round(math.sqrt(sum(v * v for v in step_terms.values())) * 1e3, 5)}


def gate_noise(kind: str, w_um: float, l_um: float, point: dict, fit: dict) -> tuple[noise.Density, bool]:
    """The device's input-referred gate noise, and whether its gm/ID lay past the fit's range. Past the range
    (deep weak inversion) the coefficients are taken at its edge."""
    low, high = fit["devices"][kind]["gm_id_range"]
    gm_id = point["gm"] / point["id"]
    held = min(max(gm_id, low), high)
    return noise.gate_density(kind, w_um=w_um, l_um=l_um, gm_id=held, gm=point["gm"], data=fit), held != gm_id


def noise_terms(sizes: dict, inputs: dict, pts: dict, sink: dict, tops: dict) -> dict:
    """Input noise of each source at NOISE_SPOT_HZ (nV/rtHz) and over NOISE_BAND_HZ (uVrms), in the p and n
    regions and at mid-rail. A fold source's unit puts out its device's gate noise times gm_eff^2 and its
    resistor's 4 k T R times (g gm_eff / gm)^2, g being gm with the nfet's gmbs; the kit's res_xhigh_po has no
    flicker term. Both sides of each source count, uncorrelated."""
    dev, res, fit = sizes["devices"], sizes["resistors"], inputs["noise"]
    k = dev["MB1"]["count"]
    four_kt = 4 * noise.thermal_energy(fit["temp_c"])
    past = []

    def width(name: str) -> float:
        return dev[name]["w_um"] * dev[name]["nf"]

    def device(kind: str, name: str, point: dict) -> noise.Density:
        density, held = gate_noise(kind, width(name), dev[name]["l_um"], point, fit)
        if held:
            past.append(name)
        return density

    def source(kind: str, name: str, unit: dict) -> tuple[noise.Density, noise.Density]:
        g = unit["gm"] + unit["gmbs"]
        r = unit["r_ohm"]
        device_part = device(kind, name, unit).scaled(2 * k * unit["gm_eff"] ** 2)
        resistor_part = noise.Density(((2 * k * four_kt * r * (g * unit["gm_eff"] / unit["gm"]) ** 2, 0.0),))
        return device_part, resistor_part

    gm = {"p": pts["p"]["gm"], "n": pts["n"]["gm"], "mid": pts["mid_p"]["gm"] + pts["mid_n"]["gm"]}
    pair = {"p": {"p pair": device("pfet", "MP1", pts["p"]).scaled(2)},
            "n": {"n pair": device("nfet", "MN1", pts["n"]).scaled(2)},
            "mid": {"p pair": device("pfet", "MP1", pts["mid_p"]).scaled(2 * (pts["mid_p"]["gm"] / gm["mid"]) ** 2),
                    "n pair": device("nfet", "MN1", pts["mid_n"]).scaled(2 * (pts["mid_n"]["gm"] / gm["mid"]) ** 2)}}
    sink_device, sink_resistor = source("nfet", "MB1", sink)
    regions = {}
    for region, g in gm.items():
        top_device, top_resistor = source("pfet", "MT1", tops[region])
        currents = {"sink devices": sink_device, "sink resistors": sink_resistor, "top devices": top_device,
                    "top resistors": top_resistor}
        terms = {**pair[region], **{name: d.scaled(1 / g ** 2) for name, d in currents.items()}}
        total = sum(terms.values(), noise.Density(()))
        regions[region] = {
            "spot_nv_rthz": {name: round(math.sqrt(d.at(NOISE_SPOT_HZ)) * 1e9, 3) for name, d in terms.items()},
            "band_uvrms": {name: round(math.sqrt(d.integral(*NOISE_BAND_HZ)) * 1e6, 4) for name, d in terms.items()},
            "total_spot_nv_rthz": round(math.sqrt(total.at(NOISE_SPOT_HZ)) * 1e9, 3),
            "total_band_uvrms": round(math.sqrt(total.integral(*NOISE_BAND_HZ)) * 1e6, 4),
            "leading": greatest({name: d.integral(*NOISE_BAND_HZ) for name, d in terms.items()}),
        }
    return {"regions": regions, "spot_hz": NOISE_SPOT_HZ, "band_hz": list(NOISE_BAND_HZ), "fit_temp_c": fit["temp_c"],
            "gm_id_past_fit": sorted(set(past))}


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
    resistor = inputs["resistor"]
    i_top = (i_casc + n["id"]) / k
    levels = fold_levels(c, sizes, resistor, i_casc / k, i_casc / k, c.unit_a, i_top)
    out1 = c.vdd - c.unit_vgs("pfet", c.unit_a * 1.0)
    mb, mt = dev["MB1"], dev["MT1"]
    sink = source_point(c, "nfet", c.unit_a, mb["w_um"] * mb["nf"], mb["l_um"], levels["r_sink"], levels["vds_sink"])
    top = source_point(c, "pfet", i_top, mt["w_um"] * mt["nf"], mt["l_um"], levels["r_top"], levels["vsd_top"])
    fb, ft = levels["fb"], c.vdd - levels["ft_drop"]
    ncas = c.point("nfet", i_casc / k, un["w_um"], un["l_um"], vds=_clamp(out1 - fb, 0.1, 3.6), vsb=fb)
    pcas = c.point("pfet", i_casc / k, up["w_um"], up["l_um"], vds=_clamp(ft - out1, 0.1, 3.6))
    r_down = k * ncas["gm"] / (k * ncas["gds"]) / (k / sink["r_out"] + p["gds"])
    r_up = k * pcas["gm"] / (k * pcas["gds"]) / (k / top["r_out"] + n["gds"])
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
    # the mirror's node: the diode side's output gm against the gates of both sides and the cascodes' drains
    p_mirror = k * top["gm_eff"] / (2 * k * top["cgg"] + k * (ncas["cgd"] + pcas["cgd"]))
    p_input = INPUT_LAG_FACTOR * min(p["gm"] / p["cgg"], n["gm"] / n["cgg"])
    # nulling pfet at the corner; z is negative for a left-half-plane zero
    rz = 1 / nulling_conductance(c, dev["MRZ"]["w_um"])
    z = 1 / ((cc + k2 * m2["cgd"]) * (1 / gm2 - rz))
    p_nulling = 1 / (rz * c1)
    # The input devices' feed-forward lags the loop like a pole but leaves the zeros of H nearly where the
    # two-pole model puts them, so the model keeps the Miller and fold poles and the lag counts for the margin.
    # So does the mirror's doublet (its pole, and a zero at twice it), whose lag well below them is that of a pole
    # at twice the mirror's pole.
    p2 = 1 / (1 / p_miller + 1 / p_fold + 1 / p_nulling)
    p2_lag = 1 / (1 / p2 + 1 / p_input + 1 / (2 * p_mirror))
    gbw = gm1 / cc / (2 * math.pi)
    p1 = 2 * math.pi * gbw / a0

    # handover: centre, fold contribution to the step, and the pairs' gm in each region
    p_only = input_points(c, sizes, vref - 0.3, tail, (tail / 2, tail / 2))
    n_only = input_points(c, sizes, vref + 0.3, tail, (ratio * tail / 2, ratio * tail / 2))
    gm_p, gm_n = p_only["p"]["gm"], n_only["n"]["gm"]
    centre = math.log(2) * p["id"] / p["gm"]
    tops = {"mid": top}
    for region, current in (("p", i_sink - p_only["p"]["id"]), ("n", i_sink + n_only["n"]["id"])):
        tops[region] = source_point(c, "pfet", current / k, mt["w_um"] * mt["nf"], mt["l_um"], levels["r_top"],
                                    levels["vsd_top"])
    regions = {"p": p_only["p"], "n": n_only["n"], "mid_p": p, "mid_n": n, "tail": tail}
    offset = offset_terms(c, sizes, inputs, regions, sink, tops, r1)
    # the noise fit holds at its own temperature only, so the table is made at tt
    input_noise = noise_terms(sizes, inputs, regions, sink, tops) if c.name == "tt" else None

    return {
        "vdd_v": c.vdd, "unit_ua": round(c.unit_a * 1e6, 4), "tail_ua": round(tail * 1e6, 4),
        "stage2_ua": round(i2 * 1e6, 3), "supply_ua": round((tail + k * c.unit_a * 2 + i2) * 1e6, 3),
        "gm1_us": round(gm1 * 1e6, 4), "gm2_us": round(gm2 * 1e6, 3), "r1_gohm": round(r1 * 1e-9, 4),
        "r2_kohm": round(r2 * 1e-3, 2), "cc_pf": round(cc * 1e12, 4), "c1_pf": round(c1 * 1e12, 4),
        "c2_pf": round(c2 * 1e12, 4), "gbw_hz": round(gbw, 1), "a0_db": round(20 * math.log10(a0), 2),
        "p2_over_gbw": round(p2 / (2 * math.pi * gbw), 2), "lag_pole_over_gbw": round(p2_lag / (2 * math.pi * gbw), 2),
        "z_over_gbw": round(z / (2 * math.pi * gbw), 2),
        "poles_rad_s": {"miller": p_miller, "fold": p_fold, "nulling": p_nulling, "input": p_input, "mirror": p_mirror},
        "rz_ohm": round(rz, 1),
        "vds_sink_v": round(levels["vds_sink"], 4), "vsd_top_v": round(levels["vsd_top"], 4),
        "sink_margin_v": round(levels["vds_sink"] - sink["vdsat"], 4),
        "top_margin_v": round(levels["vsd_top"] - top["vdsat"], 4),
        "vcn_v": round(levels["vcn"], 4), "vcp_v": round(c.vdd - levels["vcp_drop"], 4),
        "vbf_v": round(sink["v_source"] + sink["vgs"], 4), "out1_v": round(out1, 4),
        "sink_gm_id": round(sink["gm"] / sink["id"], 3), "top_gm_id": round(top["gm"] / top["id"], 3),
        "sink_gm_eff_id": round(sink["gm_eff"] / sink["id"], 3), "top_gm_eff_id": round(top["gm_eff"] / top["id"], 3),
        "mirror_pole_over_gbw": round(p_mirror / (2 * math.pi * gbw), 2),
        "offset": {key: value for key, value in offset.items() if key != "fold_current_a"},
        **({"noise": input_noise} if input_noise else {}),
        "model": {"a0": a0, "p1_rad_s": p1, "p2_rad_s": p2, "z_rad_s": z},
        "handover": {"centre_above_ref_v": round(centre, 4), "gm_p_only_us": round(gm_p * 1e6, 4),
                     "gm_n_only_us": round(gm_n * 1e6, 4), "gm_ratio_n_p": round(gm_n / gm_p, 4)},
        "checks": {
            "dc_gain": bool(20 * math.log10(a0) >= DC_GAIN_DB),
            "second_pole": bool(p2_lag >= SECOND_POLE_RATIO * 2 * math.pi * gbw),
            "handover_centre": bool(centre <= HANDOVER_CENTRE_V),
            "mirror_pole": bool(p_mirror >= MIRROR_POLE_RATIO * 2 * math.pi * gbw),
            "source_margin": bool(min(levels["vds_sink"] - sink["vdsat"], levels["vsd_top"] - top["vdsat"]) >= 0),
        },
    }


def format_table(sizes: dict) -> str:
    lines = [f"{'corner':<7} {'tail uA':>8} {'gm1 uS':>8} {'Cc pF':>7} {'GBW kHz':>8} {'A0 dB':>7} {'lag/GBW':>7} "
             f"{'z/GBW':>7} {'centre mV':>9} {'gm n/p':>7}"]
    for name, p in sizes["predicted"].items():
        lines.append(f"{name:<7} {p['tail_ua']:>8.3f} {p['gm1_us']:>8.3f} {p['cc_pf']:>7.3f} {p['gbw_hz'] / 1e3:>8.1f} "
                     f"{p['a0_db']:>7.1f} {p['lag_pole_over_gbw']:>7.2f} {p['z_over_gbw']:>7.2f} "
                     f"{p['handover']['centre_above_ref_v'] * 1e3:>9.1f} {p['handover']['gm_ratio_n_p']:>7.3f}")
    tt = sizes["predicted"]["tt"]
    names = list(tt["offset"]["regions"]["mid"]["terms_mv"])
    lines.append("")
    lines.append(f"input offset sigma at tt (mV) {'p region':>9} {'n region':>9} {'mid-rail':>9} {'step':>9}")
    for name in names + ["n tail mirror"]:
        cells = [tt["offset"]["regions"][r]["terms_mv"].get(name) for r in ("p", "n", "mid")]
        cells.append(tt["offset"]["step_terms_mv"].get(name))
        lines.append(f"  {name:<27} " + " ".join(f"{v:>9.4f}" if v is not None else f"{'':>9}" for v in cells))
    totals = [tt["offset"]["regions"][r]["total_mv"] for r in ("p", "n", "mid")] + [tt["offset"]["step_mv"]]
    lines.append(f"  {'total':<27} " + " ".join(f"{v:>9.4f}" for v in totals))
    lines.append(f"  leading at mid-rail: {tt['offset']['regions']['mid']['leading']}")
    o = sizes["offset"]
    lines.append(f"greatest mid-rail sigma {o['greatest_sigma_mid_mv']:.3f} mV ({o['at']}), 3 sigma "
                 f"{3 * o['greatest_sigma_mid_mv']:.3f} mV against the row's {o['row_max_mv']:g} mV, aim "
                 f"{o['aim_mv']:g} mV at 1 sigma")
    n = sizes["noise"]
    lines.append("")
    lines.append(f"input noise at tt, {n['spot_hz']:g} Hz (nV/rtHz) and {n['band_hz'][0]:g} Hz to "
                 f"{n['band_hz'][1]:g} Hz (uVrms), p / n / mid")
    for name in n["regions"]["mid"]["spot_nv_rthz"]:
        spot = [n["regions"][r]["spot_nv_rthz"].get(name) for r in ("p", "n", "mid")]
        band = [n["regions"][r]["band_uvrms"].get(name) for r in ("p", "n", "mid")]
        lines.append(f"  {name:<16} " + " ".join(f"{v:>7.2f}" if v is not None else f"{'':>7}" for v in spot)
                     + "   " + " ".join(f"{v:>7.3f}" if v is not None else f"{'':>7}" for v in band))
    lines.append(f"  {'total':<16} " + " ".join(f"{n['regions'][r]['total_spot_nv_rthz']:>7.2f}" for r in ("p", "n", "mid"))
                 + "   " + " ".join(f"{n['regions'][r]['total_band_uvrms']:>7.3f}" for r in ("p", "n", "mid")))
    lines.append(f"  leading at mid-rail: {n['regions']['mid']['leading']}")
    if n["gm_id_past_fit"]:
        lines.append(f"  gm/ID past the noise fit, taken at its edge: {', '.join(n['gm_id_past_fit'])}")
    lines.append("")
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
