import json
import re

import pytest

from netlist_helpers import (REPO, assert_fails, assert_passes, copied_design, copy_card, drop_card, edit_card,
                             expected, netlist, nodes_of, run_check, scale_param, set_nodes, swap_drain_source,
                             units)

CELL = "scamp_main"
SIZES = REPO / "design" / "scamp_main.sizes.json"
SCHEMATIC = REPO / "xschem" / "scamp_main.sch"
MK_RULE = ("build/netlist/scamp_main.spice: xschem/scamp_main.sch design/scamp_main.sizes.json \\\n"
           "\t\txschem/check_devices.py xschem/check_netlist.py $(XSCHEM_DEPS)\n")
MK_RECIPE = ("\t$(xschem_netlist)\n"
             "\t$(PYTHON) xschem/check_devices.py design/scamp_main.sizes.json $@ || { rm -f $@; exit 1; }\n")
# the .subckt order that the testbenches wire to
PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "REF", "VBN", "VBP", "VCP", "VBNO", "VBPO", "SD", "ISP", "ISN"]
INTERNAL_NETS = {"SP", "SN", "SWD", "FB1", "FB2", "FT1", "FT2", "L1", "L2", "GP", "GN", "GB1", "GB2",
                 "VAN", "VAP", "DN", "DP", "SDB"}


@pytest.fixture(scope="module")
def sizes():
    return json.loads(SIZES.read_text())


@pytest.fixture(scope="module")
def fresh_netlist(tmp_path_factory):
    return netlist(REPO, tmp_path_factory.mktemp("netlist"), CELL)


def first(sizes, name):
    return units(sizes, name)[0]


def last(sizes, name):
    return units(sizes, name)[-1]


def count(sizes, name):
    entry = sizes["devices"].get(name) or sizes["capacitors"][name]
    return entry["count"]


def write_case(tmp_path, name, text, how):
    path = tmp_path / f"{name}.spice"
    path.write_text(f"* case {name}: the fresh xschem netlist of scamp_main with {how}\n{text}")
    return path


def sizes_case(tmp_path, edit):
    data = json.loads(SIZES.read_text())
    edit(data)
    path = tmp_path / "case.sizes.json"
    path.write_text(json.dumps(data))
    return path


def cards(text, prefix="X"):
    return [line.split() for line in text.splitlines() if line.startswith(prefix)]


# real netlist
def test_makefile_rule():
    text = (REPO / "xschem/xschem.mk").read_text()
    assert MK_RULE + MK_RECIPE in text
    targets = re.search(r"^netlists:(.*)$", text.replace("\\\n", " "), re.M).group(1).split()
    assert "build/netlist/scamp_main.spice" in targets


def test_real_netlist_passes(fresh_netlist, sizes):
    proc = run_check(SIZES, fresh_netlist)
    assert_passes(proc)
    transistors = sum(entry["count"] for entry in sizes["devices"].values())
    assert f"{transistors} transistors of {len(sizes['devices'])} devices" in proc.stdout
    for name, capacitor in sizes["capacitors"].items():
        assert (f"{name} {capacitor['count']} units of {capacitor['device']} W={capacitor['w_um']} "
                f"L={capacitor['l_um']} MF=1 from {capacitor['top']} to {capacitor['bottom']}") in proc.stdout


def test_ports_in_order(fresh_netlist, sizes):
    subckt = [line.split() for line in fresh_netlist.read_text().splitlines() if line.startswith(".subckt")]
    assert subckt == [[".subckt", CELL, *PORTS]]
    assert sizes["ports"] == PORTS


def test_every_unit_drawn_once(fresh_netlist, sizes):
    names = [card[0] for card in cards(fresh_netlist.read_text())]
    want = [unit for name in [*sizes["devices"], *sizes["capacitors"]] for unit in units(sizes, name)]
    assert sorted(names) == sorted(want)


