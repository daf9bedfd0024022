import json
import re
from pathlib import Path

import pytest

from lizampsizer.bench import bias_tc as bb
from lizampsizer.report import bias as br
from lizampsizer import runs, spice

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
SIZES = json.loads(br.SIZES.read_text())
ADD_SIZES = json.loads(br.ADD_SIZES.read_text())
RNET = json.loads(bb.RNET_SIZES.read_text())
FLOOR = br.start_floor_ua(SIZES)
WHERE = "test run"


def tt():
    return next(c for c in runs.corners_of(br.LIMITS) if c["name"] == "tt")


def start_log(name="bias_start_settled.txt"):
    return (CASES / name).read_text()


def with_figure(log, name, value):
    """The log with one figure's line set to value, or dropped when value is None."""
    pattern = re.compile(rf"^{name} = .*$\n", re.MULTILINE)
    assert len(pattern.findall(log)) == 1
    return pattern.sub("" if value is None else f"{name} = {value}\n", log)


# start-up record

def test_settled_record_passes():
    figs = br.read_start_log(start_log(), WHERE, FLOOR)
    assert figs["i_ref_op_ua"] == pytest.approx(4.997, rel=1e-3)
    assert figs["i_ref_1ms_ua"] == pytest.approx(figs["i_ref_op_ua"], rel=1e-3)


def test_record_at_zero_fails():
    log = start_log()
    for name in br.START_FIGURES:
        log = with_figure(log, name, "0.0000000000e+00")
    with pytest.raises(br.StartError, match="under the 2.5 uA"):
        br.read_start_log(log, WHERE, FLOOR)


def test_ramp_at_zero_fails():
    log = start_log()
    for name in ("i_ref_1ms_low_ua", "i_ref_1ms_high_ua", "i_ref_1ms_ua"):
        log = with_figure(log, name, "1.0000000000e-16")
    with pytest.raises(br.StartError, match="i_ref_1ms"):
        br.read_start_log(log, WHERE, FLOOR)


def test_band_edges():
    op = br.read_start_log(start_log(), WHERE, FLOOR)["i_ref_op_ua"]
    for factor in (0.901, 1.099):
        br.read_start_log(with_figure(start_log(), "i_ref_10us_low_ua", f"{op * factor:.10e}"), WHERE, FLOOR)
    for factor in (0.899, 1.101):
        with pytest.raises(br.StartError, match="i_ref_10us_low_ua"):
            br.read_start_log(with_figure(start_log(), "i_ref_10us_low_ua", f"{op * factor:.10e}"), WHERE, FLOOR)


def test_floor_edge():
    log = start_log()
    for name in br.START_FIGURES:
        log = with_figure(log, name, "2.4990000000e+00")
    with pytest.raises(br.StartError, match="under"):
        br.read_start_log(log, WHERE, FLOOR)
    log = start_log()
    for name in br.START_FIGURES:
        log = with_figure(log, name, "2.5010000000e+00")
    br.read_start_log(log, WHERE, FLOOR)


@pytest.mark.parametrize("name", br.START_FIGURES)
def test_missing_start_figure_fails(name):
    with pytest.raises(br.StartError, match=f"{name} missing"):
        br.read_start_log(with_figure(start_log(), name, None), WHERE, FLOOR)


def test_garbled_start_figure_fails():
    with pytest.raises(br.StartError, match="not a number"):
        br.read_start_log(with_figure(start_log(), "i_ref_10us_ua", "4.99x"), WHERE, FLOOR)


def test_oscillating_record_at_tt_fails():
    with pytest.raises(br.StartError, match="after the 10 us ramp"):
        br.read_start_log(start_log("bias_start_tt.txt"), WHERE, FLOOR)


# bias_op and bias_tc logs and printed lines

def printed_line(bench, corner, figs):
    return f"{bench} {corner}: " + ", ".join(f"{k}={float(v):.5g}" for k, v in figs.items()) + "\n"


@pytest.mark.parametrize("case, bench, figures", [("bias_op_tt.txt", "bias_op", bb.OP_FIGURES),
                                                  ("bias_tc_tt.txt", "bias_tc", bb.TC_FIGURES + bb.OP_FIGURES)])
