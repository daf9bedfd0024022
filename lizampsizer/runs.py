from __future__ import annotations

import argparse
import csv
import io
import re
import shlex
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import spice

REPO = Path(__file__).resolve().parents[1]
# signoff prints five significant digits; the run's own log has ten.
PRINTED_REL = 1e-4

_TEMP_LINE = re.compile(r"^Doing analysis at TEMP = (\S+)", re.MULTILINE)


class RunError(spice.SpiceError):
    """A run of signoff sim, a configuration or a record of runs that cannot be used; the message names it."""


# configurations

def load_toml(path: Path, root: Path = REPO) -> dict:
    path = root / path
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise RunError(f"{path}: {exc}") from exc


def corners_of(path: Path, root: Path = REPO) -> list[dict]:
    """The [[corner]] entries that the file itself holds, each with name, process and temp."""
    corners = load_toml(path, root).get("corner", [])
    if not corners:
        raise RunError(f"{path} has no [[corner]]")
    for c in corners:
        for key in ("name", "process", "temp"):
            if key not in c:
                raise RunError(f"{path}: corner {c.get('name', '?')} has no {key}")
    return corners


# signoff sim

def sim_command(config: Path, bench: str, corner: str, out: Path, *, schematic: bool = True,
                samples: int | None = None) -> list[str]:
    cmd = ["signoff", "sim", str(config), bench, "--corner", corner, "-j", "1", "--out", str(out)]
    if schematic:
        cmd.append("--schematic")
    if samples is not None:
        cmd += ["--samples", str(samples)]
    return cmd


def spec_folder(root: Path, out: Path, bench: str, corner: str, samples: int | None = None) -> Path:
    """The folder signoff sim leaves for a run; with samples, that of sample 1."""
    return Path(root) / out / "spec" / bench / (corner if samples is None else f"{corner}_sample_1")


@dataclass
class Sim:
    """One call of signoff sim: its command, output and exit code, and the run folder it should leave."""
    command: str
    stdout: str
    returncode: int
    said: str
    run_dir: Path

    @property
    def where(self) -> str:
        return f"`{self.command}`"

    def folder(self) -> Path:
        if not self.run_dir.is_dir():
            raise RunError(f"{self.where}: exit code {self.returncode}, no run folder {self.run_dir} ({self.said})")
        return self.run_dir

    def log(self, name: str = "run.log") -> tuple[str, Path]:
        path = self.folder() / name
        if not path.is_file():
            raise RunError(f"{self.where}: exit code {self.returncode}, no log {path} ({self.said})")
        return path.read_text(errors="replace"), path


def call(cmd: list[str], run_dir: Path, *, root: Path) -> Sim:
    """A signoff command as given, whatever its exit code; SpiceError when signoff is missing or hangs."""
    command = shlex.join(cmd)
    try:
        proc = subprocess.run(cmd, cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                              timeout=spice.SAFETY_TIMEOUT_S)
    except FileNotFoundError as exc:
        raise spice.SpiceError(f"signoff is not on PATH ({exc})") from exc
    except subprocess.TimeoutExpired as exc:
        raise spice.SpiceError(f"`{command}` still running after the {spice.SAFETY_TIMEOUT_S} s safety net") from exc
    said = " / ".join(ln.strip() for ln in (proc.stdout + proc.stderr).splitlines() if ln.strip())
    return Sim(command, proc.stdout, proc.returncode, said or "nothing printed", run_dir)


def signoff_sim(config: Path, bench: str, corner: str, out: Path, *, root: Path, schematic: bool = True,
                samples: int | None = None) -> Sim:
    """One bench at one corner through `signoff sim` on one core; SpiceError unless it passes and leaves its folder.

    With samples, the runs are mismatch samples 1 to N and the folder kept is that of sample 1.
    """
    cmd = sim_command(config, bench, corner, out, schematic=schematic, samples=samples)
    sim = call(cmd, spec_folder(root, out, bench, corner, samples), root=root)
    if sim.returncode != 0:
        raise spice.SpiceError(f"{sim.where}: exit code {sim.returncode}: {sim.said}")
    sim.folder()
    return sim


# reading a run

def check_ports(cells: Path, cell: str, ports: list[str]) -> None:
    """The netlist that was simulated defines the cell once, with the ports in the order the bench drives."""
    if not cells.is_file():
        raise RunError(f"{cells} is missing: the run left no netlist of its cells")
    heads = re.findall(rf"^\.subckt\s+{cell}\b(.*)$", cells.read_text(errors="replace"),
                       flags=re.MULTILINE | re.IGNORECASE)
    if len(heads) != 1:
        raise RunError(f"{cells}: {len(heads)} definitions of .subckt {cell}, want 1")
    got = [p for p in heads[0].split() if "=" not in p]
    if [p.upper() for p in got] != [p.upper() for p in ports]:
        raise RunError(f"{cells}: .subckt {cell} ports {' '.join(got)}, the bench drives {' '.join(ports)}")


def read_run(sim: Sim, cell: str, ports: list[str], log: str = "run.log") -> tuple[str, Path]:
    """The log of a run whose netlist defines the cell with the bench's ports, and the log's path."""
    check_ports(sim.folder() / "cells.spice", cell, ports)
    return sim.log(log)


def temps_of(log: str) -> list[float]:
    return [float(t) for t in _TEMP_LINE.findall(log)]


