import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lizampsizer import paper, spice
from lizampsizer.bench import predict
from lizampsizer.bench.predict import Comparison, PredictError

CASES = Path(__file__).parent / "cases"
SIZES = CASES / "predict_add.sizes.json"


def case(name: str) -> str:
    return (CASES / name).read_text()


def fixture_sizes() -> dict:
    return json.loads(SIZES.read_text())


# the tool's side
def test_predicted_zero_is_the_hand_solved_quadratic():
    """R2 != R1 on purpose: with R2 = R1 a swap of R1 and R2 changes nothing."""
    model = predict.AddModel(a0=1e4, p1=100.0, p2=1e7, z=1e8)
    r1, r2 = 300e3, 600e3
    # R2 (1 + s/p1)(1 + s/p2) + R1 a0 (1 - s/z) = 0, times p1 p2 / R2:
    # s^2 + (p1 + p2 - (R1/R2) a0 p1 p2 / z) s + p1 p2 (1 + (R1/R2) a0) = 0
    b = 100 + 1e7 - 0.5 * 1e4 * 100 * 1e7 / 1e8      # 9 950 100
    c = 100 * 1e7 * (1 + 0.5 * 1e4)                  # 5.001e12
    smaller = (-b + math.sqrt(b * b - 4 * c)) / 2    # about -5.309e5
    assert predict.predicted_zero(model, r1, r2) == pytest.approx(complex(smaller), rel=1e-9)
    # eq. 9 beside it: -w0 R1/R2 = -(1e4 * 100) / 2
    assert predict.zero_eq9(model, r1, r2) == pytest.approx(-5e5, rel=1e-12)


def test_predicted_zero_with_a_left_half_plane_zero_hand():
    model = predict.AddModel(a0=1e4, p1=100.0, p2=1e7, z=-1e8)
    r1, r2 = 300e3, 600e3
    # with z < 0 the middle coefficient gains (R1/R2) a0 p1 p2 / |z| instead of losing it
    b = 100 + 1e7 + 0.5 * 1e4 * 100 * 1e7 / 1e8      # 10 050 100
    c = 100 * 1e7 * (1 + 0.5 * 1e4)
    smaller = (-b + math.sqrt(b * b - 4 * c)) / 2
    assert predict.predicted_zero(model, r1, r2) == pytest.approx(complex(smaller), rel=1e-9)


@pytest.mark.parametrize("r1, r2", [(300e3, 600e3), (400e3, 200e3)])
def test_predicted_zero_agrees_with_the_paper_relation_for_a_right_half_plane_zero(r1, r2):
    model = predict.AddModel(a0=4.9e5, p1=3.2, p2=2.4e8, z=1.6e7)
    roots = paper.zeros_two_pole_rhp(R1=r1, R2=r2, A0=model.a0, p1=model.p1, p2=model.p2, zC=model.z)
    assert predict.predicted_zero(model, r1, r2) == pytest.approx(predict.smallest_root(roots), rel=1e-9)


def test_predicted_zero_of_a_complex_pair_is_its_upper_member():
    # (R1/R2) a0 large against the damping makes the pair complex
    model = predict.AddModel(a0=1e6, p1=1.0, p2=1e6, z=1e12)
    zero = predict.predicted_zero(model, 400e3, 200e3)
    assert zero.imag > 0 and zero.real < 0


def test_predicted_h0_hand():
    # (a0 R1 + R2)/(R1 + R2) = (1e4 * 300k + 600k)/900k = 3334
    model = predict.AddModel(a0=1e4, p1=100.0, p2=1e7, z=1e8)
    assert predict.predicted_h0(model, 300e3, 600e3) == pytest.approx(3334.0, rel=1e-12)


def test_split_keeps_the_total():
    assert predict.split(600e3, 2.0) == pytest.approx((200e3, 400e3))
    assert predict.split(600e3, 0.5) == pytest.approx((400e3, 200e3))


# the worst error
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_picks_the_larger_error_in_either_order(order):
    pair = [Comparison("zero_r2_2r1", "zero", -1.1e6, -1.0e6),   # 10 %
            Comparison("zero_r2_half_r1", "zero", -2.8e6, -2.0e6)]  # 40 %
    chosen = predict.worst([pair[k] for k in order], "zero")
    assert chosen.name == "zero_r2_half_r1"
    assert chosen.error_pct == pytest.approx(40.0)


def test_worst_keeps_groups_apart_and_fails_on_an_empty_one():
    compared = [Comparison("a0_r2_r1", "gain", 2.0, 1.0), Comparison("zero_r2_r1", "zero", -1.05, -1.0)]
    assert predict.worst(compared, "zero").name == "zero_r2_r1"
    with pytest.raises(PredictError, match="no pole"):
        predict.worst(compared, "pole")


# reading pz
def test_pz_zeros_of_a_run():
    zeros = predict.pz_zeros(case("predict_pz_tt.txt"), "tt")
    assert len(zeros) == 534
    assert np.any(np.isclose(zeros, -1.63976191761e6, rtol=1e-9))


