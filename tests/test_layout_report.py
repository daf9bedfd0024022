import json
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from lizampsizer.report import layout as lr
from lizampsizer import kit as kit_facts
from lizampsizer.size import matched

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
NETLIST_CASE = CASES / "cmiller_unequal.spice"

# drawn gates: w 2 um, l 0.5 um, at a pitch of 2 um, rows 4 um apart
W_UM, L_UM, PITCH_UM, ROW_UM = 2.0, 0.5, 2.0, 4.0
STRIPS = ("INP", "INN", "VSS", "VDD", "NC")
GATES = {"A": "INP", "B": "INN"}
DUMMIES = {"n": "VSS", "p": "VDD"}
SYMMETRIC = {"n": [list("DABBAD"), list("DBAABD")], "p": [list("DABBAABBAD"), list("DBAABBAABD")]}


def sizes_of(arrays):
    pairs = {kind: {"device": matched.NFET if kind == "n" else matched.PFET, "w_um": W_UM, "l_um": L_UM, "nf": 1,
                    "sides": {side: {"gate": net} for side, net in GATES.items()},
                    "dummy": {"gate": DUMMIES[kind]}, "rows": rows}
             for kind, rows in arrays.items()}
    return {"cell": "scamp_inquad", "pairs": pairs}


def draw(path, arrays, *, cell="scamp_inquad", shift_nm=None, nets=None, labels=STRIPS, joined=()):
    """Fingers of a device cell (poly over diff under its implant, with a label G of its own) in the arrays' rows.

    Each finger's poly runs out of its row to a met1 strip of its net, the strips labelled on 68/5 where the net
    is in labels, on the label and the pin layer. shift_nm moves a finger and nets puts a finger on another strip,
    both keyed (kind, row, column); a met1 bar joins the lower strips of the nets in joined.
    """
    shift_nm, nets = shift_nm or {}, nets or {}
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)

    def box(c, layer, x0, y0, x1, y1):
        c.shapes(ly.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    fingers = {}
    for kind, implant in (("n", lr.NSDM), ("p", lr.PSDM)):
        f = ly.create_cell(f"finger_{kind}")
        box(f, lr.DIFF, -0.6, 0, L_UM + 0.6, W_UM)
        box(f, implant, -0.8, -0.2, L_UM + 0.8, W_UM + 0.2)
        box(f, lr.POLY, 0, -0.3, L_UM, W_UM + 0.3)
        box(f, lr.LICON, 0.165, W_UM + 0.05, 0.335, W_UM + 0.22)
        box(f, lr.LI, 0.1, W_UM, 0.4, W_UM + 0.3)
        f.shapes(ly.layer(67, 5)).insert(db.DText("G", db.DTrans(db.DVector(0.25, W_UM + 0.15))))
        fingers[kind] = f

    x_start = {"n": 0.0, "p": 20.0}
    height = ROW_UM * 2
    width = 45.0
    for k, net in enumerate(STRIPS):
        for y in (-3.0 - k, height + 3.0 + k):
            box(top, lr.MET1, -2, y - 0.15, width, y + 0.15)
            if net in labels:
                for layer in ((68, 5), (68, 16)):
                    top.shapes(ly.layer(*layer)).insert(db.DText(net, db.DTrans(db.DVector(-1.5, y))))
    if joined:
        ys = [-3.0 - STRIPS.index(net) for net in joined]
        box(top, lr.MET1, -2, min(ys), -1.7, max(ys))
    for kind, rows in arrays.items():
        for r, row in enumerate(rows):
            for c, unit in enumerate(row):
                sx, sy = (v / 1000 for v in shift_nm.get((kind, r, c), (0, 0)))
                x, y = x_start[kind] + c * PITCH_UM + sx, r * ROW_UM + sy
                top.insert(db.DCellInstArray(fingers[kind].cell_index(), db.DTrans(db.DVector(x, y))))
                net = nets.get((kind, r, c), GATES.get(unit, DUMMIES[kind]))
                k = STRIPS.index(net)
                # the first row runs down to the strips below, the others up to those above
                end = -3.0 - k if r == 0 else height + 3.0 + k
                y0, y1 = sorted((end, y + (-0.3 if r == 0 else W_UM + 0.3)))
                box(top, lr.POLY, x, y0, x + L_UM, y1)
                box(top, lr.POLY, x - 0.05, end - 0.2, x + L_UM + 0.05, end + 0.2)
                box(top, lr.LICON, x + 0.165, end - 0.085, x + 0.335, end + 0.085)
                box(top, lr.LI, x + 0.05, end - 0.15, x + 0.45, end + 0.15)
                box(top, lr.MCON, x + 0.165, end - 0.085, x + 0.335, end + 0.085)
    ly.write(str(path))
    return path


def centroids(path, arrays, cell="scamp_inquad"):
    pairs = lr.describe_pairs(sizes_of(arrays), "test sizes")
    found = lr.pair_centroids(path, cell, pairs)
    return found, lr.centroid_faults(found, pairs)


# centroids on drawn cells

def test_symmetric_quad_passes(tmp_path):
    found, faults = centroids(draw(tmp_path / "q.gds", SYMMETRIC), SYMMETRIC)
    assert faults == []
    for kind, count in (("n", 4), ("p", 8)):
        assert found[kind]["dx_nm"] == 0 and found[kind]["dy_nm"] == 0
        a = found[kind]["sides"]["A"]
        assert (a.net, a.gates, a.area_um2) == ("INP", count, pytest.approx(count * W_UM * L_UM))
        assert found[kind]["dummies"] == 4


def test_finger_moved_by_one_place_fails(tmp_path):
    """The n pair's first A takes its dummy's place: A moves by a quarter pitch in x."""
    drawn = {**SYMMETRIC, "n": [list("ADBBAD"), list("DBAABD")]}
    found, faults = centroids(draw(tmp_path / "q.gds", drawn), SYMMETRIC)
    assert found["n"]["dx_nm"] == pytest.approx(-500.0)
    assert faults == ["pair n: A's centroid is -500.0 nm from B's in x, more than 5 nm"]


@pytest.mark.parametrize("shift, axis, fails", [((20, 0), "x", False), ((24, 0), "x", True),
                                                ((0, -20), "y", False), ((0, -24), "y", True)])
def test_grid_limit(tmp_path, shift, axis, fails):
    """One of the n pair's four A fingers moved by 20 nm moves A by exactly the grid, by 24 nm just past it."""
    found, faults = centroids(draw(tmp_path / "q.gds", SYMMETRIC, shift_nm={("n", 0, 1): shift}), SYMMETRIC)
    assert found["n"][f"d{axis}_nm"] == pytest.approx(sum(shift) / 4)
    assert [f for f in faults if f"in {axis}" in f] == (
        [f"pair n: A's centroid is {sum(shift) / 4:+.1f} nm from B's in {axis}, more than 5 nm"] if fails else [])


@pytest.mark.parametrize("row, dx_nm", [("AABBB", -5000.0), ("BBBAA", +5000.0)])
def test_unequal_arrays_signed(tmp_path, row, dx_nm):
    arrays = {"n": [list(row)]}
    found, faults = centroids(draw(tmp_path / "q.gds", arrays), arrays)
    a, b = found["n"]["sides"]["A"], found["n"]["sides"]["B"]
    columns = {side: [c for c, u in enumerate(row) if u == side] for side in "AB"}
    assert (a.gates, b.gates) == (2, 3)
    assert a.x_um == pytest.approx(sum(columns["A"]) / 2 * PITCH_UM + L_UM / 2, abs=1e-9)
    assert b.x_um == pytest.approx(sum(columns["B"]) / 3 * PITCH_UM + L_UM / 2, abs=1e-9)
    assert a.y_um == pytest.approx(W_UM / 2, abs=1e-9)
    assert found["n"]["dx_nm"] == pytest.approx(dx_nm) and found["n"]["dy_nm"] == 0
    assert faults == [f"pair n: A's centroid is {dx_nm:+.1f} nm from B's in x, more than 5 nm"]


def test_cell_missing_fails(tmp_path):
    path = draw(tmp_path / "q.gds", SYMMETRIC, cell="other")
    with pytest.raises(lr.LayoutError, match="has no cell scamp_inquad .its cells: finger_n, finger_p, other"):
        centroids(path, SYMMETRIC)


def test_file_missing_fails(tmp_path):
    with pytest.raises(lr.LayoutError, match="q.gds is missing"):
        centroids(tmp_path / "q.gds", SYMMETRIC)


def test_label_missing_fails(tmp_path):
    path = draw(tmp_path / "q.gds", SYMMETRIC, labels=("INP", "VSS", "VDD"))
    with pytest.raises(lr.LayoutError, match="no label INN .pair n, side B's gate"):
        centroids(path, SYMMETRIC)


def test_gate_on_unnamed_net_fails(tmp_path):
    path = draw(tmp_path / "q.gds", SYMMETRIC, nets={("p", 1, 3): "NC"}, labels=("INP", "INN", "VSS", "VDD"))
    with pytest.raises(lr.LayoutError, match=r"gate at \(26\.250, 5\.000\) um is on a net with no label"):
        centroids(path, SYMMETRIC)


def test_gate_on_another_named_net_fails(tmp_path):
    path = draw(tmp_path / "q.gds", SYMMETRIC, nets={("n", 0, 2): "VDD"})
    with pytest.raises(lr.LayoutError, match="pair n has a gate on VDD .* neither side's gate nor the dummies'"):
        centroids(path, SYMMETRIC)


def test_gate_on_shorted_labels_fails(tmp_path):
    path = draw(tmp_path / "q.gds", SYMMETRIC, joined=("INP", "INN"))
    with pytest.raises(lr.LayoutError, match="is on one net labelled INN and INP"):
        centroids(path, SYMMETRIC)


# capacitances from an extracted netlist

CMILLER_CASE = {"cell": "scamp_cmiller", "device": matched.MIM, "dummy": ("VSS", "VSS"),
                "capacitors": {"A": {"name": "C1", "top": "C1T", "bottom": "C1B", "units": 3, "c_f": 0.75e-12},
                               "B": {"name": "C2", "top": "C2T", "bottom": "C2B", "units": 3, "c_f": 0.42e-12}}}


@pytest.fixture(scope="module")
def kit():
    return kit_facts.mim_coefficients(kit="sky130A")


def test_unit_capacitance_by_hand(kit):
    """11.03 x 11.03 um: 2e-15 F/um2 x (11.03 + 0.15)^2 um2 = 2e-15 x 124.9924 = 0.2499848 pF."""
    assert kit == {"ca_f_per_um2": 2e-15, "dw_um": pytest.approx(0.15)}
    assert kit_facts.mim_capacitance(11.03, 11.03, kit) == pytest.approx(0.2499848e-12, rel=1e-3)
    # unequal sides: 2e-15 x 7.0 x 10.0 = 0.14 pF
    assert kit_facts.mim_capacitance(6.85, 9.85, kit) == pytest.approx(0.14e-12, rel=1e-3)


def test_case_netlist_by_hand(kit):
    """C1: three 11.03 um units, 0.7499544 pF. C2: 6.85 x 9.85 um once and with m=2, 3 x 0.14 = 0.42 pF."""
    caps = lr.capacitances(NETLIST_CASE, CMILLER_CASE, kit)
    assert (caps["A"]["units"], caps["B"]["units"], caps["dummies"]) == (3, 3, 2)
    assert caps["A"]["c_f"] == pytest.approx(0.7499544e-12, rel=1e-4)
    assert caps["B"]["c_f"] == pytest.approx(0.42e-12, rel=1e-4)
    assert caps["A"]["wiring_f"] == pytest.approx(0.42e-15) and caps["B"]["wiring_f"] == pytest.approx(0.25e-15)
    assert lr.capacitance_faults(caps) == []


@pytest.mark.parametrize("c_f, fails", [(0.7499544e-12 / 1.0099, False), (0.7499544e-12 / 1.0101, True),
                                        (0.7499544e-12 / 0.9901, False), (0.7499544e-12 / 0.9899, True)])
def test_capacitance_limit(kit, c_f, fails):
    sizes = {**CMILLER_CASE, "capacitors": {**CMILLER_CASE["capacitors"],
                                            "A": {**CMILLER_CASE["capacitors"]["A"], "c_f": c_f}}}
    faults = lr.capacitance_faults(lr.capacitances(NETLIST_CASE, sizes, kit))
    assert len(faults) == fails and all(f.startswith("C1 is 0.7500 pF") for f in faults)


@pytest.mark.parametrize("old, new, message", [
    ("X4 C1T C1B sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03", "X4 C1T C1B sky130_fd_pr__cap_mim_m3_1 l=11.03",
     "X4: no W"),
    ("X4 C1T C1B sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03", "X4 C1T C1B sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.0x3",
     "X4: W = '11.0x3' is not a plain number"),
    ("X4 C1T C1B sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03", "X4 C1T C1B sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03u",
     "X4: W = '11.03u' is not a plain number"),
    ("+ w=11.03", "+ w=", "X2: W = '' is not a plain number"),
    ("X4 C1T C1B", "X4 C1B C1T", "X4 has its top plate on C1B, the bottom of C1"),
    ("X4 C1T C1B", "X4 C1T VSS", "X4 joins C1T and VSS, neither"),
    ("m=2", "m=2.5", "X1: m = '2.5' is not a whole number"),
    ("Cw0 C1B C1T 4.2e-16", "Cw0 C1B C1T 0.42fF", "Cw0: C = '0.42fF' is not a plain number"),
    ("* scamp_cmiller, extracted by Magic", "* scamp_cmiller, schematic", "not an extracted netlist of scamp_cmiller"),
    (".ends scamp_cmiller", "", ".subckt scamp_cmiller has no .ends"),
])
def test_bad_netlist_fails(kit, tmp_path, old, new, message):
    text = NETLIST_CASE.read_text()
    assert old in text
    path = tmp_path / "bad.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(lr.LayoutError, match=message):
        lr.capacitances(path, CMILLER_CASE, kit)


def test_capacitor_missing_fails(kit, tmp_path):
    path = tmp_path / "no_c2.spice"
    path.write_text("".join(ln for ln in NETLIST_CASE.read_text().splitlines(True) if "C2T C2B sky130" not in ln))
    with pytest.raises(lr.LayoutError, match=r"no sky130_fd_pr__cap_mim_m3_1 from C2T to C2B \(C2\)"):
        lr.capacitances(path, CMILLER_CASE, kit)


def test_netlist_missing_fails(kit, tmp_path):
    with pytest.raises(lr.LayoutError, match=r"none.spice is missing: run `signoff run signoff/scamp.toml --only"):
        lr.capacitances(tmp_path / "none.spice", CMILLER_CASE, kit)


# the files as built

def test_built_inquad_centroids():
    gds = REPO / lr.INQUAD_GDS
    if not gds.is_file():
        pytest.fail(f"{lr.INQUAD_GDS} is missing: run `{lr.GDS_COMMAND}`")
    sizes = json.loads((REPO / lr.INQUAD_SIZES).read_text())
    pairs = lr.describe_pairs(sizes, str(lr.INQUAD_SIZES))
    assert lr.centroid_faults(lr.pair_centroids(gds, sizes["cell"], pairs), pairs) == []


def test_built_cmiller_capacitances(kit):
    netlist = REPO / lr.CMILLER_NETLIST
    if not netlist.is_file():
        pytest.fail(f"{lr.CMILLER_NETLIST} is missing: run `{lr.PEX_COMMAND}`")
    sizes = lr.describe_capacitors(json.loads((REPO / lr.CMILLER_SIZES).read_text()), str(lr.CMILLER_SIZES))
    caps = lr.capacitances(netlist, sizes, kit)
    assert lr.capacitance_faults(caps) == []


def test_report_command_fails_without_netlist(tmp_path, capsys):
    """The page needs both sources; the command names the one that is missing and writes nothing."""
    gds = draw(tmp_path / "q.gds", SYMMETRIC)
    sizes = tmp_path / "inquad.json"
    sizes.write_text(json.dumps(sizes_of(SYMMETRIC)))
    out = tmp_path / "page.md"
    code = lr.main(["--out", str(out), "--gds", str(gds), "--inquad-sizes", str(sizes),
                    "--netlist", str(tmp_path / "none.spice")])
    assert code == 1 and not out.exists()
    assert "none.spice is missing: run `signoff run signoff/scamp.toml --only drc,lvs,pex`" in capsys.readouterr().err


def test_report_command_on_cases(tmp_path):
    gds = draw(tmp_path / "q.gds", SYMMETRIC)
    sizes = tmp_path / "inquad.json"
    sizes.write_text(json.dumps(sizes_of(SYMMETRIC)))
    cmiller = tmp_path / "cmiller.json"
    c = CMILLER_CASE
    cmiller.write_text(json.dumps({"cell": c["cell"], "kit": "sky130A", "unit": {"device": c["device"]},
                                   "dummy": {"top": "VSS", "bottom": "VSS"}, "capacitors": c["capacitors"]}))
    netlist = tmp_path / "netlist.spice"
    shutil.copy(NETLIST_CASE, netlist)
    out = tmp_path / "page.md"
    assert lr.main(["--out", str(out), "--gds", str(gds), "--inquad-sizes", str(sizes), "--netlist", str(netlist),
                    "--cmiller-sizes", str(cmiller)]) == 0
    page = out.read_text()
    assert page.splitlines()[0].startswith("Written by `python3 -m lizampsizer.report.layout --out ")
    assert "| n | +0.0 | +0.0 | 4 | passes |" in page
    assert "| C1 | C1T, C1B | 3 | 11.03 x 11.03 | 0.7500 | 0.7500 | -0.006% | 0.42 | 0.7504 |" in page
