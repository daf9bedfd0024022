import json
from pathlib import Path

import numpy as np
import pytest

from lizampsizer import gmid

REPO = Path(__file__).resolve().parents[1]
FIXTURE = REPO / "tests" / "cases" / "gmid"
BUILT = REPO / "build" / "gmid"


@pytest.fixture(scope="module")
def units():
    return gmid.load_units("tt", directory=FIXTURE)


def stored(table, device, quantity, k_l, k_vsb, k_vds, k_vgs):
    return float(table.devices[device][gmid.QUANTITIES.index(quantity), k_l, k_vsb, k_vds, k_vgs])


# the unit devices
def test_unit_widths_are_those_of_scamp_bias():
    sizes = json.loads((REPO / "design" / "scamp_bias.sizes.json").read_text())
    for kind, width in gmid.UNIT_WIDTHS_UM.items():
        assert sizes["units"][kind]["w_um"] == width
        assert sizes["units"][kind]["l_um"] in gmid.UNIT_LENGTHS_UM


def test_fixture_is_a_unit_table(units):
    assert isinstance(units, gmid.UnitTable)
    assert units.meta["made_by"].startswith("python3 -m lizampsizer.gmid unit-fixture")
    assert units.meta["corner"] == "tt" and "width_um" not in units.meta
    assert {kind: units.width(kind) for kind in gmid.DEVICES} == gmid.UNIT_WIDTHS_UM


def test_sweep_deck_holds_the_units():
    deck = gmid.sweep_deck(Path("header.spice"), Path("cells.spice"))
    assert "xu0 d g 0 b dp gp 0 bp gmid_devices wn=1.55 wp=4.07 l=2.0" in deck
    assert "@m.xu1.xp.msky130_fd_pr__pfet_g5v0d10v5[gds]" in deck


# lookups on the unit fixture
def test_grid_point_is_the_stored_value(units):
    # L = 4 um, VSB = 0.5 V, VDS = 0.3 V
    vgs = units.axes[3][44]
    for quantity in ("gm", "gds", "cgg"):
        got = units.at_vgs("nfet", quantity, L=4.0, VDS=0.3, VSB=0.5, VGS=vgs)
        assert got == pytest.approx(stored(units, "nfet", quantity, 1, 1, 1, 44), rel=1e-9)


def test_id_w_is_over_the_unit_width(units):
    vgs = units.axes[3][48]
    got = units.at_vgs("pfet", "id_w", L=2.0, VDS=1.6, VSB=0.0, VGS=vgs)
    assert got == pytest.approx(stored(units, "pfet", "id", 0, 0, 4, 48) / 4.07, rel=1e-9)


def test_vgs_at_current_round_trip(units):
    # on the grid; between grid points at_vgs and vgs_at_current interpolate at different variables
    for kind in gmid.DEVICES:
        id_w = 1.27e-6 / units.width(kind)
        vgs = units.vgs_at_current(kind, L=4.0, VDS=0.4, VSB=0.5, id_w=id_w)
        assert units.at_vgs(kind, "id_w", L=4.0, VDS=0.4, VSB=0.5, VGS=vgs) == pytest.approx(id_w, rel=1e-9)


def test_at_current_reads_each_curve_at_the_current(units):
    for kind in gmid.DEVICES:
        id_w = 1.27e-6 / units.width(kind)
        assert units.at_current(kind, "id_w", L=2.0, VDS=0.33, VSB=0.2, id_w=id_w) == pytest.approx(id_w, rel=1e-9)
        vgs = units.vgs_at_current(kind, L=2.0, VDS=0.5, VSB=0.0, id_w=id_w)
        gds = units.at_current(kind, "gds", L=2.0, VDS=0.5, VSB=0.0, id_w=id_w)
        assert gds == pytest.approx(units.at_vgs(kind, "gds", L=2.0, VDS=0.5, VSB=0.0, VGS=vgs), rel=1e-9)


def test_quadratic_weights_are_exact_for_a_parabola():
    axis = np.array([0.2, 0.3, 0.4, 0.5, 1.6, 1.7])
    parabola = 3.0 - 2.0 * axis + 5.0 * axis ** 2
    for value in (0.2, 0.23, 0.33, 0.45, 0.5, 1.0, 1.65, 1.7):
        weights = gmid.quadratic_weights(value, axis)
        assert sum(w for _, w in weights) == pytest.approx(1.0, abs=1e-12)
        assert sum(w * parabola[k] for k, w in weights) == pytest.approx(3.0 - 2.0 * value + 5.0 * value ** 2)


