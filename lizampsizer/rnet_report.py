"""scamp_rnet over the specification's corners, schematic and extracted: `make rnet-report`.

Runs benches/rnet_dc.sp once per corner and netlist (ten ngspice runs, one thread
each, each in its own folder build/runs/rnet_dc-XXXX), then one run of a single
unit at -40, 27 and 85 C at tt, and writes doc/scamp_rnet.md.

    python3 -m lizampsizer.rnet_report --out doc/scamp_rnet.md

The specification's corners combine a fet corner with res and cap corners
(ss: res and cap high; ff: low). The kit's library has no such section (ss is
nominal res and cap; hh is tt fets), so corner_models() builds it from the kit's
own section: the fet corner's lines, with the res and cap parameter and rescap
files swapped for the high or low ones, every file the kit's own.
"""

from __future__ import annotations

import argparse
import json
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spice

REPO = Path(__file__).resolve().parents[1]
BENCH = REPO / "benches" / "rnet_dc.sp"
SIZES = REPO / "design" / "scamp_rnet.sizes.json"
LIMITS = REPO / "signoff" / "scamp.limits.toml"
NETLISTS = {
    "schematic": REPO / "build" / "netlist" / "scamp_rnet.spice",
    "extracted": REPO / "build" / "extracted" / "scamp_rnet.spice",
}
CELL = "scamp_rnet"
COMMAND = "make rnet-report"
DUT_FILE = "rnet_dut.spice"  # the wrapper the bench includes
FIGURES = ("r1_ohm", "r2_ohm", "r3_ohm", "r4_ohm", "r2_over_r1", "g_main", "x_over_inp")
RESISTORS = ("R1", "R2", "R3", "R4")
# The specification row that G feeds; its limits are read from the limits file.
MAIN_CL_GAIN_ROW = "main_cl_gain"
TC_TEMPS_C = (-40.0, 27.0, 85.0)
TC_BIAS_V = (1.70, 1.60)  # the unit's ends, as in the bench; body at 0 V

_TEMP_LINE = re.compile(r"^Doing analysis at TEMP = (\S+)", re.MULTILINE)


class RnetError(RuntimeError):
    """A corner, netlist or kit file that the report cannot use; the message names it."""


# --- corners ------------------------------------------------------------------


def load_limits(path: Path = LIMITS) -> dict:
    with open(path, "rb") as f:
        return tomllib.load(f)


def load_corners(path: Path = LIMITS) -> list[dict]:
    corners = load_limits(path).get("corner", [])
    if not corners:
        raise RnetError(f"{path} has no [[corner]]")
    for c in corners:
        for key in ("name", "process", "temp"):
            if key not in c:
                raise RnetError(f"{path}: corner {c.get('name', '?')} has no {key}")
        if ("res" in c) != ("cap" in c):
            raise RnetError(f"{path}: corner {c['name']} gives one of res and cap; sky130 needs both or neither")
    return corners


def kit_section(kit: str, process: str) -> list[str]:
    """The lines of the kit library's `.lib PROCESS` section, without .lib and .endl."""
    text = spice.kit_lib(kit).read_text(errors="replace")
    m = re.search(rf"^\.lib {re.escape(process)}\s*$(.*?)^\.endl {re.escape(process)}\s*$", text,
                  flags=re.MULTILINE | re.DOTALL)
    if not m:
        raise RnetError(f"kit {kit}: no section .lib {process} in {spice.kit_lib(kit)}")
    return [ln for ln in m.group(1).splitlines() if ln.strip() and not ln.startswith("*")]