@pytest.mark.parametrize("name, match", [
    ("predict_pz_missing.txt", r"zero\(301\) follows zero\(299\)"),
    ("predict_pz_garbled.txt", "not a"),
    ("predict_pz_none.txt", "not a zero"),
])
def test_pz_zeros_fail(name, match):
    with pytest.raises(PredictError, match=match):
        predict.pz_zeros(case(name), name)


def test_pz_zeros_fail_on_an_empty_file_and_a_lone_complex_zero():
    with pytest.raises(PredictError, match="no zeros"):
        predict.pz_zeros("\n", "empty")
    with pytest.raises(PredictError, match="no conjugate"):
        predict.pz_zeros("zero(1) = -1.0e+06,2.0e+06\nzero(2) = -3.0e+06,0.0e+00\n", "lone")


@pytest.mark.parametrize("name", ["predict_pz_aborted.txt", "predict_pz_gave_up.txt"])
def test_pz_log_with_an_error_or_a_give_up_fails(name):
    with pytest.raises(spice.SpiceError):
        predict.check_pz_log(case(name), name)


# zero selection
def synthetic_sweep(zeros, poles, gain, w):
    """H(jw) of a gain and the given zeros and poles, each a factor (1 - s/root)."""
    s = 1j * w
    return gain * np.prod([1 - s / z for z in zeros], axis=0) / np.prod([1 - s / p for p in poles], axis=0)


W = np.logspace(4, 8, 4 * 50 + 1)


def test_fit_finds_the_zero_of_a_made_up_transfer():
    transfer = synthetic_sweep([-3.76e6, 6e7], [-3.2, -2e8], 2.5e5, W)
    fit = predict.fitted_zero(W, transfer, 2.68e6, "made up")
    assert fit.zero == pytest.approx(-3.76e6, rel=1e-6)
    assert fit.error <= predict.FIT_RESIDUAL


def test_fit_passes_over_a_doublet_nearer_the_crossing():
    # a zero and a pole 5 % apart at 2.9e6 sit nearer the crossing than the zero of interest
    transfer = synthetic_sweep([-3.76e6, -2.95e6], [-3.2, -2.81e6, -2e8], 2.5e5, W)
    fit = predict.fitted_zero(W, transfer, 2.68e6, "made up")
    assert fit.zero == pytest.approx(-3.76e6, rel=1e-4)


def test_fit_fails_when_no_order_meets_the_residual():
    rng = np.random.default_rng(1)
    transfer = synthetic_sweep([-3.76e6], [-3.2], 2.5e5, W) * (1 + 1e-2 * rng.standard_normal(W.size))
    with pytest.raises(PredictError, match="no rational fit"):
        predict.fitted_zero(W, transfer, 2.68e6, "made up")


def test_fit_fails_on_a_sweep_too_sparse_about_the_crossing():
    w = np.logspace(4, 8, 9)
    with pytest.raises(PredictError, match="ac points within"):
        predict.fitted_zero(w, synthetic_sweep([-3.76e6], [-3.2], 2.5e5, w), 2.68e6, "made up")


def test_fit_of_the_recorded_tt_sweep_confirms_one_zero_of_the_recorded_pz():
    sweep = predict.read_sweep(case("predict_ac_tt.txt"), "ac")
    w_cross = predict.crossing(sweep.w, np.abs(sweep.gain), 1.0, "ac")
    fit = predict.fitted_zero(sweep.w, sweep.transfer, w_cross, "ac")
    zero, _ = predict.select_zero(predict.pz_zeros(case("predict_pz_tt.txt"), "pz"), fit.zero, "pz")
    assert zero == pytest.approx(-1.63976191761e6, rel=1e-9)
    assert abs(fit.zero - zero) / abs(zero) < predict.ZERO_AGREEMENT


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_selection_takes_the_zero_the_fit_confirms_in_either_order(order):
    # the pair of the tt run at R2 = R1/2: the spurious zero is the nearer one to the crossing
    pair = [-2.948e6, -3.7596e6]
    zeros = np.array([pair[k] for k in order] + [1.26e5, -9.64e6])
    zero, runner_up = predict.select_zero(zeros, -3.7595e6, "made up")
    assert zero == -3.7596e6
    assert runner_up == -2.948e6


def test_selection_compares_complex_zeros_by_their_upper_member():
    zeros = np.array([-1.0e6 + 2.0e6j, -1.0e6 - 2.0e6j, -4e6])
    zero, _ = predict.select_zero(zeros, -1.002e6 + 2.0e6j, "made up")
    assert zero == -1.0e6 + 2.0e6j


def test_selection_fails_when_no_zero_agrees_with_the_fit():
    zeros = np.array([-2.948e6, -3.60e6, 1e6])
    with pytest.raises(PredictError, match="no pz zero within 1%"):
        predict.select_zero(zeros, -3.7595e6, "made up")


def test_selection_fails_when_two_zeros_agree_with_the_fit():
    zeros = np.array([-1.3800e6, -1.3744e6, -2.455e6])
    with pytest.raises(PredictError, match="2 pz zeros within 1%"):
        predict.select_zero(zeros, -1.3744e6, "made up")