def test_op_log_and_printed_line(case, bench, figures):
    log = (CASES / case).read_text()
    found = spice.parse_figures(log)
    figs = br.op_figures(br.Run(bench, "tt", WHERE, found, None), figures)
    assert set(figs) == set(figures)
    runs.check_agree(runs.printed_figures(printed_line(bench, "tt", figs), bench, "tt", WHERE), figs, WHERE)


def test_op_log_temperature():
    log = (CASES / "bias_op_tt.txt").read_text()
    assert runs.temp_fault(log, [27.0]) is None
    assert "asked for [85.0]" in runs.temp_fault(log, [85.0])
    assert runs.temp_fault(log, [27.0, 27.0]) is not None
    assert runs.temp_fault(log.replace("Doing analysis", "Skipped"), [27.0]) is not None


def test_op_missing_and_garbled_fail():
    found = spice.parse_figures((CASES / "bias_op_tt.txt").read_text())
    missing = {k: v for k, v in found.items() if k != "total_ua"}
    with pytest.raises(br.BiasError, match="total_ua missing"):
        br.op_figures(br.Run("bias_op", "tt", WHERE, missing, None))
    with pytest.raises(br.BiasError, match="not a number"):
        br.op_figures(br.Run("bias_op", "tt", WHERE, {**found, "add_n_ua": "4.6x"}, None))
    with pytest.raises(br.BiasError, match="timestep too small"):
        br.op_figures(br.Run("bias_op", "tt", WHERE, found, "error: timestep too small"))


def test_printed_line_faults():
    figs = br.op_figures(br.Run("bias_op", "tt", WHERE, spice.parse_figures((CASES / "bias_op_tt.txt").read_text()),
                                None))
    line = printed_line("bias_op", "tt", figs)
    with pytest.raises(runs.RunError, match="0 lines"):
        runs.printed_figures(line, "bias_op", "ss", WHERE)
    with pytest.raises(runs.RunError, match="2 lines"):
        runs.printed_figures(line + line, "bias_op", "tt", WHERE)
    with pytest.raises(runs.RunError, match="no figure"):
        runs.printed_figures(line.replace("total_ua=", "total_ua "), "bias_op", "tt", WHERE)
    with pytest.raises(runs.RunError, match="no figure"):
        runs.printed_figures(line.replace("total_ua=", "=", 1), "bias_op", "tt", WHERE)
    with pytest.raises(spice.SpiceError, match="total_ua missing"):
        runs.check_agree(runs.printed_figures(re.sub(r", total_ua=[^,]+", "", line), "bias_op", "tt", WHERE), figs,
                         WHERE)
    with pytest.raises(spice.SpiceError, match="not a number"):
        runs.check_agree(runs.printed_figures(re.sub(r"total_ua=[^,]+", "total_ua=2x", line), "bias_op", "tt",
                                              WHERE), figs, WHERE)
    off = re.sub(r"total_ua=[^,]+", f"total_ua={figs['total_ua'] * 1.001:.5g}", line)
    with pytest.raises(runs.RunError, match="total_ua printed"):
        runs.check_agree(runs.printed_figures(off, "bias_op", "tt", WHERE), figs, WHERE)


def test_ports_checked(tmp_path):
    netlist = (REPO / br.NETLIST).read_text()
    good = tmp_path / "good.spice"
    good.write_text(netlist)
    runs.check_ports(good, br.CELL, SIZES["ports"])
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(netlist.replace("VBN_ADD VBP_ADD", "VBP_ADD VBN_ADD", 1))
    with pytest.raises(runs.RunError, match="ports"):
        runs.check_ports(swapped, br.CELL, SIZES["ports"])
    with pytest.raises(runs.RunError, match="missing"):
        runs.check_ports(tmp_path / "none.spice", br.CELL, SIZES["ports"])


# tc by length

