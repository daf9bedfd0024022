import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from netlist_helpers import XSCHEM_FLAGS, copy_card, drop_card, edit_card, netlist

REPO = Path(__file__).resolve().parents[1]
CHECK = REPO / "xschem" / "check_top.py"
DESIGN = REPO / "design"
CELLS = ("scamp_bias", "scamp_add", "scamp_main", "scamp_rnet")
MK_CHECK_LINE = "$(PYTHON) xschem/check_top.py design $@ || { rm -f $@; exit 1; }"
WANT = {
    "xbias": "VDD VSS vbn_add vbp_add vcn_add vcp_add vbn_main vbp_main vcn_main vcp_main vbn_out vbp_out vbf_add "
             "scamp_bias",
    "xadd": "VDD VSS INP INN V0 REF vbn_add vbp_add vcn_add vcp_add vbf_add scamp_add",
    "xmain": "VDD VSS X M OUT REF vbn_main vbp_main vcp_main vbn_out vbp_out SD ISP ISN scamp_main",
    "xrnet": "INP X V0 OUT M REF VSS scamp_rnet",
}


def run_check(netlist_path, design=DESIGN):
    return subprocess.run([sys.executable, str(CHECK), str(design), str(netlist_path)],
                          capture_output=True, text=True, timeout=30)


def assert_passes(proc):
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert "check_top:" in proc.stdout and not proc.stderr, proc.stdout + proc.stderr


def assert_fails(proc, *named):
    assert proc.returncode == 1, proc.stdout + proc.stderr
    assert "check_top:" not in proc.stdout, proc.stdout
    for text in named:
        assert text in proc.stderr, proc.stderr


def copied_schematic(tmp_path, edit=None, children=False):
    """xschem/scamp.sch, edited when edit is given, with the rc, the sizes reader and the symbols under tmp_path.
    Children adds the cells' schematics and the design folder that they read."""
    folder = tmp_path / "xschem"
    folder.mkdir()
    names = ["xschemrc", "sizes.tcl", "scamp.sch", *(f"{cell}.sym" for cell in CELLS)]
    if children:
        names += [f"{cell}.sch" for cell in CELLS]
        shutil.copytree(DESIGN, tmp_path / "design")
    for name in names:
        shutil.copy(REPO / "xschem" / name, folder / name)
    if edit:
        text = (folder / "scamp.sch").read_text()
        edited = edit(text)
        assert edited != text
        (folder / "scamp.sch").write_text(edited)
    return tmp_path


def write_case(tmp_path, name, text):
    path = tmp_path / f"{name}.spice"
    path.write_text(text)
    return path


def design_case(tmp_path, cell, edit):
    folder = tmp_path / "design"
    shutil.copytree(DESIGN, folder)
    path = folder / f"{cell}.sizes.json"
    edit(path)
    return folder


def add_port(path):
    data = json.loads(path.read_text())
    data["ports"].append("VTEST")
    path.write_text(json.dumps(data))


@pytest.fixture(scope="module")
def fresh_netlist(tmp_path_factory):
    return netlist(REPO, tmp_path_factory.mktemp("netlist"), "scamp")


# real schematic
def test_makefile_lines():
    text = (REPO / "xschem/xschem.mk").read_text()
    assert f"$(XSCHEM) {' '.join(XSCHEM_FLAGS)} $(XSCHEM_RC) -o $(@D) $<" in text
    rule = re.search(r"^build/netlist/scamp\.spice:(.*?)\n\t\$\(xschem_netlist\)", text, re.M | re.S).group(1)
    for cell in CELLS:
        assert f"xschem/{cell}.sym" in rule and f"design/{cell}.sizes.json" in rule
    assert "xschem/scamp.sch" in rule and "xschem/check_top.py" in rule and MK_CHECK_LINE in text
    targets = re.search(r"^netlists:(.*?)(?<!\\)\n", text, re.M | re.S).group(1).split()
    assert "build/netlist/scamp.spice" in targets


def test_real_netlist_passes(fresh_netlist):
    proc = run_check(fresh_netlist)
    assert_passes(proc)
    assert "xbias scamp_bias, xadd scamp_add, xmain scamp_main, xrnet scamp_rnet" in proc.stdout


