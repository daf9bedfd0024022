"""scamp_bias over the specification's corners and the crossings."""

from __future__ import annotations

import json
import re
import shlex
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import runs, spice
from ..bench.bias_tc import OP_FIGURES, TC_FIGURES

REPO = Path(__file__).resolve().parents[2]
CONFIG = Path("signoff/scamp.toml")
CROSSINGS_CONFIG = Path("signoff/scamp_crossings.toml")
LIMITS = Path("signoff/scamp.limits.toml")
SIZES = REPO / "design" / "scamp_bias.sizes.json"
ADD_SIZES = REPO / "design" / "scamp_add.sizes.json"
OP_DECK = REPO / "benches" / "bias_op.sp"
START_DECK = REPO / "benches" / "bias_start.sp"
REPORT = REPO / "doc" / "scamp_bias.md"
CROSSINGS_CSV = REPO / "doc" / "scamp_bias.crossings.csv"
RUNS = Path("build/bias_report")
NETLIST = Path("build/netlist/scamp_bias.spice")
CELL = "scamp_bias"
COMMAND = "make bias-report"
CROSSINGS_COMMAND = "make bias-crossings"
BENCHES = ("bias_op", "bias_tc", "bias_start")
COMMAND_BENCHES = ("bias_tc",)
BRANCHES = ("add", "main", "out")
CASCODED = ("main",)
ADD_OUTPUTS = ("vcn", "vcp", "vbf")
RAMPS = ("10us", "1ms")
START_FIGURES = ("i_ref_op_ua", *(f"i_ref_{r}_{k}" for r in RAMPS for k in ("low_ua", "high_ua", "ua")))
BENCH_FIGURES = {"bias_op": OP_FIGURES, "bias_tc": TC_FIGURES + OP_FIGURES, "bias_start": START_FIGURES}
CROSSINGS_HEADER = ["corner", "bench", "figure", "value"]
# analyses of a whole run: bias_op one op, bias_start an op and two transients
ANALYSES = {"bias_op": 1, "bias_start": 3}
START_TOLERANCE = 0.1
PREDICTION_TOLERANCE = 0.1
SWING_V = 0.15
LOAD_TOLERANCE_V = 0.05


class BiasError(RuntimeError):
    """A run, record or input that the report cannot use; the message names it."""


class StartError(BiasError):
    """A start-up record that does not settle on the op's reference current."""

    def __init__(self, where: str, reason: str):
        super().__init__(f"{where}: {reason}")
        self.reason = reason


@dataclass
class Run:
    bench: str
    corner: str
    command: str
    found: dict[str, str]
    error: str | None


def greatest(values: dict[str, float]) -> tuple[str, float]:
    """The key of the greatest value, the first such key where two are equal."""
    if not values:
        raise BiasError("no value to take the greatest of")
    key = max(values, key=lambda k: (values[k], -list(values).index(k)))
    return key, values[key]


def least(values: dict[str, float]) -> tuple[str, float]:
    """The key of the least value, the first such key where two are equal."""
    if not values:
        raise BiasError("no value to take the least of")
    key = min(values, key=lambda k: (values[k], list(values).index(k)))
    return key, values[key]


# decks against the sizes file

def deck_params(text: str) -> dict[str, str]:
    found = {}
    for line in text.splitlines():
        m = re.match(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, flags=re.IGNORECASE)
        if m:
            found[m.group(1).lower()] = m.group(2)
    return found


def deck_lets(text: str) -> dict[str, str]:
    found = {}
    for line in text.splitlines():
        m = re.match(r"^\s*let\s+(\w+)\s*=\s*([-+\d.eE]+)\s*$", line)
        if m:
            found[m.group(1)] = m.group(2)
    return found


