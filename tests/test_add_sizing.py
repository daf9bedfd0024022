import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lizampsizer.size import add

REPO = Path(__file__).resolve().parents[1]
SIZES = REPO / "design" / "scamp_add.sizes.json"


@pytest.fixture(scope="module")
def sizes():
    return json.loads(SIZES.read_text())


# handover step against hand calculations
def test_area_for_step_hand():
    # (11.25 + 17.66) / 0.1^2 = 2891 um2 per mV um of coefficient: 32523.75 and 51055.06 um2
    n, p = add.area_for_step(11.25e-3, 17.66e-3, 0.1e-3)
    assert n == pytest.approx(32523.75, rel=1e-9)
    assert p == pytest.approx(51055.06, rel=1e-9)
    # the two pairs at those areas: sqrt(11.25^2 / n + 17.66^2 / p) mV = 0.1 mV
    assert math.sqrt(11.25e-3 ** 2 / n + 17.66e-3 ** 2 / p) == pytest.approx(0.1e-3, rel=1e-9)


@pytest.mark.parametrize("step_mv, thd_db", [(1.0, -72.86), (0.4, -80.82), (2.4, -65.26)])
def test_step_thd_hand(step_mv, thd_db):
    # 2 d / pi sqrt(1/9 + 1/25 + 1/49 + 1/81) / 1.2 V; 1 mV: 0.63662e-3 * 0.428786 / 1.2 = 2.27483e-4
    assert add.step_thd_db(step_mv * 1e-3) == pytest.approx(thd_db, abs=0.01)


def test_step_thd_against_fft():
    # a coherent record of 1.2 V with a 1 mV step at each zero crossing, harmonics 2 to 10
    phase = 2 * np.pi * np.arange(4096) / 4096 + 0.1
    wave = 1.2 * np.sin(phase) + 0.5e-3 * np.sign(np.sin(phase))
    spectrum = np.abs(np.fft.rfft(wave))
    thd = 20 * np.log10(np.sqrt(np.sum(spectrum[2:11] ** 2)) / spectrum[1])
    assert add.step_thd_db(1e-3) == pytest.approx(thd, abs=0.05)


@pytest.mark.parametrize("args", [(0.0, 17.66e-3, 0.1e-3), (11.25e-3, float("nan"), 0.1e-3),
                                  (11.25e-3, 17.66e-3, -0.1e-3)])
def test_area_for_step_bad_input(args):
    with pytest.raises(add.SizingError):
        add.area_for_step(*args)


# the sizes file
def test_sizes_file_devices(sizes):
    dev = sizes["devices"]
    assert sizes["ports"] == add.PORTS
    for name in ("MP1", "MP2", "MSW"):
        assert (dev[name]["w_um"], dev[name]["nf"], dev[name]["l_um"]) == (dev["MP1"]["w_um"], dev["MP1"]["nf"],
                                                                           dev["MP1"]["l_um"])
        assert dev[name]["terminals"]["s"] == dev[name]["terminals"]["b"] == "PTAIL"
    assert dev["MSW"]["terminals"]["g"] == "REF"
    assert dev["MN1"]["terminals"]["b"] == dev["MN1"]["terminals"]["s"] == "NTAIL"
    assert sizes["capacitors"]["CC"]["top"] == dev["MRZ"]["terminals"]["d"] == "CT"
    assert dev["MRZ"]["terminals"]["s"] == dev["MRZ"]["terminals"]["b"] == "OUT1"
    assert dev["MRZ"]["terminals"]["g"] == "VSS"
    assert dev["M2"]["count"] == dev["ML"]["count"]


def test_sizes_file_predictions(sizes):
    tt = sizes["predicted"]["tt"]
    assert tt["gbw_hz"] == pytest.approx(add.GBW_HZ, rel=0.02)
    for corner in add.CORNERS:
        model = sizes["predicted"][corner]["model"]
        assert set(model) == {"a0", "p1_rad_s", "p2_rad_s", "z_rad_s"}
        assert model["a0"] * model["p1_rad_s"] == pytest.approx(2 * math.pi * sizes["predicted"][corner]["gbw_hz"],
                                                                 rel=1e-4)
    h = sizes["handover"]
    assert h["input_area_um2"] <= h["allowance_um2"]
    assert h["three_sigma_mv"] == pytest.approx(3 * h["sigma_mv"], rel=1e-3)


