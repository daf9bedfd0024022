import json
import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from lizampsizer.bench import main_pz as mp
from lizampsizer.report import main as mr
from lizampsizer import runs, spice
from lizampsizer.kit import mim_capacitance, mim_coefficients

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
SIZES = CASES / "main_sizes.json"
VDD = 3.3
GAIN_TOLERANCE = 0.30
IQ_TOLERANCE = 0.20


def fixture_sizes() -> dict:
    return json.loads(SIZES.read_text())


def found(bench: str, **values) -> dict[str, str]:
    figures = {name: "1.0" for name in mr.BENCH_FIGURES[bench]}
    figures.update({name: str(value) for name, value in values.items()})
    return figures


def corner(name: str, gain_db: float = 99.0, src_ma: float = 2.5, snk_ma: float = 2.5) -> mr.Corner:
    amp = {name: 1.0 for name in mr.AMP_FIGURES} | {"dc_gain_db": gain_db, "dc_phase_deg": 0.4}
    drive = {name: 1.0 for name in mr.DRIVE_FIGURES} | {"src_ma": src_ma, "snk_ma": snk_ma}
    return mr.Corner(name, amp, {k: 1.0 for k in mr.OP_FIGURES}, drive, {k: 1.0 for k in mr.PZ_FIGURES},
                     {k: 1.0 for k in mr.CL_FIGURES}, None)


# figures and tables that fail

@pytest.mark.parametrize("bench", mr.BENCHES)
def test_each_bench_fails_on_a_garbled_or_missing_figure(bench):
    name = mr.BENCH_FIGURES[bench][0]
    run = mr.Run(bench, "tt", "test run", found(bench), None)
    assert mr.figures_of(run)[name] == 1.0
    run.found[name] = "1.2x3"
    with pytest.raises(mr.MainError, match=f"{name} = 1.2x3 is not a number"):
        mr.figures_of(run)
    del run.found[name]
    with pytest.raises(mr.MainError, match=f"{name} missing"):
        mr.figures_of(run)
    with pytest.raises(mr.MainError, match="test run`: exit code 1"):
        mr.figures_of(mr.Run(bench, "tt", "test run", found(bench), "exit code 1"))


def test_meas_and_print_lines_of_a_log_read_and_a_garbled_one_fails():
    log = ("dc_gain_db          =  9.855052e+01\nNo. of Data Rows : 2001\ngbw_hz              =  1.012510e+06\n"
           "i_mop_ua = 9.1213000000e+01\n")
    assert spice.numbers_of(spice.parse_figures(log), ("dc_gain_db", "gbw_hz", "i_mop_ua"), "log") == \
        {"dc_gain_db": 98.55052, "gbw_hz": 1.01251e6, "i_mop_ua": 91.213}
    with pytest.raises(spice.SpiceError, match="gbw_hz = 1.012510e\\+0x6 is not a number"):
        spice.figures_of(log.replace("1.012510e+06", "1.012510e+0x6"), ("gbw_hz",), "log")


MAIN_CL_LOG = """cl_gain_db          =  3.521798e+00
cl_peak_db          =  3.596184e+00 at=  4.216965e+05
peaking = 7.4386000000e-02
cl_f3db_hz          =  1.250672e+06
No. of Data Rows : 6020
out_settled         =  1.665005e+00
out_max             =  1.665930e+00 at=  2.582500e-06
out_before          =  1.650005e+00
overshoot_pct = 6.1666666667e+00
step_gain = 1.5000000000e+00
"""


def test_main_cl_log_reads_with_the_place_of_a_maximum_and_a_garbled_or_missing_figure_fails():
    figures = spice.numbers_of(mr.logged_figures(MAIN_CL_LOG), mr.CL_FIGURES, "log")
    assert figures["cl_peak_db"] == 3.596184 and figures["out_max"] == 1.66593 and figures["step_gain"] == 1.5
    with pytest.raises(spice.SpiceError, match="out_max = 1.66x5930e\\+00 is not a number"):
        spice.numbers_of(mr.logged_figures(MAIN_CL_LOG.replace("1.665930e", "1.66x5930e")), mr.CL_FIGURES, "log")
    with pytest.raises(spice.SpiceError, match="figure cl_f3db_hz missing"):
        spice.numbers_of(mr.logged_figures(MAIN_CL_LOG.replace("cl_f3db_hz ", "cl_f3db ")), mr.CL_FIGURES, "log")
    with pytest.raises(spice.SpiceError, match="figure cl_peak_db missing"):
        spice.numbers_of(mr.logged_figures(MAIN_CL_LOG.replace("at=  4.2", "at 4.2")), mr.CL_FIGURES, "log")


