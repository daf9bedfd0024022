import json
import subprocess
import sys
from pathlib import Path

import pytest

from lizampsizer import kit
from lizampsizer.size import matched

REPO = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("per_side, first", [
    (2, ["D", "A", "B", "D"]),
    (4, ["D", "A", "B", "B", "A", "D"]),
    (8, ["D", "A", "B", "B", "A", "A", "B", "B", "A", "D"]),
])
def test_quad_rows(per_side, first):
    rows = matched.quad_rows(per_side)
    assert rows[0] == first
    assert rows[1] == ["D"] + ["B" if u == "A" else "A" for u in first[1:-1]] + ["D"]
    assert sum(row.count("A") for row in rows) == per_side == sum(row.count("B") for row in rows)
    matched.check_centred(rows)


@pytest.mark.parametrize("bad", [0, 3, -4, 2.0, True, "4"])
def test_quad_rows_bad_count_fails(bad):
    with pytest.raises(matched.SizingError, match="even whole number"):
        matched.quad_rows(bad)


def test_checkerboard_with_ring():
    rows = matched.checkerboard(4)
    assert len(rows) == 6 and all(len(r) == 6 for r in rows)
    assert rows[0] == ["D"] * 6 and rows[-1] == ["D"] * 6 and all(r[0] == r[-1] == "D" for r in rows)
    assert sum(r.count("A") for r in rows) == 8 == sum(r.count("B") for r in rows)
    matched.check_centred(rows)


# centroids: one unit moved fails, unequal arrays in both orders
def test_moved_finger_fails():
    rows = matched.quad_rows(4)
    rows[0][1], rows[0][2] = rows[0][2], rows[0][1]  # A B -> B A at the left end of the first row
    with pytest.raises(matched.SizingError, match="centroids differ"):
        matched.check_centred(rows)


@pytest.mark.parametrize("rows, a, b", [
    ([["A", "A", "B"]], (0.5, 0.0), (2.0, 0.0)),
    ([["B", "A", "A"]], (1.5, 0.0), (0.0, 0.0)),
])
def test_centroid_of_unequal_arrays_in_both_orders(rows, a, b):
    assert matched.centroid(rows, "A") == a and matched.centroid(rows, "B") == b


def test_centroid_of_a_missing_name_fails():
    with pytest.raises(matched.SizingError, match="no unit of 'B'"):
        matched.centroid([["A", "D"]], "B")


# A made-up MainAmp sizes file with only the entries that the matched cells read, so that the cases below hold
# whatever `lizampsizer size main` writes into design/scamp_main.sizes.json.
def fet(device, w_um, l_um, nf, d, g, s, b):
    return {"device": device, "w_um": w_um, "l_um": l_um, "nf": nf, "count": 1,
            "terminals": {"d": d, "g": g, "s": s, "b": b}}


def mim(w_um, l_um, count):
    return {"device": matched.MIM, "w_um": w_um, "l_um": l_um, "count": count, "top": "FT2", "bottom": "OUT"}


def main_case():
    return {"cell": "scamp_main", "kit": "sky130A",
            "devices": {"MN1": fet(matched.NFET, 10.0, 2.0, 6, "FT2", "INP", "SN", "VSS"),
                        "MN2": fet(matched.NFET, 10.0, 2.0, 6, "FT1", "INN", "SN", "VSS"),
                        "MP1": fet(matched.PFET, 8.0, 1.5, 4, "FB2", "INP", "SP", "VDD"),
                        "MP2": fet(matched.PFET, 8.0, 1.5, 4, "FB1", "INN", "SP", "VDD")},
            "capacitors": {"CM1": mim(22.2, 22.2, 8), "CM2": mim(22.2, 22.2, 8)}}


def write_main(tmp_path, main):
    path = tmp_path / "scamp_main.sizes.json"
    path.write_text(json.dumps(main, indent=1))
    return path


def test_inquad_follows_the_main_pairs(tmp_path):
    sizes = matched.size_inquad(write_main(tmp_path, main_case()))
    n, p = sizes["pairs"]["n"], sizes["pairs"]["p"]
    assert (n["device"], n["w_um"], n["l_um"], n["nf"], n["fingers_per_side"]) == (matched.NFET, 10.0, 2.0, 1, 6)
    assert (p["device"], p["w_um"], p["l_um"], p["nf"], p["fingers_per_side"]) == (matched.PFET, 8.0, 1.5, 1, 4)
    assert n["rows"] == matched.quad_rows(6) and p["rows"] == matched.quad_rows(4)
    assert sizes["follows"].startswith("Follows ") and "provisional" not in json.dumps(sizes)