def test_each_entry_one_symbol_sized_from_file(sizes):
    """Each device and capacitor is one symbol whose W, L, nf and units are read from the sizes file."""
    text = SCHEMATIC.read_text()
    symbols = re.findall(r"^C \{sky130_fd_pr/(\w+)\.sym\} [^{]*\{(.*?)^\}", text, re.M | re.S)
    drawn = {}
    for symbol, body in symbols:
        name = re.fullmatch(r'name="tcleval\(\[sizes_instances scamp_main (?:devices|capacitors) (\w+)\]\)"',
                            body.splitlines()[0]).group(1)
        assert name not in drawn, f"{name} drawn twice"
        drawn[name] = symbol
        if symbol == "cap_mim_m3_1":
            for key in ("W", "L"):
                assert f'{key}="tcleval([sizes_get scamp_main capacitors {name} {key.lower()}_um])"' in body
            assert "\nMF=1\n" in body
            continue
        assert f'L="tcleval([sizes_get scamp_main devices {name} l_um])"' in body
        assert f'W="tcleval([sizes_width scamp_main {name}])"' in body
        assert f'nf="tcleval([sizes_get scamp_main devices {name} nf])"' in body
        assert "\nmult=1\n" in body
        assert sizes["devices"][name]["device"] == f"sky130_fd_pr__{symbol}"
    assert sorted(drawn) == sorted([*sizes["devices"], *sizes["capacitors"]])


def test_no_multiplier_above_one(fresh_netlist):
    for line in fresh_netlist.read_text().splitlines():
        for m in re.finditer(r"\b(?:mult|m)=(\S+)", line):
            assert float(m.group(1)) == 1, line


def test_internal_nets_named(fresh_netlist, sizes):
    """Benches probe the internal nets by the names of the sizes file."""
    nets = {net for card in cards(fresh_netlist.read_text()) for net in card[1:5]}
    named = {net for entry in sizes["devices"].values() for net in entry["terminals"].values()}
    assert named - set(sizes["ports"]) <= nets
    assert INTERNAL_NETS <= nets


def test_miller_capacitors_on_the_gates(fresh_netlist, sizes):
    """Each unit of CM1 runs from GP and each of CM2 from GN to OUT, top plate first, so none sits on a fold."""
    capacitors = cards(fresh_netlist.read_text(), "XC")
    assert len(capacitors) == sum(entry["count"] for entry in sizes["capacitors"].values())
    assert {tuple(card[1:3]) for card in capacitors if card[0].startswith("XCM1")} == {("GP", "OUT")}
    assert {tuple(card[1:3]) for card in capacitors if card[0].startswith("XCM2")} == {("GN", "OUT")}


# The schematic reads sizes and counts at netlisting, so a regenerated sizes file needs no redrawing.
def test_schematic_follows_sizes_file(tmp_path, sizes):
    def resized(d):
        d["devices"]["MB1"]["count"] += 2
        d["devices"]["MBN"]["count"] += 1
        d["devices"]["MON"]["w_um"] += 0.5
        d["devices"]["MON"]["nf"] += 1
        d["devices"]["MDN1"]["l_um"] += 0.5
        d["capacitors"]["CM2"]["count"] += 1
        d["capacitors"]["CM1"]["w_um"] -= 2.5

    copy = copied_design(tmp_path, CELL, resized)
    built = netlist(tmp_path, tmp_path / "out", CELL)
    data = json.loads(copy.read_text())
    text = built.read_text()
    names = [card[0] for card in cards(text)]
    for name in ("MB1", "MBN", "CM2"):
        assert sorted(units(data, name)) == sorted(n for n in names if re.fullmatch(rf"X{name}(_[0-9]+)?", n))
    entry = data["devices"]["MON"]
    assert f"W={entry['w_um'] * entry['nf']:.10g} nf={entry['nf']} " in text
    assert_passes(run_check(copy, built))
    mb1, cm2 = count(sizes, "MB1"), count(sizes, "CM2")
    assert_fails(run_check(SIZES, built),
                 f"XMB1_{mb1 + 1}: no device of the sizes file, MB1 has count={mb1}",
                 f"MB1: {mb1 + 2} units in the netlist, count={mb1} in the sizes file",
                 f"XMBN_{count(sizes, 'MBN') + 1}: no device of the sizes file, MBN has count=",
                 f"XCM2_{cm2 + 1}: no device of the sizes file, CM2 has count={cm2}",
                 f"{first(sizes, 'MON')}: W=", f"{first(sizes, 'MON')}: nf=", f"{first(sizes, 'MDN1')}: L=",
                 f"{first(sizes, 'CM1')}: W=")


