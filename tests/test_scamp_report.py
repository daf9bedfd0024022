import copy
import json
import math
from pathlib import Path

import pytest

from lizampsizer import runs
from lizampsizer.bench import supply_post
from lizampsizer.report import scamp as sc

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
LOOP_POST = (CASES / "scamp_report_loop_tt_post.txt").read_text()
SUPPLY_RUN = (CASES / "scamp_report_supply_tt_run.txt").read_text()
SUPPLY_POST = (CASES / "scamp_report_supply_tt_post.txt").read_text()
NOSTART_RUN = (CASES / "scamp_report_supply_nostart_run.txt").read_text()
NOSTART_POST = (CASES / "scamp_report_supply_nostart_post.txt").read_text()
TT_STDOUT = (CASES / "scamp_report_tt_stdout.txt").read_text()
NOSTART_STDOUT = (CASES / "scamp_report_nostart_stdout.txt").read_text()
LIMITS = {"phase_margin": (45.0, None), "main_cl_gain": (1.47, 1.53), "iq": (None, 400.0)}


def every_corner() -> list[dict]:
    return runs.corners_of(sc.LIMITS) + runs.corners_of(sc.CROSSINGS_CONFIG)


def hand_case() -> dict[str, dict]:
    return {cell: json.loads((CASES / f"scamp_report_{cell}.sizes.json").read_text())
            for cell in ("add", "main", "rnet")}


def two_pole_crossing(gain: float, pole1: float, pole2: float, zero: float | None = None) -> tuple[float, float]:
    """|T| = 1 for T = gain (1 + s/zero)/((1 + s/pole1)(1 + s/pole2)), all in Hz: a quadratic in f^2. The 0 dB
    frequency and the phase margin there."""
    a, b, c = 1 / pole1 ** 2, 1 / pole2 ** 2, 0.0 if zero is None else 1 / zero ** 2
    quadratic, linear, constant = a * b, a + b - gain ** 2 * c, 1 - gain ** 2
    f = math.sqrt((-linear + math.sqrt(linear ** 2 - 4 * quadratic * constant)) / (2 * quadratic))
    lead = 0.0 if zero is None else math.atan(f / zero)
    return f, 180 - math.degrees(math.atan(f / pole1) + math.atan(f / pole2) - lead)


def closed_bandwidth(gain: float, pole1: float, pole2: float) -> float:
    """Where K/((1 + s/p1)(1 + s/p2) + K) falls 3 dB under its DC value: a quadratic in f^2."""
    product, total = pole1 * pole2, 1 / pole1 + 1 / pole2
    quadratic, linear, constant = 1 / product ** 2, total ** 2 - 2 * (1 + gain) / product, -(1 + gain) ** 2
    return math.sqrt((-linear + math.sqrt(linear ** 2 - 4 * quadratic * constant)) / (2 * quadratic))


# the tool's loop gains against a hand calculation

def test_tool_margins_and_crossings_of_the_two_pole_case_by_hand():
    tool = sc.tool_loops("tt", hand_case())

    # R1/(R1 + R2) = 1/3 and 1 + R4/R3 = 1.5 around a0 = 2000; the closed MainAmp is flat to 0.1 % there
    f, pm = two_pole_crossing(2000 / 3 * 1.5, 1.0, 1e3, 5e3)
    assert tool.system.crossing_hz == pytest.approx(f, rel=0.01)
    assert tool.system.pm_deg == pytest.approx(pm, abs=0.5)

    # F = 2/3: a_m0 F pm1 = 1 MHz = pm2
    f, pm = two_pole_crossing(150000 * 2 / 3, 10.0, 1e6)
    assert tool.main.crossing_hz == pytest.approx(f, rel=0.01)
    assert tool.main.pm_deg == pytest.approx(pm, abs=0.5)
    assert tool.main.phase_crossing_hz is None and tool.main.gain_margin_db is None
    # read at the sweep's first point, 1 Hz, a decade under pm1
    assert tool.main.dc_gain_db == pytest.approx(20 * math.log10(1e5 / math.sqrt(1.01)), abs=0.01)