def test_quadratic_weights_are_continuous():
    axis = np.arange(0.1, 1.05, 0.1)
    curve = np.exp(-8 * axis)
    values = np.linspace(0.1, 1.0, 2001)
    got = np.array([sum(w * curve[k] for k, w in gmid.quadratic_weights(v, axis)) for v in values])
    assert np.max(np.abs(np.diff(got))) < 2e-3


# points outside the unit table
@pytest.mark.parametrize("where, says", [
    (dict(L=1.0, VDS=0.3, VSB=0.0, VGS=1.0), "L = 1 is outside"),
    (dict(L=2.0, VDS=1.8, VSB=0.0, VGS=1.0), "VDS = 1.8 is outside"),
    (dict(L=2.0, VDS=0.3, VSB=0.6, VGS=1.0), "VSB = 0.6 is outside"),
    (dict(L=2.0, VDS=0.3, VSB=0.0, VGS=3.7), "VGS = 3.7 is outside"),
])
def test_point_outside_fails(units, where, says):
    with pytest.raises(gmid.TableError, match=says):
        units.at_vgs("nfet", "gds", **where)


def test_current_outside_fails(units):
    with pytest.raises(gmid.TableError, match="outside the rising curve"):
        units.vgs_at_current("pfet", L=2.0, VDS=1.6, VSB=0.0, id_w=1.0)


# missing and damaged unit tables
def test_missing_unit_table_fails(tmp_path):
    (tmp_path / "tt.npz").write_bytes((FIXTURE / "tt.npz").read_bytes())
    with pytest.raises(gmid.TableError, match="no unit table; build it with `lizampsizer lookup build`"):
        gmid.load_units("tt", directory=tmp_path)


def test_truncated_unit_table_fails(tmp_path):
    blob = (FIXTURE / "tt_units.npz").read_bytes()
    (tmp_path / "tt_units.npz").write_bytes(blob[: len(blob) // 2])
    with pytest.raises(gmid.TableError, match="not a readable table"):
        gmid.load_units("tt", directory=tmp_path)


def rewritten(tmp_path, change, source="tt_units.npz"):
    with np.load(FIXTURE / source) as data:
        arrays = {name: data[name] for name in data.files}
    meta = json.loads(str(arrays["meta"]))
    change(arrays, meta)
    arrays["meta"] = np.array(json.dumps(meta))
    np.savez(tmp_path / "tt_units.npz", **arrays)
    return tmp_path


@pytest.mark.parametrize("change, says", [
    (lambda arrays, meta: meta.pop("widths_um"), "the meta gives no width of nfet"),
    (lambda arrays, meta: meta["widths_um"].update(pfet=4.2), "rebuild the tables"),
    (lambda arrays, meta: meta.update(corner="ss"), "table of corner 'ss', want 'tt'"),
    (lambda arrays, meta: arrays.pop("pfet"), "no table of pfet"),
    (lambda arrays, meta: arrays.update(nfet=arrays["nfet"][:, :1]), "nfet has shape"),
])
def test_damaged_unit_table_fails(tmp_path, change, says):
    with pytest.raises(gmid.TableError, match=says):
        gmid.load_units("tt", directory=rewritten(tmp_path, change))


def test_wide_table_in_place_of_the_units_fails(tmp_path):
    with pytest.raises(gmid.TableError, match="not a unit table"):
        gmid.load_units("tt", directory=rewritten(tmp_path, lambda arrays, meta: None, source="tt.npz"))


# the built unit tables against a direct ngspice op
@pytest.mark.parametrize("kind, VDS", [("nfet", 0.33), ("nfet", 1.65), ("pfet", 1.17)])
def test_unit_against_direct_op(tmp_path, kind, VDS):
    """The sinks at 0.33 and 1.65 V and the pfet diode, at 1.27 uA: VGS within 2 mV, gds within 5 %."""
    units = gmid.load_units_file(gmid.units_path("tt", BUILT), "tt")
    row = gmid.at_current_against_direct_op(units, kind, L=2.0, VDS=VDS, VSB=0.0, current=1.27e-6, runs_dir=tmp_path)
    assert row["direct_id"] == pytest.approx(1.27e-6, rel=1e-3)
    assert abs(row["vgs"] - row["direct_vgs"]) < 2e-3, f"table {row['vgs']:.4f} V, direct {row['direct_vgs']:.4f} V"
    assert row["gds"] == pytest.approx(row["direct_gds"], rel=0.05), \
        f"table {row['gds']:.4g} S, direct {row['direct_gds']:.4g} S"


def test_built_unit_tables_of_every_corner():
    for corner in gmid.CORNERS:
        units = gmid.load_units_file(gmid.units_path(corner, BUILT), corner)
        assert units.meta["header"] == gmid.Table.load(gmid.table_path(corner, BUILT)).meta["header"]
