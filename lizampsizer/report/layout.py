"""scamp_inquad's gate centroids from its GDS, scamp_cmiller's capacitances from its extracted netlist."""

from __future__ import annotations

import argparse
import dataclasses
import json
import math
import re
import shlex
import sys
import textwrap
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from .. import spice
from ..files import write_atomic
from ..kit import mim_capacitance, mim_coefficients
from ..size.matched import DUMMY, MIM, SizingError

REPO = Path(__file__).resolve().parents[2]
INQUAD_SIZES = Path("design/scamp_inquad.sizes.json")
CMILLER_SIZES = Path("design/scamp_cmiller.sizes.json")
INQUAD_GDS = Path("build/gds/scamp_inquad.gds")
CMILLER_NETLIST = Path("build/signoff/scamp/netlists/scamp_cmiller.spice")
PROG = "python3 -m lizampsizer.report.layout"
GDS_COMMAND = "make layout"
PEX_COMMAND = "signoff run signoff/scamp.toml --only drc,lvs,pex"

GRID_NM = 5.0
CAP_REL = 0.01
SIDES = ("A", "B")

# sky130 layers
DIFF, TAP = (65, 20), (65, 44)
NSDM, PSDM = (93, 44), (94, 20)
POLY, LICON = (66, 20), (66, 44)
LI, MCON = (67, 20), (67, 44)
MET1, VIA = (68, 20), (68, 44)
MET2, VIA2 = (69, 20), (69, 44)
MET3 = (70, 20)
# each conductor above poly with the cut that joins it to the one below
STACK = ((LI, LICON), (MET1, MCON), (MET2, VIA), (MET3, VIA2))
LABEL_LAYERS = {LI: ((67, 5), (67, 16)), MET1: ((68, 5), (68, 16)), MET2: ((69, 5), (69, 16)),
                MET3: ((70, 5), (70, 16))}
WIRING = (POLY, DIFF, TAP, *(ld for pair in STACK for ld in pair))
IMPLANTS = {"nfet": NSDM, "pfet": PSDM}


class LayoutError(RuntimeError):
    """A GDS, netlist or sizes file that the report cannot use, or a check that failed; the message names it."""


def shown(path: Path) -> str:
    path = Path(path)
    try:
        return str(path.resolve().relative_to(REPO))
    except ValueError:
        return str(path)


def _ld(layer: tuple[int, int]) -> str:
    return f"{layer[0]}/{layer[1]}"


def load_json(path: Path) -> dict:
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as exc:
        raise LayoutError(f"{path}: {exc}") from exc


# the pairs as the sizes file describes them

def describe_pairs(sizes: dict, where: str) -> dict[str, dict]:
    """Each pair's implant, its sides' gate nets, its dummies' gate net and the gate count of each."""
    pairs = sizes.get("pairs")
    if not isinstance(pairs, dict) or not pairs:
        raise LayoutError(f"{where}: no pairs")
    described, implants = {}, {}
    for kind, pair in pairs.items():
        try:
            device, nf, rows = pair["device"], pair["nf"], pair["rows"]
            gates = {side: pair["sides"][side]["gate"] for side in SIDES}
            dummy = pair["dummy"]["gate"]
            w_um, l_um = float(pair["w_um"]), float(pair["l_um"])
        except (KeyError, TypeError, ValueError) as exc:
            raise LayoutError(f"{where}: pair {kind} has no usable {exc}") from exc
        if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
            raise LayoutError(f"{where}: pair {kind}: nf = {nf!r} is not a whole number of 1 or more")
        implant = next((layer for key, layer in IMPLANTS.items() if key in str(device)), None)
        if implant is None:
            raise LayoutError(f"{where}: pair {kind}: device {device} is neither an nfet nor a pfet")
        if implant in implants:
            raise LayoutError(f"{where}: pairs {implants[implant]} and {kind} are both under {_ld(implant)},"
                              " so the implant cannot tell them apart")
        implants[implant] = kind
        if len({*gates.values(), dummy}) != 3:
            raise LayoutError(f"{where}: pair {kind}: gates A {gates['A']}, B {gates['B']} and dummy {dummy}"
                              " must be three nets")
        units = [unit for row in rows for unit in row]
        counts = {name: units.count(name) * nf for name in (*SIDES, DUMMY)}
        described[kind] = {"device": device, "implant": implant, "gates": gates, "dummy": dummy, "counts": counts,
                           "gate_area_um2": w_um * l_um}
    return described


