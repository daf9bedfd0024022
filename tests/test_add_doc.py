import json
from pathlib import Path

import pytest

from lizampsizer.report import add_doc

REPO = Path(__file__).resolve().parents[1]


def test_figures_of_reads_name_number_lines():
    text = "predict: note\nzero_err_pct = 14.5\ngain_err_pct = 3e1\nnot a figure line\n"
    assert add_doc.figures_of(text, "log") == {"zero_err_pct": 14.5, "gain_err_pct": 30.0}


def test_figures_of_garbled_number_fails():
    with pytest.raises(add_doc.DocError, match="'zero_err_pct = 14.5Note' is not a number"):
        add_doc.figures_of("zero_err_pct = 14.5Note\n", "log")


def test_missing_figure_fails():
    results = {"tt": {"failed": None, "figures": {"zero_r2_r1_pred_rad_s": -1.0}, "command": "c"}}
    with pytest.raises(add_doc.DocError, match="tt r2_r1: no zero_r2_r1_sim_rad_s"):
        add_doc.zeros_table(results)


def test_failed_corner_is_printed_as_failed():
    results = {"ss": {"failed": "pz gave up (Pole-zero iteration limit)", "figures": {}, "command": "c"}}
    assert "the bench failed: pz gave up" in add_doc.zeros_table(results)
    assert "| ss | | | | | | failed | failed |" in add_doc.gains_table(results)


def test_render_names_every_device_of_the_sizes_file():
    sizes = json.loads((REPO / "design" / "scamp_add.sizes.json").read_text())
    table = add_doc.devices_table(sizes)
    for name in list(sizes["devices"]) + ["CC"]:
        assert f"| {name} |" in table
