from __future__ import annotations

import argparse
import json
import math
import re
import shlex
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import paper, runs, spice
from ..bench import loop_post, supply_post
from ..bench.predict import AddModel, PredictError, addamp_model

REPO = Path(__file__).resolve().parents[2]
CONFIG = Path("signoff/scamp.toml")
CROSSINGS_CONFIG = Path("signoff/scamp_crossings.toml")
LIMITS = Path("signoff/scamp.limits.toml")
DESIGN = Path("design")
ADD_SIZES = DESIGN / "scamp_add.sizes.json"
MAIN_SIZES = DESIGN / "scamp_main.sizes.json"
RNET_SIZES = DESIGN / "scamp_rnet.sizes.json"
REPORT = REPO / "doc" / "scamp.md"
RECORD_NAME = Path("doc/scamp.runs.csv")
RECORD = REPO / RECORD_NAME
RUNS = Path("build/scamp_report")
COMMAND = "make scamp-report"
RUNS_COMMAND = "make scamp-runs"
SOURCE = "lizampsizer/report/scamp.py"
JOBS = 2

BENCHES = ("loop", "supply")
LOOPS = tuple(loop_post.LOOPS)
LOOP_NAMES = {"system": "system loop", "main": "MainAmp loop"}
RAMPS = tuple(supply_post.RAMPS)

# the record's figures of each bench; a loop holds either its phase crossing and gain margin, or the end of the
# sweep up to which its phase stays above -180 deg
LOOP_FIGURES = tuple(f"{loop}_{name}" for loop in LOOPS for name in ("dc_gain_db", "crossing_hz", "pm_deg"))
CLOSED_FIGURES = ("main_cl_gain", "main_cl_bandwidth_hz", "system_cl_gain")
PHASE_FIGURES = ("phase_crossing_hz", "gain_margin_db")
PHASE_ABOVE = "phase_above_to_hz"
SUPPLY_FIGURES = tuple(f"{kind}_{ramp}{unit}" for ramp in RAMPS for kind, unit in (("supply", "_ua"), ("follow", "")))
SIZED = "sized_ua"
IQ_FIGURES = tuple(f"iq_{ramp}_ua" for ramp in RAMPS)
RECORDED = {
    "loop": LOOP_FIGURES + CLOSED_FIGURES
    + tuple(f"{loop}_{name}" for loop in LOOPS for name in (*PHASE_FIGURES, PHASE_ABOVE)),
    "supply": SUPPLY_FIGURES + (SIZED,) + IQ_FIGURES,
}
HEADER = ["corner", "bench", "figure", "value"]

# what each deck instantiates, in the order of its ports there
PORTS = {
    "loop": {"scamp": ["VDD", "VSS", "INP", "INN", "OUT", "REF", "SD", "ISP", "ISN"],
             "scamp_bias": ["VDD", "VSS", "VBN_ADD", "VBP_ADD", "VCN_ADD", "VCP_ADD", "VBN_MAIN", "VBP_MAIN",
                            "VCN_MAIN", "VCP_MAIN", "VBN_OUT", "VBP_OUT", "VBF_ADD"],
             "scamp_main": ["VDD", "VSS", "INP", "INN", "OUT", "REF", "VBN", "VBP", "VCP", "VBNO", "VBPO", "SD",
                            "ISP", "ISN"],
             "scamp_rnet": ["INP", "X", "V0", "OUT", "M", "REF", "VSS"]},
    "supply": {"scamp": ["VDD", "VSS", "INP", "INN", "OUT", "REF", "SD", "ISP", "ISN"]},
}
# analyses of each deck: loop an op and three ac sweeps, supply two transients; loop adds an op for each op
# that its control block does not keep
ANALYSES = {"loop": 4, "supply": 2}
REFUSED_OP = "is not kept"

# the plan's phase margin targets at tt, set so that the row's 45 deg holds after extraction and at corners
TARGET_DEG = {"system": 60.0, "main": 55.0}
CORNERS = ("tt", "ss", "ff", "sf", "fs")
# signoff prints five significant digits, the posts ten, the supply post's sized current six
SIZED_REL = 1e-5
IQ_REL = 1e-9


class ScampError(RuntimeError):
    """A run, record or sizes file that the report cannot use; the message names it."""


def spec_limits(row: str, root: Path = REPO) -> tuple[float | None, float | None]:
    """The min and max of a row of the specification."""
    rows = [r for r in runs.load_toml(LIMITS, root).get("spec", []) if r.get("name") == row]
    if len(rows) != 1:
        raise ScampError(f"{LIMITS}: {len(rows)} rows {row}, want 1")
    limits = tuple(rows[0].get(key) for key in ("min", "max"))
    if all(v is None for v in limits) or any(v is not None and not isinstance(v, (int, float)) for v in limits):
        raise ScampError(f"{LIMITS}: row {row} has no numeric min or max")
    return tuple(None if v is None else float(v) for v in limits)


# the tool's loop gains

@dataclass(frozen=True)
class MainModel:
    """A_M(s) = a_m0 / ((1 + s/(2 pi pm1)) (1 + s/(2 pi pm2))), the MainAmp's two-pole model."""
    a_m0: float
    pm1_hz: float
    pm2_hz: float


@dataclass(frozen=True)
class Loop:
    dc_gain_db: float
    crossing_hz: float
    pm_deg: float
    phase_crossing_hz: float | None
    gain_margin_db: float | None


@dataclass(frozen=True)
class ToolLoops:
    corner: str
    system: Loop
    main: Loop
    main_cl_gain: float
    main_cl_bandwidth_hz: float
    sized_pm_main_deg: float


