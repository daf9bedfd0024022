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
def test_step_sigma_hand():
    # 11.25 mV um over 1250 um2 and 17.66 mV um over 2400 um2, plus 0.2 mV from the fold:
    # sqrt(0.10125 + 0.129948 + 0.04) = 0.520767 mV
    assert add.step_sigma(11.25e-3, 17.66e-3, 1250.0, 2400.0, 0.2e-3) == pytest.approx(0.520767e-3, rel=1e-5)


def test_area_for_step_hand():
    # (11.25 + 17.66) / 0.1^2 = 2891 um2 per mV um of coefficient: 32523.75 and 51055.06 um2
    n, p = add.area_for_step(11.25e-3, 17.66e-3, 0.1e-3)
    assert n == pytest.approx(32523.75, rel=1e-9)
    assert p == pytest.approx(51055.06, rel=1e-9)
    assert add.step_sigma(11.25e-3, 17.66e-3, n, p) == pytest.approx(0.1e-3, rel=1e-9)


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


@pytest.mark.parametrize("args", [(0.0, 17.66e-3, 1.0, 1.0), (11.25e-3, 17.66e-3, -5.0, 1.0),
                                  (11.25e-3, float("nan"), 1.0, 1.0)])
def test_step_sigma_bad_input(args):
    with pytest.raises(add.SizingError):
        add.step_sigma(*args)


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