@pytest.mark.parametrize("name", mr.CL_FIGURES)
def test_each_main_cl_figure_fails_garbled_or_missing(name):
    run = mr.Run("main_cl", "ss_hot_3v0", "test run", found("main_cl", **{name: "nan"}), None)
    with pytest.raises(mr.MainError, match=f"{name} = nan is not a number"):
        mr.figures_of(run)
    del run.found[name]
    with pytest.raises(mr.MainError, match=f"{name} missing"):
        mr.figures_of(run)


def test_evaluate_fails_without_main_cl():
    results = {("tt", b): mr.Run(b, "tt", f"run {b}", found(b), None) for b in mr.BENCHES}
    results[("tt", "mainamp")].found.update(dc_phase_deg="0.4", dc_servo_return="0.001")
    assert mr.evaluate(results, [{"name": "tt"}], None)[0].cl == {k: 1.0 for k in mr.CL_FIGURES}
    results[("tt", "main_cl")] = mr.Run("main_cl", "tt", "run main_cl", {}, "exit code 2: no such vector")
    with pytest.raises(mr.MainError, match="run main_cl`: exit code 2"):
        mr.evaluate(results, [{"name": "tt"}], None)
    del results[("tt", "main_cl")]
    with pytest.raises(KeyError):
        mr.evaluate(results, [{"name": "tt"}], None)


def bode_text(f: np.ndarray, gain: np.ndarray) -> str:
    rows = [f"{x:.10e} {g.real:.10e} {g.imag:.10e} {g.real / 2:.10e} {g.imag / 2:.10e}" for x, g in zip(f, gain)]
    return "\n".join([" frequency gain gain sum_gain sum_gain"] + rows) + "\n"


SWEEP = np.logspace(-3, 8, 11 * 20 + 1)


def one_pole(f, a0=1e5, pole_hz=10.0):
    return a0 / (1 + 1j * np.asarray(f) / pole_hz)


def test_bode_table_reads_and_fails_on_a_garbled_number_header_or_sweep():
    f, gain, sum_gain = mr.bode(bode_text(SWEEP, one_pole(SWEEP)), "test")
    assert gain[0] == pytest.approx(one_pole(SWEEP[:1])[0]) and sum_gain[0] == pytest.approx(gain[0] / 2)
    text = bode_text(SWEEP, one_pole(SWEEP)).splitlines()
    text[5] = text[5].replace("e", "x", 1)
    with pytest.raises(mr.MainError, match="line 6: .* not a row of numbers"):
        mr.bode("\n".join(text), "test")
    with pytest.raises(mr.MainError, match="header frequency gain gain, want"):
        mr.bode("frequency gain gain\n1 2 3\n", "test")
    with pytest.raises(mr.MainError, match="sweep from 0.001 to 1e\\+07 Hz"):
        mr.bode(bode_text(SWEEP[:-20], one_pole(SWEEP[:-20])), "test")
    with pytest.raises(mr.MainError, match="header missing"):
        mr.bode("", "test")


def corner_frequency(f: np.ndarray, gain: np.ndarray, where: str) -> float:
    """The frequency where |gain| falls 3 dB under its value at the DC reading, linear in log f."""
    magnitude = 20 * np.log10(np.abs(gain))
    start = int(np.argmin(np.abs(np.log10(f / mr.DC_READ_HZ))))
    level = magnitude[start] - 10 * math.log10(2)
    below = np.nonzero(magnitude[start:] < level)[0]
    if len(below) == 0:
        raise AssertionError(f"{where}: the gain does not fall 3 dB from its value at {mr.DC_READ_HZ:g} Hz")
    i = start + int(below[0]) - 1
    share = (level - magnitude[i]) / (magnitude[i + 1] - magnitude[i])
    return float(10 ** (math.log10(f[i]) + share * math.log10(f[i + 1] / f[i])))


def test_corner_and_crossings_of_a_one_pole_table_by_hand():
    f, gain, _ = mr.bode(bode_text(SWEEP, one_pole(SWEEP)), "test")
    # 1e5 / |1 + j f/10| falls 3 dB at 10 Hz and passes 1 at 10 Hz * sqrt(1e10 - 1)
    assert corner_frequency(f, gain, "test") == pytest.approx(10.0, rel=0.01)
    count, last = mr.unity_crossings(f, gain, "test")
    assert count == 1 and last == pytest.approx(1e6, rel=0.01)
    with pytest.raises(mr.MainError, match="does not pass 0 dB"):
        mr.unity_crossings(f, one_pole(f, a0=1e9, pole_hz=1e9), "test")


