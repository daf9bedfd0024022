import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from lizampsizer.bench import add_post as ap
from lizampsizer.report import add as ar
from lizampsizer import runs
from lizampsizer.kit import mim_capacitance, mim_coefficients

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
VDD = 3.3


def cm_table(vdd=VDD, last=None):
    """A follower sweep of the deck's range: p pair on below 1.6 V, n pair on above, total dipping at the handover."""
    last = vdd - ar.SWEEP_MARGIN_V if last is None else last
    inputs = np.arange(ar.SWEEP_MARGIN_V, last + 1e-9, ar.SWEEP_STEP_V)
    gm_n = 10e-6 / (1 + np.exp(-(inputs - 1.6) / 0.05))
    gm_p = 10e-6 - 0.9 * gm_n
    return np.column_stack([inputs, gm_n, gm_p, gm_n + gm_p, 1e-6 * (inputs - vdd / 2)])


# handover and spread by hand

def test_handover_of_a_small_table():
    inputs = np.array([0.5, 0.6, 0.7, 0.8, 0.9])
    gm_n = np.array([0.0, 1.0, 3.0, 6.0, 8.0])
    gm_p = np.array([8.0, 6.0, 4.0, 2.0, 0.0])
    # gm_n - gm_p is -1 at 0.7 V and +4 at 0.8 V, so zero at 0.7 + 0.1 * 1 / 5
    assert ap.handover(inputs, gm_n, gm_p) == pytest.approx(0.72, abs=1e-12)
    spread, least, greatest = ap.gm_window(inputs, gm_n + gm_p, 0.6, 0.9)
    # totals 7, 7, 8, 8 from 0.6 V: 8 / 7 - 1
    assert spread == pytest.approx(1 / 7, abs=1e-12)
    assert least == (7.0, 0.6)
    assert greatest == (8.0, 0.8)


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest_pick_in_both_orders(order):
    inputs = np.array([0.2, 0.3, 0.4, 0.5, 0.6])
    total = np.array([9.0, 10.0, 12.0, 11.0, 13.0])[::order]
    spread, least, greatest = ap.gm_window(inputs, total, 0.2, 0.6)
    assert spread == pytest.approx(13 / 9 - 1)
    assert least == (9.0, 0.2 if order == 1 else 0.6)
    assert greatest == (13.0, 0.6 if order == 1 else 0.2)


def test_whole_sweep_figures():
    figs = ap.cm_figures(cm_table(), VDD)
    # gm_n = gm_p where gm_n is 10 / 1.9 uS, so exp(-(x - 1.6) / 0.05) = 0.9
    assert figs["centre_v"] == pytest.approx(1.6 + 0.05 * math.log(1 / 0.9), abs=1e-3)
    assert figs["centre_ref_mv"] == pytest.approx(1e3 * (figs["centre_v"] - VDD / 2))
    assert figs["gm_least_at_v"] == pytest.approx(0.2)
    assert figs["gm_greatest_at_v"] == pytest.approx(VDD - 0.2)
    assert figs["follow_ref_mv"] == pytest.approx(0.0, abs=1e-9)


# records that fail

def test_no_crossing_fails():
    table = cm_table()
    table[:, 2] = table[:, 1] + 1e-6
    table[:, 3] = table[:, 1] + table[:, 2]
    with pytest.raises(ar.AddError, match="cross 0 times"):
        ap.cm_figures(table, VDD)


def test_truncated_sweep_fails():
    with pytest.raises(ar.AddError, match="sweep from 0.1 to 2 V"):
        ap.cm_figures(cm_table(last=2.0), VDD)
    f = np.logspace(-3, 6, 181)
    with pytest.raises(ar.AddError, match="sweep from"):
        ar.ol_gain(np.column_stack([f, np.ones_like(f), np.zeros_like(f)]))


def test_garbled_number_fails():
    text = "v-sweep gm_n gm_p gm_total follow_error\n0.1 1e-6 2e-6 3e-6 0\n0.11 1e-6 2.0x-6 3e-6 0\n"
    with pytest.raises(ar.AddError, match="line 3: .* not a row of numbers"):
        ar.read_wrdata(text, ap.CM_COLUMNS, "test")
    run = ar.Run("add_ol", "tt", "test run", {f: "1.0" for f in ar.BENCH_FIGURES["add_ol"]}, None)
    run.found["gbw_hz"] = "2.1e+0x5"
    with pytest.raises(ar.AddError, match="gbw_hz = 2.1e\\+0x5 is not a number"):
        ar.figures_of(run)
    del run.found["gbw_hz"]
    with pytest.raises(ar.AddError, match="gbw_hz missing"):
        ar.figures_of(run)


# phase and gain margin of a loop of three poles