def test_closed_main_gain_and_bandwidth_of_the_two_pole_case_by_hand():
    tool = sc.tool_loops("tt", hand_case())
    loop_gain = 150000 * 2 / 3
    assert tool.main_cl_gain == pytest.approx(1.5 * loop_gain / (1 + loop_gain), rel=1e-4)
    assert tool.main_cl_bandwidth_hz == pytest.approx(closed_bandwidth(loop_gain, 10.0, 1e6), rel=0.01)


@pytest.mark.parametrize("first, second", [("R1", "R2"), ("R3", "R4")])
def test_a_swapped_resistor_pair_moves_the_margin_off_the_hand_value(first, second):
    design = hand_case()
    resistors = design["rnet"]["resistors"]
    resistors[first], resistors[second] = resistors[second], resistors[first]
    tool = sc.tool_loops("tt", design)
    _, pm = two_pole_crossing(2000 / 3 * 1.5, 1.0, 1e3, 5e3)
    assert abs(tool.system.pm_deg - pm) > 1.0
    if first == "R3":
        _, pm_main = two_pole_crossing(150000 * 2 / 3, 10.0, 1e6)
        assert abs(tool.main.pm_deg - pm_main) > 5.0


@pytest.mark.parametrize("cell, key, loop", [("add", "p2_rad_s", "system"), ("main", "pm2_hz", "main")])
def test_a_second_pole_off_by_two_moves_the_margin_off_the_hand_value(cell, key, loop):
    design = hand_case()
    table = design[cell]["predicted"]["tt"]
    (table["model"] if cell == "add" else table)[key] *= 2
    hand = {"system": two_pole_crossing(2000 / 3 * 1.5, 1.0, 1e3, 5e3)[1],
            "main": two_pole_crossing(150000 * 2 / 3, 10.0, 1e6)[1]}
    assert abs(getattr(sc.tool_loops("tt", design), loop).pm_deg - hand[loop]) > 5.0


@pytest.mark.parametrize("cell, path, value", [
    ("main", ("predicted", "tt", "pm2_hz"), "1e6"),
    ("main", ("predicted", "tt", "a_m0"), -1.0),
    ("rnet", ("resistors", "R3", "units"), 0),
    ("rnet", ("unit", "r_ohm"), float("nan")),
    ("add", ("predicted", "tt", "model", "p2_rad_s"), None),
])
def test_a_garbled_or_missing_model_number_fails(cell, path, value):
    design = hand_case()
    node = design[cell]
    for key in path[:-1]:
        node = node[key]
    node[path[-1]] = value
    with pytest.raises(sc.ScampError, match=path[-1]):
        sc.tool_loops("tt", design)
    del node[path[-1]]
    with pytest.raises(sc.ScampError):
        sc.tool_loops("tt", design)


def test_a_corner_that_the_sizes_files_lack_fails():
    with pytest.raises(sc.ScampError, match="predicted.ss"):
        sc.tool_loops("ss", hand_case())


# the least margin

def loop(pm: float) -> sc.Loop:
    return sc.Loop(100.0, 1e5, pm, 1e6, 12.0)


def row(corner: str, system: float, main: float, cl_gain: float = 1.5) -> sc.LoopRow:
    return sc.LoopRow(corner, loop(system), loop(main), cl_gain, 1.2e6, 1.0)


@pytest.mark.parametrize("system, main, want", [(50.0, 60.0, ("system", 50.0)), (60.0, 50.0, ("main", 50.0))])
def test_least_margin_over_the_loops_in_both_orders(system, main, want):
    assert sc.least_margin([row("tt", system, main), row("ss", 70.0, 70.0)]) == (want[0], "tt", want[1])


@pytest.mark.parametrize("tt_main, crossing_main, want", [(46.0, 47.0, ("tt", 46.0)),
                                                          (47.0, 46.0, ("ss_res_low", 46.0))])
def test_least_margin_over_tt_and_a_crossing_in_both_orders(tt_main, crossing_main, want):
    rows = [row("tt", 69.5, tt_main), row("ss", 70.0, 58.0), row("ss_res_low", 68.0, crossing_main)]
    assert sc.least_margin(rows) == ("main", *want)
    assert sc.least_margin(rows, ("system",)) == ("system", "ss_res_low", 68.0)


