import json
import math

import numpy as np
import pytest

from lizampsizer import noise, spice
from lizampsizer.bench import noise_fit

KT_27 = noise.thermal_energy(27.0)

# coefficients of a made-up record: ln y = c . (1, gm/ID, (gm/ID)^2, ln L, (ln L)^2)
NFET_KF = [math.log(5e-10), -0.1, 0.003, -0.5, 0.15]
NFET_GAMMA = [0.1, 0.05, -0.003, 0.2, -0.1]
PFET_KF = [math.log(6e-11), -0.2, 0.006, -0.2, 0.08]
PFET_GAMMA = [-0.8, 0.07, -0.004, 0.07, -0.05]


def made_up_record() -> dict:
    def device(af, kf, gamma, high):
        return {"af": af, "kf": {"terms": list(noise.TERMS), "coefficients": kf},
                "gamma": {"terms": list(noise.TERMS), "coefficients": gamma},
                "gm_id_range": [4.0, high], "l_range_um": [0.5, 4.0]}
    return {"format": noise.FORMAT, "kit": "sky130A", "corner": "tt", "temp_c": 27.0,
            "devices": {"nfet": device(0.89, NFET_KF, NFET_GAMMA, 18.0),
                        "pfet": device(0.88, PFET_KF, PFET_GAMMA, 22.0)}}


@pytest.fixture
def record_file(tmp_path):
    path = tmp_path / "noise.json"
    path.write_text(json.dumps(made_up_record()))
    return path


# closed-form integral
def test_integral_against_hand():
    # 1e-14/f + 1e-17 V^2/Hz over 20 Hz to 20 kHz: 1e-14 ln(1000) + 1e-17 x 19980 = 2.6888e-13 V^2 (518.5 nV rms)
    density = noise.Density(((1e-14, 1.0), (1e-17, 0.0)))
    hand = 1e-14 * math.log(1000) + 1e-17 * 19980
    assert density.integral(20, 20e3) == pytest.approx(hand, rel=1e-12)
    assert math.sqrt(density.integral(20, 20e3)) == pytest.approx(518.54e-9, rel=1e-4)


def test_integral_of_a_power_law_against_hand():
    # 1e-14 / f^0.89 over 20 Hz to 20 kHz: 1e-14 (20000^0.11 - 20^0.11) / 0.11
    density = noise.Density(((1e-14, 0.89),))
    hand = 1e-14 * (20e3 ** 0.11 - 20 ** 0.11) / 0.11
    assert density.integral(20, 20e3) == pytest.approx(hand, rel=1e-12)


@pytest.mark.parametrize("terms", [((1e-14, 1.0), (1e-17, 0.0)), ((2e-12, 0.88), (3e-16, 0.0), (1e-13, 0.89))])
def test_integral_against_trapezoid(terms):
    density = noise.Density(terms)
    closed = density.integral(20, 20e3)
    assert noise.integral_trapezoid(density.at, 20, 20e3) == pytest.approx(closed, rel=1e-5)


@pytest.mark.parametrize("exponent", [1 - 1e-9, 1 + 1e-9])
def test_exponent_just_past_one_meets_the_logarithm(exponent):
    near = noise.Density(((1e-14, exponent),)).integral(20, 20e3)
    assert near == pytest.approx(1e-14 * math.log(1000), rel=1e-7)


def test_integral_adds_over_adjacent_bands():
    density = noise.Density(((1e-14, 0.89), (1e-17, 0.0)))
    split = density.integral(20, 1e3) + density.integral(1e3, 20e3)
    assert split == pytest.approx(density.integral(20, 20e3), rel=1e-12)


@pytest.mark.parametrize("f_low, f_high", [(20, 20), (20, 20 * (1 - 1e-12)), (0, 20e3), (-20, 20e3),
                                           (20, math.inf), (math.nan, 20e3)])
