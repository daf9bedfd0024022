import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SIZES = REPO / "design" / "scamp_inquad.sizes.json"
LAYOUT = REPO / "layout" / "scamp_inquad.py"
FINGERS_TCL = REPO / "layout" / "inquad.tcl"
PDK_ROOT = os.environ.get("PDK_ROOT") or "/opt/pdk"
PYTHON_EXE = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
MAGIC_RC = Path(PDK_ROOT) / "sky130A/libs.tech/magic/sky130A.magicrc"

# klayout is not in the test's python3, so PROBE reads the GDS in $PYTHON_EXE. It traces the metal from poly up to
# metal3 to the port labels and names the nets at each finger's gate and its two source/drain stripes.
PROBE = r'''
import json
import sys

import klayout.db as db

ly = db.Layout()
ly.read(sys.argv[1])
top = ly.top_cells()[0]
l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
chain = [l2n.make_layer(ly.layer(*ld), f"{ld[0]}_{ld[1]}") for ld in
         ((66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20))]
for a, b in zip(chain, chain[1:]):
    l2n.connect(a)
    l2n.connect(a, b)
l2n.connect(chain[-1])
l2n.connect(chain[4], l2n.make_text_layer(ly.layer(68, 5), "m1_text"))
l2n.connect(chain[-1], l2n.make_text_layer(ly.layer(70, 5), "m3_text"))
l2n.extract_netlist()
poly, li = chain[0], chain[2]


def net_at(layer, point):
    net = l2n.probe_net(layer, point)
    return None if net is None else net.expanded_name()


def boxes(cell, ld):
    index = ly.find_layer(*ld)
    return [] if index is None else [s.bbox() for s in cell.shapes(index).each() if not s.is_text()]


fingers = []
for inst in top.each_inst():
    cell, t = inst.cell, inst.trans
    diff, gate = boxes(cell, (65, 20))[0], boxes(cell, (66, 20))[0]
    stripes = sorted((b for b in boxes(cell, (67, 20)) if diff.contains(b.center())), key=lambda b: b.center().x)
    centre = t * diff.center()
    fingers.append({"cell": cell.name, "x": centre.x * ly.dbu, "y": centre.y * ly.dbu,
                    "gate": net_at(poly, t * db.Point(gate.center().x, diff.center().y)),
                    "stripes": sorted(net_at(li, t * s.center()) for s in stripes)})
print(json.dumps({"top": top.name, "fingers": fingers}))
'''


def design():
    return json.loads(SIZES.read_text())


def write_json(tmp_path, data, name="case.sizes.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data, indent=1))
    return path


def run_magic(sizes_path, out):
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGIC_RC), str(FINGERS_TCL)],
                          cwd=REPO, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, PDK_ROOT=PDK_ROOT, INQUAD_SIZES=str(sizes_path),
                                   INQUAD_DIR=str(out)))