# gates and their nets from the GDS

@dataclasses.dataclass
class Side:
    net: str
    gates: int
    area_um2: float
    x_um: float
    y_um: float


def read_cell(gds: Path, cell_name: str) -> tuple[db.Layout, db.Cell]:
    if not Path(gds).is_file():
        raise LayoutError(f"{gds} is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as exc:
        raise LayoutError(f"{gds}: not a readable GDS ({exc})") from exc
    cell = layout.cell(cell_name)
    if cell is None:
        names = sorted(c.name for c in layout.each_cell())
        raise LayoutError(f"{gds} has no cell {cell_name} (its cells: {', '.join(names) or 'none'})")
    return layout, cell


def flat_copy(layout: db.Layout, cell: db.Cell) -> tuple[db.Layout, db.Cell]:
    """The cell's shapes flattened into a layout of one cell, with the labels of the cell itself only.

    Labels inside the device cells would otherwise name the top cell's nets.
    """
    flat = db.Layout()
    flat.dbu = layout.dbu
    top = flat.create_cell(cell.name)
    for layer in (*WIRING, NSDM, PSDM):
        index = layout.find_layer(*layer)
        if index is not None:
            top.shapes(flat.layer(*layer)).insert(db.Region(cell.begin_shapes_rec(index)))
    for layer in (ld for labels in LABEL_LAYERS.values() for ld in labels):
        index = layout.find_layer(*layer)
        if index is not None:
            target = top.shapes(flat.layer(*layer))
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                target.insert(shape.text)
    return flat, top


def labels_of(layout: db.Layout, cell: db.Cell) -> set[str]:
    found = set()
    for layer in (ld for labels in LABEL_LAYERS.values() for ld in labels):
        index = layout.find_layer(*layer)
        if index is not None:
            found |= {shape.text_string for shape in cell.shapes(index).each(db.Shapes.STexts)}
    return found


def _region(layout: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> db.Region:
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def _moments(polygon: db.Polygon) -> tuple[int, int, int]:
    """Twice the area and six times its first moments in x and y, exact in database units."""
    total = [0, 0, 0]
    for contour, sign in [(list(polygon.each_point_hull()), 1),
                          *((list(polygon.each_point_hole(h)), -1) for h in range(polygon.holes()))]:
        a2 = sx = sy = 0
        for p, q in zip(contour, contour[1:] + contour[:1]):
            cross = p.x * q.y - q.x * p.y
            a2 += cross
            sx += (p.x + q.x) * cross
            sy += (p.y + q.y) * cross
        if a2 < 0:
            a2, sx, sy = -a2, -sx, -sy
        total = [t + sign * v for t, v in zip(total, (a2, sx, sy))]
    return total[0], total[1], total[2]


def _inner_point(polygon: db.Polygon) -> db.Point:
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


def gate_nets(layout: db.Layout, cell: db.Cell, implants: dict[str, tuple[int, int]],
              where: str) -> dict[str, list[tuple]]:
    """For each implant's key, its gates (poly over diff) as (net name, polygon), in database units.

    Each gate takes the net of its poly through licon, li1 and met1 to met3 and the diffusion that licon joins,
    named by the cell's own labels on the label and pin layers of li1 to met3. A gate on no named net, under no
    implant or under two fails.
    """
    flat, top = flat_copy(layout, cell)
    poly, diff = _region(flat, top, POLY), _region(flat, top, DIFF)
    gates = (poly & diff).merged()
    if gates.is_empty():
        raise LayoutError(f"{where}: no gate (poly {_ld(POLY)} over diff {_ld(DIFF)})")

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, top, []))
    layers = {layer: l2n.make_polygon_layer(flat.layer(*layer), _ld(layer)) for layer in WIRING}
    source_drain = layers[DIFF] - layers[POLY]
    l2n.register(source_drain, "source_drain")
    for region in (layers[POLY], source_drain, layers[TAP]):
        l2n.connect(region)
        l2n.connect(layers[LICON], region)
    below = layers[POLY]
    for conductor, cut in STACK:
        l2n.connect(layers[conductor])
        l2n.connect(layers[cut])
        l2n.connect(below, layers[cut])
        l2n.connect(layers[cut], layers[conductor])
        for label_layer in LABEL_LAYERS[conductor]:
            texts = l2n.make_text_layer(flat.layer(*label_layer), _ld(label_layer))
            l2n.connect(layers[conductor], texts)
        below = layers[conductor]
    l2n.extract_netlist()

    um = flat.dbu
    implant_regions = {key: _region(flat, top, layer).merged() for key, layer in implants.items()}
    found = {key: [] for key in implants}
    for polygon in gates.each():
        box = polygon.bbox()
        at = f"gate at ({box.center().x * um:.3f}, {box.center().y * um:.3f}) um"
        under = [key for key, region in implant_regions.items() if not db.Region(polygon).inside(region).is_empty()]
        if len(under) != 1:
            names = " and ".join(_ld(implants[k]) for k in under) or "none"
            raise LayoutError(f"{where}: {at} must lie wholly under one of "
                              f"{', '.join(_ld(v) for v in implants.values())}, it lies under {names}")
        net = l2n.probe_net(layers[POLY], _inner_point(polygon))
        name = net.name if net is not None else ""
        if not name:
            raise LayoutError(f"{where}: {at} is on a net with no label")
        if "," in name:
            raise LayoutError(f"{where}: {at} is on one net labelled {name.replace(',', ' and ')}")
        found[under[0]].append((name, polygon))
    return found