def test_band_refused(f_low, f_high):
    density = noise.Density(((1e-14, 1.0),))
    with pytest.raises(noise.NoiseError, match="band"):
        density.integral(f_low, f_high)
    with pytest.raises(noise.NoiseError, match="band"):
        noise.integral_trapezoid(density.at, f_low, f_high)


def test_band_just_wide_enough():
    f_high = 20 * (1 + 1e-12)
    assert noise.Density(((1e-17, 0.0),)).integral(20, f_high) == pytest.approx(1e-17 * (f_high - 20), rel=1e-3)


@pytest.mark.parametrize("term", [(-1e-30, 1.0), (math.nan, 1.0), (1e-14, math.inf)])
def test_bad_term_refused(term):
    with pytest.raises(noise.NoiseError, match="term"):
        noise.Density((term,))


def test_trapezoid_wants_two_points_a_decade():
    with pytest.raises(noise.NoiseError, match="points a decade"):
        noise.integral_trapezoid(noise.Density(((1e-14, 1.0),)).at, 20, 20e3, points_per_decade=1)


def test_scaled_and_summed_densities():
    a = noise.Density(((1e-14, 0.89),))
    b = noise.Density(((1e-17, 0.0),))
    total = a.scaled(4.0) + b
    assert total.at(1e3) == pytest.approx(4e-14 / 1e3 ** 0.89 + 1e-17, rel=1e-12)
    assert total.integral(20, 20e3) == pytest.approx(4 * a.integral(20, 20e3) + b.integral(20, 20e3), rel=1e-12)


# density of a device
def test_density_at_one_point_against_hand(record_file):
    # nfet, W 10 um, L 2 um, gm/ID 10, gm 100 uS, at 1 kHz
    x, v = 10.0, math.log(2.0)
    kf = math.exp(NFET_KF[0] + NFET_KF[1] * x + NFET_KF[2] * x * x + NFET_KF[3] * v + NFET_KF[4] * v * v)
    gamma = math.exp(NFET_GAMMA[0] + NFET_GAMMA[1] * x + NFET_GAMMA[2] * x * x + NFET_GAMMA[3] * v
                     + NFET_GAMMA[4] * v * v)
    hand = kf / (10 * 2 * 1e3 ** 0.89) + 4 * 1.380649e-23 * 300.15 * gamma / 1e-4
    density = noise.gate_density("nfet", w_um=10, l_um=2, gm_id=10, gm=1e-4, path=record_file)
    assert density.at(1e3) == pytest.approx(hand, rel=1e-12)
    assert noise.coefficients("nfet", gm_id=10, l_um=2, data=noise.load(record_file)) == pytest.approx(
        (kf, 0.89, gamma), rel=1e-12)


@pytest.mark.parametrize("gm_id, l_um", [(4 * (1 - 1e-6), 1.0), (18 * (1 + 1e-6), 1.0), (10, 0.5 * (1 - 1e-6)),
                                         (10, 4 * (1 + 1e-6))])
def test_point_just_outside_the_fit(record_file, gm_id, l_um):
    with pytest.raises(noise.NoiseError, match="outside the fit"):
        noise.gate_density("nfet", w_um=10, l_um=l_um, gm_id=gm_id, gm=1e-4, path=record_file)


@pytest.mark.parametrize("gm_id, l_um", [(4.0, 0.5), (18.0, 4.0)])
def test_point_on_the_edge_of_the_fit(record_file, gm_id, l_um):
    assert noise.gate_density("nfet", w_um=10, l_um=l_um, gm_id=gm_id, gm=1e-4, path=record_file).at(1e3) > 0


def test_pfet_reaches_further_than_nfet(record_file):
    assert noise.gate_density("pfet", w_um=10, l_um=1, gm_id=21, gm=1e-5, path=record_file).at(1e3) > 0
    with pytest.raises(noise.NoiseError, match="nfet: gm/ID = 21"):
        noise.gate_density("nfet", w_um=10, l_um=1, gm_id=21, gm=1e-5, path=record_file)


