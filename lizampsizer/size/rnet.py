"""scamp_rnet: R1, R2, R3 and R4 built from one unit res_xhigh_po resistor."""

from __future__ import annotations

import argparse
import json
import math
import shlex
import sys
from pathlib import Path
from typing import NamedTuple

from .. import runs, spice
from ..bench import rnet_fit
from ..files import write_atomic

CELL = "scamp_rnet"
# fixed-width res_xhigh_po devices and drawn widths
DEVICE_WIDTHS_UM = {
    "sky130_fd_pr__res_xhigh_po_0p35": 0.35,
    "sky130_fd_pr__res_xhigh_po_0p69": 0.69,
    "sky130_fd_pr__res_xhigh_po_1p41": 1.41,
    "sky130_fd_pr__res_xhigh_po_2p85": 2.85,
    "sky130_fd_pr__res_xhigh_po_5p73": 5.73,
}
DEVICE_DEFAULT = "sky130_fd_pr__res_xhigh_po_1p41"
L_MIN_UM = 0.5  # lmin of the kit's res_xhigh_po generators (magic sky130A.tcl)
# Magic's generator centres the drawn body (l - 0.16 um) on the 5 nm grid, so a
# length that is no multiple of 10 nm extracts 5 nm long: keep l on 10 nm.
L_GRID_UM = 0.01
KIT = "sky130A"
CONFIG = Path("signoff/scamp.toml")
REPO = Path(__file__).resolve().parents[2]
MATCH_TOL = 0.005  # each resistor within 0.5 % of a whole number of units

NETS = {"R1": ("INP", "X"), "R2": ("X", "V0"), "R3": ("M", "REF"), "R4": ("OUT", "M")}
ROWS = (("r12", "R1", "R2"), ("r34", "R3", "R4"))
SUBSTRATE = "VSS"
PORTS = ["INP", "X", "V0", "OUT", "M", "REF", "VSS"]
DUMMY = "D"


class SizingError(ValueError):
    """Bad input or a check that failed; the message names the value."""


class Row(NamedTuple):
    order: list[str]
    centroid_diff: float  # centroid of a minus centroid of b, in unit pitches