def test_least_margin_takes_the_first_of_two_equal_and_fails_on_none():
    assert sc.least_margin([row("tt", 50.0, 50.0), row("ss", 50.0, 50.0)]) == ("system", "tt", 50.0)
    with pytest.raises(sc.ScampError, match="no loop row"):
        sc.least_margin([])


# row limits

def supply(corner: str, iq: float | None, misses: dict | None = None) -> sc.SupplyRow:
    ramps = {ramp: iq or 200.0 for ramp in sc.RAMPS}
    return sc.SupplyRow(corner, 210.0, corner, ramps, {r: 1.0 for r in sc.RAMPS},
                        misses or {r: [] for r in sc.RAMPS}, None if iq is None else ramps)


@pytest.mark.parametrize("pm, missed", [(44.99, True), (45.01, False)])
def test_phase_margin_just_past_each_side(pm, missed):
    found = sc.misses([row("tt", 70.0, pm)], [], LIMITS)
    assert bool(found) == missed
    if missed:
        assert "MainAmp loop at tt: 44.99 deg" in found[0]


@pytest.mark.parametrize("gain, missed", [(1.4699, True), (1.4701, False), (1.5299, False), (1.5301, True)])
def test_main_cl_gain_just_past_each_limit(gain, missed):
    assert bool(sc.misses([row("tt", 70.0, 60.0, gain)], [], LIMITS)) == missed


@pytest.mark.parametrize("iq, missed", [(400.01, True), (399.99, False)])
def test_iq_just_past_its_limit(iq, missed):
    assert bool(sc.misses([], [supply("ff", iq)], LIMITS)) == missed


@pytest.mark.parametrize("failing", sc.RAMPS)
def test_start_up_rule_by_ramp_in_both_orders(failing):
    figures = {ramp: (200.0, 0.8999 if ramp == failing else 0.9001) for ramp in sc.RAMPS}
    by_ramp = sc.ramp_misses(figures, 210.0)
    assert [ramp for ramp, found in by_ramp.items() if found] == [failing]
    figures = {ramp: (104.9 if ramp == failing else 105.1, 1.0) for ramp in sc.RAMPS}
    assert [ramp for ramp, found in sc.ramp_misses(figures, 210.0).items() if found] == [failing]
    found = sc.misses([], [supply("tt", None, by_ramp)], LIMITS)
    assert len(found) == 1 and f"after the {supply_post.RAMPS[failing]} ramp" in found[0]


# reading a run's logs

def test_loop_post_of_tt_is_read():
    found = sc.loop_found(LOOP_POST, "case")
    assert float(found["main_pm_deg"]) == pytest.approx(58.11350699)
    assert float(found["system_gain_margin_db"]) == pytest.approx(12.122173595)
    assert set(found) == set(sc.LOOP_FIGURES + sc.CLOSED_FIGURES) | {
        f"{loop}_{name}" for loop in sc.LOOPS for name in sc.PHASE_FIGURES}


def above(post: str, loop: str) -> str:
    lines = [ln for ln in post.splitlines() if not ln.startswith((f"{loop}_phase_crossing_hz", f"{loop}_gain_margin"))]
    return "\n".join(lines + [f"{loop}: the phase stays above -180 deg up to 1 GHz"])


def test_a_phase_that_stays_above_is_recorded_and_contradictions_fail():
    found = sc.loop_found(above(LOOP_POST, "main"), "case")
    assert found["main_phase_above_to_hz"] == "1000000000.0" and "main_gain_margin_db" not in found
    with pytest.raises(sc.ScampError, match="stays above -180 deg and crosses it"):
        sc.loop_found(LOOP_POST + "main: the phase stays above -180 deg up to 1 GHz\n", "case")
    lines = [ln for ln in LOOP_POST.splitlines() if not ln.startswith("system_gain_margin_db")]
    with pytest.raises(sc.ScampError, match="neither a phase crossing"):
        sc.loop_found("\n".join(lines), "case")


