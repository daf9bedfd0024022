import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CHECK = REPO / "xschem" / "check_devices.py"
PDK_ROOT = os.environ.get("PDK_ROOT") or "/opt/pdk"
# the flags of the xschem line of xschem/xschem.mk, kept in step by test_bias_netlist.py::test_makefile_lines
XSCHEM_FLAGS = ["-n", "-s", "-q", "-x", "--rcfile"]
CELLS = {"scamp_inquad": ("layout/inquad.mk", "INQUAD_SIZES"), "scamp_cmiller": ("layout/cmiller.mk", "CMILLER_SIZES")}


def sizes_file(cell):
    return REPO / "design" / f"{cell}.sizes.json"


def design(cell):
    return json.loads(sizes_file(cell).read_text())


def netlist(root, cell, out):
    """xschem/CELL.sch under root netlisted into out, its sizes read from root/design."""
    home = out / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)   # xschem in batch exits 1 without it (xschem.mk)
    proc = subprocess.run(["xschem", *XSCHEM_FLAGS, str(root / "xschem/xschemrc"), "-o", str(out),
                           str(root / f"xschem/{cell}.sch")],
                          cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                          env=dict(os.environ, HOME=str(home), PDK_ROOT=PDK_ROOT), timeout=60)
    path = out / f"{cell}.spice"
    assert proc.returncode == 0 and path.stat().st_size > 0, proc.stdout + proc.stderr
    return path


def copied_design(root, cell, edit):
    """The schematic, the sizes reader, the checks and an edited sizes file under root, as the make rule finds them."""
    (root / "xschem").mkdir()
    for name in ("xschemrc", "sizes.tcl", f"{cell}.sch", "xschem.mk", "check_devices.py", "check_netlist.py"):
        shutil.copy(REPO / "xschem" / name, root / "xschem" / name)
    data = design(cell)
    edit(data)
    (root / "design").mkdir()
    path = root / "design" / f"{cell}.sizes.json"
    path.write_text(json.dumps(data, indent=1))
    return path


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    out = tmp_path_factory.mktemp("netlist")
    return {cell: netlist(REPO, cell, out) for cell in CELLS}


def run_check(sizes_path, netlist_path):
    return subprocess.run([sys.executable, str(CHECK), str(sizes_path), str(netlist_path)],
                          capture_output=True, text=True, timeout=30)


def assert_passes(proc, *named):
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert proc.stdout.startswith("check_devices: ") and not proc.stderr, proc.stdout + proc.stderr
    for text in named:
        assert text in proc.stdout, proc.stdout


def assert_fails(proc, *named):
    assert proc.returncode == 1, proc.stdout + proc.stderr
    assert "check_devices:" not in proc.stdout, proc.stdout
    for text in named:
        assert text in proc.stderr, proc.stderr


def write_case(tmp_path, cell, name, text, how):
    path = tmp_path / f"{name}.spice"
    path.write_text(f"* case {name}: the fresh xschem netlist of {cell} with {how}\n{text}")
    return path


def sizes_case(tmp_path, cell, edit):
    data = design(cell)
    edit(data)
    path = tmp_path / "case.sizes.json"
    path.write_text(json.dumps(data))
    return path


# Each netlist fault edits the netlist xschem has just written, and each edit asserts that it found its card.
def recard(text, name, change):
    """text with the card whose first word is name replaced by the cards (word lists) that change returns."""
    lines = text.splitlines()
    hit = [i for i, line in enumerate(lines) if line.split()[:1] == [name]]
    assert len(hit) == 1, f"{len(hit)} cards {name}"
    i = hit[0]
    lines[i:i + 1] = [" ".join(words) for words in change(lines[i].split())]
    return "\n".join(lines) + "\n"


def drop(name):
    return lambda t: recard(t, name, lambda w: [])


def copy_as(name, new_name):
    return lambda t: recard(t, name, lambda w: [w, [new_name, *w[1:]]])


def nodes(name, *nets):
    """The first terminals of name moved onto nets."""
    return lambda t: recard(t, name, lambda w: [[w[0], *nets, *w[1 + len(nets):]]])


def replace(name, old, new):
    def change(words):
        line, n = re.subn(old, new, " ".join(words))
        assert n == 1, f"{name}: {old} found {n} times"
        return [line.split()]
    return lambda t: recard(t, name, change)


