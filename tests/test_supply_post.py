import json
import re
from pathlib import Path

import pytest

from lizampsizer.bench import supply_post as sp

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
TT_LOG = CASES / "supply_tt.txt"
NO_STARTUP_LOG = CASES / "supply_no_startup_tt.txt"


def log_with(**figures) -> str:
    """The tt run's log with some printed figures changed, or removed where the value is None."""
    text = TT_LOG.read_text()
    for name, value in figures.items():
        line = "" if value is None else f"{name} = {value}\n"
        text, count = re.subn(rf"(?m)^{name} = \S+\n", line, text)
        assert count == 1
    return text


def post(monkeypatch, capsys, tmp_path, log: str | None, corner: str = "tt", process: str = "tt"):
    """Exit code and stdout of the post on a run folder that holds log as run.log (none where log is None)."""
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    monkeypatch.chdir(REPO)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    code = sp.main([])
    return code, capsys.readouterr().out


def iq_values(out: str) -> list[float]:
    return [float(v) for v in re.findall(r"(?m)^iq_ua = (\S+)$", out)]


def half_sized_tt() -> float:
    return sp.LEAST_SHARE * sp.sized_supply_ua("tt", "tt", REPO / "design")[0]


# sized supply current

def test_sized_supply_at_tt_is_the_hand_sum_of_the_sizes_files():
    # scamp_bias simulated.bias_ua + scamp_add supply_ua + scamp_main supply_ua at tt
    hand = 27.574 + 26.13 + 156.135
    assert sp.sized_supply_ua("tt", "tt", REPO / "design") == (pytest.approx(hand, abs=1e-9), "tt")


def test_a_crossing_takes_its_process_corner_and_says_so(monkeypatch, capsys, tmp_path):
    ss, used = sp.sized_supply_ua("ss", "ss", REPO / "design")
    assert sp.sized_supply_ua("ss_cold_3v6", "ss", REPO / "design") == (ss, "ss")
    code, out = post(monkeypatch, capsys, tmp_path, TT_LOG.read_text(), "ss_cold_3v6", "ss")
    assert code == 0
    assert "at corner ss, the process of ss_cold_3v6" in out


def test_a_corner_in_neither_the_sizes_files_nor_a_known_process_fails(monkeypatch, capsys, tmp_path):
    code, out = post(monkeypatch, capsys, tmp_path, TT_LOG.read_text(), "hot_4v0", "nocorner")
    assert code == 1
    assert "corner hot_4v0 and its process nocorner are in none of the sizes files" in out
    assert iq_values(out) == []


def test_a_corner_in_some_sizes_files_only_fails(tmp_path):
    for cell, _ in sp.SIZED_PARTS:
        sizes = json.loads((REPO / "design" / f"{cell}.sizes.json").read_text())
        if cell == "scamp_main":
            del sizes["predicted"]["ff"]
        (tmp_path / f"{cell}.sizes.json").write_text(json.dumps(sizes))
    with pytest.raises(sp.SupplyError, match="corner ff is in the sizes files of scamp_bias, scamp_add only"):
        sp.sized_supply_ua("ff", "ff", tmp_path)


def test_a_missing_sizes_file_fails(tmp_path):
    with pytest.raises(sp.SupplyError, match="scamp_bias.sizes.json"):
        sp.sized_supply_ua("tt", "tt", tmp_path)


# the tt run and the copy without start-up

def test_the_tt_run_prints_iq_of_both_ramps(monkeypatch, capsys, tmp_path):
    code, out = post(monkeypatch, capsys, tmp_path, TT_LOG.read_text())
    assert code == 0
    assert iq_values(out) == [pytest.approx(210.9296), pytest.approx(210.9296)]
    assert "from the sizes files at corner tt" in out


def test_the_run_without_start_up_prints_no_iq(monkeypatch, capsys, tmp_path):
    code, out = post(monkeypatch, capsys, tmp_path, NO_STARTUP_LOG.read_text())
    assert code == 0
    assert iq_values(out) == []
    assert "after the 10 us ramp OUT follows a step at INP by -0.0034" in out
    assert "after the 1 ms ramp OUT follows a step at INP by -0.0035" in out


# the rule's limits

