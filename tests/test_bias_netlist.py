import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SIZES = REPO / "design" / "scamp_bias.sizes.json"
CHECK = REPO / "xschem" / "check_devices.py"
PDK_ROOT = os.environ.get("PDK_ROOT") or "/opt/pdk"
# the flags of the xschem line of xschem/xschem.mk, kept in step by test_makefile_lines
XSCHEM_FLAGS = ["-n", "-s", "-q", "-x", "--rcfile"]
MK_CHECK_LINE = "$(PYTHON) xschem/check_devices.py design/scamp_bias.sizes.json $@ || { rm -f $@; exit 1; }"


def netlist(root, out):
    """xschem/scamp_bias.sch under root netlisted into out, sizes read from root/design."""
    home = out / "home"
    (home / ".xschem").mkdir(parents=True)   # xschem in batch exits 1 without it (xschem.mk)
    proc = subprocess.run(["xschem", *XSCHEM_FLAGS, str(root / "xschem/xschemrc"), "-o", str(out),
                           str(root / "xschem/scamp_bias.sch")],
                          cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                          env=dict(os.environ, HOME=str(home), PDK_ROOT=PDK_ROOT), timeout=60)
    path = out / "scamp_bias.spice"
    assert proc.returncode == 0 and path.stat().st_size > 0, proc.stdout + proc.stderr
    return path


@pytest.fixture(scope="module")
def sizes():
    return json.loads(SIZES.read_text())


@pytest.fixture(scope="module")
def fresh_netlist(tmp_path_factory):
    return netlist(REPO, tmp_path_factory.mktemp("netlist"))


def copied_design(tmp_path, edit):
    """The xschem folder and an edited sizes file under tmp_path, as sizes.tcl finds them (../design)."""
    (tmp_path / "xschem").mkdir()
    for name in ("xschemrc", "sizes.tcl", "scamp_bias.sch"):
        shutil.copy(REPO / "xschem" / name, tmp_path / "xschem" / name)
    data = json.loads(SIZES.read_text())
    edit(data)
    (tmp_path / "design").mkdir()
    path = tmp_path / "design" / "scamp_bias.sizes.json"
    path.write_text(json.dumps(data, indent=1))
    return path


def run_check(sizes_path, netlist_path):
    return subprocess.run([sys.executable, str(CHECK), str(sizes_path), str(netlist_path)],
                          capture_output=True, text=True, timeout=30)


def assert_passes(proc):
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert "check_devices:" in proc.stdout and not proc.stderr, proc.stdout + proc.stderr


def assert_fails(proc, *named):
    assert proc.returncode == 1, proc.stdout + proc.stderr
    assert "check_devices:" not in proc.stdout, proc.stdout
    for text in named:
        assert text in proc.stderr, proc.stderr


def write_case(tmp_path, name, text, how):
    path = tmp_path / f"{name}.spice"
    path.write_text(f"* case {name}: the fresh xschem netlist of scamp_bias with {how}\n{text}")
    return path


def sizes_case(tmp_path, edit):
    data = json.loads(SIZES.read_text())
    edit(data)
    path = tmp_path / "case.sizes.json"
    path.write_text(json.dumps(data))
    return path


# Each netlist fault is an edit of the netlist xschem has just written, so that no case goes stale when the cell
# is resized. Each edit asserts that it found what it edits.
def card_index(lines, name):
    hit = [i for i, line in enumerate(lines) if line.split()[:1] == [name]]
    assert len(hit) == 1, f"{len(hit)} cards {name}"
    return hit[0]


def edit_card(text, name, old, new):
    lines = text.splitlines()
    i = card_index(lines, name)
    lines[i], n = re.subn(old, new, lines[i])
    assert n == 1, f"{name}: {old} found {n} times"
    return "\n".join(lines) + "\n"


def drop_card(text, name):
    lines = text.splitlines()
    del lines[card_index(lines, name)]
    return "\n".join(lines) + "\n"


