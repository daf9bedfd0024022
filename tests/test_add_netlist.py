import json
import re
from pathlib import Path

import netlist_helpers as helpers
import pytest
from netlist_helpers import (XSCHEM_FLAGS, assert_fails, assert_passes, card_index, copy_card, drop_card, edit_card,
                             expected, nodes_of, run_check, scale_param, set_nodes, swap_drain_source, units)

REPO = Path(__file__).resolve().parents[1]
SIZES = REPO / "design" / "scamp_add.sizes.json"
MK_RULE = "build/netlist/scamp_add.spice: xschem/scamp_add.sch design/scamp_add.sizes.json"
MK_CHECK_LINE = "$(PYTHON) xschem/check_devices.py design/scamp_add.sizes.json $@ || { rm -f $@; exit 1; }"


def netlist(root, out):
    return helpers.netlist(root, out, "scamp_add")


@pytest.fixture(scope="module")
def sizes():
    return json.loads(SIZES.read_text())


@pytest.fixture(scope="module")
def fresh_netlist(tmp_path_factory):
    return netlist(REPO, tmp_path_factory.mktemp("netlist"))


def copied_design(tmp_path, edit):
    return helpers.copied_design(tmp_path, "scamp_add", edit)


def write_case(tmp_path, name, text, how):
    path = tmp_path / f"{name}.spice"
    path.write_text(f"* case {name}: the fresh xschem netlist of scamp_add with {how}\n{text}")
    return path


def sizes_case(tmp_path, edit):
    data = json.loads(SIZES.read_text())
    edit(data)
    path = tmp_path / "case.sizes.json"
    path.write_text(json.dumps(data))
    return path


def resistor_units(sizes, name):
    count = sizes["resistors"][name]["count"]
    return [f"X{name}"] if count == 1 else [f"X{name}_{k}" for k in range(1, count + 1)]


def any_units(sizes, name):
    return resistor_units(sizes, name) if name in sizes["resistors"] else units(sizes, name)


# Each netlist fault is an edit of the netlist xschem has just written, and the unit names come from the sizes
# file, so that no case goes stale when the cell is resized. Each edit asserts that it found what it edits.
# real netlist
def test_makefile_lines():
    text = (REPO / "xschem/xschem.mk").read_text()
    assert f"$(XSCHEM) {' '.join(XSCHEM_FLAGS)} $(XSCHEM_RC) -o $(@D) $<" in text
    assert MK_RULE in text and MK_CHECK_LINE in text
    targets = re.search(r"^netlists:(.*)$", text, re.M).group(1).split()
    assert "build/netlist/scamp_add.spice" in targets


def test_real_netlist_passes(fresh_netlist, sizes):
    proc = run_check(SIZES, fresh_netlist)
    assert_passes(proc)
    transistors = sum(entry["count"] for entry in sizes["devices"].values())
    assert f"{transistors} transistors of {len(sizes['devices'])} devices" in proc.stdout
    cc = sizes["capacitors"]["CC"]
    assert (f"CC {cc['count']} units of {cc['device']} W={cc['w_um']} L={cc['l_um']} MF=1 "
            f"from {cc['top']} to {cc['bottom']}") in proc.stdout
    for name, entry in sizes["resistors"].items():
        noun = "unit" if entry["count"] == 1 else "units"
        assert (f"{name} {entry['count']} {noun} of {entry['device']} L={entry['l_um']} "
                f"from {entry['ends'][0]} to {entry['ends'][1]}") in proc.stdout


def test_degenerated_fold_drawn(fresh_netlist, sizes):
    """Sinks, top mirror and the three bias diodes sit on their own source nets, each over its resistor."""
    text = fresh_netlist.read_text()
    for name in ("MB1", "MB2", "MT1", "MT2", "MBR", "MCD", "MCP"):
        for unit in units(sizes, name):
            assert f"\n{unit} {expected(sizes, name)} " in text
    for name, entry in sizes["resistors"].items():
        for unit in resistor_units(sizes, name):
            assert f"\n{unit} {' '.join(entry['ends'])} {entry['body']} {entry['device']} " in text
    sources = {sizes["devices"][name]["terminals"]["s"] for name in ("MB1", "MB2", "MT1", "MT2", "MBR", "MCD", "MCP")}
    assert sources == {"SBL", "SBR", "STL", "STR", "SBF", "SCN", "SCP"}
    assert sources == {net for entry in sizes["resistors"].values() for net in entry["ends"]} - {"VDD", "VSS"}