def pair_centroids(gds: Path, cell_name: str, pairs: dict[str, dict]) -> dict[str, dict]:
    """Each pair's sides A and B (their gates' area centroid) and its dummies, from the GDS."""
    where = f"{gds}, cell {cell_name}"
    layout, cell = read_cell(gds, cell_name)
    labels = labels_of(layout, cell)
    for kind, pair in pairs.items():
        roles = {net: f"side {side}'s gate" for side, net in pair["gates"].items()}
        if pair["counts"][DUMMY]:
            roles[pair["dummy"]] = "dummies' gate"
        for net, role in roles.items():
            if net not in labels:
                raise LayoutError(f"{where}: no label {net} (pair {kind}, {role}) on the layers "
                                  f"{', '.join(_ld(ld) for lds in LABEL_LAYERS.values() for ld in lds)}")
    found = gate_nets(layout, cell, {kind: pair["implant"] for kind, pair in pairs.items()}, where)

    um = layout.dbu
    result = {}
    for kind, pair in pairs.items():
        by_net = {}
        for name, polygon in found[kind]:
            by_net.setdefault(name, []).append(polygon)
        known = {*pair["gates"].values(), pair["dummy"]}
        for name, polygons in by_net.items():
            if name not in known:
                box = polygons[0].bbox()
                raise LayoutError(f"{where}: pair {kind} has a gate on {name} at ({box.center().x * um:.3f}, "
                                  f"{box.center().y * um:.3f}) um, which is neither side's gate nor the dummies'")
        sides = {}
        for side, net in pair["gates"].items():
            polygons = by_net.get(net, [])
            if not polygons:
                raise LayoutError(f"{where}: pair {kind} has no gate on {net} (side {side})")
            a2, sx, sy = (sum(m) for m in zip(*map(_moments, polygons)))
            sides[side] = {"net": net, "gates": len(polygons), "a2": a2, "sx": sx, "sy": sy}
        a, b = sides["A"], sides["B"]
        dx = Fraction(a["sx"], 3 * a["a2"]) - Fraction(b["sx"], 3 * b["a2"])
        dy = Fraction(a["sy"], 3 * a["a2"]) - Fraction(b["sy"], 3 * b["a2"])
        result[kind] = {
            "device": pair["device"],
            "sides": {side: Side(s["net"], s["gates"], s["a2"] / 2 * um * um, s["sx"] / (3 * s["a2"]) * um,
                                 s["sy"] / (3 * s["a2"]) * um) for side, s in sides.items()},
            "dummies": len(by_net.get(pair["dummy"], [])),
            "dx_nm": float(dx) * um * 1000, "dy_nm": float(dy) * um * 1000,
        }
    return result


