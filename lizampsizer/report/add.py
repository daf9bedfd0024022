from __future__ import annotations

import math
import os
import shlex
import subprocess
import sys
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import runs, spice
from ..bench.add_post import (AC_POINTS_PER_DECADE, AC_START_HZ, AC_STOP_HZ, BENCHES, DATA, OL_COLUMNS,
                              SPREAD_WINDOW_V, SWEEP_MARGIN_V, SWEEP_STEP_V, AddError, ol_gain, read_wrdata)

REPO = Path(__file__).resolve().parents[2]
CONFIG = Path("signoff/scamp.toml")
CROSSINGS_CONFIG = Path("signoff/scamp_crossings.toml")
LIMITS = Path("signoff/scamp.limits.toml")
REPORT = REPO / "doc" / "scamp_add_benches.md"
CROSSINGS_CSV = REPO / "doc" / "scamp_add.crossings.csv"
BODE = REPO / "doc" / "scamp_add_bode.png"
RUNS = Path("build/add_report")
NETLIST = Path("build/netlist/scamp_add.spice")
BIAS_NETLIST = Path("build/netlist/scamp_bias.spice")
CELL = "scamp_add"
PORTS = ["VDD", "VSS", "INP", "INN", "V0", "REF", "VBN", "VBP", "VCN", "VCP", "VBF"]
BIAS_CELL = "scamp_bias"
BIAS_PORTS = ["VDD", "VSS", "VBN_ADD", "VBP_ADD", "VCN_ADD", "VCP_ADD", "VBN_MAIN", "VBP_MAIN", "VCN_MAIN",
              "VCP_MAIN", "VBN_OUT", "VBP_OUT", "VBF_ADD"]
COMMAND = "make add-report"
CROSSINGS_COMMAND = "make add-crossings"
CM_FIGURES = ("centre_v", "centre_ref_mv", "gm_spread_pct", "gm_least_us", "gm_least_at_v", "gm_greatest_us",
              "gm_greatest_at_v", "follow_ref_mv", "follow_max_mv")
OL_FIGURES = ("dc_gain_db", "gbw_hz", "pm_gbw_deg", "unity_crossings", "unity_last_hz", "pm_deg", "gain_margin_db",
              "p2_hz", "p2_gbw")
OP_FIGURES = ("gm_n_op", "gm_p_op", "v0_op", "sink_margin_v", "top_margin_v", "vcn_op", "vcp_op", "vbf_op")
BENCH_FIGURES = {"add_cm": CM_FIGURES, "add_ol": OL_FIGURES + OP_FIGURES}
# analyses of a run: add_cm one dc sweep, add_ol an op and an ac
ANALYSES = {"add_cm": 1, "add_ol": 2}
CROSSINGS_HEADER = ["corner", "bench", "figure", "value"]

# targets
CENTRE_TOLERANCE_V = 0.1
SPREAD_LIMIT = 0.10
DC_GAIN_MIN_DB = 80.0
GBW_TARGET_HZ = 250e3
GBW_TARGET_CORNER = "tt"
P2_RATIO_MIN = 8.0


# signoff sim

@dataclass
class Run:
    bench: str
    corner: str
    command: str
    found: dict[str, str]
    error: str | None
    cpu_s: float = math.nan
    folder: Path | None = field(default=None, repr=False)