def hand_tc(temp_c):
    """1 + tc1 dT + tc2 dT^2 of the res_xhigh_po body, read here from the kit's model text."""
    lib = spice.kit_lib("sky130A").parent / "continuous"
    model = (lib / "models_resistors.spice").read_text()
    number = r"([-+]?[\d.]+(?:e[-+]?\d+)?)"
    m = re.search(rf"\.subckt\s+sky130_fd_pr__res_xhigh_po .*?\.model resbody r tc1 = \{{{number}-{number}\*"
                  rf"sw_sky130_fd_pr__res_xhigh_po_rs\}} tc2 = {number} tnom = {number}", model, flags=re.DOTALL)
    rs = re.search(r"sw_sky130_fd_pr__res_xhigh_po_rs = \{(\S+?)\+", (lib / "parameters_res_nom.spice").read_text())
    tc1 = float(m.group(1)) - float(m.group(2)) * float(rs.group(1))
    dt = temp_c - float(m.group(4))
    return 1 + tc1 * dt + float(m.group(3)) * dt * dt


@pytest.mark.parametrize("temp_c", [-40.0, 85.0])
def test_tc_length_against_hand(temp_c):
    factor = hand_tc(temp_c)
    assert bb.body_factor(temp_c) == pytest.approx(factor, abs=1e-6)
    fit = RNET["fit"]
    l_um = RNET["unit"]["l_um"]
    hand_l = (factor * (fit["rs_ohm_per_um"] * l_um + fit["r_ends_ohm"]) - fit["r_ends_ohm"]) / fit["rs_ohm_per_um"]
    assert bb.scaled_length(l_um, bb.body_factor(temp_c), fit["rs_ohm_per_um"], fit["r_ends_ohm"]) == \
        pytest.approx(hand_l, abs=1e-6)
    text, lengths = bb.scale_netlist((REPO / br.NETLIST).read_text(), bb.body_factor(temp_c), fit, RNET["device"])
    assert lengths == pytest.approx([hand_l] * SIZES["reference"]["resistor"]["units"], abs=1e-6)
    # the unit moves by the factor
    r = fit["rs_ohm_per_um"] * lengths[0] + fit["r_ends_ohm"]
    assert r / (fit["rs_ohm_per_um"] * l_um + fit["r_ends_ohm"]) == pytest.approx(factor, abs=1e-6)


def test_tc_factor_direction():
    # silicon's res_xhigh_po rises when cold and falls when hot
    assert bb.body_factor(-40.0) > 1.15 and bb.body_factor(85.0) < 0.87


def test_scale_netlist_only_resistors():
    netlist = (REPO / br.NETLIST).read_text()
    text, lengths = bb.scale_netlist(netlist, 0.9, RNET["fit"], RNET["device"])
    old, new = netlist.splitlines(), text.splitlines()
    assert len(old) == len(new)
    changed = [(a, b) for a, b in zip(old, new) if a != b]
    assert len(changed) == len(lengths) == 3
    assert all(a.startswith("XRREF_") and f"l={lengths[0]:.6f}" in b for a, b in changed)


def test_scale_netlist_continuation():
    text, lengths = bb.scale_netlist(f"XR1 a b VSS {RNET['device']}\n+ L = 10 mult=1 m=1\n", 1.0, RNET["fit"],
                                     RNET["device"])
    assert lengths == pytest.approx([10.0])
    assert text == f"XR1 a b VSS {RNET['device']} l=10.000000 mult=1 m=1\n"


@pytest.mark.parametrize("netlist, message", [
    ("XM1 d g s b sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2\n", "no sky130_fd_pr__res_xhigh_po"),
    ("XR1 a b VSS sky130_fd_pr__res_xhigh_po_0p35 L=10\n", "the unit fit is of"),
    ("XR1 a b VSS sky130_fd_pr__res_xhigh_po_1p41 L=10u\n", "not a plain number"),
    ("XR1 a b VSS sky130_fd_pr__res_xhigh_po_1p41 mult=1\n", "0 l= parameters"),
])
def test_scale_netlist_faults(netlist, message):
    with pytest.raises(bb.BenchError, match=message):
        bb.scale_netlist(netlist, 1.0, RNET["fit"], RNET["device"])


def test_tc_deck_shares_op_body():
    op = bb.OP_DECK.read_text()
    deck = bb.tc_deck(Path("header.spice"), Path("cells_tc.spice"), op)
    assert deck.startswith("* bias_tc:")
    assert op.split("\n", 1)[1].rsplit(".end", 1)[0] in deck
    assert deck.count(".end\n") == 1 and deck.endswith(".end\n")
    with pytest.raises(bb.BenchError, match="title"):
        bb.op_body(".param a = 1\n.end\n")
    with pytest.raises(bb.BenchError, match=".end"):
        bb.op_body("* title\n.param a = 1\n")


