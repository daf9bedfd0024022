import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lizampsizer import gmid, spice

REPO = Path(__file__).resolve().parents[1]
FIXTURE = REPO / "tests" / "cases" / "gmid"
BUILT_TT = REPO / "build" / "gmid" / "tt.npz"


@pytest.fixture(scope="module")
def small():
    return gmid.Table.load(FIXTURE / "tt.npz")


def grid_value(table, device, quantity, k_l, k_vsb, k_vds, k_vgs):
    return table.devices[device][gmid.QUANTITIES.index(quantity), k_l, k_vsb, k_vds, k_vgs]


# interpolation on the committed fixture
def test_fixture_says_how_it_was_made(small):
    assert small.meta["made_by"].startswith("python3 -m lizampsizer lookup fixture")
    assert small.meta["corner"] == "tt" and small.meta["width_um"] == gmid.WIDTH_UM


def test_grid_point_is_the_stored_value(small):
    # index 1 of each fixture axis: L = 2 um, VSB = 0.5 V, VDS = 1.5 V
    L, vsb, vds, vgs = 2.0, 0.5, 1.5, small.axes[3][40]
    for quantity in ("gm", "gds", "cgg", "vth"):
        stored = grid_value(small, "nfet", quantity, 1, 1, 1, 40)
        assert small.at_vgs("nfet", quantity, L=L, VDS=vds, VSB=vsb, VGS=vgs) == pytest.approx(stored, rel=1e-12)
    stored_id = grid_value(small, "pfet", "id", 1, 1, 1, 40)
    assert small.at_vgs("pfet", "id", L=L, VDS=vds, VSB=vsb, VGS=vgs) == pytest.approx(stored_id, rel=1e-9)


def test_midpoint_in_vds_is_the_geometric_mean(small):
    # every quantity is interpolated in its logarithm: halfway from VDS 0.5 to 1.5 V is the geometric mean
    a = grid_value(small, "nfet", "gm", 0, 0, 0, 50)
    b = grid_value(small, "nfet", "gm", 0, 0, 1, 50)
    got = small.at_vgs("nfet", "gm", L=1.0, VDS=1.0, VSB=0.0, VGS=small.axes[3][50])
    assert got == pytest.approx(math.sqrt(a * b), rel=1e-6)


def test_midpoint_in_vgs_of_the_current_is_geometric(small):
    a = grid_value(small, "nfet", "id", 0, 0, 1, 30)
    b = grid_value(small, "nfet", "id", 0, 0, 1, 31)
    vgs = (small.axes[3][30] + small.axes[3][31]) / 2
    assert small.at_vgs("nfet", "id", L=1.0, VDS=1.5, VSB=0.0, VGS=vgs) == pytest.approx(math.sqrt(a * b), rel=1e-6)


def test_length_is_interpolated_in_its_logarithm(small):
    # L = sqrt(1 x 2) um sits halfway between 1 and 2 um in log L, so a power law in L comes out exact
    a = grid_value(small, "pfet", "gds", 0, 0, 1, 70)
    b = grid_value(small, "pfet", "gds", 1, 0, 1, 70)
    got = small.at_vgs("pfet", "gds", L=math.sqrt(2.0), VDS=1.5, VSB=0.0, VGS=small.axes[3][70])
    assert got == pytest.approx(math.sqrt(a * b), rel=1e-5)


def test_id_w_is_id_over_the_width(small):
    vgs = small.axes[3][60]
    got = small.at_vgs("pfet", "id_w", L=1.0, VDS=1.5, VSB=0.0, VGS=vgs)
    assert got == pytest.approx(grid_value(small, "pfet", "id", 0, 0, 1, 60) / 10.0, rel=1e-6)


def test_gm_id_round_trip(small):
    for device in gmid.DEVICES:
        vgs = small.vgs_of(device, L=1.0, VDS=1.5, VSB=0.0, gm_id=12.0)
        assert small.at_vgs(device, "gm_id", L=1.0, VDS=1.5, VSB=0.0, VGS=vgs) == pytest.approx(12.0, rel=1e-9)
        assert small.lookup(device, "gm_id", L=1.0, VDS=1.5, gm_id=12.0) == pytest.approx(12.0, rel=1e-9)


def test_higher_gm_id_is_lower_vgs(small):
    low = small.vgs_of("nfet", L=2.0, VDS=1.5, gm_id=8.0)
    high = small.vgs_of("nfet", L=2.0, VDS=1.5, gm_id=16.0)
    assert high < low


def test_lookup_through_the_module(small):
    value = gmid.lookup("nfet", "gm_id", L=1.0, VDS=1.5, VGS=1.0, corner="tt", directory=FIXTURE)
    assert value == pytest.approx(small.at_vgs("nfet", "gm_id", L=1.0, VDS=1.5, VGS=1.0))
    vgs = gmid.look_up_vgs("pfet", L=1.0, VDS=1.5, gm_id=10.0, corner="tt", directory=FIXTURE)
    assert vgs == pytest.approx(small.vgs_of("pfet", L=1.0, VDS=1.5, gm_id=10.0))