# the MIM unit against the kit's model by hand
def test_mim_unit_by_hand(tmp_path):
    # ca 2e-15 F/um2 and dw 0.15 um at the nominal corner: 2e-15 x (11.03 + 0.15)^2 = 2.4998e-13 F
    coefficients = kit.mim_coefficients()
    assert coefficients == {"ca_f_per_um2": 2e-15, "dw_um": pytest.approx(0.15)}
    assert kit.mim_capacitance(11.03, 11.03, coefficients) == pytest.approx(2.4998e-13, rel=1e-4)
    # 22.2 um units: 2e-15 x (22.2 + 0.15)^2 = 0.999045 pF, eight of them 7.99236 pF
    sizes = matched.size_cmiller(write_main(tmp_path, main_case()))
    assert (sizes["unit"]["w_um"], sizes["unit"]["l_um"]) == (22.2, 22.2)
    assert sizes["unit"]["c_f"] == pytest.approx(0.999045e-12, rel=1e-6)
    for key, name in (("A", "C1"), ("B", "C2")):
        assert sizes["capacitors"][key]["name"] == name and sizes["capacitors"][key]["units"] == 8
        assert sizes["capacitors"][key]["c_f"] == pytest.approx(7.99236e-12, rel=1e-6)
    assert sizes["rows"] == matched.checkerboard(4)


@pytest.mark.parametrize("count, side", [(2, 2), (8, 4), (18, 6), (32, 8)])
def test_checkerboard_side_of_the_count(count, side, tmp_path):
    main = main_case()
    for name in ("CM1", "CM2"):
        main["capacitors"][name]["count"] = count
    sizes = matched.size_cmiller(write_main(tmp_path, main))
    assert len(sizes["rows"]) == side + 2 and sizes["capacitors"]["B"]["units"] == count


@pytest.mark.parametrize("cell", ["inquad", "cmiller"])
def test_committed_sizes_are_what_the_tool_writes(cell, tmp_path):
    out = tmp_path / f"scamp_{cell}.sizes.json"
    proc = subprocess.run([sys.executable, "-m", "lizampsizer", "size", cell, "--out", str(out)],
                          capture_output=True, text=True, cwd=REPO)
    assert proc.returncode == 0, proc.stderr
    written = json.loads(out.read_text())
    committed = json.loads((REPO / "design" / f"scamp_{cell}.sizes.json").read_text())
    written.pop("generated"), committed.pop("generated")
    assert written == committed


def test_out_folder_fails(tmp_path):
    proc = subprocess.run([sys.executable, "-m", "lizampsizer", "size", "cmiller", "--out", str(tmp_path)],
                          capture_output=True, text=True, cwd=REPO)
    assert proc.returncode == 1 and "is a folder" in proc.stderr


# bad MainAmp sizes: each fails and names the value
def _set(section, name, **values):
    return lambda m: m[section][name].update(values)


def _both(section, names, **values):
    def edit(m):
        for name in names:
            m[section][name].update(values)
    return edit


def _drop(section, name):
    return lambda m: m[section].pop(name)


INQUAD_FAULTS = {
    "no_mn2": (_drop("devices", "MN2"), "no devices.MN2"),
    "no_mp1": (_drop("devices", "MP1"), "no devices.MP1"),
    "no_devices": (lambda m: m.pop("devices"), "no devices"),
    "nf_odd": (_both("devices", ("MN1", "MN2"), nf=5), "devices.MN1.nf = 5 is odd"),
    "nf_one": (_both("devices", ("MP1", "MP2"), nf=1), "devices.MP1.nf = 1 is odd"),
    "nf_unequal": (_set("devices", "MN2", nf=8), "devices.MN1.nf = 6 and devices.MN2.nf = 8 differ"),
    "nf_unequal_other_order": (_set("devices", "MN1", nf=8), "devices.MN1.nf = 8 and devices.MN2.nf = 6 differ"),
    "w_unequal": (_set("devices", "MP2", w_um=8.5), "devices.MP1.w_um = 8.0 and devices.MP2.w_um = 8.5 differ"),
    "w_unequal_other_order": (_set("devices", "MP1", w_um=8.5),
                              "devices.MP1.w_um = 8.5 and devices.MP2.w_um = 8.0 differ"),
    "l_unequal": (_set("devices", "MN2", l_um=2.5), "devices.MN1.l_um = 2.0 and devices.MN2.l_um = 2.5 differ"),
    "device_unequal": (_set("devices", "MN2", device="sky130_fd_pr__nfet_01v8"), "devices.MN1.device = "),
    "nf_not_whole": (_both("devices", ("MN1", "MN2"), nf=6.0), "devices.MN1.nf = 6.0 is not a whole number"),
    "w_text": (_set("devices", "MN1", w_um="10u"), "devices.MN1.w_um = '10u' is not a number"),
    "w_nan": (_set("devices", "MP1", w_um=float("nan")), "devices.MP1.w_um = nan must be greater than zero"),
    "l_zero": (_set("devices", "MN2", l_um=0), "devices.MN2.l_um = 0 must be greater than zero"),
    "p_pair_as_nfet": (_both("devices", ("MP1", "MP2"), device=matched.NFET), "devices.MP1.device = "),
    "two_instances": (_both("devices", ("MN1", "MN2"), count=2), "devices.MN1.count = 2"),
    "gate_on_inn": (lambda m: m["devices"]["MN1"]["terminals"].update(g="INN"),
                    "devices.MN1.terminals has gate, source and body INN, SN and VSS"),
}