# interdigitation
def _spread(n_major: int, n_minor: int) -> list[bool]:
    """Slots of n_major + n_minor units, True where a minor unit goes.

    Minor unit k sits at floor((k + 1/2) n / n_minor): evenly spaced, Bresenham
    fashion, and never two in one slot because n / n_minor >= 2.
    """
    n = n_major + n_minor
    slots = [False] * n
    for k in range(n_minor):
        slots[((2 * k + 1) * n) // (2 * n_minor)] = True
    return slots


def centroid(order: list[str], name: str) -> float:
    pos = [i for i, u in enumerate(order) if u == name]
    return sum(pos) / len(pos)


def interdigitate(n_a: int, n_b: int, a: str = "a", b: str = "b") -> Row:
    """Left-to-right order of n_a units of a and n_b units of b in one row.

    With at most one count odd the order is a palindrome, both centroids at the
    row's centre. With both counts odd the middle holds one unit of each, and
    |centroid difference| = (1/n_a + 1/n_b) / 2 pitches, the least any order
    reaches. The resistor with more units (a on a tie) is the major one, so
    swapping the counts swaps the roles.
    """
    for label, n in ((a, n_a), (b, n_b)):
        if isinstance(n, bool) or not isinstance(n, int) or n < 1:
            raise SizingError(f"unit count of {label} must be a whole number of 1 or more, got {n!r}")
    if a == b:
        raise SizingError(f"the two resistors of a row need two names, got {a!r} twice")
    (major, n_maj), (minor, n_min) = ((b, n_b), (a, n_a)) if n_b > n_a else ((a, n_a), (b, n_b))

    def half(k_maj: int, k_min: int) -> list[str]:
        return [minor if s else major for s in _spread(k_maj, k_min)]

    if n_maj % 2 and n_min % 2:
        left = half((n_maj - 1) // 2, (n_min - 1) // 2)
        middle = [major, minor]
    else:
        left = half(n_maj // 2, n_min // 2)
        middle = [major] if n_maj % 2 else [minor] if n_min % 2 else []
    order = left + middle + left[::-1]
    return Row(order, centroid(order, a) - centroid(order, b))


# unit resistor
def fit_unit(device: str, kit: str, corner: str) -> dict:
    """R(l) = rs_ohm_per_um * l + r_ends_ohm from the bench rnet_fit at two lengths, through signoff sim."""
    if kit != KIT:
        raise SizingError(f"--kit {kit}: the sign-off configuration {CONFIG} is of {KIT}")
    width = device.rsplit("_", 1)[-1]
    out = Path("build") / "rnet_fit" / corner
    try:
        log, log_path = runs.signoff_sim(CONFIG, "rnet_fit", corner, out, root=REPO).log("command.log")
    except spice.SpiceError as exc:
        raise SizingError(f"unit-resistor fit at {corner}: {exc}") from None
    names = [rnet_fit.figure(width, l_um) for l_um in rnet_fit.FIT_L_UM]
    figs = spice.numbers_of(spice.parse_figures(log), names + ["temp_c"], str(log_path))
    r_pts = [figs[name] for name in names]
    (l1, l2), (r1, r2) = rnet_fit.FIT_L_UM, r_pts
    rs = (r2 - r1) / (l2 - l1)
    r_ends = r1 - rs * l1
    if not (rs > 0):
        raise SizingError(f"fit of {device} gives {rs:g} ohm/um, not a resistor: points {r_pts}")
    return {
        "corner": corner,
        "temp_c": figs["temp_c"],
        "rs_ohm_per_um": round(rs, 4),
        "r_ends_ohm": round(r_ends, 2),
        "l_points_um": list(rnet_fit.FIT_L_UM),
        "r_points_ohm": r_pts,
    }


def unit_r(fit: dict, l_um: float) -> float:
    return fit["rs_ohm_per_um"] * l_um + fit["r_ends_ohm"]


def on_grid(l_um: float) -> float:
    return round(round(l_um / L_GRID_UM) * L_GRID_UM, 3)


def choose_unit(fit: dict, unit_ohm: float, max_l_um: float) -> tuple[float, float]:
    """(unit ohm, unit l on the grid); the unit ohm is halved until l fits max_l_um."""
    u = unit_ohm
    while True:
        l_um = on_grid((u - fit["r_ends_ohm"]) / fit["rs_ohm_per_um"])
        if l_um < L_MIN_UM:
            raise SizingError(
                f"a unit of {u:g} ohm would be {l_um:g} um long, under the kit's minimum l of {L_MIN_UM:g} um"
                f" (--unit-ohm {unit_ohm:g}, --max-unit-l-um {max_l_um:g})")
        if l_um <= max_l_um:
            return u, l_um
        u /= 2


def unit_counts(targets: dict[str, float], unit_ohm: float, what: str) -> dict[str, int]:
    """Units per resistor; each must be a whole count within 0.5 %."""
    counts = {}
    for name, r in targets.items():
        n = round(r / unit_ohm)
        if n < 1 or abs(n * unit_ohm - r) > MATCH_TOL * r:
            raise SizingError(
                f"{name} = {r:g} ohm is not a whole number of units of {what} {unit_ohm:g} ohm within"
                f" {MATCH_TOL:.1%} (nearest {max(n, 1)} units = {max(n, 1) * unit_ohm:g} ohm)")
        counts[name] = n
    return counts


def gcd_ohm(targets: dict[str, float]) -> float:
    for name, r in targets.items():
        if abs(r - round(r)) > 1e-9 * r:
            raise SizingError(f"{name} = {r!r} ohm is not a whole number of ohms; give --unit-ohm")
    return float(math.gcd(*(round(r) for r in targets.values())))


# command line
def _ohm(text: str) -> float:
    try:
        v = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number of ohms") from None
    if not math.isfinite(v) or v <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} is out of range: a resistance must be above 0 ohm")
    return v


def _um(text: str) -> float:
    try:
        v = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a length in um") from None
    if not math.isfinite(v) or v < L_MIN_UM:
        raise argparse.ArgumentTypeError(f"{text!r} is out of range: the kit's shortest unit is {L_MIN_UM:g} um")
    return v


def _dummies(text: str) -> int:
    try:
        v = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of dummies") from None
    if v < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is out of range: at least 1 dummy per end")
    return v


def add_arguments(p: argparse.ArgumentParser) -> None:
    p.add_argument("--r1", type=_ohm, default=300e3, help="R1, INP to X, ohm (default 300e3)")
    p.add_argument("--r2", type=_ohm, default=300e3, help="R2, X to V0, ohm (default 300e3)")
    p.add_argument("--r3", type=_ohm, default=None, help="R3, M to REF, ohm (default 2 * r4)")
    p.add_argument("--r4", type=_ohm, default=50e3, help="R4, OUT to M, ohm (default 50e3)")
    p.add_argument("--device", default=DEVICE_DEFAULT,
                   help=f"kit res_xhigh_po device of fixed width (default {DEVICE_DEFAULT})")
    p.add_argument("--unit-ohm", type=_ohm, default=None,
                   help="resistance of one unit (default: greatest common divisor of R1..R4)")
    p.add_argument("--max-unit-l-um", type=_um, default=60.0,
                   help="longest unit; the unit ohm is halved until it fits (default 60)")
    p.add_argument("--dummies", type=_dummies, default=1, help="dummy units per end of each row (default 1)")
    p.add_argument("--kit", default="sky130A", help="kit under $PDK_ROOT (default sky130A)")
    p.add_argument("--corner", default="tt", help="model corner of the fit (default tt)")
    p.add_argument("--out", type=Path, default=Path("design/scamp_rnet.sizes.json"),
                   help="sizes file to write (default design/scamp_rnet.sizes.json)")


def check_device(device: str) -> float:
    if device in DEVICE_WIDTHS_UM:
        return DEVICE_WIDTHS_UM[device]
    widths = ", ".join(f"{w:g}" for w in DEVICE_WIDTHS_UM.values())
    prefix = "sky130_fd_pr__res_xhigh_po_"
    if device.startswith(prefix):
        raise SizingError(f"--device {device}: the kit has res_xhigh_po only at w = {widths} um"
                          f" (widest {max(DEVICE_WIDTHS_UM.values()):g} um)")
    raise SizingError(f"--device {device} is not one of the kit's fixed-width res_xhigh_po devices"
                      f" ({', '.join(DEVICE_WIDTHS_UM)})")


def size(args: argparse.Namespace, command: str) -> tuple[dict, dict[str, float]]:
    """Every check, then (sizes, centroid difference per row); raises SizingError or SpiceError."""
    targets = {"R1": args.r1, "R2": args.r2, "R3": args.r3 if args.r3 is not None else 2 * args.r4, "R4": args.r4}
    w_um = check_device(args.device)
    try:
        spice.kit_lib(args.kit)
        spice.check_corner(args.kit, args.corner)
    except spice.KitError as exc:
        raise SizingError(f"--kit {args.kit} --corner {args.corner}: {exc}") from None
    unit_ohm = args.unit_ohm if args.unit_ohm is not None else gcd_ohm(targets)
    if args.out.is_dir():
        raise SizingError(f"--out {args.out} is a folder, not a file")
    unit_counts(targets, unit_ohm, "--unit-ohm")  # fail before spending an ngspice run

    fit = fit_unit(args.device, args.kit, args.corner)
    unit_ohm, l_um = choose_unit(fit, unit_ohm, args.max_unit_l_um)
    r_unit = round(unit_r(fit, l_um), 1)
    counts = unit_counts(targets, unit_ohm, "the unit")
    for name, r in targets.items():  # the drawn unit, not the nominal, must still hit each target
        if abs(counts[name] * r_unit - r) > MATCH_TOL * r:
            raise SizingError(f"{name} = {r:g} ohm: {counts[name]} units of {r_unit:g} ohm (l = {l_um:g} um)"
                              f" miss it by more than {MATCH_TOL:.1%}")

    arrays, diffs = [], {}
    for row, a, b in ROWS:
        order, diff = interdigitate(counts[a], counts[b], a, b)
        arrays.append({"name": row, "order": [DUMMY] * args.dummies + order + [DUMMY] * args.dummies})
        diffs[row] = diff

    sizes = {
        "generated": f"Written by `lizampsizer size rnet` (lizampsizer/size/rnet.py), command `{command}`."
                     " Do not edit: change the inputs and run it again.",
        "cell": CELL,
        "kit": args.kit,
        "device": args.device,
        "unit": {"w_um": w_um, "l_um": l_um, "r_ohm": r_unit},
        "fit": fit,
        "resistors": {name: {"target_ohm": float(r), "units": counts[name], "a": NETS[name][0], "b": NETS[name][1]}
                      for name, r in targets.items()},
        "arrays": arrays,
        "dummies_per_end": args.dummies,
        "substrate": SUBSTRATE,
        "ports": PORTS,
    }
    return sizes, diffs


def format_sizes(sizes: dict) -> str:
    """JSON with one line per key, resistor and row, so that diffs read well."""
    items = []
    for key, val in sizes.items():
        if key == "resistors":
            inner = ",\n".join(f"    {json.dumps(k)}: {json.dumps(v)}" for k, v in val.items())
            items.append(f'  "resistors": {{\n{inner}\n  }}')
        elif key == "arrays":
            inner = ",\n".join(f"    {json.dumps(v)}" for v in val)
            items.append(f'  "arrays": [\n{inner}\n  ]')
        else:
            items.append(f"  {json.dumps(key)}: {json.dumps(val)}")
    return "{\n" + ",\n".join(items) + "\n}\n"


def run(args: argparse.Namespace, argv: list[str]) -> int:
    command = "lizampsizer " + shlex.join(argv)
    try:
        sizes, diffs = size(args, command)
    except (SizingError, spice.SpiceError) as exc:
        print(f"lizampsizer size rnet: error: {exc}", file=sys.stderr)
        return 1
    write_atomic(args.out, format_sizes(sizes))

    fit, unit = sizes["fit"], sizes["unit"]
    print(f"fit ({fit['corner']}, {fit['temp_c']:g} C): R(l) = {fit['rs_ohm_per_um']:.2f} ohm/um * l"
          f" + {fit['r_ends_ohm']:.2f} ohm, from l = {fit['l_points_um']} um")
    print(f"unit: {sizes['device']} w = {unit['w_um']:g} um, l = {unit['l_um']:g} um, r = {unit['r_ohm']:g} ohm")
    for name, r in sizes["resistors"].items():
        n = r["units"]
        print(f"{name} {r['a']}-{r['b']}: {n} unit{'s' if n > 1 else ''} = {n * unit['r_ohm']:g} ohm"
              f" (target {r['target_ohm']:g}, {(n * unit['r_ohm'] / r['target_ohm'] - 1):+.3%})")
    for arr in sizes["arrays"]:
        note = "palindrome" if arr["order"] == arr["order"][::-1] else "both counts odd, no palindrome"
        print(f"{arr['name']}: {' '.join(arr['order'])}  ({note}, centroid difference"
              f" {diffs[arr['name']]:+.3f} pitch)")
    print(f"wrote {args.out}")
    return 0