def copy_card(text, name, new_name):
    lines = text.splitlines()
    i = card_index(lines, name)
    lines.insert(i + 1, new_name + lines[i][len(name):])
    return "\n".join(lines) + "\n"


def set_nodes(text, name, nodes):
    lines = text.splitlines()
    i = card_index(lines, name)
    words = lines[i].split()
    lines[i] = " ".join([words[0], *nodes, *words[1 + len(nodes):]])
    return "\n".join(lines) + "\n"


def nodes_of(text, name, count):
    lines = text.splitlines()
    return lines[card_index(lines, name)].split()[1:1 + count]


def scale_param(text, name, key, factor):
    value = float(re.search(rf"\b{key}=(\S+)", text.splitlines()[card_index(text.splitlines(), name)]).group(1))
    return edit_card(text, name, rf"\b{key}=\S+", f"{key}={value * factor:.12g}")


def drop_resistor_unit(text):
    """One unit fewer between NR and VSS: the last unit goes, the one before it ends on VSS."""
    last = nodes_of(text, "XRREF_3", 3)
    assert last[1] == "VSS", last
    text = drop_card(text, "XRREF_3")
    before = nodes_of(text, "XRREF_2", 3)
    assert before[1] == last[0], before
    return set_nodes(text, "XRREF_2", [before[0], "VSS", before[2]])


def add_resistor_unit(text):
    last = nodes_of(text, "XRREF_3", 3)
    assert last[1] == "VSS", last
    text = set_nodes(text, "XRREF_3", [last[0], "nr_extra", last[2]])
    text = copy_card(text, "XRREF_3", "XRREF_4")
    return set_nodes(text, "XRREF_4", ["nr_extra", "VSS", last[2]])


def swap_ports(text):
    lines = text.splitlines()
    i = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt "))
    words = lines[i].split()
    assert words[4:6] == ["VBN_ADD", "VBP_ADD"], words
    words[4:6] = words[5], words[4]
    lines[i] = " ".join(words)
    return "\n".join(lines) + "\n"


def move_port(text, port, place):
    """The .subckt card with port moved to place among the ports, or dropped when place is None."""
    lines = text.splitlines()
    i = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt "))
    words = lines[i].split()
    ports = words[2:]
    assert port in ports, words
    ports.remove(port)
    if place is not None:
        ports.insert(place, port)
    lines[i] = " ".join(words[:2] + ports)
    return "\n".join(lines) + "\n"


# real netlist
def test_makefile_lines():
    text = (REPO / "xschem/xschem.mk").read_text()
    assert f"$(XSCHEM) {' '.join(XSCHEM_FLAGS)} $(XSCHEM_RC) -o $(@D) $<" in text
    assert MK_CHECK_LINE in text


def test_real_netlist_passes(fresh_netlist, sizes):
    proc = run_check(SIZES, fresh_netlist)
    assert_passes(proc)
    stack = sizes["startup"]["pull_down_stack"]
    assert f"(MSN as {stack} in series)" in proc.stdout
    assert f"RREF {sizes['reference']['resistor']['units']} units" in proc.stdout
    compensation = sizes["compensation"]
    assert f"C1 {compensation['device']} W={compensation['w_um']} L={compensation['l_um']} MF=1 from NA to VSS" \
        in proc.stdout


def test_no_multiplier_above_one(fresh_netlist):
    for line in fresh_netlist.read_text().splitlines():
        for m in re.finditer(r"\b(?:mult|m)=(\S+)", line):
            assert float(m.group(1)) == 1, line


@pytest.mark.parametrize("name", ("XMN1", "XC1"))
def test_w_inside_limit_passes(fresh_netlist, tmp_path, name):
    """W off by half the relative limit is the same W."""
    text = scale_param(fresh_netlist.read_text(), name, "W", 1 + 0.5e-6)
    assert_passes(run_check(SIZES, write_case(tmp_path, "w_inside", text, f"W of {name} 0.5 ppm wide")))