def test_selection_fails_on_a_repeated_zero():
    zeros = np.array([-1.2e6 + 1e8j, -1.2e6 - 1e8j, -1.2e6 + 1e8j, -1.2e6 - 1e8j, -5e7])
    with pytest.raises(PredictError, match="2 pz zeros"):
        predict.select_zero(zeros, -1.2e6 + 1e8j, "made up")


def test_selection_fails_with_no_zeros():
    with pytest.raises(PredictError, match="no zeros"):
        predict.select_zero(np.array([-1e6 - 1e6j]), -1e6, "made up")


def test_dc_gain_of_a_run_and_a_sweep_that_starts_too_high():
    sweep = predict.read_sweep(case("predict_ac_tt.txt"), "ac")
    assert predict.dc_gain(sweep.w, sweep.gain, "ac") == pytest.approx(3.952e5, rel=1e-3)
    start = int(np.searchsorted(sweep.w, 2 * np.pi * 0.1))
    with pytest.raises(PredictError, match="first pole"):
        predict.dc_gain(sweep.w[start:], sweep.gain[start:], "ac")


def test_sweep_with_other_vectors_fails():
    text = case("predict_ac_tt.txt").replace("v(x)", "v(y)", 1)
    with pytest.raises(PredictError, match="header"):
        predict.read_sweep(text, "ac")


# the V0 hold
def test_hold_passes_when_v0_stays_and_fails_when_it_moves():
    predict.check_hold(1.650, 1.652, "held")
    with pytest.raises(PredictError, match="more than 0.1 V apart"):
        predict.check_hold(1.650, 1.800, "held")


# the model in the sizes file
def test_model_of_the_fixture():
    model = predict.addamp_model(fixture_sizes(), "ss", "fixture")
    assert model == predict.AddModel(a0=5e5, p1=3.0, p2=2.2e7, z=1.1e7)


@pytest.mark.parametrize("key", predict.MODEL_KEYS)
def test_missing_model_key_fails_naming_it(key):
    sizes = fixture_sizes()
    del sizes["predicted"]["tt"]["model"][key]
    with pytest.raises(PredictError, match=rf"predicted\.tt\.model\.{key} is missing"):
        predict.addamp_model(sizes, "tt", "fixture")


@pytest.mark.parametrize("key, value, match", [
    ("z_rad_s", "1e6", "is not a number"), ("z_rad_s", None, "is not a number"), ("z_rad_s", True, "is not a number"),
    ("z_rad_s", float("nan"), "is not a number"), ("z_rad_s", 0, "is zero"), ("z_rad_s", 0.0, "is zero"),
    ("a0", -3.0, "is not a positive number"), ("p1_rad_s", 0, "is not a positive number"),
    ("p2_rad_s", float("inf"), "is not a number"),
])
def test_bad_model_value_fails_naming_it(key, value, match):
    sizes = fixture_sizes()
    sizes["predicted"]["ff"]["model"][key] = value
    with pytest.raises(PredictError, match=rf"predicted\.ff\.model\.{key} = .* {match}"):
        predict.addamp_model(sizes, "ff", "fixture")


def test_model_with_a_left_half_plane_zero():
    sizes = fixture_sizes()
    sizes["predicted"]["tt"]["model"]["z_rad_s"] = -3.6e7
    assert predict.addamp_model(sizes, "tt", "fixture").z == -3.6e7


def test_missing_corner_or_section_fails_naming_it():
    sizes = fixture_sizes()
    del sizes["predicted"]["ss"]
    with pytest.raises(PredictError, match=r"predicted\.ss is missing"):
        predict.addamp_model(sizes, "ss", "fixture")
    with pytest.raises(PredictError, match=r"predicted is missing"):
        predict.addamp_model({"cell": "scamp_add"}, "tt", "fixture")


# command line
def test_predict_outside_signoff_fails():
    env = {key: value for key, value in __import__("os").environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, "-m", "lizampsizer", "predict"], capture_output=True, text=True, env=env)
    assert run.returncode == 2 and "SIGNOFF_HEADER" in run.stderr


# decks
def test_held_deck_holds_the_bias_lines_and_leaves_out_scamp_bias():
    servo = {"inn_servo": 1.5, "vbn_servo": 1.05, "vbp_servo": 1.69, "vcn_servo": 2.06, "vcp_servo": 1.34,
             "vbf_servo": 1.43}
    deck = predict.held_deck(Path("header.spice"), Path("cells.spice"), 300e3, 300e3, servo)
    assert "scamp_bias" not in deck
    for net in predict.BIAS_NETS:
        assert f"\nV{net} {net} 0 dc {servo[f'{net}_servo']:.12e}\n" in deck
    assert "scamp_bias" in predict.servo_deck(Path("header.spice"), Path("cells.spice"), 300e3, 300e3)


def test_held_deck_fails_without_a_bias_voltage():
    with pytest.raises(KeyError):
        predict.held_deck(Path("header.spice"), Path("cells.spice"), 300e3, 300e3, {"inn_servo": 1.5})