def centroid_faults(result: dict[str, dict], pairs: dict[str, dict], grid_nm: float = GRID_NM) -> list[str]:
    """What differs from the sizes file's pairs: gate counts and areas, and A's and B's centroids beyond the grid."""
    faults = []
    for kind, found in result.items():
        pair = pairs[kind]
        for side, s in found["sides"].items():
            want = pair["counts"][side]
            if s.gates != want:
                faults.append(f"pair {kind} side {side} ({s.net}) has {s.gates} gates, the sizes file {want}")
            elif abs(s.area_um2 - want * pair["gate_area_um2"]) > 0.01 * want * pair["gate_area_um2"]:
                faults.append(f"pair {kind} side {side} ({s.net}) has {s.area_um2:.4g} um2 of gate, the sizes file"
                              f" {want * pair['gate_area_um2']:.4g} um2")
        if found["dummies"] != pair["counts"][DUMMY]:
            faults.append(f"pair {kind} has {found['dummies']} dummy gates, the sizes file {pair['counts'][DUMMY]}")
        for axis in ("x", "y"):
            d = found[f"d{axis}_nm"]
            if abs(d) > grid_nm + 1e-9:
                faults.append(f"pair {kind}: A's centroid is {d:+.1f} nm from B's in {axis}, more than {grid_nm:g} nm")
    return faults


# capacitances from the extracted netlist

_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


@dataclasses.dataclass
class Unit:
    name: str
    top: str
    bottom: str
    w_um: float
    l_um: float
    m: int


def _cards(text: str) -> list[str]:
    """SPICE cards with continuations joined and comment lines dropped."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not cards:
                raise LayoutError(f"a continuation line before any card: {line!r}")
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            cards.append(line.strip())
    return cards


def _plain(value: str, key: str, where: str) -> float:
    if not _NUMBER.fullmatch(value) or not math.isfinite(float(value)) or float(value) <= 0:
        raise LayoutError(f"{where}: {key} = {value!r} is not a plain number greater than zero")
    return float(value)


def read_extracted(path: Path, cell: str, device: str = MIM) -> tuple[list[Unit], list[tuple[str, str, float]]]:
    """The device's instances in the netlist's .subckt of the cell, and its wiring capacitors (a, b, farads)."""
    if not Path(path).is_file():
        raise LayoutError(f"{path} is missing: run `{PEX_COMMAND}`")
    text = Path(path).read_text(errors="replace")
    first = text.splitlines()[0] if text else ""
    if not first.lower().startswith(f"* {cell.lower()}, extracted by"):
        raise LayoutError(f"{path}: not an extracted netlist of {cell} (its first line is {first!r})")
    cards = _cards(text)
    heads = [n for n, c in enumerate(cards) if re.match(rf"\.subckt\s+{re.escape(cell)}\s", c + " ", re.IGNORECASE)]
    if len(heads) != 1:
        raise LayoutError(f"{path}: {len(heads)} definitions of .subckt {cell}, want 1")
    ends = next((n for n in range(heads[0] + 1, len(cards)) if cards[n].lower().startswith(".ends")), None)
    if ends is None:
        raise LayoutError(f"{path}: .subckt {cell} has no .ends")

    units, wiring = [], []
    for card in cards[heads[0] + 1:ends]:
        tokens = card.split()
        where = f"{path}: {tokens[0]}"
        if tokens[0][0] in "Cc":
            if len(tokens) != 4:
                raise LayoutError(f"{where}: a capacitor card of {len(tokens)} fields, want 4: {card!r}")
            wiring.append((tokens[1].upper(), tokens[2].upper(), _plain(tokens[3], "C", where)))
            continue
        plain = [t for t in tokens if "=" not in t]
        if tokens[0][0] not in "Xx" or plain[-1].lower() != device.lower():
            continue
        if len(plain) != 4 or tokens[:4] != plain:
            raise LayoutError(f"{where}: an instance of {device} with nodes {plain[1:-1]}, want top and bottom")
        values = {}
        for item in tokens[4:]:
            key, _, value = item.partition("=")
            values[key.lower()] = value
        unknown = set(values) - {"w", "l", "m", "mult"}
        if unknown:
            raise LayoutError(f"{where}: parameters {', '.join(sorted(unknown))} that the reader does not take")
        for key in ("w", "l"):
            if key not in values:
                raise LayoutError(f"{where}: no {key.upper()}")
        # The kit's mult scales only the mismatch term, so a unit's capacitance must not be taken as mult units.
        if "mult" in values and values["mult"] != "1":
            raise LayoutError(f"{where}: mult = {values['mult']}, which the kit's model does not multiply")
        m = values.get("m", "1")
        if not m.isdigit() or int(m) < 1:
            raise LayoutError(f"{where}: m = {m!r} is not a whole number of 1 or more")
        units.append(Unit(tokens[0], plain[1].upper(), plain[2].upper(), _plain(values["w"], "W", where),
                          _plain(values["l"], "L", where), int(m)))
    if not units:
        raise LayoutError(f"{path}: no instance of {device} in .subckt {cell}")
    return units, wiring


def describe_capacitors(sizes: dict, where: str) -> dict:
    """The cell, the unit's device, the dummies' nets and each capacitor's name, plates and C."""
    try:
        described = {"cell": sizes["cell"], "device": sizes["unit"]["device"],
                     "dummy": (sizes["dummy"]["top"], sizes["dummy"]["bottom"]), "capacitors": {}}
        for key, c in sizes["capacitors"].items():
            described["capacitors"][key] = {"name": c["name"], "top": c["top"], "bottom": c["bottom"],
                                            "c_f": float(c["c_f"])}
    except (KeyError, TypeError, ValueError, AttributeError) as exc:
        raise LayoutError(f"{where}: no usable {exc}") from exc
    if not described["capacitors"]:
        raise LayoutError(f"{where}: no capacitors")
    return described


