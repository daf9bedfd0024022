import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SIZES = REPO / "design" / "scamp_rnet.sizes.json"
CHECK = REPO / "xschem" / "check_netlist.py"
PDK_ROOT = os.environ.get("PDK_ROOT") or "/opt/pdk"
# The flags of the xschem line of xschem/xschem.mk; test_xschem_command_as_in_makefile keeps them in step.
XSCHEM_FLAGS = ["-n", "-s", "-q", "-x", "--rcfile"]
XSCHEM_MK_LINE = "$(XSCHEM) -n -s -q -x --rcfile $(XSCHEM_RC) -o $(@D) $<"


@pytest.fixture(scope="module")
def sizes():
    return json.loads(SIZES.read_text())


@pytest.fixture(scope="module")
def fresh_netlist(tmp_path_factory):
    """xschem/scamp_rnet.sch netlisted now, as `make netlists` does, into a temporary folder."""
    out = tmp_path_factory.mktemp("netlist")
    home = out / "home"
    (home / ".xschem").mkdir(parents=True)   # xschem in batch exits 1 without it (xschem.mk)
    proc = subprocess.run(["xschem", *XSCHEM_FLAGS, str(REPO / "xschem/xschemrc"), "-o", str(out),
                           str(REPO / "xschem/scamp_rnet.sch")],
                          cwd=REPO, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                          env=dict(os.environ, HOME=str(home), PDK_ROOT=PDK_ROOT), timeout=60)
    netlist = out / "scamp_rnet.spice"
    assert proc.returncode == 0 and netlist.stat().st_size > 0, proc.stdout + proc.stderr
    return netlist


def run_check(sizes_path, netlist_path):
    return subprocess.run([sys.executable, str(CHECK), str(sizes_path), str(netlist_path)],
                          capture_output=True, text=True, timeout=30)


def assert_fails(proc, *named):
    assert proc.returncode == 1, proc.stdout + proc.stderr
    assert "check_netlist:" not in proc.stdout, proc.stdout   # no pass line
    for text in named:
        assert text in proc.stderr, proc.stderr


def write_case(tmp_path, name, text, how):
    """A fault netlist, its first line saying what it is."""
    path = tmp_path / f"{name}.spice"
    path.write_text(f"* case {name}: the fresh xschem netlist of scamp_rnet with {how}\n{text}")
    return path


# Each netlist fault is an edit of the netlist xschem has just written, so no case goes stale when the design is
# resized. Each edit asserts that it found what it edits.
def _units(lines, res):
    return [i for i, line in enumerate(lines) if line.split()[:1] and line.split()[0].startswith(f"X{res}_")]


def _last_unit(lines, res, b):
    """Index of the unit of res that ends on its port b (the chain's last unit)."""
    last = [i for i in _units(lines, res) if b in lines[i].split()[1:3]]
    assert len(last) == 1, f"{res}: {len(last)} units on {b}"
    return last[0]


def drop_unit(text, sizes, res):
    """One unit fewer: the chain's last unit goes, the unit before it takes port b."""
    lines = text.splitlines()
    b = sizes["resistors"][res]["b"]
    i = _last_unit(lines, res, b)
    inner = next(n for n in lines[i].split()[1:3] if n != b)
    prev = [j for j in _units(lines, res) if j != i and inner in lines[j].split()[1:3]]
    assert len(prev) == 1, f"{res}: {len(prev)} units on {inner}"
    words = lines[prev[0]].split()
    words[1:3] = [b if n == inner else n for n in words[1:3]]
    lines[prev[0]] = " ".join(words)
    del lines[i]
    return "\n".join(lines) + "\n"


def add_unit(text, sizes, res):
    """One unit more: a copy of the chain's last unit between a new net and port b."""
    lines = text.splitlines()
    b = sizes["resistors"][res]["b"]
    i = _last_unit(lines, res, b)
    words = lines[i].split()
    extra = f"{res.lower()}_extra"
    lines[i] = " ".join([words[0]] + [extra if n == b else n for n in words[1:3]] + words[3:])
    lines.insert(i + 1, " ".join([f"X{res}_extra", extra, b] + words[3:]))
    return "\n".join(lines) + "\n"