def test_new_nets_drawn(fresh_netlist, sizes):
    """The n pair sits on NTAIL, and MRZ and CC share CT."""
    text = fresh_netlist.read_text()
    for name in ("MN1", "MN2", "MRZ"):
        assert f"\nX{name} {expected(sizes, name)} " in text
    cc = sizes["capacitors"]["CC"]
    for unit in units(sizes, "CC"):
        assert f"\n{unit} {cc['top']} {cc['bottom']} " in text
    assert sizes["devices"]["MRZ"]["terminals"]["d"] == cc["top"] == "CT"


def test_every_unit_drawn_once(fresh_netlist, sizes):
    names = [line.split()[0] for line in fresh_netlist.read_text().splitlines() if line.startswith("X")]
    want = [unit for name in [*sizes["devices"], *sizes["resistors"], *sizes["capacitors"]]
            for unit in any_units(sizes, name)]
    assert sorted(names) == sorted(want)


def test_no_multiplier_above_one(fresh_netlist):
    for line in fresh_netlist.read_text().splitlines():
        for m in re.finditer(r"\b(?:mult|m)=(\S+)", line):
            assert float(m.group(1)) == 1, line


def test_internal_nets_named(fresh_netlist, sizes):
    """Benches probe the internal nets by the names of the sizes file."""
    nets = {net for line in fresh_netlist.read_text().splitlines() if line.startswith("X")
            for net in line.split()[1:5]}
    named = {net for entry in sizes["devices"].values() for net in entry["terminals"].values()}
    named |= {net for entry in sizes["resistors"].values() for net in entry["ends"]}
    assert named - set(sizes["ports"]) <= nets
    assert {"PTAIL", "NTAIL", "SWD", "FBL", "FBR", "FTL", "FTR", "MIR", "OUT1", "CT",
            "SBL", "SBR", "SBF", "STL", "STR", "SCN", "SCP"} <= nets


# The schematic reads sizes and counts at netlisting, so a regenerated sizes file needs no redrawing.
def test_schematic_follows_sizes_file(tmp_path, sizes):
    def resized(d):
        d["devices"]["M2"]["count"] -= 2
        d["devices"]["ML"]["count"] += 1
        d["devices"]["MB1"]["count"] = 1
        d["devices"]["MN1"]["w_um"] += 0.5
        d["devices"]["MN1"]["nf"] += 1
        d["capacitors"]["CC"]["count"] -= 1
        d["capacitors"]["CC"]["w_um"] -= 2.5
        d["devices"]["MRZ"]["l_um"] += 1.0
        d["resistors"]["RT2"]["count"] += 1
        d["resistors"]["RB1"]["count"] = 1
        d["resistors"]["RCP"]["l_um"] += 10.0

    copy = copied_design(tmp_path, resized)
    built = netlist(tmp_path, tmp_path / "out")
    data = json.loads(copy.read_text())
    text = built.read_text()
    names = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    for name in ("M2", "ML", "MB1", "CC", "RT2", "RB1"):
        assert sorted(any_units(data, name)) == sorted(n for n in names if re.fullmatch(rf"X{name}(_[0-9]+)?", n))
    entry = data["devices"]["MN1"]
    assert f"W={entry['w_um'] * entry['nf']:.10g} nf={entry['nf']} " in text
    mrz = data["devices"]["MRZ"]
    assert f"\nXMRZ {expected(data, 'MRZ')} {mrz['device']} L={mrz['l_um']} " in text
    assert f"\nXRCP VDD SCP VSS sky130_fd_pr__res_xhigh_po_1p41 L={data['resistors']['RCP']['l_um']:g} " in text
    assert_passes(run_check(copy, built))
    m2 = sizes["devices"]["M2"]["count"]
    assert_fails(run_check(SIZES, built), f"XM2_{m2}: missing from the netlist",
                 f"M2: {m2 - 2} units in the netlist, count={m2} in the sizes file",
                 f"XML_{sizes['devices']['ML']['count'] + 1}: no device of the sizes file, ML has count=",
                 "XMB1: no device of the sizes file, MB1 has count=", "XMN1: W=", "XMN1: nf=", "XCC_1: W=", "XMRZ: L=",
                 f"XRT2_{sizes['resistors']['RT2']['count'] + 1}: no device of the sizes file, RT2 has count=",
                 "XRB1_1: missing from the netlist", "XRCP: L=")


