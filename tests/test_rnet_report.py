"""benches/rnet_dc.sp through lizampsizer/rnet_report.py: figures against a hand calculation from the sizes file.

Three ngspice runs, started together (one thread each): the schematic netlist at tt,
a network of unequal counts written here, and the extracted netlist after its own
`signoff extract`. What each check catches is in its docstring.
"""

import json
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from lizampsizer import rnet_report as rr
from lizampsizer import spice

REPO = Path(__file__).resolve().parents[1]
SIZES = json.loads((REPO / "design" / "scamp_rnet.sizes.json").read_text())
NETS = {"R1": ("INP", "X"), "R2": ("X", "V0"), "R3": ("M", "REF"), "R4": ("OUT", "M")}
# Unequal counts, so that each resistor is told apart by its own value: with the
# design's R1 = R2 a swap of R1 and R2 changes no figure.
UNEQUAL = {"R1": 4, "R2": 8, "R3": 3, "R4": 1}


def corner(name):
    return next(c for c in rr.load_corners() if c["name"] == name)


def network(counts, device, l_um):
    """scamp_rnet of the given unit counts in the schematic's convention (units in series, a to b)."""
    lines = [f".subckt scamp_rnet {' '.join(SIZES['ports'])}"]
    for name, (a, b) in NETS.items():
        n = counts[name]
        nodes = [a] + [f"{name.lower()}_{k}" for k in range(1, n)] + [b]
        lines += [f"X{name}_{k + 1} {nodes[k]} {nodes[k + 1]} VSS {device} L={l_um} mult=1 m=1" for k in range(n)]
    return "\n".join(lines + [".ends", ""])


def hand(counts):
    """units * unit r_ohm, and the ratios they give."""
    r = {n: counts[n] * SIZES["unit"]["r_ohm"] for n in NETS}
    return {"r1_ohm": r["R1"], "r2_ohm": r["R2"], "r3_ohm": r["R3"], "r4_ohm": r["R4"],
            "r2_over_r1": r["R2"] / r["R1"], "g_main": 1 + r["R4"] / r["R3"], "x_over_inp": r["R2"] / (r["R1"] + r["R2"])}


def extract_then_run(tmp, tt):
    """signoff extract into tmp, then the bench on what it wrote. A tool that cannot run fails the test."""
    try:
        proc = subprocess.run(["signoff", "extract", "signoff/scamp.toml", "scamp_rnet", "--to", str(tmp / "ext"),
                               "--out", str(tmp / "ext_log")], cwd=REPO, capture_output=True, text=True, timeout=300)
    except FileNotFoundError as exc:
        raise AssertionError(f"signoff is not on PATH: {exc}") from exc
    netlist = tmp / "ext" / "scamp_rnet.spice"
    assert proc.returncode == 0 and netlist.is_file(), \
        f"signoff extract failed (exit {proc.returncode}); make views first?\n{proc.stdout}\n{proc.stderr}"
    return rr.run_bench(netlist, tt, kit=SIZES["kit"], ports=SIZES["ports"], runs_dir=tmp / "runs_ext")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("rnet_report")
    tt = corner("tt")
    (tmp / "unequal.spice").write_text(network(UNEQUAL, SIZES["device"], SIZES["unit"]["l_um"]))
    pool = ThreadPoolExecutor(max_workers=3)
    futs = {
        "schematic": pool.submit(rr.run_bench, rr.NETLISTS["schematic"], tt, kit=SIZES["kit"], ports=SIZES["ports"],
                                 runs_dir=tmp / "runs_sch"),
        "unequal": pool.submit(rr.run_bench, tmp / "unequal.spice", tt, kit=SIZES["kit"], ports=SIZES["ports"],
                               runs_dir=tmp / "runs_uneq"),
        "extracted": pool.submit(extract_then_run, tmp, tt),
    }
    yield tmp, futs
    pool.shutdown(wait=True)


def check_against_hand(figs, counts):
    h = hand(counts)
    for name in ("r1_ohm", "r2_ohm", "r3_ohm", "r4_ohm"):
        assert figs[name] == pytest.approx(h[name], rel=0.01), name
    assert figs["r2_over_r1"] == pytest.approx(h["r2_over_r1"], rel=0.005)
    assert figs["g_main"] == pytest.approx(h["g_main"], rel=0.005)
    assert figs["x_over_inp"] == pytest.approx(h["x_over_inp"], rel=0.005)
    # The divider's own op against the resistances of the other: one sense for both.
    assert figs["x_over_inp"] == pytest.approx(figs["r2_ohm"] / (figs["r1_ohm"] + figs["r2_ohm"]), rel=1e-4)


# --- the bench against the sizes file ---------------------------------------


def test_schematic_tt_against_hand(runs):
    """R1..R4 within 1 % of units * r_ohm; G within 0.5 % of 1.5.

    Caught: a wrong unit count or l in the schematic, a factor in the bench's
    current sense, R3 and R4 swapped (G = 3) or R4 shorted (G = 1).
    """
    figs = runs[1]["schematic"].result()
    counts = {n: SIZES["resistors"][n]["units"] for n in NETS}
    check_against_hand(figs, counts)
    assert figs["g_main"] == pytest.approx(1.5, rel=0.005)


def test_unequal_counts_each_resistor(runs):
    """Each resistor against its own count (4, 8, 3, 1 units).

    Caught: R1 and R2 (or R3 and R4) measured at each other's ports, which the
    design's R1 = R2 hides (R2/R1 would read 0.5 here, X/INP 1/3, G 4).
    """
    check_against_hand(runs[1]["unequal"].result(), UNEQUAL)


