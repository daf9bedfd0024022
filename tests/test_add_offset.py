import math
from pathlib import Path

import pytest

from lizampsizer import runs
from lizampsizer.report import add_offset as ao

CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "add_offset_small.csv"


def log_text(figures: dict[str, float], temp_c: float = 27.0) -> str:
    lines = [f"Doing analysis at TEMP = {temp_c:f} and TNOM = 27.000000"]
    return "\n".join(lines + [f"{name} = {value:.10e}" for name, value in figures.items()]) + "\n"


def sample_run(out: Path, sample: int, figures: dict[str, float], *, seed: int | None = None,
               switch: str = "1") -> Path:
    folder = ao.sample_folder(out, sample)
    folder.mkdir(parents=True)
    seed = sample if seed is None else seed
    (folder / "run.sp").write_text(f"* run\n.param MC_MM_SWITCH={switch}\n.option seed={seed} \n.temp 27\n")
    (folder / "run.log").write_text(log_text(figures))
    return folder


GOOD = {"vos_mid_mv": 1.5, "vos_high_mv": 2.0, "vos_low_mv": 0.5, "step_mv": 1.5, "gm_n_high_us": 18.0,
        "gm_p_low_us": 19.0}


def forty_rows(step_sigma_scale: float = 1.0) -> list[dict[str, float]]:
    rows = []
    for k in range(1, 41):
        low = 0.1 * k
        step = step_sigma_scale * (-1) ** k
        rows.append({"sample": k, "seed": k, "vos_mid_mv": 0.2 * k, "vos_high_mv": low + step, "vos_low_mv": low,
                     "step_mv": step, "gm_n_high_us": 18.0, "gm_p_low_us": 19.0})
    return rows


# statistics by hand

def test_statistics_of_the_small_table():
    rows = ao.read_csv(SMALL, least=4)
    samples = [r["sample"] for r in rows]
    # 2, 4, -6, 4: mean 1, squared deviations 1 + 9 + 49 + 9 = 68 over 3
    mid = ao.statistics(samples, [r["vos_mid_mv"] for r in rows])
    assert mid.count == 4
    assert mid.mean == pytest.approx(1.0)
    assert mid.sigma == pytest.approx(math.sqrt(68 / 3))
    assert (mid.worst, mid.worst_sample) == (-6.0, 3)
    assert mid.bound == pytest.approx(1 + 3 * math.sqrt(68 / 3))
    # 1, 2, 3, 6: mean 3, squared deviations 4 + 1 + 0 + 9 = 14 over 3
    step = ao.statistics(samples, [r["step_mv"] for r in rows])
    assert step.mean == pytest.approx(3.0)
    assert step.sigma == pytest.approx(math.sqrt(14 / 3))
    assert (step.worst, step.worst_sample) == (6.0, 4)


def test_bound_takes_the_far_side_of_a_negative_mean():
    s = ao.statistics([1, 2, 3], [-1.0, -2.0, -3.0])
    assert s.bound == pytest.approx(2 + 3 * 1.0)


@pytest.mark.parametrize("values, worst, at", [
    ([2.0, -7.0], -7.0, 2), ([-7.0, 2.0], -7.0, 1),
    ([7.0, -2.0], 7.0, 1), ([-2.0, 7.0], 7.0, 2),
])
def test_worst_is_the_greatest_magnitude_in_either_order(values, worst, at):
    s = ao.statistics([1, 2], values)
    assert (s.worst, s.worst_sample) == (worst, at)


@pytest.mark.parametrize("values", [[1.0], [1.0, math.nan], [math.inf, 1.0]])
def test_statistics_refuse_too_few_or_non_finite_values(values):
    with pytest.raises(ao.OffsetError):
        ao.statistics(list(range(1, len(values) + 1)), values)


# the 20 % rule

@pytest.mark.parametrize("measured, within", [(1.19, True), (1.21, False), (0.81, True), (0.79, False)])
def test_agreement_just_inside_and_outside_on_both_sides(measured, within):
    ratio, ok = ao.agreement(measured, 1.0)
    assert ratio == pytest.approx(measured)
    assert ok is within


@pytest.mark.parametrize("predicted", [0.0, -1.0, math.nan])
def test_agreement_refuses_a_predicted_sigma_that_is_not_positive(predicted):
    with pytest.raises(ao.OffsetError):
        ao.agreement(1.0, predicted)


def test_summary_passes_and_fails_on_the_comparison():
    rows = forty_rows()
    sigma = ao.statistics(list(range(1, 41)), [r["step_mv"] for r in rows]).sigma
    text, agreed = ao.summary(rows, {"step_mv": sigma / 1.19}, [])
    assert agreed and "pass" in text
    text, agreed = ao.summary(rows, {"step_mv": sigma / 1.21}, [])
    assert not agreed and "FAIL" in text


# predictions in the sizes file

def test_missing_predictions_are_said_and_not_compared():
    predicted, lacking = ao.predictions({"devices": {}})
    assert predicted == {}
    assert len(lacking) == 2 and "offset.step_sigma_mv" in lacking[1]
    text, agreed = ao.summary(forty_rows(), predicted, lacking)
    assert agreed and "not compared" in text and "pass" not in text