def edit_card(text, name, old, new):
    """Replace one word pattern in the card of instance name (the pattern must be there once)."""
    lines = text.splitlines()
    hit = [i for i, line in enumerate(lines) if line.split()[:1] == [name]]
    assert len(hit) == 1, f"{len(hit)} cards {name}"
    new_line, n = re.subn(old, new, lines[hit[0]])
    assert n == 1, f"{name}: {old} found {n} times in {lines[hit[0]]}"
    lines[hit[0]] = new_line
    return "\n".join(lines) + "\n"


def drop_dummy(text, sizes):
    lines = text.splitlines()
    hit = [i for i, line in enumerate(lines) if line.split()[1:4] == [sizes["substrate"]] * 3]
    assert hit, "no dummy"
    del lines[hit[0]]
    return "\n".join(lines) + "\n"


def swap_ports(text, sizes):
    first, second = sizes["ports"][:2]
    lines = text.splitlines()
    hit = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt ")]
    assert len(hit) == 1
    words = lines[hit[0]].split()
    assert words[2:4] == [first, second], words
    words[2:4] = [second, first]
    lines[hit[0]] = " ".join(words)
    return "\n".join(lines) + "\n"


def shift_l(text, sizes, delta):
    l_um = sizes["unit"]["l_um"]
    return edit_card(text, "XR2_3", rf"\bL={re.escape(str(l_um))}(?=\s|$)", f"L={l_um + delta:.4f}")


# real netlist
def test_xschem_command_as_in_makefile():
    assert XSCHEM_MK_LINE in (REPO / "xschem/xschem.mk").read_text()


def test_real_netlist_passes(fresh_netlist, sizes):
    proc = run_check(SIZES, fresh_netlist)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    counts = ", ".join(f"{res} {r['units']}" for res, r in sizes["resistors"].items())
    assert f"{counts} units" in proc.stdout


def test_l_written_with_trailing_zero_passes(fresh_netlist, sizes, tmp_path):
    """Inside the L limit: the same number spelt 33.8200 is the same L."""
    l_um = sizes["unit"]["l_um"]
    text = fresh_netlist.read_text().replace(f"L={l_um} ", f"L={l_um:.4f} ")
    assert f"L={l_um:.4f} " in text
    assert run_check(SIZES, write_case(tmp_path, "l_trailing_zero", text, "L spelt with four decimals")).returncode == 0