def test_extracted_tt(runs):
    """The layout's netlist, after its own extraction, against the hand values and the schematic (0.1 %)."""
    figs = runs[1]["extracted"].result()
    counts = {n: SIZES["resistors"][n]["units"] for n in NETS}
    check_against_hand(figs, counts)
    assert figs["g_main"] == pytest.approx(1.5, rel=0.005)
    sch = runs[1]["schematic"].result()
    for name in rr.FIGURES:
        assert figs[name] == pytest.approx(sch[name], rel=1e-3), name


def test_schematic_run_log_garbled(runs):
    """The real tt log, cut short or with a value garbled, fails the parser."""
    runs[1]["schematic"].result()
    log = next((runs[0] / "runs_sch").glob("rnet_dc-*/ngspice.log")).read_text()
    ok = rr.parse_log(log, rr.FIGURES, [27.0], "tt")
    assert set(ok) == set(rr.FIGURES)
    with pytest.raises(spice.SpiceError, match="r3_ohm missing"):
        rr.parse_log(log[:log.index("r3_ohm =")], rr.FIGURES, [27.0], "cut")
    garbled = "\n".join("g_main = 1.5.0x" if ln.startswith("g_main =") else ln for ln in log.splitlines())
    with pytest.raises(spice.SpiceError, match="g_main"):
        rr.parse_log(garbled, rr.FIGURES, [27.0], "garbled")
    with pytest.raises(spice.SpiceError, match="TEMP"):
        rr.parse_log(log, rr.FIGURES, [-40.0], "wrong temperature")


# --- the parser and the inputs, no ngspice ------------------------------------

LOG = """Circuit: * rnet_dc
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
r1_ohm = 2.997652e+05
r2_ohm = 2.997625e+05
"""


def test_parser_missing_figure():
    assert rr.parse_log(LOG, ["r1_ohm", "r2_ohm"], [27.0], "log")["r2_ohm"] == pytest.approx(299762.5)
    with pytest.raises(spice.SpiceError, match="r3_ohm missing"):
        rr.parse_log(LOG, ["r1_ohm", "r3_ohm"], [27.0], "log")


@pytest.mark.parametrize("bad, match", [
    (LOG.replace("2.997625e+05", "nan"), "not a number"),
    (LOG.replace("2.997625e+05", "2.99x"), "not a number"),
    (LOG.replace("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", ""), "TEMP"),
    (LOG + "Error: unknown subckt: xr inp x v0 out m ref 0 scamp_rnet\n", "unknown subckt"),
    ("", "TEMP"),
])
def test_parser_garbled(bad, match):
    with pytest.raises(spice.SpiceError, match=match):
        rr.parse_log(bad, ["r1_ohm", "r2_ohm"], [27.0], "log")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(rr.RnetError, match="missing"):
        rr.run_bench(tmp_path / "none.spice", corner("tt"), runs_dir=tmp_path)
    assert not list(tmp_path.iterdir())  # failed before any run


def test_port_order_fails(tmp_path):
    """A netlist whose ports come in another order would be driven at the wrong nets."""
    text = network(UNEQUAL, SIZES["device"], SIZES["unit"]["l_um"])
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(text.replace(".subckt scamp_rnet INP X", ".subckt scamp_rnet X INP"))
    with pytest.raises(rr.RnetError, match="ports"):
        rr.run_bench(swapped, corner("tt"), runs_dir=tmp_path)


@pytest.mark.parametrize("name, section, fets", [("ss", "hh", "ss"), ("ff", "ll", "ff")])
def test_composed_corner_is_kit_section_with_fets_swapped(name, section, fets):
    """ss (ff) with res and cap high (low): the kit's hh (ll) files, but the ss (ff) fet files."""
    c = corner(name)
    assert (c["res"], c["cap"]) == (("high", "high") if name == "ss" else ("low", "low"))
    lib = spice.kit_lib(SIZES["kit"])
    composed = [ln for ln in rr.corner_models(c, SIZES["kit"]).splitlines() if not ln.startswith("*")]
    kit = [f".include {lib.parent / ln.split()[1]}" if ln.startswith(".include") else ln
           for ln in rr.kit_section(SIZES["kit"], section)]
    as_kit = [ln.replace(f"parameters_fet_{fets}", "parameters_fet_tt").replace(f"corners/{fets}", "corners/tt")
              for ln in composed]
    assert as_kit == kit
    assert any(f"parameters_fet_{fets}.spice" in ln for ln in composed)


def test_corner_without_cap_fails(tmp_path):
    bad = tmp_path / "limits.toml"
    bad.write_text('[[corner]]\nname = "ss"\nprocess = "ss"\ntemp = -40\nres = "high"\n')
    with pytest.raises(rr.RnetError, match="res and cap"):
        rr.load_corners(bad)


def test_kit_tc_read_from_the_model():
    """The body's tc1 at nominal rs, -1.47e-3 - 5e-7 * 2000 = -2.47e-3/K, as the report's hand value uses it."""
    tc = rr.kit_tc(SIZES["kit"])
    assert tc["body_tc1"] == pytest.approx(-2.47e-3, rel=1e-6)
    assert (tc["body_tc2"], tc["body_tnom"], tc["head_tc1"], tc["head_tc2"]) == (2.7e-6, 25.0, -4.3e-4, -1.3e-5)
    assert rr.tc_factor(tc["body_tc1"], tc["body_tc2"], 25.0, -40.0) == pytest.approx(1 + 0.16055 + 0.0114075)