@pytest.mark.parametrize("old, new, message", [
    ("main_cl_gain = 1.4999956117e+00", "main_cl_gain = 1.49999x56117e+00", "main_cl_gain = 1.49999x56117e"),
    ("main_cl_gain = 1.4999956117e+00", "", "main_cl_gain stands 0 times"),
    ("\npm_deg = 5.8113506990e+01", "\npm_deg = 5.8113506991e+01", "pm_deg reads"),
    ("system_cl_gain", "Note: system_cl_gain", "is no line of the post"),
    ("system_cl_gain = 1.0000851695e+00", "system_cl_gain = 1.0000851695e+00\nphase_deg = 1.0", "no figures of"),
])
def test_a_garbled_or_missing_loop_figure_fails(old, new, message):
    assert old in LOOP_POST
    with pytest.raises(sc.ScampError, match=message):
        sc.loop_found(LOOP_POST.replace(old, new), "case")


def test_supply_of_tt_and_of_a_run_that_does_not_start_are_read():
    found = sc.supply_found(SUPPLY_RUN, SUPPLY_POST, "tt", "case")
    assert float(found["iq_10us_ua"]) == float(found["supply_10us_ua"]) == pytest.approx(210.9296)
    assert found["sized_ua"] == "209.839"
    dead = sc.supply_found(NOSTART_RUN, NOSTART_POST, "tt", "case")
    assert float(dead["follow_1ms"]) == -0.0035 and not any(name in dead for name in sc.IQ_FIGURES)


@pytest.mark.parametrize("log, post, message", [
    (NOSTART_RUN, SUPPLY_POST, "0 refusals, but by its rule the ramps do not both start"),
    (SUPPLY_RUN, NOSTART_POST, "0 iq_ua and 1 refusals, but by its rule the ramps both start"),
    (SUPPLY_RUN, SUPPLY_POST.replace("iq_ua = 2.1092960000e+02\n", "", 1), "1 iq_ua"),
    (SUPPLY_RUN, SUPPLY_POST.replace("sized supply current 209.839", "sized supply current 2O9.839"), "2O9.839"),
    (SUPPLY_RUN, SUPPLY_POST.replace("supply_post: sized", "supply_post: the sized"), "no line of the post"),
    (SUPPLY_RUN.replace("follow_1ms = 1.0001000000e+00", "follow_1ms = 1.00O1"), SUPPLY_POST, "follow_1ms"),
    (SUPPLY_RUN.replace("supply_10us_ua = 2.1092960000e+02\n", ""), SUPPLY_POST, "supply_10us_ua stands 0"),
])
def test_a_supply_run_that_disagrees_with_its_post_or_is_garbled_fails(log, post, message):
    with pytest.raises(sc.ScampError, match=message):
        sc.supply_found(log, post, "tt", "case")


def sim(stdout: str) -> runs.Sim:
    return runs.Sim("signoff sim case", stdout, 0, "case", CASES)


def test_printed_figures_are_checked_against_the_posts():
    sc.check_printed(sim(TT_STDOUT), "loop", "tt", sc.loop_found(LOOP_POST, "case"), LOOP_POST, False)
    sc.check_printed(sim(TT_STDOUT), "supply", "tt", sc.supply_found(SUPPLY_RUN, SUPPLY_POST, "tt", "case"),
                     SUPPLY_POST, False)
    dead = sc.supply_found(NOSTART_RUN, NOSTART_POST, "tt", "c")
    sc.check_printed(sim(NOSTART_STDOUT), "supply", "tt", dead, NOSTART_POST, True)


@pytest.mark.parametrize("bench, old, new, message", [
    ("loop", "main_crossing_hz=7.1497e+05", "main_crossing_hz=7.1597e+05", "main_crossing_hz printed"),
    ("loop", "pm_deg=58.114..69.459", "pm_deg=58.114..69.469", "pm_deg printed"),
    ("loop", "pm_deg=58.114..69.459, ", "", "signoff printed no pm_deg"),
    ("supply", "follow_1ms=1.0001", "follow_1ms=1.0011", "follow_1ms printed"),
    ("supply", "iq_ua=210.93", "iq_ua=211.93", "iq_ua printed"),
])
def test_a_printed_figure_that_disagrees_fails(bench, old, new, message):
    assert old in TT_STDOUT
    found = sc.loop_found(LOOP_POST, "c") if bench == "loop" else sc.supply_found(SUPPLY_RUN, SUPPLY_POST, "tt", "c")
    with pytest.raises((sc.ScampError, runs.RunError), match=message):
        sc.check_printed(sim(TT_STDOUT.replace(old, new)), bench, "tt", found,
                         LOOP_POST if bench == "loop" else SUPPLY_POST, False)


