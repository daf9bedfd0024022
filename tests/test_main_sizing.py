import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lizampsizer import gmid
from lizampsizer.size import main

REPO = Path(__file__).resolve().parents[1]
SIZES = REPO / "design" / "scamp_main.sizes.json"


@pytest.fixture(scope="module")
def sizes():
    return json.loads(SIZES.read_text())


@pytest.fixture(scope="module")
def hot():
    inputs = main.load_inputs(REPO)
    return main.corner_of(main.DRIVE_CORNER, inputs)


# output drive at ss, 85 C, 3.0 V
@pytest.mark.parametrize("kind, device, gate", [("pfet", "MOP", "vsg_max_v"), ("nfet", "MON", "vgs_max_v")])
def test_drive_hold_just_under_fails_just_over_passes(sizes, hot, kind, device, gate):
    drive = sizes["choices"]["drive"]
    hold = drive["hold_ma"] * 1e-3
    vgs = drive[gate]
    least = main.output_width(hot, kind, vgs, hold)
    main.check_drive(main.drive_current(hot, kind, least * 1.002, vgs), hold, device)
    with pytest.raises(main.SizingError, match=f"{device} drives .* under the hold of 1.690 mA"):
        main.check_drive(main.drive_current(hot, kind, least * 0.998, vgs), hold, device)
    # the drawn width holds the drive without the wiring allowance
    entry = sizes["devices"][device]
    main.check_drive(main.drive_current(hot, kind, main.width(entry) / main.WIRING_ALLOWANCE, vgs), hold, device)


def test_drive_current_scales_with_width_hand(hot):
    # the lookups give a current per um of the 10 um curves: 50 um carries five times what 10 um carries
    one = main.drive_current(hot, "nfet", 10.0, 2.4)
    assert main.drive_current(hot, "nfet", 50.0, 2.4) == pytest.approx(5 * one, rel=1e-12)
    assert 0 < one < main.drive_current(hot, "nfet", 10.0, 2.6)


def test_drive_corner_is_the_hot_slow_crossing(sizes, hot):
    drive = sizes["choices"]["drive"]
    assert drive["corner"] == "ss_hot_3v0" and hot.vdd == 3.0 and drive["vdd"] == 3.0
    assert hot.table.meta["temp"] == 85.0 and hot.table.meta["process"] == "ss"
    assert drive["hold_ma"] == pytest.approx(1.3 * 1.3, rel=1e-9)
    # the gate limits: two Vdsat and 0.1 V from each rail
    assert drive["vsg_max_v"] == pytest.approx(3.0 - drive["vdsat_sink_v"] - drive["vdsat_cascode_n_v"] - 0.1, abs=2e-5)
    assert drive["vgs_max_v"] == pytest.approx(3.0 - drive["vdsat_mirror_v"] - drive["vdsat_cascode_p_v"] - 0.1,
                                               abs=2e-5)


def test_hot_table_is_weaker_than_cold(hot):
    # the output devices are weakest when hot (design review R1): the same pfet at 2.6 V of drive, 0.2 V across
    cold = gmid.load("ss")
    assert main.drive_current(hot, "pfet", 100.0, 2.6) < 0.9 * cold.at_vgs("pfet", "id", L=0.5, VDS=0.2, VGS=2.6) * 10


def test_fingers_hand():
    # 106 um: 11 fingers of 9.64 um (rounded up to the 10 nm grid); 0.3 um: one finger at the kit's least 0.42 um
    assert main.fingers(106.0) == (9.64, 11)
    assert main.fingers(10.0) == (10.0, 1)
    assert main.fingers(0.3) == (0.42, 1)