def corner_models(corner: dict, kit: str = "sky130A") -> str:
    """Model lines of a corner: `.lib LIB PROCESS`, or the kit section with res and cap swapped.

    Every swap must hit exactly one line, and every file must exist, or RnetError:
    a kit whose sections are laid out otherwise fails here, not in a wrong corner.
    """
    lib = spice.kit_lib(kit)
    process = corner["process"]
    spice.check_corner(kit, process)
    if "res" not in corner:
        return f".lib {lib} {process}"
    res, cap = corner["res"], corner["cap"]
    for what, val in (("res", res), ("cap", cap)):
        if val not in ("low", "high"):
            raise RnetError(f"corner {corner['name']}: {what} = {val!r}; sky130 has low and high")
    swaps = {
        "continuous/parameters_res_nom.spice": f"continuous/parameters_res_{res}.spice",
        "continuous/parameters_cap_nom.spice": f"continuous/parameters_cap_{cap}.spice",
        "rescap/res_typical__cap_typical.spice": f"rescap/res_{res}__cap_{cap}.spice",
        "rescap/res_typical__cap_typical__lin.spice": f"rescap/res_{res}__cap_{cap}__lin.spice",
    }
    out = [f"* corner {corner['name']}: the kit's .lib {process} with res {res} and cap {cap}"
           " (rnet_report.corner_models)"]
    hits = dict.fromkeys(swaps, 0)
    for line in kit_section(kit, process):
        m = re.match(r"^\.include\s+\"?([^\"\s]+)\"?\s*$", line)
        if not m:
            out.append(line)
            continue
        rel = m.group(1)
        if rel in swaps:
            hits[rel] += 1
            rel = swaps[rel]
        path = lib.parent / rel
        if not path.is_file():
            raise RnetError(f"corner {corner['name']}: kit file {path} is missing")
        out.append(f".include {path}")
    for old, n in hits.items():
        if n != 1:
            raise RnetError(f"kit {kit}: .lib {process} includes {old} {n} times, not once; corner {corner['name']}"
                            " cannot be composed")
    return "\n".join(out)


# --- netlists -------------------------------------------------------------------


def check_netlist(path: Path, ports: list[str]) -> None:
    """The netlist exists and defines scamp_rnet with the sizes file's port order."""
    path = Path(path)
    if not path.is_file():
        raise RnetError(f"netlist {path} is missing (make views; signoff extract signoff/scamp.toml {CELL})")
    heads = re.findall(rf"^\.subckt\s+{CELL}\b(.*)$", path.read_text(errors="replace"),
                       flags=re.MULTILINE | re.IGNORECASE)
    if len(heads) != 1:
        raise RnetError(f"netlist {path}: {len(heads)} definitions of .subckt {CELL}, want 1")
    got = [p for p in heads[0].split() if "=" not in p]
    if [p.upper() for p in got] != [p.upper() for p in ports]:
        raise RnetError(f"netlist {path}: .subckt {CELL} ports {' '.join(got)}, the bench drives {' '.join(ports)}")


# --- one ngspice run ------------------------------------------------------------


def parse_log(log: str, figures: tuple[str, ...] | list[str], temps_c: list[float], where: str) -> dict[str, float]:
    """Every figure as a finite float, and each analysis at the temperature asked for; else SpiceError."""
    err = spice.error_line(log)
    if err:
        raise spice.SpiceError(f"{where}: {err}")
    seen = [float(t) for t in _TEMP_LINE.findall(log)]
    if len(seen) != len(temps_c) or any(abs(a - b) > 1e-6 for a, b in zip(seen, temps_c)):
        raise spice.SpiceError(f"{where}: analyses at TEMP {seen}, asked for {list(temps_c)}")
    return spice.figures_of(log, figures, where)


def run_ngspice(name: str, deck: str, dut: str, figures, temps_c: list[float], *,
                netlist: Path | None = None, runs_dir: Path | None = None) -> tuple[dict[str, float], Path]:
    """One ngspice process, one thread, in a fresh build/runs/NAME-XXXX; (figures, run folder).

    deck is run as written; dut is written beside it as rnet_dut.spice. A netlist
    given is copied into the folder first, so the run keeps what it simulated.
    """
    files = {}
    if netlist is not None:
        files["dut_netlist.spice"] = Path(netlist).read_text()
        dut = f"{dut}\n.include dut_netlist.spice"
    files[DUT_FILE] = dut.rstrip() + "\n"
    log, run_dir = spice.run_files(name, deck, files, runs_dir=runs_dir)
    where = f"{run_dir / (name + '.spice')} (log {run_dir / 'ngspice.log'})"
    return parse_log(log, figures, temps_c, where), run_dir