def test_pz_roots_read_and_fail():
    text = "pole(1) = -8.8e+01,0.0e+00\npole(2) = -6.3e+06,6.3e+07\npole(3) = -6.3e+06,-6.3e+07\n"
    poles = mp.pz_roots(text, "pole", "pz")
    assert poles[1] == complex(-6.3e6, 6.3e7)
    for bad, match in (("pole(1) = -8.8e+01,0.0e+00\npole(3) = -1e3,0\n", r"pole\(3\) follows pole\(1\)"),
                       ("pole(1) = -8.8e+01,0.0e+00\npole(2) = -1e3,2e3\n", "has no conjugate"),
                       ("pole(1) = -8.8e+0x,0.0e+00\n", "not a number"),
                       ("pole(1) = -8.8e+01 0.0e+00\n", "not a pole"),
                       ("zero(1) = -8.8e+01,0.0e+00\n", "not a pole"),
                       ("pole(1) = nan,0.0e+00\n", "not finite"),
                       ("\n", "no poles")):
        with pytest.raises(mr.MainError, match=match):
            mp.pz_roots(bad, "pole", "pz")


def test_root_and_crossover_tables_read_back_and_fail_when_garbled():
    table = [mr.Root("pole", complex(-88.0, 0), "confirmed", complex(-88.1, 0)),
             mr.Root("pole", complex(-6e6, 6e7), "unconfirmed", None),
             mr.Root("zero", complex(-3e7, 0), "doublet", complex(-3.01e7, 0))]
    lines = ["out_held = 1.65", *mp.root_lines(table), *mp.crossover_lines(np.array([-3e7]), np.array([-88.0])),
             "p1_hz = 14"]
    back = mr.read_root_lines("\n".join(lines), "log")
    assert [(r.kind, r.status) for r in back] == [(r.kind, r.status) for r in table]
    assert back[0].value == pytest.approx(table[0].value, rel=1e-6) and back[1].fitted is None
    assert mr.read_crossover_lines("\n".join(lines), "log") == [("pole", pytest.approx(-88.0, rel=1e-6)),
                                                                 ("zero", pytest.approx(-3e7, rel=1e-6))]
    garbled = [ln.replace("confirmed", "confirmd", 1) if ln.startswith("pole -1.4") else ln for ln in lines]
    with pytest.raises(mr.MainError, match="not a root"):
        mr.read_root_lines("\n".join(garbled), "log")
    with pytest.raises(mr.MainError, match="0 root tables"):
        mr.read_root_lines("p1_hz = 14\n", "log")
    with pytest.raises(mr.MainError, match="0 crossover tables"):
        mr.read_crossover_lines("\n".join(mp.root_lines(table)), "log")
    with pytest.raises(mr.MainError, match="not a number"):
        mr.read_crossover_lines(f"{mp.CROSSOVER_TABLE_HEAD}\npole -1.4e+0x 0\n", "log")


RUN_DECK = """* run at tt, 3.3 V, 27 C
.param MC_MM_SWITCH=0
.include /kit/models.spice
.temp 27
.param vdd=3.3
.include cells.spice
Vdd vdd 0 {vdd}
"""


def test_held_header_takes_the_corner_lines_and_fails_without_the_cells():
    header = mp.held_header(RUN_DECK, Path("/run"), "run.sp")
    assert header.splitlines() == [".param MC_MM_SWITCH=0", ".include /kit/models.spice", ".temp 27",
                                   ".param vdd=3.3", ".include /run/cells.spice"]
    with pytest.raises(mr.MainError, match="0 lines `.include cells.spice`"):
        mp.held_header(RUN_DECK.replace(".include cells.spice\n", ""), Path("/run"), "run.sp")
    with pytest.raises(mr.MainError, match="2 lines `.include cells.spice`"):
        mp.held_header(RUN_DECK + ".include cells.spice\n", Path("/run"), "run.sp")


SERVO_PRINT = """inn = 1.500002431355e+00
inp = 1.500000000000e+00
out = 1.500002431355e+00
isp = 1.520433493390e+00
isn = 1.485322852841e+00
vdd#branch = -1.5e-04
xbias.na = 9.0e-01
xmain.gn = 9.903616468440e-01
xmain.gp = 1.802649234509e+00
xmain.l1 = 2.0e+00
xmain.l2 = 8.0e-01
xmain.van = 2.3e+00
"""


def test_held_nodes_take_scamp_main_and_the_output_and_fail_without_them():
    nodes = mp.held_nodes(SERVO_PRINT, "print all")
    assert list(nodes) == ["out", "isp", "isn", "xmain.gn", "xmain.gp", "xmain.l1", "xmain.l2", "xmain.van"]
    assert nodes["xmain.gp"] == 1.802649234509
    lines = mp.nodeset_lines(nodes).splitlines()
    assert lines[0] == ".nodeset v(out)=1.500002431355e+00 v(isp)=1.520433493390e+00 v(isn)=1.485322852841e+00" \
        " v(xmain.gn)=9.903616468440e-01"
    assert len(lines) == 2 and lines[1].startswith("+ v(xmain.gp)=")
    with pytest.raises(mr.MainError, match="no voltage of out"):
        mp.held_nodes(SERVO_PRINT.replace("out =", "outx ="), "print all")
    with pytest.raises(mr.MainError, match="no voltage of the nodes of xmain"):
        mp.held_nodes("out = 1.5\nisp = 1.52\nisn = 1.48\n", "print all")
    with pytest.raises(spice.SpiceError, match="xmain.l1 = 2.0x is not a number"):
        mp.held_nodes(SERVO_PRINT.replace("2.0e+00", "2.0x"), "print all")