# the sizes file
def test_sizes_file(sizes):
    dev = sizes["devices"]
    assert sizes["ports"] == main.PORTS
    assert dev["MSP"]["w_um"] * main.SENSE_RATIO == pytest.approx(main.width(dev["MOP"]), abs=0.5)
    assert dev["MSN"]["w_um"] * main.SENSE_RATIO == pytest.approx(main.width(dev["MON"]), abs=0.5)
    assert dev["MSN"]["w_um"] >= main.W_MIN_UM
    for a, b in (("MP1", "MP2"), ("MP1", "MSW"), ("MN1", "MN2"), ("MT1", "MT2"), ("MPC1", "MPC2"),
                 ("MNC1", "MNC2"), ("MX1", "MX2"), ("MAP", "MFP"), ("MAN", "MFN")):
        assert {k: dev[a][k] for k in ("w_um", "l_um", "nf", "count")} == \
               {k: dev[b][k] for k in ("w_um", "l_um", "nf", "count")}, (a, b)
    assert dev["MOP"]["terminals"] == {"d": "OUT", "g": "GP", "s": "VDD", "b": "VDD"}
    assert dev["MON"]["terminals"] == {"d": "OUT", "g": "GN", "s": "VSS", "b": "VSS"}
    caps = sizes["capacitors"]
    assert {k: v for k, v in caps["CM1"].items() if k != "top"} == {k: v for k, v in caps["CM2"].items() if k != "top"}
    assert (caps["CM1"]["top"], caps["CM2"]["top"], caps["CM1"]["bottom"]) == ("GP", "GN", "OUT")


def test_predictions_hold_their_targets(sizes):
    for corner, p in sizes["predicted"].items():
        assert p["gain_met"] == (p["dc_gain_db"] >= 90.5), corner
        assert p["dc_gain_db"] == pytest.approx(p["sum_gain_db"] + p["out_gain_db"], abs=1e-3), corner
        assert 20 * math.log10(p["a_m0"]) == pytest.approx(p["dc_gain_db"], abs=1e-3), corner
    assert sizes["predicted"]["tt"]["iq_out_ua"] == pytest.approx(90.0, rel=0.03)
    assert sizes["predicted"]["tt"]["gbw_hz"] == pytest.approx(1e6, rel=0.01)


def test_miller_capacitance_hand(sizes):
    # two capacitors of 8 units of ca (w + dw)^2 each at the nominal cap corner (tt)
    p = sizes["predicted"]["tt"]
    cap = sizes["capacitors"]["CM1"]
    c_m = 2 * cap["count"] * 2e-15 * (cap["w_um"] + 0.15) ** 2
    assert p["c_miller_pf"] == pytest.approx(c_m * 1e12, rel=1e-4)
    assert p["gbw_hz"] == pytest.approx(1e6, rel=0.01)


def test_output_gain_hand(sizes):
    # (gm_p + gm_n) / (1/R_L + gds_p + gds_n) is at most gm_out R_L
    p = sizes["predicted"]["tt"]
    assert 10 ** (p["out_gain_db"] / 20) <= p["gm_out_ms"] * 1e-3 * 1e3


def test_sizes_file_is_the_sizers(sizes):
    again = main.size(root=REPO)
    assert main._rounded(again["devices"]) == sizes["devices"]
    assert main._rounded(again["capacitors"]) == sizes["capacitors"]


# bad input
@pytest.mark.parametrize("kwargs, named", [
    ({"gbw_hz": -1e6}, "GBW = -1000000.0"),
    ({"gbw_hz": float("nan")}, "GBW = nan"),
    ({"iq_out_ua": 0.0}, "output quiescent current (uA) = 0.0"),
    ({"tail_units": 0}, "tail units = 0"),
    ({"fold_units": 2.5}, "fold units = 2.5"),
    ({"tail_units": True}, "tail units = True"),
    ({"tail_units": 40, "fold_units": 16}, "16 fold units"),
    ({"kit": "nokit"}, "kit 'nokit'"),
])
def test_bad_input_names_the_value(kwargs, named):
    with pytest.raises(main.SizingError) as info:
        main.size(root=REPO, **kwargs)
    assert named in str(info.value)


def test_missing_bias_sizes_fails(tmp_path):
    shutil.copytree(REPO / "signoff", tmp_path / "signoff")
    with pytest.raises(main.SizingError, match="design/scamp_bias.sizes.json: no scamp_bias sizes"):
        main.size(root=tmp_path)