def test_real_netlist_cards(fresh_netlist):
    text = fresh_netlist.read_text()
    assert "\n.subckt scamp VDD VSS INP INN OUT REF SD ISP ISN\n" in text
    for name, nets in WANT.items():
        assert f"\n{name} {nets}\n" in text
    assert len(re.findall(r"^\.subckt", text, re.M | re.I)) == 1
    for cell in CELLS:
        assert f"* {cell}: netlisted apart, build/netlist/{cell}.spice" in text


def test_bias_net_left_open(fresh_netlist):
    assert fresh_netlist.read_text().split().count("vcn_main") == 1


# schematic faults, netlisted by xschem
def swap_labels(text):
    text, n = re.subn(r"(name=main_inp lab=)X\}", r"\1M}", text)
    assert n == 1
    text, n = re.subn(r"(name=main_inn lab=)M\}", r"\1X}", text)
    assert n == 1
    return text


def test_swapped_x_and_m_fails(tmp_path):
    root = copied_schematic(tmp_path, swap_labels)
    path = netlist(root, tmp_path / "out", "scamp")
    assert_fails(run_check(path), "xmain: nets VDD VSS M X OUT ", "expected VDD VSS X M OUT ")


def test_missing_instance_fails(tmp_path):
    root = copied_schematic(tmp_path, lambda t: re.sub(r"^C \{scamp_add\.sym\}.*\n", "", t, flags=re.M))
    path = netlist(root, tmp_path / "out", "scamp")
    assert_fails(run_check(path), "xadd: missing from the netlist")


def test_cell_descended_fails(tmp_path):
    """Without spice_sym_def xschem writes scamp_rnet into this netlist, a second definition of the cell."""
    root = copied_schematic(tmp_path, children=True)
    symbol = root / "xschem" / "scamp_rnet.sym"
    text = symbol.read_text()
    symbol.write_text(re.sub(r"^spice_sym_def=.*\n", "", text, flags=re.M))
    assert symbol.read_text() != text
    path = netlist(root, tmp_path / "out", "scamp")
    assert_fails(run_check(path), ".subckt scamp_rnet: the cells are netlisted apart")


