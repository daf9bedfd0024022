"""Input offset of scamp_add over mismatch samples, from the add_offset bench, against the sizer's sigmas."""

from __future__ import annotations

import argparse
import csv
import io
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import runs, spice
from ..files import write_atomic

REPO = Path(__file__).resolve().parents[2]
CONFIG = Path("signoff/scamp.toml")
LIMITS = Path("signoff/scamp.limits.toml")
SIZES = REPO / "design" / "scamp_add.sizes.json"
CSV = Path("doc/scamp_add.offset.csv")
COMMAND = "make add-offset"
RUNS = Path("build/add_offset")
BENCH = "add_offset"
CORNER = "tt"
SAMPLES = 40
JOBS = 2
FIGURES = ("vos_mid_mv", "vos_high_mv", "vos_low_mv", "step_mv", "gm_n_high_us", "gm_p_low_us")
HEADER = ["sample", "seed", *FIGURES]
# measured figure and its predicted sigma under "offset" in the sizes file
PREDICTED = {"vos_mid_mv": "sigma_mid_mv", "step_mv": "step_sigma_mv"}
AGREEMENT = 0.20
# the step and the two offsets it is made of, as recorded to ten digits
STEP_TOLERANCE_MV = 1e-6

_SEED = re.compile(r"^\.option\s+seed\s*=\s*(\d+)", re.IGNORECASE | re.MULTILINE)
_MISMATCH = re.compile(r"^\.param\s+mc_mm_switch\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)


class OffsetError(RuntimeError):
    """A run, a record or a sizes file that the offset report cannot use; the message names it."""


@dataclass
class Statistics:
    count: int
    mean: float
    sigma: float
    worst: float
    worst_sample: int

    @property
    def bound(self) -> float:
        """|mean| + 3 sigma, the far side of the mean +- 3 sigma band."""
        return abs(self.mean) + 3 * self.sigma


# statistics

def statistics(samples: list[int], values) -> Statistics:
    """Mean, sample sigma (ddof = 1) and the value of greatest magnitude; on a tie the first sample listed."""
    values = np.asarray(values, dtype=float)
    if len(samples) != len(values):
        raise OffsetError(f"{len(samples)} sample numbers for {len(values)} values")
    if len(values) < 2:
        raise OffsetError(f"{len(values)} samples: a sigma needs two or more")
    if not np.all(np.isfinite(values)):
        raise OffsetError("a value is not a finite number")
    k = int(np.argmax(np.abs(values)))
    return Statistics(len(values), float(values.mean()), float(values.std(ddof=1)), float(values[k]), samples[k])


def agreement(measured: float, predicted: float) -> tuple[float, bool]:
    """The ratio measured / predicted, and whether it lies within 20 % of one."""
    if not (math.isfinite(predicted) and predicted > 0):
        raise OffsetError(f"predicted sigma {predicted}: want a positive number")
    ratio = measured / predicted
    return ratio, abs(ratio - 1) <= AGREEMENT


def predictions(sizes: dict) -> tuple[dict[str, float], list[str]]:
    """The predicted sigmas that the sizes file holds, and a line for each one that it lacks."""
    offset = sizes.get("offset")
    found, lacking = {}, []
    for figure, key in PREDICTED.items():
        if not isinstance(offset, dict) or key not in offset:
            lacking.append(f"{SIZES.name} has no offset.{key}, so {figure} is not compared")
            continue
        value = offset[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise OffsetError(f"{SIZES.name}: offset.{key} = {value!r} is not a positive number")
        found[figure] = float(value)
    return found, lacking


def check_step(row: dict[str, float], where: str) -> None:
    difference = row["vos_high_mv"] - row["vos_low_mv"]
    if abs(row["step_mv"] - difference) > STEP_TOLERANCE_MV:
        raise OffsetError(f"{where}: step_mv = {row['step_mv']:.10g}, but vos_high_mv - vos_low_mv = {difference:.10g}")


# samples from the runs

def sample_folder(out: Path, sample: int) -> Path:
    return out / "spec" / BENCH / f"{CORNER}_sample_{sample}"


def read_sample(folder: Path, sample: int, temp_c: float) -> dict[str, float]:
    """The figures of one sample's run, after checking that it ran with mismatch and the sample's own seed."""
    deck, log = folder / "run.sp", folder / "run.log"
    for path in (deck, log):
        if not path.is_file():
            raise OffsetError(f"sample {sample}: {path} is missing")
    text = deck.read_text(errors="replace")
    seeds = _SEED.findall(text)
    if seeds != [str(sample)]:
        raise OffsetError(f"sample {sample}: {deck} sets seed {', '.join(seeds) or 'nowhere'}, want {sample}")
    switch = _MISMATCH.findall(text)
    if switch[-1:] not in (["1"], ["1.0"]):
        raise OffsetError(f"sample {sample}: {deck} does not switch the kit's mismatch on (MC_MM_SWITCH {switch})")
    where = f"sample {sample} ({log})"
    try:
        figures = runs.read_log(log.read_text(errors="replace"), FIGURES, [temp_c], where)
    except spice.SpiceError as exc:
        raise OffsetError(str(exc)) from exc
    check_step(figures, where)
    return figures


def read_runs(out: Path, temp_c: float, count: int = SAMPLES) -> list[dict[str, float]]:
    rows = []
    for sample in range(1, count + 1):
        rows.append({"sample": sample, "seed": sample, **read_sample(sample_folder(out, sample), sample, temp_c)})
    return rows


def simulate(out: Path, jobs: int, *, root: Path = REPO) -> list[dict[str, float]]:
    """The bench over SAMPLES mismatch samples at tt on the schematics; signoff numbers them 1 to N and seeds each
    with its number."""
    cmd = ["signoff", "sim", str(CONFIG), BENCH, "--corner", CORNER, "--schematic", "--samples", str(SAMPLES),
           "--out", str(out), "-j", str(jobs)]
    sim = runs.call(cmd, root / sample_folder(out, 1), root=root)
    if sim.returncode != 0:
        raise OffsetError(f"{sim.where}: exit code {sim.returncode}: {sim.said}")
    temps = {c["name"]: float(c["temp"]) for c in runs.corners_of(LIMITS, root)}
    if CORNER not in temps:
        raise OffsetError(f"{LIMITS} has no corner {CORNER}")
    return read_runs(root / out, temps[CORNER])


# the record

def format_csv(rows: list[dict[str, float]]) -> str:
    text = io.StringIO()
    text.write(f"# written by `{COMMAND}` (lizampsizer/report/add_offset.py); do not edit, run it again\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(HEADER)
    for row in rows:
        writer.writerow([row["sample"], row["seed"], *(f"{row[f]:.10g}" for f in FIGURES)])
    return text.getvalue()


def read_csv(path: Path, least: int = SAMPLES) -> list[dict[str, float]]:
    """The rows of a record, each sample once and numbered 1 to N, every figure a finite number, N at least `least`."""
    if not path.is_file():
        raise OffsetError(f"{path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if not line.startswith("#")]
    table = list(csv.reader(lines))
    if not table or table[0] != HEADER:
        raise OffsetError(f"{path}: header {','.join(table[0]) if table else '(empty file)'}, want {','.join(HEADER)}")
    rows = []
    for number, cells in enumerate(table[1:], start=2):
        if len(cells) != len(HEADER) or any(not cell.strip() for cell in cells):
            raise OffsetError(f"{path} line {number}: {len(cells)} fields, some empty or missing, want {len(HEADER)}")
        row = {}
        for name, cell in zip(HEADER, cells):
            try:
                value = int(cell) if name in ("sample", "seed") else float(cell)
            except ValueError:
                raise OffsetError(f"{path} line {number}: {name} = {cell!r} is not a number") from None
            if not math.isfinite(value):
                raise OffsetError(f"{path} line {number}: {name} = {cell!r} is not a finite number")
            row[name] = value
        check_step(row, f"{path} line {number}")
        rows.append(row)
    numbers = [row["sample"] for row in rows]
    if numbers != list(range(1, len(rows) + 1)):
        raise OffsetError(f"{path}: samples {numbers}, want 1 to {len(rows)} in order, each once")
    if len(rows) < least:
        raise OffsetError(f"{path}: {len(rows)} samples, want {least} or more")
    return rows


# the table

def summary(rows: list[dict[str, float]], predicted: dict[str, float], lacking: list[str]) -> tuple[str, bool]:
    """The printed table, and whether every comparison that could be made agrees."""
    samples = [int(row["sample"]) for row in rows]
    lines = [f"{len(rows)} samples at {CORNER}, sigma with ddof = 1, bound = |mean| + 3 sigma",
             f"{'figure':<14}{'mean':>10}{'sigma':>10}{'worst':>10}{'at':>5}{'bound':>10}"
             f"{'predicted':>11}{'ratio':>8}  status"]
    agreed = True
    for figure in FIGURES:
        s = statistics(samples, [row[figure] for row in rows])
        line = f"{figure:<14}{s.mean:>10.4g}{s.sigma:>10.4g}{s.worst:>10.4g}{s.worst_sample:>5}{s.bound:>10.4g}"
        if figure in predicted:
            ratio, within = agreement(s.sigma, predicted[figure])
            agreed &= within
            line += f"{predicted[figure]:>11.4g}{ratio:>8.3f}  {'pass' if within else 'FAIL'} (within 20 %)"
        elif figure in PREDICTED:
            line += f"{'-':>11}{'-':>8}  not compared"
        lines.append(line)
    lines += lacking
    return "\n".join(lines), agreed


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="python3 -m lizampsizer.report.add_offset",
                                description=f"scamp_add's input offset over {SAMPLES} mismatch samples at {CORNER}")
    source = p.add_mutually_exclusive_group()
    source.add_argument("--out", type=Path, default=CSV, help=f"record to write after the runs (default {CSV})")
    source.add_argument("--from-csv", type=Path, help="read this record in place of running the bench")
    p.add_argument("--jobs", type=int, default=JOBS, choices=(1, 2),
                   help=f"signoff sim runs at once, one core each (default {JOBS})")
    args = p.parse_args(argv)
    try:
        if args.from_csv:
            rows = read_csv(args.from_csv)
        else:
            rows = simulate(RUNS, args.jobs)
            write_atomic(args.out, format_csv(rows))
        predicted, lacking = predictions(json.loads(SIZES.read_text()))
        text, agreed = summary(rows, predicted, lacking)
    except (OffsetError, spice.SpiceError, OSError, ValueError) as exc:
        print(f"add_offset: error: {exc}", file=sys.stderr)
        return 1
    print(text)
    if not args.from_csv:
        print(f"wrote {args.out}")
    return 0 if agreed else 1


if __name__ == "__main__":
    raise SystemExit(main())