def test_held_deck_holds_inn_and_every_bias_line_and_leaves_out_scamp_bias():
    servo = {name: 1.0 + k / 10 for k, name in enumerate(mp.SERVO_VALUES)}
    nodes = mp.held_nodes(SERVO_PRINT, "print all")
    deck = mp.held_deck(".include /run/cells.spice\n", servo, nodes, "pol")
    assert f"Vinn inn 0 dc {servo['inn_servo']:.12e}" in deck
    for net in mp.HELD_NETS:
        assert f"V{net} {net} 0 dc {servo[f'{net}_servo']:.12e}" in deck
    assert "scamp_bias" not in deck and "pz inp 0 out 0 vol pol" in deck and "\n.nodeset v(out)=" in deck
    assert "pz inp 0 out 0 vol zer" in mp.held_deck("", servo, nodes, "zer")
    del servo["vbpo_servo"]
    with pytest.raises(KeyError):
        mp.held_deck("", servo, nodes, "pol")


def test_search_that_gives_up_is_read_and_other_faults_fail():
    assert mp.check_search("Doing analysis at TEMP = 27\n", "log")
    assert not mp.check_search("Warning: Pole-zero iteration limit reached; giving up after 427 trials\n", "log")
    with pytest.raises(spice.SpiceError, match="converging to numerical aberrations"):
        mp.check_search("Warning: Pole-zero converging to numerical aberrations\n", "log")
    with pytest.raises(spice.SpiceError, match="Error: singular matrix"):
        mp.check_search("Error: singular matrix\n", "log")


# sizes file

def test_predictions_of_the_fixture_and_what_fails():
    sizes = fixture_sizes()
    assert mr.predictions(sizes, "ff", "fixture")["gbw_hz"] == pytest.approx(1.1e6 * 1.04)
    del sizes["predicted"]["ss"]["pm2_hz"]
    with pytest.raises(mr.MainError, match="predicted.ss.pm2_hz is missing; `lizampsizer size main"):
        mr.predictions(sizes, "ss", "fixture")
    sizes["predicted"]["tt"]["a_m0"] = "many"
    with pytest.raises(mr.MainError, match="predicted.tt.a_m0 = 'many' is not a number"):
        mr.predictions(sizes, "tt", "fixture")
    with pytest.raises(mr.MainError, match="predicted.nokit is missing"):
        mr.predictions(sizes, "nokit", "fixture")


def decks() -> dict[str, str]:
    names = [*mr.BENCHES, "main_drive_op"]
    return {name: (REPO / "benches" / f"{name}.sp").read_text() for name in names}


def test_deck_probes_match_the_sizes_file_and_fail_on_a_change():
    mr.check_decks(decks(), fixture_sizes(), "fixture")
    sizes = fixture_sizes()
    sizes["devices"]["MOP"]["count"] = 2
    with pytest.raises(mr.MainError, match="probes xmop, which fixture does not hold"):
        mr.check_decks(decks(), sizes, "fixture")
    unit = {"sink.sp": "let i = @m.xmain.xmb2_1.msky130_fd_pr__nfet_g5v0d10v5[id]"}
    with pytest.raises(mr.MainError, match="sink.sp reads the current of xmb2_1, one of 16 units"):
        mr.check_decks(unit, fixture_sizes(), "fixture")
    sizes = fixture_sizes()
    sizes["devices"]["MB2"]["count"] = 1
    with pytest.raises(mr.MainError, match="probes xmb2_1, which fixture does not hold"):
        mr.check_decks(decks(), sizes, "fixture")
    sizes = fixture_sizes()
    sizes["devices"]["MAN"]["device"] = "sky130_fd_pr__pfet_g5v0d10v5"
    with pytest.raises(mr.MainError, match="reads xman as a nfet; fixture makes it a pfet"):
        mr.check_decks(decks(), sizes, "fixture")


# runs of signoff sim and their records

def sim(returncode: int, said: str) -> runs.Sim:
    return runs.Sim("signoff sim", "", returncode, said, Path("/run"))


def test_exit_of_a_missed_row_is_read_and_any_other_fails():
    line = "mainamp ss: dc_gain_db=89.9"
    assert mr.exit_fault(sim(0, line), "mainamp", "ss") is None
    missed = f"{line} / row main_gain, missed on the schematic: 89.9 dB (at least 90) at ss / Not a sign-off."
    assert mr.exit_fault(sim(1, missed), "mainamp", "ss") is None
    assert mr.exit_fault(sim(1, f"{line} / Error: no such vector"), "mainamp", "ss") == \
        f"exit code 1: {line} / Error: no such vector"
    assert mr.exit_fault(sim(2, missed), "mainamp", "ss").startswith("exit code 2")


