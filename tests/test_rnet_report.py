import json
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from lizampsizer.report import rnet as rr
from lizampsizer import runs, spice

REPO = Path(__file__).resolve().parents[1]
SIZES = json.loads((REPO / "design" / "scamp_rnet.sizes.json").read_text())
PORTS = SIZES["ports"]
NETS = {"R1": ("INP", "X"), "R2": ("X", "V0"), "R3": ("M", "REF"), "R4": ("OUT", "M")}
# Unequal counts tell each resistor apart: with the design's R1 = R2 a swap of R1 and R2 changes no figure.
UNEQUAL = {"R1": 4, "R2": 8, "R3": 3, "R4": 1}


def corner(name):
    return next(c for c in runs.corners_of(rr.LIMITS) if c["name"] == name)


def network(counts, device, l_um, ports=PORTS):
    """scamp_rnet of the given unit counts in the schematic's convention (units in series, a to b)."""
    lines = [f".subckt scamp_rnet {' '.join(ports)}"]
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


def own_project(root, netlist_text):
    """A configuration of scamp_rnet alone whose schematic is the netlist given, with the bench and limits as here."""
    (root / "signoff").mkdir(parents=True)
    (root / "benches").mkdir()
    shutil.copy(REPO / rr.LIMITS, root / rr.LIMITS)
    shutil.copy(REPO / "benches" / "rnet_dc.sp", root / "benches" / "rnet_dc.sp")
    if netlist_text is not None:
        (root / "network.spice").write_text(netlist_text)
    config = Path("signoff/network.toml")
    (root / config).write_text('include = "signoff/scamp.limits.toml"\n\n[library]\ncells = ["scamp_rnet"]\n'
                               'layout = ""\nschematic = "network.spice"\n\n'
                               '[[bench]]\nname = "rnet_dc"\ndeck = "benches/rnet_dc.sp"\n')
    return config