def scale(name, key, factor):
    def change(words):
        hit = [i for i, w in enumerate(words) if w.startswith(f"{key}=")]
        assert len(hit) == 1, words
        value = float(words[hit[0]].split("=", 1)[1])
        return [[*words[:hit[0]], f"{key}={value * factor:.12g}", *words[hit[0] + 1:]]]
    return lambda t: recard(t, name, change)


def swap_ports(first, second):
    def change(words):
        assert words[2:4] == [first, second], words
        return [[*words[:2], second, first, *words[4:]]]
    return lambda t: recard(t, ".subckt", change)


def placed(rows, kind):
    return sum(row.count(kind) for row in rows)


# real netlists
@pytest.mark.parametrize("cell", CELLS)
def test_makefile_line(cell):
    mk, variable = CELLS[cell]
    text = (REPO / mk).read_text()
    assert f"$(PYTHON) xschem/check_devices.py $({variable}) $@ || {{ rm -f $@; exit 1; }}" in text
    rule = re.search(rf"^build/netlist/{cell}\.spice:(.*?)\n\t\$\(xschem_netlist\)", text, re.M | re.S).group(1)
    assert "xschem/check_devices.py" in rule and "xschem/check_netlist.py" in rule, rule


def test_real_inquad_passes(fresh):
    sizes = design("scamp_inquad")
    named = []
    for key, pair in sizes["pairs"].items():
        counts = ", ".join(f"{placed(pair['rows'], kind)} {kind}" for kind in "ABD")
        named.append(f"pair {key} {counts} of {pair['device']} W={pair['w_um'] * pair['nf']:.10g} L={pair['l_um']} "
                     f"nf={pair['nf']} on body {pair['body']}")
    assert_passes(run_check(sizes_file("scamp_inquad"), fresh["scamp_inquad"]), *named)


def test_real_cmiller_passes(fresh):
    sizes = design("scamp_cmiller")
    named = [f"{c['name']} {c['units']} units from {c['top']} to {c['bottom']}" for c in sizes["capacitors"].values()]
    named.append(f"{placed(sizes['rows'], 'D')} dummies on VSS")
    unit = sizes["unit"]
    named.append(f"{unit['device']} W={unit['w_um']} L={unit['l_um']} MF=1")
    assert_passes(run_check(sizes_file("scamp_cmiller"), fresh["scamp_cmiller"]), *named)


# a case inside each limit
@pytest.mark.parametrize("cell, name, key", [("scamp_inquad", "XMN_A1", "W"), ("scamp_inquad", "XMP_D1", "L"),
                                             ("scamp_cmiller", "XC1_1", "W"), ("scamp_cmiller", "XD_1", "L")])
def test_inside_limit_passes(fresh, tmp_path, cell, name, key):
    text = scale(name, key, 1 + 0.5e-6)(fresh[cell].read_text())
    case = write_case(tmp_path, cell, "inside", text, f"{key} of {name} 0.5 ppm up")
    assert_passes(run_check(sizes_file(cell), case))


# The schematics read W and L at netlisting, so a resized cell passes against its own sizes file only.
RESIZED = {
    "scamp_inquad": (lambda d: (d["pairs"]["n"].update(l_um=3.0), d["pairs"]["p"].update(w_um=12.5)),
                     ["XMN_A1: L=", "XMP_B1: W="]),
    "scamp_cmiller": (lambda d: d["unit"].update(w_um=12.0, l_um=9.5),
                      ["XC1_1: W=", "XD_1: L="]),
}


@pytest.mark.parametrize("cell", RESIZED)
def test_schematic_follows_sizes_file(cell, tmp_path):
    edit, named = RESIZED[cell]
    copy = copied_design(tmp_path, cell, edit)
    built = netlist(tmp_path, cell, tmp_path / "out")
    assert_passes(run_check(copy, built))
    assert_fails(run_check(sizes_file(cell), built), *named)


# The make rule runs the check and removes the netlist it fails, here with a sizes file that asks for one device
# more than the schematic draws.
RULE_FAULTS = {
    "scamp_inquad": (lambda d: d["pairs"]["n"]["rows"][0].append("D"), "pair n: "),
    "scamp_cmiller": (lambda d: d["capacitors"]["A"].update(units=d["capacitors"]["A"]["units"] + 1), "C1: "),
}