def run_bench(netlist: Path, corner: dict, *, kit: str = "sky130A", ports: list[str] | None = None,
              bench: Path = BENCH, runs_dir: Path | None = None) -> dict[str, float]:
    """The bench's figures for one netlist at one corner (its process, res, cap and temp)."""
    ports = ports or ["INP", "X", "V0", "OUT", "M", "REF", "VSS"]
    check_netlist(netlist, ports)
    dut = f"{corner_models(corner, kit)}\n.temp {float(corner['temp']):g}"
    figs, _ = run_ngspice("rnet_dc", Path(bench).read_text(), dut, FIGURES, [float(corner["temp"])],
                          netlist=Path(netlist), runs_dir=runs_dir)
    return figs


# --- temperature of one unit ----------------------------------------------------


def _tag(t: float) -> str:
    return f"m{-t:g}c" if t < 0 else f"{t:g}c"


def kit_tc(kit: str = "sky130A") -> dict[str, float]:
    """tc1, tc2 and tnom of the res_xhigh_po body and heads at nominal rs, from the kit's text.

    The body's tc1 is an expression of the sheet resistance; its numbers are read,
    and any other form of the lines is an error (the hand value holds for these).
    """
    combined = spice.kit_lib(kit).parent
    model = (combined / "continuous" / "models_resistors.spice").read_text(errors="replace")
    start = model.find(".subckt  sky130_fd_pr__res_xhigh_po ")
    sub = model[start:model.find(".ends", start)] if start >= 0 else ""
    num = r"([-+]?[\d.]+(?:e[-+]?\d+)?)"
    body = re.search(rf"^\.model resbody r tc1 = \{{{num}-{num}\*sw_sky130_fd_pr__res_xhigh_po_rs\}}"
                     r" tc2 = (\S+) tnom = (\S+)\s*$", sub, flags=re.MULTILINE)
    head = re.search(r"^\.model reshead r tc1 = (\S+) tc2 = (\S+) tnom = (\S+)\s*$", sub, flags=re.MULTILINE)
    rs = re.search(r"sw_sky130_fd_pr__res_xhigh_po_rs = \{(\S+?)\+",
                   (combined / "continuous" / "parameters_res_nom.spice").read_text(errors="replace"))
    if not (body and head and rs):
        raise RnetError(f"kit {kit}: the res_xhigh_po resbody/reshead model lines or its nominal rs are not as"
                        " rnet_report.kit_tc reads them")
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


def tc_deck(device: str, l_um: float, r_ref: float, tc: dict) -> str:
    """One unit (body and heads apart), a plain resistor with the body's tc, and the same as r={expr with v()}."""
    hi, lo = TC_BIAS_V
    lines = [
        "* rnet_tc: one res_xhigh_po unit at -40, 27 and 85 C, tt; generated by lizampsizer/rnet_report.py",
        f".include {DUT_FILE}",
        f"Vua ua 0 {hi:g}",
        f"Vub ub 0 {lo:g}",
        f"Xu ua ub 0 {device} l={l_um:g} mult=1 m=1",
        "* What the body's model gives a resistor of a fixed value ...",
        f"Vp p 0 {hi - lo:g}",
        f"Rplain p 0 rtc_body {r_ref:.2f}",
        "* ... and a resistor whose r is an expression of a node voltage, as the kit's body is.",
        f"Vq q 0 {hi - lo:g}",
        f"Rexpr q 0 rtc_body r={{{r_ref:.2f}*(1+0*v(q))}}",
        f".model rtc_body r tc1={tc['body_tc1']:.6g} tc2={tc['body_tc2']:.6g} tnom={tc['body_tnom']:g}",
        ".control",
    ]
    for t in TC_TEMPS_C:
        s = _tag(t)
        lines += [
            f"option temp={t:g}",
            "op",
            f"let r_unit_{s} = (v(ua) - v(ub)) / (-i(Vua))",
            f"let r_body_{s} = (v(xu.x0.t1) - v(xu.x0.t2)) / (-i(Vua))",
            f"let r_plain_{s} = v(p) / (-i(Vp))",
            f"let r_expr_{s} = v(q) / (-i(Vq))",
        ]
        lines += [f"print {k}_{s}" for k in ("r_unit", "r_body", "r_plain", "r_expr")]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def tc_figures() -> list[str]:
    return [f"{k}_{_tag(t)}" for t in TC_TEMPS_C for k in ("r_unit", "r_body", "r_plain", "r_expr")]