def test_crossings_record_round_trip_and_faults(tmp_path):
    corners = [{"name": "ss_hot_3v0"}]
    results = {("ss_hot_3v0", b): mr.Run(b, "ss_hot_3v0", "run", found(b), None) for b in mr.BENCHES}
    results[("ss_hot_3v0", "main_pz")] = mr.Run("main_pz", "ss_hot_3v0", "run", {}, "pz failed")
    path = tmp_path / "crossings.csv"
    mr.write_crossings(path, results)
    back = mr.read_crossings(path, mr.CROSSINGS_CONFIG, corners)
    assert back[("ss_hot_3v0", "mainamp")].found == found("mainamp")
    assert back[("ss_hot_3v0", "main_pz")].error == "pz failed"
    assert back[("ss_hot_3v0", "main_cl")].found == found("main_cl")
    text = path.read_text()
    without_cl = "".join(ln + "\n" for ln in text.splitlines() if ",main_cl," not in ln)
    garbled_cl = text.replace("ss_hot_3v0,main_cl,overshoot_pct,1.0", "ss_hot_3v0,main_cl,overshoot_pct,6.1x")
    assert garbled_cl != text
    for bad, match in ((text + "ss_hot_3v0,mainamp,gbw_hz,1.0\n", "gbw_hz stands twice"),
                       (text + "ss_hot_3v0,mainamp,src_ma,1.0\n", "src_ma is no figure of mainamp"),
                       (text + "ss_hot_3v0,main_cl,gbw_hz,1.0\n", "gbw_hz is no figure of main_cl"),
                       (without_cl, "no record of ss_hot_3v0, main_cl"),
                       (garbled_cl, "overshoot_pct = 6.1x is not a number"),
                       (text + "tt,mainamp,gbw_hz,1.0\n", "tt, mainamp is no crossing and bench"),
                       (text + "ss_hot_3v0,main_pz,error,again\n", "has two errors")):
        path.write_text(bad)
        with pytest.raises(mr.MainError, match=match):
            mr.read_crossings(path, mr.CROSSINGS_CONFIG, corners)
    with pytest.raises(runs.RunError, match="is missing: run `make main-crossings`"):
        mr.read_crossings(tmp_path / "none.csv", mr.CROSSINGS_CONFIG, corners)


# limits, each side

@pytest.mark.parametrize("gain_db, missed", [(89.99, True), (90.01, False)])
def test_main_gain_just_past_each_side(gain_db, missed):
    found_misses = mr.misses([corner("ss", gain_db=gain_db)])
    assert found_misses == (["DC gain at ss: 89.99 dB, under 90 dB."] if missed else [])


@pytest.mark.parametrize("side", ["src_ma", "snk_ma"])
@pytest.mark.parametrize("current, missed", [(1.689, True), (1.691, False)])
def test_drive_hold_just_past_each_side(side, current, missed):
    found_misses = mr.misses([corner("ss_hot_3v0", **{side: current})])
    assert len(found_misses) == int(missed)
    if missed:
        assert found_misses[0].endswith("at ss_hot_3v0: 1.689 mA, under 1.69 mA.")


def test_dc_reading_just_past_each_limit():
    good = {"dc_phase_deg": -(mr.DC_PHASE_MAX_DEG - 0.01), "dc_servo_return": 0.0099}
    mr.check_amp(good, "run")
    with pytest.raises(mr.MainError, match="within a decade of the DC reading"):
        mr.check_amp(good | {"dc_phase_deg": -(mr.DC_PHASE_MAX_DEG + 0.01)}, "run")
    with pytest.raises(mr.MainError, match="the servo returns 0.0101"):
        mr.check_amp(good | {"dc_servo_return": 0.0101}, "run")


# worst picks, both orders

@pytest.mark.parametrize("order", [1, -1])
def test_least_in_both_orders_and_the_first_of_two_equal(order):
    values = dict(list({"tt": 3.1, "ss_hot_3v0": 1.9, "ff": 2.4}.items())[::order])
    assert mr.least(values) == ("ss_hot_3v0", 1.9)
    assert mr.least(dict(list({"ss": 1.9, "ff": 1.9}.items())[::order])) == (("ss", "ff")[::order][0], 1.9)
    with pytest.raises(mr.MainError, match="no value"):
        mr.least({})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_both_orders(order):
    rows = [corner("tt", gain_db=99.0, src_ma=2.9, snk_ma=2.2), corner("ss_hot_3v0", gain_db=95.0, src_ma=2.1,
                                                                   snk_ma=2.6)][::order]
    low = mr.worst(rows)
    assert low == {"dc_gain_db": ("ss_hot_3v0", 95.0), "src_ma": ("ss_hot_3v0", 2.1), "snk_ma": ("tt", 2.2)}


# roots of a made-up transfer