# falling branch of gm/ID
@pytest.mark.parametrize("curve, start", [
    ([1, 5, 3, 4, 2, 1], 3),     # the greater maximum first: the branch starts at the later one
    ([1, 4, 3, 5, 2, 1], 3),     # the greater maximum last
    ([9, 8, 7, 6], 0),
    ([3, 3, 2, 1], 0),
])
def test_falling_branch(curve, start):
    assert gmid.falling_from(curve) == start


@pytest.mark.parametrize("curve", [[1, 2, 3], [1.0], [3, 2, float("nan")]])
def test_curve_without_branch_fails(curve):
    with pytest.raises(gmid.TableError):
        gmid.falling_from(curve)


# points outside the table
@pytest.mark.parametrize("where, says", [
    (dict(L=8.0, VDS=1.5, VSB=0.0, VGS=1.0), "L = 8 is outside"),
    (dict(L=0.99, VDS=1.5, VSB=0.0, VGS=1.0), "L = 0.99 is outside"),
    (dict(L=1.0, VDS=2.6, VSB=0.0, VGS=1.0), "VDS = 2.6 is outside"),
    (dict(L=1.0, VDS=1.5, VSB=-0.1, VGS=1.0), "VSB = -0.1 is outside"),
    (dict(L=1.0, VDS=1.5, VSB=0.0, VGS=3.7), "VGS = 3.7 is outside"),
    (dict(L=1.0, VDS=1.5, VSB=0.0, gm_id=40.0), "gm/ID = 40 is outside"),
    (dict(L=1.0, VDS=1.5, VSB=0.0, gm_id=0.1), "gm/ID = 0.1 is outside"),
    (dict(L=1.0, VDS=1.5, VSB=0.0, VGS="1.0x"), "not a number"),
    (dict(L=1.0, VDS=1.5, VSB=0.0), "exactly one of VGS and gm_id"),
])
def test_point_outside_fails(small, where, says):
    with pytest.raises(gmid.TableError, match=says):
        small.lookup("nfet", "gm", **where)


def test_unknown_device_or_quantity_fails(small):
    with pytest.raises(gmid.TableError, match="device 'nokit'"):
        small.lookup("nokit", "gm", L=1.0, VDS=1.5, VGS=1.0)
    with pytest.raises(gmid.TableError, match="quantity 'gmx'"):
        small.lookup("nfet", "gmx", L=1.0, VDS=1.5, VGS=1.0)


def test_kit_not_on_this_machine_fails():
    with pytest.raises(spice.KitError, match="nokit"):
        gmid.load("tt", kit="nokit", directory=FIXTURE)


# missing and damaged tables
def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.TableError, match="no table; build it with `lizampsizer lookup build`"):
        gmid.load("ss", directory=tmp_path)


def test_truncated_table_fails(tmp_path):
    blob = (FIXTURE / "tt.npz").read_bytes()
    (tmp_path / "tt.npz").write_bytes(blob[: len(blob) // 2])
    with pytest.raises(gmid.TableError, match="not a readable table"):
        gmid.Table.load(tmp_path / "tt.npz")


def rewritten(tmp_path, change):
    with np.load(FIXTURE / "tt.npz") as data:
        arrays = {name: data[name] for name in data.files}
    change(arrays)
    path = tmp_path / "tt.npz"
    np.savez(path, **arrays)
    return path


def test_table_of_another_format_fails(tmp_path):
    def other_format(arrays):
        meta = json.loads(str(arrays["meta"]))
        arrays["meta"] = np.array(json.dumps(dict(meta, format=gmid.FORMAT + 1)))
    with pytest.raises(gmid.TableError, match="table format 2"):
        gmid.Table.load(rewritten(tmp_path, other_format))


def test_table_without_a_device_fails(tmp_path):
    with pytest.raises(gmid.TableError, match="no table of pfet"):
        gmid.Table.load(rewritten(tmp_path, lambda arrays: arrays.pop("pfet")))


def test_table_of_wrong_shape_fails(tmp_path):
    def cut(arrays):
        arrays["nfet"] = arrays["nfet"][:, :, :, :, :-1]
    with pytest.raises(gmid.TableError, match="nfet has shape"):
        gmid.Table.load(rewritten(tmp_path, cut))


# raw files and the sweep command
def raw_file(path, names, rows, points=None):
    lines = ["Title: test", "Plotname: DC transfer characteristic", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(rows)}",
             "Variables:"] + [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)] + ["Binary:"]
    path.write_bytes(("\n".join(lines) + "\n").encode() + np.asarray(rows, "<f8").tobytes())
    return path


def test_raw_file_read(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["v(v-sweep)", "i(@m.x1.m1[id])", "v(@m.x1.m1[vth])"],
                    [[0.0, 1e-6, 0.8], [0.1, 2e-6, 0.79]])
    got = gmid.read_raw(path)
    assert list(got) == ["v(v-sweep)", "@m.x1.m1[id]", "@m.x1.m1[vth]"]
    assert got["@m.x1.m1[id]"].tolist() == [1e-6, 2e-6]