def timed_call(cmd: list[str], run_dir: Path, *, root: Path) -> tuple[runs.Sim, float]:
    """runs.call with the CPU time of the command and all its children."""
    command = shlex.join(cmd)
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        try:
            proc = subprocess.Popen(cmd, cwd=root, stdout=out, stderr=err, stdin=subprocess.DEVNULL, text=True)
        except FileNotFoundError as exc:
            raise AddError(f"signoff is not on PATH ({exc})") from exc
        timer = threading.Timer(spice.SAFETY_TIMEOUT_S, proc.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(proc.pid, 0)
        finally:
            timer.cancel()
        proc.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        stdout, stderr = out.read(), err.read()
    if proc.returncode == -9:
        raise AddError(f"`{command}` killed after the {spice.SAFETY_TIMEOUT_S} s safety net")
    said = " / ".join(ln.strip() for ln in (stdout + stderr).splitlines() if ln.strip())
    sim = runs.Sim(command, stdout, proc.returncode, said or "nothing printed", run_dir)
    return sim, usage.ru_utime + usage.ru_stime


def run_bench(config: Path, bench: str, corner: dict, out: Path, *, root: Path = REPO) -> Run:
    """One bench at one corner through `signoff sim` on one core, with the figures of its post and its op.

    A run that fails comes back with its error; one that leaves no folder, log or netlist of the ports raises.
    """
    name = corner["name"]
    folder = runs.spec_folder(root, out, bench, name)
    sim, cpu = timed_call(runs.sim_command(config, bench, name, out), folder, root=root)
    log, log_path = runs.read_run(sim, CELL, PORTS)
    runs.check_ports(sim.folder() / "cells.spice", BIAS_CELL, BIAS_PORTS)
    error = spice.error_line(log)
    if error is None:
        error = runs.temp_fault(log, [float(corner["temp"])] * ANALYSES[bench])
    if error is None and sim.returncode != 0:
        error = f"exit code {sim.returncode}: {sim.said}"
    found = {}
    if error is None:
        post_log, _ = sim.log("post.log")
        found = {k: v for k, v in (spice.parse_figures(log) | spice.parse_figures(post_log)).items()
                 if k in BENCH_FIGURES[bench]}
        try:
            logged = spice.numbers_of(found, BENCH_FIGURES[bench], f"{sim.where} (logs in {log_path.parent})")
        except spice.SpiceError as exc:
            raise AddError(str(exc)) from exc
        runs.check_agree(runs.printed_figures(sim.stdout, bench, name, sim.where), logged, sim.where)
    return Run(bench, name, sim.command, found, error, cpu, folder)


def run_all(config: Path, corners: list[dict], jobs: int, *, root: Path = REPO) -> dict[tuple[str, str], Run]:
    # the sweeps take longest, so they go first
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {(c["name"], b): pool.submit(run_bench, config, b, c, RUNS / config.stem / f"{c['name']}-{b}",
                                               root=root)
                   for b in BENCHES for c in corners}
        return {(c["name"], b): futures[(c["name"], b)].result() for c in corners for b in BENCHES}


def figures_of(run: Run) -> dict[str, float]:
    if run.error:
        raise AddError(f"`{run.command}`: {run.error}")
    try:
        return spice.numbers_of(run.found, BENCH_FIGURES[run.bench], f"`{run.command}`")
    except spice.SpiceError as exc:
        raise AddError(str(exc)) from exc


# crossings figures, kept between runs

def write_crossings(path: Path, results: dict[tuple[str, str], Run]) -> None:
    runs.write_records(path, CROSSINGS_COMMAND, "lizampsizer/report/add.py", CROSSINGS_HEADER,
                       runs.crossing_rows(results, BENCH_FIGURES))


def read_crossings(path: Path, config: Path, corners: list[dict]) -> dict[tuple[str, str], Run]:
    """The crossings' runs as written: every crossing and bench, no figure twice, no figure of another bench."""
    rows = runs.read_records(path, CROSSINGS_COMMAND, CROSSINGS_HEADER)
    try:
        names = [c["name"] for c in corners]
        records = {(n, b): Run(b, n, shlex.join(runs.sim_command(config, b, n, RUNS / config.stem / f"{n}-{b}")), {},
                               None)
                   for n in names for b in BENCHES}
        runs.fill_crossings(path, CROSSINGS_COMMAND, config, rows, records, BENCH_FIGURES)
    except runs.RunError as exc:
        raise AddError(str(exc)) from exc
    return records


# the page

@dataclass
class Corner:
    name: str
    cm: dict[str, float]
    ol: dict[str, float]


def evaluate(results: dict[tuple[str, str], Run], corners: list[dict]) -> list[Corner]:
    return [Corner(c["name"], figures_of(results[(c["name"], "add_cm")]), figures_of(results[(c["name"], "add_ol")]))
            for c in corners]


def misses(rows: list[Corner]) -> list[str]:
    found = []
    for r in rows:
        if not abs(r.cm["centre_ref_mv"]) <= 1e3 * CENTRE_TOLERANCE_V:
            found.append(f"Handover at {r.name}: {r.cm['centre_ref_mv']:+.0f} mV from REF, more than"
                         f" {1e3 * CENTRE_TOLERANCE_V:.0f} mV.")
        if not r.cm["gm_spread_pct"] <= 100 * SPREAD_LIMIT:
            found.append(f"Total gm spread at {r.name}: {r.cm['gm_spread_pct']:.1f} %, above"
                         f" {100 * SPREAD_LIMIT:.0f} %.")
        if not r.ol["dc_gain_db"] >= DC_GAIN_MIN_DB:
            found.append(f"DC gain at {r.name}: {r.ol['dc_gain_db']:.1f} dB, under {DC_GAIN_MIN_DB:.0f} dB.")
        if r.name == GBW_TARGET_CORNER and not r.ol["gbw_hz"] >= GBW_TARGET_HZ:
            found.append(f"GBW at {r.name}: {r.ol['gbw_hz'] / 1e3:.0f} kHz, under {GBW_TARGET_HZ / 1e3:.0f} kHz.")
        if not r.ol["pm_deg"] >= 0:
            found.append(f"Phase margin at {r.name}: {r.ol['pm_deg']:.1f} deg at the last 0 dB crossing"
                         f" ({r.ol['unity_last_hz'] / 1e6:.3g} MHz), with a gain margin of"
                         f" {r.ol['gain_margin_db']:.1f} dB.")
        if not r.ol["p2_gbw"] >= P2_RATIO_MIN:
            found.append(f"Second pole at {r.name}: {r.ol['p2_gbw']:.2f} GBW, under {P2_RATIO_MIN:g} GBW.")
        for source, key in (("sink", "sink_margin_v"), ("top mirror", "top_margin_v")):
            if not r.ol[key] >= 0:
                found.append(f"Fold {source} device at {r.name}: its drain {-1e3 * r.ol[key]:.0f} mV under Vdsat.")
    return found


def _cm_table(rows: list[Corner]) -> list[str]:
    lines = ["| corner | handover (V) | centre - REF (mV) | gm spread (%) | least gm (uS) | at (V) | greatest gm (uS)"
             " | at (V) | V0 - INP at REF (mV) | greatest V0 - INP (mV) |", "|---" * 10 + "|"]
    for r in rows:
        c = r.cm
        lines.append(f"| {r.name} | {c['centre_v']:.3f} | {c['centre_ref_mv']:+.1f} | {c['gm_spread_pct']:.2f} |"
                     f" {c['gm_least_us']:.3f} | {c['gm_least_at_v']:.2f} | {c['gm_greatest_us']:.3f} |"
                     f" {c['gm_greatest_at_v']:.2f} | {c['follow_ref_mv']:+.3f} | {c['follow_max_mv']:+.3f} |")
    return lines


def _fold_table(rows: list[Corner]) -> list[str]:
    lines = ["| corner | VCN (V) | VCP (V) | VBF (V) | sink VDS - Vdsat (V) | top mirror VSD - Vdsat (V) |",
             "|---" * 6 + "|"]
    for r in rows:
        o = r.ol
        lines.append(f"| {r.name} | {o['vcn_op']:.3f} | {o['vcp_op']:.3f} | {o['vbf_op']:.3f} |"
                     f" {o['sink_margin_v']:.3f} | {o['top_margin_v']:.3f} |")
    return lines


def _ol_table(rows: list[Corner]) -> list[str]:
    lines = ["| corner | DC gain (dB) | GBW (kHz) | margin at GBW (deg) | 0 dB crossings | last crossing (MHz) |"
             " phase margin (deg) | gain margin (dB) | second pole (MHz) | second pole / GBW | gm of MN1 + MP1 (uS) |",
             "|---" * 11 + "|"]
    for r in rows:
        o = r.ol
        lines.append(f"| {r.name} | {o['dc_gain_db']:.1f} | {o['gbw_hz'] / 1e3:.1f} | {o['pm_gbw_deg']:.1f} |"
                     f" {o['unity_crossings']:.0f} | {o['unity_last_hz'] / 1e6:.3g} | {o['pm_deg']:.1f} |"
                     f" {o['gain_margin_db']:.1f} |"
                     f" {o['p2_hz'] / 1e6:.3f} | {o['p2_gbw']:.2f} | {1e6 * (o['gm_n_op'] + o['gm_p_op']):.2f} |")
    return lines


def render(corners: list[dict], rows: list[Corner], crossings: list[dict], crossing_rows: list[Corner],
           found_misses: list[str], version: str = "ngspice") -> str:
    run = "signoff sim {config} {bench} --corner NAME --schematic -j 1 --out build/add_report/{stem}/NAME-{bench}"
    every = rows + crossing_rows
    L = [
        f"Generated by `{COMMAND}` (python3 -m lizampsizer.report.add, lizampsizer/report/add.py, with the benches"
        " benches/add_cm.sp and benches/add_ol.sp). Do not edit it, run it again.",
        "",
        "## Characterisation benches",
        "",
        f"Both benches simulate the schematic netlists {NETLIST} and {BIAS_NETLIST} through"
        f" `signoff sim --schematic`, one {version} run a bench and corner on one core.",
        "scamp_add takes VBN, VBP, VCN and VCP from scamp_bias at the same corner, REF sits at VDD/2, and a"
        " resistor of 600 kOhm (R1 + R2) loads V0 to REF.",
        "The .subckt ports of both cells are checked against the order that the benches drive.",
        f"The runs of the corners are `{run.format(config=CONFIG, bench='add_cm', stem=CONFIG.stem)}` and the same"
        " with add_ol, where NAME is the corner of the row.",
        f"The crossings run the same benches with {CROSSINGS_CONFIG}, made by `{CROSSINGS_COMMAND}`.",
        "",
        "### Input range",
        "",
        "add_cm connects the amplifier as a unity follower (V0 wired to INN) and sweeps INP from"
        f" {SWEEP_MARGIN_V:g} V to VDD - {SWEEP_MARGIN_V:g} V in steps of {1e3 * SWEEP_STEP_V:.0f} mV.",
        "At each point the bench records the gm of one n input device (MN1) and one p input device (MP1), their sum,"
        " and V0 - INP.",
        "The handover is the input voltage where the two gm are equal, interpolated linearly between points, and a"
        " sweep with no crossing or more than one fails.",
        f"The spread is the greatest over the least total gm from {SPREAD_WINDOW_V:g} V to VDD -"
        f" {SPREAD_WINDOW_V:g} V, less one, and the least and greatest total gm are taken over the same range.",
        f"The handover must lie within {1e3 * CENTRE_TOLERANCE_V:.0f} mV of REF, and the spread must be"
        f" {100 * SPREAD_LIMIT:.0f} % or less.",
        "",
        *_cm_table(every),
        "",
        "### Open loop",
        "",
        "add_ol closes the loop for DC only, through 1e9 H from V0 to INN and 1 F from INN to ground, with INP at"
        f" VDD/2 and an ac source of 1 V on it, from {AC_START_HZ * 1e3:g} mHz to {AC_STOP_HZ / 1e6:g} MHz at"
        f" {AC_POINTS_PER_DECADE} points a decade.",
        "The gain is V0 over INP - INN, because at 1 mHz the servo still returns a part of V0 to INN that is not"
        " small against the input.",
        "The DC gain is taken at 1 mHz and the GBW at the first 0 dB crossing.",
        "A phase margin is that of a unity follower, 180 deg plus the unwrapped phase. It is given at the GBW and"
        " at the last 0 dB crossing, and the latter is the phase margin, negative for an unstable follower.",
        "The two differ where the gain rises above 0 dB again at high frequency.",
        "The gain margin is how far under 0 dB the gain stays wherever the unwrapped phase passes -180 deg or a"
        " whole turn beyond it.",
        "The second pole is the frequency where the phase has fallen 45 deg below its plateau of -90 deg, to -135"
        " deg.",
        "The gm of MN1 and MP1 come from the op at the same bias.",
        f"The DC gain must be {DC_GAIN_MIN_DB:.0f} dB or more, the GBW at {GBW_TARGET_CORNER} must reach"
        f" {GBW_TARGET_HZ / 1e3:.0f} kHz, the phase margin must not be negative, and the second pole must lie at"
        f" {P2_RATIO_MIN:g} GBW or more.",
        "",
        *_ol_table(every),
        "",
        f"![Bode plot of add_ol at tt]({BODE.name})",
        "",
        f"The Bode plot is drawn from the tt run of add_ol by `{COMMAND}` (lizampsizer/report/add.py).",
        "",
        "### Fold sources",
        "",
        "The op of add_ol also gives the fold's bias lines inside scamp_add (VCN, VCP and VBF, set by the"
        " currents of scamp_bias into MCD, MCP and MBR and their resistors) and how far each fold source"
        " device's drain stands above its Vdsat, the lesser of its two sides. A drain under Vdsat is a miss.",
        "",
        *_fold_table(every),
        "",
        "### Corners",
        "",
        *runs.corner_table(corners),
        "",
        f"The crossings are corners of {CROSSINGS_CONFIG}, which includes {CONFIG}. Their figures are kept in"
        f" {CROSSINGS_CSV.relative_to(REPO)} by `{CROSSINGS_COMMAND}`, run outside CI, and `{COMMAND}` renders"
        " them from that file.",
        "",
        *runs.corner_table(crossings),
        "",
        "### Misses",
        "",
    ]
    L += [f"- {m}" for m in found_misses] if found_misses else ["None."]
    L += [
        "",
        "### Checks",
        "",
        "tests/test_add_report.py (`python3 -m pytest -q tests/test_add_report.py`): the handover and spread of a"
        " small table against a hand calculation, the least and greatest pick in both orders, a sweep with no"
        " crossing, a truncated sweep and a garbled number, the phase and gain margin of a loop of three poles"
        " (stable and unstable), and add_ol at tt through `signoff sim` with its GBW within 25 % of (gm of MN1 + MP1) / (2 pi"
        " CC).",
        "",
    ]
    return "\n".join(L)


def draw_bode(run: Run, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = read_wrdata((run.folder / DATA["add_ol"]).read_text(errors="replace"), OL_COLUMNS,
                        str(run.folder / DATA["add_ol"]))
    f, gain = ol_gain(table)
    figs = figures_of(run)
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4), dpi=90)
    top.semilogx(f, 20 * np.log10(np.abs(gain)), color="tab:blue")
    top.axhline(0, color="grey", lw=0.6)
    top.axvline(figs["gbw_hz"], color="tab:green", lw=0.6, ls="--", label=f"GBW {figs['gbw_hz'] / 1e3:.0f} kHz")
    if figs["unity_crossings"] > 1:
        top.axvline(figs["unity_last_hz"], color="tab:orange", lw=0.6, ls="--",
                    label=f"last 0 dB crossing {figs['unity_last_hz'] / 1e6:.3g} MHz")
    top.set_ylabel("gain (dB)")
    top.legend(fontsize=7, loc="upper right")
    bottom.semilogx(f, np.degrees(np.unwrap(np.angle(gain))), color="tab:red")
    bottom.axhline(-135, color="grey", lw=0.6)
    bottom.axvline(figs["p2_hz"], color="tab:purple", lw=0.6, ls="--",
                   label=f"second pole {figs['p2_hz'] / 1e6:.2f} MHz")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.legend(fontsize=7, loc="lower left")
    for axis in (top, bottom):
        axis.grid(True, which="major", lw=0.3)
        axis.tick_params(labelsize=7)
    top.set_title(f"scamp_add open loop, add_ol at {run.corner} (lizampsizer/report/add.py)", fontsize=8)
    fig.tight_layout()
    fig.savefig(path, metadata={"Software": None})
    plt.close(fig)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    args = runs.report_parser("add_report", "scamp_add's own benches over corners and crossings; writes the report.",
                              REPORT, CROSSINGS_CONFIG, CROSSINGS_CSV).parse_args(argv)
    try:
        corners = runs.corners_of(LIMITS)
        crossings = runs.corners_of(CROSSINGS_CONFIG)
        if args.crossings:
            results = run_all(CROSSINGS_CONFIG, crossings, args.jobs)
            write_crossings(CROSSINGS_CSV, results)
            _print_cpu(results)
        crossing_rows = evaluate(read_crossings(CROSSINGS_CSV, CROSSINGS_CONFIG, crossings), crossings)
        results = run_all(CONFIG, corners, args.jobs)
        _print_cpu(results)
        rows = evaluate(results, corners)
        found = misses(rows + crossing_rows)
        draw_bode(results[("tt", "add_ol")], BODE)
        text = render(corners, rows, crossings, crossing_rows, found, spice.ngspice_version())
    except (AddError, spice.SpiceError, OSError, KeyError, ValueError) as exc:
        print(f"add_report: error: {exc}", file=sys.stderr)
        return 1
    runs.write_report(args.out, text)
    if found:
        print(f"add_report: {len(found)} misses, listed under Misses in {args.out}", file=sys.stderr)
    return 0


def _print_cpu(results: dict[tuple[str, str], Run]) -> None:
    for (name, bench), run in results.items():
        print(f"cpu-time {bench} {name}: {run.cpu_s:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    raise SystemExit(main())
