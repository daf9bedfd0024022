from __future__ import annotations

import json
import math
import os
import re
import sys
from pathlib import Path

from ..spice import SpiceError, check_log

DESIGN = Path("design")
LOG = "run.log"

# the sized supply current, as the sum of these predictions of each corner
SIZED_PARTS = (
    ("scamp_bias", ("simulated", "bias_ua")),
    ("scamp_add", ("supply_ua",)),
    ("scamp_main", ("supply_ua",)),
)

# the deck's figures of each ramp, by the name of the ramp in them
RAMPS = {"10us": "10 us", "1ms": "1 ms"}

# the start-up rule
LEAST_SHARE = 0.5
FOLLOW_LOW = 0.9
FOLLOW_HIGH = 1.1

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class SupplyError(RuntimeError):
    """A log, sizes file or setting that the post cannot use; the message names it."""


class StartupMiss(SupplyError):
    """The rule failed at a ramp: the lines printed so far, and the reason."""

    def __init__(self, lines: list[str], reason: str):
        super().__init__(reason)
        self.lines = lines


# sized supply current

def predicted(design: Path, cell: str) -> dict:
    path = design / f"{cell}.sizes.json"
    try:
        table = json.loads(path.read_text())["predicted"]
    except OSError as exc:
        raise SupplyError(f"{path}: {exc.strerror}") from None
    except (ValueError, KeyError, TypeError):
        raise SupplyError(f"{path}: no predicted table") from None
    if not isinstance(table, dict):
        raise SupplyError(f"{path}: predicted is not a table of corners")
    return table


def sized_corner(corner: str, process: str, tables: dict[str, dict]) -> str:
    """The corner whose predictions stand for `corner`: itself where every sizes file holds it, else its
    process's corner for a crossing that no sizes file holds."""
    holding = [cell for cell, table in tables.items() if corner in table]
    if len(holding) == len(tables):
        return corner
    if holding:
        raise SupplyError(f"corner {corner} is in the sizes files of {', '.join(holding)} only")
    if all(process in table for table in tables.values()):
        return process
    raise SupplyError(f"corner {corner} and its process {process} are in none of the sizes files"
                      f" of {', '.join(tables)}")


def sized_supply_ua(corner: str, process: str, design: Path = DESIGN) -> tuple[float, str]:
    """The sized supply current of scamp in uA at a corner, and the corner of the sizes files it comes from."""
    tables = {cell: predicted(design, cell) for cell, _ in SIZED_PARTS}
    used = sized_corner(corner, process, tables)
    total = 0.0
    for cell, keys in SIZED_PARTS:
        value = tables[cell][used]
        for key in keys:
            value = value.get(key) if isinstance(value, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SupplyError(f"{design / cell}.sizes.json: predicted.{used}.{'.'.join(keys)} is {value!r},"
                              " not a positive number")
        total += value
    return total, used


# figures of the log

def read_figures(log: str, where: str) -> dict[str, tuple[float, float]]:
    """Supply current (uA) and follow gain of each ramp. Each figure must stand exactly once, as a number."""
    check_log(log, where)
    found: dict[str, list[str]] = {}
    for line in log.splitlines():
        m = _FIGURE.match(line)
        if m:
            found.setdefault(m.group(1), []).append(m.group(2))
    figures = {}
    for ramp in RAMPS:
        pair = []
        for name in (f"supply_{ramp}_ua", f"follow_{ramp}"):
            texts = found.get(name, [])
            if len(texts) != 1:
                raise SupplyError(f"{where}: {name} stands {len(texts)} times, want once")
            try:
                value = float(texts[0])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise SupplyError(f"{where}: {name} is {texts[0]}, not a number")
            pair.append(value)
        figures[ramp] = (pair[0], pair[1])
    return figures


# the start-up rule

def misses(figures: dict[str, tuple[float, float]], sized_ua: float) -> list[str]:
    """Why each ramp that fails the rule fails, none when both pass."""
    found = []
    for ramp, words in RAMPS.items():
        supply_ua, follow = figures[ramp]
        if not supply_ua >= LEAST_SHARE * sized_ua:
            found.append(f"after the {words} ramp the supply current is {supply_ua:.6g} uA, under"
                         f" {LEAST_SHARE:g} of the sized {sized_ua:.6g} uA")
        if not FOLLOW_LOW <= follow <= FOLLOW_HIGH:
            found.append(f"after the {words} ramp OUT follows a step at INP by {follow:.6g}, outside"
                         f" {FOLLOW_LOW:g} to {FOLLOW_HIGH:g}")
    return found


def run_post(folder: Path, corner: str, process: str, design: Path = DESIGN) -> list[str]:
    """The lines that the post prints: the iq_ua of each ramp when the rule holds."""
    sized_ua, used = sized_supply_ua(corner, process, design)
    path = folder / LOG
    try:
        log = path.read_text(errors="replace")
    except OSError as exc:
        raise SupplyError(f"{path}: {exc.strerror}") from None
    try:
        figures = read_figures(log, str(path))
    except SpiceError as exc:
        raise SupplyError(str(exc)) from None
    source = f"corner {used}" if used == corner else f"corner {used}, the process of {corner}"
    lines = [f"supply_post: sized supply current {sized_ua:.6g} uA, from the sizes files at {source}"]
    found = misses(figures, sized_ua)
    if found:
        raise StartupMiss(lines, f"supply_post: no iq_ua at {corner}: {'; '.join(found)}")
    return lines + [f"iq_ua = {figures[ramp][0]:.10e}" for ramp in RAMPS]


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m lizampsizer.bench.supply_post (signoff sim runs it in the project's root)",
              file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner, process = os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"]
    except KeyError as exc:
        print(f"supply_post: {exc} is not set; signoff sim sets it")
        return 1
    try:
        lines = run_post(folder, corner, process)
    # A ramp that fails the rule is a measured miss, not a broken run: the post prints the ramps' figures and the
    # reason, no iq_ua, and exits 0, so the row fails as not measured and signoff's faults check counts it.
    except StartupMiss as exc:
        print("\n".join([*exc.lines, str(exc)]))
        return 0
    except SupplyError as exc:
        print(f"supply_post: {exc}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
