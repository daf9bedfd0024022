"""scamp_rnet over the specification's corners and the crossings, schematic and extracted."""

from __future__ import annotations

import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import runs, spice
from ..kit import kit_tc, tc_factor

REPO = Path(__file__).resolve().parents[2]
CONFIG = Path("signoff/scamp.toml")
CROSSINGS_CONFIG = Path("signoff/scamp_crossings.toml")
LIMITS = Path("signoff/scamp.limits.toml")
SIZES = REPO / "design" / "scamp_rnet.sizes.json"
REPORT = REPO / "doc" / "scamp_rnet.md"
CROSSINGS_CSV = REPO / "doc" / "scamp_rnet.crossings.csv"
RUNS = Path("build/rnet_report")
BENCH = "rnet_dc"
CELL = "scamp_rnet"
COMMAND = "make rnet-report"
CROSSINGS_COMMAND = "make rnet-crossings"
NETLISTS = ("schematic", "extracted")
FIGURES = ("r1_ohm", "r2_ohm", "r3_ohm", "r4_ohm", "r2_over_r1", "g_main", "x_over_inp")
CROSSINGS_HEADER = ["corner", "netlist", *FIGURES]
RESISTORS = ("R1", "R2", "R3", "R4")
MAIN_CL_GAIN_ROW = "main_cl_gain"
TC_TEMPS_C = (-40.0, 27.0, 85.0)
TC_BIAS_V = (1.70, 1.60)


class RnetError(RuntimeError):
    """A netlist kind, kit file or limits file that the report cannot use; the message names it."""


# signoff sim

def run_sim(config: Path, corner: dict, netlist: str, out: Path, ports: list[str], *,
            root: Path = REPO) -> dict[str, float]:
    """rnet_dc at one corner through `signoff sim`, one core; the figures of the run's log."""
    if netlist not in NETLISTS:
        raise RnetError(f"netlist {netlist!r}: want one of {', '.join(NETLISTS)}")
    sim = runs.signoff_sim(config, BENCH, corner["name"], out, root=root, schematic=netlist == "schematic")
    log, log_path = runs.read_run(sim, CELL, ports)
    logged = runs.read_log(log, FIGURES, [float(corner["temp"])], f"{sim.where} (log {log_path})")
    runs.check_agree(runs.printed_figures(sim.stdout, BENCH, corner["name"], sim.where), logged, sim.where)
    return logged


def run_corners(config: Path, corners: list[dict], ports: list[str], jobs: int, *,
                root: Path = REPO) -> dict[tuple[str, str], dict[str, float]]:
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {(c["name"], net): pool.submit(run_sim, config, c, net, RUNS / config.stem / f"{c['name']}-{net}",
                                                 ports, root=root)
                   for c in corners for net in NETLISTS}
        return {key: f.result() for key, f in futures.items()}


# crossings figures, kept between runs

def write_crossings(path: Path, results: dict[tuple[str, str], dict[str, float]]) -> None:
    runs.write_records(path, CROSSINGS_COMMAND, "lizampsizer/report/rnet.py", CROSSINGS_HEADER,
                       ([name, net, *(repr(figs[f]) for f in FIGURES)] for (name, net), figs in results.items()))


def read_crossings(path: Path, corners: list[dict]) -> dict[tuple[str, str], dict[str, float]]:
    """The crossings' figures as written; every crossing and netlist once, every figure a finite float."""
    results = {}
    for row in runs.read_records(path, CROSSINGS_COMMAND, CROSSINGS_HEADER):
        key = (row[0], row[1])
        if key in results:
            raise RnetError(f"{path}: {row[0]}, {row[1]} stands twice")
        results[key] = spice.numbers_of(dict(zip(FIGURES, row[2:])), FIGURES, f"{path}: {row[0]}, {row[1]}")
    want = {(c["name"], net) for c in corners for net in NETLISTS}
    if set(results) != want:
        missing = sorted(want - set(results))
        extra = sorted(set(results) - want)
        raise RnetError(f"{path}: missing {missing}, not crossings {extra}; run `{CROSSINGS_COMMAND}`")
    return {(c["name"], net): results[(c["name"], net)] for c in corners for net in NETLISTS}