def test_gbw_against_hand(sizes):
    # GBW = gm1 / (2 pi Cc) from the printed gm1 and Cc
    for p in sizes["predicted"].values():
        assert p["gbw_hz"] == pytest.approx(p["gm1_us"] * 1e-6 / (2 * math.pi * p["cc_pf"] * 1e-12), rel=1e-3)


def test_miller_zero_against_hand(sizes):
    # z = 1 / (CC (1/gm2 - Rz)), left half-plane (negative) when Rz exceeds 1/gm2; CC's share of Cgd is left out
    for p in sizes["predicted"].values():
        gm2, cc, rz = p["gm2_us"] * 1e-6, p["cc_pf"] * 1e-12, p["rz_ohm"]
        z = 1 / (cc * (1 / gm2 - rz))
        assert p["z_over_gbw"] == pytest.approx(z / (2 * math.pi * p["gbw_hz"]), rel=0.02)
        assert (p["z_over_gbw"] < 0) == (rz * gm2 > 1)


def test_nulling_pfet_against_hand(sizes):
    # a tenth above 1/gm2 at tt, from the printed gm2 and the pfet's resistance
    tt = sizes["predicted"]["tt"]
    assert tt["rz_ohm"] * tt["gm2_us"] * 1e-6 == pytest.approx(add.NULLING_GM2, rel=0.01)
    assert sizes["choices"]["nulling_tt_ohm"] == pytest.approx(tt["rz_ohm"], rel=0.01)


# bad input names the value
def cli(*args, cwd=REPO):
    return subprocess.run([sys.executable, "-m", "lizampsizer", "size", "add", *args], cwd=cwd,
                          capture_output=True, text=True)


@pytest.mark.parametrize("args, says", [
    (["--gbw-hz", "-250e3"], "GBW = -250000.0 must be greater than zero"),
    (["--gbw-hz", "nan"], "GBW = nan must be greater than zero"),
    (["--tail-units", "0"], "tail units = 0 must be a whole number of 1 or more"),
    (["--fold-units", "1"], "1 fold units carry"),
    (["--kit", "nokit"], "kit 'nokit'"),
])
def test_bad_input_fails(tmp_path, args, says):
    result = cli(*args, "--out", str(tmp_path / "out.json"))
    assert result.returncode != 0
    assert says in result.stderr
    assert not (tmp_path / "out.json").exists()


def test_missing_bias_key_fails(tmp_path):
    for path in (add.LIMITS, add.RNET_SIZES):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(REPO / path, tmp_path / path)
    bias = json.loads((REPO / add.BIAS_SIZES).read_text())
    del bias["units"]["pfet"]["w_um"]
    (tmp_path / add.BIAS_SIZES).write_text(json.dumps(bias))
    with pytest.raises(add.SizingError, match="no units.pfet.w_um"):
        add.size(root=tmp_path, tables_dir=REPO / "build" / "gmid")


def test_garbled_bias_file_fails(tmp_path):
    (tmp_path / add.BIAS_SIZES).parent.mkdir(parents=True)
    (tmp_path / add.BIAS_SIZES).write_text("{ not json")
    with pytest.raises(add.SizingError, match="not JSON"):
        add.size(root=tmp_path)


# offset and noise of the fold sources by hand
class StubCorner:
    """Stands in for a corner where offset_terms reads the n tail mirror MMD: gm/ID 10 at any current."""

    def point(self, kind, current, w_um, l_um, vds, vsb=0.0):
        return {"gm": 10.0 * current, "id": current, "vgs": 0.8}

    def vgs(self, kind, current, w_um, l_um, vds, vsb=0.0):
        return 0.8


def stub_sizes():
    def dev(w, l, nf=1, count=1):
        return {"w_um": w, "l_um": l, "nf": nf, "count": count}

    def res(l, count):
        return {"w_um": 1.41, "l_um": l, "count": count}

    return {"devices": {"MP1": dev(20.0, 4.0, 16), "MN1": dev(20.0, 4.0, 9), "MB1": dev(6.0, 4.0, 1, 2),
                        "MT1": dev(5.0, 4.0, 1, 2), "M2": dev(4.0, 2.0, 1, 15), "MMD": dev(4.0, 4.0),
                        "MMO": dev(4.0, 4.0)},
            "resistors": {"RB1": res(300.0, 2), "RT1": res(300.0, 2)}}


