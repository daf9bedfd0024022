import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lizampsizer import mismatch, runs, spice

REPO = Path(__file__).resolve().parents[1]
CASE = REPO / "tests" / "cases" / "mismatch_sky130A.json"
MODELS_GLOBAL = spice.pdk_root() / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_global.spice"


def hand_a_vt(device: str) -> float:
    """sqrt(2) sw_mm_vth0 of the kit, in mV um: the single-device sigma is sw_mm_vth0 / sqrt(W L)."""
    text = MODELS_GLOBAL.read_text()
    m = re.search(rf"sw_mm_vth0_{mismatch.DEVICES[device]}\s*=\s*(\S+)", text)
    assert m, f"no sw_mm_vth0 of {device} in {MODELS_GLOBAL}"
    return math.sqrt(2) * float(m.group(1)) * 1e3


@pytest.fixture(scope="module")
def fitted():
    """The fit that `make lookups` ran before the tests (`lizampsizer lookup mismatch`)."""
    path = REPO / "build" / "gmid" / "mismatch.json"
    header = REPO / "build" / "gmid" / "runs" / "mismatch" / "spec" / mismatch.FIT_BENCH / "tt_sample_1" / "header.spice"
    assert path.is_file() and header.is_file(), f"no fit in {path} and {header}: run `make lookups` first"
    return json.loads(path.read_text()), path, header


@pytest.fixture(scope="module")
def pairs(tmp_path_factory):
    """The direct run at mismatch sample 2, a seed other than the fit's."""
    out = tmp_path_factory.mktemp("mismatch_pairs")
    run_dir = runs.signoff_sim(mismatch.CONFIG, mismatch.PAIRS_BENCH, "tt", out, root=REPO, samples=2).run_dir
    log = (run_dir.parent / "tt_sample_2" / "command.log").read_text()
    names = [f"{kind}_{q}" for kind in mismatch.DEVICES for q in ("sigma_dvgs_mv", "gm_id")] + ["pairs"]
    return spice.numbers_of(spice.parse_figures(log), names, "gmid_pairs sample 2")


# fit through signoff sim
@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_a_vt_against_model_file(fitted, device):
    """Fitted A_vt against sqrt(2) sw_mm_vth0 (nfet 11.6, pfet 17.0 mV um).

    Each sigma of n samples has a relative error of 1/sqrt(2n). The fit through the origin weights the sizes by
    x^2 = 1/(WL), so its relative error is sqrt(sum x^4 / (2n)) / sum x^2, 5.2 % for 60 instances of the five
    sizes. The tolerance is 3.5 times that (18 %), well inside the 29 % of the single-device convention
    (a factor 1/sqrt(2)) and the 50 % of a factor 2.
    """
    data, _, _ = fitted
    fit = data["devices"][device]
    areas = np.array([s["w_um"] * s["l_um"] for s in fit["sizes"]])
    x2 = 1 / areas
    relative = math.sqrt(np.sum(x2 ** 2) / (2 * data["instances_per_size"])) / np.sum(x2)
    tolerance = 3.5 * relative
    assert tolerance < 1 - 1 / math.sqrt(2)
    assert min(areas) <= 5 and max(areas) >= 80 and len(areas) >= 4
    print(f"{device}: A_vt = {fit['A_vt_mV_um']:.3f} mV um, hand {hand_a_vt(device):.3f}, tolerance {tolerance:.1%}")
    assert fit["A_vt_mV_um"] == pytest.approx(hand_a_vt(device), rel=tolerance)


def test_fit_record(fitted):
    data, _, header = fitted
    assert data["seed"] == 1 and data["kit"] == "sky130A" and data["corner"] == "tt"
    assert data["instances_per_size"] == mismatch.INSTANCES
    assert ".param MC_MM_SWITCH=1" in data["header"]
    assert data["header"] == [ln for ln in header.read_text().splitlines() if ln.strip()]


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_a_beta_small(fitted, device):
    """The kit gives these devices a VT shift only (the mobility term of their mismatch is commented out).

    What remains in A_beta is the model's own coupling of VT into the current factor, so it must stay small.
    The gm/ID correction removes a term of gm/ID times A_vt, with gm/ID of 4.2 to 4.5 /V at the fit's bias
    (3.3 for the 10/0.5 pfet): about 5 % um for the nfet and 7 % um for the pfet. The bound of 1 % um is a
    fifth of that, so a missing or wrong-signed correction fails.
    """
    data, _, _ = fitted
    a_vt, a_beta = mismatch.coefficients(device, path=mismatch.mismatch_path())
    print(f"{device}: A_beta = {a_beta:.3f} % um, A_vt = {a_vt:.3f} mV um")
    assert a_beta == data["devices"][device]["A_beta_pct_um"]
    assert 0 <= a_beta < 1.0


# direct check on pairs
@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_pelgrom_against_pairs(fitted, pairs, device):
    """sigma(VGS1 - VGS2) of 100 diode-connected 10/2 pairs at 5 uA against the Pelgrom prediction at their gm/ID.

    100 pairs give the direct sigma a relative error of 7 %, the fit adds 5 %, so 15 % is about 1.7 sigma.
    """
    w, l = mismatch.PAIR_SIZE_UM
    assert pairs["pairs"] == 100
    predicted = mismatch.sigma_pair_vgs_mv(device, w, l, pairs[f"{device}_gm_id"], path=mismatch.mismatch_path())
    direct = pairs[f"{device}_sigma_dvgs_mv"]
    print(f"{device}: direct {direct:.3f} mV, predicted {predicted:.3f} mV, error {predicted / direct - 1:+.1%}, "
          f"gm/ID {pairs[f'{device}_gm_id']:.2f} 1/V")
    assert predicted == pytest.approx(direct, rel=0.15)