# The schematic reads its sizes at netlisting: a resized MN1 or C1 follows into the netlist, while the counts
# drawn (the start-up stack, the reference units) stay and fail.
def test_schematic_follows_sizes_file(tmp_path, sizes):
    def resized(d):
        d["devices"]["MN1"]["w_um"] += 0.5
        d["devices"]["MN1"]["nf"] += 1
        d["compensation"]["w_um"] += 2.5
        d["compensation"]["l_um"] -= 1.5

    copy = copied_design(tmp_path, resized)
    built = netlist(tmp_path, tmp_path / "out")
    data = json.loads(copy.read_text())
    entry, compensation = data["devices"]["MN1"], data["compensation"]
    assert f"W={entry['w_um'] * entry['nf']:.10g} nf={entry['nf']} " in built.read_text()
    assert f" W={compensation['w_um']} L={compensation['l_um']} " in built.read_text()
    assert_passes(run_check(copy, built))
    assert_fails(run_check(SIZES, built), "XMN1: W=", "XMN1: nf=", "XC1: W=", "XC1: L=")


@pytest.mark.parametrize("delta", (-1, 1))
def test_drawn_stack_against_resized_sizes_fails(tmp_path, delta, sizes):
    copy = copied_design(tmp_path,
                         lambda d: d["startup"].update(pull_down_stack=d["startup"]["pull_down_stack"] + delta))
    built = netlist(tmp_path, tmp_path / "out")
    stack = sizes["startup"]["pull_down_stack"]
    named = f"XMSN_{stack + 1}: missing from the netlist" if delta > 0 else f"XMSN_{stack}: no device of the sizes file"
    assert_fails(run_check(copy, built), named)