def run_tc(sizes: dict, corners: list[dict], *, runs_dir: Path | None = None) -> dict:
    """The unit over temperature at tt against the hand value with the model's tc1 and tc2."""
    kit = sizes["kit"]
    tt = next((c for c in corners if c["name"] == "tt"), None)
    if tt is None or "res" in tt:
        raise RnetError("the limits file has no tt corner of nominal res and cap")
    tc = kit_tc(kit)
    r_ref = sizes["unit"]["r_ohm"]
    figs, _ = run_ngspice("rnet_tc", tc_deck(sizes["device"], sizes["unit"]["l_um"], r_ref, tc),
                          corner_models(tt, kit), tc_figures(), list(TC_TEMPS_C), runs_dir=runs_dir)

    def f_b(t: float) -> float:
        return tc_factor(tc["body_tc1"], tc["body_tc2"], tc["body_tnom"], t)

    def f_h(t: float) -> float:
        return tc_factor(tc["head_tc1"], tc["head_tc2"], tc["head_tnom"], t)

    # The model's r values hold at tnom. ngspice keeps the body at that value at
    # every temperature (the finding), so the body it gives is its tnom value; the
    # heads it does scale, so their tnom value is the 27 C one over their factor.
    t0 = 27.0
    body_tnom = figs[f"r_body_{_tag(t0)}"]
    heads_tnom = (figs[f"r_unit_{_tag(t0)}"] - body_tnom) / f_h(t0)
    rows = []
    for t in TC_TEMPS_C:
        s = _tag(t)
        rows.append({
            "temp_c": t,
            "unit": figs[f"r_unit_{s}"],
            "body": figs[f"r_body_{s}"],
            "hand_tc": body_tnom * f_b(t) + heads_tnom * f_h(t),
            "hand_heads_only": body_tnom + heads_tnom * f_h(t),
            "plain": figs[f"r_plain_{s}"],
            "plain_hand": r_ref * f_b(t),
            "expr": figs[f"r_expr_{s}"],
        })
    return {"tc": tc, "r_ref": r_ref, "rows": rows}


# --- hand values and the report -------------------------------------------------


def hand_tt(sizes: dict) -> dict[str, float]:
    """units * unit r_ohm (the sizes file's tt, 27 C fit), and the ratios they give."""
    r = {n: sizes["resistors"][n]["units"] * sizes["unit"]["r_ohm"] for n in RESISTORS}
    return {"r1_ohm": r["R1"], "r2_ohm": r["R2"], "r3_ohm": r["R3"], "r4_ohm": r["R4"],
            "r2_over_r1": r["R2"] / r["R1"], "g_main": 1 + r["R4"] / r["R3"],
            "x_over_inp": r["R2"] / (r["R1"] + r["R2"])}


def _row(label: str, f: dict) -> str:
    return (f"| {label} | {f['r1_ohm']:.0f} | {f['r2_ohm']:.0f} | {f['r3_ohm']:.0f} | {f['r4_ohm']:.0f} |"
            f" {f['r2_over_r1']:.6f} | {f['g_main']:.5f} | {f['x_over_inp']:.6f} |")