STUB_INPUTS = {"a_vt": {"nfet": 11.0e-3, "pfet": 17.0e-3}, "a_beta": {"nfet": 0.001, "pfet": 0.004}, "a_r": 0.05}


def unit(current, gm, gm_eff, gmbs=0.0, r_ohm=470e3):
    return {"id": current, "gm": gm, "gm_eff": gm_eff, "gmbs": gmbs, "r_ohm": r_ohm}


def stub_points():
    gm_in = 18e-6
    pts = {"p": {"gm": gm_in, "id": 0.95e-6}, "n": {"gm": gm_in, "id": 1.0e-6},
           "mid_p": {"gm": 10e-6, "id": 0.63e-6}, "mid_n": {"gm": 8e-6, "id": 0.34e-6}, "tail": 1.9e-6}
    sink = unit(1.25e-6, 20e-6, 2e-6)
    tops = {"p": unit(0.8e-6, 14e-6, 1.8e-6), "n": unit(1.7e-6, 25e-6, 2.2e-6), "mid": unit(1.2e-6, 19e-6, 2e-6)}
    return pts, sink, tops


def test_pair_and_resistor_sigma_hand():
    # sqrt(11^2 + (1/10)^2) mV um over sqrt(100 um2) = 1.100045 mV
    assert add.pair_sigma(11e-3, 0.001, 100.0, 10.0) == pytest.approx(1.100045e-3, rel=1e-6)
    # sqrt(2) 0.05 / sqrt(1.41 x 300 x 2) = 0.2431 %
    assert add.resistor_sigma(0.05, 1.41, 300.0, 2) == pytest.approx(2.4313e-3, rel=1e-4)


def test_fold_offset_term_against_hand():
    """The sink devices' term in the p region: the pair sigma of two sides of 2 units (48 um2 a side, gm/ID 16)
    times the side's output gm, 2 x 2 uS, over the p device's gm of 18 uS."""
    pts, sink, tops = stub_points()
    got = add.offset_terms(StubCorner(), stub_sizes(), STUB_INPUTS, pts, sink, tops, r1=1e8)
    hand_pair = math.hypot(11.0, 1.0 / 16) / math.sqrt(48.0)
    hand = hand_pair * (2 * 2e-6) / 18e-6
    assert got["regions"]["p"]["terms_mv"]["sink devices"] == pytest.approx(hand, rel=1e-4)
    # the ratio the other way round, gm_in over gm_fold, is 20 times the figure and must not pass
    assert got["regions"]["p"]["terms_mv"]["sink devices"] != pytest.approx(hand_pair * 18e-6 / (2 * 2e-6), rel=0.1)
    # top resistors: the pair sigma of 2 x 300 um units, the side's 2 x 1.2 uA, less the part the device takes
    hand_res = math.sqrt(2) * 0.05 / math.sqrt(1.41 * 300 * 2) * 2 * 1.2e-6 * (1 - 2 / 19) / 18e-6 * 1e3
    assert got["regions"]["mid"]["terms_mv"]["top resistors"] == pytest.approx(hand_res, rel=1e-4)


def test_step_counts_the_top_mirror_once_per_region():
    """The top mirror's device term in the step is its n-region share less its p-region share."""
    pts, sink, tops = stub_points()
    got = add.offset_terms(StubCorner(), stub_sizes(), STUB_INPUTS, pts, sink, tops, r1=1e8)
    side = math.hypot(17.0, 4.0 / (25 / 1.7)) / math.sqrt(40.0), math.hypot(17.0, 4.0 / (14 / 0.8)) / math.sqrt(40.0)
    hand = abs(side[0] * 2 * 2.2e-6 / 18e-6 - side[1] * 2 * 1.8e-6 / 18e-6)
    assert got["step_terms_mv"]["top devices"] == pytest.approx(hand, rel=1e-4)
    # the sinks carry the same current in both regions, and the regions' gm are equal here
    assert got["step_terms_mv"]["sink devices"] == pytest.approx(0.0, abs=1e-9)