CMILLER_FAULTS = {
    "no_cm2": (_drop("capacitors", "CM2"), "no capacitors.CM2"),
    "no_capacitors": (lambda m: m.pop("capacitors"), "no capacitors"),
    "w_unequal": (_set("capacitors", "CM2", w_um=22.3),
                  "capacitors.CM1.w_um = 22.2 and capacitors.CM2.w_um = 22.3 differ"),
    "w_unequal_other_order": (_set("capacitors", "CM1", w_um=22.3),
                              "capacitors.CM1.w_um = 22.3 and capacitors.CM2.w_um = 22.2 differ"),
    "l_unequal": (_set("capacitors", "CM1", l_um=20.0),
                  "capacitors.CM1.l_um = 20.0 and capacitors.CM2.l_um = 22.2 differ"),
    "count_unequal": (_set("capacitors", "CM2", count=18),
                      "capacitors.CM1.count = 8 and capacitors.CM2.count = 18 differ"),
    "device_unequal": (_set("capacitors", "CM2", device="sky130_fd_pr__cap_mim_m3_2"),
                       "capacitors.CM1.device = 'sky130_fd_pr__cap_mim_m3_1' and capacitors.CM2.device"),
    "other_device": (_both("capacitors", ("CM1", "CM2"), device="sky130_fd_pr__cap_mim_m3_2"),
                     "capacitors.CM1.device = 'sky130_fd_pr__cap_mim_m3_2'"),
    "count_9": (_both("capacitors", ("CM1", "CM2"), count=9), "capacitors.CM1.count = 9 is no side^2 / 2"),
    "count_7": (_both("capacitors", ("CM1", "CM2"), count=7), "capacitors.CM1.count = 7 is no side^2 / 2"),
    "count_1": (_both("capacitors", ("CM1", "CM2"), count=1), "capacitors.CM1.count = 1 is no side^2 / 2"),
    "count_zero": (_both("capacitors", ("CM1", "CM2"), count=0), "capacitors.CM1.count = 0 is not a whole number"),
    "w_text": (_both("capacitors", ("CM1", "CM2"), w_um="22.2um"), "capacitors.CM1.w_um = '22.2um' is not a number"),
    "no_kit": (lambda m: m.pop("kit"), "kit = None is not a kit name"),
}


MAIN_FAULTS = {**{("inquad", k): v for k, v in INQUAD_FAULTS.items()},
               **{("cmiller", k): v for k, v in CMILLER_FAULTS.items()}}


@pytest.mark.parametrize("cell, fault", MAIN_FAULTS)
def test_bad_main_sizes_fail(cell, fault, tmp_path):
    edit, message = MAIN_FAULTS[(cell, fault)]
    main = main_case()
    edit(main)
    path = write_main(tmp_path, main)
    size = matched.size_inquad if cell == "inquad" else matched.size_cmiller
    with pytest.raises(matched.SizingError) as caught:
        size(path)
    assert str(caught.value).startswith(f"{path}: ") and message in str(caught.value)


@pytest.mark.parametrize("cell", ["inquad", "cmiller"])
@pytest.mark.parametrize("case, message", [("missing", "no MainAmp sizes file"), ("truncated", "not JSON"),
                                           ("list", "holds no JSON object")])
def test_unreadable_main_sizes_fail(cell, case, message, tmp_path):
    path = tmp_path / "scamp_main.sizes.json"
    if case == "truncated":
        text = json.dumps(main_case())
        path.write_text(text[: len(text) // 2])
    elif case == "list":
        path.write_text("[]")
    with pytest.raises(matched.SizingError, match=message):
        (matched.size_inquad if cell == "inquad" else matched.size_cmiller)(path)


def test_kit_of_the_main_sizes_not_on_this_machine_fails(tmp_path):
    main = main_case()
    main["kit"] = "nokit"
    with pytest.raises(Exception, match="nokit"):
        matched.size_cmiller(write_main(tmp_path, main))


@pytest.mark.parametrize("cell", ["inquad", "cmiller"])
def test_command_names_the_missing_main_sizes(cell, tmp_path):
    missing = tmp_path / "none.sizes.json"
    out = tmp_path / "out.json"
    proc = subprocess.run([sys.executable, "-m", "lizampsizer", "size", cell, "--main", str(missing),
                           "--out", str(out)], capture_output=True, text=True, cwd=REPO)
    assert proc.returncode == 1 and f"{missing}: no MainAmp sizes file" in proc.stderr, proc.stderr
    assert not out.exists()
