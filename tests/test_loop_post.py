import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lizampsizer import spice
from lizampsizer.bench import add_post, loop_post, main_pz, records
from lizampsizer.bench.loop_post import LoopError

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
SWEEP = 10 ** (np.arange(361) / 40)
TT_FILES = {"loop_voltage.txt": "loop_tt_voltage.txt", "loop_current.txt": "loop_tt_current.txt",
            "loop_closed.txt": "loop_tt_closed.txt"}
AMP_INCLUDE = ".include loop_two_pole_amp.sp"

# tolerances against the hand solutions
PM_DEG = 0.5
CROSSING_REL = 0.01
GAIN_MARGIN_DB = 0.1
DIRECT_REL, DIRECT_DEG = 0.01, 1.0


def post(folder):
    return subprocess.run([sys.executable, "-m", "lizampsizer.bench.loop_post"], cwd=REPO, capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))


def figures(stdout):
    """The printed figures in order, as (name, value)."""
    found = []
    for line in stdout.splitlines():
        m = re.match(r"^(\w+) = (\S+)$", line)
        if m:
            found.append((m.group(1), float(m.group(2))))
    return found


def posted(folder):
    run = post(folder)
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    return figures(run.stdout), run.stdout


def deck_params(name):
    """The numbers of a case deck's .param lines."""
    values = {}
    for line in (CASES / name).read_text().splitlines():
        if line.startswith(".param "):
            values.update({k: float(v) for k, v in re.findall(r"(\w+)=(\S+)", line)})
    return values


def simulate(tmp_path, name):
    """ngspice on a case deck in its own folder under tmp_path, the amplifier's include pointed at the case."""
    text = (CASES / f"{name}.sp").read_text()
    if AMP_INCLUDE in text:
        text = text.replace(AMP_INCLUDE, f".include {CASES / 'loop_two_pole_amp.sp'}")
    log, folder = spice.run_files(name, text, runs_dir=tmp_path)
    spice.check_log(log, name)
    return folder


def pole_hz(r, c):
    return 1 / (2 * math.pi * r * c)


def equal_poles(gain, pole):
    """Crossing, margin, phase crossing and gain margin of gain / (1 + s/p)^3."""
    x = math.sqrt(gain ** (2 / 3) - 1)
    return pole * x, 180 - 3 * math.degrees(math.atan(x)), pole * math.sqrt(3), -20 * math.log10(gain / 8)


def copy_tt(folder):
    for name, case in TT_FILES.items():
        shutil.copy(CASES / case, folder / name)


def write_probe_tables(folder, system, main, f=SWEEP):
    """Probe tables of two loops driven with no output impedance into 1 kOhm on the loop's node: the node sits at
    1 / (1 + T) under voltage injection and at 0 under current injection."""
    def rows(current):
        lines = [" ".join(loop_post.PROBE_COLUMNS)]
        for k, x in enumerate(f):
            values = []
            for gain in (system[k], main[k]):
                node = 0 if current else 1 / (1 + gain)
                values += [node, 1 if current else -node / 1e3]
            lines.append(" ".join(f"{v:.10e}" for v in [x] + [p for v in values for p in (v.real, v.imag)]))
        return "\n".join(lines) + "\n"

    (folder / "loop_voltage.txt").write_text(rows(False))
    (folder / "loop_current.txt").write_text(rows(True))
    shutil.copy(CASES / "loop_tt_closed.txt", folder / "loop_closed.txt")


def poles(f, gain, hz):
    s = 1j * np.asarray(f)
    return gain / np.prod([1 + s / p for p in hz], axis=0)


# the two-pole loop against its hand solution