def check_decks(op_text: str, start_text: str, sizes: dict) -> None:
    """bias_op's replicas of the sizes file's units and counts; bias_start's floor and band."""
    units = sizes["units"]
    want = {"nfet_w": units["nfet"]["w_um"], "nfet_l": units["nfet"]["l_um"], "pfet_w": units["pfet"]["w_um"],
            "pfet_l": units["pfet"]["l_um"], "swing": SWING_V,
            **{f"{b}_units": sizes["branches"][b]["units"] for b in BRANCHES}}
    params = deck_params(op_text)
    for name, value in want.items():
        got = spice.numbers_of(params, [name], f"{OP_DECK.name} .param")[name]
        if abs(got - value) > 1e-9 * max(1.0, abs(value)):
            raise BiasError(f"{OP_DECK.name}: .param {name} = {got:g}, the sizes file gives {value:g}")
    for kind in ("nfet", "pfet"):
        if units[kind]["device"] not in op_text:
            raise BiasError(f"{OP_DECK.name} has no {units[kind]['device']}, the sizes file's unit {kind}")
    lets = deck_lets(start_text)
    for name, value in (("least_ua", start_floor_ua(sizes)), ("tolerance", START_TOLERANCE)):
        got = spice.numbers_of(lets, [name], f"{START_DECK.name} let")[name]
        if abs(got - value) > 1e-9:
            raise BiasError(f"{START_DECK.name}: let {name} = {got:g}, want {value:g}")


def add_loads(add_sizes: dict) -> dict[str, float]:
    """The voltages of the add outputs' loads that scamp_add's sizes file predicts at tt, VCP as a drop below VDD,
    by the .param names of bias_op."""
    try:
        tt = add_sizes["predicted"]["tt"]
        figs = {k: float(tt[k]) for k in ("vdd_v", "vcn_v", "vbf_v", "vcp_v")}
    except (KeyError, TypeError, ValueError) as exc:
        raise BiasError(f"{ADD_SIZES.name}: no usable predicted.tt figure ({type(exc).__name__}: {exc})") from None
    return {"add_vcn_v": figs["vcn_v"], "add_vbf_v": figs["vbf_v"], "add_vcp_drop_v": figs["vdd_v"] - figs["vcp_v"]}


def check_loads(op_text: str, add_sizes: dict, sizes: dict, tolerance: float = LOAD_TOLERANCE_V) -> dict[str, float]:
    """bias_op's loads of the add outputs within tolerance of scamp_add's prediction at tt, and the unit counts of
    the outputs the same in both sizes files; the deck's values."""
    want = add_loads(add_sizes)
    got = spice.numbers_of(deck_params(op_text), list(want), f"{OP_DECK.name} .param")
    for name, value in want.items():
        if not abs(got[name] - value) <= tolerance:
            raise BiasError(f"{OP_DECK.name}: .param {name} = {got[name]:g} V, {ADD_SIZES.name} gives {value:.4g} V"
                            f" at tt, more than {1000 * tolerance:g} mV apart")
    ours = sizes["branches"]["add"]["current_outputs"]
    theirs = add_sizes.get("choices", {}).get("bias_units")
    if theirs != ours:
        raise BiasError(f"{ADD_SIZES.name} takes {theirs} units at choices.bias_units, {SIZES.name} gives {ours}")
    return got


def start_floor_ua(sizes: dict) -> float:
    """Half the sized reference current: a reference under it has not started."""
    return 0.5 * sizes["reference"]["iref_target_ua"]


# reading of a run

def error_lines(log: str) -> str | None:
    """Every error line of a log, joined; None when it has none."""
    found = [ln.strip() for ln in log.splitlines() if spice.error_line(ln)]
    return " / ".join(found) or None


def op_figures(run: Run, figures=OP_FIGURES) -> dict[str, float]:
    """A bias_op or bias_tc run's figures; BiasError when the run failed or lacks one."""
    if run.error:
        raise BiasError(f"`{run.command}`: {run.error}")
    try:
        return spice.numbers_of(run.found, figures, f"`{run.command}`")
    except spice.SpiceError as exc:
        raise BiasError(str(exc)) from exc


def start_figures(found: dict[str, str], error: str | None, where: str, floor_ua: float,
                  tolerance: float = START_TOLERANCE) -> dict[str, float]:
    """A settled start-up record: the op's current at least floor_ua, each ramp's end, least and greatest value
    within tolerance of it; StartError otherwise."""
    if error:
        raise StartError(where, error)
    try:
        figs = spice.numbers_of(found, START_FIGURES, where)
    except spice.SpiceError as exc:
        raise StartError(where, str(exc).removeprefix(f"{where}: ")) from exc
    op = figs["i_ref_op_ua"]
    if not op >= floor_ua:
        raise StartError(where, f"the op gives {op:.4g} uA, under the {floor_ua:g} uA of a started reference")
    for ramp in RAMPS:
        for key in (f"i_ref_{ramp}_low_ua", f"i_ref_{ramp}_high_ua", f"i_ref_{ramp}_ua"):
            if not abs(figs[key] / op - 1) <= tolerance:
                raise StartError(where, f"{key} = {figs[key]:.4g} uA, more than {tolerance:.0%} off the op's"
                                        f" {op:.4g} uA")
    return figs