def positive(value, name: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
        raise ScampError(f"{name} = {value!r} is not a positive number")
    return float(value)


def load_json(path: Path) -> dict:
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as exc:
        raise ScampError(f"{path}: {exc}") from None
    if not isinstance(data, dict):
        raise ScampError(f"{path}: not a table")
    return data


def load_design(design: Path = REPO / DESIGN) -> dict[str, dict]:
    return {cell: load_json(design / f"scamp_{cell}.sizes.json") for cell in ("add", "main", "rnet")}


def main_model(sizes: dict, corner: str, where: str) -> MainModel:
    table = sizes.get("predicted", {}).get(corner) if isinstance(sizes.get("predicted"), dict) else None
    if not isinstance(table, dict):
        raise ScampError(f"{where}: predicted.{corner} is missing")
    return MainModel(*(positive(table.get(key), f"{where}: predicted.{corner}.{key}")
                       for key in ("a_m0", "pm1_hz", "pm2_hz")))


def resistors(sizes: dict, where: str) -> dict[str, float]:
    """R1 to R4 of scamp_rnet: the unit resistance times each resistor's count of units."""
    try:
        unit = sizes["unit"]["r_ohm"]
        counts = {name: sizes["resistors"][name]["units"] for name in ("R1", "R2", "R3", "R4")}
    except (KeyError, TypeError) as exc:
        raise ScampError(f"{where}: no unit resistance or unit count ({exc!r})") from None
    unit = positive(unit, f"{where}: unit.r_ohm")
    for name, count in counts.items():
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ScampError(f"{where}: resistors.{name}.units = {count!r} is not a count")
    return {name: unit * count for name, count in counts.items()}


def sweep() -> np.ndarray:
    """The loop bench's frequencies."""
    decades = math.log10(loop_post.AC_STOP_HZ / loop_post.AC_START_HZ)
    count = round(loop_post.AC_POINTS_PER_DECADE * decades) + 1
    return loop_post.AC_START_HZ * 10 ** (np.arange(count) / loop_post.AC_POINTS_PER_DECADE)


def tool_gains(add: AddModel, main: MainModel, r: dict[str, float],
               f: np.ndarray) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """T at INN, T_M = A_M F and the closed MainAmp G_M = A_M / (1 + T_M) at the frequencies f."""
    s = 2j * math.pi * f
    gain_a = add.a0 * (1 - s / add.z) / ((1 + s / add.p1) * (1 + s / add.p2))
    gain_m = main.a_m0 / ((1 + s / (2 * math.pi * main.pm1_hz)) * (1 + s / (2 * math.pi * main.pm2_hz)))
    system = paper.loop_gain(R1=r["R1"], R2=r["R2"], R3=r["R3"], R4=r["R4"], A_A=gain_a, A_M=gain_m)
    loop_main = gain_m * paper.feedback_main(R3=r["R3"], R4=r["R4"])
    return system, loop_main, gain_m / (1 + loop_main)


def loop_figures(f: np.ndarray, gain: np.ndarray, where: str) -> Loop:
    """Margins and crossings of a loop gain by the loop post's readings."""
    magnitude = 20 * np.log10(np.abs(gain))
    if not magnitude[0] > 0:
        raise ScampError(f"{where}: {magnitude[0]:.2f} dB at {f[0]:g} Hz, want above 0 dB")
    if magnitude[-1] >= 0:
        raise ScampError(f"{where}: {magnitude[-1]:.2f} dB at {f[-1]:g} Hz, no last 0 dB crossing in the sweep")
    phase = loop_post.unwrapped_phase(gain)
    try:
        unity, phase_unity = loop_post.last_unity(f, magnitude, phase)
    except loop_post.LoopError as exc:
        raise ScampError(f"{where}: {exc}") from None
    crossing = loop_post.phase_crossing(f, magnitude, phase)
    return Loop(float(magnitude[0]), unity, 180 + phase_unity, *(crossing if crossing else (None, None)))


def closed_main(f: np.ndarray, gain: np.ndarray, where: str) -> tuple[float, float]:
    """|G_M| at the bench's reading and its -3 dB frequency, by the loop post's readings."""
    magnitude = np.abs(gain)
    try:
        k = loop_post.point_of(f, loop_post.CLOSED_AT_HZ, where)
        return float(magnitude[k]), loop_post.bandwidth(f, 20 * np.log10(magnitude), k)
    except loop_post.LoopError as exc:
        raise ScampError(f"{where}: {exc}") from None


def tool_loops(corner: str, design: dict[str, dict]) -> ToolLoops:
    """The tool's system loop T and MainAmp loop T_M at a corner of the sizes files."""
    try:
        add = addamp_model(design["add"], corner, str(ADD_SIZES))
    except PredictError as exc:
        raise ScampError(str(exc)) from None
    main = main_model(design["main"], corner, str(MAIN_SIZES))
    sized_pm = positive(design["main"]["predicted"][corner].get("pm_main_deg"),
                        f"{MAIN_SIZES}: predicted.{corner}.pm_main_deg")
    f = sweep()
    system, loop_main, closed = tool_gains(add, main, resistors(design["rnet"], str(RNET_SIZES)), f)
    return ToolLoops(corner, loop_figures(f, system, f"the tool's T at {corner}"),
                     loop_figures(f, loop_main, f"the tool's T_M at {corner}"),
                     *closed_main(f, closed, f"the tool's G_M at {corner}"), sized_pm)


# reading a run

@dataclass
class Run:
    bench: str
    corner: str
    command: str
    found: dict[str, str]
    error: str | None


_FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
_PHASE_ABOVE = re.compile(rf"^({'|'.join(LOOPS)}): the phase stays above -180 deg up to ")
_SIZED = re.compile(r"^supply_post: sized supply current (\S+) uA, from the sizes files at corner ")
_NO_IQ = "supply_post: no iq_ua at {corner}: "


def post_figures(text: str, where: str, other=None) -> tuple[dict[str, list[str]], list[str]]:
    """The `name = value` lines of a post's output, each name with its values in order, and the lines that
    `other` (a predicate) takes. Any other line fails."""
    found: dict[str, list[str]] = {}
    taken = []
    for number, line in enumerate(text.splitlines(), start=1):
        m = _FIGURE.match(line.strip())
        if m:
            found.setdefault(m.group(1), []).append(m.group(2))
        elif other is not None and other(line):
            taken.append(line)
        elif line.strip():
            raise ScampError(f"{where}, line {number}: {line.strip()!r} is no line of the post")
    return found, taken


def once(found: dict[str, list[str]], name: str, where: str) -> str:
    values = found.get(name, [])
    if len(values) != 1:
        raise ScampError(f"{where}: {name} stands {len(values)} times, want once")
    return values[0]


def number(text: str, name: str, where: str) -> float:
    try:
        return spice.numbers_of({name: text}, [name], where)[name]
    except spice.SpiceError as exc:
        raise ScampError(str(exc)) from None


def printed_spread(text: str, values: list[float], name: str, where: str) -> None:
    """A figure that a run printed more than once: signoff prints its least and greatest as `a..b`, or one
    value where all agree to its digits."""
    low, dots, high = text.partition("..")
    ends = [number(low, name, where), number(high if dots else low, name, where)]
    for printed, value in zip(ends, (min(values), max(values))):
        if abs(printed - value) > runs.PRINTED_REL * abs(value):
            raise ScampError(f"{where}: {name} printed {text}, the run's values are {values}")


def loop_found(post: str, where: str) -> dict[str, str]:
    """The loop post's figures for the record. pm_deg, printed once a loop, must repeat the two margins."""
    found, above = post_figures(post, where, _PHASE_ABOVE.match)
    loops_above = {_PHASE_ABOVE.match(line).group(1) for line in above}
    if len(loops_above) != len(above):
        raise ScampError(f"{where}: a loop's phase is said twice to stay above -180 deg")
    record = {name: once(found, name, where) for name in LOOP_FIGURES + CLOSED_FIGURES}
    for name, text in record.items():
        number(text, name, where)
    for loop in LOOPS:
        names = [f"{loop}_{name}" for name in PHASE_FIGURES]
        present = [name in found for name in names]
        if loop in loops_above:
            if any(present):
                raise ScampError(f"{where}: the {LOOP_NAMES[loop]}'s phase stays above -180 deg and crosses it")
            record[f"{loop}_{PHASE_ABOVE}"] = repr(loop_post.AC_STOP_HZ)
        else:
            if not all(present):
                raise ScampError(f"{where}: the {LOOP_NAMES[loop]} has neither a phase crossing with its gain margin"
                                 " nor a line saying that its phase stays above -180 deg")
            for name in names:
                record[name] = once(found, name, where)
                number(record[name], name, where)
    margins = found.get("pm_deg", [])
    if margins != [record[f"{loop}_pm_deg"] for loop in LOOPS]:
        raise ScampError(f"{where}: pm_deg reads {margins}, want the margins of the {' and '.join(LOOPS)} loops")
    unknown = set(found) - set(RECORDED["loop"]) - {"pm_deg"}
    if unknown:
        raise ScampError(f"{where}: figures {', '.join(sorted(unknown))} are no figures of the loop post")
    return record


def ramp_misses(figures: dict[str, tuple[float, float]], sized_ua: float) -> dict[str, list[str]]:
    """Why each ramp fails the supply post's start-up rule, by ramp; an empty list where it starts."""
    found = supply_post.misses(figures, sized_ua)
    by_ramp = {ramp: [m for m in found if m.startswith(f"after the {words} ramp")]
               for ramp, words in supply_post.RAMPS.items()}
    if sum(map(len, by_ramp.values())) != len(found):
        raise ScampError(f"a start-up miss names no ramp: {found}")
    return by_ramp


def supply_found(log: str, post: str, corner: str, where: str) -> dict[str, str]:
    """The deck's figures, the post's sized current and, when both ramps start, the post's iq of each ramp."""
    try:
        figures = supply_post.read_figures(log, where)
    except (supply_post.SupplyError, spice.SpiceError) as exc:
        raise ScampError(str(exc)) from None
    no_iq = _NO_IQ.format(corner=corner)
    found, said = post_figures(post, where, lambda line: bool(_SIZED.match(line)) or line.startswith(no_iq))
    sized_lines = [line for line in said if _SIZED.match(line)]
    if len(sized_lines) != 1:
        raise ScampError(f"{where}: the post gives the sized supply current {len(sized_lines)} times, want once")
    sized_text = _SIZED.match(sized_lines[0]).group(1)
    sized = number(sized_text, SIZED, where)
    started = not any(ramp_misses(figures, sized).values())
    refused = len(said) - 1
    iq = found.pop("iq_ua", [])
    if found:
        raise ScampError(f"{where}: figures {', '.join(sorted(found))} are no figures of the supply post")
    if started != (refused == 0) or started != (len(iq) == len(RAMPS)) or len(iq) not in (0, len(RAMPS)):
        raise ScampError(f"{where}: the post gives {len(iq)} iq_ua and {refused} refusals, but by its rule the"
                         f" ramps {'both start' if started else 'do not both start'}")
    record = {}
    for ramp in RAMPS:
        supply_ua, follow = figures[ramp]
        record[f"supply_{ramp}_ua"], record[f"follow_{ramp}"] = repr(supply_ua), repr(follow)
    record[SIZED] = sized_text
    for ramp, name, text in zip(RAMPS, IQ_FIGURES, iq):
        value = number(text, name, where)
        if abs(value - figures[ramp][0]) > IQ_REL * abs(value):
            raise ScampError(f"{where}: iq_ua of the {supply_post.RAMPS[ramp]} ramp is {text}, its supply current"
                             f" {figures[ramp][0]!r}")
        record[name] = text
    return record


_ROW = re.compile(r"^row \S+, (met|missed|not measured)\b")


def exit_fault(returncode: int, said: str, bench: str, corner: str, refused: bool) -> str | None:
    """What is wrong with a run's exit, or None. signoff sim exits 1 when a figure misses a row, or when the
    supply post refuses iq; the report judges both itself, so such a run is read as any other."""
    if returncode == 0:
        return None
    lines = [ln.strip() for ln in said.split(" / ")]
    states = [m.group(1) for m in map(_ROW.match, lines) if m]
    rest = [ln for ln in lines if not _ROW.match(ln) and not ln.startswith(f"{bench} {corner}: ")
            and not ln.startswith("Not a sign-off.")]
    explained = "missed" in states or (refused and "not measured" in states)
    if returncode == 1 and explained and not rest and ("not measured" not in states or refused):
        return None
    return f"exit code {returncode}: {said}"


def analyses_of(bench: str, log: str) -> int:
    """The analyses that a run's log must hold: the deck's own, and one more op for each op that loop refused."""
    return ANALYSES[bench] + (log.count(REFUSED_OP) if bench == "loop" else 0)


def check_cells(path: Path, ports: dict[str, list[str]]) -> None:
    """The netlist that was simulated defines each cell with the ports in the order that the deck drives. signoff
    writes a cell again for a deck that also instantiates it on its own, so every copy must be the same."""
    if not path.is_file():
        raise ScampError(f"{path} is missing: the run left no netlist of its cells")
    text = path.read_text(errors="replace")
    for cell, want in ports.items():
        copies = re.findall(rf"^\.subckt\s+{cell}\b.*?^\.ends\b", text,
                            flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not copies:
            raise ScampError(f"{path}: no .subckt {cell}")
        if len(set(copies)) != 1:
            raise ScampError(f"{path}: {len(copies)} definitions of .subckt {cell} that differ")
        got = [p for p in copies[0].splitlines()[0].split()[2:] if "=" not in p]
        if [p.upper() for p in got] != [p.upper() for p in want]:
            raise ScampError(f"{path}: .subckt {cell} ports {' '.join(got)}, the deck drives {' '.join(want)}")


def read_post(folder: Path, where: str) -> str:
    path = folder / "post.log"
    if not path.is_file():
        raise ScampError(f"{where}: no {path}")
    return path.read_text(errors="replace")


def run_bench(config: Path, bench: str, corner: dict, out: Path, *, root: Path = REPO) -> Run:
    """One bench at one corner through `signoff sim` on one core, with the figures of its deck and post.

    A run that fails comes back with its error; one that leaves no folder, log or netlist of the ports raises.
    """
    name = corner["name"]
    sim = runs.call(runs.sim_command(config, bench, name, out), runs.spec_folder(root, out, bench, name), root=root)
    folder = sim.folder()
    check_cells(folder / "cells.spice", PORTS[bench])
    log, log_path = sim.log()
    where = f"{sim.where} (logs in {log_path.parent})"
    error = spice.error_line(log) or runs.temp_fault(log, [float(corner["temp"])] * analyses_of(bench, log))
    post = read_post(folder, where) if error is None else ""
    refused = bench == "supply" and _NO_IQ.format(corner=name) in post
    if error is None:
        error = exit_fault(sim.returncode, sim.said, bench, name, refused)
    if error is not None:
        return Run(bench, name, sim.command, {}, error)
    found = loop_found(post, where) if bench == "loop" else supply_found(log, post, name, where)
    check_printed(sim, bench, name, found, post, refused)
    return Run(bench, name, sim.command, found, None)


def check_printed(sim: runs.Sim, bench: str, corner: str, found: dict[str, str], post: str, refused: bool) -> None:
    """The figures that signoff printed against the run's own. Where the supply post refuses iq, signoff prints
    the deck's figures and no iq_ua."""
    printed = runs.printed_figures(sim.stdout, bench, corner, sim.where)
    own = {name: text for name, text in found.items() if name not in (SIZED, *IQ_FIGURES)
           and not name.endswith(PHASE_ABOVE)}
    runs.check_agree(printed, spice.numbers_of(own, list(own), sim.where), sim.where)
    name = "pm_deg" if bench == "loop" else "iq_ua"
    if refused:
        if name in printed:
            raise ScampError(f"{sim.where}: the post refused iq, but signoff printed {name}={printed[name]}")
        return
    if name not in printed:
        raise ScampError(f"{sim.where}: signoff printed no {name}")
    repeated, _ = post_figures(post, sim.where, lambda line: True)
    printed_spread(printed[name], [float(v) for v in repeated[name]], name, sim.where)


def run_folder(config: Path, corner: str, bench: str) -> Path:
    return RUNS / config.stem / f"{corner}-{bench}"


def run_command(config: Path, corner: str, bench: str) -> str:
    return shlex.join(runs.sim_command(config, bench, corner, run_folder(config, corner, bench)))


def run_all(jobs: int, *, root: Path = REPO) -> dict[tuple[str, str], Run]:
    """Both benches at the corners of the specification and at the crossings."""
    plan = ([(CONFIG, c) for c in runs.corners_of(LIMITS, root)]
            + [(CROSSINGS_CONFIG, c) for c in runs.corners_of(CROSSINGS_CONFIG, root)])
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {(c["name"], b): pool.submit(run_bench, config, b, c, run_folder(config, c["name"], b), root=root)
                   for config, c in plan for b in BENCHES}
        return {key: future.result() for key, future in futures.items()}


# the record

def write_record(path: Path, results: dict[tuple[str, str], Run]) -> None:
    runs.write_records(path, RUNS_COMMAND, SOURCE, HEADER, runs.crossing_rows(results, RECORDED))


def read_record(path: Path, corners: list[dict]) -> dict[tuple[str, str], Run]:
    """Every corner and bench once, no figure twice, no figure of another bench, every value a number."""
    try:
        rows = runs.read_records(path, RUNS_COMMAND, HEADER)
        records = {(c["name"], b): Run(b, c["name"], run_command(config_of(c["name"]), c["name"], b), {}, None)
                   for c in corners for b in BENCHES}
        runs.fill_crossings(path, RUNS_COMMAND, CROSSINGS_CONFIG, rows, records, RECORDED)
    except runs.RunError as exc:
        raise ScampError(str(exc)) from None
    return records


def config_of(corner: str) -> Path:
    return CONFIG if corner in CORNERS else CROSSINGS_CONFIG


# rows of the report

@dataclass(frozen=True)
class LoopRow:
    corner: str
    system: Loop
    main: Loop
    main_cl_gain: float
    main_cl_bandwidth_hz: float
    system_cl_gain: float


@dataclass(frozen=True)
class SupplyRow:
    corner: str
    sized_ua: float
    sized_corner: str
    supply_ua: dict[str, float]
    follow: dict[str, float]
    misses: dict[str, list[str]]
    iq_ua: dict[str, float] | None


def figures_of(run: Run, names) -> dict[str, float]:
    if run.error:
        raise ScampError(f"`{run.command}`: {run.error}")
    try:
        return spice.numbers_of(run.found, list(names), f"{RECORD.name}: {run.corner}, {run.bench}")
    except spice.SpiceError as exc:
        raise ScampError(str(exc)) from None


def loop_row(run: Run) -> LoopRow:
    figures = figures_of(run, LOOP_FIGURES + CLOSED_FIGURES)
    loops = {}
    for loop in LOOPS:
        names = [f"{loop}_{name}" for name in PHASE_FIGURES]
        above = f"{loop}_{PHASE_ABOVE}" in run.found
        if above == any(name in run.found for name in names):
            raise ScampError(f"{RECORD.name}: {run.corner}, loop: the {LOOP_NAMES[loop]} wants either"
                             f" {' and '.join(names)} or {loop}_{PHASE_ABOVE}")
        if above:
            figures_of(run, [f"{loop}_{PHASE_ABOVE}"])
            phase = (None, None)
        else:
            phase = tuple(figures_of(run, names).values())
        loops[loop] = Loop(*(figures[f"{loop}_{name}"] for name in ("dc_gain_db", "crossing_hz", "pm_deg")), *phase)
    return LoopRow(run.corner, loops["system"], loops["main"], *(figures[name] for name in CLOSED_FIGURES))


def supply_row(run: Run, corner: dict, design: Path) -> SupplyRow:
    figures = figures_of(run, SUPPLY_FIGURES + (SIZED,))
    where = f"{RECORD.name}: {corner['name']}, supply"
    try:
        sized, used = supply_post.sized_supply_ua(corner["name"], corner["process"], design)
    except supply_post.SupplyError as exc:
        raise ScampError(str(exc)) from None
    if abs(figures[SIZED] - sized) > SIZED_REL * sized:
        raise ScampError(f"{where}: the run took a sized supply current of {figures[SIZED]:g} uA, the sizes files"
                         f" now give {sized:.6g} uA; run `{RUNS_COMMAND}`")
    pairs = {ramp: (figures[f"supply_{ramp}_ua"], figures[f"follow_{ramp}"]) for ramp in RAMPS}
    misses = ramp_misses(pairs, figures[SIZED])
    started = not any(misses.values())
    present = sum(name in run.found for name in IQ_FIGURES)
    if present != (len(IQ_FIGURES) if started else 0):
        raise ScampError(f"{where}: iq of {present} ramps recorded, but the ramps"
                         f" {'both start' if started else 'do not both start'}")
    iq = dict(zip(RAMPS, figures_of(run, IQ_FIGURES).values())) if started else None
    return SupplyRow(corner["name"], figures[SIZED], used, {r: p[0] for r, p in pairs.items()},
                     {r: p[1] for r, p in pairs.items()}, misses, iq)


def least_margin(rows: list[LoopRow], loops: tuple[str, ...] = LOOPS) -> tuple[str, str, float]:
    """The loop, corner and value of the least phase margin; the first in the rows' and loops' order on a tie."""
    if not rows:
        raise ScampError("no loop row to take the least margin of")
    best = None
    for row in rows:
        for loop in loops:
            value = getattr(row, loop).pm_deg
            if best is None or value < best[2]:
                best = (loop, row.corner, value)
    return best


def misses(loop_rows: list[LoopRow], supply_rows: list[SupplyRow], limits: dict[str, tuple]) -> list[str]:
    """Every row limit missed at a corner or crossing, and every ramp that does not start."""
    found = []
    pm_min = limits["phase_margin"][0]
    gain_min, gain_max = limits["main_cl_gain"]
    iq_max = limits["iq"][1]
    for r in loop_rows:
        for loop in LOOPS:
            pm = getattr(r, loop).pm_deg
            if not pm >= pm_min:
                found.append(f"Phase margin of the {LOOP_NAMES[loop]} at {r.corner}: {pm:.2f} deg, under"
                             f" {pm_min:g} deg (row phase_margin).")
        if not gain_min <= r.main_cl_gain <= gain_max:
            found.append(f"main_cl_gain at {r.corner}: {r.main_cl_gain:.5f}, outside {gain_min:g} to {gain_max:g}.")
    for r in supply_rows:
        for ramp in RAMPS:
            found += [f"Start-up at {r.corner}: {m}." for m in r.misses[ramp]]
        if r.iq_ua is not None:
            for ramp, value in r.iq_ua.items():
                if not value <= iq_max:
                    found.append(f"iq after the {supply_post.RAMPS[ramp]} ramp at {r.corner}: {value:.1f} uA, over"
                                 f" {iq_max:g} uA (row iq).")
    return found


# the page

def _khz(value: float | None) -> str:
    return "" if value is None else f"{value / 1e3:.1f}"


def _db(value: float | None) -> str:
    return "" if value is None else f"{value:.1f}"


def _phase_cells(loop: Loop) -> list[str]:
    if loop.phase_crossing_hz is None:
        return [f"above to {loop_post.AC_STOP_HZ / 1e9:g} GHz", ""]
    return [_khz(loop.phase_crossing_hz), _db(loop.gain_margin_db)]


def _loop_table(rows: list[LoopRow]) -> list[str]:
    lines = ["| corner | system PM (deg) | crossing (kHz) | -180 deg (kHz) | gain margin (dB) | MainAmp PM (deg) |"
             " crossing (kHz) | -180 deg (kHz) | gain margin (dB) |", "|---" * 9 + "|"]
    for r in rows:
        cells = [r.corner]
        for loop in (r.system, r.main):
            cells += [f"{loop.pm_deg:.1f}", _khz(loop.crossing_hz), *_phase_cells(loop)]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def _closed_table(rows: list[LoopRow]) -> list[str]:
    lines = ["| corner | system DC loop gain (dB) | MainAmp DC loop gain (dB) | main_cl_gain |"
             " closed MainAmp -3 dB (MHz) | system crossing / closed MainAmp -3 dB | system_cl_gain |",
             "|---" * 7 + "|"]
    for r in rows:
        lines.append(f"| {r.corner} | {r.system.dc_gain_db:.1f} | {r.main.dc_gain_db:.1f} | {r.main_cl_gain:.5f} |"
                     f" {r.main_cl_bandwidth_hz / 1e6:.3f} | {r.system.crossing_hz / r.main_cl_bandwidth_hz:.3f} |"
                     f" {r.system_cl_gain:.5f} |")
    return lines


def _least_table(rows: list[LoopRow], crossings: set[str], pm_min: float) -> list[str]:
    lines = ["| loop | at tt (deg) | least at the corners (deg) | least at the crossings (deg) | plan's target at tt"
             " (deg) | row phase_margin (deg) |", "|---" * 6 + "|"]
    tt = next(r for r in rows if r.corner == "tt")
    for loop in LOOPS:
        cells = [LOOP_NAMES[loop], f"{getattr(tt, loop).pm_deg:.1f}"]
        for group in ([r for r in rows if r.corner not in crossings], [r for r in rows if r.corner in crossings]):
            _, name, value = least_margin(group, (loop,))
            cells.append(f"{value:.1f} at {name}")
        cells += [f"{TARGET_DEG[loop]:g}", f"{pm_min:g}"]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def _supply_table(rows: list[SupplyRow]) -> list[str]:
    lines = ["| corner | sized (uA) | sized at | 10 us: supply (uA) | follow | started | 1 ms: supply (uA) | follow |"
             " started | iq, 10 us (uA) | iq, 1 ms (uA) |", "|---" * 11 + "|"]
    for r in rows:
        cells = [r.corner, f"{r.sized_ua:.1f}", r.sized_corner]
        for ramp in RAMPS:
            cells += [f"{r.supply_ua[ramp]:.1f}", f"{r.follow[ramp]:.4f}", "no" if r.misses[ramp] else "yes"]
        cells += [f"{r.iq_ua[ramp]:.1f}" if r.iq_ua else "none" for ramp in RAMPS]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def _difference(tool: float | None, bench: float | None, kind: str) -> str:
    """tool - bench in percent of the bench, or in the figure's unit to the given digits (".1f")."""
    if tool is None or bench is None:
        return ""
    if kind == "pct":
        text = f"{100 * (tool - bench) / bench:+.0f} %"
    else:
        text = f"{tool - bench:+{kind}}"
    return text.lstrip("+-") if float(text.rstrip(" %")) == 0 else text


def _tool_table(tool: ToolLoops, row: LoopRow) -> list[str]:
    lines = ["| figure | tool | bench | tool - bench |", "|---|---|---|---|"]
    for loop in LOOPS:
        t, b = getattr(tool, loop), getattr(row, loop)
        label = LOOP_NAMES[loop]
        entries = [
            ("DC loop gain (dB)", t.dc_gain_db, b.dc_gain_db, 1, ".1f"),
            ("0 dB crossing (kHz)", t.crossing_hz, b.crossing_hz, 1e3, "pct"),
            ("phase margin (deg)", t.pm_deg, b.pm_deg, 1, ".1f"),
            ("phase -180 deg (kHz)", t.phase_crossing_hz, b.phase_crossing_hz, 1e3, "pct"),
            ("gain margin (dB)", t.gain_margin_db, b.gain_margin_db, 1, ".1f"),
        ]
        for name, tv, bv, scale, kind in entries:
            show = [f"{v / scale:.1f}" if v is not None
                    else f"above -180 deg to {loop_post.AC_STOP_HZ / 1e9:g} GHz" for v in (tv, bv)]
            lines.append(f"| {label}, {name} | {show[0]} | {show[1]} | {_difference(tv, bv, kind)} |")
    lines.append(f"| main_cl_gain | {tool.main_cl_gain:.5f} | {row.main_cl_gain:.5f} |"
                 f" {_difference(tool.main_cl_gain, row.main_cl_gain, '.5f')} |")
    lines.append(f"| closed MainAmp -3 dB (MHz) | {tool.main_cl_bandwidth_hz / 1e6:.3f} |"
                 f" {row.main_cl_bandwidth_hz / 1e6:.3f} |"
                 f" {_difference(tool.main_cl_bandwidth_hz, row.main_cl_bandwidth_hz, 'pct')} |")
    ratio_tool = tool.system.crossing_hz / tool.main_cl_bandwidth_hz
    ratio_bench = row.system.crossing_hz / row.main_cl_bandwidth_hz
    lines.append(f"| system crossing / closed MainAmp -3 dB | {ratio_tool:.3f} | {ratio_bench:.3f} | |")
    return lines


def _tool_corner_table(tools: list[ToolLoops], rows: dict[str, LoopRow]) -> list[str]:
    lines = ["| corner | system PM, tool / bench (deg) | MainAmp PM, tool / bench (deg) | pm_main_deg of the sizes"
             " file (deg) | closed MainAmp -3 dB, tool / bench (MHz) |", "|---" * 5 + "|"]
    for t in tools:
        r = rows[t.corner]
        lines.append(f"| {t.corner} | {t.system.pm_deg:.1f} / {r.system.pm_deg:.1f} | {t.main.pm_deg:.1f} /"
                     f" {r.main.pm_deg:.1f} | {t.sized_pm_main_deg:.1f} | {t.main_cl_bandwidth_hz / 1e6:.3f} /"
                     f" {r.main_cl_bandwidth_hz / 1e6:.3f} |")
    return lines


def _runs(bench: str) -> str:
    return (f"`{run_command(CONFIG, 'NAME', bench)}` at the corners and"
            f" `{run_command(CROSSINGS_CONFIG, 'NAME', bench)}` at the crossings, by `{RUNS_COMMAND}`")


def _ohm(value: float) -> str:
    return f"{value / 1e3:.1f} kOhm"


def render(corners: list[dict], crossings: list[dict], loop_rows: list[LoopRow], supply_rows: list[SupplyRow],
           tools: list[ToolLoops], r: dict[str, float], limits: dict[str, tuple], found_misses: list[str]) -> str:
    crossing_names = {c["name"] for c in crossings}
    by_corner = {row.corner: row for row in loop_rows}
    tt, tool_tt = by_corner["tt"], next(t for t in tools if t.corner == "tt")
    loop, corner, value = least_margin(loop_rows)
    pm_min = limits["phase_margin"][0]
    gain_min, gain_max = limits["main_cl_gain"]
    under_target = [f"the {LOOP_NAMES[name]} at {row.corner} ({getattr(row, name).pm_deg:.1f} deg)"
                    for row in loop_rows for name in LOOPS if getattr(row, name).pm_deg < TARGET_DEG[name]]
    feedback = r["R3"] / (r["R3"] + r["R4"])
    differences = {name: getattr(tool_tt, name).pm_deg - getattr(tt, name).pm_deg for name in LOOPS}
    sized_tt = tool_tt.sized_pm_main_deg
    L = [
        f"Generated by `{COMMAND}` (python3 -m lizampsizer.report.scamp, {SOURCE}) from {RECORD_NAME},"
        f" {ADD_SIZES}, {MAIN_SIZES} and {RNET_SIZES}. Do not edit it, run it again.",
        "",
        "# scamp: the system-corrected driver",
        "",
        "scamp is the single-ended system-corrected audio driver. It drives OUT into 1 kOhm parallel 300 pF to"
        " mid-rail (REF). The AddAmp scamp_add compares INP with INN, which the bench wires to OUT, and drives V0."
        " R1 from INP to X and R2 from X to V0 add its output to the input at X. The MainAmp scamp_main amplifies X"
        " to OUT with the gain 1 + R4/R3 set by R4 from OUT to M and R3 from M to REF. scamp_bias biases both"
        " amplifiers, and no bench feeds the block a bias current.",
        "",
        "| instance | cell | role | nets |",
        "|---|---|---|---|",
        "| xbias | scamp_bias | reference, start-up and the mirrors of both amplifiers | VDD, VSS, the add, main and"
        " out bias lines |",
        "| xadd | scamp_add | AddAmp, the outer error amplifier | INP, INN, V0, REF |",
        "| xmain | scamp_main | MainAmp with the output stage, sense replicas and shutdown | X, M, OUT, REF, SD, ISP,"
        " ISN |",
        f"| xrnet | scamp_rnet | R1 {_ohm(r['R1'])}, R2 {_ohm(r['R2'])}, R3 {_ohm(r['R3'])}, R4 {_ohm(r['R4'])} |"
        " INP, X, V0, OUT, M, REF |",
        "",
        "| pin or net | kind | connection |",
        "|---|---|---|",
        "| VDD, VSS | supply | |",
        "| INP, INN | input | non-inverting and inverting inputs, INN wired to OUT for unity system gain |",
        "| OUT | output | to the load |",
        "| REF | input | mid-rail reference, the load's return |",
        "| SD | input | shutdown, active high, held at VSS in every bench |",
        "| ISP, ISN | output | sense currents of the output pfet and nfet, returned to OUT through 10 kOhm |",
        "| X | labelled net | the MainAmp's input, between R1 and R2 |",
        "| V0 | labelled net | the AddAmp's output |",
        "| M | labelled net | the MainAmp's inverting input, between R4 and R3 |",
        "",
        f"The resistors are counts of one res_xhigh_po unit from {RNET_SIZES}, so R1/(R1 + R2) ="
        f" {r['R1'] / (r['R1'] + r['R2']):.4g} and the MainAmp's feedback factor F = R3/(R3 + R4) = {feedback:.4g}.",
        "",
        "## Loops",
        "",
        "The loop bench breaks two loops with a Tian probe each. The system loop of scamp is broken between OUT"
        " and INN. The MainAmp loop is that of a second scamp_main with its own scamp_rnet and scamp_bias, the"
        " scamp_rnet's INP and V0 at mid-rail, broken between M and the MainAmp's inverting input. Both loads are 1 kOhm parallel 300 pF to"
        f" REF. The ac sweeps run from {loop_post.AC_START_HZ:g} Hz to {loop_post.AC_STOP_HZ / 1e9:g} GHz at"
        f" {loop_post.AC_POINTS_PER_DECADE} points a decade. The post ({loop_post.__name__}) takes the phase margin"
        " from the unwrapped phase at the last fall through 0 dB, and the gain margin at the first fall of the phase"
        " through -180 deg. A third sweep drives INP with the system loop closed. main_cl_gain is |OUT/X| at"
        f" {loop_post.CLOSED_AT_HZ / 1e3:g} kHz, the closed MainAmp's -3 dB frequency is where |OUT/X| falls"
        f" {loop_post.BANDWIDTH_DROP_DB:g} dB under that reading, and system_cl_gain is |OUT/INP| at the same"
        " frequency.",
        "",
        f"Runs: {_runs('loop')}.",
        "",
        *_loop_table(loop_rows),
        "",
        *_closed_table(loop_rows),
        "",
        f"The least phase margin over both loops, the corners and the crossings is {value:.1f} deg, of the"
        f" {LOOP_NAMES[loop]} at {corner}. The row phase_margin requires {pm_min:g} deg of each loop at the corners"
        f" of the specification, and the plan sets {TARGET_DEG['system']:g} deg for the system loop and"
        f" {TARGET_DEG['main']:g} deg for the MainAmp loop at tt so that {pm_min:g} deg holds after extraction and at"
        " corners. main_cl_gain must lie between"
        f" {gain_min:g} and {gain_max:g} (row main_cl_gain).",
        "",
        *_least_table(loop_rows, crossing_names, pm_min),
        "",
        ("Under the plan's target of their loop: " + ", ".join(under_target) + "." if under_target
         else "Every margin, at the corners and the crossings, meets the plan's target of its loop."),
        "",
        "## Supply and start-up",
        "",
        "The supply bench powers scamp up as a unity follower from 0 V on every node, VDD, REF and INP ramping"
        f" together, once in {' and once in '.join(supply_post.RAMPS.values())}. After each ramp and a settling"
        " time, the supply current is averaged over a window, and INP then steps up (benches/supply.sp gives the"
        " times and the step). follow is the step of OUT over that of INP. The post (lizampsizer.bench.supply_post) sums the sized supply currents of scamp_bias, scamp_add and"
        " scamp_main from their sizes files at the corner, or at the corner of the crossing's process. A ramp"
        f" starts when its current is at least {supply_post.LEAST_SHARE:g} of the sized value and follow lies"
        f" between {supply_post.FOLLOW_LOW:g} and {supply_post.FOLLOW_HIGH:g}. Only when both ramps start does the"
        f" post print iq_ua, once a ramp, which the row iq holds to {limits['iq'][1]:g} uA.",
        "",
        f"Runs: {_runs('supply')}.",
        "",
        *_supply_table(supply_rows),
        "",
        "## The tool's loop gains",
        "",
        "The tool's system loop is T = A_A R1/(R1 + R2) G_M (lizampsizer/paper.py, loop_gain), with the closed"
        " MainAmp G_M = A_M/(1 + A_M F). Its MainAmp loop is T_M = A_M F. A_A is the AddAmp's model of"
        f" predicted.CORNER.model in {ADD_SIZES}, two poles and a zero. A_M = a_m0/((1 + s/(2 pi pm1))(1 + s/(2 pi"
        f" pm2))) takes a_m0, pm1_hz and pm2_hz of predicted.CORNER in {MAIN_SIZES}. Both are evaluated on the loop"
        " bench's frequencies and read by the loop post's own functions, so the crossings, margins and the closed"
        " MainAmp's -3 dB frequency are found in the same way as the bench's. At tt, against"
        f" `{run_command(CONFIG, 'tt', 'loop')}`:",
        "",
        *_tool_table(tool_tt, tt),
        "",
        f"At tt the tool's margin lies {abs(differences['system']):.1f} deg"
        f" {'above' if differences['system'] >= 0 else 'below'} the bench's in the system loop and"
        f" {abs(differences['main']):.1f} deg {'above' if differences['main'] >= 0 else 'below'} it in the MainAmp"
        f" loop. pm_main_deg of {MAIN_SIZES} ({sized_tt:.1f} deg) comes from the sizer's node model of"
        f" scamp_main, whose two lowest poles are pm1_hz and pm2_hz. The two-pole T_M gives {tool_tt.main.pm_deg:.1f}"
        f" deg, and the bench {tt.main.pm_deg:.1f} deg, {sized_tt - tt.main.pm_deg:.1f} deg under pm_main_deg."
        f" The system loop crosses 0 dB at {tt.system.crossing_hz / tt.main_cl_bandwidth_hz:.2f} of the closed"
        f" MainAmp's -3 dB frequency in the bench and at"
        f" {tool_tt.system.crossing_hz / tool_tt.main_cl_bandwidth_hz:.2f} of it in the tool.",
        "",
        "The phase margins at every corner of the sizes files:",
        "",
        *_tool_corner_table(tools, by_corner),
        "",
        "## Corners",
        "",
        *runs.corner_table(corners),
        "",
        f"The crossings are corners of {CROSSINGS_CONFIG}, which includes {CONFIG}:",
        "",
        *runs.corner_table(crossings),
        "",
        f"Every figure of the loop and supply tables is kept in {RECORD_NAME}, which `{RUNS_COMMAND}`"
        f" (python3 -m lizampsizer.report.scamp --runs) writes from the runs named above, on the schematic"
        f" netlists, one run a bench and corner on one core. `{COMMAND}` renders this page from that record and the"
        " sizes files without simulating. Before a figure is recorded it is checked against the line that signoff"
        " prints for the run, and every analysis of the run's log against the corner's temperature. A supply run"
        " whose post refuses iq prints no iq_ua, so the row iq is not measured there. The record"
        " also holds the sized supply current that the post used, and the page is not rendered when the sizes"
        " files now give another.",
        "",
        "## Misses",
        "",
    ]
    L += [f"- {m}" for m in found_misses] if found_misses else ["None."]
    L += [
        "",
        "## Checks",
        "",
        "tests/test_scamp_report.py (`python3 -m pytest -q tests/test_scamp_report.py`): the least margin over"
        " loops and corners with unequal margins in both orders, each row limit just past each side, a record"
        " missing a corner, a bench or a figure, holding a garbled number or an unknown corner, and the tool's"
        " margins, crossings and closed MainAmp -3 dB frequency against a two-pole case solved by hand, with"
        " R2 = 2 R1 and R3 = 2 R4 so that a swapped pair moves them. The reading of a run's logs is checked on the"
        " logs of a loop and a supply run at tt and of a supply run in which scamp_bias does not start.",
        "",
    ]
    return "\n".join(L)


def evaluate(records: dict[tuple[str, str], Run], corners: list[dict],
             design_dir: Path) -> tuple[list[LoopRow], list[SupplyRow]]:
    loop_rows = [loop_row(records[(c["name"], "loop")]) for c in corners]
    supply_rows = [supply_row(records[(c["name"], "supply")], c, design_dir) for c in corners]
    return loop_rows, supply_rows


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="python3 -m lizampsizer.report.scamp",
                                description="scamp's loops and supply over corners and crossings, and the tool's"
                                            " loop gains beside them; writes the report.")
    p.add_argument("--out", type=Path, default=REPORT, help="report to write")
    p.add_argument("--runs", action="store_true",
                   help=f"run loop and supply at the corners and crossings first and write {RECORD_NAME}")
    p.add_argument("--jobs", type=int, default=JOBS, choices=(1, 2),
                   help=f"signoff sim runs at once, one core each (default {JOBS})")
    args = p.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        corners, crossings = runs.corners_of(LIMITS), runs.corners_of(CROSSINGS_CONFIG)
        if [c["name"] for c in corners] != list(CORNERS):
            raise ScampError(f"{LIMITS}: corners {[c['name'] for c in corners]}, want {list(CORNERS)}")
        limits = {row: spec_limits(row) for row in ("phase_margin", "main_cl_gain", "iq")}
        design = load_design()
        if args.runs:
            write_record(RECORD, run_all(args.jobs))
            print(f"wrote {RECORD}")
        every = corners + crossings
        loop_rows, supply_rows = evaluate(read_record(RECORD, every), every, REPO / DESIGN)
        tools = [tool_loops(name, design) for name in CORNERS]
        found = misses(loop_rows, supply_rows, limits)
        text = render(corners, crossings, loop_rows, supply_rows, tools,
                      resistors(design["rnet"], str(RNET_SIZES)), limits, found)
    except (ScampError, spice.SpiceError, OSError) as exc:
        print(f"scamp_report: error: {exc}", file=sys.stderr)
        return 1
    runs.write_report(args.out, text)
    if found:
        print(f"scamp_report: {len(found)} misses, listed under Misses in {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