@pytest.mark.parametrize("cell", RULE_FAULTS)
def test_make_rule_removes_failed_netlist(cell, tmp_path):
    edit, named = RULE_FAULTS[cell]
    copied_design(tmp_path, cell, edit)
    mk = CELLS[cell][0]
    (tmp_path / "layout").mkdir()
    shutil.copy(REPO / mk, tmp_path / mk)
    (tmp_path / "Makefile").write_text(f"include xschem/xschem.mk\ninclude {mk}\n")
    home = tmp_path / "home"
    home.mkdir()
    target = f"build/netlist/{cell}.spice"
    proc = subprocess.run(["make", "--no-print-directory", target, f"PDK_ROOT={PDK_ROOT}", f"PYTHON={sys.executable}"],
                          cwd=tmp_path, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                          env=dict(os.environ, HOME=str(home)), timeout=120)
    assert proc.returncode != 0, proc.stdout + proc.stderr
    assert f"check_devices: {target}: {named}" in proc.stderr, proc.stderr
    assert not (tmp_path / target).exists()


# netlist faults
def netlist_count(key, kind, delta):
    """The message of a netlist that holds delta more of kind than the rows place."""
    def named(sizes):
        count = placed(sizes["pairs"][key]["rows"], kind)
        return [f"pair {key}: {count + delta} {kind} devices in the netlist, {count} in pairs.{key}.rows"]
    return named


# the last device of each kind, as many as the sizes file places
N_SIDE = design("scamp_inquad")["pairs"]["n"]["fingers_per_side"]
P_SIDE = design("scamp_inquad")["pairs"]["p"]["fingers_per_side"]
C_UNITS = design("scamp_cmiller")["capacitors"]["B"]["units"]
C_DUMMIES = placed(design("scamp_cmiller")["rows"], "D")