def test_a_refused_iq_that_signoff_prints_or_a_figure_that_disagrees_fails():
    dead = sc.supply_found(NOSTART_RUN, NOSTART_POST, "tt", "c")
    stdout = NOSTART_STDOUT.replace("follow_1ms=-0.0035", "follow_1ms=-0.0035, iq_ua=2854.6")
    with pytest.raises(sc.ScampError, match="the post refused iq, but signoff printed iq_ua=2854.6"):
        sc.check_printed(sim(stdout), "supply", "tt", dead, NOSTART_POST, True)
    with pytest.raises(runs.RunError, match="supply_10us_ua printed 2868.3"):
        sc.check_printed(sim(NOSTART_STDOUT.replace("=2858.3", "=2868.3")), "supply", "tt", dead, NOSTART_POST, True)


def said(stdout: str, bench: str = "supply") -> str:
    """What signoff said for one bench: the case of tt ran both benches in one call."""
    other = ({"loop", "supply"} - {bench}).pop()
    return " / ".join(ln.strip() for ln in stdout.splitlines() if ln.strip() and not ln.startswith(f"{other} tt: "))


def test_exit_of_a_missed_row_or_a_refused_iq_is_read_and_any_other_fails():
    missed = said(TT_STDOUT.replace("row phase_margin, met", "row phase_margin, missed"), "loop")
    assert sc.exit_fault(1, missed, "loop", "tt", False) is None
    assert sc.exit_fault(1, said(NOSTART_STDOUT), "supply", "tt", True) is None
    assert sc.exit_fault(1, said(NOSTART_STDOUT), "supply", "tt", False).startswith("exit code 1")
    assert sc.exit_fault(1, said(TT_STDOUT, "loop"), "loop", "tt", False).startswith("exit code 1")
    assert sc.exit_fault(2, missed, "loop", "tt", False).startswith("exit code 2")
    assert sc.exit_fault(1, missed + " / Traceback (most recent call last):", "loop", "tt", False)
    assert sc.exit_fault(0, said(TT_STDOUT, "loop"), "loop", "tt", False) is None


# the record

def record_results() -> dict[tuple[str, str], sc.Run]:
    """Every corner and crossing with the tt figures, and the sized supply current of each corner as the post
    gives it now."""
    loop_found = sc.loop_found(LOOP_POST, "case")
    supply_found = sc.supply_found(SUPPLY_RUN, SUPPLY_POST, "tt", "case")
    results = {}
    for c in every_corner():
        sized, _ = supply_post.sized_supply_ua(c["name"], c["process"], REPO / "design")
        results[(c["name"], "loop")] = sc.Run("loop", c["name"], "case", dict(loop_found), None)
        results[(c["name"], "supply")] = sc.Run("supply", c["name"], "case",
                                                supply_found | {"sized_ua": f"{sized:.6g}"}, None)
    return results


def written(tmp_path: Path, edit=None) -> Path:
    path = tmp_path / "scamp.runs.csv"
    sc.write_record(path, record_results())
    if edit:
        path.write_text(edit(path.read_text()))
    return path


def evaluate(path: Path):
    corners = every_corner()
    return sc.evaluate(sc.read_record(path, corners), corners, REPO / "design")


def test_record_round_trip(tmp_path):
    path = written(tmp_path)
    assert path.read_text().startswith("# written by `make scamp-runs` (lizampsizer/report/scamp.py)")
    loop_rows, supply_rows = evaluate(path)
    assert [r.corner for r in loop_rows] == [c["name"] for c in every_corner()]
    assert loop_rows[0].main.pm_deg == pytest.approx(58.11350699)
    assert supply_rows[-1].iq_ua["1ms"] == pytest.approx(210.9296)