@pytest.mark.parametrize("ramp", sp.RAMPS)
def test_a_current_just_under_half_the_sized_value_fails_and_just_over_passes(monkeypatch, capsys, tmp_path, ramp):
    half = half_sized_tt()
    code, out = post(monkeypatch, capsys, tmp_path, log_with(**{f"supply_{ramp}_ua": f"{half * 0.9999:.10e}"}))
    assert code == 0
    assert f"after the {sp.RAMPS[ramp]} ramp the supply current is" in out
    assert iq_values(out) == []
    code, out = post(monkeypatch, capsys, tmp_path, log_with(**{f"supply_{ramp}_ua": f"{half * 1.0001:.10e}"}))
    assert code == 0
    assert pytest.approx(half * 1.0001) in iq_values(out)


@pytest.mark.parametrize("ramp", sp.RAMPS)
@pytest.mark.parametrize("outside, inside", [(0.8999, 0.9001), (1.1001, 1.0999)])
def test_a_follow_gain_just_outside_the_band_fails_and_just_inside_passes(monkeypatch, capsys, tmp_path, ramp,
                                                                          outside, inside):
    code, out = post(monkeypatch, capsys, tmp_path, log_with(**{f"follow_{ramp}": outside}))
    assert code == 0
    assert f"after the {sp.RAMPS[ramp]} ramp OUT follows a step at INP by {outside:g}" in out
    assert iq_values(out) == []
    code, out = post(monkeypatch, capsys, tmp_path, log_with(**{f"follow_{ramp}": inside}))
    assert code == 0
    assert len(iq_values(out)) == 2


def test_unequal_ramps_the_10us_ramp_failing(monkeypatch, capsys, tmp_path):
    code, out = post(monkeypatch, capsys, tmp_path, log_with(supply_10us_ua=0.2, follow_10us=0.01))
    assert code == 0
    assert "after the 10 us ramp the supply current is 0.2 uA" in out
    assert "after the 10 us ramp OUT follows a step at INP by 0.01" in out
    assert "1 ms ramp" not in out
    assert iq_values(out) == []


def test_unequal_ramps_the_1ms_ramp_failing(monkeypatch, capsys, tmp_path):
    code, out = post(monkeypatch, capsys, tmp_path, log_with(supply_1ms_ua=0.2, follow_1ms=0.01))
    assert code == 0
    assert "after the 1 ms ramp the supply current is 0.2 uA" in out
    assert "after the 1 ms ramp OUT follows a step at INP by 0.01" in out
    assert "10 us ramp" not in out
    assert iq_values(out) == []


# logs that cannot be read

def test_a_log_without_the_follow_figure_fails(monkeypatch, capsys, tmp_path):
    code, out = post(monkeypatch, capsys, tmp_path, log_with(follow_1ms=None))
    assert code == 1
    assert "follow_1ms stands 0 times, want once" in out
    assert iq_values(out) == []


def test_a_figure_printed_twice_fails(monkeypatch, capsys, tmp_path):
    code, out = post(monkeypatch, capsys, tmp_path, log_with() + "supply_10us_ua = 2.1e+02\n")
    assert code == 1
    assert "supply_10us_ua stands 2 times, want once" in out


@pytest.mark.parametrize("garbled", ["2.10x3e+02", "nan"])
def test_a_garbled_number_fails(monkeypatch, capsys, tmp_path, garbled):
    code, out = post(monkeypatch, capsys, tmp_path, log_with(supply_10us_ua=garbled))
    assert code == 1
    assert f"supply_10us_ua is {garbled}, not a number" in out
    assert iq_values(out) == []


def test_a_log_with_an_error_line_fails(monkeypatch, capsys, tmp_path):
    code, out = post(monkeypatch, capsys, tmp_path, log_with() + "Error: measure out_after failed\n")
    assert code == 1
    assert "Error: measure out_after failed" in out
    assert iq_values(out) == []


def test_a_missing_log_fails(monkeypatch, capsys, tmp_path):
    code, out = post(monkeypatch, capsys, tmp_path, None)
    assert code == 1
    assert "run.log" in out
    assert iq_values(out) == []


def test_a_missing_setting_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert sp.main([]) == 1
    assert "SIGNOFF_PROCESS" in capsys.readouterr().out
