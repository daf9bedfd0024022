import json
import sys
from pathlib import Path

from check_netlist import parse_instance, read_cards

USAGE = "usage: python3 xschem/check_top.py design build/netlist/scamp.spice"
CELL = "scamp"
PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "REF", "SD", "ISP", "ISN"]
# the cell of each instance, and the net of scamp on each port of that cell
INSTANCES = {
    "xbias": ("scamp_bias", {
        "VDD": "VDD", "VSS": "VSS", "VBN_ADD": "vbn_add", "VBP_ADD": "vbp_add", "VCN_ADD": "vcn_add",
        "VCP_ADD": "vcp_add", "VBN_MAIN": "vbn_main", "VBP_MAIN": "vbp_main", "VCN_MAIN": "vcn_main",
        "VCP_MAIN": "vcp_main", "VBN_OUT": "vbn_out", "VBP_OUT": "vbp_out", "VBF_ADD": "vbf_add"}),
    "xadd": ("scamp_add", {
        "VDD": "VDD", "VSS": "VSS", "INP": "INP", "INN": "INN", "V0": "V0", "REF": "REF",
        "VBN": "vbn_add", "VBP": "vbp_add", "VCN": "vcn_add", "VCP": "vcp_add", "VBF": "vbf_add"}),
    "xmain": ("scamp_main", {
        "VDD": "VDD", "VSS": "VSS", "INP": "X", "INN": "M", "OUT": "OUT", "REF": "REF",
        "VBN": "vbn_main", "VBP": "vbp_main", "VCP": "vcp_main", "VBNO": "vbn_out", "VBPO": "vbp_out",
        "SD": "SD", "ISP": "ISP", "ISN": "ISN"}),
    "xrnet": ("scamp_rnet", {
        "INP": "INP", "X": "X", "V0": "V0", "OUT": "OUT", "M": "M", "REF": "REF", "VSS": "VSS"}),
}


def expected_nodes(design, cell, nets):
    """The nets of an instance of cell in the port order of its sizes file."""
    path = design / f"{cell}.sizes.json"
    ports = json.loads(path.read_text())["ports"]
    if not isinstance(ports, list) or not all(isinstance(p, str) for p in ports):
        raise TypeError(f"ports of {path} is no list of names: {ports!r}")
    errors = [f"{cell}: port {p} of {path} has no net in the table of check_top.py" for p in ports if p not in nets]
    errors += [f"{cell}: the table of check_top.py wires port {p}, which {path} does not list"
               for p in nets if p not in ports]
    return [nets.get(p, "?") for p in ports], errors


def split_top(cards):
    """Ports and body of the one .subckt scamp, and an error for every card outside it."""
    errors = []
    for card in cards:
        if card[0].lower() == ".subckt" and (len(card) < 2 or card[1] != CELL):
            name = card[1] if len(card) > 1 else "no name"
            errors.append(f".subckt {name}: the cells are netlisted apart, a second definition is not allowed")
    starts = [i for i, c in enumerate(cards) if c[0].lower() == ".subckt" and c[1:2] == [CELL]]
    if len(starts) != 1:
        return None, None, errors + [f"{len(starts)} .subckt {CELL} cards, expected 1"]
    start = starts[0]
    end = next((j for j in range(start + 1, len(cards)) if cards[j][0].lower() == ".ends"), None)
    if end is None:
        return None, None, errors + [f".subckt {CELL} has no .ends"]
    for card in cards[:start] + cards[end + 1:]:
        errors.append(f"{' '.join(card)}: a card outside .subckt {CELL}")
    return cards[start][2:], cards[start + 1:end], errors


def check(design, netlist_path):
    want = {}
    errors = []
    for name, (cell, nets) in INSTANCES.items():
        nodes, problems = expected_nodes(design, cell, nets)
        want[name] = (cell, nodes)
        errors += problems

    ports, body, problems = split_top(read_cards(netlist_path))
    errors += problems
    if body is None:
        return errors
    if ports != PORTS:
        errors.append(f"{CELL}: ports {' '.join(ports)}, expected {' '.join(PORTS)}")

    seen = set()
    for card in body:
        name = card[0]
        if name not in want:
            errors.append(f"{name}: no instance of the table of check_top.py")
            continue
        if name in seen:
            errors.append(f"{name}: more than one card")
            continue
        seen.add(name)
        cell, nodes = want[name]
        got_nodes, model, params = parse_instance(card)
        if model != cell:
            errors.append(f"{name}: subcircuit {model}, expected {cell}")
        if got_nodes != nodes:
            errors.append(f"{name}: nets {' '.join(got_nodes)}, expected {' '.join(nodes)}")
        if params:
            # Any parameter fails, m=1 included, because the cells take none and ngspice can drop m= silently.
            errors.append(f"{name}: parameters {' '.join(f'{k}={v}' for k, v in params.items())}, "
                          "a cell is placed without any")
    for name in want.keys() - seen:
        errors.append(f"{name}: missing from the netlist")

    if not errors:
        placed = ", ".join(f"{name} {cell}" for name, (cell, _) in want.items())
        print(f"check_top: {netlist_path}: .subckt {CELL} {' '.join(PORTS)} with {placed}, "
              f"nets as in check_top.py on the ports of {design}")
    return errors


def main(argv):
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    design, netlist_path = Path(argv[1]), Path(argv[2])
    try:
        errors = check(design, netlist_path)
    except (OSError, ValueError, KeyError, TypeError) as exc:
        print(f"check_top: {design}, {netlist_path}: cannot read: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    for e in errors:
        print(f"check_top: {netlist_path}: {e}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