def run_layout(sizes_path, fingers, out):
    return subprocess.run([PYTHON_EXE, str(LAYOUT), "--sizes", str(sizes_path), "--fingers", str(fingers),
                           "--out", str(out)], cwd=REPO, capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def fingers(tmp_path_factory):
    out = tmp_path_factory.mktemp("fingers")
    proc = run_magic(SIZES, out)
    assert proc.returncode == 0, proc.stdout[-3000:] + proc.stderr
    assert sorted(p.name for p in out.iterdir()) == ["inquad_finger_n.gds", "inquad_finger_p.gds"]
    return out


def kind_of(pair, finger):
    """A, B or D from the nets a finger is wired to, or the nets themselves."""
    for side, nets in pair["sides"].items():
        if finger["gate"] == nets["gate"] and finger["stripes"] == sorted((nets["drain"], nets["source"])):
            return side
    if finger["gate"] == pair["body"] and finger["stripes"] == [pair["body"]] * 2:
        return "D"
    return f"{finger['gate']}/{'/'.join(map(str, finger['stripes']))}"


LAYOUTS = {
    "design": lambda d: None,
    # the rows in the other order, and the p pair's rows with A and B exchanged
    "rows_swapped": lambda d: d["pairs"]["n"].update(rows=d["pairs"]["n"]["rows"][::-1]),
    "p_sides_exchanged": lambda d: d["pairs"]["p"].update(rows=[
        ["B" if f == "A" else "A" if f == "B" else f for f in row] for row in d["pairs"]["p"]["rows"]]),
}


@pytest.mark.parametrize("case", LAYOUTS)
def test_layout_places_the_rows(case, fingers, tmp_path):
    sizes = design()
    LAYOUTS[case](sizes)
    out = tmp_path / "scamp_inquad.gds"
    proc = run_layout(write_json(tmp_path, sizes), fingers, out)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    script = tmp_path / "probe.py"
    script.write_text(PROBE)
    probed = subprocess.run([PYTHON_EXE, str(script), str(out)], capture_output=True, text=True, timeout=120)
    assert probed.returncode == 0, probed.stdout + probed.stderr
    got = json.loads(probed.stdout)
    assert got["top"] == sizes["cell"]

    for key, pair in sizes["pairs"].items():
        mine = [f for f in got["fingers"] if f["cell"] == f"inquad_finger_{key}"]
        ys = sorted({round(f["y"], 3) for f in mine})
        assert len(ys) == len(pair["rows"]), ys
        rows = [sorted((f for f in mine if round(f["y"], 3) == y), key=lambda f: f["x"]) for y in ys]
        for index, (want, row) in enumerate(zip(pair["rows"], rows)):
            placed = [kind_of(pair, f) for f in row]
            assert placed == want, f"pair {key} row {index} (from the bottom), fingers left to right"
            for kind in "ABD":
                assert placed.count(kind) == want.count(kind)
        pitches = {round(b["x"] - a["x"], 3) for row in rows for a, b in zip(row, row[1:])}
        assert len(pitches) == 1, pitches
        for axis in "xy":
            centres = [sum(f[axis] for f in mine if kind_of(pair, f) == s) / pair["fingers_per_side"] for s in "AB"]
            assert abs(centres[0] - centres[1]) < 0.005, (key, axis, centres)


def parse_subckt(path, cell):
    cards = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            cards.append(line)
    words = [c.split() for c in cards]
    start = next(i for i, w in enumerate(words) if w[:2] == [".subckt", cell])
    end = next(i for i in range(start, len(words)) if words[i][0] == ".ends")
    devices = []
    for w in words[start + 1:end]:
        params = dict(x.split("=", 1) for x in w if "=" in x)
        plain = [x for x in w if "=" not in x]
        devices.append({"name": plain[0], "nodes": tuple(plain[1:-1]), "model": plain[-1], **params})
    return words[start][2:], devices


def netlist(sizes, tmp_path):
    """xschem/scamp_inquad.sch netlisted in a copy whose design/ holds the given sizes."""
    (tmp_path / "xschem").mkdir()
    for name in ("xschemrc", "sizes.tcl", "scamp_inquad.sch"):
        shutil.copy(REPO / "xschem" / name, tmp_path / "xschem" / name)
    (tmp_path / "design").mkdir()
    write_json(tmp_path / "design", sizes, "scamp_inquad.sizes.json")
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)   # xschem in batch exits 1 without it (xschem.mk)
    proc = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschem/xschemrc", "-o", str(tmp_path),
                           "xschem/scamp_inquad.sch"], cwd=tmp_path, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env=dict(os.environ, HOME=str(home), PDK_ROOT=PDK_ROOT),
                          timeout=60)
    path = tmp_path / "scamp_inquad.spice"
    assert proc.returncode == 0 and path.stat().st_size > 0, proc.stdout + proc.stderr
    return path


def _resized(d):
    d["pairs"]["n"]["l_um"] = 3.0
    d["pairs"]["p"]["w_um"] = 12.5


NETLISTS = {"design": lambda d: None, "resized": _resized}


@pytest.mark.parametrize("case", NETLISTS)
def test_netlist_holds_every_finger(case, tmp_path):
    sizes = design()
    NETLISTS[case](sizes)
    ports, devices = parse_subckt(netlist(sizes, tmp_path), sizes["cell"])
    assert ports == sizes["ports"]
    for key, pair in sizes["pairs"].items():
        mine = [d for d in devices if d["model"] == pair["device"]]
        for d in mine:
            assert float(d["W"]) == pair["w_um"] * pair["nf"] and float(d["L"]) == pair["l_um"], d
            assert d["nf"] == str(pair["nf"]) and d["m"] == "1", d
        body = pair["body"]
        want = {s: (n["drain"], n["gate"], n["source"], body) for s, n in pair["sides"].items()}
        want["D"] = (pair["dummy"]["drain"], pair["dummy"]["gate"], pair["dummy"]["source"], body)
        for kind, nodes in want.items():
            placed = sum(row.count(kind) for row in pair["rows"])
            assert [d["nodes"] for d in mine].count(nodes) == placed, (key, kind)
        assert len(mine) == sum(len(row) for row in pair["rows"])
    assert len(devices) == sum(len(row) for p in sizes["pairs"].values() for row in p["rows"])


