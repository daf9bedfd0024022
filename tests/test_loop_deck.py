import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
NETLISTS = ("scamp", "scamp_bias", "scamp_add", "scamp_main", "scamp_rnet")


def run_loop(tmp_path: Path, patch: str | None) -> tuple[str, Path]:
    """benches/loop.sp, or a patched copy of it, at tt on the schematic through signoff sim."""
    for cell in NETLISTS:
        if not (REPO / "build" / "netlist" / f"{cell}.spice").is_file():
            pytest.fail(f"build/netlist/{cell}.spice is missing: run `make netlists`")
    deck = tmp_path / "benches" / "loop.sp"
    deck.parent.mkdir(parents=True)
    shutil.copy(REPO / "benches" / "loop.sp", deck)
    if patch:
        applied = subprocess.run(["patch", "-p1", "-i", str(CASES / patch)], cwd=tmp_path,
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    config = tmp_path / "loop.toml"
    config.write_text(f'include = "signoff/scamp.toml"\n\n[[bench]]\nname = "loop_copy"\ndeck = "{deck}"\n'
                      'post = "python3 -m lizampsizer.bench.loop_post"\n')
    out = tmp_path / "runs"
    sim = subprocess.run(["signoff", "sim", str(config), "loop_copy", "--corner", "tt", "--schematic", "-j", "1",
                          "--out", str(out)], cwd=REPO, capture_output=True, text=True, timeout=600)
    return sim.stdout + sim.stderr, out / "spec" / "loop_copy" / "tt"


def margins(said: str) -> dict[str, float]:
    return {name: float(value) for name, value in re.findall(r"\b(system_pm_deg|main_pm_deg)=([-0-9.e+]+)", said)}


def test_the_transient_op_gives_the_margins_of_the_newton_op(tmp_path):
    newton_said, newton = run_loop(tmp_path / "newton", None)
    ramped_said, ramped = run_loop(tmp_path / "ramped", "loop_first_op_refused.patch")
    assert "not kept" not in (newton / "run.log").read_text()
    assert "the op by Newton's method is not kept" in (ramped / "run.log").read_text()
    assert "Transient op finished successfully" in (ramped / "run.log").read_text()
    first, second = margins(newton_said), margins(ramped_said)
    assert set(first) == set(second) == {"system_pm_deg", "main_pm_deg"}
    for name in first:
        assert second[name] == pytest.approx(first[name], abs=0.2)


def test_no_op_kept_writes_no_table_and_the_post_fails(tmp_path):
    said, folder = run_loop(tmp_path, "loop_no_op_kept.patch")
    log = (folder / "run.log").read_text()
    assert "the op by Newton's method is not kept" in log
    assert "the op by transient is not kept" in log
    assert "loop: no op is kept, so no table is written" in log
    assert not (folder / "loop_voltage.txt").exists()
    assert "post of bench loop_copy exited with 1" in said
    assert "pm_deg=" not in said