def temp_fault(log: str, temps_c: list[float]) -> str | None:
    """What is wrong with the temperatures of a log's analyses, one asked for each; None when nothing is."""
    seen = temps_of(log)
    if len(seen) != len(temps_c) or any(abs(a - b) > 1e-6 for a, b in zip(seen, temps_c)):
        return f"analyses at TEMP {seen}, asked for {list(temps_c)}"
    return None


def read_log(log: str, figures, temps_c: list[float], where: str) -> dict[str, float]:
    """Every figure as a finite float, and each analysis at the temperature asked for; else SpiceError."""
    spice.check_log(log, where)
    fault = temp_fault(log, temps_c)
    if fault:
        raise spice.SpiceError(f"{where}: {fault}")
    return spice.figures_of(log, figures, where)


def printed_figures(stdout: str, bench: str, corner: str, where: str) -> dict[str, str]:
    """The figures of the line `BENCH CORNER: a=1, b=2` that signoff sim prints, as text."""
    head = f"{bench} {corner}: "
    lines = [ln[len(head):] for ln in stdout.splitlines() if ln.startswith(head)]
    if len(lines) != 1:
        raise RunError(f"{where}: {len(lines)} lines of figures for {bench} at {corner}, want 1")
    found = {}
    for item in lines[0].split(", "):
        name, eq, value = item.partition("=")
        if not eq or not name.strip():
            raise RunError(f"{where}: no figure in {item!r}")
        found[name.strip()] = value.strip()
    return found


def check_agree(printed: dict[str, str], logged: dict[str, float], where: str) -> None:
    """Every logged figure printed, and printed within five digits of the log."""
    numbers = spice.numbers_of(printed, list(logged), f"{where}, as printed")
    for fig, value in logged.items():
        if abs(numbers[fig] - value) > PRINTED_REL * abs(value):
            raise RunError(f"{where}: {fig} printed {printed[fig]}, the run's log has {value:.10g}")


# records kept between runs

def write_records(path: Path, command: str, source: str, header: list[str], rows) -> None:
    out = io.StringIO()
    out.write(f"# written by `{command}` ({source}); do not edit, run it again\n")
    w = csv.writer(out, lineterminator="\n")
    w.writerow(header)
    w.writerows(rows)
    path.write_text(out.getvalue())


def read_records(path: Path, command: str, header: list[str]) -> list[list[str]]:
    """The rows of a record under its header, each of the header's length."""
    if not path.is_file():
        raise RunError(f"{path} is missing: run `{command}`")
    lines = [ln for ln in path.read_text(errors="replace").splitlines() if ln and not ln.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or rows[0] != header:
        raise RunError(f"{path}: header {rows[0] if rows else 'missing'}, want {', '.join(header)}")
    for row in rows[1:]:
        if len(row) != len(header):
            raise RunError(f"{path}: row {row} has {len(row)} fields, want {len(header)}")
    return rows[1:]


# crossings figures, kept between runs

def crossing_rows(results: dict, figures: dict[str, list[str]]) -> list[list[str]]:
    """The rows of a crossings record: each figure that a run found, and its error if it had one."""
    rows = []
    for (name, bench), run in results.items():
        rows += [[name, bench, fig, run.found[fig]] for fig in figures[bench] if fig in run.found]
        if run.error:
            rows.append([name, bench, "error", run.error])
    return rows


def fill_crossings(path: Path, command: str, config: Path, rows: list[list[str]], records: dict,
                   figures: dict[str, list[str]]) -> None:
    """Puts a record's rows into the empty runs of records: every crossing and bench once, no figure twice, no
    figure of another bench and no value that is no number."""
    seen = set()
    for name, bench, fig, value in rows:
        if (name, bench) not in records:
            raise RunError(f"{path}: {name}, {bench} is no crossing and bench of {config}; run `{command}`")
        run = records[(name, bench)]
        if fig == "error":
            if run.error is not None:
                raise RunError(f"{path}: {name}, {bench} has two errors")
            run.error = value
        elif fig in figures[bench]:
            if fig in run.found:
                raise RunError(f"{path}: {name}, {bench}, {fig} stands twice")
            try:
                spice.numbers_of({fig: value}, [fig], f"{path}: {name}, {bench}")
            except spice.SpiceError as exc:
                raise RunError(str(exc)) from exc
            run.found[fig] = value
        else:
            raise RunError(f"{path}: {fig} is no figure of {bench}")
        seen.add((name, bench))
    for key in records:
        if key not in seen:
            raise RunError(f"{path}: no record of {key[0]}, {key[1]}; run `{command}`")


# command line of a report

def report_parser(module: str, description: str, report: Path, crossings_config: Path,
                  crossings_csv: Path) -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog=f"python3 -m lizampsizer.{module}", description=description)
    p.add_argument("--out", type=Path, default=report, help="report to write")
    p.add_argument("--crossings", action="store_true",
                   help=f"also run the crossings of {crossings_config} and write {crossings_csv.relative_to(REPO)}")
    p.add_argument("--jobs", type=int, default=2, help="signoff sim runs at once, one core each (default 2)")
    return p


def corner_table(corners: list[dict]) -> list[str]:
    """Markdown rows of the corners' fets, res and cap, temperature and supply."""
    lines = ["| corner | fets | res, cap | temp (C) | supply (V) |", "|---|---|---|---|---|"]
    for c in corners:
        rescap = f"{c['res']}, {c['cap']}" if "res" in c else "nominal"
        lines.append(f"| {c['name']} | {c['process']} | {rescap} | {float(c['temp']):g} | {float(c['vdd']):g} |")
    return lines


def write_report(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(text)
    print(f"wrote {path}")
