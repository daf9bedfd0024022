"""Facts of the kit's model text that the sizers and reports use: the res_xhigh_po tc and the cap_mim_m3_1 area
term. Each is read from the files under $PDK_ROOT, and a line of another form fails, because the hand values hold
only for these."""

from __future__ import annotations

import re

from . import spice

KIT = "sky130A"
KitError = spice.KitError
_NUMBER = r"([-+]?[\d.]+(?:e[-+]?\d+)?)"


def _continuous(kit: str, name: str) -> str:
    path = spice.kit_lib(kit).parent / "continuous" / name
    try:
        return path.read_text(errors="replace")
    except FileNotFoundError:
        raise KitError(f"kit {kit}: no {path}") from None


# res_xhigh_po
def _xhigh_po(kit: str) -> str:
    """The text of the kit's res_xhigh_po subcircuit, empty when the model file lacks it."""
    model = _continuous(kit, "models_resistors.spice")
    start = model.find(".subckt  sky130_fd_pr__res_xhigh_po ")
    return model[start:model.find(".ends", start)] if start >= 0 else ""


def kit_tc(kit: str = KIT) -> dict[str, float]:
    """tc1, tc2 and tnom of the res_xhigh_po body and heads at nominal rs, as the kit's model text gives them.

    The body's tc1 is an expression of the sheet resistance, taken at its nominal value.
    """
    sub = _xhigh_po(kit)
    body = re.search(rf"^\.model resbody r tc1 = \{{{_NUMBER}-{_NUMBER}\*sw_sky130_fd_pr__res_xhigh_po_rs\}}"
                     r" tc2 = (\S+) tnom = (\S+)\s*$", sub, flags=re.MULTILINE)
    head = re.search(r"^\.model reshead r tc1 = (\S+) tc2 = (\S+) tnom = (\S+)\s*$", sub, flags=re.MULTILINE)
    rs = re.search(r"sw_sky130_fd_pr__res_xhigh_po_rs = \{(\S+?)\+", _continuous(kit, "parameters_res_nom.spice"))
    if not (body and head and rs):
        raise KitError(f"kit {kit}: the res_xhigh_po resbody/reshead model lines or its nominal rs are not as"
                       " kit.kit_tc reads them")
    rs_nom = float(rs.group(1))
    return {
        "rs_nom": rs_nom,
        "body_tc1": float(body.group(1)) - float(body.group(2)) * rs_nom,
        "body_tc2": float(body.group(3)),
        "body_tnom": float(body.group(4)),
        "head_tc1": float(head.group(1)),
        "head_tc2": float(head.group(2)),
        "head_tnom": float(head.group(3)),
    }


def tc_factor(tc1: float, tc2: float, tnom: float, t: float) -> float:
    d = t - tnom
    return 1 + tc1 * d + tc2 * d * d


def res_mismatch(kit: str = KIT) -> float:
    """Relative sigma of one res_xhigh_po body times sqrt(w l) (um), for the body's mismatch term
    rbody0 (1 + sw_mm MC_MM_SWITCH AGAUSS(0, 1, 1) / sqrt(w l mult)) with mismatch_factor at 1."""
    sub = _xhigh_po(kit)
    form = ("rbody = {rbody0*(1+sw_mm_sky130_fd_pr__res_xhigh_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)"
            "/sqrt(w*l*mult))}")
    coefficient = re.search(rf"^\+ sw_mm_sky130_fd_pr__res_xhigh_po = {_NUMBER}", _continuous(kit, "models_global.spice"),
                            flags=re.MULTILINE)
    factor = re.search(rf"^\.param mismatch_factor={_NUMBER}\s*$", _continuous(kit, "sky130.lib.spice"),
                       flags=re.MULTILINE)
    if form not in sub or not coefficient or not factor:
        raise KitError(f"kit {kit}: the res_xhigh_po mismatch term, its coefficient or mismatch_factor is not as"
                       " kit.res_mismatch reads them")
    return float(coefficient.group(1)) * float(factor.group(1))


def res_sheet(res: str = "nom", kit: str = KIT) -> float:
    """Sheet resistance (ohm) of the res_xhigh_po body at a res corner (nom, high or low)."""
    if res not in ("nom", "high", "low"):
        raise KitError(f"res corner {res!r} is not nom, high or low")
    name = f"parameters_res_{res}.spice"
    m = re.search(rf"^\.param sw_sky130_fd_pr__res_xhigh_po_rs = \{{{_NUMBER}\+corner_factor\*{_NUMBER}\}}",
                  _continuous(kit, name), flags=re.MULTILINE)
    if not m:
        raise KitError(f"kit {kit}: no sw_sky130_fd_pr__res_xhigh_po_rs in {name}")
    return float(m.group(1)) + float(m.group(2))


# cap_mim_m3_1
def mim_coefficients(cap: str = "nom", kit: str = KIT) -> dict[str, float]:
    """ca (F/um2) and dw (um) of cap_mim_m3_1 at a cap corner (nom, high or low), from the kit's parameter file."""
    if cap not in ("nom", "high", "low"):
        raise KitError(f"cap corner {cap!r} is not nom, high or low")
    name = f"parameters_cap_{cap}.spice"
    text = _continuous(kit, name)
    values = {}
    for key in ("ca", "dw"):
        # nominal plus corner_factor times the corner's shift, corner_factor being 1 at a corner
        m = re.search(rf"^\.param sw_cap_mim_{key} = \{{{_NUMBER}(?:\+corner_factor\*{_NUMBER})?\}}", text,
                      flags=re.MULTILINE)
        if not m:
            raise KitError(f"kit {kit}: no sw_cap_mim_{key} in {name}")
        values[key] = float(m.group(1)) + (float(m.group(2)) if m.group(2) else 0.0)
    return {"ca_f_per_um2": values["ca"], "dw_um": values["dw"] * 1e6}


def mim_capacitance(w_um: float, l_um: float, coefficients: dict[str, float]) -> float:
    """C = ca (w + dw)(l + dw), the kit model's area term; it has no perimeter term."""
    dw = coefficients["dw_um"]
    return coefficients["ca_f_per_um2"] * (w_um + dw) * (l_um + dw)