def read_start_log(log: str, where: str, floor_ua: float) -> dict[str, float]:
    return start_figures(spice.parse_figures(log), error_lines(log), where, floor_ua)


def prediction_error(predicted: float, simulated: float) -> float:
    return predicted / simulated - 1


def check_prediction(predicted: float, simulated: float, where: str,
                     tolerance: float = PREDICTION_TOLERANCE) -> float:
    error = prediction_error(predicted, simulated)
    if not abs(error) <= tolerance:
        raise BiasError(f"{where}: predicted {predicted:.4g}, simulated {simulated:.4g} ({error:+.1%}),"
                        f" more than {tolerance:.0%} apart")
    return error


# signoff sim

def sim_command(config: Path, bench: str, corner: str, out: Path) -> list[str]:
    # --schematic before -j, in the order the page gives the runs
    return ["signoff", "sim", str(config), bench, "--corner", corner, "--schematic", "-j", "1", "--out", str(out)]


def run_bench(config: Path, bench: str, corner: dict, out: Path, ports: list[str], *, root: Path = REPO) -> Run:
    """One bench at one corner through `signoff sim`, on one core; the figures of the run's own log.

    A run that fails comes back with its error, so that a start-up record that does not settle can be shown;
    a run that leaves no folder, log or netlist of the expected ports raises.
    """
    name = corner["name"]
    sim = runs.call(sim_command(config, bench, name, out), runs.spec_folder(root, out, bench, name), root=root)
    log, log_path = runs.read_run(sim, CELL, ports, "command.log" if bench in COMMAND_BENCHES else "run.log")
    error = error_lines(log)
    if error is None and bench in ANALYSES:
        error = runs.temp_fault(log, [float(corner["temp"])] * ANALYSES[bench])
    if error is None and sim.returncode != 0:
        error = f"exit code {sim.returncode}: {sim.said}"
    found = {k: v for k, v in spice.parse_figures(log).items() if k in BENCH_FIGURES[bench]}
    run = Run(bench, name, sim.command, found, error)
    if error is None:
        logged = spice.numbers_of(found, [f for f in BENCH_FIGURES[bench] if f in found],
                                  f"{sim.where} (log {log_path})")
        runs.check_agree(runs.printed_figures(sim.stdout, bench, name, sim.where), logged, sim.where)
    return run


def run_all(config: Path, corners: list[dict], ports: list[str], jobs: int, *,
            root: Path = REPO) -> dict[tuple[str, str], Run]:
    # the start-up records take longest, so they go first
    order = sorted(BENCHES, key=lambda b: b != "bias_start")
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {(c["name"], b): pool.submit(run_bench, config, b, c, RUNS / config.stem / f"{c['name']}-{b}",
                                               ports, root=root)
                   for b in order for c in corners}
        return {(c["name"], b): futures[(c["name"], b)].result() for c in corners for b in BENCHES}


# crossings figures, kept between runs

def write_crossings(path: Path, results: dict[tuple[str, str], Run]) -> None:
    runs.write_records(path, CROSSINGS_COMMAND, "lizampsizer/report/bias.py", CROSSINGS_HEADER,
                       runs.crossing_rows(results, BENCH_FIGURES))


def read_crossings(path: Path, config: Path, corners: list[dict]) -> dict[tuple[str, str], Run]:
    """The crossings' runs as written: every crossing and bench, no figure twice, no figure of another bench."""
    rows = runs.read_records(path, CROSSINGS_COMMAND, CROSSINGS_HEADER)
    try:
        names = [c["name"] for c in corners]
        records = {(n, b): Run(b, n, shlex.join(sim_command(config, b, n, RUNS / config.stem / f"{n}-{b}")), {}, None)
                   for n in names for b in BENCHES}
        runs.fill_crossings(path, CROSSINGS_COMMAND, config, rows, records, BENCH_FIGURES)
    except runs.RunError as exc:
        raise BiasError(str(exc)) from exc
    return records