@pytest.mark.parametrize("bad", [{"w_um": 0}, {"l_um": -1}, {"gm": 0}, {"gm_id": -10}])
def test_bad_device_values(record_file, bad):
    values = dict(w_um=10, l_um=1, gm_id=10, gm=1e-4) | bad
    with pytest.raises(noise.NoiseError, match="must be positive"):
        noise.gate_density("nfet", path=record_file, **values)


def test_unknown_device(record_file):
    with pytest.raises(noise.NoiseError, match="'nmos' is not fitted"):
        noise.gate_density("nmos", w_um=10, l_um=1, gm_id=10, gm=1e-4, path=record_file)


# reading noise.json
def test_missing_file(tmp_path):
    path = tmp_path / "noise.json"
    with pytest.raises(noise.NoiseError, match=rf"{path}: no noise coefficients; build it with"):
        noise.load(path)


def edit(record: dict, key: str, value) -> dict:
    *parents, last = key.split(".")
    target = record
    for name in parents:
        target = target[name]
    if value is KeyError:
        del target[last]
    else:
        target[last] = value
    return record


@pytest.mark.parametrize("key, value, says", [
    ("format", 2, "format: 2, want 1"),
    ("kit", "nokit", "kit: 'nokit'"),
    ("temp_c", KeyError, "temp_c: None"),
    ("devices.pfet", KeyError, "devices.pfet: missing"),
    ("devices.nfet.af", None, "devices.nfet.af: None"),
    ("devices.nfet.af", 2.5, "devices.nfet.af: 2.5 outside"),
    ("devices.pfet.kf.terms", ["1", "gm_id"], "devices.pfet.kf.terms"),
    ("devices.pfet.gamma.coefficients", [1, 2, 3], "devices.pfet.gamma.coefficients: want 5"),
    ("devices.nfet.kf.coefficients", [1, 2, "3", 4, 5], r"devices.nfet.kf.coefficients\[2\]"),
    ("devices.nfet.gm_id_range", [18, 4], "devices.nfet.gm_id_range: 18 is not below 4"),
    ("devices.pfet.l_range_um", [0.5], "devices.pfet.l_range_um"),
])
def test_wrong_format(tmp_path, key, value, says):
    path = tmp_path / "noise.json"
    path.write_text(json.dumps(edit(made_up_record(), key, value)))
    with pytest.raises(noise.NoiseError, match=says) as caught:
        noise.load(path)
    assert str(path) in str(caught.value) and "lizampsizer lookup noise" in str(caught.value)


@pytest.mark.parametrize("blob, says", [(b'{"format": 1, ', "not readable JSON"), (b"", "not readable JSON"),
                                        (b"\xff\xfe{", "not readable JSON"), (b"[1, 2]", "format: 'list'")])
def test_garbled_file(tmp_path, blob, says):
    path = tmp_path / "noise.json"
    path.write_bytes(blob)
    with pytest.raises(noise.NoiseError, match=says) as caught:
        noise.load(path)
    assert str(caught.value).startswith(f"{path}: ")


def test_wrong_kit_name(record_file):
    with pytest.raises(spice.KitError, match="nokit"):
        noise.load(record_file, kit="nokit")


# fits
def test_power_law_recovers_a_made_up_flicker_spectrum():
    frequency = noise_fit.frequency_grid()
    coefficient, exponent, deviation = noise.fit_power_law(frequency, 3.2e-12 / frequency ** 0.885)
    assert coefficient == pytest.approx(3.2e-12, rel=1e-9)
    assert exponent == pytest.approx(0.885, abs=1e-9)
    assert abs(deviation) < 1e-9


@pytest.mark.parametrize("density", [[1e-12, 0.0, 1e-14], [1e-12, math.nan, 1e-14], [1e-12, -1e-13, 1e-14]])
def test_power_law_refuses_bad_densities(density):
    with pytest.raises(noise.NoiseError, match="density"):
        noise.fit_power_law([1.0, 10.0, 100.0], density)