W = 2 * np.pi * np.logspace(-3, 9, 12 * 40 + 1)
PAIR = complex(-6.3e6, 6.3e7)


def transfer(w, zeros, poles, gain=1e5):
    s = 1j * np.asarray(w)
    return gain * np.prod([1 - s / z for z in zeros], axis=0) / np.prod([1 - s / p for p in poles], axis=0)


def made_up():
    poles = [-88.0, PAIR, PAIR.conjugate()]
    zeros = [-3e7]
    return transfer(W, zeros, poles), poles, zeros


@pytest.mark.parametrize("order", [1, -1])
def test_confirm_keeps_the_true_roots_among_spurious_ones(order):
    response, poles, zeros = made_up()
    spurious = [-86.0, -30.0, 55.0, -5.5e7, -7.0e7]
    pz = {"pole": np.array((poles + spurious)[::order], dtype=complex), "zero": np.array(zeros, dtype=complex)}
    table = mp.confirm(pz, W, response)
    confirmed = {(r.kind, r.value) for r in table if r.status == "confirmed"}
    assert confirmed == {("pole", -88.0), ("pole", PAIR), ("zero", -3e7)}
    assert {r.value for r in table if r.status == "unconfirmed"} == set(map(complex, spurious))
    assert mp.dominant_pole(table, "made up") == -88.0


def test_confirm_marks_a_doublet_and_leaves_the_ends_outside():
    response = transfer(W, [-1.05e5], [-88.0, -1e5, -4e7])
    table = mp.confirm({"pole": np.array([-88.0, -1e5, -4e7, -1e-3 * 2 * np.pi]), "zero": np.array([-1.05e5])},
                       W, response)
    status = {(r.kind, round(abs(r.value))): r.status for r in table}
    assert status[("pole", 100000)] == "doublet" and status[("zero", 105000)] == "doublet"
    assert status[("pole", 88)] == "confirmed" and status[("pole", 40000000)] == "confirmed"
    assert status[("pole", 0)] == "outside"
    with pytest.raises(mr.MainError, match="confirms no pz pole"):
        mp.dominant_pole([r for r in table if r.value != -88.0 and r.value != -4e7], "made up")


def test_crossover_fit_finds_the_pair_past_the_gbw():
    response, _, _ = made_up()
    zeros, poles, unity = mp.crossover_fit(W, response, "made up")
    hand = brentq(lambda w: abs(transfer([w], [-3e7], [-88.0, PAIR, PAIR.conjugate()])[0]) - 1, 1e6, 1e8)
    assert unity == pytest.approx(hand, rel=1e-3)
    p2 = mp.second_pole(zeros, poles, unity, "made up")
    assert p2 == pytest.approx(PAIR, rel=1e-4)


def test_second_pole_passes_over_a_doublet():
    zeros = np.array([-1.02e7, 3e9])
    poles = np.array([-88.0, -1e7, PAIR])
    assert mp.second_pole(zeros, poles, 8.8e6, "made up") == PAIR
    with pytest.raises(mr.MainError, match="no pole above"):
        mp.second_pole(zeros, poles[:2], 8.8e6, "made up")


@pytest.mark.parametrize("order", [1, -1])
def test_second_pole_leaves_a_zero_to_the_pole_it_cancels(order):
    # the zero sits 6 % above the second pole and 0.06 % from the third, which it cancels (ff_res_high's fit)
    zeros = np.array([-1.69895e6, complex(1.4e7, 1.07e7)]) * 2 * np.pi
    poles = np.array([-14.3, -1.600064e6, -1.697927e6, -3.46e7][::order]) * 2 * np.pi
    assert mp.second_pole(zeros, poles, 2 * np.pi * 6.2e5, "made up") == pytest.approx(-2 * np.pi * 1.600064e6)
    assert mp.in_doublet(complex(poles[::order][2]), poles, zeros)
    assert not mp.in_doublet(complex(poles[::order][1]), poles, zeros)


# the page

def test_report_renders_from_the_fixture():
    sizes = fixture_sizes()
    rows = [corner(c) for c in mr.PREDICTED_CORNERS]
    for r in rows:
        r.predicted = mr.predictions(sizes, r.name, "fixture")
    crossing_rows = [corner("ss_hot_3v0", src_ma=1.689)]
    spec = [{"name": c, "process": c, "temp": 27, "vdd": 3.3} for c in mr.PREDICTED_CORNERS]
    crossings = [{"name": "ss_hot_3v0", "process": "ss", "temp": 85, "vdd": 3.0, "res": "high", "cap": "high"}]
    roots = [mr.Root("pole", complex(-88.0, 0), "confirmed", complex(-88.1, 0))]
    found_misses = mr.misses(rows + crossing_rows)
    text = mr.render(spec, rows, crossings, crossing_rows, sizes, roots, [("pole", PAIR)], (3, 2.5e6),
                     found_misses)
    assert text.startswith("Generated by `make main-report`")
    assert "| MB2 | fold sink, right (VBN) | nfet | 1.55 | 2 | 1 | 16 | FB2 VBN VSS VSS |" in text
    assert "- Source current at VDD - 0.2 V at ss_hot_3v0: 1.689 mA, under 1.69 mA." in text
    assert "the least source current is 1.689 mA at ss_hot_3v0".lower() in text.lower()
    assert "passes 0 dB 3 times, the last time at 2.5 MHz" in text
    assert "--corner NAME" in text and "build/main_report/scamp_crossings/NAME-main_drive" in text
    closed = text.index("## Closed MainAmp")
    assert text.index("## Open loop") < closed < text.index("## Poles and zeros")
    assert "These figures gate nothing." in text[closed:]
    assert "| ss_hot_3v0 | 1.0000 | 1.000 | 0.000 | 1.0 |" in text[closed:text.index("## Poles and zeros")]
    assert "benches/main_pz.sp and benches/main_cl.sp) from" in text