def test_length_absent_stops_netlist(tmp_path, sizes):
    """Without devices.MSGP.l_um the tcleval of L fails, and both checks name MSGP."""
    copy = copied_design(tmp_path, CELL, lambda d: d["devices"]["MSGP"].pop("l_um"))
    built = netlist(tmp_path, tmp_path / "out", CELL)
    assert_fails(run_check(copy, built), "MSGP: no l_um in devices.MSGP of the sizes file")
    assert_fails(run_check(SIZES, built), f"{first(sizes, 'MSGP')}: L=")


def test_count_not_whole_stops_netlist(tmp_path, sizes):
    """A garbled count leaves xschem no unit names, and the check finds the units absent."""
    copy = copied_design(tmp_path, CELL, lambda d: d["devices"]["MBP"].update(count=2.5))
    built = netlist(tmp_path, tmp_path / "out", CELL)
    assert_fails(run_check(copy, built), "MBP: devices.MBP.count=2.5")
    assert_fails(run_check(SIZES, built), f"{first(sizes, 'MBP')}: missing from the netlist")


# netlist faults
FAULTS = {
    # name: (edit, how, messages it must print), each of the three a function of the sizes file
    "unit_missing": (lambda t, s: drop_card(t, last(s, "MB1")), lambda s: f"{last(s, 'MB1')} deleted",
                     lambda s: [f"{last(s, 'MB1')}: missing from the netlist",
                                f"MB1: {count(s, 'MB1') - 1} units in the netlist"]),
    "device_missing": (lambda t, s: drop_card(t, first(s, "MAN")), lambda s: f"{first(s, 'MAN')} deleted",
                       lambda s: [f"{first(s, 'MAN')}: missing from the netlist"]),
    "capacitor_unit_missing": (lambda t, s: drop_card(t, last(s, "CM1")), lambda s: f"{last(s, 'CM1')} deleted",
                               lambda s: [f"{last(s, 'CM1')}: missing from the netlist",
                                          f"CM1: {count(s, 'CM1') - 1} units in the netlist"]),
    "unit_extra": (lambda t, s: copy_card(t, last(s, "MBN"), f"XMBN_{count(s, 'MBN') + 1}"),
                   lambda s: "one MBN unit more",
                   lambda s: [f"XMBN_{count(s, 'MBN') + 1}: no device of the sizes file, MBN has count=",
                              f"MBN: {count(s, 'MBN') + 1} units in the netlist"]),
    "instance_extra": (lambda t, s: copy_card(t, first(s, "MSW"), "XMEXTRA"),
                       lambda s: f"a copy of {first(s, 'MSW')} as XMEXTRA",
                       lambda s: ["XMEXTRA: no device of the sizes file"]),
    "unit_twice": (lambda t, s: copy_card(t, first(s, "MPC1"), first(s, "MPC1")),
                   lambda s: f"{first(s, 'MPC1')} written twice",
                   lambda s: [f"{first(s, 'MPC1')}: more than one card"]),
    "w_wrong": (lambda t, s: scale_param(t, first(s, "MOP"), "W", 1.1), lambda s: f"W of {first(s, 'MOP')} 10 % wide",
                lambda s: [f"{first(s, 'MOP')}: W=", "sizes file says w_um * nf ="]),
    "unit_w_past_limit": (lambda t, s: scale_param(t, last(s, "MB2"), "W", 1 + 2e-6),
                          lambda s: f"W of {last(s, 'MB2')} 2 ppm wide", lambda s: [f"{last(s, 'MB2')}: W="]),
    "unit_w_short_past_limit": (lambda t, s: scale_param(t, first(s, "MTP"), "W", 1 - 2e-6),
                                lambda s: f"W of {first(s, 'MTP')} 2 ppm narrow",
                                lambda s: [f"{first(s, 'MTP')}: W="]),
    "w_garbled": (lambda t, s: edit_card(t, first(s, "MXL1"), r"\bW=\S+", "W=?"),
                  lambda s: f"W of {first(s, 'MXL1')} as xschem writes a failed tcleval",
                  lambda s: [f"{first(s, 'MXL1')}: W=?"]),
    "w_absent": (lambda t, s: edit_card(t, first(s, "MSN"), r" W=\S+", ""), lambda s: f"no W on {first(s, 'MSN')}",
                 lambda s: [f"{first(s, 'MSN')}: W=None"]),
    "l_wrong": (lambda t, s: scale_param(t, last(s, "MBP"), "L", 0.5), lambda s: f"L of {last(s, 'MBP')} halved",
                lambda s: [f"{last(s, 'MBP')}: L="]),
    "nf_one_more": (lambda t, s: edit_card(t, first(s, "MT1"), r"\bnf=(\d+)", lambda m: f"nf={int(m.group(1)) + 1}"),
                    lambda s: f"nf of {first(s, 'MT1')} one more", lambda s: [f"{first(s, 'MT1')}: nf="]),
    "wrong_model": (lambda t, s: edit_card(t, first(s, "MMD"), "nfet_g5v0d10v5", "nfet_01v8"),
                    lambda s: f"{first(s, 'MMD')} of model nfet_01v8",
                    lambda s: [f"{first(s, 'MMD')}: model sky130_fd_pr__nfet_01v8, "
                               "sizes file says sky130_fd_pr__nfet_g5v0d10v5"]),
    "m_2": (lambda t, s: edit_card(t, first(s, "MTP"), r"\bm=1\b", "m=2"), lambda s: f"m=2 on {first(s, 'MTP')}",
            lambda s: [f"{first(s, 'MTP')}: m=2"]),
    "cascode_swapped": (lambda t, s: swap_drain_source(t, last(s, "MNC2")),
                        lambda s: f"drain and source of {last(s, 'MNC2')} swapped",
                        lambda s: [f"{last(s, 'MNC2')}: terminals ", f"expected {expected(s, 'MNC2')} of MNC2"]),
    "class_ab_swapped": (lambda t, s: swap_drain_source(t, first(s, "MAP")),
                         lambda s: f"drain and source of {first(s, 'MAP')} swapped",
                         lambda s: [f"{first(s, 'MAP')}: terminals ", f"expected {expected(s, 'MAP')} of MAP"]),
    "mirror_gate_moved": (lambda t, s: set_nodes(t, first(s, "MT2"), [s["devices"]["MT2"]["terminals"]["d"], "FT2"]),
                          lambda s: f"the gate of {first(s, 'MT2')} on FT2",
                          lambda s: [f"{first(s, 'MT2')}: terminals ", f"expected {expected(s, 'MT2')} of MT2"]),
    "pair_inputs_crossed": (lambda t, s: set_nodes(t, first(s, "MN2"), nodes_of(t, first(s, "MN2"), 1) + ["INP"]),
                            lambda s: f"the gate of {first(s, 'MN2')} on INP",
                            lambda s: [f"{first(s, 'MN2')}: terminals ", f"expected {expected(s, 'MN2')} of MN2"]),
    "booster_on_other_side": (lambda t, s: set_nodes(t, first(s, "MX2"), nodes_of(t, first(s, "MX2"), 1) + ["FB1"]),
                              lambda s: f"the gate of {first(s, 'MX2')} on FB1",
                              lambda s: [f"{first(s, 'MX2')}: terminals ", f"expected {expected(s, 'MX2')} of MX2"]),
    "input_body_on_tail": (lambda t, s: set_nodes(t, first(s, "MP1"), nodes_of(t, first(s, "MP1"), 3) + ["SP"]),
                           lambda s: f"the body of {first(s, 'MP1')} on SP",
                           lambda s: [f"{first(s, 'MP1')}: terminals {expected(s, 'MP1').rsplit(' ', 1)[0]} SP, ",
                                      f"expected {expected(s, 'MP1')} of MP1"]),
    "cascode_well_on_vdd": (lambda t, s: set_nodes(t, first(s, "MPC2"), nodes_of(t, first(s, "MPC2"), 3) + ["VDD"]),
                            lambda s: f"the well of {first(s, 'MPC2')} on VDD",
                            lambda s: [f"{first(s, 'MPC2')}: terminals ", f"expected {expected(s, 'MPC2')} of MPC2"]),
    "shutdown_gate_on_sdb": (lambda t, s: set_nodes(t, first(s, "MSGN"), nodes_of(t, first(s, "MSGN"), 1) + ["SDB"]),
                             lambda s: f"the gate of {first(s, 'MSGN')} on SDB",
                             lambda s: [f"{first(s, 'MSGN')}: terminals ", f"expected {expected(s, 'MSGN')} of MSGN"]),
    "sense_drain_on_out": (lambda t, s: set_nodes(t, first(s, "MSP"), ["OUT"]),
                           lambda s: f"the drain of {first(s, 'MSP')} on OUT",
                           lambda s: [f"{first(s, 'MSP')}: terminals ", f"expected {expected(s, 'MSP')} of MSP"]),
    "capacitor_plates_swapped": (lambda t, s: set_nodes(t, first(s, "CM2"), nodes_of(t, first(s, "CM2"), 2)[::-1]),
                                 lambda s: f"the plates of {first(s, 'CM2')} swapped",
                                 lambda s: [f"{first(s, 'CM2')}: terminals OUT GN, expected GN OUT"]),
    "capacitor_on_fb2": (lambda t, s: set_nodes(t, last(s, "CM1"), ["FB2"]),
                         lambda s: f"the top plate of {last(s, 'CM1')} on FB2",
                         lambda s: [f"{last(s, 'CM1')}: terminals FB2 OUT, expected GP OUT"]),
    "capacitor_w_wrong": (lambda t, s: scale_param(t, last(s, "CM1"), "W", 1.01),
                          lambda s: f"W of {last(s, 'CM1')} 1 % wide",
                          lambda s: [f"{last(s, 'CM1')}: W=", "sizes file says capacitors.CM1.w_um="]),
    "capacitor_l_wrong": (lambda t, s: scale_param(t, first(s, "CM2"), "L", 0.99),
                          lambda s: f"L of {first(s, 'CM2')} 1 % short",
                          lambda s: [f"{first(s, 'CM2')}: L=", "sizes file says capacitors.CM2.l_um="]),
    "ports_out_of_order": (lambda t, s: t.replace(" INP INN ", " INN INP ", 1),
                           lambda s: "INP and INN swapped on the .subckt card",
                           lambda s: ["scamp_main: ports VDD VSS INN INP "]),
    "port_missing": (lambda t, s: t.replace(" SD ISP ISN\n", " ISP ISN\n", 1), lambda s: "no SD on the .subckt card",
                     lambda s: ["scamp_main: ports VDD VSS INP INN OUT REF VBN VBP VCP VBNO VBPO ISP ISN, "]),
    "truncated_no_ends": (lambda t, s: t[: len(t) // 2], lambda s: "the text cut in half (no .ends)",
                          lambda s: [".subckt scamp_main has no .ends"]),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_netlist_fault_fails(fault, fresh_netlist, sizes, tmp_path):
    edit, how, messages = FAULTS[fault]
    text = fresh_netlist.read_text()
    faulty = edit(text, sizes)
    assert faulty != text
    assert_fails(run_check(SIZES, write_case(tmp_path, fault, faulty, how(sizes))), *messages(sizes))


@pytest.mark.parametrize("factor", [1 + 5e-7, 1 - 5e-7])
def test_w_within_limit_passes(factor, fresh_netlist, sizes, tmp_path):
    name = last(sizes, "MB2")
    text = scale_param(fresh_netlist.read_text(), name, "W", factor)
    assert_passes(run_check(SIZES, write_case(tmp_path, "w_within_limit", text, f"W of {name} scaled by {factor}")))


def test_missing_netlist_fails(tmp_path):
    missing = tmp_path / "no_such.spice"
    assert_fails(run_check(SIZES, missing), "cannot read", str(missing))


# sizes faults, checked against the fresh netlist
def pop_terminal(d, name, key):
    d["devices"][name]["terminals"].pop(key)


def with_gate(sizes, name, gate):
    drain, _, source, body = expected(sizes, name).split()
    return f"{drain} {gate} {source} {body}"


SIZES_FAULTS = {
    # name: (edit, messages it must print as a function of the unedited sizes file)
    "count_changed": (lambda d: d["devices"]["MB2"].update(count=d["devices"]["MB2"]["count"] + 1),
                      lambda s: [f"XMB2_{count(s, 'MB2') + 1}: missing from the netlist",
                                 f"MB2: {count(s, 'MB2')} units in the netlist, count={count(s, 'MB2') + 1} "
                                 "in the sizes file"]),
    "capacitor_count_changed": (lambda d: d["capacitors"]["CM1"].update(count=d["capacitors"]["CM1"]["count"] + 1),
                                lambda s: [f"XCM1_{count(s, 'CM1') + 1}: missing from the netlist"]),
    "terminal_changed": (lambda d: d["devices"]["MMO"]["terminals"].update(g="SWD_X"),
                         lambda s: [f"{first(s, 'MMO')}: terminals {expected(s, 'MMO')}, ",
                                    f"expected {with_gate(s, 'MMO', 'SWD_X')} of MMO"]),
    "gate_on_vap": (lambda d: d["devices"]["MAN"]["terminals"].update(g="VAP"),
                    lambda s: [f"{first(s, 'MAN')}: terminals {expected(s, 'MAN')}, ",
                               f"expected {with_gate(s, 'MAN', 'VAP')} of MAN"]),
    "w_changed": (lambda d: d["devices"]["MN2"].update(w_um=d["devices"]["MN2"]["w_um"] + 0.01),
                  lambda s: [f"{first(s, 'MN2')}: W=", "sizes file says w_um * nf ="]),
    "l_changed": (lambda d: d["devices"]["MOP"].update(l_um=d["devices"]["MOP"]["l_um"] * 2),
                  lambda s: [f"{first(s, 'MOP')}: L="]),
    "nf_changed": (lambda d: d["devices"]["MPC1"].update(nf=d["devices"]["MPC1"]["nf"] + 1),
                   lambda s: [f"{first(s, 'MPC1')}: nf=", f"{first(s, 'MPC1')}: W="]),
    "capacitor_w_changed": (lambda d: d["capacitors"]["CM2"].update(w_um=d["capacitors"]["CM2"]["w_um"] * 1.01),
                            lambda s: [f"{first(s, 'CM2')}: W=", "sizes file says capacitors.CM2.w_um="]),
    "capacitor_plates_swapped": (lambda d: d["capacitors"]["CM1"].update(top="OUT", bottom="GP"),
                                 lambda s: [f"{first(s, 'CM1')}: terminals GP OUT, expected OUT GP"]),
    "device_removed": (lambda d: d["devices"].pop("MSAN"),
                       lambda s: [f"{first(s, 'MSAN')}: no device of the sizes file"]),
    "capacitor_removed": (lambda d: d["capacitors"].pop("CM2"),
                          lambda s: [f"{first(s, 'CM2')}: no device of the sizes file"]),
    "device_added": (lambda d: d["devices"].update(MX3=dict(d["devices"]["MX2"])),
                     lambda s: [f"{first(s, 'MX2').replace('MX2', 'MX3')}: missing from the netlist"]),
    "no_l_um": (lambda d: d["devices"]["MFP"].pop("l_um"), lambda s: ["MFP: no l_um in devices.MFP of the sizes file"]),
    "no_count": (lambda d: d["devices"]["MTP"].pop("count"),
                 lambda s: ["MTP: no count in devices.MTP of the sizes file"]),
    "no_terminals": (lambda d: d["devices"]["MDN2"].pop("terminals"),
                     lambda s: ["MDN2: no terminals in devices.MDN2 of the sizes file"]),
    "no_gate": (lambda d: pop_terminal(d, "MDP2", "g"),
                lambda s: ["MDP2: devices.MDP2.terminals=", "expected d, g, s and b"]),
    "no_capacitor_top": (lambda d: d["capacitors"]["CM1"].pop("top"),
                         lambda s: ["CM1: no top in capacitors.CM1 of the sizes file"]),
    "w_um_garbled": (lambda d: d["devices"]["MP1"].update(w_um="10,0"), lambda s: ["MP1: devices.MP1.w_um='10,0'"]),
    "w_um_nan": (lambda d: d["devices"]["MMD"].update(w_um=float("nan")), lambda s: ["MMD: devices.MMD.w_um=nan"]),
    "l_um_negative": (lambda d: d["devices"]["MSP"].update(l_um=-0.5), lambda s: ["MSP: devices.MSP.l_um=-0.5"]),
    "nf_fraction": (lambda d: d["devices"]["MX1"].update(nf=1.5), lambda s: ["MX1: devices.MX1.nf=1.5"]),
    "count_zero": (lambda d: d["devices"]["MBN"].update(count=0), lambda s: ["MBN: devices.MBN.count=0"]),
    "count_text": (lambda d: d["capacitors"]["CM2"].update(count="8"),
                   lambda s: ["CM2: capacitors.CM2.count='8'"]),
    "terminal_no_name": (lambda d: d["devices"]["MIP"]["terminals"].update(d=""),
                         lambda s: ["MIP: a net of devices.MIP is no name"]),
    "ports_out_of_order": (lambda d: d.update(ports=[d["ports"][1], d["ports"][0], *d["ports"][2:]]),
                           lambda s: ["scamp_main: ports VDD VSS ", "sizes file says VSS VDD "]),
    "no_devices": (lambda d: d.pop("devices"), lambda s: ["no check for cell scamp_main"]),
    "capacitors_no_table": (lambda d: d.update(capacitors=["CM1", "CM2"]),
                            lambda s: ["capacitors: capacitors in the sizes file is no table"]),
    "resistor_not_drawn": (lambda d: d.update(resistors={"RX": {
                               "device": "sky130_fd_pr__res_xhigh_po_1p41", "w_um": 1.41, "l_um": 10.0, "count": 1,
                               "ends": ["OUT", "VSS"], "body": "VSS"}}),
                           lambda s: ["XRX: missing from the netlist"]),
    "unknown_section": (lambda d: d.update(wells={}),
                        lambda s: ["wells: a section of the sizes file that the check does not read"]),
}


@pytest.mark.parametrize("fault", SIZES_FAULTS)
def test_sizes_fault_fails(fault, fresh_netlist, sizes, tmp_path):
    edit, messages = SIZES_FAULTS[fault]
    assert_fails(run_check(sizes_case(tmp_path, edit), fresh_netlist), *messages(sizes))


def test_truncated_sizes_fails(fresh_netlist, tmp_path):
    text = SIZES.read_text()
    path = tmp_path / "case.sizes.json"
    path.write_text(text[: len(text) // 2])
    assert_fails(run_check(path, fresh_netlist), "cannot read: JSONDecodeError")


def test_missing_sizes_fails(fresh_netlist, tmp_path):
    missing = tmp_path / "scamp_main.sizes.json"
    assert_fails(run_check(missing, fresh_netlist), "cannot read", str(missing))