# the page

def sizes_command(sizes: dict) -> str:
    m = re.search(r"command `([^`]+)`", sizes.get("generated", ""))
    if not m:
        raise BiasError("the sizes file does not name the command that wrote it")
    return m.group(1)


@dataclass
class Corner:
    name: str
    op: dict[str, float]
    tc: dict[str, float]
    start: dict[str, float]
    start_failure: str | None


def evaluate(runs: dict[tuple[str, str], Run], corners: list[dict], floor_ua: float) -> list[Corner]:
    out = []
    for c in corners:
        name = c["name"]
        op = op_figures(runs[(name, "bias_op")])
        tc = op_figures(runs[(name, "bias_tc")], BENCH_FIGURES["bias_tc"])
        start_run = runs[(name, "bias_start")]
        try:
            start, failure = start_figures(start_run.found, start_run.error, f"`{start_run.command}`", floor_ua), None
        except StartError as exc:
            start, failure = lenient_numbers(start_run.found), exc.reason
        out.append(Corner(name, op, tc, start, failure))
    return out


def lenient_numbers(found: dict[str, str]) -> dict[str, float]:
    """The figures of a failed record that are numbers, to show beside its failure."""
    out = {}
    for k, v in found.items():
        try:
            out[k] = float(v)
        except ValueError:
            continue
    return out


def misses(rows: list[Corner], sizes: dict) -> list[str]:
    hold = sizes["worst_total"]["hold_ua"]
    found = []
    for r in rows:
        if r.start_failure:
            found.append(f"Start-up at {r.name}: {r.start_failure}.")
        for bench, figs in (("bias_op", r.op), ("bias_tc", r.tc)):
            if figs["total_ua"] > hold:
                found.append(f"Total at {r.name} ({bench}): {figs['total_ua']:.2f} uA, above the hold of {hold:g} uA.")
            for b in CASCODED:
                for side in ("vcn", "vcp"):
                    margin = figs[f"{b}_{side}_margin_v"]
                    if margin < 0:
                        found.append(f"Cascode margin {b} {side.upper()} at {r.name} ({bench}): {margin:.3f} V.")
        predicted = sizes["predicted"].get(r.name)
        if predicted:
            for how, figs in (("simulated", r.op), ("hand_tc", r.tc)):
                try:
                    check_prediction(predicted[how]["i_ref_ua"], figs["i_ref_ua"],
                                     f"Predicted I_ref at {r.name} ({how.replace('_', ' ')})")
                except BiasError as exc:
                    found.append(f"{exc}.")
    return found


# figure of bias_op and bias_tc, figure of the prediction, label
CURRENTS = (("i_ref_ua", "i_ref_ua", "I_ref"), *((f"{b}_n_ua", f"{b}_ua", b) for b in BRANCHES),
            *((f"add_{o}_ua", f"add_{o}_ua", f"{o.upper()}_ADD") for o in ADD_OUTPUTS),
            ("bias_ua", "bias_ua", "bias"), ("total_ua", "total_ua", "total"))


def _pct(predicted: float, simulated: float) -> str:
    return f"{prediction_error(predicted, simulated):+.1%}"


def _current_rows(r: Corner, figs: dict, run: str, predicted: dict | None, factor: bool) -> list[str]:
    extra = f" {figs['tc_factor']:.4f} |" if factor else ""
    keys = [(k, p) for k, p, _ in CURRENTS]
    lines = [f"| {r.name} | {run} |{extra} " + " | ".join(f"{figs[k]:.2f}" for k, _ in keys) + " |"]
    if predicted is not None:
        blank = " |" if factor else ""
        lines.append(f"| {r.name} | predicted |{blank} " + " | ".join(f"{predicted[p]:.2f}" for _, p in keys) + " |")
        lines.append(f"| {r.name} | error |{blank} " + " | ".join(_pct(predicted[p], figs[k]) for k, p in keys) + " |")
    return lines


def _current_table(rows: list[Corner], crossings: list[Corner], sizes: dict, how: str) -> list[str]:
    tc = how == "hand_tc"
    bench = "bias_tc" if tc else "bias_op"
    head = "| corner | run |" + (" R factor |" if tc else "") + "".join(f" {label} |" for _, _, label in CURRENTS)
    lines = [head, "|" + "---|" * head.count(" |")]
    for r in rows:
        lines += _current_rows(r, r.tc if tc else r.op, bench, sizes["predicted"][r.name][how], tc)
    for r in crossings:
        lines += _current_rows(r, r.tc if tc else r.op, bench, None, tc)
    return lines