def test_length_absent_stops_netlist(tmp_path):
    """Without devices.MRZ.l_um the tcleval of L fails, and both checks name MRZ."""
    copy = copied_design(tmp_path, lambda d: d["devices"]["MRZ"].pop("l_um"))
    built = netlist(tmp_path, tmp_path / "out")
    assert_fails(run_check(copy, built), "MRZ: no l_um in devices.MRZ of the sizes file")
    assert_fails(run_check(SIZES, built), "XMRZ: L=")


def test_count_not_whole_stops_netlist(tmp_path):
    """A garbled count leaves xschem no unit names, and the check finds the units absent."""
    copy = copied_design(tmp_path, lambda d: d["devices"]["MT2"].update(count=2.5))
    built = netlist(tmp_path, tmp_path / "out")
    assert_fails(run_check(copy, built), "MT2: devices.MT2.count=2.5")
    assert_fails(run_check(SIZES, built), "XMT2_1: missing from the netlist")


# netlist faults
def last(sizes, name):
    return units(sizes, name)[-1]


def plates(sizes, order):
    cc = sizes["capacitors"]["CC"]
    return " ".join([cc["top"], cc["bottom"]][::order])


def last_resistor(sizes, name):
    return resistor_units(sizes, name)[-1]


def ends(sizes, name):
    return " ".join(sizes["resistors"][name]["ends"])


def moved_end(sizes):
    """The ends of an RT1 unit whose source end has moved to the source net of RT2."""
    return [sizes["resistors"]["RT1"]["ends"][0], sizes["resistors"]["RT2"]["ends"][1]]