def drop(test):
    return lambda text: "\n".join(ln for ln in text.splitlines() if not test(ln)) + "\n"


@pytest.mark.parametrize("edit, message", [
    (drop(lambda ln: ln.startswith("ss_res_low,")), "no record of ss_res_low, loop"),
    (drop(lambda ln: ln.startswith("ff,supply,")), "no record of ff, supply"),
    (drop(lambda ln: ln.startswith("sf,loop,main_cl_bandwidth_hz,")), "figure main_cl_bandwidth_hz missing"),
    (drop(lambda ln: ln.startswith("fs,loop,main_gain_margin_db,")), "figure main_gain_margin_db missing"),
    (drop(lambda ln: ln.startswith(("fs,loop,main_gain_margin_db,", "fs,loop,main_phase_crossing_hz,"))),
     "wants either"),
    (drop(lambda ln: ln.startswith("tt,supply,iq_1ms_ua,")), "iq of 1 ramps recorded"),
    (lambda text: text.replace("tt,loop,main_pm_deg,5.8113506990e+01", "tt,loop,main_pm_deg,5.81135O699e+01"),
     "main_pm_deg = 5.81135O699e\\+01 is not a number"),
    (lambda text: text.replace("ss,supply,follow_10us,1.0001", "ss,supply,follow_10us,"), "follow_10us =  is not"),
    (lambda text: text + "tt_hot,loop,main_pm_deg,58.1\n", "tt_hot, loop is no crossing and bench"),
    (lambda text: text + "tt,supply,main_pm_deg,58.1\n", "main_pm_deg is no figure of supply"),
    (lambda text: text + "ff,loop,main_pm_deg,58.1\n", "main_pm_deg stands twice"),
    (lambda text: text + "ff,loop,error,exit code 1: the post exited\n", "exit code 1: the post exited"),
    (lambda text: text.replace("corner,bench,figure,value", "corner,bench,value"), "header"),
])
def test_a_record_missing_or_garbled_fails(tmp_path, edit, message):
    with pytest.raises(sc.ScampError, match=message):
        evaluate(written(tmp_path, edit))


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(sc.ScampError, match="is missing: run `make scamp-runs`"):
        sc.read_record(tmp_path / "none.csv", every_corner())


@pytest.mark.parametrize("share, stale", [(1 + 2e-5, True), (1 + 5e-6, False), (1 - 2e-5, True)])
def test_a_sized_current_that_the_sizes_files_no_longer_give_fails(tmp_path, share, stale):
    path = written(tmp_path)
    text = path.read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("tt,supply,sized_ua,"))
    sized, _ = supply_post.sized_supply_ua("tt", "tt", REPO / "design")
    path.write_text(text.replace(line, f"tt,supply,sized_ua,{sized * share!r}"))
    if stale:
        with pytest.raises(sc.ScampError, match="the sizes files now give"):
            evaluate(path)
    else:
        evaluate(path)


# the page

def test_report_renders_from_a_record_and_main_fails_without_one(tmp_path, monkeypatch, capsys):
    loop_rows, supply_rows = evaluate(written(tmp_path))
    corners, crossings = runs.corners_of(sc.LIMITS), runs.corners_of(sc.CROSSINGS_CONFIG)
    design = sc.load_design()
    tools = [sc.tool_loops(name, design) for name in sc.CORNERS]
    found = sc.misses(loop_rows, supply_rows, LIMITS)
    text = sc.render(corners, crossings, loop_rows, supply_rows, tools,
                     sc.resistors(design["rnet"], "rnet"), LIMITS, found)
    assert text.startswith("Generated by `make scamp-report`")
    assert "is 58.1 deg, of the MainAmp loop at tt" in text
    assert "| ss_res_low | 69.5 | 188.5 |" in text
    assert "\nNone.\n" in text

    monkeypatch.setattr(sc, "RECORD", tmp_path / "none.csv")
    assert sc.main(["--out", str(tmp_path / "scamp.md")]) == 1
    assert "none.csv is missing" in capsys.readouterr().err
    assert not (tmp_path / "scamp.md").exists()