def _corner_words(c: dict) -> str:
    if "res" in c:
        return (f"fets {c['process']}, res {c['res']}, cap {c['cap']}: kit section {c['process']}"
                f" with the res_{c['res']} and cap_{c['cap']} files")
    return f"fets {c['process']}, res and cap nominal: kit section {c['process']}"


def ngspice_version() -> str:
    """"ngspice-45" or the like, from `ngspice -v`; "ngspice" when it prints no version."""
    try:
        out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60).stdout
    except (OSError, subprocess.TimeoutExpired):
        return "ngspice"
    m = re.search(r"\bngspice-(\S+)", out)
    return f"ngspice {m.group(1)}" if m else "ngspice"


def render(sizes: dict, corners: list[dict], results: dict, tc: dict, limits: dict, version: str = "ngspice") -> str:
    row = next((s for s in limits.get("spec", []) if s.get("name") == MAIN_CL_GAIN_ROW), None)
    if row is None:
        raise RnetError(f"the limits file has no spec row {MAIN_CL_GAIN_ROW}")
    gmin, gmax = row["min"], row["max"]
    hand = hand_tt(sizes)
    unit = sizes["unit"]
    counts = ", ".join(f"{n} {sizes['resistors'][n]['units']}" for n in RESISTORS)
    tt_s = results[("tt", "schematic")]
    sub_term = tt_s["r4_ohm"] / hand["r4_ohm"] - 1
    L = []
    L += [
        "# scamp_rnet over corners: schematic and extracted",
        "",
        f"Written by `{COMMAND}` (lizampsizer/rnet_report.py, bench benches/rnet_dc.sp); do not edit, run it again.",
        f"Every number below comes from that command: one {version} run per corner and netlist, one thread, each in",
        "build/runs/rnet_dc-*, and one run build/runs/rnet_tc-* for the temperature table.",
        "",
        f"Netlists: schematic build/netlist/{CELL}.spice (xschem); extracted build/extracted/{CELL}.spice",
        f"(`signoff extract signoff/scamp.toml {CELL}`, flat, wiring capacitances only, so DC sees the devices' l).",
        f"Sizes: {sizes['device']}, unit l = {unit['l_um']:g} um, {unit['r_ohm']:g} ohm (tt, 27 C, 0.1 V across,"
        " r1 end and body",
        f"at 0 V); units {counts}.",
        "",
        "Bias: 0.1 V across each resistor, its ends at 1.60 and 1.70 V, VSS (body) at 0 V. R1..R4 come from one op",
        "with every port driven (X and M at 1.60 V, INP, V0, OUT and REF at 1.70 V), each from the current of the",
        "source at its outer end, so each resistor is measured alone. X/INP comes from a second instance with X free,",
        "INP at 1.70 V and V0 at 1.60 V: (V(X) - V(V0)) / (V(INP) - V(V0)), V0 the divider's 0. The model's substrate",
        f"term makes a unit {sub_term:+.3%} off the sizes fit, which had one end and the body at 0 V;",
        "its voltage term is under 1e-6 at 17 mV a unit.",
        "",
        "## Corners",
        "",
        "| corner | temp (C) | models |",
        "|---|---|---|",
    ]
    for c in corners:
        L.append(f"| {c['name']} | {float(c['temp']):g} | {_corner_words(c)} |")
    L += [
        "",
        "The corners' supplies play no part: the bench has no supply, only the bias above.",
        "",
        "The specification wants ss with res and cap high and ff with res and cap low. The kit's combined library has",
        "no such section: its ss and ff carry nominal res and cap, and hh and ll carry high or low res and cap with tt",
        "fets. Each kit section is the same list of files: fet parameters, res and cap parameters, the models, the fet",
        "corner's legacy files, the rescap files. The report takes the kit's own ss (ff) section and swaps",
        "parameters_res_nom, parameters_cap_nom and rescap/res_typical__cap_typical(__lin) for the high (low) files,",
        "each swap hitting exactly one line (else it fails). Loading hh after ss instead would define every model and",
        "parameter twice, and ss or hh alone is the wrong corner for a bench with fets. For these resistors only the",
        "res files count (sw_polycd of the fet file moves weff by 1e-8 um): ss with res high gives the hh section's",
        "R1..R4 to the ohm (`python3 -m lizampsizer.rnet_report --compare-kit-sections`), ff with res low the ll",
        "section's, and the fets stay the ss (ff) section's own lines.",
        "",
        "## Figures",
        "",
        f"All from `{COMMAND}`. R in ohm; G = 1 + R4/R3; X/INP with V0 as its 0.",
        "",
        "| corner, netlist | R1 | R2 | R3 | R4 | R2/R1 | G | X/INP |",
        "|---|---|---|---|---|---|---|---|",
        _row("hand, sizes file (tt, 27 C)", hand),
    ]
    for c in corners:
        for net in NETLISTS:
            L.append(_row(f"{c['name']}, {net}", results[(c["name"], net)]))
    allf = list(results.values())
    g = [f["g_main"] for f in allf]
    rel = {fig: max(abs(results[(c["name"], "extracted")][fig] / results[(c["name"], "schematic")][fig] - 1)
                    for c in corners) for fig in FIGURES}
    spread = {n: (min(r[f"r{n}_ohm"] for r in allf), max(r[f"r{n}_ohm"] for r in allf)) for n in "1234"}
    L += [
        "",
        f"- Extracted against schematic, largest relative difference over corners: R {max(rel[f] for f in FIGURES[:4]):.1e},"
        f" R2/R1 {rel['r2_over_r1']:.1e},",
        f"  G {rel['g_main']:.1e}, X/INP {rel['x_over_inp']:.1e}. The extracted netlist names some units' terminals the"
        " other way round",
        "  (r1 on the higher end), which moves the substrate term by that much; the wiring adds no DC resistance.",
        f"- tt schematic against the hand value: R1 {tt_s['r1_ohm'] / hand['r1_ohm'] - 1:+.3%},"
        f" R3 {tt_s['r3_ohm'] / hand['r3_ohm'] - 1:+.3%}, R4 {tt_s['r4_ohm'] / hand['r4_ohm'] - 1:+.3%} (the substrate term).",
        f"- R1 over corners and netlists: {spread['1'][0]:.0f} to {spread['1'][1]:.0f} ohm"
        f" ({spread['1'][0] / hand['r1_ohm'] - 1:+.1%} to {spread['1'][1] / hand['r1_ohm'] - 1:+.1%});",
        "  R2, R3 and R4 move by the same factor, so the ratios hold.",
        f"- G over corners and netlists: {min(g):.5f} to {max(g):.5f}, inside {MAIN_CL_GAIN_ROW} ({gmin:g} to {gmax:g} V/V)"
        f" with {min(min(g) - gmin, gmax - max(g)):.3f} V/V to spare."
        if gmin <= min(g) and max(g) <= gmax else
        f"- G over corners and netlists: {min(g):.5f} to {max(g):.5f}, OUTSIDE {MAIN_CL_GAIN_ROW} ({gmin:g} to {gmax:g} V/V).",
        "",
        "| figure | specification row it feeds |",
        "|---|---|",
        f"| G = 1 + R4/R3 | {MAIN_CL_GAIN_ROW}, {gmin:g} to {gmax:g} V/V: the network's part; the row itself is loop.main_cl_gain,"
        " X to OUT at 1 kHz, G times 1/(1 + 1/(A_M F)) of the MainAmp's loop |",
        "| G, X/INP | pred_gains (1 + R4/R3 and H(0) among the tool's predicted DC gains) |",
        "| R2/R1 | pred_zero (the zero of H at -w0 R1/R2) |",
        "| R1 + R2 | none: the source-resistance threshold (R1 + R2)/(A_A0 - 1) of the Rs-sweep report |",
        "",
        "## Temperature",
        "",
    ]
    t = tc["tc"]
    rows = {r["temp_c"]: r for r in tc["rows"]}
    lo, mid, hi = rows[-40.0], rows[27.0], rows[85.0]
    L += [
        f"One run at tt (`{COMMAND}`, build/runs/rnet_tc-*): one unit, l = {unit['l_um']:g} um, ends at"
        f" {TC_BIAS_V[0]:.2f} and {TC_BIAS_V[1]:.2f} V,",
        "body at 0 V, at -40, 27 and 85 C. The kit gives the unit's body (models_resistors.spice, `.model resbody`)",
        f"tc1 = -1.47e-3 - 5e-7 rs = {t['body_tc1']:.3e}/K at rs = {t['rs_nom']:g} ohm/sq, tc2 = {t['body_tc2']:g}/K^2,"
        f" tnom = {t['body_tnom']:g} C,",
        f"and its two heads tc1 = {t['head_tc1']:g}/K, tc2 = {t['head_tc2']:g}/K^2. Hand value: body and heads at tnom,"
        " each times its",
        "1 + tc1 dT + tc2 dT^2. Beside the unit, in the same run, two resistors of the sizes' unit value",
        f"({tc['r_ref']:g} ohm) with the body's tc as their model: a plain one, and one whose r is an expression of a",
        "node voltage, r = {R (1 + 0 v(q))}.",
        "",
        "| temp (C) | unit, ngspice | its body, ngspice | unit, hand with tc | plain R, ngspice | plain R, hand"
        " | expression R, ngspice |",
        "|---|---|---|---|---|---|---|",
    ]
    for r in tc["rows"]:
        L.append(f"| {r['temp_c']:g} | {r['unit']:.1f} | {r['body']:.1f} | {r['hand_tc']:.0f} | {r['plain']:.0f} |"
                 f" {r['plain_hand']:.0f} | {r['expr']:.0f} |")
    body_ohm = max(abs(r["body"] - mid["body"]) for r in tc["rows"])
    body_moves = body_ohm / mid["body"]
    L += [
        "",
        f"- ngspice moves the unit by {lo['unit'] - mid['unit']:+.1f} ohm at -40 C and {hi['unit'] - mid['unit']:+.1f} ohm"
        " at 85 C against 27 C;",
        f"  the heads' tc alone gives {lo['hand_heads_only'] - mid['hand_heads_only']:+.1f} and"
        f" {hi['hand_heads_only'] - mid['hand_heads_only']:+.1f} ohm. The body moves by {body_ohm:.1f} ohm at most.",
        f"- With the body's tc the unit would read {lo['hand_tc']:.0f} ohm at -40 C"
        f" ({lo['hand_tc'] / mid['hand_tc'] - 1:+.1%} against 27 C) and {hi['hand_tc']:.0f} ohm at 85 C"
        f" ({hi['hand_tc'] / mid['hand_tc'] - 1:+.1%}).",
    ]
    if body_moves < 1e-4:
        L += [
            f"- Why: the body is `rbody t1 t2 resbody r = {{... v(t1,t2) ... v(sub,r1) ...}}`. {version} applies a"
            " model's",
            "  tc1 and tc2 to a resistor of fixed value (the plain R meets its hand value) but not to one whose r",
            "  depends on a node voltage (the expression R stays flat). The kit's tracker holds the same report,",
            "  \"ngspice does not apply tc1, tc2 to resistors with equation for r\".",
            "- Meaning: in simulation the corners' temperature does not move these resistors; the res high and low",
            "  parameters do (rs 2000 to 2300 or 1700 ohm/sq, the +15 % and -15 % of the figures). R2/R1 and R4/R3 do",
            "  not depend on it, since all units share one body model and one temperature. Absolute values do, and",
            "  with them the current into R1 + R2 and the AddAmp's load: with the body's tc they would read"
            f" {hi['hand_tc'] / hi['unit'] - 1:+.0%}",
            f"  at 85 C and {lo['hand_tc'] / lo['unit'] - 1:+.0%} at -40 C against what is simulated, on top of the"
            " res corner.",
        ]
    else:
        L += [f"- The body follows temperature in {version}: the finding of ngspice 45 (a flat body) no longer"
              " holds; compare the columns above."]
    L += [
        "",
        "## Checks",
        "",
        "tests/test_rnet_report.py (`python3 -m pytest -q tests/test_rnet_report.py`): the schematic at tt against",
        "units times the unit's r_ohm (1 %) and G against 1.5 (0.5 %), which a swap of R3 and R4 fails (G = 3);",
        "a network of unequal counts (R1 4, R2 8, R3 3, R4 1 units) through the same bench, each resistor against its",
        "own count, which a swapped R1/R2 or R3/R4 sense in the bench or its ports fails; the extracted netlist",
        "after its own `signoff extract`, against the same hand values and against the schematic; the file lists of",
        "the composed ss and ff corners against the kit's hh and ll sections; the parser failing on a missing figure,",
        "a garbled value, an error line and a wrong temperature; a missing netlist and a netlist of another port order",
        "failing.",
        "",
    ]
    return "\n".join(L)