def test_main_cl_deck_holds_the_conditions_that_the_page_gives():
    deck = (REPO / "benches" / "main_cl.sp").read_text()
    assert re.search(rf"^R4 out m {mr.CL_R4_OHM / 1e3:g}k$", deck, flags=re.MULTILINE)
    assert re.search(rf"^R3 m ref {mr.CL_R3_OHM / 1e3:g}k$", deck, flags=re.MULTILINE)
    assert f"find gain_db at={mr.CL_READ_HZ:g}\n" in deck
    assert f"when gain_db={20 * math.log10(mr.CL_GAIN) - 3:.4f} fall=1\n" in deck
    assert f"pulse({{vdd/2}} {{vdd/2+{mr.CL_STEP_V:g}}} 2u 10n 10n 20u 40u)" in deck
    assert f"/ {mr.CL_STEP_V:g}\n" in deck and "ac dec 40 10 100Meg\n" in deck and "tran 5n 30u\n" in deck


# the benches through signoff sim

def out_dir(tmp_path: Path) -> Path:
    return tmp_path.relative_to(REPO) if tmp_path.is_relative_to(REPO) else tmp_path


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """The runs of the tests, each bench and corner once."""
    corners = {c["name"]: c for c in runs.corners_of(mr.LIMITS)}
    done = {}

    def run(bench: str, name: str) -> mr.Run:
        if (bench, name) not in done:
            out = out_dir(tmp_path_factory.mktemp(f"{name}-{bench}"))
            done[(bench, name)] = mr.run_bench(mr.CONFIG, bench, corners[name], out)
        return done[(bench, name)]
    return run


@pytest.mark.parametrize("name", ["tt", "ff"])
def test_summing_node_and_output_stage_gains_against_the_prediction(simulated, name):
    predicted = mr.predictions(mr.load_sizes(REPO / mr.SIZES), name, str(mr.SIZES))
    amp = mr.figures_of(simulated("mainamp", name))
    for key in ("sum_gain_db", "out_gain_db"):
        error = abs(mr.linear_error_pct(predicted[key], amp[key])) / 100
        assert error <= GAIN_TOLERANCE, f"{key} at {name}: {predicted[key]:.2f} dB predicted, {amp[key]:.2f} dB"


@pytest.mark.parametrize("name", ["tt", "ff"])
def test_output_quiescent_current_against_the_prediction(simulated, name):
    predicted = mr.predictions(mr.load_sizes(REPO / mr.SIZES), name, str(mr.SIZES))["iq_out_ua"]
    op = mr.figures_of(simulated("main_op", name))
    for key in ("i_mop_ua", "i_mon_ua"):
        assert op[key] == pytest.approx(predicted, rel=IQ_TOLERANCE), f"{key} at {name}"


def test_drive_of_the_sweep_against_an_op_at_the_same_point(simulated, tmp_path):
    tt = next(c for c in runs.corners_of(mr.LIMITS) if c["name"] == "tt")
    drive = mr.figures_of(simulated("main_drive", "tt"))
    out = out_dir(tmp_path)
    run = runs.signoff_sim(mr.CONFIG, "main_drive_op", "tt", out, root=REPO)
    log, _ = runs.read_run(run, mr.CELL, mr.PORTS)
    op = runs.read_log(log, ("src_op_ma", "src_op_sense_ua", "snk_op_ma", "snk_op_sense_ua"),
                       [float(tt["temp"])] * 2, run.where)
    for side in ("src", "snk"):
        assert drive[f"{side}_ma"] == pytest.approx(op[f"{side}_op_ma"], rel=1e-3)
        assert drive[f"{side}_sense_ua"] == pytest.approx(op[f"{side}_op_sense_ua"], rel=1e-3)


def test_dominant_pole_against_the_corner_of_the_bode_plot(simulated):
    amp_run = simulated("mainamp", "tt")
    f, gain, _ = mr.bode((amp_run.folder / "mainamp.txt").read_text(), "mainamp.txt")
    pz = mr.figures_of(simulated("main_pz", "tt"))
    assert pz["p1_hz"] == pytest.approx(corner_frequency(f, gain, "mainamp.txt"), rel=0.02)