def test_tool_loops_of_the_sizes_files_read_at_every_corner():
    design = sc.load_design()
    for name in sc.CORNERS:
        tool = sc.tool_loops(name, design)
        assert 0 < tool.main.pm_deg < 90 and 0 < tool.system.pm_deg < 180
    broken = copy.deepcopy(design)
    del broken["main"]["predicted"]["tt"]["pm_main_deg"]
    with pytest.raises(sc.ScampError, match="pm_main_deg"):
        sc.tool_loops("tt", broken)


def test_a_corner_that_does_not_start_is_rendered_as_a_miss(tmp_path):
    dead = sc.supply_found(NOSTART_RUN, NOSTART_POST, "tt", "case")

    def edit(text):
        lines = [ln for ln in text.splitlines() if not ln.startswith("ss_hot_3v0,supply,")]
        sized = next(ln for ln in text.splitlines() if ln.startswith("ss_hot_3v0,supply,sized_ua,"))
        lines += [f"ss_hot_3v0,supply,{name},{dead[name]}" for name in sc.SUPPLY_FIGURES] + [sized]
        return "\n".join(lines) + "\n"

    _, supply_rows = evaluate(written(tmp_path, edit))
    row = next(r for r in supply_rows if r.corner == "ss_hot_3v0")
    assert row.iq_ua is None and row.sized_corner == "ss"
    assert row.misses["10us"] and row.misses["1ms"]
    found = sc.misses([], supply_rows, LIMITS)
    assert len(found) == 2 and all(m.startswith("Start-up at ss_hot_3v0: after the") for m in found)


# the simulated netlist and the limits

CELLS = """.subckt scamp_rnet INP X V0 OUT M REF VSS
R1 INP X 300k
.ends scamp_rnet

.subckt scamp VDD VSS INP INN OUT REF SD ISP ISN
xrnet INP X V0 OUT M REF VSS scamp_rnet
.ends scamp

.subckt scamp_rnet INP X V0 OUT M REF VSS
R1 INP X 300k
.ends scamp_rnet
"""


def test_a_cell_written_twice_must_be_the_same_with_the_deck_ports(tmp_path):
    path = tmp_path / "cells.spice"
    ports = {cell: sc.PORTS["loop"][cell] for cell in ("scamp", "scamp_rnet")}
    path.write_text(CELLS)
    sc.check_cells(path, ports)
    head, tail = CELLS.rsplit("300k", 1)
    path.write_text(f"{head}310k{tail}")
    with pytest.raises(sc.ScampError, match="2 definitions of .subckt scamp_rnet that differ"):
        sc.check_cells(path, ports)
    path.write_text(CELLS.replace("INP X V0 OUT M REF VSS\n", "X INP V0 OUT M REF VSS\n"))
    with pytest.raises(sc.ScampError, match="ports X INP V0"):
        sc.check_cells(path, ports)
    with pytest.raises(sc.ScampError, match="no .subckt scamp_bias"):
        sc.check_cells(path, sc.PORTS["loop"])
    with pytest.raises(sc.ScampError, match="is missing"):
        sc.check_cells(tmp_path / "none.spice", ports)


def test_limits_come_from_the_specification():
    assert sc.spec_limits("phase_margin") == (45.0, None)
    assert sc.spec_limits("main_cl_gain") == (1.47, 1.53)
    assert sc.spec_limits("iq") == (None, 400.0)
    with pytest.raises(sc.ScampError, match="0 rows nokit_margin"):
        sc.spec_limits("nokit_margin")


def test_each_refused_op_of_loop_adds_one_analysis():
    refused = "loop: the op by Newton's method is not kept: system 10 uA, MainAmp 180 uA, OUT 1.65 V\n"
    assert sc.analyses_of("loop", "") == 4
    assert sc.analyses_of("loop", refused) == 5
    assert sc.analyses_of("loop", refused + refused.replace("Newton's method", "transient")) == 6
    assert sc.analyses_of("supply", refused) == 2