def _span(figs: dict, ramp: str) -> str:
    low, high = figs.get(f"i_ref_{ramp}_low_ua"), figs.get(f"i_ref_{ramp}_high_ua")
    if low is None or high is None:
        return "no record"
    if abs(high - low) <= 0.0005 * max(abs(high), 1e-12):
        return f"{figs.get(f'i_ref_{ramp}_ua', low):.3f}"
    return f"{low:.3g} to {high:.3g}"


def _start_table(rows: list[Corner]) -> list[str]:
    lines = ["| corner | I_ref, op | after the 10 us ramp | after the 1 ms ramp | record |", "|---|---|---|---|---|"]
    for r in rows:
        op = r.start.get("i_ref_op_ua")
        lines.append(f"| {r.name} | {'none' if op is None else f'{op:.3f}'} | {_span(r.start, '10us')} |"
                     f" {_span(r.start, '1ms')} | {'fails' if r.start_failure else 'settles'} |")
    return lines


def _output_table(rows: list[Corner], bench: str, divider: int) -> list[str]:
    lines = ["| corner | run | " + " | ".join(f"{o.upper()}_ADD (uA) | units | over 0.3 V" for o in ADD_OUTPUTS) + " |",
             "|---|---|" + "---|---|---|" * len(ADD_OUTPUTS)]
    for r in rows:
        f = r.op if bench == "bias_op" else r.tc
        unit = f["i_ref_ua"] / divider
        lines.append(f"| {r.name} | {bench} | " + " | ".join(
            f"{f[f'add_{o}_ua']:.3f} | {f[f'add_{o}_ua'] / unit:.3f} | {f[f'add_{o}_swing_pct']:+.2f} %"
            for o in ADD_OUTPUTS) + " |")
    return lines