def three_poles(f, gain, poles):
    s = 1j * np.asarray(f)
    return gain / np.prod([1 + s / p for p in poles], axis=0)


@pytest.mark.parametrize("poles, stable", [((10.0, 1e6, 3e6), True), ((10.0, 3e4, 3e4), False)])
def test_unwrapped_phase_margin(poles, stable):
    f = np.logspace(-3, 8, 11 * 200 + 1)
    figs = ap.ol_figures(f, three_poles(f, 1e4, poles))
    unity = brentq(lambda x: abs(three_poles([x], 1e4, poles)[0]) - 1, 1e3, 1e7)
    hand = 180 - sum(math.degrees(math.atan(unity / p)) for p in poles)
    assert figs["gbw_hz"] == pytest.approx(unity, rel=1e-3)
    assert figs["pm_deg"] == pytest.approx(hand, abs=0.1)
    assert figs["pm_gbw_deg"] == figs["pm_deg"] and figs["unity_crossings"] == 1
    assert (figs["pm_deg"] > 0) == stable
    turn = brentq(lambda x: sum(math.degrees(math.atan(x / p)) for p in poles) - 180, 1e3, 1e8)
    assert figs["gain_margin_db"] == pytest.approx(-20 * math.log10(abs(three_poles([turn], 1e4, poles)[0])),
                                                   abs=0.05)
    assert (figs["gain_margin_db"] > 0) == stable
    assert figs["dc_gain_db"] == pytest.approx(80, abs=0.01)


# add_ol at tt against gm1 / (2 pi CC)

def miller_capacitance(netlist: str) -> float:
    body = re.search(r"^\.subckt\s+scamp_add\b.*?^\.ends", netlist, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert body, "no .subckt scamp_add in the netlist"
    coefficients = mim_coefficients()
    total = 0.0
    for line in body.group(0).splitlines():
        m = re.match(r"^(XCC\S*)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$", line, flags=re.IGNORECASE)
        if not m:
            continue
        assert {m.group(2).upper(), m.group(3).upper()} == {"CT", "V0"}, line
        params = {k.lower(): float(v) for k, v in re.findall(r"(\w+)=(\S+)", m.group(4))}
        total += params.get("m", 1.0) * mim_capacitance(params["w"], params["l"], coefficients)
    assert total > 0, "no CC in the netlist"
    return total


def test_add_ol_gbw_against_hand(tmp_path):
    tt = next(c for c in runs.corners_of(ar.LIMITS) if c["name"] == "tt")
    out = tmp_path.relative_to(REPO) if tmp_path.is_relative_to(REPO) else tmp_path
    run = ar.run_bench(ar.CONFIG, "add_ol", tt, out)
    figs = ar.figures_of(run)
    netlist = (run.folder / "cells.spice").read_text()
    hand = (figs["gm_n_op"] + figs["gm_p_op"]) / (2 * math.pi * miller_capacitance(netlist))
    assert figs["gbw_hz"] == pytest.approx(hand, rel=0.25)


# the report's own limits, a case just inside and just past each
def passing_row(name="tt"):
    cm = {"centre_ref_mv": 50.0, "gm_spread_pct": 5.0}
    ol = {"dc_gain_db": 100.0, "gbw_hz": 260e3, "pm_deg": 60.0, "unity_last_hz": 250e3, "gain_margin_db": 10.0,
          "p2_gbw": 10.0, "sink_margin_v": 0.1, "top_margin_v": 0.1}
    return ar.Corner(name, cm, ol)


LIMIT_CASES = [
    ("cm", "centre_ref_mv", 99.9, 100.1, "Handover at tt"),
    ("cm", "centre_ref_mv", -99.9, -100.1, "Handover at tt"),
    ("cm", "gm_spread_pct", 9.99, 10.01, "Total gm spread at tt"),
    ("ol", "dc_gain_db", 80.01, 79.99, "DC gain at tt"),
    ("ol", "p2_gbw", 8.001, 7.999, "Second pole at tt"),
    ("ol", "gbw_hz", 250.01e3, 249.99e3, "GBW at tt"),
    ("ol", "sink_margin_v", 0.0, -0.001, "Fold sink device at tt"),
    ("ol", "top_margin_v", 0.0, -0.001, "Fold top mirror device at tt"),
]


@pytest.mark.parametrize("group, key, inside, past, says", LIMIT_CASES)
def test_report_limit_each_side(group, key, inside, past, says):
    row = passing_row()
    getattr(row, group)[key] = inside
    assert ar.misses([row]) == []
    getattr(row, group)[key] = past
    found = ar.misses([row])
    assert len(found) == 1 and found[0].startswith(says)


def test_gbw_limit_holds_at_tt_only():
    row = passing_row("ss")
    row.ol["gbw_hz"] = 200e3
    assert ar.misses([row]) == []