def test_tc_bench_outside_signoff_fails(monkeypatch):
    for key in ("HEADER", "NETLIST", "DIR", "TEMP"):
        monkeypatch.delenv(f"SIGNOFF_{key}", raising=False)
    assert bb.main([]) != 0


# decks against the sizes file

def test_decks_match_sizes():
    br.check_decks(br.OP_DECK.read_text(), br.START_DECK.read_text(), SIZES)


@pytest.mark.parametrize("deck, old, new, message", [
    ("op", ".param nfet_w = 1.55", ".param nfet_w = 1.56", "nfet_w"),
    ("op", ".param add_units = 36", ".param add_units = 35", "add_units"),
    ("op", ".param out_units = 72\n", "", "out_units missing"),
    ("op", ".param pfet_l = 2.0", ".param pfet_l = 2.o", "not a number"),
    ("start", "let least_ua = 2.5", "let least_ua = 1.25", "least_ua"),
    ("start", "let tolerance = 0.1", "let tolerance = 0.2", "tolerance"),
])
def test_decks_against_sizes_faults(deck, old, new, message):
    op, start = br.OP_DECK.read_text(), br.START_DECK.read_text()
    if deck == "op":
        assert old in op
        op = op.replace(old, new)
    else:
        assert old in start
        start = start.replace(old, new)
    with pytest.raises((br.BiasError, spice.SpiceError), match=message):
        br.check_decks(op, start, SIZES)


# the add loads against scamp_add's prediction

def add_sizes_with(**tt):
    """scamp_add's sizes with the loads' figures of predicted.tt set as given: vdd_v, vcn_v, vbf_v and vcp_v."""
    data = json.loads(json.dumps(ADD_SIZES))
    data["predicted"]["tt"].update(tt)
    return data


def op_with(**params):
    """bias_op's deck with .param lines set as given, or dropped where the value is None."""
    text = br.OP_DECK.read_text()
    for name, value in params.items():
        pattern = re.compile(rf"^\.param {name} = .*$\n", re.MULTILINE)
        assert len(pattern.findall(text)) == 1, name
        text = pattern.sub("" if value is None else f".param {name} = {value}\n", text)
    return text


def test_loads_match_add_sizes():
    loads = br.check_loads(br.OP_DECK.read_text(), ADD_SIZES, SIZES)
    assert set(loads) == {"add_vcn_v", "add_vbf_v", "add_vcp_drop_v"}


@pytest.mark.parametrize("name", ["add_vcn_v", "add_vbf_v", "add_vcp_drop_v"])
@pytest.mark.parametrize("offset_v, passes", [(0.049, True), (-0.049, True), (0.051, False), (-0.051, False)])
def test_load_band_edges(name, offset_v, passes):
    want = br.add_loads(ADD_SIZES)[name]
    op = op_with(**{name: f"{want + offset_v:.6f}"})
    if passes:
        br.check_loads(op, ADD_SIZES, SIZES)
    else:
        with pytest.raises(br.BiasError, match=f"{name} = .*more than 50 mV apart"):
            br.check_loads(op, ADD_SIZES, SIZES)


def test_load_follows_add_prediction():
    """The deck stays, and scamp_add's prediction stands just inside and just past the band from it, either way."""
    params = br.check_loads(br.OP_DECK.read_text(), ADD_SIZES, SIZES)
    vdd = ADD_SIZES["predicted"]["tt"]["vdd_v"]
    for offset_v, passes in ((0.049, True), (-0.049, True), (0.051, False), (-0.051, False)):
        for key, value in (("vcn_v", params["add_vcn_v"] + offset_v), ("vbf_v", params["add_vbf_v"] + offset_v),
                           ("vcp_v", vdd - params["add_vcp_drop_v"] + offset_v)):
            moved = add_sizes_with(**{key: value})
            if passes:
                br.check_loads(br.OP_DECK.read_text(), moved, SIZES)
            else:
                with pytest.raises(br.BiasError, match="more than 50 mV apart"):
                    br.check_loads(br.OP_DECK.read_text(), moved, SIZES)