def test_two_pole_margin_against_hand(tmp_path):
    p = deck_params("loop_two_pole.sp")
    found, stdout = posted(simulate(tmp_path, "loop_two_pole"))
    got = dict(found)

    p1, p2 = pole_hz(p["r1"], p["c1"]), pole_hz(p["r2"], p["c2"])
    load = p["rin"] / (p["rin"] + p["ro"])
    gain = p["a1"] * p["g2"] * load
    # |T| = 1 is a quadratic in f^2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / p1) + math.atan(unity / p2))
    assert 50 < margin < 65
    assert got["system_crossing_hz"] == pytest.approx(unity, rel=CROSSING_REL)
    assert got["system_pm_deg"] == pytest.approx(margin, abs=PM_DEG)
    assert got["system_dc_gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)
    assert "system: the phase stays above -180 deg up to 1 GHz" in stdout.splitlines()
    assert "system_gain_margin_db" not in got

    unity, margin, phase_crossing, gain_margin = equal_poles(p["am"], pole_hz(p["rm"], p["cm"]))
    assert got["main_crossing_hz"] == pytest.approx(unity, rel=CROSSING_REL)
    assert got["main_pm_deg"] == pytest.approx(margin, abs=PM_DEG)
    assert got["main_phase_crossing_hz"] == pytest.approx(phase_crossing, rel=CROSSING_REL)
    assert got["main_gain_margin_db"] == pytest.approx(gain_margin, abs=GAIN_MARGIN_DB)

    # the row's figure, system first, then main
    assert [v for name, v in found if name == "pm_deg"] == [got["system_pm_deg"], got["main_pm_deg"]]
    assert got["system_pm_deg"] > got["main_pm_deg"]

    # X to OUT is g2 behind the second pole into the divider of RO and RIN
    drop = 10 ** (loop_post.BANDWIDTH_DROP_DB / 10)
    at = loop_post.CLOSED_AT_HZ
    assert got["main_cl_gain"] == pytest.approx(p["g2"] * load / abs(1 + 1j * at / p2), rel=1e-6)
    assert got["main_cl_bandwidth_hz"] == pytest.approx(p2 * math.sqrt(drop * (1 + (at / p2) ** 2) - 1), rel=1e-3)
    t = poles([at], gain, (p1, p2))[0]
    assert got["system_cl_gain"] == pytest.approx(abs(t / (1 + t)), rel=1e-6)


def test_tian_against_the_loop_opened_at_a_unilateral_point(tmp_path):
    p = deck_params("loop_two_pole_open.sp")
    assert p == {k: v for k, v in deck_params("loop_two_pole.sp").items() if k in p}
    folder = simulate(tmp_path, "loop_two_pole")
    voltage, _ = loop_post.read_table(folder, loop_post.VOLTAGE_FILE, loop_post.PROBE_COLUMNS)
    current, _ = loop_post.read_table(folder, loop_post.CURRENT_FILE, loop_post.PROBE_COLUMNS)
    vx1, ix1 = (loop_post.column(voltage, loop_post.PROBE_COLUMNS, n) for n in ("v(inn)", "i(vprobe_system)"))
    vx2, ix2 = (loop_post.column(current, loop_post.PROBE_COLUMNS, n) for n in ("v(inn)", "i(vprobe_system)"))
    tian = loop_post.tian_gain(vx1, ix1, vx2, ix2)

    opened = simulate(tmp_path, "loop_two_pole_open")
    table = records.read_wrdata((opened / "loop_open.txt").read_text(), ("frequency", "v(inn)", "v(inn)", "v(out)",
                                                                        "v(out)"), "loop_open.txt", LoopError)
    assert np.array_equal(table[:, 0], voltage[:, 0])
    direct = -(table[:, 3] + 1j * table[:, 4]) / (table[:, 1] + 1j * table[:, 2])

    k = int(np.argmin(np.abs(np.abs(direct) - 1)))
    assert 0.9 < abs(direct[k]) < 1.1
    assert abs(tian[k]) == pytest.approx(abs(direct[k]), rel=DIRECT_REL)
    assert math.degrees(abs(np.angle(tian[k] / direct[k]))) < DIRECT_DEG

    # RO into RIN loads the break from both sides, so the voltage ratio across the probe misses and Tian does not
    hand = poles(voltage[:, 0], p["a1"] * p["g2"] * p["rin"] / (p["rin"] + p["ro"]),
                 (pole_hz(p["r1"], p["c1"]), pole_hz(p["r2"], p["c2"])))
    ratio = -(vx1 - 1) / vx1
    assert abs(tian[k] / hand[k] - 1) < 1e-4
    assert abs(ratio[k] / hand[k] - 1) > 0.5


def test_three_pole_margin_reads_negative(tmp_path):
    p = deck_params("loop_three_pole.sp")
    found, stdout = posted(simulate(tmp_path, "loop_three_pole"))
    got = dict(found)

    unity, margin, phase_crossing, gain_margin = equal_poles(p["a"], pole_hz(p["r"], p["c"]))
    assert margin < 0 and gain_margin < 0
    assert got["system_pm_deg"] == pytest.approx(margin, abs=PM_DEG)
    assert got["system_crossing_hz"] == pytest.approx(unity, rel=CROSSING_REL)
    assert got["system_phase_crossing_hz"] == pytest.approx(phase_crossing, rel=CROSSING_REL)
    assert got["system_gain_margin_db"] == pytest.approx(gain_margin, abs=GAIN_MARGIN_DB)

    x = math.sqrt(p["am"] ** 2 - 1)
    assert got["main_crossing_hz"] == pytest.approx(pole_hz(p["rm"], p["cm"]) * x, rel=CROSSING_REL)
    assert got["main_pm_deg"] == pytest.approx(180 - math.degrees(math.atan(x)), abs=PM_DEG)
    assert "main: the phase stays above -180 deg up to 1 GHz" in stdout.splitlines()
    assert [v for name, v in found if name == "pm_deg"] == [got["system_pm_deg"], got["main_pm_deg"]]


def test_tt_run_of_the_bench(tmp_path):
    copy_tt(tmp_path)
    found, _ = posted(tmp_path)
    got = dict(found)
    assert [name for name, _ in found] == [
        "system_dc_gain_db", "system_crossing_hz", "system_pm_deg", "system_phase_crossing_hz",
        "system_gain_margin_db", "pm_deg", "main_dc_gain_db", "main_crossing_hz", "main_pm_deg",
        "main_phase_crossing_hz", "main_gain_margin_db", "pm_deg", "main_cl_gain", "main_cl_bandwidth_hz",
        "system_cl_gain"]
    assert got["system_pm_deg"] == pytest.approx(69.46, abs=0.01)
    assert got["system_crossing_hz"] == pytest.approx(188.5e3, rel=1e-3)
    assert got["main_pm_deg"] == pytest.approx(58.12, abs=0.01)
    assert got["main_crossing_hz"] == pytest.approx(715.0e3, rel=1e-3)
    assert got["main_cl_gain"] == pytest.approx(1.499995, abs=1e-6)


# failures of the post

def garble(folder, name, line, old, new):
    path = folder / name
    lines = path.read_text().splitlines()
    assert old in lines[line - 1]
    lines[line - 1] = lines[line - 1].replace(old, new, 1)
    path.write_text("\n".join(lines) + "\n")


def set_field(folder, name, line, field, value):
    path = folder / name
    lines = path.read_text().splitlines()
    words = lines[line - 1].split()
    words[field] = value
    lines[line - 1] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")


def assert_fails(folder, *says):
    run = post(folder)
    assert run.returncode == 1
    assert run.stdout == ""
    for text in says:
        assert text in run.stderr, run.stderr


def test_missing_file_fails(tmp_path):
    copy_tt(tmp_path)
    (tmp_path / "loop_current.txt").unlink()
    assert_fails(tmp_path, f"{tmp_path / 'loop_current.txt'} is missing")


def test_missing_signoff_dir_fails():
    run = subprocess.run([sys.executable, "-m", "lizampsizer.bench.loop_post"], cwd=REPO, capture_output=True,
                         text=True, env={k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"})
    assert run.returncode == 1 and run.stdout == "" and "SIGNOFF_DIR" in run.stderr


def test_wrong_header_fails(tmp_path):
    copy_tt(tmp_path)
    garble(tmp_path, "loop_closed.txt", 1, "v(xdut.x)", "v(xdut.m)")
    assert_fails(tmp_path, f"{tmp_path / 'loop_closed.txt'}: header", "want frequency v(inp)")


@pytest.mark.parametrize("value, says", [("5.3x-07", "is not a row of numbers"), ("nan", "not finite"),
                                         ("-inf", "not finite")])
def test_garbled_number_fails(tmp_path, value, says):
    copy_tt(tmp_path)
    set_field(tmp_path, "loop_voltage.txt", 12, 2, value)
    assert_fails(tmp_path, f"{tmp_path / 'loop_voltage.txt'}, line 12: ", says)


def test_short_row_fails(tmp_path):
    copy_tt(tmp_path)
    path = tmp_path / "loop_current.txt"
    lines = path.read_text().splitlines()
    lines[99] = " ".join(lines[99].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    assert_fails(tmp_path, f"{path}, line 100: 8 fields, want 9")


def test_short_sweep_fails(tmp_path):
    copy_tt(tmp_path)
    path = tmp_path / "loop_voltage.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-40]) + "\n")
    assert_fails(tmp_path, f"{path}: sweep from 1 to 1e+08 Hz in 321 points, want 1 to 1e+09 Hz in 361")


def test_sweep_off_its_grid_fails(tmp_path):
    copy_tt(tmp_path)
    set_field(tmp_path, "loop_closed.txt", 50, 0, "1.59e+01")
    assert_fails(tmp_path, f"{tmp_path / 'loop_closed.txt'}, line 50: 15.9 Hz, want 15.84893192 Hz")


def test_loop_that_never_crosses_0_db_fails(tmp_path):
    write_probe_tables(tmp_path, poles(SWEEP, 1e4, (1e12,)), poles(SWEEP, 10, (1e6,)))
    assert_fails(tmp_path, f"{tmp_path / 'loop_voltage.txt'} and {tmp_path / 'loop_current.txt'}: the system loop",
                 "at 1e+09 Hz, no last 0 dB crossing in the sweep")


def test_loop_not_above_0_db_at_the_first_point_fails(tmp_path):
    write_probe_tables(tmp_path, poles(SWEEP, 1e4, (1e3,)), poles(SWEEP, 0.5, (1e6,)))
    assert_fails(tmp_path, "loop_current.txt, line 2: the main loop gain is -6.02 dB at 1 Hz, want above 0 dB")


def test_synthetic_tables_give_the_margins(tmp_path):
    write_probe_tables(tmp_path, poles(SWEEP, 1e4, (1e3, 1e6)), poles(SWEEP, 20, (1e6, 1e6, 1e6)))
    got = dict(posted(tmp_path)[0])
    unity, margin, _, gain_margin = equal_poles(20, 1e6)
    assert got["main_pm_deg"] == pytest.approx(margin, abs=PM_DEG) and margin < 0
    assert got["main_gain_margin_db"] == pytest.approx(gain_margin, abs=GAIN_MARGIN_DB)


# Tian's formula on an amplifier a behind Zo into Zin

def probe_runs(a, zo, zin):
    """Node voltage and probe current of the voltage run and of the current run."""
    results = []
    for vi, ii in ((1, 0), (0, 1)):
        # unknowns are the driver's node, the input node and the current from the driver into the probe
        m = np.array([[-1, 1, 0], [-1 / zo, -a / zo, -1], [0, -1 / zin, 1]], dtype=complex)
        driver, node, through = np.linalg.solve(m, np.array([vi, 0, -ii], dtype=complex))
        results.append((node, -through))
    return results


@pytest.mark.parametrize("a, zo, zin", [(100, 1e3, 1e3), (50 * np.exp(-2j), 2e3, 500 - 300j), (1e4, 10, 1e6)])
def test_tian_gain_of_a_unilateral_amplifier(a, zo, zin):
    # The formula takes 1 - 1/x with x near 1 for a large loop gain, so rounding grows with |T|.
    (vx1, ix1), (vx2, ix2) = probe_runs(a, zo, zin)
    assert loop_post.tian_gain(vx1, ix1, vx2, ix2) == pytest.approx(a * zin / (zin + zo), rel=1e-9)


# helpers

F4 = np.array([1.0, 10.0, 100.0, 1000.0])


def test_last_unity_between_and_at_points():
    phase = np.array([-10.0, -20.0, -30.0, -40.0])
    assert loop_post.last_unity(F4, np.array([20.0, 10.0, -10.0, -30.0]), phase) == pytest.approx(
        (10 ** 1.5, -25.0))
    assert loop_post.last_unity(F4, np.array([20.0, 0.0, -20.0, -40.0]), phase) == pytest.approx((10.0, -20.0))
    unity, _ = loop_post.last_unity(F4, np.array([20.0, 1e-9, -20.0, -40.0]), phase)
    assert 10.0 < unity < 10.0 * (1 + 1e-9)
    unity, _ = loop_post.last_unity(F4, np.array([20.0, -1e-9, -20.0, -40.0]), phase)
    assert 10.0 * (1 - 1e-9) < unity < 10.0


@pytest.mark.parametrize("phase, want", [([-10.0, -20.0, -30.0, -40.0], -35.0),
                                         ([-40.0, -30.0, -20.0, -10.0], -15.0)])
def test_last_unity_takes_the_last_of_two_falls(phase, want):
    magnitude = np.array([10.0, -10.0, 10.0, -10.0])
    assert loop_post.last_unity(F4, magnitude, np.array(phase)) == pytest.approx((10 ** 2.5, want))


@pytest.mark.parametrize("magnitude", [[10.0, 5.0, 1.0, 0.5], [-10.0, -5.0, 5.0, 10.0]])
def test_last_unity_without_a_fall_fails(magnitude):
    with pytest.raises(LoopError, match="does not fall through 0 dB"):
        loop_post.last_unity(F4, np.array(magnitude), np.zeros(4))


def test_phase_crossing_just_above_at_and_just_below():
    magnitude = np.array([0.0, -10.0, -20.0, -30.0])
    assert loop_post.phase_crossing(F4, magnitude, np.array([-170.0, -179.999, -179.9, -100.0])) is None
    assert loop_post.phase_crossing(F4, magnitude, np.array([-170.0, -180.0, -190.0, -200.0])) == pytest.approx(
        (10.0, 10.0))
    found, margin = loop_post.phase_crossing(F4, magnitude, np.array([-170.0, -180.001, -190.0, -200.0]))
    assert 9.99 < found < 10.0 and 9.99 < margin < 10.0
    assert loop_post.phase_crossing(F4, magnitude, np.array([-90.0, -170.0, -190.0, -200.0])) == pytest.approx(
        (10 ** 1.5, 15.0))


@pytest.mark.parametrize("magnitude, want", [([0.0, -10.0, -20.0, -30.0], 5.0), ([-30.0, -20.0, -10.0, 0.0], 25.0)])
def test_phase_crossing_takes_the_first_of_two_falls(magnitude, want):
    phase = np.array([-170.0, -190.0, -170.0, -190.0])
    assert loop_post.phase_crossing(F4, np.array(magnitude), phase) == pytest.approx((10 ** 0.5, want))


def test_unwrapped_phase():
    degrees = np.array([0.0, -100.0, -200.0, -300.0])
    assert loop_post.unwrapped_phase(np.exp(1j * np.radians(degrees))) == pytest.approx(degrees)
    assert loop_post.unwrapped_phase(np.array([complex(-1, -0.0), -1j]))[0] == pytest.approx(180.0)
    assert loop_post.unwrapped_phase(np.array([complex(-1, -1e-9), -1j]))[0] == pytest.approx(-180.0, abs=1e-6)
    assert loop_post.unwrapped_phase(np.exp(1j * np.radians([190.0, 100.0])))[0] == pytest.approx(-170.0)


def test_three_poles_read_a_negative_margin_where_a_wrapped_phase_would_not():
    gain = poles(SWEEP, 20, (1e6, 1e6, 1e6))
    lines = loop_post.loop_lines("main", SWEEP, gain, "test")
    got = dict(figures("\n".join(lines)))
    assert got["pm_deg"] < 0 and got["main_gain_margin_db"] < 0
    wrapped = np.degrees(np.angle(gain))
    k = int(np.argmin(np.abs(SWEEP - got["main_crossing_hz"])))
    assert 180 + wrapped[k] > 180


def test_bandwidth():
    assert loop_post.bandwidth(F4, np.array([0.0, -1.0, -2.0, -4.0]), 0) == pytest.approx(10 ** 2.5)
    assert loop_post.bandwidth(F4, np.array([0.0, -3.0, -2.0, -4.0]), 0) == pytest.approx(10.0)
    assert loop_post.bandwidth(F4, np.array([0.0, 2.0, -1.0, -4.0]), 0) == pytest.approx(10 ** (2 + 2 / 3))
    assert loop_post.bandwidth(F4, np.array([-5.0, 0.0, -2.9, -3.1]), 1) == pytest.approx(10 ** 2.5)
    with pytest.raises(LoopError, match="does not fall 3 dB under its 1 Hz value up to 1000 Hz"):
        loop_post.bandwidth(F4, np.array([0.0, -1.0, -2.0, -2.999]), 0)


def test_point_of():
    assert loop_post.point_of(SWEEP, 1e3, "test") == 120
    with pytest.raises(LoopError, match="test: 1000 Hz is not a point of the sweep"):
        loop_post.point_of(SWEEP * 1.001, 1e3, "test")


def test_check_sweep():
    loop_post.check_sweep(SWEEP, "test")
    f = SWEEP.copy()
    f[7] *= 1.00001
    with pytest.raises(LoopError, match="test, line 9: "):
        loop_post.check_sweep(f, "test")
    f[3] = 0
    with pytest.raises(LoopError, match="test, line 5: frequency 0 Hz"):
        loop_post.check_sweep(f, "test")
    with pytest.raises(LoopError, match="sweep from 1 to 1e\\+09 Hz in 360 points"):
        loop_post.check_sweep(np.delete(SWEEP, 100), "test")


def test_shared_reader_raises_each_callers_own_error():
    text = "frequency gain gain\n1 2 3\n10 2 x\n"
    for module, error in ((add_post, add_post.AddError), (main_pz, main_pz.MainError)):
        with pytest.raises(error, match="test, line 3: 10 2 x is not a row of numbers"):
            module.read_wrdata(text, ("frequency", "gain", "gain"), "test")
        with pytest.raises(error, match="test: sweep from 1 to 10 Hz in 2 points"):
            module.check_log_sweep(np.array([1.0, 10.0]), 1.0, 100.0, 1, "test")
