import json
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SIZES = REPO / "design" / "scamp_cmiller.sizes.json"
LAYOUT = REPO / "layout" / "scamp_cmiller.py"
UNIT_TCL = REPO / "layout" / "cmiller.tcl"
PDK_ROOT = os.environ.get("PDK_ROOT") or "/opt/pdk"
PYTHON_EXE = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
MAGIC_RC = Path(PDK_ROOT) / "sky130A/libs.tech/magic/sky130A.magicrc"
XSCHEM_FLAGS = ["-n", "-s", "-q", "-x", "--rcfile"]
UNIT_CELL = "cmiller_unit"

# klayout is not in the test's python3, so PROBE reads the GDS in $PYTHON_EXE. It names each unit by the nets
# that its plates reach on metal: metal4 over the capm is the top plate, metal3 under it the bottom plate, and
# via3 joins metal3 and metal4 only outside capm (over capm it lands on the top plate).
PROBE = r'''
import json
import sys

import klayout.db as db

ly = db.Layout()
ly.read(sys.argv[1])
tops = ly.top_cells()
top = tops[0]
capm_li = ly.find_layer(89, 44)

units = []
for inst in top.each_inst():
    t = inst.dcplx_trans
    capm = inst.cell.dbbox_per_layer(capm_li).transformed(t)
    units.append({"cell": inst.cell.name, "array": inst.is_regular_array(), "rot": t.angle, "mirror": t.is_mirror(),
                  "x": round(capm.center().x, 4), "y": round(capm.center().y, 4),
                  "w": round(capm.width(), 4), "l": round(capm.height(), 4)})

top.flatten(True)
l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))


def layer(ld, text=False):
    li = ly.find_layer(*ld)
    if li is None:
        li = ly.layer(*ld)
    name = f"l{ld[0]}_{ld[1]}"
    return l2n.make_text_layer(li, name) if text else l2n.make_polygon_layer(li, name)


m3, m4, via3, capm = (layer(ld) for ld in ((70, 20), (71, 20), (70, 44), (89, 44)))
m3_text, m4_text = layer((70, 5), True), layer((71, 5), True)
cut = via3 - capm
l2n.register(cut, "cut")
for region in (m3, m4, cut):
    l2n.connect(region)
l2n.connect(cut, m3)
l2n.connect(cut, m4)
l2n.connect(m3, m3_text)
l2n.connect(m4, m4_text)
l2n.extract_netlist()


def net_at(region, x, y):
    net = l2n.probe_net(region, db.DPoint(x, y))
    return net.name if net is not None and net.name else None


for u in units:
    u["top"] = net_at(m4, u["x"], u["y"])
    u["bottom"] = net_at(m3, u["x"], u["y"])

labels = []
for label_ld, pin_ld, metal_ld in (((70, 5), (70, 16), (70, 20)), ((71, 5), (71, 16), (71, 20))):
    metal = db.Region(top.shapes(ly.find_layer(*metal_ld)))
    pin_li = ly.find_layer(*pin_ld)
    pins = db.Region(top.shapes(pin_li)) if pin_li is not None else db.Region()
    for s in top.shapes(ly.find_layer(*label_ld)).each(db.Shapes.STexts):
        spot = db.Region(db.Box(s.text.x - 1, s.text.y - 1, s.text.x + 1, s.text.y + 1))
        labels.append({"name": s.text.string, "metal": metal_ld[0], "on_metal": not metal.interacting(spot).is_empty(),
                       "on_pin": not pins.interacting(spot).is_empty()})

print(json.dumps({"tops": [c.name for c in tops], "units": units, "labels": labels}))
'''


def run_unit(sizes_path, devices_dir):
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGIC_RC), str(UNIT_TCL)],
                          cwd=REPO, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, PDK_ROOT=PDK_ROOT, CMILLER_SIZES=str(sizes_path),
                                   DEVICES_DIR=str(devices_dir)))