# refusal without mismatch
@pytest.mark.parametrize("edit, says", [(lambda t: t.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"), "MC_MM_SWITCH is 0"),
                                        (lambda t: re.sub(r"(?m)^.*MC_MM_SWITCH.*\n", "", t),
                                         "MC_MM_SWITCH is not set")],
                         ids=["switch_0", "switch_missing"])
def test_fit_refuses_without_mismatch(fitted, tmp_path, edit, says):
    _, path, header = fitted
    text = header.read_text()
    assert ".param MC_MM_SWITCH=1" in text
    changed = tmp_path / "header.spice"
    changed.write_text(edit(text))
    before = path.read_bytes()
    env = dict(os.environ, SIGNOFF_HEADER=str(changed), SIGNOFF_NETLIST=str(REPO / "benches/gmid_devices.spice"),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt", SIGNOFF_SEED="1")
    proc = subprocess.run([sys.executable, "-m", "lizampsizer.bench.mismatch_fit", "fit"], cwd=REPO, env=env,
                          capture_output=True, text=True, timeout=120)
    assert proc.returncode != 0
    assert says in proc.stderr and "want 1" in proc.stderr
    assert proc.stdout == ""
    assert not list(tmp_path.glob("fit-*"))
    assert path.read_bytes() == before


# reading the coefficients
def test_coefficients_and_pair_sigma_by_hand():
    """nfet: sqrt(11.6^2 + (0.5 / 100 / 10 V^-1 x 1000)^2) / sqrt(20) = 11.6108 / 4.4721 = 2.5963 mV.
    pfet: sqrt(17^2 + (2 / 100 / 4 x 1000)^2) / sqrt(20) = 17.7200 / 4.4721 = 3.9623 mV.
    """
    assert mismatch.coefficients("nfet", path=CASE) == (11.6, 0.5)
    assert mismatch.sigma_pair_vgs_mv("nfet", 10, 2, 10, path=CASE) == pytest.approx(2.5963, abs=1e-4)
    assert mismatch.sigma_pair_vgs_mv("pfet", 10, 2, 4, path=CASE) == pytest.approx(3.9623, abs=1e-4)
    with pytest.raises(mismatch.MismatchError, match="device 'nmos' is not fitted"):
        mismatch.coefficients("nmos", path=CASE)
    with pytest.raises(mismatch.MismatchError, match="must be positive"):
        mismatch.sigma_pair_vgs_mv("nfet", 10, 2, 0, path=CASE)


def _case_with(**changes) -> str:
    data = json.loads(CASE.read_text())
    data.update(changes)
    return json.dumps(data)


@pytest.mark.parametrize("text, says", [
    (None, "no mismatch coefficients"),
    (CASE.read_text()[:200], "not readable JSON"),
    ("\x00\x9f garbled {", "not readable JSON"),
    ("[1, 2]", "format 'list', want 1"),
    (_case_with(format=2), "format 2, want 1"),
    (_case_with(kit="nokit"), "fitted for kit 'nokit', want 'sky130A'"),
    (_case_with(devices={"nfet": {"A_vt_mV_um": 0.0, "A_beta_pct_um": 0.0}}), "no valid coefficients of nfet"),
], ids=["missing", "truncated", "garbled", "not_object", "format", "kit", "zero"])
def test_bad_file(tmp_path, text, says):
    path = tmp_path / "mismatch.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(mismatch.MismatchError, match=re.escape(says)) as info:
        mismatch.coefficients("nfet", path=path)
    assert str(path) in str(info.value) and mismatch.BUILD_COMMAND in str(info.value)


def test_kit_not_on_machine():
    with pytest.raises(spice.KitError, match="kit 'nokit' is not in PDK_ROOT"):
        mismatch.coefficients("nfet", kit="nokit", path=CASE)


# estimators on made-up devices
def test_pelgrom_coefficient_exact_both_orders():
    areas = [5.0, 10.0, 20.0, 80.0]
    sigmas = [12.0 / math.sqrt(2) / math.sqrt(a) for a in areas]
    assert mismatch.pelgrom_coefficient(areas, sigmas) == pytest.approx(12.0, rel=1e-12)
    assert mismatch.pelgrom_coefficient(areas[::-1], sigmas[::-1]) == pytest.approx(12.0, rel=1e-12)


@pytest.mark.parametrize("beta_spread", [0.0, 0.01])
def test_size_statistics_linear_region(beta_spread):
    """A linear-region device ID = beta (VGS - VT - VDS/2) VDS with 5 mV of VT and a known spread of beta."""
    rng = np.random.default_rng(7)
    vt = 0.8 + 5e-3 * rng.standard_normal(2000)
    beta = 1e-4 * (1 + beta_spread * rng.standard_normal(2000))
    vgs, vds = 1.1, 0.1
    drain_current = beta * (vgs - vt - vds / 2) * vds
    gm = beta * vds
    sigma_vt, sigma_beta = mismatch.size_statistics(vt, drain_current, gm)
    assert sigma_vt == pytest.approx(np.std(vt, ddof=1), rel=1e-12)
    assert sigma_beta == pytest.approx(np.std(np.log(beta), ddof=1), abs=2e-5)