INQUAD_FAULTS = {
    # name: (edit, how, messages, or a function of the sizes giving them)
    "w_past_limit": (scale("XMN_A1", "W", 1 + 2e-6), "W of XMN_A1 2 ppm wide", ["XMN_A1: W=", "w_um * nf ="]),
    "w_below_limit": (scale(f"XMP_B{P_SIDE}", "W", 1 - 2e-6), f"W of XMP_B{P_SIDE} 2 ppm narrow",
                      [f"XMP_B{P_SIDE}: W="]),
    "l_past_limit": (scale("XMP_D2", "L", 1 + 2e-6), "L of XMP_D2 2 ppm long", ["XMP_D2: L="]),
    "nf_2": (replace("XMN_B3", r"\bnf=1\b", "nf=2"), "nf=2 on XMN_B3", ["XMN_B3: nf=2, sizes file says nf=1"]),
    "w_absent": (replace("XMN_A2", r" W=\S+", ""), "no W on XMN_A2", ["XMN_A2: W=None"]),
    "m_2": (replace("XMP_A5", r"\bm=1\b", "m=2"), "m=2 on XMP_A5", ["XMP_A5: m=2"]),
    "wrong_model": (replace("XMN_A2", "nfet_g5v0d10v5", "pfet_g5v0d10v5"), "XMN_A2 of the p device",
                    ["XMN_A2: model sky130_fd_pr__pfet_g5v0d10v5, sizes file says sky130_fd_pr__nfet_g5v0d10v5"]),
    "a_missing": (drop(f"XMN_A{N_SIDE}"), f"XMN_A{N_SIDE} deleted", netlist_count("n", "A", -1)),
    "dummy_missing": (drop("XMP_D3"), "XMP_D3 deleted", netlist_count("p", "D", -1)),
    "b_extra": (copy_as("XMP_B1", f"XMP_B{P_SIDE + 1}"), f"a copy of XMP_B1 as XMP_B{P_SIDE + 1}",
                netlist_count("p", "B", +1)),
    "dummy_extra": (copy_as("XMN_D1", "XMN_D5"), "a copy of XMN_D1 as XMN_D5", netlist_count("n", "D", +1)),
    "device_of_no_side": (copy_as("XMN_A1", "XMN_C1"), "a copy of XMN_A1 as XMN_C1",
                          ["XMN_C1: no device of the sizes file"]),
    "device_twice": (copy_as("XMN_D1", "XMN_D1"), "XMN_D1 written twice", ["XMN_D1: more than one card"]),
    "plain_mosfet": (replace("XMN_A1", r"^XMN_A1", "MMN_A1"), "XMN_A1 as an M card",
                     lambda s: ["MMN_A1: no device of the sizes file", *netlist_count("n", "A", -1)(s)]),
    "dummy_gate_on_inp": (nodes("XMN_D2", "VSS", "INP"), "the gate of XMN_D2 on INP",
                          ["XMN_D2: terminals VSS INP VSS VSS, expected VSS VSS VSS VSS"]),
    "dummy_drain_on_dpp": (nodes("XMP_D1", "DPP"), "the drain of XMP_D1 on DPP",
                           ["XMP_D1: terminals DPP VDD VDD VDD, expected VDD VDD VDD VDD"]),
    "dummy_source_on_sn": (nodes("XMN_D4", "VSS", "VSS", "SN"), "the source of XMN_D4 on SN",
                           ["XMN_D4: terminals VSS VSS SN VSS, expected VSS VSS VSS VSS"]),
    "a_gate_on_inn": (nodes("XMN_A3", "DNP", "INN"), "the gate of XMN_A3 on INN",
                      ["XMN_A3: terminals DNP INN SN VSS, expected DNP INP SN VSS"]),
    "b_drain_of_side_a": (nodes("XMP_B2", "DPP"), "the drain of XMP_B2 on DPP",
                          ["XMP_B2: terminals DPP INN SP VDD, expected DPN INN SP VDD"]),
    "drain_source_swapped": (nodes("XMN_B1", "SN", "INN", "DNN"), "drain and source of XMN_B1 swapped",
                             ["XMN_B1: terminals SN INN DNN VSS, expected DNN INN SN VSS"]),
    "body_on_vss": (nodes("XMP_A1", "DPP", "INP", "SP", "VSS"), "the body of XMP_A1 on VSS",
                    ["XMP_A1: terminals DPP INP SP VSS, expected DPP INP SP VDD"]),
    "ports_out_of_order": (swap_ports("INP", "INN"), "INP and INN swapped on the .subckt card",
                           ["scamp_inquad: ports INN INP ", "sizes file says INP INN "]),
    "truncated_no_ends": (lambda t: t[: len(t) // 2], "the text cut in half (no .ends)",
                          [".subckt scamp_inquad has no .ends"]),
    "empty": (lambda t: "", "no text at all", ["0 .subckt scamp_inquad cards"]),
}


def cmiller_count(key, delta):
    def named(sizes):
        if key == "D":
            count = placed(sizes["rows"], "D")
            return [f"dummies: {count + delta} units in the netlist, {count} D in the rows"]
        capacitor = sizes["capacitors"][key]
        units = capacitor["units"]
        return [f"{capacitor['name']}: {units + delta} units in the netlist, capacitors.{key}.units={units} in"]
    return named


CMILLER_FAULTS = {
    "w_past_limit": (scale("XC1_1", "W", 1 + 2e-6), "W of XC1_1 2 ppm wide", ["XC1_1: W=", "unit.w_um="]),
    "l_below_limit": (scale("XD_5", "L", 1 - 2e-6), "L of XD_5 2 ppm short", ["XD_5: L=", "unit.l_um="]),
    "w_unparsed": (replace("XC2_4", r"\bW=\S+", "W=?"), "W of XC2_4 as xschem writes a failed tcleval",
                   ["XC2_4: W=?"]),
    "wrong_model": (replace("XC2_3", "cap_mim_m3_1", "cap_mim_m3_2"), "XC2_3 of model cap_mim_m3_2",
                    ["XC2_3: model sky130_fd_pr__cap_mim_m3_2, sizes file says sky130_fd_pr__cap_mim_m3_1"]),
    "m_2": (replace("XC1_4", r"\bm=1\b", "m=2"), "m=2 on XC1_4",
            ["XC1_4: m=2", "XC1_4: MF=2, expected one capacitor of MF=1"]),
    "mf_2": (replace("XC2_2", r" m=1\b", " MF=2 m=1"), "MF=2 and m=1 on XC2_2",
             ["XC2_2: MF=2, expected one capacitor of MF=1"]),
    "no_multiplier": (replace("XC1_2", r" m=1\b", ""), "neither MF nor m on XC1_2", ["XC1_2: MF=None"]),
    "c1_unit_missing": (drop(f"XC1_{C_UNITS}"), f"XC1_{C_UNITS} deleted", cmiller_count("A", -1)),
    "c2_unit_extra": (copy_as("XC2_1", f"XC2_{C_UNITS + 1}"), f"a copy of XC2_1 as XC2_{C_UNITS + 1}",
                      cmiller_count("B", +1)),
    "dummy_missing": (drop(f"XD_{C_DUMMIES}"), f"XD_{C_DUMMIES} deleted", cmiller_count("D", -1)),
    "dummy_extra": (copy_as("XD_1", f"XD_{C_DUMMIES + 1}"), f"a copy of XD_1 as XD_{C_DUMMIES + 1}",
                    cmiller_count("D", +1)),
    "capacitor_of_no_unit": (copy_as("XC1_1", "XC3_1"), "a copy of XC1_1 as XC3_1",
                             ["XC3_1: no device of the sizes file"]),
    "unit_twice": (copy_as("XC2_5", "XC2_5"), "XC2_5 written twice", ["XC2_5: more than one card"]),
    "plates_swapped": (nodes("XC1_1", "C1B", "C1T"), "the plates of XC1_1 swapped",
                       ["XC1_1: terminals C1B C1T, expected C1T C1B"]),
    "unit_on_c2": (nodes("XC1_2", "C2T", "C2B"), "XC1_2 between the plates of C2",
                   ["XC1_2: terminals C2T C2B, expected C1T C1B"]),
    "bottom_on_vss": (nodes("XC2_6", "C2T", "VSS"), "the bottom plate of XC2_6 on VSS",
                      ["XC2_6: terminals C2T VSS, expected C2T C2B"]),
    "dummy_top_on_c1t": (nodes("XD_1", "C1T"), "the top plate of XD_1 on C1T",
                         ["XD_1: terminals C1T VSS, expected VSS VSS"]),
    "dummy_bottom_on_c2b": (nodes("XD_8", "VSS", "C2B"), "the bottom plate of XD_8 on C2B",
                            ["XD_8: terminals VSS C2B, expected VSS VSS"]),
    "ports_out_of_order": (swap_ports("C1T", "C1B"), "C1T and C1B swapped on the .subckt card",
                           ["scamp_cmiller: ports C1B C1T ", "sizes file says C1T C1B "]),
    "truncated_no_ends": (lambda t: t[: len(t) // 2], "the text cut in half (no .ends)",
                          [".subckt scamp_cmiller has no .ends"]),
    "empty": (lambda t: "", "no text at all", ["0 .subckt scamp_cmiller cards"]),
}
NETLIST_FAULTS = {**{("scamp_inquad", k): v for k, v in INQUAD_FAULTS.items()},
                  **{("scamp_cmiller", k): v for k, v in CMILLER_FAULTS.items()}}


@pytest.mark.parametrize("cell, fault", NETLIST_FAULTS)
def test_netlist_fault_fails(cell, fault, fresh, tmp_path):
    edit, how, named = NETLIST_FAULTS[(cell, fault)]
    text = fresh[cell].read_text()
    faulty = edit(text)
    assert faulty != text
    if callable(named):
        named = named(design(cell))
    assert_fails(run_check(sizes_file(cell), write_case(tmp_path, cell, fault, faulty, how)), *named)


@pytest.mark.parametrize("cell", CELLS)
def test_missing_netlist_fails(cell, tmp_path):
    missing = tmp_path / "no_such.spice"
    assert_fails(run_check(sizes_file(cell), missing), "cannot read", str(missing))


def test_netlist_of_the_other_cell_fails(fresh):
    assert_fails(run_check(sizes_file("scamp_inquad"), fresh["scamp_cmiller"]), "0 .subckt scamp_inquad cards")


# sizes faults, checked against the fresh netlist
def _pair(key, **values):
    return lambda d: d["pairs"][key].update(values)


def rows_count(key, kind, delta):
    """The message of rows that place delta more of kind than the schematic draws."""
    def named(sizes):
        count = placed(sizes["pairs"][key]["rows"], kind)
        return [f"pair {key}: {count} {kind} devices in the netlist, {count + delta} in pairs.{key}.rows"]
    return named


def _shift(key, field, delta):
    return lambda d: d["pairs"][key].update({field: d["pairs"][key][field] + delta})


def _row(key, row, column, kind):
    def edit(d):
        assert d["pairs"][key]["rows"][row][column] != kind
        d["pairs"][key]["rows"][row][column] = kind
    return edit


INQUAD_SIZES_FAULTS = {
    "w_changed": (_shift("p", "w_um", 0.01), ["XMP_A1: W=", "sizes file says w_um * nf ="]),
    "w_nan": (_pair("n", w_um=float("nan")), ["XMN_A1: W=", "sizes file says w_um * nf = nan"]),
    "l_changed": (_shift("n", "l_um", -0.01), ["XMN_D1: L=", "sizes file says l_um="]),
    "nf_one_more": (_shift("n", "nf", 1), ["XMN_A1: W=", "XMN_A1: nf=1, sizes file says nf=2"]),
    "device_changed": (_pair("n", device="sky130_fd_pr__nfet_01v8"),
                       ["XMN_B1: model sky130_fd_pr__nfet_g5v0d10v5, sizes file says sky130_fd_pr__nfet_01v8"]),
    "a_placed_as_dummy": (_row("n", 0, 1, "D"), lambda s: [*rows_count("n", "A", -1)(s), *rows_count("n", "D", +1)(s)]),
    "row_one_longer": (lambda d: d["pairs"]["p"]["rows"][1].append("B"), rows_count("p", "B", +1)),
    "unknown_kind": (_row("n", 1, 2, "C"), ["pairs.n.rows place C, neither a side of the pair nor a dummy"]),
    "dummy_on_signal": (lambda d: d["pairs"]["n"]["dummy"].update(gate="INP"),
                        ["pairs.n.dummy.gate = INP, a dummy must sit on the body VSS"]),
    "side_a_drain_renamed": (lambda d: d["pairs"]["n"]["sides"]["A"].update(drain="DNN"),
                             ["XMN_A1: terminals DNP INP SN VSS, expected DNN INP SN VSS"]),
    "body_on_vss": (_pair("p", body="VSS"), ["XMP_A1: terminals DPP INP SP VDD, expected DPP INP SP VSS",
                                            "pairs.p.dummy.gate = VDD, a dummy must sit on the body VSS"]),
    "ports_out_of_order": (lambda d: d.update(ports=[d["ports"][1], d["ports"][0], *d["ports"][2:]]),
                           ["scamp_inquad: ports INP INN ", "sizes file says INN INP "]),
    "port_missing": (lambda d: d["ports"].pop(), ["scamp_inquad: ports ", " VSS, sizes file says "]),
    "unknown_cell": (lambda d: d.update(cell="scamp_quad"), ["no check for cell scamp_quad"]),
    "no_rows": (lambda d: d["pairs"]["n"].pop("rows"), ["cannot read: KeyError", "'rows'"]),
    "no_body": (lambda d: d["pairs"]["p"].pop("body"), ["cannot read: KeyError", "'body'"]),
    "no_sides": (lambda d: d["pairs"]["p"].pop("sides"), ["cannot read: KeyError", "'sides'"]),
    "no_pairs": (lambda d: d.pop("pairs"), ["cannot read: KeyError", "'pairs'"]),
    "pairs_empty": (lambda d: d.update(pairs={}), ["sizes file has no pairs", "XMN_A1: no device of the sizes file"]),
    "no_ports": (lambda d: d.pop("ports"), ["cannot read: KeyError", "'ports'"]),
    "w_text": (_pair("n", w_um="10u"), ["cannot read: ValueError"]),
}


def _unit(**values):
    return lambda d: d["unit"].update(values)


def _widen(field, delta):
    return lambda d: d["unit"].update({field: d["unit"][field] + delta})


def _one_unit_more(sizes):
    units = sizes["capacitors"]["A"]["units"]
    return [f"C1: {units} units in the netlist, capacitors.A.units={units + 1} in the sizes file",
            f"capacitors.A.units = {units + 1} but the rows place {units} A"]


def _unit_to_dummy(sizes):
    units, dummies = sizes["capacitors"]["A"]["units"], placed(sizes["rows"], "D")
    return [f"capacitors.A.units = {units} but the rows place {units - 1} A",
            f"dummies: {dummies} units in the netlist, {dummies + 1} D in the rows"]


def _grid(row, column, kind):
    def edit(d):
        assert d["rows"][row][column] != kind
        d["rows"][row][column] = kind
    return edit


CMILLER_SIZES_FAULTS = {
    "w_changed": (_widen("w_um", 0.01), ["XC1_1: W=", "sizes file says unit.w_um="]),
    "w_nan": (_unit(w_um=float("nan")), ["XD_1: W=", "sizes file says unit.w_um=nan"]),
    "l_changed": (_widen("l_um", -0.01), [f"XC2_{C_UNITS}: L=", "sizes file says unit.l_um="]),
    "device_changed": (_unit(device="sky130_fd_pr__cap_mim_m3_2"),
                       ["XD_3: model sky130_fd_pr__cap_mim_m3_1, sizes file says sky130_fd_pr__cap_mim_m3_2"]),
    "units_more": (lambda d: d["capacitors"]["A"].update(units=d["capacitors"]["A"]["units"] + 1), _one_unit_more),
    "unit_placed_as_dummy": (_grid(1, 1, "D"), _unit_to_dummy),
    "unknown_capacitor": (_grid(2, 2, "C"), ["rows place C, neither a capacitor nor a dummy"]),
    "dummy_on_signal": (lambda d: d["dummy"].update(top="C1T"), ["dummy.top = C1T, a dummy must sit on VSS"]),
    "plates_exchanged": (lambda d: d["capacitors"]["B"].update(top="C2B", bottom="C2T"),
                         ["XC2_1: terminals C2T C2B, expected C2B C2T"]),
    "name_changed": (lambda d: d["capacitors"]["A"].update(name="C3"),
                     ["XC1_1: no device of the sizes file", "C3: 0 units in the netlist"]),
    "ports_out_of_order": (lambda d: d.update(ports=[d["ports"][1], d["ports"][0], *d["ports"][2:]]),
                           ["scamp_cmiller: ports C1T C1B ", "sizes file says C1B C1T "]),
    "port_missing": (lambda d: d["ports"].remove("VSS"), ["scamp_cmiller: ports C1T C1B C2T C2B VSS, sizes file"]),
    "no_unit": (lambda d: d.pop("unit"), ["cannot read: KeyError", "'unit'"]),
    "no_unit_w": (lambda d: d["unit"].pop("w_um"), ["cannot read: KeyError", "'w_um'"]),
    "no_capacitors": (lambda d: d.pop("capacitors"), ["cannot read: KeyError", "'capacitors'"]),
    "capacitors_empty": (lambda d: d.update(capacitors={}), ["sizes file has no capacitors"]),
    "no_units": (lambda d: d["capacitors"]["B"].pop("units"), ["cannot read: KeyError", "'units'"]),
    "no_dummy": (lambda d: d.pop("dummy"), ["cannot read: KeyError", "'dummy'"]),
    "no_rows": (lambda d: d.pop("rows"), ["cannot read: KeyError", "'rows'"]),
    "w_text": (_unit(w_um="22.2um"), ["cannot read: ValueError"]),
}
SIZES_FAULTS = {**{("scamp_inquad", k): v for k, v in INQUAD_SIZES_FAULTS.items()},
                **{("scamp_cmiller", k): v for k, v in CMILLER_SIZES_FAULTS.items()}}


@pytest.mark.parametrize("cell, fault", SIZES_FAULTS)
def test_sizes_fault_fails(cell, fault, fresh, tmp_path):
    edit, named = SIZES_FAULTS[(cell, fault)]
    if callable(named):
        named = named(design(cell))
    assert_fails(run_check(sizes_case(tmp_path, cell, edit), fresh[cell]), *named)


@pytest.mark.parametrize("cell", CELLS)
def test_truncated_sizes_fails(cell, fresh, tmp_path):
    text = sizes_file(cell).read_text()
    path = tmp_path / "case.sizes.json"
    path.write_text(text[: len(text) // 2])
    assert_fails(run_check(path, fresh[cell]), "cannot read: JSONDecodeError", str(path))


@pytest.mark.parametrize("cell", CELLS)
def test_missing_sizes_fails(cell, fresh, tmp_path):
    missing = tmp_path / "no_such.sizes.json"
    assert_fails(run_check(missing, fresh[cell]), "cannot read", str(missing))