@pytest.fixture(scope="module")
def sims(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("rnet_report")
    tt = corner("tt")
    device, l_um = SIZES["device"], SIZES["unit"]["l_um"]
    unequal = own_project(tmp / "unequal", network(UNEQUAL, device, l_um))
    swapped = own_project(tmp / "swapped", network(UNEQUAL, device, l_um, ["X", "INP", *PORTS[2:]]))
    missing = own_project(tmp / "missing", None)
    jobs = {
        "schematic": (rr.CONFIG, "schematic", tmp / "sch", REPO),
        "extracted": (rr.CONFIG, "extracted", tmp / "ext", REPO),
        "unequal": (unequal, "schematic", Path("out"), tmp / "unequal"),
        "swapped": (swapped, "schematic", Path("out"), tmp / "swapped"),
        "missing": (missing, "schematic", Path("out"), tmp / "missing"),
    }
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {key: pool.submit(rr.run_sim, config, tt, net, out, PORTS, root=root)
                   for key, (config, net, out, root) in jobs.items()}
        done = {key: f.exception() or f.result() for key, f in futures.items()}
    return tmp, done


def figures(sims, key):
    result = sims[1][key]
    if isinstance(result, BaseException):
        raise result
    return result


def check_against_hand(figs, counts):
    h = hand(counts)
    for name in ("r1_ohm", "r2_ohm", "r3_ohm", "r4_ohm"):
        assert figs[name] == pytest.approx(h[name], rel=0.01), name
    assert figs["r2_over_r1"] == pytest.approx(h["r2_over_r1"], rel=0.005)
    assert figs["g_main"] == pytest.approx(h["g_main"], rel=0.005)
    assert figs["x_over_inp"] == pytest.approx(h["x_over_inp"], rel=0.005)
    # the divider's own op against the resistances of the other: one sense for both
    assert figs["x_over_inp"] == pytest.approx(figs["r2_ohm"] / (figs["r1_ohm"] + figs["r2_ohm"]), rel=1e-4)


# the bench through signoff sim

def test_schematic_tt_against_hand(sims):
    """Catches a wrong unit count or l in the schematic, a factor in the current sense, R3 and R4 swapped (G = 3)."""
    figs = figures(sims, "schematic")
    check_against_hand(figs, {n: SIZES["resistors"][n]["units"] for n in NETS})
    assert figs["g_main"] == pytest.approx(1.5, rel=0.005)


def test_unequal_counts_each_resistor(sims):
    """Catches R1 and R2 (or R3 and R4) measured at each other's ports, which the design's R1 = R2 hides."""
    check_against_hand(figures(sims, "unequal"), UNEQUAL)


def test_extracted_tt(sims):
    """The layout as signoff extracts it, against the hand values and the schematic (0.1 %)."""
    figs = figures(sims, "extracted")
    check_against_hand(figs, {n: SIZES["resistors"][n]["units"] for n in NETS})
    sch = figures(sims, "schematic")
    for name in rr.FIGURES:
        assert figs[name] == pytest.approx(sch[name], rel=1e-3), name


def test_swapped_ports_fail(sims):
    """A schematic whose ports come in another order would be driven at the wrong nets; signoff sim runs it."""
    with pytest.raises(runs.RunError, match="ports X INP"):
        figures(sims, "swapped")


def test_missing_schematic_fails(sims):
    with pytest.raises(spice.SpiceError, match="exit code 1: .*there is no file network.spice"):
        figures(sims, "missing")


def fake_signoff(monkeypatch, sims, out, log_edit):
    """signoff sim as a stand-in that prints the real tt line and leaves the real run folder, its log edited."""
    figures(sims, "schematic")
    real = sims[0] / "sch" / "spec" / "rnet_dc" / "tt"
    run_dir = out / "spec" / "rnet_dc" / "tt"
    shutil.copytree(real, run_dir)
    log_edit(run_dir / "run.log")
    printed = ", ".join(f"{f}={v:.5g}" for f, v in figures(sims, "schematic").items())

    def run(cmd, **kwargs):
        return runs.subprocess.CompletedProcess(cmd, 0, stdout=f"rnet_dc tt: {printed}\n", stderr="")
    monkeypatch.setattr(runs.subprocess, "run", run)


def test_stand_in_run_reads_its_log(sims, tmp_path, monkeypatch):
    fake_signoff(monkeypatch, sims, tmp_path / "out", lambda log: None)
    assert rr.run_sim(rr.CONFIG, corner("tt"), "schematic", tmp_path / "out", PORTS) == figures(sims, "schematic")


def test_run_without_log_fails(sims, tmp_path, monkeypatch):
    fake_signoff(monkeypatch, sims, tmp_path / "out", lambda log: log.unlink())
    with pytest.raises(runs.RunError, match="no log"):
        rr.run_sim(rr.CONFIG, corner("tt"), "schematic", tmp_path / "out", PORTS)


def test_run_without_folder_fails(tmp_path, monkeypatch):
    """A signoff sim that exits 0 but leaves no run folder fails, naming the folder."""
    def run(cmd, **kwargs):
        return runs.subprocess.CompletedProcess(cmd, 0, stdout="", stderr="")
    monkeypatch.setattr(runs.subprocess, "run", run)
    with pytest.raises(runs.RunError, match="no run folder .*spec/rnet_dc/tt .nothing printed."):
        rr.run_sim(rr.CONFIG, corner("tt"), "schematic", tmp_path / "out", PORTS)


def test_log_of_another_run_fails(sims, tmp_path, monkeypatch):
    """A log whose R3 reads twice the printed figure (another run's, or a bench that changed) fails."""
    def double_r3(log):
        lines = log.read_text().splitlines()
        lines = [f"r3_ohm = {2 * float(ln.split('=')[1]):.10e}" if ln.startswith("r3_ohm =") else ln for ln in lines]
        log.write_text("\n".join(lines) + "\n")
    fake_signoff(monkeypatch, sims, tmp_path / "out", double_r3)
    with pytest.raises(runs.RunError, match="r3_ohm printed"):
        rr.run_sim(rr.CONFIG, corner("tt"), "schematic", tmp_path / "out", PORTS)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no corner nocorner"):
        rr.run_sim(rr.CONFIG, {"name": "nocorner", "temp": 27}, "schematic", tmp_path / "out", PORTS)


def test_unknown_netlist_kind_fails(tmp_path):
    with pytest.raises(rr.RnetError, match="netlist 'layout'"):
        rr.run_sim(rr.CONFIG, corner("tt"), "layout", tmp_path / "out", PORTS)


def test_run_log_garbled(sims):
    """The real tt log, cut short, with a value garbled or at another temperature, fails the parser."""
    figures(sims, "schematic")
    log = (sims[0] / "sch" / "spec" / "rnet_dc" / "tt" / "run.log").read_text()
    assert set(runs.read_log(log, rr.FIGURES, [27.0], "tt")) == set(rr.FIGURES)
    with pytest.raises(spice.SpiceError, match="r3_ohm missing"):
        runs.read_log(log[:log.index("r3_ohm =")], rr.FIGURES, [27.0], "cut")
    garbled = "\n".join("g_main = 1.5.0x" if ln.startswith("g_main =") else ln for ln in log.splitlines())
    with pytest.raises(spice.SpiceError, match="g_main"):
        runs.read_log(garbled, rr.FIGURES, [27.0], "garbled")
    with pytest.raises(spice.SpiceError, match="TEMP"):
        runs.read_log(log, rr.FIGURES, [-40.0], "wrong temperature")


# what signoff sim prints

PRINTED = ("Note: something\n"
           "rnet_dc tt: r1_ohm=2.9976e+05, r2_ohm=2.9976e+05, r3_ohm=99920, r4_ohm=49962, r2_over_r1=0.99999,"
           " g_main=1.5, x_over_inp=0.50001\n"
           "Not a sign-off. Schematic of scamp_rnet; runs in build/x/spec\n")


# the figures of PRINTED as the run's log would hold them
LOGGED = {"r1_ohm": 2.9976e5, "r2_ohm": 2.9976e5, "r3_ohm": 99920.0, "r4_ohm": 49962.0, "r2_over_r1": 0.99999,
          "g_main": 1.5, "x_over_inp": 0.50001}


def test_printed_figures_read():
    got = runs.printed_figures(PRINTED, rr.BENCH, "tt", "sim")
    assert set(got) == set(rr.FIGURES)
    assert got["r3_ohm"] == "99920" and got["g_main"] == "1.5"
    runs.check_agree(got, LOGGED, "sim")


@pytest.mark.parametrize("text, error, match", [
    (PRINTED.replace(" r3_ohm=99920,", ""), spice.SpiceError, "as printed: figure r3_ohm missing"),
    (PRINTED.replace("r3_ohm=99920", "r3_ohm=99.9x"), spice.SpiceError, "r3_ohm = 99.9x is not a number"),
    (PRINTED.replace("r3_ohm=99920", "r3_ohm=nan"), spice.SpiceError, "not a number"),
    (PRINTED.replace("r3_ohm=99920", "r3_ohm 99920"), runs.RunError, "no figure"),
    (PRINTED.replace("rnet_dc tt:", "rnet_dc ss:"), runs.RunError, "0 lines"),
    (PRINTED + PRINTED.splitlines()[1] + "\n", runs.RunError, "2 lines"),
    ("", runs.RunError, "0 lines"),
])
def test_printed_figures_garbled(text, error, match):
    with pytest.raises(error, match=match):
        runs.check_agree(runs.printed_figures(text, rr.BENCH, "tt", "sim"), LOGGED, "sim")


def test_printed_against_log():
    """Five printed digits agree with the log's ten; a figure off by just over 1e-4 or by a factor 2 fails."""
    logged = {"r1_ohm": 299762.54096}
    runs.check_agree({"r1_ohm": "2.9976e+05"}, logged, "sim")
    runs.check_agree({"r1_ohm": repr(299762.54096 * (1 + 0.99e-4))}, logged, "sim")
    for printed in (299762.54096 * (1 + 1.01e-4), 299762.54096 * (1 - 1.01e-4), 2 * 299762.54096):
        with pytest.raises(runs.RunError, match="r1_ohm printed"):
            runs.check_agree({"r1_ohm": repr(printed)}, logged, "sim")


def test_ports_of_the_simulated_netlist(tmp_path):
    cells = tmp_path / "cells.spice"
    with pytest.raises(runs.RunError, match="missing"):
        runs.check_ports(cells, rr.CELL, PORTS)
    text = network(UNEQUAL, SIZES["device"], SIZES["unit"]["l_um"])
    cells.write_text(text)
    runs.check_ports(cells, rr.CELL, PORTS)
    cells.write_text(text + text)
    with pytest.raises(runs.RunError, match="2 definitions"):
        runs.check_ports(cells, rr.CELL, PORTS)
    cells.write_text(text.replace("REF VSS", "VSS REF"))
    with pytest.raises(runs.RunError, match="ports"):
        runs.check_ports(cells, rr.CELL, PORTS)


# corners and the crossings file

def test_crossings_are_the_configs_and_change_one_thing():
    """Each crossing differs from its fet corner in the supply, the temperature or the res and cap, not more."""
    spec = {c["process"]: c for c in runs.corners_of(rr.LIMITS)}
    crossings = runs.corners_of(rr.CROSSINGS_CONFIG)
    assert [c["name"] for c in crossings] == ["ss_cold_3v6", "ss_hot_3v0", "ff_hot_3v0", "ss_res_low", "ff_res_high"]
    for c in crossings:
        base = spec[c["process"]]
        moved = [k for k in ("vdd", "temp", "res") if c.get(k) != base.get(k)]
        assert len(moved) == 1, (c["name"], moved)
        assert c.get("cap") == c.get("res")


def test_corners_file_faults(tmp_path):
    bad = tmp_path / "limits.toml"
    bad.write_text('[[corner]]\nname = "ss"\nprocess = "ss"\n')
    with pytest.raises(runs.RunError, match="has no temp"):
        runs.corners_of(bad, root=tmp_path)
    bad.write_text('kind = "analog"\n')
    with pytest.raises(runs.RunError, match="no \\[\\[corner\\]\\]"):
        runs.corners_of(bad, root=tmp_path)
    bad.write_text("[[corner]\n")
    with pytest.raises(runs.RunError):
        runs.corners_of(bad, root=tmp_path)
    with pytest.raises(runs.RunError):
        runs.corners_of(tmp_path / "none.toml", root=tmp_path)


def crossing_results(corners):
    return {(c["name"], net): {f: 1.0 + i + k / 10 for k, f in enumerate(rr.FIGURES)}
            for i, c in enumerate(corners) for net in rr.NETLISTS}


def test_crossings_file_round_trip(tmp_path):
    crossings = runs.corners_of(rr.CROSSINGS_CONFIG)
    results = crossing_results(crossings)
    path = tmp_path / "crossings.csv"
    rr.write_crossings(path, results)
    assert rr.read_crossings(path, crossings) == results


def test_committed_crossings_file_reads():
    got = rr.read_crossings(rr.CROSSINGS_CSV, runs.corners_of(rr.CROSSINGS_CONFIG))
    assert all(f["g_main"] == pytest.approx(1.5, rel=1e-3) for f in got.values())


@pytest.mark.parametrize("edit, match", [
    (lambda t: "", "header missing"),
    (lambda t: t.replace("r1_ohm,", "r1,"), "header"),
    (lambda t: "\n".join(ln for ln in t.splitlines() if not ln.startswith("ss_hot_3v0,extracted")), "missing"),
    (lambda t: t + t.splitlines()[2] + "\n", "stands twice"),
    (lambda t: t.replace("ss_res_low,schematic,4.0", "ss_res_low,schematic,4.0x"), "not a number"),
    (lambda t: t.replace("ss_res_low,schematic,4.0,", "ss_res_low,schematic,"), "fields"),
    (lambda t: t + "tt,schematic" + ",1.0" * len(rr.FIGURES) + "\n", "not crossings"),
])
def test_crossings_file_garbled(tmp_path, edit, match):
    crossings = runs.corners_of(rr.CROSSINGS_CONFIG)
    path = tmp_path / "crossings.csv"
    rr.write_crossings(path, crossing_results(crossings))
    path.write_text(edit(path.read_text()))
    with pytest.raises((rr.RnetError, spice.SpiceError), match=match):
        rr.read_crossings(path, crossings)


def test_crossings_file_missing(tmp_path):
    with pytest.raises(runs.RunError, match="make rnet-crossings"):
        rr.read_crossings(tmp_path / "none.csv", runs.corners_of(rr.CROSSINGS_CONFIG))


# the report's judgements

@pytest.mark.parametrize("g, inside", [
    ([1.471, 1.529], True),
    ([1.469, 1.5], False),
    ([1.5, 1.469], False),
    ([1.531, 1.5], False),
    ([1.5, 1.531], False),
])
def test_gain_line_against_the_row(g, inside):
    line = rr._gain_line(g, 1.47, 1.53, "corners")
    assert ("OUTSIDE" not in line) == inside
    assert f"{min(g):.5f} to {max(g):.5f}" in line