def test_power_law_refuses_falling_frequencies():
    with pytest.raises(noise.NoiseError, match="rising"):
        noise.fit_power_law([1.0, 100.0, 10.0], [1e-12, 1e-14, 1e-13])


def form_points():
    gm_id = np.repeat([4.0, 8.0, 12.0, 16.0], 3)
    length = np.tile([0.5, 1.0, 4.0], 4)
    return gm_id, length


def test_form_recovers_made_up_coefficients():
    gm_id, length = form_points()
    values = noise.form_value(NFET_KF, gm_id, length)
    coefficients, error = noise.fit_form(gm_id, length, values)
    assert coefficients == pytest.approx(NFET_KF, rel=1e-9, abs=1e-9)
    assert abs(error) < 1e-9


def test_form_limit_just_past_the_worst_error():
    gm_id, length = form_points()
    values = noise.form_value(NFET_KF, gm_id, length) * np.where(np.arange(gm_id.size) == 5, 1.5, 1.0)
    _, error = noise.fit_form(gm_id, length, values, limit=1.0)
    noise.fit_form(gm_id, length, values, limit=abs(error) * (1 + 1e-9))
    with pytest.raises(noise.NoiseError, match="misses the point at gm/ID 8, L 4 um"):
        noise.fit_form(gm_id, length, values, limit=abs(error) * (1 - 1e-9))


def test_form_wants_both_axes_spread():
    gm_id, _ = form_points()
    with pytest.raises(noise.NoiseError, match="do not span"):
        noise.fit_form(gm_id, np.ones_like(gm_id), np.ones_like(gm_id))


@pytest.mark.parametrize("fitted, index", [([1.1, 1.0, 0.8], 2), ([0.8, 1.0, 1.1], 0), ([1.0, 1.25, 0.9], 1)])
def test_worst_error_both_orders(fitted, index):
    k, error = noise.worst_error(fitted, [1.0, 1.0, 1.0])
    assert k == index and error == pytest.approx(fitted[index] - 1)


# the bench's reading of one diode
def made_up_spectra(kf=5e-10, af=0.89, gamma=1.3, gm=1e-4, w_um=10.0, l_um=2.0, white_slope=0.0):
    """Output voltages and drain current of a diode whose node rolls off, with the channel noise the only white."""
    frequency = noise_fit.frequency_grid()
    flicker_gate = kf / (w_um * l_um * frequency ** af)
    white_gate = 4 * KT_27 * gamma / gm * (1 + white_slope * np.log10(frequency) / 6)
    transimpedance = 1 / (gm * np.sqrt(1 + (frequency / 3e5) ** 2))
    drain = np.sqrt(flicker_gate + white_gate) * gm
    return (frequency, drain * transimpedance, drain, np.sqrt(flicker_gate) * gm * transimpedance,
            np.sqrt(white_gate) * gm * transimpedance)


def read_point(spectra, gm=1e-4, w_um=10.0, l_um=2.0):
    return noise_fit.point_from_spectra(*spectra, gm=gm, w_um=w_um, l_um=l_um, kt=KT_27, where="made up")


def test_point_recovers_kf_af_and_gamma():
    found = read_point(made_up_spectra())
    assert found["kf"] == pytest.approx(5e-10, rel=1e-9)
    assert found["af"] == pytest.approx(0.89, abs=1e-9)
    assert found["gamma"] == pytest.approx(1.3, rel=1e-9)


@pytest.mark.parametrize("slope, passes", [(0.0199, True), (0.0201, False)])
def test_white_flatness_just_past(slope, passes):
    # a white part rising by `slope` over the six decades lies within about slope / 2 of its mean
    spectra = made_up_spectra(white_slope=2 * slope / (1 - slope))
    if passes:
        assert read_point(spectra)["flatness"] == pytest.approx(slope, rel=1e-6)
    else:
        with pytest.raises(noise.NoiseError, match="white noise varies"):
            read_point(spectra)


