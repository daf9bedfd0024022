import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from lizampsizer import gmid
from lizampsizer.size import bias

REPO = Path(__file__).resolve().parents[1]
SIZES = REPO / "design" / "scamp_bias.sizes.json"


@pytest.fixture(scope="module")
def sizes():
    return json.loads(SIZES.read_text())


def prediction(**totals_by_corner):
    """A prediction of the shape bias.predict returns, with the total of each corner and way given."""
    out = {}
    for corner, (simulated, hand_tc) in totals_by_corner.items():
        out[corner] = {"simulated": {"total_ua": simulated}, "hand_tc": {"total_ua": hand_tc}}
    return out


# the 360 uA hold
def test_hold_just_below_passes():
    assert bias.check_hold(prediction(tt=(240.0, 241.0), ff=(300.0, 359.9))) == ("ff", "hand_tc", 359.9)


def test_hold_just_above_fails():
    with pytest.raises(bias.SizingError, match="360.1 uA at ff \\(hand tc\\) exceeds the hold of 360 uA"):
        bias.check_hold(prediction(tt=(240.0, 241.0), ff=(300.0, 360.1)))


@pytest.mark.parametrize("order", [("ss", "ff"), ("ff", "ss")])
def test_worst_of_two_unequal_corners_in_both_orders(order):
    totals = {"ss": (250.0, 210.0), "ff": (251.0, 290.0)}
    got = bias.worst_total(prediction(**{c: totals[c] for c in order}))
    assert got == ("ff", "hand_tc", 290.0)


@pytest.mark.parametrize("values, key", [({"a": 1.0, "b": 2.0}, "b"), ({"b": 2.0, "a": 1.0}, "b"),
                                         ({"a": 2.0, "b": 2.0}, "a")])
def test_worst_picks_the_greatest_and_the_first_of_equals(values, key):
    assert bias.worst(values)[0] == key


# the reference against the lookups
def test_reference_solves_vgs_over_r(sizes):
    """At the solution I_ref = VGS(MN1)/R at tt: 4.9998 uA on 3 units of 49962 ohm."""
    tt = gmid.load("tt")
    mn1 = sizes["devices"]["MN1"]
    r = sizes["reference"]["resistor"]["units"] * sizes["reference"]["resistor"]["r_unit_tt_ohm"]
    current = bias.vgs_r_current(tt, mn1["w_um"] * mn1["nf"], r)
    assert current == pytest.approx(sizes["reference"]["iref_tt_ua"] * 1e-6, rel=1e-3)
    vgs = tt.vgs_at_current("nfet", L=mn1["l_um"], VDS=bias.MN1_VDS, id_w=current / (mn1["w_um"] * mn1["nf"]))
    assert vgs == pytest.approx(current * r, rel=1e-6)


def test_totals_by_hand():
    # I_ref 5 uA, I_u = 1.25 uA: add legs 2 + 2 + 1 + 1, main 2 + 3, out 2, so bias 2 x 5 + 13 x 1.25 + 1 = 27.25 uA
    got = bias.totals(5e-6, {"add": 36, "main": 64, "out": 72})
    assert got["bias_ua"] == pytest.approx(27.25)
    assert got["add_ua"] == pytest.approx(45.0)
    assert (got["add_vcn_ua"], got["add_vcp_ua"], got["add_vbf_ua"]) == pytest.approx((2.5, 1.25, 1.25))
    assert got["total_ua"] == pytest.approx(27.25 + 45.0 + 80.0 + 90.0)


def test_leg_units():
    assert [bias.leg_units(b) for b in ("add", "main", "out")] == [6, 5, 2]


def test_ports_keep_their_places():
    ratios = {"add": 36, "main": 64, "out": 72}
    assert bias.ports(ratios) == ["VDD", "VSS", "VBN_ADD", "VBP_ADD", "VCN_ADD", "VCP_ADD", "VBN_MAIN", "VBP_MAIN",
                                  "VCN_MAIN", "VCP_MAIN", "VBN_OUT", "VBP_OUT", "VBF_ADD"]
    assert bias.ports({"main": 64, "out": 72}) == ["VDD", "VSS", "VBN_MAIN", "VBP_MAIN", "VCN_MAIN", "VCP_MAIN",
                                                   "VBN_OUT", "VBP_OUT"]


