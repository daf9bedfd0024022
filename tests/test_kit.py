import pytest

from lizampsizer import kit


# res_xhigh_po
def test_kit_tc_read_from_the_model():
    """The body's tc1 at nominal rs, -1.47e-3 - 5e-7 * 2000 = -2.47e-3/K, as the hand tc uses it."""
    tc = kit.kit_tc("sky130A")
    assert tc["body_tc1"] == pytest.approx(-2.47e-3, rel=1e-6)
    assert (tc["body_tc2"], tc["body_tnom"], tc["head_tc1"], tc["head_tc2"]) == (2.7e-6, 25.0, -4.3e-4, -1.3e-5)
    # 1 + 2.47e-3 * 65 + 2.7e-6 * 65^2 at -40 C against tnom 25 C
    assert kit.tc_factor(tc["body_tc1"], tc["body_tc2"], 25.0, -40.0) == pytest.approx(1 + 0.16055 + 0.0114075)



def test_res_mismatch_read_from_the_model():
    """sw_mm_sky130_fd_pr__res_xhigh_po = 4.64e-2 with mismatch_factor 1: 4.64 % for one body of 1 um2."""
    assert kit.res_mismatch("sky130A") == pytest.approx(0.0464, rel=1e-9)


@pytest.mark.parametrize("res, sheet", [("nom", 2000.0), ("high", 2300.0), ("low", 1700.0)])
def test_res_sheet_at_each_corner(res, sheet):
    # 2000 ohm plus corner_factor (1) times the corner's shift of +-300 ohm
    assert kit.res_sheet(res) == pytest.approx(sheet, rel=1e-12)


def test_res_sheet_bad_corner_and_kit_fail():
    with pytest.raises(kit.KitError, match="'typical' is not nom, high or low"):
        kit.res_sheet("typical")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.res_mismatch("nokit")


# cap_mim_m3_1
@pytest.mark.parametrize("cap, ca, dw", [("nom", 2.0e-15, 0.15), ("high", 2.23e-15, 0.245), ("low", 1.78e-15, 0.055)])
def test_mim_coefficients(cap, ca, dw):
    got = kit.mim_coefficients(cap)
    assert got["ca_f_per_um2"] == pytest.approx(ca, rel=1e-9)
    assert got["dw_um"] == pytest.approx(dw, rel=1e-9)


def test_mim_coefficients_bad_corner():
    with pytest.raises(kit.KitError, match="'typical' is not nom, high or low"):
        kit.mim_coefficients("typical")


def test_mim_kit_not_on_this_machine_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.mim_coefficients(kit="nokit")