def capacitances(path: Path, sizes: dict, coefficients: dict[str, float]) -> dict[str, dict]:
    """Each capacitor of describe_capacitors as extracted: its units, C over them, the wiring between its plates.

    A unit must join a capacitor's top to its bottom, in that order, or be a dummy.
    """
    units, wiring = read_extracted(path, sizes["cell"], sizes["device"])
    dummy = tuple(net.upper() for net in sizes["dummy"])
    plates = {(c["top"].upper(), c["bottom"].upper()): key for key, c in sizes["capacitors"].items()}
    found = {key: [] for key in sizes["capacitors"]}
    dummies = 0
    for unit in units:
        nets = (unit.top, unit.bottom)
        if nets in plates:
            found[plates[nets]].append(unit)
        elif nets[::-1] in plates:
            key = plates[nets[::-1]]
            raise LayoutError(f"{path}: {unit.name} has its top plate on {unit.top}, the bottom of "
                              f"{sizes['capacitors'][key]['name']}")
        elif nets == dummy:
            dummies += unit.m
        else:
            raise LayoutError(f"{path}: {unit.name} joins {unit.top} and {unit.bottom}, neither a capacitor's plates"
                              f" nor the dummies' {' and '.join(dummy)}")
    result = {}
    for key, c in sizes["capacitors"].items():
        if not found[key]:
            raise LayoutError(f"{path}: no {sizes['device']} from {c['top']} to {c['bottom']} ({c['name']})")
        top, bottom = c["top"].upper(), c["bottom"].upper()
        result[key] = {
            "name": c["name"], "top": c["top"], "bottom": c["bottom"],
            "units": sum(u.m for u in found[key]),
            "sizes": sorted({(u.w_um, u.l_um) for u in found[key]}),
            "c_f": sum(u.m * mim_capacitance(u.w_um, u.l_um, coefficients) for u in found[key]),
            "wiring_f": sum(f for a, b, f in wiring if {a, b} == {top, bottom}),
            "sizes_c_f": c["c_f"],
        }
    result["dummies"] = dummies
    return result


def capacitance_faults(result: dict[str, dict], rel: float = CAP_REL) -> list[str]:
    faults = []
    for key, c in result.items():
        if key == "dummies":
            continue
        off = c["c_f"] / c["sizes_c_f"] - 1
        if abs(off) > rel:
            faults.append(f"{c['name']} is {c['c_f'] * 1e12:.4f} pF, {off:+.2%} from the sizes file's "
                          f"{c['sizes_c_f'] * 1e12:.4f} pF, more than {rel:.0%}")
    return faults