# netlist faults, edits of the fresh netlist
FAULTS = {
    "card_cut": (lambda t: edit_card(t, "xrnet", r" M REF VSS scamp_rnet$", ""),
                 ["xrnet: subcircuit OUT, expected scamp_rnet", "xrnet: nets INP X V0, expected INP X V0 OUT M REF VSS"]),
    "card_garbled": (lambda t: t.replace("\n.ends", "\n@#! xadd 3.3\n.ends"),
                     ["@#!: no instance of the table of check_top.py"]),
    "device_card": (lambda t: t.replace("\n.ends", "\nR1 INP X 300k\n.ends"), ["R1: no instance of the table"]),
    "multiplier": (lambda t: edit_card(t, "xmain", r" scamp_main$", " scamp_main m=2"),
                   ["xmain: parameters m=2, a cell is placed without any"]),
    "multiplier_one": (lambda t: edit_card(t, "xbias", r" scamp_bias$", " scamp_bias m=1"),
                       ["xbias: parameters m=1"]),
    "wrong_cell": (lambda t: edit_card(t, "xadd", r" scamp_add$", " scamp_main"),
                   ["xadd: subcircuit scamp_main, expected scamp_add"]),
    "bias_swapped": (lambda t: edit_card(t, "xadd", r" vbn_add vbp_add ", " vbp_add vbn_add "),
                     ["xadd: nets VDD VSS INP INN V0 REF vbp_add vbn_add "]),
    "instance_extra": (lambda t: copy_card(t, "xrnet", "xrnet2"), ["xrnet2: no instance of the table"]),
    "instance_twice": (lambda t: copy_card(t, "xrnet", "xrnet"), ["xrnet: more than one card"]),
    "instance_dropped": (lambda t: drop_card(t, "xbias"), ["xbias: missing from the netlist"]),
    "ports_out_of_order": (lambda t: t.replace("scamp VDD VSS INP INN OUT", "scamp VDD VSS INN INP OUT", 1),
                           ["scamp: ports VDD VSS INN INP OUT REF SD ISP ISN, expected VDD VSS INP INN OUT "]),
    "port_dropped": (lambda t: t.replace(" SD ISP ISN\n", " ISP ISN\n", 1), ["scamp: ports VDD VSS INP INN OUT REF ISP"]),
    "second_subckt": (lambda t: t + ".subckt scamp_rnet INP X V0 OUT M REF VSS\n.ends\n",
                      [".subckt scamp_rnet: the cells are netlisted apart"]),
    "scamp_twice": (lambda t: t + t, ["2 .subckt scamp cards, expected 1"]),
    "card_outside": (lambda t: t + ".include build/netlist/scamp_rnet.spice\n",
                     [".include build/netlist/scamp_rnet.spice: a card outside .subckt scamp"]),
    "no_ends": (lambda t: t.replace("\n.ends", "\n", 1), [".subckt scamp has no .ends"]),
    "empty": (lambda t: "", ["0 .subckt scamp cards, expected 1"]),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_netlist_fault_fails(fault, fresh_netlist, tmp_path):
    edit, messages = FAULTS[fault]
    text = fresh_netlist.read_text()
    faulty = edit(text)
    assert faulty != text
    assert_fails(run_check(write_case(tmp_path, fault, faulty)), *messages)


def test_missing_netlist_fails(tmp_path):
    missing = tmp_path / "no_such.spice"
    assert_fails(run_check(missing), "cannot read", str(missing))


def test_netlist_not_utf8_fails(tmp_path):
    path = tmp_path / "binary.spice"
    path.write_bytes(b"\xff\xfe.subckt scamp\x00\n")
    assert_fails(run_check(path), "cannot read: UnicodeDecodeError")


# sizes faults, checked against the fresh netlist
def test_port_added_to_cell_fails(fresh_netlist, tmp_path):
    design = design_case(tmp_path, "scamp_main", add_port)
    assert_fails(run_check(fresh_netlist, design),
                 f"scamp_main: port VTEST of {design}/scamp_main.sizes.json has no net in the table",
                 "xmain: nets VDD VSS X M OUT REF vbn_main vbp_main vcp_main vbn_out vbp_out SD ISP ISN, "
                 "expected VDD VSS X M OUT REF vbn_main vbp_main vcp_main vbn_out vbp_out SD ISP ISN ?")


def test_port_removed_from_cell_fails(fresh_netlist, tmp_path):
    def drop_vcn_main(path):
        data = json.loads(path.read_text())
        data["ports"].remove("VCN_MAIN")
        path.write_text(json.dumps(data))

    design = design_case(tmp_path, "scamp_bias", drop_vcn_main)
    assert_fails(run_check(fresh_netlist, design), "the table of check_top.py wires port VCN_MAIN, which ",
                 "xbias: nets VDD VSS ")


def test_sizes_missing_fails(fresh_netlist, tmp_path):
    design = design_case(tmp_path, "scamp_rnet", lambda p: p.unlink())
    assert_fails(run_check(fresh_netlist, design), "cannot read: FileNotFoundError", "scamp_rnet.sizes.json")


def test_sizes_truncated_fails(fresh_netlist, tmp_path):
    design = design_case(tmp_path, "scamp_add", lambda p: p.write_text(p.read_text()[:100]))
    assert_fails(run_check(fresh_netlist, design), "cannot read: JSONDecodeError")


def test_sizes_ports_garbled_fails(fresh_netlist, tmp_path):
    def garble(path):
        data = json.loads(path.read_text())
        data["ports"] = " ".join(data["ports"])
        path.write_text(json.dumps(data))

    design = design_case(tmp_path, "scamp_bias", garble)
    assert_fails(run_check(fresh_netlist, design), "cannot read: TypeError", "is no list of names")


def test_sizes_no_ports_fails(fresh_netlist, tmp_path):
    def drop(path):
        data = json.loads(path.read_text())
        data.pop("ports")
        path.write_text(json.dumps(data))

    design = design_case(tmp_path, "scamp_add", drop)
    assert_fails(run_check(fresh_netlist, design), "cannot read: KeyError")


def test_usage_fails(fresh_netlist):
    proc = subprocess.run([sys.executable, str(CHECK), str(fresh_netlist)], capture_output=True, text=True, timeout=30)
    assert proc.returncode == 2 and "usage:" in proc.stderr