# netlist faults
FAULTS = {
    # name: (edit, how, messages it must print)
    "device_missing": (lambda t: drop_card(t, "XMNQ_main"), "XMNQ_main deleted",
                       ["XMNQ_main: missing from the netlist"]),
    "stack_unit_missing": (lambda t: drop_card(t, "XMSN_2"), "XMSN_2 deleted", ["XMSN_2: missing from the netlist"]),
    "device_extra": (lambda t: copy_card(t, "XMPB_out", "XMPB_out2"), "a copy of XMPB_out as XMPB_out2",
                     ["XMPB_out2: no device of the sizes file"]),
    "device_twice": (lambda t: copy_card(t, "XMN2", "XMN2"), "XMN2 written twice", ["XMN2: more than one card"]),
    "plain_mosfet": (lambda t: edit_card(t, "XMSP", r"^XMSP", "MMSP"), "XMSP as an M card",
                     ["MMSP: no device of the sizes file", "XMSP: missing from the netlist"]),
    "w_past_limit": (lambda t: scale_param(t, "XMN1", "W", 1 + 2e-6), "W of XMN1 2 ppm wide", ["XMN1: W="]),
    "w_below_limit": (lambda t: scale_param(t, "XMPC_add", "W", 1 - 2e-6), "W of XMPC_add 2 ppm narrow",
                      ["XMPC_add: W="]),
    "l_past_limit": (lambda t: scale_param(t, "XMP1", "L", 1 + 2e-6), "L of XMP1 2 ppm long", ["XMP1: L="]),
    "stack_l_short": (lambda t: scale_param(t, "XMSN_3", "L", 0.5), "L of XMSN_3 halved", ["XMSN_3: L="]),
    "nf_one_more": (lambda t: edit_card(t, "XMP2", r"\bnf=(\d+)", lambda m: f"nf={int(m.group(1)) + 1}"),
                    "nf of XMP2 one more", ["XMP2: nf="]),
    "w_unparsed": (lambda t: edit_card(t, "XMNB_add", r"\bW=\S+", "W=?"), "W of XMNB_add as xschem writes a failed "
                   "tcleval", ["XMNB_add: W=?"]),
    "w_absent": (lambda t: edit_card(t, "XMNB_add", r" W=\S+", ""), "no W on XMNB_add", ["XMNB_add: W=None"]),
    "m_2": (lambda t: edit_card(t, "XMPN_out", r"\bm=1\b", "m=2"), "m=2 on XMPN_out", ["XMPN_out: m=2"]),
    "mult_2": (lambda t: edit_card(t, "XRREF_2", r"\bmult=1\b", "mult=2"), "mult=2 on XRREF_2", ["XRREF_2: mult=2"]),
    "wrong_model": (lambda t: edit_card(t, "XMS1", "pfet_g5v0d10v5", "pfet_01v8"), "XMS1 of model pfet_01v8",
                    ["XMS1: model sky130_fd_pr__pfet_01v8, sizes file says sky130_fd_pr__pfet_g5v0d10v5"]),
    "kick_drain_on_pd": (lambda t: set_nodes(t, "XMS1", ["PD", "SU", "VDD", "VDD"]), "the drain of XMS1 on PD",
                         ["XMS1: terminals PD SU VDD VDD, expected NA SU VDD VDD"]),
    "copy_gate_on_na": (lambda t: set_nodes(t, "XMSP", ["SU", "NA", "VDD", "VDD"]), "the gate of XMSP on NA",
                        ["XMSP: terminals SU NA VDD VDD, expected SU PD VDD VDD"]),
    "drain_source_swapped": (lambda t: set_nodes(t, "XMN2", ["NR", "NA", "PD", "VSS"]), "drain and source of XMN2 "
                             "swapped", ["XMN2: terminals NR NA PD VSS, expected PD NA NR VSS"]),
    "branch_gate_moved": (lambda t: set_nodes(t, "XMNQ_add", ["VCP_ADD", "VCN_ADD", "VSS", "VSS"]),
                          "the gate of XMNQ_add on VCN_ADD", ["XMNQ_add: terminals VCP_ADD VCN_ADD VSS VSS"]),
    "stack_gate_on_vss": (lambda t: set_nodes(t, "XMSN_4", [*nodes_of(t, "XMSN_4", 1), "VSS"]),
                          "the gate of XMSN_4 on VSS", ["XMSN_4: gate VSS"]),
    "stack_body_on_vdd": (lambda t: set_nodes(t, "XMSN_2", [*nodes_of(t, "XMSN_2", 3), "VDD"]),
                          "the body of XMSN_2 on VDD", ["XMSN_2: gate VDD, body VDD"]),
    "stack_bypassed": (lambda t: set_nodes(t, "XMSN_3", ["SU"]), "the drain of XMSN_3 on SU",
                       ["XMSN_3: drain on SU, expected sd_2"]),
    "stack_open_end": (lambda t: set_nodes(t, "XMSN_4", [*nodes_of(t, "XMSN_4", 2), "sd_4"]),
                       "the source of XMSN_4 on a net of its own", ["XMSN_4: source on sd_4, the stack ends on VSS"]),
    "stack_inner_on_na": (lambda t: set_nodes(t, "XMSN_1", [*nodes_of(t, "XMSN_1", 2), "NA"]),
                          "the source of XMSN_1 on NA", ["XMSN_1: source on NA, expected a net inside the stack",
                                                         "XMSN_2: drain on sd_1, expected NA"]),
    "capacitor_missing": (lambda t: drop_card(t, "XC1"), "XC1 deleted", ["XC1: missing from the netlist"]),
    "capacitor_twice": (lambda t: copy_card(t, "XC1", "XC1"), "XC1 written twice", ["XC1: more than one card"]),
    "capacitor_w_past_limit": (lambda t: scale_param(t, "XC1", "W", 1 + 2e-6), "W of XC1 2 ppm wide",
                               ["XC1: W=", "sizes file says compensation.w_um="]),
    "capacitor_l_below_limit": (lambda t: scale_param(t, "XC1", "L", 1 - 2e-6), "L of XC1 2 ppm short",
                                ["XC1: L=", "sizes file says compensation.l_um="]),
    "capacitor_w_absent": (lambda t: edit_card(t, "XC1", r" W=\S+", ""), "no W on XC1", ["XC1: W=None"]),
    "capacitor_plates_swapped": (lambda t: set_nodes(t, "XC1", ["VSS", "NA"]), "the plates of XC1 swapped",
                                 ["XC1: terminals VSS NA, expected NA VSS"]),
    "capacitor_on_pd": (lambda t: set_nodes(t, "XC1", ["PD"]), "XC1 on PD instead of NA",
                        ["XC1: terminals PD VSS, expected NA VSS"]),
    "capacitor_model": (lambda t: edit_card(t, "XC1", "cap_mim_m3_1", "cap_mim_m3_2"), "XC1 of model cap_mim_m3_2",
                        ["XC1: model sky130_fd_pr__cap_mim_m3_2, sizes file says sky130_fd_pr__cap_mim_m3_1"]),
    "capacitor_m_2": (lambda t: edit_card(t, "XC1", r"\bm=1\b", "m=2"), "m=2 on XC1",
                      ["XC1: m=2", "XC1: MF=2, expected one capacitor of MF=1"]),
    "capacitor_mf_2": (lambda t: edit_card(t, "XC1", r" m=1\b", " MF=2 m=1"), "MF=2 and m=1 on XC1, as the "
                       "kit's simulation format would write MF", ["XC1: MF=2, expected one capacitor of MF=1"]),
    "capacitor_no_multiplier": (lambda t: edit_card(t, "XC1", r" m=1\b", ""), "neither MF nor m on XC1",
                                ["XC1: MF=None"]),
    "resistor_unit_missing": (drop_resistor_unit, "the reference one unit short",
                              ["RREF (NR to VSS): 2 units in the netlist, reference.resistor.units=3"]),
    "resistor_unit_extra": (add_resistor_unit, "the reference one unit long",
                            ["RREF (NR to VSS): 4 units in the netlist, reference.resistor.units=3"]),
    "resistor_l_long": (lambda t: scale_param(t, "XRREF_1", "L", 1 + 2e-6), "L of XRREF_1 2 ppm long",
                        ["XRREF_1: L=", "reference.resistor.l_um="]),
    "resistor_body": (lambda t: set_nodes(t, "XRREF_3", [*nodes_of(t, "XRREF_3", 2), "VDD"]), "the body of XRREF_3 "
                      "on VDD", ["XRREF_3: body on VDD"]),
    "resistor_to_na": (lambda t: set_nodes(t, "XRREF_1", ["NA", *nodes_of(t, "XRREF_1", 3)[1:]]),
                       "XRREF_1 from NA instead of NR", ["0 resistor chains from NR to VSS"]),
    "resistor_model": (lambda t: edit_card(t, "XRREF_2", "res_xhigh_po_1p41", "res_xhigh_po_0p69"),
                       "XRREF_2 of model res_xhigh_po_0p69", ["XRREF_2: model sky130_fd_pr__res_xhigh_po_0p69"]),
    "ports_out_of_order": (swap_ports, "VBN_ADD and VBP_ADD swapped on the .subckt card",
                           ["scamp_bias: ports VDD VSS VBP_ADD VBN_ADD "]),
    "vbf_port_missing": (lambda t: move_port(t, "VBF_ADD", None), "VBF_ADD dropped from the .subckt card",
                         ["scamp_bias: ports VDD VSS ", " VBP_OUT,"]),
    "vbf_port_among_add": (lambda t: move_port(t, "VBF_ADD", 6), "VBF_ADD after VCP_ADD on the .subckt card",
                           ["scamp_bias: ports VDD VSS VBN_ADD VBP_ADD VCN_ADD VCP_ADD VBF_ADD VBN_MAIN"]),
    "current_output_missing": (lambda t: drop_card(t, "XMPF_add"), "XMPF_add deleted",
                               ["XMPF_add: missing from the netlist"]),
    "current_output_on_vcn": (lambda t: set_nodes(t, "XMPF_add", ["VCN_ADD"]), "the drain of XMPF_add on VCN_ADD",
                              ["XMPF_add: terminals VCN_ADD PD VDD VDD, expected VBF_ADD PD VDD VDD"]),
    "current_output_gate_on_vbn": (lambda t: set_nodes(t, "XMPC_add", ["VCN_ADD", "VBN_ADD"]),
                                   "the gate of XMPC_add on VBN_ADD",
                                   ["XMPC_add: terminals VCN_ADD VBN_ADD VDD VDD, expected VCN_ADD PD VDD VDD"]),
    "add_diode_drawn_again": (lambda t: set_nodes(copy_card(t, "XMNC_main", "XMNC_add"), "XMNC_add",
                                                  ["VCN_ADD", "VCN_ADD"]),
                              "the diode XMNC_add on VCN_ADD again", ["XMNC_add: no device of the sizes file"]),
    "truncated_no_ends": (lambda t: t[: len(t) // 2], "the text cut in half (no .ends)",
                          [".subckt scamp_bias has no .ends"]),
    "empty": (lambda t: "", "no text at all", ["0 .subckt scamp_bias cards"]),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_netlist_fault_fails(fault, fresh_netlist, tmp_path):
    edit, how, messages = FAULTS[fault]
    text = fresh_netlist.read_text()
    faulty = edit(text)
    assert faulty != text
    assert_fails(run_check(SIZES, write_case(tmp_path, fault, faulty, how)), *messages)


def test_device_of_unknown_role_fails(fresh_netlist, tmp_path):
    """A device the sizer adds and the schematic draws still needs its terminals in the check."""
    path = sizes_case(tmp_path, lambda d: d["devices"].update(MNX_out=dict(d["devices"]["MNP_out"])))
    text = copy_card(fresh_netlist.read_text(), "XMNP_out", "XMNX_out")
    proc = run_check(path, write_case(tmp_path, "unknown_role", text, "a copy of XMNP_out as XMNX_out"))
    assert_fails(proc, "XMNX_out: the check knows no terminals for MNX_out")


def test_missing_netlist_fails(tmp_path):
    missing = tmp_path / "no_such.spice"
    assert_fails(run_check(SIZES, missing), "cannot read", str(missing))


# sizes faults, checked against the fresh netlist
SIZES_FAULTS = {
    "w_changed": (lambda d: d["devices"]["MN2"].update(w_um=d["devices"]["MN2"]["w_um"] + 0.01),
                  ["XMN2: W=", "sizes file says w_um * nf ="]),
    "nf_changed": (lambda d: d["devices"]["MPC_main"].update(nf=d["devices"]["MPC_main"]["nf"] + 1),
                   ["XMPC_main: W=", "XMPC_main: nf="]),
    "stack_w_changed": (lambda d: d["devices"]["MSN"].update(w_um=d["devices"]["MSN"]["w_um"] * 2),
                        ["XMSN_1: W=", "XMSN_4: W="]),
    "stack_count_more": (lambda d: d["startup"].update(pull_down_stack=d["startup"]["pull_down_stack"] + 1),
                         ["XMSN_5: missing from the netlist"]),
    "stack_count_fewer": (lambda d: d["startup"].update(pull_down_stack=d["startup"]["pull_down_stack"] - 1),
                          ["XMSN_4: no device of the sizes file"]),
    "capacitor_w_changed": (lambda d: d["compensation"].update(w_um=d["compensation"]["w_um"] + 0.01),
                            ["XC1: W=", "sizes file says compensation.w_um=20.01"]),
    "capacitor_l_changed": (lambda d: d["compensation"].update(l_um=d["compensation"]["l_um"] - 0.01),
                            ["XC1: L=", "sizes file says compensation.l_um=19.99"]),
    "capacitor_w_nan": (lambda d: d["compensation"].update(w_um=float("nan")), ["XC1: W="]),
    "capacitor_device_changed": (lambda d: d["compensation"].update(device="sky130_fd_pr__cap_mim_m3_2"),
                                 ["XC1: model sky130_fd_pr__cap_mim_m3_1, sizes file says sky130_fd_pr__cap_mim_m3_2"]),
    "capacitor_plates_swapped": (lambda d: d["compensation"].update(a=d["compensation"]["b"], b=d["compensation"]["a"]),
                                 ["XC1: terminals NA VSS, expected VSS NA"]),
    "device_removed": (lambda d: d["devices"].pop("MNP_out"), ["XMNP_out: no device of the sizes file"]),
    "add_diode_in_sizes": (lambda d: d["devices"].update(MPQ_add=dict(d["devices"]["MPQ_main"])),
                           ["XMPQ_add: missing from the netlist"]),
    "current_output_nf_changed": (lambda d: d["devices"]["MPF_add"].update(nf=2), ["XMPF_add: W=", "XMPF_add: nf="]),
    "device_added": (lambda d: d["devices"].update(MNX_out=dict(d["devices"]["MNP_out"])),
                     ["XMNX_out: missing from the netlist"]),
    "resistor_units_more": (lambda d: d["reference"]["resistor"].update(units=d["reference"]["resistor"]["units"] + 1),
                            ["RREF (NR to VSS): 3 units in the netlist, reference.resistor.units=4"]),
    "resistor_units_fewer": (lambda d: d["reference"]["resistor"].update(units=d["reference"]["resistor"]["units"] - 1),
                             ["RREF (NR to VSS): 3 units in the netlist, reference.resistor.units=2"]),
    "resistor_l_changed": (lambda d: d["reference"]["resistor"].update(l_um=d["reference"]["resistor"]["l_um"] + 0.01),
                           ["XRREF_1: L=", "XRREF_3: L="]),
    "ports_out_of_order": (lambda d: d.update(ports=[d["ports"][1], d["ports"][0], *d["ports"][2:]]),
                           ["scamp_bias: ports VDD VSS ", "sizes file says VSS VDD "]),
    "port_missing": (lambda d: d["ports"].pop(), ["scamp_bias: ports "]),
    "w_nan": (lambda d: d["devices"]["MS1"].update(w_um=float("nan")), ["XMS1: W="]),
    "no_l_um": (lambda d: d["devices"]["MP1"].pop("l_um"), ["cannot read: KeyError", "'l_um'"]),
    "no_devices": (lambda d: d.pop("devices"), ["cannot read: KeyError", "'devices'"]),
    "no_resistor": (lambda d: d["reference"].pop("resistor"), ["cannot read: KeyError", "'resistor'"]),
    "no_stack_count": (lambda d: d["startup"].pop("pull_down_stack"), ["cannot read: KeyError", "'pull_down_stack'"]),
    "no_compensation": (lambda d: d.pop("compensation"), ["cannot read: KeyError", "'compensation'"]),
    "no_capacitor_w": (lambda d: d["compensation"].pop("w_um"), ["cannot read: KeyError", "'w_um'"]),
}


@pytest.mark.parametrize("fault", SIZES_FAULTS)
def test_sizes_fault_fails(fault, fresh_netlist, tmp_path):
    edit, messages = SIZES_FAULTS[fault]
    assert_fails(run_check(sizes_case(tmp_path, edit), fresh_netlist), *messages)


def test_truncated_sizes_fails(fresh_netlist, tmp_path):
    text = SIZES.read_text()
    path = tmp_path / "case.sizes.json"
    path.write_text(text[: len(text) // 2])
    assert_fails(run_check(path, fresh_netlist), "cannot read: JSONDecodeError")


def test_missing_sizes_fails(fresh_netlist, tmp_path):
    missing = tmp_path / "no_such.sizes.json"
    assert_fails(run_check(missing, fresh_netlist), "cannot read", str(missing))