@pytest.mark.parametrize("points, says", [(3, "bytes of data"), (None, None)])
def test_raw_file_short_fails(tmp_path, points, says):
    path = raw_file(tmp_path / "a.raw", ["v(v-sweep)", "v(d)"], [[0.0, 1.0], [0.1, 1.0]], points=points)
    if says is None:
        path.write_bytes(path.read_bytes()[:-4])
        says = "bytes of data"
    with pytest.raises(gmid.TableError, match=says):
        gmid.read_raw(path)


def test_raw_file_without_binary_section_fails(tmp_path):
    (tmp_path / "a.raw").write_text("Title: x\nNo. Variables: 1\nNo. Points: 1\n")
    with pytest.raises(gmid.TableError, match="no binary section"):
        gmid.read_raw(tmp_path / "a.raw")


def test_sweep_off_grid_fails():
    vgs, vds = gmid.vgs_grid(), gmid.vds_grid()
    raw = {"v(g)": np.tile(vgs, len(vds)), "v(d)": np.repeat(vds, len(vgs)) + 0.01}
    with pytest.raises(gmid.TableError, match="v\\(d\\) is not the grid"):
        gmid.table_from_raws([raw] * len(gmid.VSB))


def test_sweep_command_outside_signoff_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    proc = subprocess.run([sys.executable, "-m", "lizampsizer.bench.gmid_sweep"], capture_output=True, text=True,
                          env=env, cwd=REPO)
    assert proc.returncode == 2 and "run through signoff sim" in proc.stderr


# the built tt table against a direct ngspice op
def test_lookup_against_direct_op(tmp_path):
    """Off the grid in VDS and VSB, at gm/ID = 12: gm/ID and ID/W of each device within 2 %."""
    table = gmid.Table.load(BUILT_TT)
    rows = gmid.against_direct_op(table, L=1.0, VDS=1.25, VSB=0.3, gm_id=12.0, runs_dir=tmp_path)
    for device, row in rows.items():
        assert row["gm_id"] == pytest.approx(12.0, rel=0.02), f"{device}: direct gm/ID {row['gm_id']:.4f}"
        assert row["id_w"] == pytest.approx(row["table_id_w"], rel=0.02), \
            f"{device}: direct ID/W {row['id_w']:.4g}, table {row['table_id_w']:.4g}"


def test_direct_op_figure_missing_fails(tmp_path, monkeypatch):
    table = gmid.Table.load(FIXTURE / "tt.npz")
    real = spice.run_files

    def without_gm(name, deck, runs_dir=None):
        return real(name, deck.replace("print nfet_id nfet_gm", "print nfet_id"), runs_dir=runs_dir)
    monkeypatch.setattr(spice, "run_files", without_gm)
    with pytest.raises(spice.SpiceError, match="nfet_gm missing"):
        gmid.against_direct_op(table, L=1.0, VDS=1.5, VSB=0.0, gm_id=10.0, runs_dir=tmp_path)


def test_built_tables_of_every_corner():
    for corner in gmid.CORNERS:
        table = gmid.Table.load(REPO / "build" / "gmid" / f"{corner}.npz")
        assert table.meta["corner"] == corner
        assert any(line.startswith(".temp") for line in table.meta["header"])


# command line
def test_lookup_command(small):
    proc = subprocess.run([sys.executable, "-m", "lizampsizer", "lookup", "get", "nfet", "gm_id", "--L", "1",
                           "--VDS", "1.5", "--VGS", "1.0", "--tables", str(FIXTURE)],
                          capture_output=True, text=True, cwd=REPO)
    assert proc.returncode == 0, proc.stderr
    assert proc.stdout.strip() == f"gm_id = {small.at_vgs('nfet', 'gm_id', L=1.0, VDS=1.5, VGS=1.0):.6g}"


def test_lookup_command_outside_fails():
    proc = subprocess.run([sys.executable, "-m", "lizampsizer", "lookup", "get", "pfet", "id_w", "--L", "3",
                           "--VDS", "1.5", "--gm-id", "10", "--tables", str(FIXTURE)],
                          capture_output=True, text=True, cwd=REPO)
    assert proc.returncode == 1 and "L = 3 is outside" in proc.stderr


# VGS at a current
def test_vgs_at_current_round_trip(small):
    for device in gmid.DEVICES:
        vgs = small.vgs_at_current(device, L=2.0, VDS=1.5, VSB=0.5, id_w=2e-7)
        assert small.at_vgs(device, "id_w", L=2.0, VDS=1.5, VSB=0.5, VGS=vgs) == pytest.approx(2e-7, rel=1e-9)


def test_more_current_is_more_vgs(small):
    low = small.vgs_at_current("nfet", L=1.0, VDS=1.5, id_w=1e-7)
    high = small.vgs_at_current("nfet", L=1.0, VDS=1.5, id_w=1e-6)
    assert low < high


@pytest.mark.parametrize("id_w, says", [(0.0, "greater than zero"), (-1e-6, "greater than zero"),
                                        (1.0, "outside the rising curve"), ("2e-7x", "not a number")])
def test_vgs_at_current_outside_fails(small, id_w, says):
    with pytest.raises(gmid.TableError, match=says):
        small.vgs_at_current("pfet", L=1.0, VDS=1.5, id_w=id_w)