@pytest.mark.parametrize("gamma, passes", [(0.1001, True), (0.0999, False), (2.999, True), (3.001, False)])
def test_gamma_range_just_past(gamma, passes):
    spectra = made_up_spectra(gamma=gamma)
    if passes:
        assert read_point(spectra)["gamma"] == pytest.approx(gamma, rel=1e-9)
    else:
        with pytest.raises(noise.NoiseError, match="gamma"):
            read_point(spectra)


@pytest.mark.parametrize("bad", [math.nan, 0.0, -1e-9])
def test_channel_noise_sign_trap(bad):
    spectra = list(made_up_spectra())
    spectra[4] = spectra[4].copy()
    spectra[4][-3] = bad
    with pytest.raises(noise.NoiseError, match="channel thermal noise"):
        read_point(spectra)


def test_flicker_that_is_no_power_law():
    spectra = list(made_up_spectra())
    spectra[3] = spectra[3] * np.where(np.arange(spectra[3].size) == 10, 1.05, 1.0)
    with pytest.raises(noise.NoiseError, match="power law"):
        read_point(spectra)


def rows(exponents):
    gm_id, length = form_points()
    return [{"af": a, "gm_id": g, "l_um": l, "kf": float(noise.form_value(NFET_KF, g, l)),
             "gamma": float(noise.form_value(NFET_GAMMA, g, l))} for a, g, l in zip(exponents, gm_id, length)]


@pytest.mark.parametrize("spread, passes", [(0.0099, True), (0.0101, False)])
def test_af_spread_just_past(spread, passes):
    # one point off by 12/11 of the spread sits `spread` from the mean of the twelve
    exponents = [0.89] * 11 + [0.89 + spread * 12 / 11]
    if passes:
        fit = noise_fit.fit_device(rows(exponents))
        assert fit["af"] == pytest.approx(0.89 + spread / 11)
        assert fit["gm_id_range"] == [4.0, 16.0] and fit["l_range_um"] == [0.5, 4.0]
    else:
        with pytest.raises(noise.NoiseError, match="AF spreads"):
            noise_fit.fit_device(rows(exponents))


def check_inputs(ratio):
    """Raw vectors of the nfet check whose simulated density is the fitted one divided by ratio."""
    record = made_up_record()
    check = noise_fit.CHECKS["nfet"]
    op = {"gm": 1.3e-4, "id": 1e-5, "vdsat": 0.1, "vds": check["vds_v"]}
    density = noise.gate_density("nfet", w_um=check["w_um"], l_um=check["l_um"], gm_id=13.0, gm=1.3e-4,
                                 data=record)
    frequency = noise_fit.frequency_grid()
    spectrum = {"frequency": frequency, "inoise_spectrum": np.sqrt(density.at(frequency) / ratio)}
    band = {"v(inoise_total)": np.array([math.sqrt(density.integral(*noise_fit.CHECK_BAND_HZ) / ratio)])}
    return spectrum, band, op, record


@pytest.mark.parametrize("ratio, passes", [(1.1999, True), (1.2001, False), (0.8001, True), (0.7999, False)])
def test_check_limit_just_past(ratio, passes):
    if passes:
        result = noise_fit.check_device("nfet", *check_inputs(ratio))
        assert result["spot_ratio"] == pytest.approx(ratio) and result["band_ratio"] == pytest.approx(ratio)
    else:
        with pytest.raises(noise.NoiseError, match="more than 20% off"):
            noise_fit.check_device("nfet", *check_inputs(ratio))


def test_check_without_its_band_vector():
    spectrum, _, op, record = check_inputs(1.0)
    with pytest.raises(noise.NoiseError, match="no vector inoise_total"):
        noise_fit.check_device("nfet", spectrum, {}, op, record)