def miller_capacitances(netlist: str) -> dict[str, float]:
    """The MIM capacitance of the netlist's scamp_main from each top-plate net to OUT."""
    body = re.search(r"^\.subckt\s+scamp_main\b.*?^\.ends", netlist, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert body, "no .subckt scamp_main in the netlist"
    coefficients = mim_coefficients()
    total: dict[str, float] = {}
    for line in body.group(0).splitlines():
        m = re.match(r"^(XCM\S*)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$", line, flags=re.IGNORECASE)
        if not m:
            continue
        top, bottom = m.group(2).upper(), m.group(3).upper()
        assert bottom == "OUT" and top in ("GP", "GN"), f"{line}: the hand model has Miller capacitors from GP and GN"
        params = {k.lower(): float(v) for k, v in re.findall(r"(\w+)=(\S+)", m.group(4))}
        total[top] = total.get(top, 0.0) + params.get("m", 1.0) * mim_capacitance(params["w"], params["l"],
                                                                                 coefficients)
    assert total, "no CM in the netlist"
    return total


def hand_unity_hz(op: dict[str, float], gate_ratio: float, caps: dict[str, float]) -> float:
    """Where gm_in A2 / (jw (CM_GP (1 + A2) + CM_GN (k + A2))) falls to 1, with A2 = (gm_MOP + k gm_MON) / Y_L the
    output stage into the load and k = GN/GP: the Miller capacitors with the finite gain of the output stage."""
    gm_in = (op["gm_mn1_us"] + op["gm_mp1_us"]) * 1e-6
    gm_out = (op["gm_mop_us"] + gate_ratio * op["gm_mon_us"]) * 1e-6

    def gain(f: float) -> float:
        w = 2 * math.pi * f
        a2 = gm_out / (1 / mr.LOAD_OHM + op["gds_out_us"] * 1e-6 + 1j * w * 300e-12)
        c = caps.get("GP", 0.0) * (1 + a2) + caps.get("GN", 0.0) * (gate_ratio + a2)
        return abs(gm_in * a2 / (1j * w * c))
    return brentq(lambda f: gain(f) - 1, 1e3, 1e9)


def test_gbw_against_the_input_gm_and_the_miller_capacitors(simulated):
    op_run = simulated("main_op", "tt")
    op, amp = mr.figures_of(op_run), mr.figures_of(simulated("mainamp", "tt"))
    hand = hand_unity_hz(op, amp["gate_ratio"], miller_capacitances((op_run.folder / "cells.spice").read_text()))
    assert amp["gbw_hz"] == pytest.approx(hand, rel=0.10)
    assert mr.figures_of(simulated("main_pz", "tt"))["unity_hz"] == pytest.approx(hand, rel=0.10)


def test_output_stage_gain_against_the_gm_and_gds_of_the_output_devices(simulated):
    op = mr.figures_of(simulated("main_op", "tt"))
    amp = mr.figures_of(simulated("mainamp", "tt"))
    # GN follows GP by gate_ratio, and OUT sees the load in parallel with both drains
    hand = (op["gm_mop_us"] + amp["gate_ratio"] * op["gm_mon_us"]) / (1e6 / mr.LOAD_OHM + op["gds_out_us"])
    assert 10 ** (amp["out_gain_db"] / 20) == pytest.approx(hand, rel=0.10)


def test_closed_loop_gain_and_step_gain_against_one_plus_r4_over_r3(simulated):
    cl = mr.figures_of(simulated("main_cl", "tt"))
    # 1 + 50k/100k = 1.5, 20 log10(1.5) = 3.5218 dB
    assert 20 * math.log10(mr.CL_GAIN) == pytest.approx(3.5218, abs=5e-5)
    assert 10 ** (cl["cl_gain_db"] / 20) == pytest.approx(1.5, rel=1e-3)
    assert cl["step_gain"] == pytest.approx(1.5, rel=1e-3)


def test_currents_at_out_add_up(simulated):
    op = mr.figures_of(simulated("main_op", "tt"))
    into_out = op["i_mop_ua"] + op["isp_ua"] - op["i_mon_ua"] - op["isn_ua"]
    into_load = (op["out_v"] - VDD / 2) / mr.LOAD_OHM * 1e6
    assert into_out == pytest.approx(into_load, abs=1e-3 * op["i_mop_ua"])


def test_limits_come_from_the_specification():
    # the locked main_gain row and the sizer's 1.3 mA with 30 % margin
    assert mr.MAIN_GAIN_MIN_DB == 90.0 and mr.HOLD_MA == 1.69
    with pytest.raises(runs.RunError, match="no single row no_such_row with a min"):
        mr.spec_min("no_such_row")
