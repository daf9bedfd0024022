import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
CHECK = REPO / "xschem" / "check_devices.py"
PDK_ROOT = os.environ.get("PDK_ROOT") or "/opt/pdk"
# the flags of the xschem line of xschem/xschem.mk
XSCHEM_FLAGS = ["-n", "-s", "-q", "-x", "--rcfile"]


def netlist(root, out, cell):
    """xschem/CELL.sch under root netlisted into out, sizes read from root/design."""
    home = out / "home"
    (home / ".xschem").mkdir(parents=True)   # xschem in batch exits 1 without it (xschem.mk)
    proc = subprocess.run(["xschem", *XSCHEM_FLAGS, str(root / "xschem/xschemrc"), "-o", str(out),
                           str(root / f"xschem/{cell}.sch")],
                          cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                          env=dict(os.environ, HOME=str(home), PDK_ROOT=PDK_ROOT), timeout=60)
    path = out / f"{cell}.spice"
    assert proc.returncode == 0 and path.exists() and path.stat().st_size > 0, proc.stdout + proc.stderr
    return path


def copied_design(tmp_path, cell, edit):
    """The xschem folder and an edited sizes file under tmp_path, as sizes.tcl finds them (../design)."""
    (tmp_path / "xschem").mkdir()
    for name in ("xschemrc", "sizes.tcl", f"{cell}.sch"):
        shutil.copy(REPO / "xschem" / name, tmp_path / "xschem" / name)
    data = json.loads((REPO / "design" / f"{cell}.sizes.json").read_text())
    edit(data)
    (tmp_path / "design").mkdir()
    path = tmp_path / "design" / f"{cell}.sizes.json"
    path.write_text(json.dumps(data, indent=1))
    return path


def run_check(sizes_path, netlist_path):
    return subprocess.run([sys.executable, str(CHECK), str(sizes_path), str(netlist_path)],
                          capture_output=True, text=True, timeout=30)


def assert_passes(proc):
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert "check_devices:" in proc.stdout and not proc.stderr, proc.stdout + proc.stderr


def assert_fails(proc, *named):
    assert proc.returncode == 1, proc.stdout + proc.stderr
    assert "check_devices:" not in proc.stdout, proc.stdout
    for text in named:
        assert text in proc.stderr, proc.stderr


def units(sizes, name):
    """Instance names of a device or capacitor of the sizes file."""
    entry = sizes["devices"].get(name) or sizes["capacitors"][name]
    count = entry["count"]
    return [f"X{name}"] if count == 1 else [f"X{name}_{k}" for k in range(1, count + 1)]


def expected(sizes, name):
    terminals = sizes["devices"][name]["terminals"]
    return " ".join(terminals[key] for key in "dgsb")


# Each netlist fault is an edit of the netlist xschem has just written, and the unit names come from the sizes
# file, so that no case goes stale when the cell is resized. Each edit asserts that it found what it edits.
def card_index(lines, name):
    hit = [i for i, line in enumerate(lines) if line.split()[:1] == [name]]
    assert len(hit) == 1, f"{len(hit)} cards {name}"
    return hit[0]


def edit_card(text, name, old, new):
    lines = text.splitlines()
    i = card_index(lines, name)
    lines[i], n = re.subn(old, new, lines[i])
    assert n == 1, f"{name}: {old} found {n} times"
    return "\n".join(lines) + "\n"


def drop_card(text, name):
    lines = text.splitlines()
    del lines[card_index(lines, name)]
    return "\n".join(lines) + "\n"


def copy_card(text, name, new_name):
    lines = text.splitlines()
    i = card_index(lines, name)
    lines.insert(i + 1, new_name + lines[i][len(name):])
    return "\n".join(lines) + "\n"


def nodes_of(text, name, count):
    lines = text.splitlines()
    return lines[card_index(lines, name)].split()[1:1 + count]


def set_nodes(text, name, nodes):
    lines = text.splitlines()
    i = card_index(lines, name)
    words = lines[i].split()
    lines[i] = " ".join([words[0], *nodes, *words[1 + len(nodes):]])
    return "\n".join(lines) + "\n"


def scale_param(text, name, key, factor):
    lines = text.splitlines()
    value = float(re.search(rf"\b{key}=(\S+)", lines[card_index(lines, name)]).group(1))
    return edit_card(text, name, rf"\b{key}=\S+", f"{key}={value * factor:.12g}")


def swap_drain_source(text, name):
    drain, gate, source, body = nodes_of(text, name, 4)
    assert drain != source
    return set_nodes(text, name, [source, gate, drain, body])