def test_fold_resistor_noise_against_hand():
    """4 k T R (g gm_eff / gm)^2 a unit, 2 x 2 units, over the p device's gm squared, at 27 C."""
    pts, sink, tops = stub_points()
    sizes = stub_sizes()
    fit = {"temp_c": 27.0, "devices": {k: {"gm_id_range": [4.0, 22.0], "l_range_um": [0.5, 4.0], "af": 0.9,
                                           "kf": {"terms": list(add.noise.TERMS), "coefficients": [-25, 0, 0, 0, 0]},
                                           "gamma": {"terms": list(add.noise.TERMS),
                                                     "coefficients": [0, 0, 0, 0, 0]}}
                                       for k in ("nfet", "pfet")}}
    got = add.noise_terms(sizes, {**STUB_INPUTS, "noise": fit}, pts, sink, tops)
    four_kt = 4 * 1.380649e-23 * 300.15
    hand = math.sqrt(4 * four_kt * 470e3 * 2e-6 ** 2) / 18e-6 * 1e9
    assert got["regions"]["p"]["spot_nv_rthz"]["sink resistors"] == pytest.approx(hand, rel=1e-3)


@pytest.mark.parametrize("values, key", [({"tt": 1.0, "ff": 2.0}, "ff"), ({"ff": 2.0, "tt": 1.0}, "ff"),
                                         ({"a": 3.0, "b": 3.0}, "a")])
def test_greatest_in_both_orders(values, key):
    assert add.greatest(values) == key


def test_greatest_of_nothing_fails():
    with pytest.raises(add.SizingError, match="no value"):
        add.greatest({})


def test_sizes_file_offset_and_noise(sizes):
    o = sizes["offset"]
    assert o["sigma_mid_mv"] == sizes["predicted"]["tt"]["offset"]["regions"]["mid"]["total_mv"]
    assert o["aim_met"] == (o["greatest_sigma_mid_mv"] <= o["aim_mv"])
    assert set(sizes["noise"]["regions"]) == {"p", "n", "mid"}
    # the stacks put each fold device SOURCE_MARGIN_V above Vdsat in the n region at tt, so more at mid-rail
    tt = sizes["predicted"]["tt"]
    assert tt["sink_margin_v"] >= add.SOURCE_MARGIN_V - 2e-3
    assert tt["top_margin_v"] >= add.SOURCE_MARGIN_V - 2e-3


def test_limits_without_offset_row_fail(tmp_path):
    for path in (add.BIAS_SIZES, add.RNET_SIZES):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(REPO / path, tmp_path / path)
    text = (REPO / add.LIMITS).read_text()
    (tmp_path / add.LIMITS).parent.mkdir(parents=True, exist_ok=True)
    (tmp_path / add.LIMITS).write_text(text.replace('name = "offset"', 'name = "offset_gone"'))
    with pytest.raises(add.SizingError, match="no offset row"):
        add.size(root=tmp_path, tables_dir=REPO / "build" / "gmid")


def test_missing_noise_fit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(add.noise, "noise_path", lambda: tmp_path / "noise.json")
    with pytest.raises(add.SizingError, match="no noise coefficients"):
        add.size(root=REPO, tables_dir=REPO / "build" / "gmid")


class NoVgs(StubCorner):
    """A corner whose lookups give a VGS that moves with each step, so that a diode never settles."""

    name = "stub"

    def __init__(self):
        self.step = 0

    def vgs(self, kind, current, w_um, l_um, vds, vsb=0.0):
        self.step += 1
        return 0.8 + 0.01 * (self.step % 2)


def test_diode_that_never_settles_fails():
    with pytest.raises(add.SizingError, match="has no VGS after 30 steps"):
        add.diode_vgs(NoVgs(), "nfet", 1e-6, 1.55, 2.0)


@pytest.mark.parametrize("value", [0, "2", None, 1.5])
def test_bad_bias_current_output_fails(tmp_path, value):
    for path in (add.LIMITS, add.RNET_SIZES):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(REPO / path, tmp_path / path)
    bias = json.loads((REPO / add.BIAS_SIZES).read_text())
    bias["branches"]["add"]["current_outputs"]["VCN"] = value
    (tmp_path / add.BIAS_SIZES).write_text(json.dumps(bias))
    with pytest.raises(add.SizingError, match="current_outputs.VCN"):
        add.size(root=tmp_path, tables_dir=REPO / "build" / "gmid")