def test_garbled_bias_sizes_fails(tmp_path):
    shutil.copytree(REPO / "signoff", tmp_path / "signoff")
    (tmp_path / "design").mkdir()
    bias = json.loads((REPO / "design" / "scamp_bias.sizes.json").read_text())
    bias["predicted"]["ff"]["simulated"]["unit_ua"] = "lots"
    (tmp_path / "design" / "scamp_bias.sizes.json").write_text(json.dumps(bias))
    with pytest.raises(main.SizingError, match="predicted.ff.simulated.unit_ua = 'lots' is not a number"):
        main.size(root=tmp_path)


def test_missing_crossing_fails(tmp_path):
    shutil.copytree(REPO / "signoff", tmp_path / "signoff")
    shutil.copytree(REPO / "design", tmp_path / "design")
    text = (tmp_path / "signoff" / "scamp_crossings.toml").read_text().replace('"ss_hot_3v0"', '"ss_warm_3v0"')
    (tmp_path / "signoff" / "scamp_crossings.toml").write_text(text)
    with pytest.raises(main.SizingError, match="corner ss_hot_3v0 is in neither"):
        main.size(root=tmp_path)


def test_command_line_bad_value_fails(tmp_path):
    out = tmp_path / "main.sizes.json"
    proc = subprocess.run([sys.executable, "-m", "lizampsizer", "size", "main", "--gbw-hz", "0", "--out", str(out)],
                          cwd=REPO, capture_output=True, text=True, timeout=120)
    assert proc.returncode == 1 and "lizampsizer size main: GBW = 0.0 must be greater than zero" in proc.stderr
    assert not out.exists()


# the small-signal model of GP, GN and OUT against hand calculations
def symmetric_model(**changes):
    model = {"g_top": 50e-6, "g_bottom": 50e-6, "r_top": 100e6, "r_bottom": 100e6, "gm_map": 100e-6,
             "gm_man": 100e-6, "gds_pair": 0.0, "gm_p": 1e-3, "gm_n": 1e-3, "g_out": 2e-3, "c_gp": 0.0,
             "c_gn": 0.0, "c1": 5e-12, "c2": 5e-12, "c_load": 1e-12}
    return {**model, **changes}


def test_open_loop_dc_hand():
    # both gates at -g1 R = -5000 uV per uV, OUT = 2 gm_o g1 R / G = 2 * 1e-3 * 50e-6 * 1e8 / 2e-3 = 5000
    gain = main.open_loop(symmetric_model(), [1e-3])[0]
    assert gain.real == pytest.approx(5000.0, rel=1e-6) and abs(gain.imag) < 1e-3 * gain.real


def test_open_loop_gates_follow_by_pair_ratio():
    # With the pair unequal, GN follows GP by gm(MAP)/gm(MAN); all input current at GP, R very large:
    # OUT = (gm_p + 0.5 gm_n) v(GP), and the model's DC gain shows the same ratio against the symmetric pair.
    m = symmetric_model(g_bottom=0.0, r_top=1e12, r_bottom=1e12, gm_map=50e-6)
    g, _, b = main.node_matrices(m)
    v = np.linalg.solve(g, b)
    assert v[1] / v[0] == pytest.approx(0.5, rel=1e-4)
    assert v[2] == pytest.approx(-(1e-3 * v[0] + 1e-3 * v[1]) / 2e-3, rel=1e-9)


def test_unity_gain_frequency_hand():
    # Miller from OUT to both gates, which move together: the input current 100 uS charges 2 C (1 + G / (2 gm_o)),
    # so f_u = 100e-6 / (2 pi 10e-12 * 2) = 795.8 kHz; the output pole (2 gm_o + G) / C_L is far above it
    figures = main.loop_figures(symmetric_model(), 2 / 3)
    assert figures["ugf_hz"] == pytest.approx(100e-6 / (2 * math.pi * 20e-12), rel=0.01)
    assert figures["pm_main_deg"] > 85
    # the dominant pole: G_dc = 5000 over f_u
    assert figures["pole_hz"][0] == pytest.approx(figures["ugf_hz"] / 5000, rel=0.02)


def test_loop_figures_without_crossing_fail():
    with pytest.raises(main.SizingError, match="never falls through 1 between 100 Hz and 1 GHz"):
        main.loop_figures(symmetric_model(g_top=1e-12, g_bottom=1e-12), 2 / 3)