def test_load_missing_or_garbled_fails():
    with pytest.raises(spice.SpiceError, match="add_vbf_v missing"):
        br.check_loads(op_with(add_vbf_v=None), ADD_SIZES, SIZES)
    with pytest.raises(spice.SpiceError, match="add_vcn_v = 2.o355 is not a number"):
        br.check_loads(op_with(add_vcn_v="2.o355"), ADD_SIZES, SIZES)
    with pytest.raises(br.BiasError, match="no usable predicted.tt figure"):
        br.check_loads(br.OP_DECK.read_text(), add_sizes_with(vbf_v="1.7x"), SIZES)
    data = json.loads(json.dumps(ADD_SIZES))
    del data["predicted"]["tt"]["vcp_v"]
    with pytest.raises(br.BiasError, match="no usable predicted.tt figure.*vcp_v"):
        br.check_loads(br.OP_DECK.read_text(), data, SIZES)
    with pytest.raises(br.BiasError, match="nan"):
        br.check_loads(br.OP_DECK.read_text(), add_sizes_with(vcn_v=float("nan")), SIZES)


@pytest.mark.parametrize("units", [{"VCN": 1, "VCP": 1, "VBF": 1}, {"VCN": 2, "VCP": 2, "VBF": 1},
                                   {"VCN": 2, "VCP": 1}, None])
def test_unequal_output_units_fail(units):
    data = json.loads(json.dumps(ADD_SIZES))
    if units is None:
        del data["choices"]["bias_units"]
    else:
        data["choices"]["bias_units"] = units
    with pytest.raises(br.BiasError, match="choices.bias_units"):
        br.check_loads(br.OP_DECK.read_text(), data, SIZES)


# prediction, picks and misses

def test_prediction_check():
    assert br.check_prediction(5.0, 5.2, WHERE) == pytest.approx(5.0 / 5.2 - 1)
    br.check_prediction(5.49, 5.0, WHERE)
    for predicted, simulated in ((10.0, 5.0), (5.0, 10.0), (5.51, 5.0), (4.49, 5.0)):
        with pytest.raises(br.BiasError, match="more than 10%"):
            br.check_prediction(predicted, simulated, WHERE)


@pytest.mark.parametrize("pick, values, want", [
    (br.greatest, {"tt": 250.0, "ff": 290.0}, "ff"),
    (br.greatest, {"ff": 290.0, "tt": 250.0}, "ff"),
    (br.greatest, {"tt": 290.0, "ff": 290.0}, "tt"),
    (br.least, {"tt": 0.12, "ss": 0.11}, "ss"),
    (br.least, {"ss": 0.11, "tt": 0.12}, "ss"),
    (br.least, {"ss": 0.11, "tt": 0.11}, "ss"),
])
def test_picks(pick, values, want):
    assert pick(values)[0] == want


def test_picks_of_nothing_fail():
    for pick in (br.greatest, br.least):
        with pytest.raises(br.BiasError):
            pick({})


def corner_rows(totals, margin=0.1):
    """Corners with bias_op's tt figures, each its own total and margin, and a settled start-up."""
    op = br.op_figures(br.Run("bias_op", "tt", WHERE, spice.parse_figures((CASES / "bias_op_tt.txt").read_text()),
                              None))
    tc = br.op_figures(br.Run("bias_tc", "tt", WHERE, spice.parse_figures((CASES / "bias_tc_tt.txt").read_text()),
                              None), bb.TC_FIGURES + bb.OP_FIGURES)
    start = br.read_start_log(start_log(), WHERE, FLOOR)
    rows = []
    for name, total in totals.items():
        figs = {**op, "total_ua": total, "main_vcp_margin_v": margin}
        rows.append(br.Corner(name, figs, {**tc, "total_ua": total, "main_vcp_margin_v": margin}, start, None))
    return rows


@pytest.mark.parametrize("totals, want", [({"tt": 250.0, "ss": 270.0}, "270.00 uA at ss"),
                                          ({"tt": 270.0, "ss": 250.0}, "270.00 uA at tt")])
def test_render_picks_greatest_total(totals, want):
    rows = corner_rows(totals)
    text = br.render(SIZES, [tt()], rows, [], [], br.misses(rows, SIZES), LOADS)
    line = next(ln for ln in text.splitlines() if ln.startswith("- Greatest total:"))
    assert f"{want} (bias_op)" in line
    assert text.startswith("Generated by `make bias-report`") and "\n# scamp_bias over corners" in text