def run_layout(sizes_path, devices_dir, out):
    return subprocess.run([PYTHON_EXE, str(LAYOUT), "--sizes", str(sizes_path), "--devices", str(devices_dir),
                           "--out", str(out)], cwd=REPO, capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def design():
    return json.loads(SIZES.read_text())


@pytest.fixture(scope="module")
def devices(tmp_path_factory):
    out = tmp_path_factory.mktemp("devices")
    proc = run_unit(SIZES, out)
    assert proc.returncode == 0 and (out / f"{UNIT_CELL}.gds").stat().st_size > 0, proc.stdout[-2000:] + proc.stderr
    return out


@pytest.fixture(scope="module")
def probed(tmp_path_factory, devices):
    tmp = tmp_path_factory.mktemp("layout")
    out = tmp / "scamp_cmiller.gds"
    proc = run_layout(SIZES, devices, out)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    script = tmp / "probe.py"
    script.write_text(PROBE)
    proc = subprocess.run([PYTHON_EXE, str(script), str(out)], capture_output=True, text=True, timeout=120)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return json.loads(proc.stdout)


def unit_names(sizes):
    """(top net, bottom net) to the letter of the rows."""
    names = {(c["top"], c["bottom"]): key for key, c in sizes["capacitors"].items()}
    names[(sizes["dummy"]["top"], sizes["dummy"]["bottom"])] = "D"
    return names


# layout
def test_layout_units_in_the_rows_order(probed, design):
    assert probed["tops"] == [design["cell"]]
    units = probed["units"]
    assert {(u["cell"], u["array"], u["rot"], u["mirror"]) for u in units} == {(UNIT_CELL, False, 0, False)}
    assert {(u["w"], u["l"]) for u in units} == {(design["unit"]["w_um"], design["unit"]["l_um"])}
    ys = sorted({u["y"] for u in units}, reverse=True)
    grid = [sorted((u for u in units if u["y"] == y), key=lambda u: u["x"]) for y in ys]
    names = unit_names(design)
    placed = [[names.get((u["top"], u["bottom"]), f"{u['top']}/{u['bottom']}") for u in row] for row in grid]
    assert placed == design["rows"]
    xs = [[u["x"] for u in row] for row in grid]
    assert all(row == xs[0] for row in xs), "columns out of line"
    pitches = {round(b - a, 3) for a, b in zip(xs[0], xs[0][1:])} | {round(a - b, 3) for a, b in zip(ys, ys[1:])}
    assert len(pitches) == 1, pitches


def test_layout_ports_labelled_on_metal(probed, design):
    labels = probed["labels"]
    assert sorted(lb["name"] for lb in labels) == sorted(design["ports"])
    assert all(lb["on_metal"] and lb["on_pin"] for lb in labels), labels
    bottoms = {c["bottom"] for c in design["capacitors"].values()}
    tops = {c["top"] for c in design["capacitors"].values()}
    assert {lb["name"] for lb in labels if lb["metal"] == 70} >= bottoms
    assert {lb["name"] for lb in labels if lb["metal"] == 71} == tops


# schematic netlist
@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("netlist")
    home = out / "home"
    (home / ".xschem").mkdir(parents=True)   # xschem in batch exits 1 without it (xschem.mk)
    proc = subprocess.run(["xschem", *XSCHEM_FLAGS, str(REPO / "xschem/xschemrc"), "-o", str(out),
                           str(REPO / "xschem/scamp_cmiller.sch")],
                          cwd=REPO, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                          env=dict(os.environ, HOME=str(home), PDK_ROOT=PDK_ROOT), timeout=60)
    path = out / "scamp_cmiller.spice"
    assert proc.returncode == 0 and path.stat().st_size > 0, proc.stdout + proc.stderr
    return path.read_text()


def test_netlist_units_with_their_sizes(netlist, design):
    cards = [line.split() for line in netlist.splitlines() if line.strip() and not line.startswith("*")]
    subckt = [c for c in cards if c[0].lower() == ".subckt"]
    assert [c[1:] for c in subckt] == [[design["cell"], *design["ports"]]]
    instances = [c for c in cards if c[0].upper().startswith("X")]
    assert all(c[0].upper().startswith("X") or c[0].startswith(".") for c in cards), cards
    names = unit_names(design)
    counts = {}
    for card in instances:
        params = dict(w.split("=", 1) for w in card[1:] if "=" in w)
        nodes = [w for w in card[1:] if "=" not in w]
        assert nodes[-1] == design["unit"]["device"], card
        assert len(nodes) == 3, card
        assert math.isclose(float(params["W"]), design["unit"]["w_um"], rel_tol=1e-9), card
        assert math.isclose(float(params["L"]), design["unit"]["l_um"], rel_tol=1e-9), card
        assert params.get("m", "1") == "1" and params.get("mult", "1") == "1", card
        counts[names[tuple(nodes[:2])]] = counts.get(names[tuple(nodes[:2])], 0) + 1
    want = {}
    for row in design["rows"]:
        for unit in row:
            want[unit] = want.get(unit, 0) + 1
    assert counts == want
    assert {k: counts[k] for k in design["capacitors"]} == {k: c["units"] for k, c in design["capacitors"].items()}


# refusals
def _set(path, value):
    def edit(d):
        *head, last = path
        for k in head:
            d = d[k]
        d[last] = value
    return edit


def _drop(*path):
    def edit(d):
        *head, last = path
        for k in head:
            d = d[k]
        del d[last]
    return edit


UNITS = json.loads(SIZES.read_text())["capacitors"]["A"]["units"]
LAYOUT_FAULTS = {
    # name: (edit of the design's sizes dict, message)
    "a_unit_to_dummy": (_set(("rows", 1, 1), "D"), "rows[1][1] = 'D' is no capacitor"),
    "unknown_capacitor": (_set(("rows", 2, 2), "C"), "rows[2][2] = 'C' is no capacitor"),
    "ring_unit": (_set(("rows", 0, 0), "A"), "the outer ring must be dummies"),
    "units_count": (_set(("capacitors", "A", "units"), UNITS - 1),
                    f"A (C1) has {UNITS - 1} units but the rows place {UNITS}"),
    "w_nan": (_set(("unit", "w_um"), math.nan), "unit.w_um = nan is not a positive number"),
    "w_text": (_set(("unit", "w_um"), "22.2um"), "unit.w_um = '22.2um' is not a positive number"),
    "w_off_the_unit_cell": (lambda d: d["unit"].update(w_um=d["unit"]["w_um"] + 0.01), "rerun layout/cmiller.tcl"),
    "no_rows": (_drop("rows"), "sizes file has no rows"),
    "ports_without_vss": (lambda d: d["ports"].remove("VSS"), "are not the plates' nets"),
    "other_device": (_set(("unit", "device"), "sky130_fd_pr__cap_mim_m3_2"), "is not sky130_fd_pr__cap_mim_m3_1"),
}


def assert_refused(proc, out, message):
    assert proc.returncode != 0, proc.stdout + proc.stderr
    assert message in proc.stderr, proc.stderr
    assert not out.exists()


@pytest.mark.parametrize("fault", LAYOUT_FAULTS)
def test_layout_refuses_bad_sizes(fault, design, devices, tmp_path):
    edit, message = LAYOUT_FAULTS[fault]
    sizes = json.loads(json.dumps(design))
    edit(sizes)
    assert sizes != design or fault == "w_nan"
    path = tmp_path / "case.sizes.json"
    path.write_text(json.dumps(sizes, indent=1))
    out = tmp_path / "scamp_cmiller.gds"
    assert_refused(run_layout(path, devices, out), out, message)


@pytest.mark.parametrize("case", ["missing", "truncated"])
def test_layout_refuses_unreadable_sizes(case, devices, tmp_path):
    path = tmp_path / "case.sizes.json"
    if case == "truncated":
        text = SIZES.read_text()
        path.write_text(text[: len(text) // 2])
    out = tmp_path / "scamp_cmiller.gds"
    assert_refused(run_layout(path, devices, out), out, f"cannot read {path}")


def test_layout_refuses_missing_unit_cell(tmp_path):
    empty = tmp_path / "devices"
    empty.mkdir()
    out = tmp_path / "scamp_cmiller.gds"
    assert_refused(run_layout(SIZES, empty, out), out, f"no unit cell {empty / UNIT_CELL}.gds")


UNIT_FAULTS = {
    "missing": (None, "cannot read the sizes file"),
    "truncated": (lambda t: t[: len(t) // 2], "is not JSON"),
    "w_with_letters": (lambda t: re.sub(r'"w_um": [0-9.]+', '"w_um": 22x', t, count=1), "is not JSON"),
    "w_zero": (lambda t: re.sub(r'"w_um": [0-9.]+', '"w_um": 0', t, count=1), "unit.w_um = '0' is not a positive"),
    "w_off_grid": (lambda t: re.sub(r'"w_um": [0-9.]+', '"w_um": 22.201', t, count=1), "off the 0.005 um grid"),
}


@pytest.mark.parametrize("fault", UNIT_FAULTS)
def test_unit_cell_refuses_bad_sizes(fault, tmp_path):
    edit, message = UNIT_FAULTS[fault]
    path = tmp_path / "case.sizes.json"
    if edit is not None:
        text = edit(SIZES.read_text())
        assert text != SIZES.read_text()
        path.write_text(text)
    out = tmp_path / "gds"
    proc = run_unit(path, out)
    assert proc.returncode != 0, proc.stdout[-2000:] + proc.stderr
    assert message in proc.stderr, proc.stderr
    assert not out.exists() or not list(out.glob("*.gds"))