def test_ports_as_signoff_reads_them(sizes):
    text = (REPO / "signoff" / "scamp.toml").read_text()
    cell = text[text.index('name = "scamp_bias"'):].split("[[", 1)[0]
    line = next(ln for ln in cell.splitlines() if ln.startswith("ports = "))
    assert line.split("=", 1)[1].strip().strip('"').split() == sizes["ports"]


def test_add_branch_devices(sizes):
    devices = sizes["devices"]
    assert "MNC_add" not in devices and "MPQ_add" not in devices
    assert "MNC_main" in devices and "MPQ_main" in devices and "MPF_main" not in devices
    mirror = devices["MPN_add"]
    for name, units in (("MPC_add", 2), ("MPF_add", 1)):
        assert devices[name] == {**mirror, "nf": units}
    assert devices["MNQ_add"] == sizes["units"]["nfet"]
    assert sizes["branches"]["add"]["current_outputs"] == {"VCN": 2, "VCP": 1, "VBF": 1}
    assert not sizes["branches"]["add"]["cascoded"] and sizes["branches"]["main"]["cascoded"]


def test_vgs_r_beats_constant_gm(sizes):
    candidates = sizes["candidates"]
    best = min(c["worst_total_ua"] for c in candidates["VGS/R"].values())
    assert sizes["worst_total"]["ua"] == best < candidates["constant gm"]["worst_total_ua"]
    assert sizes["worst_total"]["ua"] <= bias.IQ_HOLD_UA


@pytest.mark.parametrize("width, finger, nf", [(4.2, 4.2, 1), (10.0, 10.0, 1), (10.01, 5.01, 2), (0.1, 0.42, 1),
                                               (140.6, 9.38, 15)])
def test_fingers(width, finger, nf):
    assert bias.fingers(width) == (pytest.approx(finger), nf)


# bad input to the command
@pytest.mark.parametrize("args, says", [
    (["--iref-ua", "-5"], "reference current -5.0 uA must be greater than zero"),
    (["--branch", "add=45", "--branch", "tail=10"], "branch 'tail' is not a branch of the plan"),
    (["--branch", "add=-45"], "branch add current -45.0 uA must be greater than zero"),
    (["--iref-ua", "0"], "reference current 0.0 uA must be greater than zero"),
    (["--iref-ua", "nan"], "reference current nan uA must be greater than zero"),
    (["--branch", "main=0"], "branch main current 0.0 uA must be greater than zero"),
    (["--kit", "nokit"], "kit 'nokit'"),
])
def test_bad_input_fails_and_writes_nothing(tmp_path, args, says):
    out = tmp_path / "scamp_bias.sizes.json"
    proc = subprocess.run([sys.executable, "-m", "lizampsizer", "size", "bias", "--out", str(out), *args],
                          capture_output=True, text=True, cwd=REPO)
    assert proc.returncode == 1, proc.stdout + proc.stderr
    assert says in proc.stderr
    assert not out.exists()


def test_out_folder_fails(tmp_path):
    proc = subprocess.run([sys.executable, "-m", "lizampsizer", "size", "bias", "--out", str(tmp_path)],
                          capture_output=True, text=True, cwd=REPO)
    assert proc.returncode == 1 and f"--out {tmp_path} is a folder" in proc.stderr


@pytest.mark.parametrize("args, says", [(["--branch", "add=4x5"], "'4x5' is not a number"),
                                        (["--iref-ua", "five"], "invalid float value: 'five'")])
def test_garbled_input_fails(tmp_path, args, says):
    out = tmp_path / "scamp_bias.sizes.json"
    proc = subprocess.run([sys.executable, "-m", "lizampsizer", "size", "bias", "--out", str(out), *args],
                          capture_output=True, text=True, cwd=REPO)
    assert proc.returncode == 2 and says in proc.stderr and not out.exists()


def test_garbled_branch_fails(tmp_path):
    out = tmp_path / "scamp_bias.sizes.json"
    proc = subprocess.run([sys.executable, "-m", "lizampsizer", "size", "bias", "--out", str(out),
                           "--branch", "add45"], capture_output=True, text=True, cwd=REPO)
    assert proc.returncode == 2 and "want NAME=UA" in proc.stderr and not out.exists()


def test_sizes_file_says_how_it_was_made(sizes):
    assert sizes["generated"].startswith("Written by `lizampsizer size bias`")
    assert sizes["ports"][:2] == ["VDD", "VSS"] and len(sizes["ports"]) == 13
    assert all(math.isfinite(v["simulated"]["total_ua"]) for v in sizes["predicted"].values())