LOADS = br.add_loads(ADD_SIZES)


@pytest.mark.parametrize("swings, want", [({"tt": 0.9, "ss": -1.2}, "1.20 % (ss VCP_ADD (bias_op))"),
                                          ({"tt": -1.2, "ss": 0.9}, "1.20 % (tt VCP_ADD (bias_op))")])
def test_render_picks_greatest_output_change(swings, want):
    rows = corner_rows({name: 250.0 for name in swings})
    for r in rows:
        r.op = {**r.op, "add_vcn_swing_pct": 0.1, "add_vcp_swing_pct": swings[r.name], "add_vbf_swing_pct": -0.1}
        r.tc = {**r.tc, "add_vcn_swing_pct": 0.1, "add_vcp_swing_pct": 0.5, "add_vbf_swing_pct": -0.1}
    text = br.render(SIZES, [tt()], rows, [], [], [], LOADS)
    line = next(ln for ln in text.splitlines() if ln.startswith("- Greatest change of an output"))
    assert want in line


@pytest.mark.parametrize("currents, want", [({"tt": 2.4, "ss": 2.65}, "6.0% (ss VCN_ADD (bias_op))"),
                                            ({"tt": 2.65, "ss": 2.4}, "6.0% (tt VCN_ADD (bias_op))")])
def test_render_picks_greatest_departure_from_units(currents, want):
    rows = corner_rows({name: 250.0 for name in currents})
    for r in rows:
        unit = r.op["i_ref_ua"] / SIZES["unit_divider"]
        exact = {"add_vcn_ua": 2 * unit, "add_vcp_ua": unit, "add_vbf_ua": unit}
        r.op = {**r.op, **exact, "add_vcn_ua": currents[r.name] / 2.5 * 2 * unit}
        r.tc = {**r.tc, **{k: v * r.tc["i_ref_ua"] / r.op["i_ref_ua"] for k, v in exact.items()}}
    text = br.render(SIZES, [tt()], rows, [], [], [], LOADS)
    line = next(ln for ln in text.splitlines() if ln.startswith("- Greatest departure"))
    assert want in line


def test_render_names_loads_and_moved_margins():
    rows = corner_rows({"tt": 250.0})
    text = br.render(SIZES, [tt()], rows, [], [], [], LOADS)
    assert f"bias_op loads VCN_ADD at {LOADS['add_vcn_v']:g} V" in text
    assert "no longer measured" in text and "add VCN (V)" not in text


def test_misses_at_the_limits():
    hold = SIZES["worst_total"]["hold_ua"]
    assert br.misses(corner_rows({"tt": hold}), SIZES) == []
    found = br.misses(corner_rows({"tt": hold + 0.01}), SIZES)
    assert len(found) == 2 and all("above the hold" in m for m in found)
    found = br.misses(corner_rows({"tt": 250.0}, margin=-0.001), SIZES)
    assert len(found) == 2 and all("main VCP" in m for m in found)
    rows = corner_rows({"tt": 250.0})
    rows[0].start_failure = "no record"
    assert br.misses(rows, SIZES) == ["Start-up at tt: no record."]


# crossings file

def crossing_runs(names):
    op = spice.parse_figures((CASES / "bias_op_tt.txt").read_text())
    tc = spice.parse_figures((CASES / "bias_tc_tt.txt").read_text())
    start = spice.parse_figures(start_log("bias_start_tt.txt"))
    runs = {}
    for n in names:
        runs[(n, "bias_op")] = br.Run("bias_op", n, WHERE, {k: op[k] for k in bb.OP_FIGURES}, None)
        runs[(n, "bias_tc")] = br.Run("bias_tc", n, WHERE, {k: tc[k] for k in br.BENCH_FIGURES["bias_tc"]}, None)
        runs[(n, "bias_start")] = br.Run("bias_start", n, WHERE, {k: v for k, v in start.items()
                                                                  if k in br.START_FIGURES},
                                         "error: after the 10 us ramp, spans 0 to 106 uA")
    return runs


def crossings(names):
    return [{"name": n, "process": "ss", "temp": 27} for n in names]