FAULTS = {
    # name: (edit, how, messages it must print), each of the three a function of the sizes file
    "unit_missing": (lambda t, s: drop_card(t, last(s, "M2")), lambda s: f"{last(s, 'M2')} deleted",
                     lambda s: [f"{last(s, 'M2')}: missing from the netlist",
                                f"M2: {s['devices']['M2']['count'] - 1} units in the netlist"]),
    "single_device_missing": (lambda t, s: drop_card(t, "XMMO"), lambda s: "XMMO deleted",
                              lambda s: ["XMMO: missing from the netlist"]),
    "capacitor_unit_missing": (lambda t, s: drop_card(t, last(s, "CC")), lambda s: f"{last(s, 'CC')} deleted",
                               lambda s: [f"{last(s, 'CC')}: missing from the netlist",
                                          f"CC: {s['capacitors']['CC']['count'] - 1} units in the netlist"]),
    "unit_extra": (lambda t, s: copy_card(t, last(s, "ML"), f"XML_{s['devices']['ML']['count'] + 1}"),
                   lambda s: "one ML unit more",
                   lambda s: [f"XML_{s['devices']['ML']['count'] + 1}: no device of the sizes file, ML has count=",
                              f"ML: {s['devices']['ML']['count'] + 1} units in the netlist"]),
    "instance_extra": (lambda t, s: copy_card(t, "XMSW", "XMSW2"), lambda s: "a copy of XMSW as XMSW2",
                       lambda s: ["XMSW2: no device of the sizes file"]),
    "unit_twice": (lambda t, s: copy_card(t, units(s, "MPC1")[0], units(s, "MPC1")[0]),
                   lambda s: f"{units(s, 'MPC1')[0]} written twice",
                   lambda s: [f"{units(s, 'MPC1')[0]}: more than one card"]),
    "w_wrong": (lambda t, s: scale_param(t, "XMN1", "W", 1.1), lambda s: "W of XMN1 10 % wide",
                lambda s: ["XMN1: W=", "sizes file says w_um * nf ="]),
    "unit_w_past_limit": (lambda t, s: scale_param(t, units(s, "MT2")[-1], "W", 1 + 2e-6),
                          lambda s: f"W of {units(s, 'MT2')[-1]} 2 ppm wide", lambda s: [f"{units(s, 'MT2')[-1]}: W="]),
    "w_garbled": (lambda t, s: edit_card(t, units(s, "MB2")[0], r"\bW=\S+", "W=?"),
                  lambda s: f"W of {units(s, 'MB2')[0]} as xschem writes a failed tcleval",
                  lambda s: [f"{units(s, 'MB2')[0]}: W=?"]),
    "w_absent": (lambda t, s: edit_card(t, "XMP2", r" W=\S+", ""), lambda s: "no W on XMP2",
                 lambda s: ["XMP2: W=None"]),
    "l_wrong": (lambda t, s: scale_param(t, last(s, "ML"), "L", 0.5), lambda s: f"L of {last(s, 'ML')} halved",
                lambda s: [f"{last(s, 'ML')}: L="]),
    "nf_one_more": (lambda t, s: edit_card(t, "XMP1", r"\bnf=(\d+)", lambda m: f"nf={int(m.group(1)) + 1}"),
                    lambda s: "nf of XMP1 one more", lambda s: ["XMP1: nf="]),
    "wrong_model": (lambda t, s: edit_card(t, "XMMD", "nfet_g5v0d10v5", "nfet_01v8"),
                    lambda s: "XMMD of model nfet_01v8",
                    lambda s: ["XMMD: model sky130_fd_pr__nfet_01v8, sizes file says sky130_fd_pr__nfet_g5v0d10v5"]),
    "m_2": (lambda t, s: edit_card(t, units(s, "M2")[0], r"\bm=1\b", "m=2"), lambda s: f"m=2 on {units(s, 'M2')[0]}",
            lambda s: [f"{units(s, 'M2')[0]}: m=2"]),
    "terminal_swapped": (lambda t, s: swap_drain_source(t, last(s, "MNC2")),
                         lambda s: f"drain and source of {last(s, 'MNC2')} swapped",
                         lambda s: [f"{last(s, 'MNC2')}: terminals ", f"expected {expected(s, 'MNC2')} of MNC2"]),
    "gate_moved": (lambda t, s: set_nodes(t, units(s, "MT1")[0], [s["devices"]["MT1"]["terminals"]["d"], "FTR"]),
                   lambda s: f"the gate of {units(s, 'MT1')[0]} on FTR",
                   lambda s: [f"{units(s, 'MT1')[0]}: terminals ", f"expected {expected(s, 'MT1')} of MT1"]),
    "pair_inputs_crossed": (lambda t, s: set_nodes(t, "XMN2", nodes_of(t, "XMN2", 1) + ["INP"]),
                            lambda s: "the gate of XMN2 on INP",
                            lambda s: ["XMN2: terminals ", f"expected {expected(s, 'MN2')} of MN2"]),
    "body_on_vss": (lambda t, s: set_nodes(t, "XMSW", nodes_of(t, "XMSW", 3) + ["VSS"]),
                    lambda s: "the body of XMSW on VSS", lambda s: ["XMSW: terminals ", "expected "]),
    "capacitor_plates_swapped": (lambda t, s: set_nodes(t, units(s, "CC")[0], nodes_of(t, units(s, "CC")[0], 2)[::-1]),
                                 lambda s: f"the plates of {units(s, 'CC')[0]} swapped",
                                 lambda s: [f"{units(s, 'CC')[0]}: terminals {plates(s, -1)}, "
                                            f"expected {plates(s, 1)}"]),
    "capacitor_w_wrong": (lambda t, s: scale_param(t, last(s, "CC"), "W", 1.01),
                          lambda s: f"W of {last(s, 'CC')} 1 % wide",
                          lambda s: [f"{last(s, 'CC')}: W=", "sizes file says capacitors.CC.w_um="]),
    "capacitor_l_wrong": (lambda t, s: scale_param(t, units(s, "CC")[0], "L", 0.99),
                          lambda s: f"L of {units(s, 'CC')[0]} 1 % short",
                          lambda s: [f"{units(s, 'CC')[0]}: L=", "sizes file says capacitors.CC.l_um="]),
    "input_body_on_vss": (lambda t, s: set_nodes(t, "XMN1", nodes_of(t, "XMN1", 3) + ["VSS"]),
                          lambda s: "the body of XMN1 back on VSS",
                          lambda s: [f"XMN1: terminals {expected(s, 'MN1').rsplit(' ', 1)[0]} VSS, ",
                                     f"expected {expected(s, 'MN1')} of MN1"]),
    "nulling_missing": (lambda t, s: drop_card(t, "XMRZ"), lambda s: "XMRZ deleted",
                        lambda s: ["XMRZ: missing from the netlist", "MRZ: 0 units in the netlist, count=1"]),
    "nulling_body_on_vdd": (lambda t, s: set_nodes(t, "XMRZ", nodes_of(t, "XMRZ", 3) + ["VDD"]),
                            lambda s: "the body of XMRZ on VDD",
                            lambda s: [f"XMRZ: terminals {expected(s, 'MRZ').rsplit(' ', 1)[0]} VDD, ",
                                       f"expected {expected(s, 'MRZ')} of MRZ"]),
    "nulling_gate_off_vss": (lambda t, s: set_nodes(t, "XMRZ", nodes_of(t, "XMRZ", 1) + ["VDD"]),
                             lambda s: "the gate of XMRZ on VDD",
                             lambda s: ["XMRZ: terminals ", f"expected {expected(s, 'MRZ')} of MRZ"]),
    "nulling_w_wrong": (lambda t, s: scale_param(t, "XMRZ", "W", 1.2), lambda s: "W of XMRZ 20 % wide",
                        lambda s: ["XMRZ: W=", "sizes file says w_um * nf ="]),
    "ports_out_of_order": (lambda t, s: t.replace(" INP INN ", " INN INP ", 1), lambda s: "INP and INN swapped on "
                           "the .subckt card", lambda s: ["scamp_add: ports VDD VSS INN INP "]),
    "truncated_no_ends": (lambda t, s: t[: len(t) // 2], lambda s: "the text cut in half (no .ends)",
                          lambda s: [".subckt scamp_add has no .ends"]),
    "sink_source_on_vss": (lambda t, s: set_nodes(t, units(s, "MB1")[0], nodes_of(t, units(s, "MB1")[0], 2) + ["VSS"]),
                           lambda s: f"the source of {units(s, 'MB1')[0]} on VSS, as drawn before the degeneration",
                           lambda s: [f"{units(s, 'MB1')[0]}: terminals ", f"expected {expected(s, 'MB1')} of MB1"]),
    "replica_gate_on_vbn": (lambda t, s: set_nodes(t, "XMBR", nodes_of(t, "XMBR", 1) + ["VBN"]),
                            lambda s: "the gate of XMBR on VBN",
                            lambda s: ["XMBR: terminals ", f"expected {expected(s, 'MBR')} of MBR"]),
    "resistor_l_wrong": (lambda t, s: scale_param(t, last_resistor(s, "RB1"), "L", 0.9),
                         lambda s: f"L of {last_resistor(s, 'RB1')} 10 % short",
                         lambda s: [f"{last_resistor(s, 'RB1')}: L=", "sizes file says resistors.RB1.l_um="]),
    "resistor_l_past_limit": (lambda t, s: scale_param(t, last_resistor(s, "RCN"), "L", 1 + 2e-6),
                              lambda s: f"L of {last_resistor(s, 'RCN')} 2 ppm long",
                              lambda s: [f"{last_resistor(s, 'RCN')}: L=", "sizes file says resistors.RCN.l_um="]),
    "resistor_end_moved": (lambda t, s: set_nodes(t, last_resistor(s, "RT1"), moved_end(s)),
                           lambda s: f"the source end of {last_resistor(s, 'RT1')} moved to the other half",
                           lambda s: [f"{last_resistor(s, 'RT1')}: ends {' '.join(moved_end(s))}, "
                                      f"expected {ends(s, 'RT1')} of RT1 in either order"]),
    "resistor_ends_shorted": (lambda t, s: set_nodes(t, last_resistor(s, "RBR"), ["SBF", "SBF"]),
                              lambda s: f"both ends of {last_resistor(s, 'RBR')} on SBF",
                              lambda s: [f"{last_resistor(s, 'RBR')}: ends SBF SBF, expected {ends(s, 'RBR')}"]),
    "resistor_body_moved": (lambda t, s: set_nodes(t, last_resistor(s, "RCP"), nodes_of(t, last_resistor(s, "RCP"), 2)
                                                   + ["VDD"]),
                            lambda s: f"the body of {last_resistor(s, 'RCP')} on VDD",
                            lambda s: [f"{last_resistor(s, 'RCP')}: body on VDD, expected VSS of RCP"]),
    "resistor_unit_missing": (lambda t, s: drop_card(t, last_resistor(s, "RB2")),
                              lambda s: f"{last_resistor(s, 'RB2')} deleted",
                              lambda s: [f"{last_resistor(s, 'RB2')}: missing from the netlist",
                                         f"RB2: {s['resistors']['RB2']['count'] - 1} units in the netlist, "
                                         f"count={s['resistors']['RB2']['count']} in the sizes file"]),
    "resistor_single_missing": (lambda t, s: drop_card(t, last_resistor(s, "RCP")),
                                lambda s: f"{last_resistor(s, 'RCP')} deleted",
                                lambda s: [f"{last_resistor(s, 'RCP')}: missing from the netlist"]),
    "resistor_unit_extra": (lambda t, s: copy_card(t, last_resistor(s, "RT2"),
                                                   f"XRT2_{s['resistors']['RT2']['count'] + 1}"),
                            lambda s: "one RT2 unit more",
                            lambda s: [f"XRT2_{s['resistors']['RT2']['count'] + 1}: no device of the sizes file, "
                                       f"RT2 has count={s['resistors']['RT2']['count']}",
                                       f"RT2: {s['resistors']['RT2']['count'] + 1} units in the netlist"]),
    "resistor_m_2": (lambda t, s: edit_card(t, last_resistor(s, "RB1"), r"\bm=1\b", "m=2"),
                     lambda s: f"m=2 on {last_resistor(s, 'RB1')}", lambda s: [f"{last_resistor(s, 'RB1')}: m=2"]),
    "resistor_wrong_model": (lambda t, s: edit_card(t, last_resistor(s, "RBR"), "res_xhigh_po_1p41",
                                                    "res_xhigh_po_0p69"),
                             lambda s: f"{last_resistor(s, 'RBR')} of model res_xhigh_po_0p69",
                             lambda s: [f"{last_resistor(s, 'RBR')}: model sky130_fd_pr__res_xhigh_po_0p69, "
                                        "sizes file says sky130_fd_pr__res_xhigh_po_1p41"]),
    "resistor_w_given": (lambda t, s: edit_card(t, last_resistor(s, "RT1"), r" L=", " W=1.41 L="),
                         lambda s: f"W=1.41 on {last_resistor(s, 'RT1')}",
                         lambda s: [f"{last_resistor(s, 'RT1')}: W=1.41, the width of "
                                    "sky130_fd_pr__res_xhigh_po_1p41 is fixed by the device"]),
    "resistor_body_absent": (lambda t, s: edit_card(t, last_resistor(s, "RCN"), r" VSS (sky130_fd_pr__res)", r" \1"),
                             lambda s: f"no body node on {last_resistor(s, 'RCN')}",
                             lambda s: [f"{last_resistor(s, 'RCN')}: 2 nodes, a unit has r0 r1 sub"]),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_netlist_fault_fails(fault, fresh_netlist, sizes, tmp_path):
    edit, how, messages = FAULTS[fault]
    text = fresh_netlist.read_text()
    faulty = edit(text, sizes)
    assert faulty != text
    assert_fails(run_check(SIZES, write_case(tmp_path, fault, faulty, how(sizes))), *messages(sizes))


def test_resistor_ends_in_either_order_pass(fresh_netlist, sizes, tmp_path):
    unit = resistor_units(sizes, "RT1")[0]
    text = fresh_netlist.read_text()
    swapped = set_nodes(text, unit, nodes_of(text, unit, 2)[::-1])
    assert swapped != text
    case = write_case(tmp_path, "resistor_ends_swapped", swapped, f"the ends of {unit} swapped")
    assert_passes(run_check(SIZES, case))
    reversed_ends = sizes_case(tmp_path, lambda d: d["resistors"]["RB2"]["ends"].reverse())
    assert_passes(run_check(reversed_ends, fresh_netlist))


def test_prediction_sections_not_read(fresh_netlist, tmp_path):
    assert_passes(run_check(sizes_case(tmp_path, lambda d: d.update(offset="garbled", noise="garbled")), fresh_netlist))


def test_missing_netlist_fails(tmp_path):
    missing = tmp_path / "no_such.spice"
    assert_fails(run_check(SIZES, missing), "cannot read", str(missing))


# sizes faults, checked against the fresh netlist
def pop_terminal(d, name, key):
    d["devices"][name]["terminals"].pop(key)


SIZES_FAULTS = {
    "no_l_um": (lambda d: d["devices"]["MT"].pop("l_um"), ["MT: no l_um in devices.MT of the sizes file"]),
    "no_count": (lambda d: d["devices"]["MB1"].pop("count"), ["MB1: no count in devices.MB1 of the sizes file"]),
    "no_terminals": (lambda d: d["devices"]["MPC2"].pop("terminals"),
                     ["MPC2: no terminals in devices.MPC2 of the sizes file"]),
    "no_gate": (lambda d: pop_terminal(d, "MN1", "g"), ["MN1: devices.MN1.terminals=", "expected d, g, s and b"]),
    "no_capacitor_top": (lambda d: d["capacitors"]["CC"].pop("top"), ["CC: no top in capacitors.CC of the sizes file"]),
    "w_um_garbled": (lambda d: d["devices"]["MP1"].update(w_um="20,1"), ["MP1: devices.MP1.w_um='20,1'"]),
    "w_um_nan": (lambda d: d["devices"]["MMD"].update(w_um=float("nan")), ["MMD: devices.MMD.w_um=nan"]),
    "nf_fraction": (lambda d: d["devices"]["MN2"].update(nf=1.5), ["MN2: devices.MN2.nf=1.5"]),
    "count_zero": (lambda d: d["devices"]["ML"].update(count=0), ["ML: devices.ML.count=0"]),
    "count_text": (lambda d: d["capacitors"]["CC"].update(count="8"), ["CC: capacitors.CC.count='8'"]),
    "w_changed": (lambda d: d["devices"]["MN2"].update(w_um=d["devices"]["MN2"]["w_um"] + 0.01),
                  ["XMN2: W=", "sizes file says w_um * nf ="]),
    "terminal_changed": (lambda d: d["devices"]["MMO"]["terminals"].update(g="SWD_X"),
                         ["XMMO: terminals ", "SWD_X"]),
    "capacitor_plates_swapped": (lambda d: d["capacitors"]["CC"].update(top="V0", bottom="CT"),
                                 ["terminals CT V0, expected V0 CT"]),
    "device_removed": (lambda d: d["devices"].pop("MMO"), ["XMMO: no device of the sizes file"]),
    "device_added": (lambda d: d["devices"].update(MX=dict(d["devices"]["MMO"])), ["XMX: missing from the netlist"]),
    "ports_out_of_order": (lambda d: d.update(ports=[d["ports"][1], d["ports"][0], *d["ports"][2:]]),
                           ["scamp_add: ports VDD VSS ", "sizes file says VSS VDD "]),
    "no_devices": (lambda d: d.pop("devices"), ["no check for cell scamp_add"]),
    "capacitors_no_table": (lambda d: d.update(capacitors=["CC"]),
                            ["capacitors: capacitors in the sizes file is no table"]),
    "nulling_w_changed": (lambda d: d["devices"]["MRZ"].update(w_um=d["devices"]["MRZ"]["w_um"] * 1.2),
                          ["XMRZ: W=", "sizes file says w_um * nf ="]),
    "nulling_body_on_vdd": (lambda d: d["devices"]["MRZ"]["terminals"].update(b="VDD"),
                            ["XMRZ: terminals CT VSS OUT1 OUT1, expected CT VSS OUT1 VDD of MRZ"]),
    "nulling_removed": (lambda d: d["devices"].pop("MRZ"), ["XMRZ: no device of the sizes file"]),
    "unknown_section": (lambda d: d.update(layout={}),
                        ["layout: a section of the sizes file that the check does not read"]),
    "resistors_section_empty": (lambda d: d.update(resistors={}), ["XRB1_1: no device of the sizes file"]),
    "resistors_no_table": (lambda d: d.update(resistors=["RB1"]),
                           ["resistors: resistors in the sizes file is no table"]),
    "resistor_old_shape": (lambda d: d["resistors"].update(RB1={
                               "device": "sky130_fd_pr__res_xhigh_po_1p41", "w_um": 1.41, "l_um": 318.55,
                               "a": "SBL", "b": "VSS", "body": "VSS"}),
                           ["RB1: no count in resistors.RB1 of the sizes file",
                            "RB1: no ends in resistors.RB1 of the sizes file"]),
    "resistor_no_body": (lambda d: d["resistors"]["RCN"].pop("body"),
                         ["RCN: no body in resistors.RCN of the sizes file"]),
    "resistor_one_end": (lambda d: d["resistors"]["RB1"].update(ends=["SBL"]),
                         ["RB1: resistors.RB1.ends=['SBL'], expected two nets"]),
    "resistor_ends_text": (lambda d: d["resistors"]["RB2"].update(ends="SBR VSS"),
                           ["RB2: resistors.RB2.ends='SBR VSS', expected two nets"]),
    "resistor_ends_same": (lambda d: d["resistors"]["RBR"].update(ends=["VSS", "VSS"]),
                           ["RBR: both ends of resistors.RBR on 'VSS'"]),
    "resistor_end_no_name": (lambda d: d["resistors"]["RT1"].update(ends=["VDD", ""]),
                             ["RT1: a net of resistors.RT1 is no name"]),
    "resistor_w_not_device": (lambda d: d["resistors"]["RT1"].update(w_um=1.5),
                              ["RT1: resistors.RT1.w_um=1.5, sky130_fd_pr__res_xhigh_po_1p41 is 1.41 um wide"]),
    "resistor_w_past_limit": (lambda d: d["resistors"]["RT2"].update(w_um=1.41 * (1 + 2e-6)),
                              ["RT2: resistors.RT2.w_um=", "sky130_fd_pr__res_xhigh_po_1p41 is 1.41 um wide"]),
    "resistor_device_no_width": (lambda d: d["resistors"]["RCP"].update(device="sky130_fd_pr__res_xhigh_po"),
                                 ["RCP: resistors.RCP.device='sky130_fd_pr__res_xhigh_po' carries no width"]),
    "resistor_l_garbled": (lambda d: d["resistors"]["RCN"].update(l_um="213,63"),
                           ["RCN: resistors.RCN.l_um='213,63', expected a positive number"]),
    "resistor_count_zero": (lambda d: d["resistors"]["RCP"].update(count=0), ["RCP: resistors.RCP.count=0"]),
    "resistor_count_text": (lambda d: d["resistors"]["RB1"].update(count="2"), ["RB1: resistors.RB1.count='2'"]),
    "resistor_l_changed": (lambda d: d["resistors"]["RB2"].update(l_um=d["resistors"]["RB2"]["l_um"] + 0.01),
                           ["XRB2_1: L=", "sizes file says resistors.RB2.l_um="]),
    "resistor_ends_changed": (lambda d: d["resistors"]["RT2"].update(ends=["VDD", "STL"]),
                              ["XRT2_1: ends VDD STR, expected VDD STL of RT2 in either order"]),
    "resistor_body_changed": (lambda d: d["resistors"]["RB1"].update(body="VDD"),
                              ["XRB1_1: body on VSS, expected VDD of RB1"]),
    "resistor_removed": (lambda d: d["resistors"].pop("RCN"), ["XRCN: no device of the sizes file"]),
    "resistor_added": (lambda d: d["resistors"].update(RX=dict(d["resistors"]["RCN"])),
                       ["XRX: missing from the netlist"]),
    "resistor_count_changed": (lambda d: d["resistors"]["RBR"].update(count=2),
                               ["XRBR_1: missing from the netlist",
                                "XRBR: no device of the sizes file, RBR has count=2"]),
}


@pytest.mark.parametrize("fault", SIZES_FAULTS)
def test_sizes_fault_fails(fault, fresh_netlist, tmp_path):
    edit, messages = SIZES_FAULTS[fault]
    assert_fails(run_check(sizes_case(tmp_path, edit), fresh_netlist), *messages)


def test_count_changed_fails(fresh_netlist, sizes, tmp_path):
    count = sizes["devices"]["M2"]["count"]
    path = sizes_case(tmp_path, lambda d: d["devices"]["M2"].update(count=count + 1))
    assert_fails(run_check(path, fresh_netlist), f"XM2_{count + 1}: missing from the netlist",
                 f"M2: {count} units in the netlist, count={count + 1} in the sizes file")


def test_truncated_sizes_fails(fresh_netlist, tmp_path):
    text = SIZES.read_text()
    path = tmp_path / "case.sizes.json"
    path.write_text(text[: len(text) // 2])
    assert_fails(run_check(path, fresh_netlist), "cannot read: JSONDecodeError")
