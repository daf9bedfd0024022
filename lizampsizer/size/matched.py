"""scamp_inquad and scamp_cmiller: the MainAmp's input quad and Miller capacitors, in matched arrays."""

from __future__ import annotations

import argparse
import json
import math
import shlex
import sys
from pathlib import Path

from .. import spice
from ..files import write_atomic
from ..kit import mim_capacitance, mim_coefficients

REPO = Path(__file__).resolve().parents[2]
MAIN_SIZES = Path("design/scamp_main.sizes.json")
NFET, PFET = "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
DUMMY = "D"
# pair of the quad: its MainAmp devices (side A, side B), device, body, drains and source in the quad
QUAD_PAIRS = (("n", ("MN1", "MN2"), NFET, "VSS", ("DNP", "DNN"), "SN"),
              ("p", ("MP1", "MP2"), PFET, "VDD", ("DPP", "DPN"), "SP"))
MILLER = (("A", "CM1", "C1"), ("B", "CM2", "C2"))


class SizingError(ValueError):
    """Bad input or a check that failed; the message names the value."""


# common-centroid orders
def quad_rows(fingers_per_side: int) -> list[list[str]]:
    """Two rows of A and B fingers, ABBA repeated, the second row mirrored in A and B, a dummy at each end."""
    if isinstance(fingers_per_side, bool) or not isinstance(fingers_per_side, int) or fingers_per_side < 2 \
            or fingers_per_side % 2:
        raise SizingError(f"fingers per side must be an even whole number of 2 or more, got {fingers_per_side!r}")
    per_row = fingers_per_side // 2
    first = (["A", "B", "B", "A"] * ((per_row + 1) // 2))[: 2 * per_row]
    second = ["B" if f == "A" else "A" for f in first]
    return [[DUMMY] + first + [DUMMY], [DUMMY] + second + [DUMMY]]


def centroid(rows: list[list[str]], name: str) -> tuple[float, float]:
    """(column, row) centroid of one name in a grid of unit places."""
    places = [(x, y) for y, row in enumerate(rows) for x, unit in enumerate(row) if unit == name]
    if not places:
        raise SizingError(f"no unit of {name!r} in the array")
    return (sum(p[0] for p in places) / len(places), sum(p[1] for p in places) / len(places))


def checkerboard(side: int) -> list[list[str]]:
    """A square of side x side units of A and B in a checkerboard, inside a ring of dummies."""
    if isinstance(side, bool) or not isinstance(side, int) or side < 2 or side % 2:
        raise SizingError(f"array side must be an even whole number of 2 or more, got {side!r}")
    inner = [["A" if (x + y) % 2 == 0 else "B" for x in range(side)] for y in range(side)]
    ring = [DUMMY] * (side + 2)
    return [ring] + [[DUMMY] + row + [DUMMY] for row in inner] + [ring]


def check_centred(rows: list[list[str]], names=("A", "B")) -> None:
    a, b = (centroid(rows, n) for n in names)
    if any(abs(p - q) > 1e-12 for p, q in zip(a, b)):
        raise SizingError(f"centroids differ: {names[0]} at {a}, {names[1]} at {b}")


# the kit's MIM capacitance
# the MainAmp's sizes
def shown(path: Path) -> str:
    try:
        return str(Path(path).resolve().relative_to(REPO))
    except ValueError:
        return str(path)


def read_main(path: Path = MAIN_SIZES) -> dict:
    try:
        main = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: no MainAmp sizes file; run `lizampsizer size main` first") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise SizingError(f"{path}: cannot read ({exc})") from None
    except json.JSONDecodeError as exc:
        raise SizingError(f"{path}: not JSON ({exc})") from None
    if not isinstance(main, dict):
        raise SizingError(f"{path}: holds no JSON object")
    return main


def main_entry(main: dict, path: Path, section: str, name: str) -> dict:
    entries = main.get(section)
    if not isinstance(entries, dict):
        raise SizingError(f"{path}: no {section}")
    entry = entries.get(name)
    if not isinstance(entry, dict):
        raise SizingError(f"{path}: no {section}.{name}")
    return entry


def main_value(entry: dict, path: Path, where: str, key: str, kind: str):
    """One field of a device or capacitor entry: a positive number, a whole number of 1 or more, or a name."""
    value = entry.get(key)
    name = f"{path}: {where}.{key} = {value!r}"
    if kind == "name":
        if not isinstance(value, str) or not value:
            raise SizingError(f"{name} is not a name")
    elif isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{name} is not a number")
    elif kind == "whole" and (not isinstance(value, int) or value < 1):
        raise SizingError(f"{name} is not a whole number of 1 or more")
    elif not (math.isfinite(value) and value > 0):
        raise SizingError(f"{name} must be greater than zero")
    return value


def matching(path: Path, labels: list[str], fields: dict[str, list]) -> dict:
    """The fields of the first entry, once each agrees with the second's."""
    first, second = labels
    for key, (a, b) in fields.items():
        if a != b:
            raise SizingError(f"{path}: {first}.{key} = {a!r} and {second}.{key} = {b!r} differ, "
                              "and the matched array needs them equal")
    return {key: a for key, (a, _) in fields.items()}


# sizes files
def size_inquad(path: Path = MAIN_SIZES) -> dict:
    main = read_main(path)
    pairs = {}
    for kind, names, device, body, drains, source in QUAD_PAIRS:
        entries = [main_entry(main, path, "devices", name) for name in names]
        labels = [f"devices.{name}" for name in names]
        fields = {key: [main_value(e, path, label, key, how) for e, label in zip(entries, labels)]
                  for key, how in (("device", "name"), ("w_um", "positive"), ("l_um", "positive"), ("nf", "whole"),
                                   ("count", "whole"))}
        sizes = matching(path, labels, fields)
        if sizes["device"] != device:
            raise SizingError(f"{path}: devices.{names[0]}.device = {sizes['device']!r}, the {kind} pair of the "
                              f"quad is drawn as {device}")
        if sizes["count"] != 1:
            raise SizingError(f"{path}: devices.{names[0]}.count = {sizes['count']}, the quad holds one device "
                              "a side")
        per_side = sizes["nf"]
        if per_side % 2:
            raise SizingError(f"{path}: devices.{names[0]}.nf = {per_side} is odd; each row of the quad holds "
                              "half the fingers of a side in ABBA order, so nf must be even")
        for name, entry, gate in zip(names, entries, ("INP", "INN")):
            terminals = entry.get("terminals")
            want = {"g": gate, "s": source, "b": body}
            got = {t: terminals.get(t) if isinstance(terminals, dict) else None for t in want}
            if got != want:
                raise SizingError(f"{path}: devices.{name}.terminals has gate, source and body {got['g']}, "
                                  f"{got['s']} and {got['b']}, the quad expects {gate}, {source} and {body}")
        rows = quad_rows(per_side)
        check_centred(rows)
        pairs[kind] = {
            "device": device, "w_um": sizes["w_um"], "l_um": sizes["l_um"], "nf": 1, "fingers_per_side": per_side,
            "body": body,
            "sides": {"A": {"gate": "INP", "drain": drains[0], "source": source},
                      "B": {"gate": "INN", "drain": drains[1], "source": source}},
            "dummy": {"gate": body, "drain": body, "source": body},
            "rows": rows,
        }
    follows = (f"Follows {shown(path)}. The n pair is MN1 (side A) and MN2 (side B), the p pair is MP1 and MP2, "
               "and each of their nf fingers is one finger of the rows.")
    return {"cell": "scamp_inquad", "follows": follows, "pairs": pairs,
            "ports": ["INP", "INN", "DNP", "DNN", "DPP", "DPN", "SN", "SP", "VDD", "VSS"]}


def checkerboard_side(count: int, where: str) -> int:
    """The side of a checkerboard that holds count units of each of two capacitors (count = side^2 / 2)."""
    side = math.isqrt(2 * count)
    if side * side != 2 * count:
        raise SizingError(f"{where} = {count} is no side^2 / 2 of a square checkerboard (2, 8, 18, 32, ...)")
    return side


def size_cmiller(path: Path = MAIN_SIZES) -> dict:
    main = read_main(path)
    kit = main.get("kit")
    if not isinstance(kit, str) or not kit:
        raise SizingError(f"{path}: kit = {kit!r} is not a kit name")
    names = tuple(name for _, name, _ in MILLER)
    entries = [main_entry(main, path, "capacitors", name) for name in names]
    labels = [f"capacitors.{name}" for name in names]
    fields = {key: [main_value(e, path, label, key, how) for e, label in zip(entries, labels)]
              for key, how in (("device", "name"), ("w_um", "positive"), ("l_um", "positive"), ("count", "whole"))}
    unit = matching(path, labels, fields)
    if unit["device"] != MIM:
        raise SizingError(f"{path}: capacitors.{names[0]}.device = {unit['device']!r}, the array is drawn as {MIM}")
    side = checkerboard_side(unit["count"], f"{path}: capacitors.{names[0]}.count")
    rows = checkerboard(side)
    check_centred(rows)
    coefficients = mim_coefficients(kit=kit)
    c_unit = mim_capacitance(unit["w_um"], unit["l_um"], coefficients)
    capacitors = {key: {"name": cell_name, "top": f"{cell_name}T", "bottom": f"{cell_name}B", "units": unit["count"],
                        "c_f": float(f"{unit['count'] * c_unit:.7g}")}
                  for key, _, cell_name in MILLER}
    follows = (f"Follows {shown(path)}. C1 is CM1 and C2 is CM2, the unit is their w_um x l_um, each holds their "
               "count of units, and the checkerboard's side is the square root of twice the count.")
    return {"cell": "scamp_cmiller", "follows": follows, "kit": kit,
            "unit": {"device": MIM, "w_um": unit["w_um"], "l_um": unit["l_um"], "c_f": float(f"{c_unit:.7g}")},
            "coefficients": coefficients,
            "capacitors": capacitors,
            "dummy": {"top": "VSS", "bottom": "VSS"},
            "rows": rows,
            "ports": ["C1T", "C1B", "C2T", "C2B", "VSS"]}


def add_arguments(p: argparse.ArgumentParser) -> None:
    p.add_argument("--out", type=Path, required=True)
    p.add_argument("--main", type=Path, default=MAIN_SIZES, help=f"sizes file of scamp_main (default {MAIN_SIZES})")


def run_inquad(args: argparse.Namespace, argv: list[str]) -> int:
    return _write(args, argv, lambda: size_inquad(args.main))


def run_cmiller(args: argparse.Namespace, argv: list[str]) -> int:
    return _write(args, argv, lambda: size_cmiller(args.main))


def _write(args: argparse.Namespace, argv: list[str], make) -> int:
    try:
        if args.out.is_dir():
            raise SizingError(f"--out {args.out} is a folder, not a file")
        sizes = make()
    except (SizingError, spice.KitError) as exc:
        print(f"lizampsizer size: {exc}", file=sys.stderr)
        return 1
    command = "lizampsizer " + shlex.join(argv)
    sizes = {"generated": f"Written by `{command}` (lizampsizer/size/matched.py). Do not edit: change the inputs "
                          "and run it again.", **sizes}
    write_atomic(args.out, json.dumps(sizes, indent=1) + "\n")
    print(f"wrote {args.out}")
    return 0