def _margin_table(rows: list[Corner], bench: str) -> list[str]:
    lines = ["| corner | run | main VCN (V) | main VCP (V) | add pfet (uA) | main pfet (uA) | out pfet (uA)"
             " | add nfet over 0.3 V |", "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        f = r.op if bench == "bias_op" else r.tc
        lines.append(f"| {r.name} | {bench} | {f['main_vcn_margin_v']:.3f} | {f['main_vcp_margin_v']:.3f} |"
                     f" {f['add_p_ua']:.2f} | {f['main_p_ua']:.2f} | {f['out_p_ua']:.2f} |"
                     f" {f['add_n_swing_pct']:+.2f} % |")
    return lines


def _voltage_table(rows: list[Corner]) -> list[str]:
    names = [f"{k}_{b}" for b in BRANCHES for k in (("vbn", "vbp", "vcn", "vcp") if b in CASCODED else ("vbn", "vbp"))]
    lines = ["| corner | " + " | ".join(n.upper() for n in names) + " |", "|---" * (len(names) + 1) + "|"]
    for r in rows:
        lines.append(f"| {r.name} | " + " | ".join(f"{r.op[n + '_v']:.3f}" for n in names) + " |")
    return lines


def _candidate_table(sizes: dict) -> list[str]:
    drawn = sizes["reference"]["resistor"]["units"]
    lines = ["| candidate | resistor units | MN1 | MN1 gm/ID at tt (1/V) | worst total (uA) | at |",
             "|---|---|---|---|---|---|"]
    for key, c in sizes["candidates"]["VGS/R"].items():
        units = int(key.split("_")[1])
        label = "VGS/R, drawn" if units == drawn else "VGS/R"
        lines.append(f"| {label} | {units} | {c['nf']} x {c['finger_um']:g} um | {c['mn1_gm_id_tt']:.2f} |"
                     f" {c['worst_total_ua']:.2f} | {c['worst_at'].replace('_', ' ')} |")
    c = sizes["candidates"]["constant gm"]
    lines.append(f"| constant gm (K = {c['k']}) | {c['units']} | {c['nf']} x {c['finger_um']:g} um | |"
                 f" {c['worst_total_ua']:.2f} | {c['worst_at'].replace('_', ' ')} |")
    return lines


def render(sizes: dict, corners: list[dict], rows: list[Corner], crossings: list[dict], crossing_rows: list[Corner],
           found_misses: list[str], loads: dict[str, float], version: str = "ngspice") -> str:
    ref = sizes["reference"]
    res = ref["resistor"]
    hold = sizes["worst_total"]["hold_ua"]
    tool = sizes_command(sizes)
    cgm = sizes["candidates"]["constant gm"]
    vgs_r = sizes["candidates"]["VGS/R"][f"units_{res['units']}"]
    counts = ", ".join(f"{b} {sizes['branches'][b]['units']}" for b in BRANCHES)
    every = rows + crossing_rows
    op_total = greatest({r.name: r.op["total_ua"] for r in every})
    tc_total = greatest({r.name: r.tc["total_ua"] for r in every})
    margins = {f"{r.name} {b} {s.upper()} ({bench})": f[f"{b}_{s}_margin_v"]
               for r in every for bench, f in (("bias_op", r.op), ("bias_tc", r.tc))
               for b in CASCODED for s in ("vcn", "vcp")}
    low_margin = least(margins)
    swing = greatest({r.name: abs(r.op["add_n_swing_pct"]) for r in every})
    outputs = sizes["branches"]["add"]["current_outputs"]
    output_counts = ", ".join(f"{o}_ADD {n}" for o, n in outputs.items())
    benches = [(r.name, bench, f) for r in every for bench, f in (("bias_op", r.op), ("bias_tc", r.tc))]
    output_swing = greatest({f"{name} {o.upper()}_ADD ({bench})": abs(f[f"add_{o}_swing_pct"])
                             for name, bench, f in benches for o in ADD_OUTPUTS})
    output_units = greatest({f"{name} {o.upper()}_ADD ({bench})":
                             abs(f[f"add_{o}_ua"] / (outputs[o.upper()] * f["i_ref_ua"] / sizes["unit_divider"]) - 1)
                             for name, bench, f in benches for o in ADD_OUTPUTS})
    errors = {f"{r.name} {fig} ({how.replace('_', ' ')})": abs(prediction_error(sizes["predicted"][r.name][how][p],
                                                                               f[k]))
              for r in rows for how, f in (("simulated", r.op), ("hand_tc", r.tc))
              for k, p, fig in CURRENTS}
    worst_error = greatest(errors)
    run = "signoff sim {config} {bench} --corner NAME --schematic -j 1 --out build/bias_report/{stem}/NAME-{bench}"
    L = [
        f"Generated by `{COMMAND}` (python3 -m lizampsizer.report.bias, lizampsizer/report/bias.py, with the benches"
        " benches/bias_op.sp, bias_tc and benches/bias_start.sp). Do not edit it, run it again.",
        "",
        "# scamp_bias over corners: branch currents, current outputs, start-up and cascode margins",
        "",
        f"scamp_bias is a VGS/R reference. The VGS of MN1 across {res['units']} units of {res['device']}"
        f" (l = {res['l_um']:g} um, {res['r_unit_tt_ohm']:.0f} ohm a unit at tt) sets I_ref, about"
        f" {ref['iref_target_ua']:g} uA.",
        f"Each voltage output is a diode fed with I_ref/{sizes['unit_divider']} (VCN_MAIN with twice that), and each"
        f" branch of the amplifier copies its count of unit devices ({counts}).",
        f"The add branch also has current outputs of a count of unit currents ({output_counts}), into diodes that"
        " scamp_add draws beside its degeneration resistors.",
        f"Every run simulates the schematic netlist {NETLIST} through `signoff sim --schematic`, one {version} run a"
        " bench and corner on one core,",
        "and its .subckt ports are checked against the order that the benches drive.",
        "",
        "## Choice of reference",
        "",
        f"Candidates of `{tool}` (design/scamp_bias.sizes.json). The worst total is the greatest total current over"
        " the five corners,",
        "as simulated and with the hand tc, predicted from the gm/ID tables.",
        "",
        *_candidate_table(sizes),
        "",
        f"VGS/R with {res['units']} units is drawn. Its predicted worst total is {vgs_r['worst_total_ua']:.2f} uA,"
        f" against {cgm['worst_total_ua']:.2f} uA for constant gm.",
        "",
        "## Branch currents",
        "",
        "bias_op drives the count of unit devices of each branch as one nfet (gate VBN) and one pfet (gate VBP),",
        "drains at VDD/2, the pfets from a supply of their own. The current of a branch is that of its nfet replica.",
        "VCN_ADD, VCP_ADD and VBF_ADD are the currents of the add outputs into their loads (next section). bias is the",
        "supply current of the cell plus the current that VCP_ADD sinks, because scamp_add draws that from the supply",
        "too. I_ref is the drain current of MN2, which carries the current of the resistor. The total is bias plus the",
        "three nfet replicas. bias_tc is the same deck on a copy of the netlist",
        "whose res_xhigh_po units have their l scaled so that each unit moves by the tc factor of the body (R factor)",
        "at the temperature of the corner, which ngspice does not apply. The predicted rows come from the sizes file,",
        "and each error is predicted against simulated. Currents in uA.",
        "",
        f"The runs of the corners are `{run.format(config=CONFIG, bench='bias_op', stem=CONFIG.stem)}` and the same"
        " with bias_tc,",
        "where NAME is the corner of the row. The runs of the crossings are"
        f" `{run.format(config=CROSSINGS_CONFIG, bench='bias_op', stem=CROSSINGS_CONFIG.stem)}`",
        f"and the same with bias_tc, made by `{CROSSINGS_COMMAND}`. The prediction comes from `{tool}`.",
        "",
        "As simulated (bias_op against the prediction's simulated rows):",
        "",
        *_current_table(rows, crossing_rows, sizes, "simulated"),
        "",
        "With the hand tc (bias_tc against the prediction's hand tc rows):",
        "",
        *_current_table(rows, crossing_rows, sizes, "hand_tc"),
        "",
        f"- Greatest total: {op_total[1]:.2f} uA at {op_total[0]} (bias_op), {tc_total[1]:.2f} uA at {tc_total[0]}"
        f" (bias_tc), against the hold of {hold:g} uA.",
        f"- Greatest error of the prediction: {worst_error[1]:.1%} ({worst_error[0]}).",
        "- The sizes file predicts the five corners only, so the crossings have no predicted rows.",
        "",
        "## Add current outputs",
        "",
        f"bias_op loads VCN_ADD at {loads['add_vcn_v']:g} V, VBF_ADD at {loads['add_vbf_v']:g} V and VCP_ADD at"
        f" {loads['add_vcp_drop_v']:g} V below VDD with voltage sources.",
        f"These are the voltages that {ADD_SIZES.relative_to(REPO)} predicts at tt, and the report fails when a load"
        f" stands more than {1000 * LOAD_TOLERANCE_V:g} mV from them",
        "or when the two sizes files give an output different counts of units. Two more copies of the cell, on a"
        f" supply of their own, hold the three outputs {SWING_V:g} V below",
        "and above the loads. Each output is given in uA, as a count of units (its current over I_ref/"
        f"{sizes['unit_divider']}), and by the change of its current",
        "from the lower to the higher voltage. Runs as above.",
        "",
        *_output_table(every, "bias_op", sizes["unit_divider"]),
        "",
        f"- Greatest change of an output over 0.3 V: {output_swing[1]:.2f} % ({output_swing[0]}).",
        f"- Greatest departure of an output from its count of units: {output_units[1]:.1%} ({output_units[0]}).",
        "- The cascode and sink gates of scamp_add are set by its own diodes (MCD, MCP and MBR), so their margins are"
        " no longer measured",
        "  here. They belong to the benches of scamp_add.",
        "",
        "## Start-up",
        "",
        "bias_start takes I_ref from an op at the full supply, then ramps VDD from 0 V in 10 us and, after reset"
        " and alterparam,",
        "in 1 ms, each transient from 0 V on every node (uic) at a step of at most 10 ns (100 ns for the 1 ms ramp)."
        " A record settles when I_ref of the op",
        f"is at least {start_floor_ua(sizes):g} uA (half the sized value) and I_ref stays within"
        f" {START_TOLERANCE:.0%} of it over the last 10 us of the record",
        "(50 to 60 us for the 10 us ramp, 1.19 to 1.2 ms for the 1 ms ramp). A record that does not settle fails its"
        " run and",
        "prints no i_ref_10us_ua or i_ref_1ms_ua. A cell shows one value where I_ref is steady and the least and",
        "greatest value otherwise. Currents in uA.",
        "",
        f"The runs are `{run.format(config=CONFIG, bench='bias_start', stem=CONFIG.stem)}`, and the same with"
        f" {CROSSINGS_CONFIG} for the crossings.",
        "",
        *_start_table(every),
        "",
        "## Main cascode margins and mirror movement",
        "",
        "For main, bias_op also holds a unit nfet with gate VBN_MAIN under a unit nfet cascode with gate VCN_MAIN,",
        "drain at VDD/2, and the same in pfet with VBP_MAIN and VCP_MAIN. The margin is the drain voltage of the"
        " source device",
        "(VSD for the pfet) less its Vdsat, in V. The currents of the pfet replicas are in uA. The last column is the",
        f"change of the current of the add nfet replica from its drain at VDD/2 - {SWING_V:g} V to VDD/2 + {SWING_V:g} V."
        " Runs as above.",
        "",
        *_margin_table(every, "bias_op"),
        "",
        f"- Least margin over corners, crossings and both benches: {low_margin[1]:.3f} V ({low_margin[0]}).",
        f"- Greatest movement of the add nfet replica over 0.3 V: {swing[1]:.2f} % ({swing[0]}). The nfet unit of the"
        f" sizes file moves {100 * sizes['mirror_error_over_0p3_v']['nfet unit']:.2f} %",
        "  from a drain at 0.5 V to 0.8 V in the tt table.",
        "",
        "## Output voltages",
        "",
        "Each voltage output in V at the five corners, from bias_op (runs as above). The current outputs sit at"
        " their loads.",
        "",
        *_voltage_table(rows),
        "",
        "## Corners",
        "",
        *runs.corner_table(corners),
        "",
        f"The crossings are corners of {CROSSINGS_CONFIG}, which includes {CONFIG}. Their figures are kept in",
        f"{CROSSINGS_CSV.relative_to(REPO)} by `{CROSSINGS_COMMAND}`, run outside CI, and `{COMMAND}` renders them"
        " from that file.",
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
        "tests/test_bias_report.py (`python3 -m pytest -q tests/test_bias_report.py`): the reading of each bench's",
        "log and printed line (a settled start-up record passes, a record at 0 A, one just past the 10 % band, a",
        "missing and a garbled figure fail), the l scaling of bias_tc against the kit's model file at -40 and 85 C,",
        "the decks' replicas against the sizes file, the add loads against scamp_add's prediction (a load just past"
        f" {1000 * LOAD_TOLERANCE_V:g} mV,",
        "a missing and a garbled load and unequal counts of units fail), the crossings file, the worst and least picks"
        " in both orders,",
        "and bias_op and bias_tc at tt through `signoff sim` with the predicted I_ref within 10 %.",
        "",
    ]
    return "\n".join(L)


def main(argv: list[str] | None = None) -> int:
    args = runs.report_parser("bias_report", "scamp_bias over corners and crossings; writes the report.",
                              REPORT, CROSSINGS_CONFIG, CROSSINGS_CSV).parse_args(argv)
    try:
        sizes = json.loads(SIZES.read_text())
        check_decks(OP_DECK.read_text(), START_DECK.read_text(), sizes)
        loads = check_loads(OP_DECK.read_text(), json.loads(ADD_SIZES.read_text()), sizes)
        floor = start_floor_ua(sizes)
        corners = runs.corners_of(LIMITS)
        crossings = runs.corners_of(CROSSINGS_CONFIG)
        if args.crossings:
            write_crossings(CROSSINGS_CSV, run_all(CROSSINGS_CONFIG, crossings, sizes["ports"], args.jobs))
        crossing_rows = evaluate(read_crossings(CROSSINGS_CSV, CROSSINGS_CONFIG, crossings), crossings, floor)
        rows = evaluate(run_all(CONFIG, corners, sizes["ports"], args.jobs), corners, floor)
        found = misses(rows + crossing_rows, sizes)
        text = render(sizes, corners, rows, crossings, crossing_rows, found, loads, spice.ngspice_version())
    except (BiasError, spice.SpiceError, spice.KitError, OSError, KeyError, ValueError) as exc:
        print(f"bias_report: error: {exc}", file=sys.stderr)
        return 1
    runs.write_report(args.out, text)
    if found:
        print(f"bias_report: {len(found)} misses, listed under Misses in {args.out}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