# --- command --------------------------------------------------------------------


def compare_kit_sections(sizes: dict, corners: list[dict], netlist: Path, runs_dir: Path | None = None) -> list[str]:
    """R at the composed ss and ff against the kit's hh and ll sections at the same temperature."""
    out = []
    for name, section in (("ss", "hh"), ("ff", "ll")):
        c = next(c for c in corners if c["name"] == name)
        kit_c = {"name": f"{section}@{c['temp']:g}C", "process": section, "temp": c["temp"]}
        a = run_bench(netlist, c, kit=sizes["kit"], ports=sizes["ports"], runs_dir=runs_dir)
        b = run_bench(netlist, kit_c, kit=sizes["kit"], ports=sizes["ports"], runs_dir=runs_dir)
        out.append(f"{name} (composed) against kit section {section}, {c['temp']:g} C: "
                   + ", ".join(f"{k} {a[k]:.6g} / {b[k]:.6g}" for k in FIGURES[:4]))
    return out


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="python3 -m lizampsizer.rnet_report",
                                description="scamp_rnet over corners, schematic and extracted; writes the report.")
    p.add_argument("--out", type=Path, default=REPO / "doc" / "scamp_rnet.md", help="report to write")
    p.add_argument("--sizes", type=Path, default=SIZES)
    p.add_argument("--limits", type=Path, default=LIMITS)
    p.add_argument("--schematic", type=Path, default=NETLISTS["schematic"])
    p.add_argument("--extracted", type=Path, default=NETLISTS["extracted"])
    p.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each (default 2)")
    p.add_argument("--compare-kit-sections", action="store_true",
                   help="only compare the composed ss and ff with the kit's hh and ll sections (4 runs)")
    args = p.parse_args(argv)
    try:
        sizes = json.loads(args.sizes.read_text())
        limits = load_limits(args.limits)
        corners = load_corners(args.limits)
        if args.compare_kit_sections:
            print("\n".join(compare_kit_sections(sizes, corners, args.schematic)))
            return 0
        nets = {"schematic": args.schematic, "extracted": args.extracted}
        for path in nets.values():  # fail before any run
            check_netlist(path, sizes["ports"])
        jobs = [(c, net) for c in corners for net in nets]
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            futs = {(c["name"], net): pool.submit(run_bench, nets[net], c, kit=sizes["kit"], ports=sizes["ports"])
                    for c, net in jobs}
            fut_tc = pool.submit(run_tc, sizes, corners)
            results = {k: f.result() for k, f in futs.items()}
            tc = fut_tc.result()
        text = render(sizes, corners, results, tc, limits, ngspice_version())
    except (RnetError, spice.SpiceError, spice.KitError, OSError, KeyError, ValueError) as exc:
        print(f"rnet_report: error: {exc}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