def _pair(key, **kv):
    return lambda d: d["pairs"][key].update(kv)


P_PER_SIDE = design()["pairs"]["p"]["fingers_per_side"]
N_WIDER = design()["pairs"]["n"]["w_um"] + 0.5
LAYOUT_FAULTS = {
    # name: (edit of the design's sizes dict, or None for no file, and the message)
    "no_sizes_file": (None, "cannot read"),
    "truncated": ("truncated", "cannot read"),
    "no_rows": (lambda d: d["pairs"]["n"].pop("rows"), "sizes file has no pairs.n.rows"),
    "nf_2": (_pair("p", nf=2), "pairs.p.nf = 2: each finger is its own device"),
    "l_um_nan": (_pair("n", l_um=float("nan")), "pairs.n.l_um = nan is not a positive number"),
    "w_um_off_the_cell": (_pair("n", w_um=N_WIDER), f"pairs.n.w_um is {N_WIDER}"),
    "fingers_per_side_one_more": (_pair("p", fingers_per_side=P_PER_SIDE + 1),
                                  f"fingers_per_side is {P_PER_SIDE + 1} but the rows place {P_PER_SIDE} A fingers"),
    "dummy_inside_a_row": (lambda d: d["pairs"]["n"]["rows"][0].__setitem__(2, "D"),
                           "a dummy at each end and nowhere else"),
    "dummy_on_a_signal": (lambda d: d["pairs"]["n"]["dummy"].update(gate="INP"), "must be on the body VSS"),
    "port_missing": (lambda d: d["ports"].remove("SP"), "are not the nets of the pairs"),
}


@pytest.mark.parametrize("fault", LAYOUT_FAULTS)
def test_layout_fault_fails(fault, fingers, tmp_path):
    edit, message = LAYOUT_FAULTS[fault]
    path = tmp_path / "case.sizes.json"
    if edit == "truncated":
        path.write_text(SIZES.read_text()[:400])
    elif edit is not None:
        sizes = design()
        edit(sizes)
        write_json(tmp_path, sizes)
    out = tmp_path / "scamp_inquad.gds"
    proc = run_layout(path, fingers, out)
    assert proc.returncode != 0, proc.stdout + proc.stderr
    assert "scamp_inquad.py: " in proc.stderr and message in proc.stderr, proc.stderr
    assert not out.exists()


def test_layout_without_finger_cells_fails(tmp_path):
    out = tmp_path / "scamp_inquad.gds"
    proc = run_layout(SIZES, tmp_path, out)
    assert proc.returncode != 0 and "run layout/inquad.tcl first" in proc.stderr, proc.stderr
    assert not out.exists()


FINGER_FAULTS = {
    "no_sizes_file": (None, "cannot read the sizes file"),
    "truncated": ("truncated", "is not JSON"),
    "nf_2": (_pair("n", nf=2), "pairs.n.nf = '2': each finger is its own device"),
    "l_um_text": (_pair("p", l_um="2u"), "pairs.p.l_um = '2u' is not a positive number"),
}


@pytest.mark.parametrize("fault", FINGER_FAULTS)
def test_fingers_fault_fails(fault, tmp_path):
    edit, message = FINGER_FAULTS[fault]
    path = tmp_path / "case.sizes.json"
    if edit == "truncated":
        path.write_text(SIZES.read_text()[:400])
    elif edit is not None:
        sizes = design()
        edit(sizes)
        write_json(tmp_path, sizes)
    out = tmp_path / "gds"
    proc = run_magic(path, out)
    assert proc.returncode != 0, proc.stdout[-2000:] + proc.stderr
    assert message in proc.stderr, proc.stderr
    assert not out.exists() or not list(out.glob("*.gds"))