# the page

def _paragraph(*sentences: str) -> list[str]:
    return textwrap.wrap(" ".join(sentences), width=112, break_long_words=False, break_on_hyphens=False) + [""]


def render(inquad: dict, inquad_faults: list[str], gds: Path, inquad_sizes: Path, caps: dict, cap_faults: list[str],
           netlist: Path, cmiller_sizes: Path, coefficients: dict, kit: str, command: str) -> str:
    layers = ", ".join(_ld(ld) for lds in LABEL_LAYERS.values() for ld in lds)
    capacitors = [c for key, c in caps.items() if key != "dummies"]
    L = [f"Written by `{command}` (lizampsizer/report/layout.py); do not edit, run it again.", "",
         "# scamp_inquad and scamp_cmiller as drawn", ""]
    L += _paragraph(
        "scamp_inquad holds the MainAmp's input quad, an n pair and a p pair. Each pair has fingers of side A",
        "(gate INP) and side B (gate INN) in two rows of a common-centroid order, with a dummy at each end of a row.",
        "scamp_cmiller holds the Miller capacitors C1 and C2 as MIM units in a checkerboard inside a ring of",
        "dummies. Both take their sizes from design/scamp_main.sizes.json (devices MN1, MP1, CM1 and CM2).")
    L += ["## Input quad", ""]
    L += _paragraph(
        f"Source: {shown(gds)} (cell scamp_inquad), against {shown(inquad_sizes)}.",
        "A gate is poly (66/20) over diff (65/20). It takes the net of its poly, traced through licon, li1, mcon,",
        "met1, via, met2, via2 and met3 and through the source, drain and tap diffusion that licon joins. The net",
        f"takes its name from the labels of the cell itself (not of its subcells) on the layers {layers}.",
        "The implant over the gate tells the pairs apart (nsdm 93/44 for the n pair, psdm 94/20 for the p pair).",
        "Centroids are those of the gate area, in um from the cell's origin.")
    L += ["| pair | side | gate net | gates | gate area (um2) | x (um) | y (um) |", "|---|---|---|---|---|---|---|"]
    for kind, found in inquad.items():
        for side, one in found["sides"].items():
            L.append(f"| {kind} ({found['device']}) | {side} | {one.net} | {one.gates} | {one.area_um2:.3f} |"
                     f" {one.x_um:.4f} | {one.y_um:.4f} |")
    L.append("")
    L += _paragraph(
        f"A pair passes when the centroids of A and B agree within {GRID_NM:g} nm (the layout grid) in x and in y,",
        "and when each side and the dummies have as many gates as the sizes file's rows place.")
    L += ["| pair | x, A - B (nm) | y, A - B (nm) | dummy gates | verdict |", "|---|---|---|---|---|"]
    for kind, found in inquad.items():
        failed = any(f.startswith((f"pair {kind} ", f"pair {kind}:")) for f in inquad_faults)
        L.append(f"| {kind} | {found['dx_nm']:+.1f} | {found['dy_nm']:+.1f} | {found['dummies']} |"
                 f" {'fails' if failed else 'passes'} |")
    L += [f"- {f}" for f in inquad_faults]
    L += ["", "## Miller capacitors", ""]
    L += _paragraph(
        f"Source: {shown(netlist)}, the netlist of scamp_cmiller that `{PEX_COMMAND}` extracts, against",
        f"{shown(cmiller_sizes)}. Each unit is an instance of {MIM}. Its capacitance is the kit model's",
        f"C = ca (W + dw)(L + dw), times m, with the nominal ca = {coefficients['ca_f_per_um2'] * 1e15:g} fF/um2 and",
        f"dw = {coefficients['dw_um']:g} um of {kit}'s parameters_cap_nom.spice. The model has no perimeter term.",
        "A unit must have its top plate (the first node) on the capacitor's top net. The wiring column holds the",
        "extracted wiring capacitance directly between the two plates' nets (the netlist's other capacitors).")
    L += ["| capacitor | top, bottom | units | W x L (um) | MIM (pF) | sizes file (pF) | MIM against sizes |"
          " wiring (fF) | MIM and wiring (pF) |", "|---|---|---|---|---|---|---|---|---|"]
    for c in capacitors:
        dims = ", ".join(f"{w:g} x {l:g}" for w, l in c["sizes"])
        L.append(f"| {c['name']} | {c['top']}, {c['bottom']} | {c['units']} | {dims} | {c['c_f'] * 1e12:.4f} |"
                 f" {c['sizes_c_f'] * 1e12:.4f} | {c['c_f'] / c['sizes_c_f'] - 1:+.3%} | {c['wiring_f'] * 1e15:.2f} |"
                 f" {(c['c_f'] + c['wiring_f']) * 1e12:.4f} |")
    L.append("")
    added = " and ".join(f"{c['wiring_f'] / c['c_f']:+.2%} to {c['name']}" for c in capacitors)
    L += _paragraph(
        f"The MIM sum of each capacitor must lie within {CAP_REL:.0%} of the sizes file. The netlist also holds",
        f"{caps['dummies']} dummy units with both plates on VSS. A simulation of the extracted netlist sees the MIM",
        f"and the wiring together, and the wiring between the plates adds {added}.")
    L += [f"- {f}" for f in cap_faults] + ([""] if cap_faults else [])
    L += ["## Checks", ""]
    L += _paragraph(
        "tests/test_layout_report.py (`python3 -m pytest -q tests/test_layout_report.py`) runs the centroid reading",
        "on GDS files that it draws (a symmetric placement, one finger moved, a centroid just inside and just past",
        "the grid, unequal arrays in both orders, a missing cell or file, a missing label, a gate on an unlabelled",
        "net, on two labels' net or on another port's net) and the capacitance reading on a netlist of unequal",
        "capacitors (a missing or garbled W, m or wiring capacitor, a missing capacitor, a reversed unit, a unit on",
        "other nets, a missing file). It also checks this page's two sources as they are now built.")
    return "\n".join(L[:-1]) + "\n"


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    p = argparse.ArgumentParser(prog=PROG, description="the centroids of scamp_inquad and the capacitances of"
                                                       " scamp_cmiller, as drawn")
    p.add_argument("--out", type=Path, required=True)
    p.add_argument("--gds", type=Path, default=INQUAD_GDS, help="GDS that holds scamp_inquad")
    p.add_argument("--netlist", type=Path, default=CMILLER_NETLIST, help="extracted netlist of scamp_cmiller")
    p.add_argument("--inquad-sizes", type=Path, default=INQUAD_SIZES)
    p.add_argument("--cmiller-sizes", type=Path, default=CMILLER_SIZES)
    args = p.parse_args(argv)
    try:
        inquad_sizes = load_json(args.inquad_sizes)
        pairs = describe_pairs(inquad_sizes, str(args.inquad_sizes))
        if not args.gds.is_file():
            raise LayoutError(f"{args.gds} is missing: run `{GDS_COMMAND}`")
        if not inquad_sizes.get("cell"):
            raise LayoutError(f"{args.inquad_sizes}: no cell")
        inquad = pair_centroids(args.gds, inquad_sizes["cell"], pairs)
        inquad_faults = centroid_faults(inquad, pairs)
        cmiller_sizes = load_json(args.cmiller_sizes)
        kit = cmiller_sizes.get("kit", "sky130A")
        coefficients = mim_coefficients(kit=kit)
        caps = capacitances(args.netlist, describe_capacitors(cmiller_sizes, str(args.cmiller_sizes)), coefficients)
        cap_faults = capacitance_faults(caps)
    except (LayoutError, SizingError, spice.KitError) as exc:
        print(f"layout_report: error: {exc}", file=sys.stderr)
        return 1
    text = render(inquad, inquad_faults, args.gds, args.inquad_sizes, caps, cap_faults, args.netlist,
                  args.cmiller_sizes, coefficients, kit, " ".join([PROG, shlex.join(argv)]))
    write_atomic(args.out, text)
    print(f"wrote {args.out}")
    for fault in inquad_faults + cap_faults:
        print(f"layout_report: {fault}", file=sys.stderr)
    return 1 if inquad_faults or cap_faults else 0


if __name__ == "__main__":
    raise SystemExit(main())