# temperature of one unit

def _tag(t: float) -> str:
    return f"m{-t:g}c" if t < 0 else f"{t:g}c"


def tc_deck(lib: Path, device: str, l_um: float, r_ref: float, tc: dict) -> str:
    """One unit (body and heads apart), a plain resistor with the body's tc, and the same as r={expr with v()}."""
    hi, lo = TC_BIAS_V
    lines = [
        "* rnet_tc: one res_xhigh_po unit at -40, 27 and 85 C, tt; written by lizampsizer/report/rnet.py",
        f".lib {lib} tt",
        f"Vua ua 0 {hi:g}",
        f"Vub ub 0 {lo:g}",
        f"Xu ua ub 0 {device} l={l_um:g} mult=1 m=1",
        "",
        "* the body's model on a resistor of fixed value",
        f"Vp p 0 {hi - lo:g}",
        f"Rplain p 0 rtc_body {r_ref:.2f}",
        "",
        "* the same with r an expression of a node voltage, as the kit writes the body",
        f"Vq q 0 {hi - lo:g}",
        f"Rexpr q 0 rtc_body r={{{r_ref:.2f}*(1+0*v(q))}}",
        f".model rtc_body r tc1={tc['body_tc1']:.6g} tc2={tc['body_tc2']:.6g} tnom={tc['body_tnom']:g}",
        "",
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


def run_tc(sizes: dict, *, runs_dir: Path | None = None) -> dict:
    """The unit over temperature at the kit's tt against the hand value with the model's tc1 and tc2.

    The run sweeps temperature inside one deck on the kit's own tt section. It is no bench of signoff, which
    runs only benches that hold a cell of the configuration.
    """
    kit = sizes["kit"]
    tc = kit_tc(kit)
    r_ref = sizes["unit"]["r_ohm"]
    deck = tc_deck(spice.kit_lib(kit), sizes["device"], sizes["unit"]["l_um"], r_ref, tc)
    log, run_dir = spice.run_files("rnet_tc", deck, runs_dir=runs_dir)
    figs = runs.read_log(log, tc_figures(), list(TC_TEMPS_C),
                         f"{run_dir / 'rnet_tc.spice'} (log {run_dir / 'ngspice.log'})")

    def f_b(t: float) -> float:
        return tc_factor(tc["body_tc1"], tc["body_tc2"], tc["body_tnom"], t)

    def f_h(t: float) -> float:
        return tc_factor(tc["head_tc1"], tc["head_tc2"], tc["head_tnom"], t)

    # ngspice holds the body at its tnom value at every temperature (the finding) but scales the heads, so the
    # heads' tnom value is their 27 C value over their factor.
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


# hand values and the report

def hand_tt(sizes: dict) -> dict[str, float]:
    """units * unit r_ohm (the sizes file's tt, 27 C fit), and the ratios they give."""
    r = {n: sizes["resistors"][n]["units"] * sizes["unit"]["r_ohm"] for n in RESISTORS}
    return {"r1_ohm": r["R1"], "r2_ohm": r["R2"], "r3_ohm": r["R3"], "r4_ohm": r["R4"],
            "r2_over_r1": r["R2"] / r["R1"], "g_main": 1 + r["R4"] / r["R3"],
            "x_over_inp": r["R2"] / (r["R1"] + r["R2"])}


def _row(label: str, f: dict) -> str:
    return (f"| {label} | {f['r1_ohm']:.0f} | {f['r2_ohm']:.0f} | {f['r3_ohm']:.0f} | {f['r4_ohm']:.0f} |"
            f" {f['r2_over_r1']:.6f} | {f['g_main']:.5f} | {f['x_over_inp']:.6f} |")


def _corner_table(label: str, corners: list[dict]) -> list[str]:
    lines = [f"| {label} | fets | res, cap | temp (C) | supply (V) |", "|---|---|---|---|---|"]
    for c in corners:
        rescap = f"{c['res']}, {c['cap']}" if "res" in c else "nominal"
        lines.append(f"| {c['name']} | {c['process']} | {rescap} | {float(c['temp']):g} | {float(c['vdd']):g} |")
    return lines


def _figure_table(label: str, corners: list[dict], results: dict, hand: dict | None = None) -> list[str]:
    lines = [f"| {label}, netlist | R1 | R2 | R3 | R4 | R2/R1 | G | X/INP |", "|---|---|---|---|---|---|---|---|"]
    if hand is not None:
        lines.append(_row("hand, sizes file (tt, 27 C)", hand))
    lines += [_row(f"{c['name']}, {net}", results[(c["name"], net)]) for c in corners for net in NETLISTS]
    return lines


def _gain_line(g: list[float], gmin: float, gmax: float, where: str) -> str:
    if gmin <= min(g) and max(g) <= gmax:
        return (f"- G over {where}: {min(g):.5f} to {max(g):.5f}, inside {MAIN_CL_GAIN_ROW} ({gmin:g} to {gmax:g} V/V)"
                f" with {min(min(g) - gmin, gmax - max(g)):.3f} V/V to spare.")
    return f"- G over {where}: {min(g):.5f} to {max(g):.5f}, OUTSIDE {MAIN_CL_GAIN_ROW} ({gmin:g} to {gmax:g} V/V)."


def render(sizes: dict, corners: list[dict], results: dict, crossings: list[dict], crossing_results: dict,
           tc: dict, limits: dict, version: str = "ngspice") -> str:
    row = next((s for s in limits.get("spec", []) if s.get("name") == MAIN_CL_GAIN_ROW), None)
    if row is None:
        raise RnetError(f"the limits file has no spec row {MAIN_CL_GAIN_ROW}")
    gmin, gmax = row["min"], row["max"]
    hand = hand_tt(sizes)
    unit = sizes["unit"]
    counts = ", ".join(f"{n} {sizes['resistors'][n]['units']}" for n in RESISTORS)
    tt_s = results[("tt", "schematic")]
    sub_term = tt_s["r4_ohm"] / hand["r4_ohm"] - 1
    L = [
        "# scamp_rnet over corners: schematic and extracted",
        "",
        f"Written by `{COMMAND}` (lizampsizer/report/rnet.py, bench benches/{BENCH}.sp); do not edit, run it again.",
        f"The corner figures come from that command: `signoff sim {CONFIG} {BENCH} --corner NAME` once per corner, with",
        f"`--schematic` and without, one {version} run each on one core, in {RUNS}/scamp/. The crossings' figures come",
        f"from `{CROSSINGS_COMMAND}` (below) and the temperature table from one run of a unit, build/runs/rnet_tc-*.",
        "",
        f"Netlists: the schematic build/netlist/{CELL}.spice (xschem), and the layout as `signoff sim` extracts it",
        "(Magic, flat, wiring capacitances only, so DC sees the devices' l). Each run's netlist is",
        f"spec/{BENCH}/CORNER/cells.spice in its folder, and its .subckt ports are checked against the bench's order.",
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
    ]
    L += _corner_table("corner", corners)
    L += [
        "",
        "The models are those that `signoff sim` supplies for each corner: the fet corner's files of the kit's combined",
        "library with the res and cap parameter and rescap files of the corner's res and cap (nominal where the",
        "corner names none). Each run's deck, spec/rnet_dc/CORNER/run.sp, lists them. The supply plays no part,",
        "because the bench has no supply, only the bias above. `signoff sim` refuses such a bench over corners of",
        "different supplies in one call, so each corner runs in a call of its own.",
        "",
        "## Figures",
        "",
        f"All from `{COMMAND}`, read from each run's log at ten digits and checked against the five that",
        "`signoff sim` prints. R in ohm; G = 1 + R4/R3; X/INP with V0 as its 0.",
        "",
    ]
    L += _figure_table("corner", corners, results, hand)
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
        _gain_line(g, gmin, gmax, "corners and netlists"),
        "",
        "| figure | specification row it feeds |",
        "|---|---|",
        f"| G = 1 + R4/R3 | {MAIN_CL_GAIN_ROW}, {gmin:g} to {gmax:g} V/V: the network's part; the row itself is loop.main_cl_gain,"
        " X to OUT at 1 kHz, G times 1/(1 + 1/(A_M F)) of the MainAmp's loop |",
        "| G, X/INP | pred_gains (1 + R4/R3 and H(0) among the tool's predicted DC gains) |",
        "| R2/R1 | pred_zero (the zero of H at -w0 R1/R2) |",
        "| R1 + R2 | none: the source-resistance threshold (R1 + R2)/(A_A0 - 1) of the Rs-sweep report |",
        "",
        "## Crossings",
        "",
        f"The crossings of the specification's ranges are corners of {CROSSINGS_CONFIG}, which includes {CONFIG}.",
        "Each changes one thing against a corner of the specification: the supply, the temperature, or the res",
        "and cap corner against the fets.",
        "",
    ]
    L += _corner_table("crossing", crossings)
    L += [
        "",
        f"Figures from `{CROSSINGS_COMMAND}`, which runs `signoff sim {CROSSINGS_CONFIG} {BENCH} --corner NAME`",
        f"with `--schematic` and without and keeps the figures in {CROSSINGS_CSV.relative_to(REPO)}. It is run outside CI;",
        f"`{COMMAND}` renders the table from that file.",
        "",
    ]
    L += _figure_table("crossing", crossings, crossing_results)
    cross = list(crossing_results.values())
    L += [
        "",
        f"- R1 over crossings and netlists: {min(r['r1_ohm'] for r in cross):.0f} to"
        f" {max(r['r1_ohm'] for r in cross):.0f} ohm. Only the res corner moves it, as at the corners.",
        _gain_line([f["g_main"] for f in cross], gmin, gmax, "crossings and netlists"),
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
        "body at 0 V, at -40, 27 and 85 C, on the kit's own tt section. It is no bench of `signoff sim`, which runs",
        "only benches that hold a cell. The kit gives the unit's body (models_resistors.spice, `.model resbody`)",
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
        "tests/test_rnet_report.py (`python3 -m pytest -q tests/test_rnet_report.py`), each at tt through `signoff sim`:",
        "the schematic against units times the unit's r_ohm (1 %) and G against 1.5 (0.5 %), which a swap of R3 and R4",
        "fails (G = 3); a network of unequal counts (R1 4, R2 8, R3 3, R4 1 units) in a configuration of its own,",
        "each resistor against its own count, which a swapped R1/R2 or R3/R4 sense in the bench or its ports fails;",
        "the extracted netlist against the same hand values and against the schematic. The reading of `signoff sim`",
        "fails on a missing or garbled printed figure, a printed figure that disagrees with the log, a missing log, a",
        "log cut short, garbled or at another temperature, a failed run, and a netlist of another port order. The",
        "crossings file fails when missing, garbled, short of a crossing or holding one twice.",
        "",
    ]
    return "\n".join(L)


def main(argv: list[str] | None = None) -> int:
    args = runs.report_parser("rnet_report", "scamp_rnet over corners, schematic and extracted; writes the report.",
                              REPORT, CROSSINGS_CONFIG, CROSSINGS_CSV).parse_args(argv)
    try:
        sizes = json.loads(SIZES.read_text())
        limits = runs.load_toml(LIMITS)
        corners = runs.corners_of(LIMITS)
        crossings = runs.corners_of(CROSSINGS_CONFIG)
        if args.crossings:
            write_crossings(CROSSINGS_CSV, run_corners(CROSSINGS_CONFIG, crossings, sizes["ports"], args.jobs))
        crossing_results = read_crossings(CROSSINGS_CSV, crossings)
        results = run_corners(CONFIG, corners, sizes["ports"], args.jobs)
        tc = run_tc(sizes)
        text = render(sizes, corners, results, crossings, crossing_results, tc, limits, spice.ngspice_version())
    except (RnetError, spice.SpiceError, spice.KitError, OSError, KeyError, ValueError) as exc:
        print(f"rnet_report: error: {exc}", file=sys.stderr)
        return 1
    runs.write_report(args.out, text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