def test_crossings_round_trip(tmp_path):
    path = tmp_path / "x.csv"
    runs = crossing_runs(["a", "b"])
    br.write_crossings(path, runs)
    back = br.read_crossings(path, br.CROSSINGS_CONFIG, crossings(["a", "b"]))
    assert {k: (r.found, r.error) for k, r in back.items()} == {k: (r.found, r.error) for k, r in runs.items()}
    rows = br.evaluate(back, crossings(["a", "b"]), FLOOR)
    assert [r.start_failure for r in rows] == ["error: after the 10 us ramp, spans 0 to 106 uA"] * 2


def test_crossings_faults(tmp_path):
    path = tmp_path / "x.csv"
    with pytest.raises(runs.RunError, match="missing"):
        br.read_crossings(path, br.CROSSINGS_CONFIG, crossings(["a"]))
    br.write_crossings(path, crossing_runs(["a"]))
    text = path.read_text()
    with pytest.raises(br.BiasError, match="no record of b, bias_op"):
        br.read_crossings(path, br.CROSSINGS_CONFIG, crossings(["a", "b"]))
    with pytest.raises(br.BiasError, match="no crossing"):
        br.read_crossings(path, br.CROSSINGS_CONFIG, [])
    first = next(ln for ln in text.splitlines() if ln.startswith("a,bias_op,"))
    path.write_text(text + first + "\n")
    with pytest.raises(br.BiasError, match="stands twice"):
        br.read_crossings(path, br.CROSSINGS_CONFIG, crossings(["a"]))
    path.write_text(text.replace(first, first.rsplit(",", 1)[0] + ",4.9x"))
    with pytest.raises(br.BiasError, match="not a number"):
        br.read_crossings(path, br.CROSSINGS_CONFIG, crossings(["a"]))
    path.write_text(text.replace("corner,bench,figure,value", "corner,bench,value"))
    with pytest.raises(runs.RunError, match="header"):
        br.read_crossings(path, br.CROSSINGS_CONFIG, crossings(["a"]))


# through signoff sim, at tt

@pytest.fixture(scope="module")
def tt_runs(tmp_path_factory):
    out = tmp_path_factory.mktemp("bias_report")
    return {bench: br.run_bench(br.CONFIG, bench, tt(), out / bench, SIZES["ports"]) for bench in ("bias_op", "bias_tc")}


def test_bias_op_at_tt(tt_runs):
    figs = br.op_figures(tt_runs["bias_op"])
    predicted = SIZES["predicted"]["tt"]["simulated"]
    br.check_prediction(predicted["i_ref_ua"], figs["i_ref_ua"], "tt")
    assert figs["total_ua"] == pytest.approx(figs["bias_ua"] + sum(figs[f"{b}_n_ua"] for b in br.BRANCHES))
    for b in br.BRANCHES:
        assert figs[f"{b}_n_ua"] == pytest.approx(SIZES["branches"][b]["units"] * figs["i_ref_ua"] / 4, rel=0.1)
    assert min(figs[f"{b}_{s}_margin_v"] for b in br.CASCODED for s in ("vcn", "vcp")) > 0
    # each add output carries its count of units, and moves by less than 2 % over 0.3 V
    for output, units in SIZES["branches"]["add"]["current_outputs"].items():
        o = output.lower()
        assert figs[f"add_{o}_ua"] == pytest.approx(units * figs["i_ref_ua"] / 4, rel=0.1)
        assert abs(figs[f"add_{o}_swing_pct"]) < 2


def test_bias_tc_at_tt(tt_runs):
    op, tc = br.op_figures(tt_runs["bias_op"]), br.op_figures(tt_runs["bias_tc"], br.BENCH_FIGURES["bias_tc"])
    assert tc["tc_factor"] == pytest.approx(hand_tc(27.0), abs=1e-6)
    # 27 C is 2 K above tnom, so the resistor falls by 0.5 % and I_ref rises by about as much
    assert tc["i_ref_ua"] / op["i_ref_ua"] - 1 == pytest.approx(1 / tc["tc_factor"] - 1, rel=0.2)
    br.check_prediction(SIZES["predicted"]["tt"]["hand_tc"]["i_ref_ua"], tc["i_ref_ua"], "tt")