@pytest.mark.parametrize("value", ["0.8 mV", -0.8, True, None])
def test_a_garbled_prediction_fails(value):
    with pytest.raises(ao.OffsetError, match="step_sigma_mv"):
        ao.predictions({"offset": {"sigma_mid_mv": 9.0, "step_sigma_mv": value}})


# the record

def test_record_round_trip(tmp_path):
    path = tmp_path / "offset.csv"
    path.write_text(ao.format_csv(forty_rows()))
    first, header = path.read_text().splitlines()[:2]
    assert first.startswith("# written by `make add-offset`") and header == ",".join(ao.HEADER)
    rows = ao.read_csv(path)
    assert len(rows) == 40 and rows[4]["vos_mid_mv"] == pytest.approx(1.0)


@pytest.mark.parametrize("name, message", [
    ("add_offset_missing_figure.csv", "empty"),
    ("add_offset_garbled.csv", "'3 mV' is not a number"),
    ("add_offset_missing_sample.csv", "want 1 to 3"),
])
def test_bad_records_fail(name, message):
    with pytest.raises(ao.OffsetError, match=message):
        ao.read_csv(CASES / name, least=3)


def test_fewer_than_forty_samples_fail():
    with pytest.raises(ao.OffsetError, match="4 samples, want 40"):
        ao.read_csv(SMALL)


def test_missing_record_and_wrong_header_fail(tmp_path):
    with pytest.raises(ao.OffsetError, match="missing"):
        ao.read_csv(tmp_path / "none.csv")
    path = tmp_path / "offset.csv"
    path.write_text(SMALL.read_text().replace("step_mv", "step"))
    with pytest.raises(ao.OffsetError, match="header"):
        ao.read_csv(path, least=4)


def test_a_step_that_is_not_high_less_low_fails(tmp_path):
    path = tmp_path / "offset.csv"
    path.write_text(SMALL.read_text().replace("4,4,4,10,4,6,", "4,4,4,10,4,6.1,"))
    with pytest.raises(ao.OffsetError, match="step_mv"):
        ao.read_csv(path, least=4)


def test_main_from_a_short_record_fails(capsys):
    assert ao.main(["--from-csv", str(SMALL)]) == 1
    assert "4 samples, want 40" in capsys.readouterr().err


# the runs

def test_runs_are_read_sample_by_sample(tmp_path):
    for k in (1, 2):
        sample_run(tmp_path, k, GOOD)
    rows = ao.read_runs(tmp_path, 27.0, count=2)
    assert [r["sample"] for r in rows] == [1, 2]
    assert rows[1]["step_mv"] == 1.5


def test_a_missing_run_fails(tmp_path):
    sample_run(tmp_path, 1, GOOD)
    with pytest.raises(ao.OffsetError, match="sample 2"):
        ao.read_runs(tmp_path, 27.0, count=2)


def test_a_run_missing_a_figure_fails(tmp_path):
    sample_run(tmp_path, 1, {k: v for k, v in GOOD.items() if k != "gm_p_low_us"})
    with pytest.raises(ao.OffsetError, match="gm_p_low_us missing"):
        ao.read_runs(tmp_path, 27.0, count=1)


def test_a_garbled_figure_in_a_run_fails(tmp_path):
    folder = sample_run(tmp_path, 1, GOOD)
    log = folder / "run.log"
    log.write_text(log.read_text().replace("step_mv = 1.5", "step_mv = 1.5.0"))
    with pytest.raises(ao.OffsetError, match="step_mv"):
        ao.read_runs(tmp_path, 27.0, count=1)


@pytest.mark.parametrize("seed, switch, message", [(2, "1", "seed 2, want 1"), (1, "0", "mismatch")])
def test_a_run_with_another_seed_or_without_mismatch_fails(tmp_path, seed, switch, message):
    sample_run(tmp_path, 1, GOOD, seed=seed, switch=switch)
    with pytest.raises(ao.OffsetError, match=message):
        ao.read_runs(tmp_path, 27.0, count=1)


def test_a_run_at_another_temperature_fails(tmp_path):
    folder = sample_run(tmp_path, 1, GOOD)
    (folder / "run.log").write_text(log_text(GOOD, temp_c=85.0))
    with pytest.raises(ao.OffsetError, match="TEMP"):
        ao.read_runs(tmp_path, 27.0, count=1)


def test_a_failed_simulation_fails(tmp_path, monkeypatch):
    def failed(cmd, run_dir, *, root):
        return runs.Sim(" ".join(cmd), "", 1, "1 of 40 runs failed: ngspice: singular matrix", run_dir)

    monkeypatch.setattr(ao.runs, "call", failed)
    with pytest.raises(ao.OffsetError, match="exit code 1.*singular matrix"):
        ao.simulate(Path("build/add_offset"), 2, root=tmp_path)


# the committed record of `make add-offset` against the sizer, the 20 % rule of both figures
def test_committed_record_agrees_with_the_sizer():
    import json

    rows = ao.read_csv(ao.REPO / ao.CSV)
    predicted, lacking = ao.predictions(json.loads(ao.SIZES.read_text()))
    assert lacking == []
    text, agreed = ao.summary(rows, predicted, lacking)
    assert agreed, text