# bias sweep
def diode_raw(gm_id_by_current):
    """A sweep of diode xs0 with the nfet's gm/ID given from the lowest current up."""
    gm_id = np.asarray(gm_id_by_current, float)
    current = 1e-9 * 2.0 ** np.arange(gm_id.size)
    raw = {"v(ns0)": np.linspace(0.5, 1.5, gm_id.size)}
    raw[noise_fit._param("xs0", "nfet", "id").lower()] = current
    raw[noise_fit._param("xs0", "nfet", "gm").lower()] = gm_id * current
    return raw


def test_curve_stops_at_the_first_peak_from_the_top():
    # the long nfet: a peak at the lowest current, a dip, and the peak that the fit keeps
    curve = noise_fit._curve(diode_raw([19.0, 17.3, 18.4, 16.0, 10.0, 4.0, 2.0]), "xs0", "nfet")
    assert list(curve[0]) == [2.0, 4.0, 10.0, 16.0, 18.4]
    current, _ = noise_fit._at_gm_id(curve, 13.0, "made up")
    assert current == pytest.approx(1e-9 * 2 ** 3.5, rel=1e-9)


def test_curve_keeps_a_steady_rise():
    curve = noise_fit._curve(diode_raw([18.4, 17.3, 16.0, 10.0, 4.0]), "xs0", "nfet")
    assert list(curve[0]) == [4.0, 10.0, 16.0, 17.3, 18.4]


@pytest.mark.parametrize("target", [1.999, 18.401])
def test_target_outside_the_sweep(target):
    curve = noise_fit._curve(diode_raw([18.4, 16.0, 10.0, 4.0, 2.0]), "xs0", "nfet")
    with pytest.raises(noise.NoiseError, match="outside the sweep"):
        noise_fit._at_gm_id(curve, target, "made up")


def test_sweep_without_a_vector():
    raw = diode_raw([18.0, 10.0, 4.0])
    del raw["v(ns0)"]
    with pytest.raises(noise.NoiseError, match=r"no vector v\(ns0\)"):
        noise_fit._curve(raw, "xs0", "nfet")


# decks and the command
def test_noise_deck_feeds_each_diode_its_own_way(tmp_path):
    points = [noise_fit.Point("nfet", 0, 10.0, 0.5, 8.0, 2e-5), noise_fit.Point("pfet", 5, 4.07, 2.0, 8.0, 1e-6)]
    deck = noise_fit.noise_deck(tmp_path / "h.spice", tmp_path / "c.spice", points, {"nfet": 0.9, "pfet": 1.1})
    lines = deck.splitlines()
    assert lines[0].startswith("* ") and f".include {tmp_path / 'h.spice'}" in lines
    assert "iqn0g8 0 qn0g8 dc 2.000000000e-05 ac 1" in lines
    assert "iqp5g8 qp5g8 0 dc 1.000000000e-06 ac 1" in lines
    assert "xqp5g8 0 0 0 0 qp5g8 qp5g8 0 0 gmid_devices wn=1.55 wp=4.07 l=2.0" in lines
    assert "noise v(qn0g8) iqn0g8 dec 5 1 1e+06 1" in lines
    assert "vgcp gcp 0 dc -1.1 ac 1" in lines and "vdcp dcp 0 dc -1.5" in lines


def test_frequency_grid_holds_the_spot():
    grid = noise_fit.frequency_grid()
    assert grid[0] == 1.0 and grid[-1] == pytest.approx(1e6) and grid.size == 31
    assert np.count_nonzero(np.isclose(grid, noise_fit.CHECK_SPOT_HZ, rtol=1e-9)) == 1


def test_command_outside_signoff(monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert noise_fit.main() == 1
    assert "SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR not set" in capsys.readouterr().err


def test_command_refuses_mismatch(monkeypatch, capsys, tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt sample 1\n.param MC_MM_SWITCH=1\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_fit.main() == 1
    assert "mismatch is on" in capsys.readouterr().err
    assert not (tmp_path / "noise.json").exists()


def test_command_with_a_missing_netlist(monkeypatch, capsys, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_fit.main() == 1
    assert f"{tmp_path / 'cells.spice'} is missing" in capsys.readouterr().err