# netlist faults
FAULTS = {
    # name: (edit, how, [messages it must print]); n(res) is the unit count of the sizes file.
    "r1_one_too_few": (lambda t, s: drop_unit(t, s, "R1"), "R1 one unit short",
                       lambda n: [f"R1 (INP to X): {n('R1') - 1} units in the netlist, {n('R1')} in"]),
    "r1_one_too_many": (lambda t, s: add_unit(t, s, "R1"), "R1 one unit long",
                        lambda n: [f"R1 (INP to X): {n('R1') + 1} units in the netlist, {n('R1')} in"]),
    "r3_one_too_few": (lambda t, s: drop_unit(t, s, "R3"), "R3 one unit short",
                       lambda n: [f"R3 (M to REF): {n('R3') - 1} units in the netlist, {n('R3')} in"]),
    "r3_one_too_many": (lambda t, s: add_unit(t, s, "R3"), "R3 one unit long",
                        lambda n: [f"R3 (M to REF): {n('R3') + 1} units in the netlist, {n('R3')} in"]),
    "dummy_missing": (drop_dummy, "one dummy deleted",
                      lambda n: [f"dummies: {n('D') - 1} in the netlist, {n('D')} in the arrays"]),
    "l_plus_10nm": (lambda t, s: shift_l(t, s, +0.01), "L of XR2_3 0.01 um long",
                    lambda n: ["XR2_3: L=", "sizes file says l_um="]),
    "l_minus_10nm": (lambda t, s: shift_l(t, s, -0.01), "L of XR2_3 0.01 um short",
                     lambda n: ["XR2_3: L=", "sizes file says l_um="]),
    "mult_2": (lambda t, s: edit_card(t, "XR1_2", r"\bmult=1\b", "mult=2"), "mult=2 on XR1_2",
               lambda n: ["XR1_2: mult=2"]),
    "m_2": (lambda t, s: edit_card(t, "XR4_1", r"\bm=1\b", "m=2"), "m=2 on XR4_1",
            lambda n: ["XR4_1: m=2"]),
    "wrong_model": (lambda t, s: edit_card(t, "XR3_1", re.escape(s["device"]), "sky130_fd_pr__res_xhigh_po_0p69"),
                    "XR3_1 of model res_xhigh_po_0p69",
                    lambda n: ["XR3_1: model sky130_fd_pr__res_xhigh_po_0p69, sizes file says"]),
    "ports_out_of_order": (swap_ports, "the first two ports swapped on the .subckt card",
                           lambda n: ["scamp_rnet: ports X INP "]),
    "truncated_no_ends": (lambda t, s: t[: len(t) // 2], "the text cut in half (no .ends)",
                          lambda n: [".subckt scamp_rnet has no .ends"]),
    "empty": (lambda t, s: "", "no text at all", lambda n: ["0 .subckt scamp_rnet cards"]),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_netlist_fault_fails(fault, fresh_netlist, sizes, tmp_path):
    edit, how, messages = FAULTS[fault]
    text = fresh_netlist.read_text()
    faulty = edit(text, sizes)
    assert faulty != text

    def n(res):
        if res == "D":
            return sum(a["order"].count("D") for a in sizes["arrays"])
        return sizes["resistors"][res]["units"]

    assert_fails(run_check(SIZES, write_case(tmp_path, fault, faulty, how)), *messages(n))


# The R1/R2 swap at X shows only with unequal counts: the committed cases (R1 < R2 and R1 > R2) each pass with
# their own sizes file and fail with the other.
SWAP = ("rnet_r1_5_r2_7", "rnet_r1_7_r2_5")


@pytest.mark.parametrize("sizes_case", SWAP)
@pytest.mark.parametrize("netlist_case", SWAP)
def test_r1_r2_swap_at_x(sizes_case, netlist_case):
    proc = run_check(CASES / f"{sizes_case}.sizes.json", CASES / f"{netlist_case}.spice")
    if sizes_case == netlist_case:
        assert proc.returncode == 0, proc.stdout + proc.stderr
        return
    want = json.loads((CASES / f"{sizes_case}.sizes.json").read_text())["resistors"]
    got = json.loads((CASES / f"{netlist_case}.sizes.json").read_text())["resistors"]
    assert want["R1"]["units"] != got["R1"]["units"]
    assert_fails(proc, f"R1 (INP to X): {got['R1']['units']} units in the netlist, {want['R1']['units']} in",
                 f"R2 (X to V0): {got['R2']['units']} units in the netlist, {want['R2']['units']} in")


# bad inputs and sizes faults
def test_missing_netlist_fails(tmp_path):
    missing = tmp_path / "no_such.spice"
    assert_fails(run_check(SIZES, missing), str(missing))


def test_missing_sizes_fails(fresh_netlist, tmp_path):
    missing = tmp_path / "no_such.sizes.json"
    assert_fails(run_check(missing, fresh_netlist), str(missing))


def _sizes_edit(tmp_path, edit):
    data = json.loads(SIZES.read_text())
    edit(data)
    path = tmp_path / "case.sizes.json"
    path.write_text(json.dumps(data))
    return path


SIZES_FAULTS = {
    # The netlist stays the fresh one; the sizes file is edited. An unreadable file is named with the
    # exception that stopped the check.
    "truncated": (None, ["cannot read: JSONDecodeError"]),
    "no_unit_l_um": (lambda d: d["unit"].pop("l_um"), ["cannot read: KeyError", "'l_um'"]),
    "l_um_plus_10nm": (lambda d: d["unit"].update(l_um=d["unit"]["l_um"] + 0.01), ["sizes file says l_um="]),
    "w_um_plus_10nm": (lambda d: d["unit"].update(w_um=d["unit"]["w_um"] + 0.01), ["does not carry unit w_um="]),
    "w_um_nan": (lambda d: d["unit"].update(w_um=float("nan")), ["does not carry unit w_um=nan"]),
    "r1_units_past_arrays": (lambda d: d["resistors"]["R1"].update(units=d["resistors"]["R1"]["units"] + 1),
                             ["R1: ", "positions in the arrays"]),
}


@pytest.mark.parametrize("fault", SIZES_FAULTS)
def test_sizes_fault_fails(fault, fresh_netlist, tmp_path):
    edit, messages = SIZES_FAULTS[fault]
    if edit is None:
        text = SIZES.read_text()
        path = tmp_path / "case.sizes.json"
        path.write_text(text[: len(text) // 2])
    else:
        path = _sizes_edit(tmp_path, edit)
    assert_fails(run_check(path, fresh_netlist), *messages)
