import json
import math
import re
import sys

from check_netlist import chains, parse_instance, read_cards, subckt_body

USAGE = "usage: python3 xschem/check_devices.py design/CELL.sizes.json build/netlist/CELL.spice"
RELATIVE_TOLERANCE = 1e-6
# drain, gate, source and body of the core and start-up
TERMINALS = {
    "MN1": ("NA", "NR", "VSS", "VSS"),
    "MN2": ("PD", "NA", "NR", "VSS"),
    "MP1": ("NA", "PD", "VDD", "VDD"),
    "MP2": ("PD", "PD", "VDD", "VDD"),
    "MS1": ("NA", "SU", "VDD", "VDD"),
    "MSP": ("SU", "PD", "VDD", "VDD"),
}
# the same for each branch device, {b} standing for the branch in capitals
BRANCH_TERMINALS = {
    "MPN": ("VBN_{b}", "PD", "VDD", "VDD"),
    "MNB": ("VBN_{b}", "VBN_{b}", "VSS", "VSS"),
    "MNP": ("VBP_{b}", "VBN_{b}", "VSS", "VSS"),
    "MPB": ("VBP_{b}", "VBP_{b}", "VDD", "VDD"),
    "MPC": ("VCN_{b}", "PD", "VDD", "VDD"),
    "MNC": ("VCN_{b}", "VCN_{b}", "VSS", "VSS"),
    "MNQ": ("VCP_{b}", "VBN_{b}", "VSS", "VSS"),
    "MPQ": ("VCP_{b}", "VCP_{b}", "VDD", "VDD"),
    "MPF": ("VBF_{b}", "PD", "VDD", "VDD"),
}
STACK = "MSN"
CAPACITOR = "XC1"
NAMED_NETS = {"NA", "NR", "PD", "SU"}
# the letter of a dummy in the rows, and the rail of the capacitor dummies
DUMMY = "D"
DUMMY_RAIL = "VSS"


def number(text):
    """The value of a parameter, NaN when it is absent or no plain number, so that close() fails it."""
    try:
        return float(text)
    except (TypeError, ValueError):
        return math.nan


def close(got, want):
    return abs(got - want) <= RELATIVE_TOLERANCE * abs(want)


def terminals(name):
    if name in TERMINALS:
        return TERMINALS[name]
    role, _, branch = name.partition("_")
    if role in BRANCH_TERMINALS and branch:
        return tuple(net.format(b=branch.upper()) for net in BRANCH_TERMINALS[role])
    return None


def expected_devices(sizes):
    """Instance name to (sizes entry name, terminals or None) for every transistor of the sizes file."""
    stack = int(sizes["startup"]["pull_down_stack"])
    want = {}
    for name in sizes["devices"]:
        if name == STACK:
            for k in range(1, stack + 1):
                want[f"X{STACK}_{k}"] = (name, None)
        else:
            want[f"X{name}"] = (name, terminals(name))
    return want, stack


def check_transistor(name, entry, nodes, model, params):
    errors = []
    nf = float(entry["nf"])
    width = float(entry["w_um"]) * nf
    if model != entry["device"]:
        errors.append(f"{name}: model {model}, sizes file says {entry['device']}")
    if len(nodes) != 4:
        errors.append(f"{name}: {len(nodes)} nodes, a transistor has d g s b")
    if not close(number(params.get("w")), width):
        errors.append(f"{name}: W={params.get('w')}, sizes file says w_um * nf = {width:.10g}")
    if not close(number(params.get("l")), float(entry["l_um"])):
        errors.append(f"{name}: L={params.get('l')}, sizes file says l_um={entry['l_um']}")
    if number(params.get("nf")) != nf:
        errors.append(f"{name}: nf={params.get('nf')}, sizes file says nf={entry['nf']}")
    return errors


def check_stack(cards, stack, ports):
    """The pull-down stack in series from SU to VSS, gates on VDD and bodies on VSS."""
    errors = []
    names = [f"X{STACK}_{k}" for k in range(1, stack + 1)]
    if not all(n in cards and len(cards[n][0]) == 4 for n in names):
        return errors
    for k, name in enumerate(names):
        drain, gate, source, body = cards[name][0]
        if gate != "VDD" or body != "VSS":
            errors.append(f"{name}: gate {gate}, body {body}; the pull-down stack has gates on VDD, bodies on VSS")
        want_drain = "SU" if k == 0 else cards[names[k - 1]][0][2]
        if drain != want_drain:
            errors.append(f"{name}: drain on {drain}, expected {want_drain}")
        if k == len(names) - 1:
            if source != "VSS":
                errors.append(f"{name}: source on {source}, the stack ends on VSS")
        elif source in NAMED_NETS or source in ports:
            errors.append(f"{name}: source on {source}, expected a net inside the stack")
    return errors


def check_capacitor(name, card, entry, want, where):
    """One capacitor of MF=1 with the device, W and L of the sizes file's entry at where, plates as in want."""
    nodes, model, params = card
    errors = []
    if model != entry["device"]:
        errors.append(f"{name}: model {model}, sizes file says {entry['device']}")
    if tuple(nodes) != want:
        errors.append(f"{name}: terminals {' '.join(nodes)}, expected {' '.join(want)}")
    for key in ("w", "l"):
        if not close(number(params.get(key)), float(entry[f"{key}_um"])):
            errors.append(f"{name}: {key.upper()}={params.get(key)}, "
                          f"sizes file says {where}.{key}_um={entry[f'{key}_um']}")
    # the kit symbol's lvs_format writes MF as m and no MF
    multiplier = params["mf"] if "mf" in params else params.get("m")
    if number(multiplier) != 1:
        errors.append(f"{name}: MF={multiplier}, expected one capacitor of MF=1")
    return errors


def check_multiplier(name, params):
    return [f"{name}: {k}={params[k]}; every device is drawn as one instance"
            for k in ("mult", "m") if k in params and number(params[k]) != 1]


def sort_cards(body, prefixes):
    """The parsed cards of body by group. An instance joins the group of the prefix that its name carries before a
    plain count (XMN_A3 in the group of XMN_A), and an instance of no prefix is an error."""
    groups = {group: {} for group in prefixes.values()}
    errors = []
    for card in body:
        name = card[0]
        group = next((g for p, g in prefixes.items() if re.fullmatch(re.escape(p) + "[0-9]+", name)), None)
        if group is None:
            errors.append(f"{name}: no device of the sizes file")
        elif name in groups[group]:
            errors.append(f"{name}: more than one card")
        else:
            groups[group][name] = parse_instance(card)
    return groups, errors


def check_resistor(units, sizes, cell):
    resistor = sizes["reference"]["resistor"]
    want = int(resistor["units"])
    l_um = float(resistor["l_um"])
    errors = []
    edges = {}
    for name, (nodes, model, params) in units.items():
        if model != resistor["device"]:
            errors.append(f"{name}: model {model}, sizes file says {resistor['device']}")
        if len(nodes) != 3:
            errors.append(f"{name}: {len(nodes)} nodes, a unit has r0 r1 sub")
            continue
        if not close(number(params.get("l")), l_um):
            errors.append(f"{name}: L={params.get('l')}, sizes file says reference.resistor.l_um={l_um}")
        if nodes[2] != "VSS":
            errors.append(f"{name}: body on {nodes[2]}, expected VSS")
        edges[name] = (nodes[0], nodes[1])
    found, problems = chains(edges, {"NR", "VSS"})
    errors += problems
    from_nr = [names for a, b, names in found if {a, b} == {"NR", "VSS"}]
    others = [(a, b, names) for a, b, names in found if {a, b} != {"NR", "VSS"}]
    if len(from_nr) != 1:
        errors.append(f"{cell}: {len(from_nr)} resistor chains from NR to VSS, expected 1")
    elif len(from_nr[0]) != want:
        errors.append(f"RREF (NR to VSS): {len(from_nr[0])} units in the netlist, "
                      f"reference.resistor.units={want} in the sizes file")
    for a, b, names in others:
        errors.append(f"resistor chain {a} to {b} ({', '.join(names)}) is not the reference from NR to VSS")
    return errors


def check_bias(sizes, body):
    cell = sizes["cell"]
    want, stack = expected_devices(sizes)
    errors = []

    cards, units = {}, {}
    for card in body:
        name = card[0]
        parsed = parse_instance(card)
        if name in cards or name in units:
            errors.append(f"{name}: more than one card")
        elif name in want or name == CAPACITOR:
            cards[name] = parsed
        elif name.startswith("XRREF_"):
            units[name] = parsed
        else:
            errors.append(f"{name}: no device of the sizes file")
            continue
        errors += check_multiplier(name, parsed[2])

    for name, (entry_name, nets) in want.items():
        if name not in cards:
            errors.append(f"{name}: missing from the netlist")
            continue
        nodes, model, params = cards[name]
        errors += check_transistor(name, sizes["devices"][entry_name], nodes, model, params)
        if entry_name == STACK:
            continue
        if nets is None:
            errors.append(f"{name}: the check knows no terminals for {entry_name}")
        elif tuple(nodes) != nets:
            errors.append(f"{name}: terminals {' '.join(nodes)}, expected {' '.join(nets)}")
    errors += check_stack(cards, stack, set(sizes["ports"]))
    compensation = sizes["compensation"]
    if CAPACITOR in cards:
        errors += check_capacitor(CAPACITOR, cards[CAPACITOR], compensation,
                                  (compensation["a"], compensation["b"]), "compensation")
    else:
        errors.append(f"{CAPACITOR}: missing from the netlist")
    errors += check_resistor(units, sizes, cell)

    resistor = sizes["reference"]["resistor"]
    summary = (f"{len(want)} transistors ({STACK} as {stack} in series), "
               f"RREF {resistor['units']} units of {resistor['device']} L={resistor['l_um']} from NR to VSS, "
               f"C1 {compensation['device']} W={compensation['w_um']} L={compensation['l_um']} MF=1 "
               f"from {compensation['a']} to {compensation['b']}")
    return errors, summary


def check_inquad(sizes, body):
    """Every finger of the two pairs as its own device, counted against the rows."""
    pairs = sizes["pairs"]
    errors = [] if pairs else ["sizes file has no pairs"]
    prefixes, want = {}, {}
    for key, pair in pairs.items():
        rail = pair["body"]
        kinds = {side: (nets["drain"], nets["gate"], nets["source"], rail) for side, nets in pair["sides"].items()}
        kinds[DUMMY] = (rail,) * 4
        for terminal in ("gate", "drain", "source"):
            if pair["dummy"][terminal] != rail:
                errors.append(f"pairs.{key}.dummy.{terminal} = {pair['dummy'][terminal]}, "
                              f"a dummy must sit on the body {rail}")
        placed = [kind for row in pair["rows"] for kind in row]
        for kind in sorted(set(placed) - set(kinds)):
            errors.append(f"pairs.{key}.rows place {kind}, neither a side of the pair nor a dummy")
        for kind, nets in kinds.items():
            prefixes[f"XM{key.upper()}_{kind}"] = (key, kind)
            want[(key, kind)] = (placed.count(kind), nets)

    groups, problems = sort_cards(body, prefixes)
    errors += problems
    for (key, kind), (count, nets) in want.items():
        cards = groups[(key, kind)]
        if len(cards) != count:
            errors.append(f"pair {key}: {len(cards)} {kind} devices in the netlist, {count} in pairs.{key}.rows")
        for name, (nodes, model, params) in cards.items():
            errors += check_transistor(name, pairs[key], nodes, model, params)
            errors += check_multiplier(name, params)
            if tuple(nodes) != nets:
                errors.append(f"{name}: terminals {' '.join(nodes)}, expected {' '.join(nets)}")

    summary = "; ".join(
        f"pair {key} " + ", ".join(f"{want[(key, kind)][0]} {kind}" for kind in [*pair["sides"], DUMMY])
        + f" of {pair['device']} W={float(pair['w_um']) * float(pair['nf']):.10g} L={pair['l_um']} "
        f"nf={pair['nf']} on body {pair['body']}"
        for key, pair in pairs.items())
    return errors, summary


def check_cmiller(sizes, body):
    """The units of each capacitor and the dummies, counted against the sizes file."""
    unit = sizes["unit"]
    placed = [letter for row in sizes["rows"] for letter in row]
    errors = [] if sizes["capacitors"] else ["sizes file has no capacitors"]
    prefixes, want = {}, {}
    for key, capacitor in sizes["capacitors"].items():
        units = capacitor["units"]
        if placed.count(key) != units:
            errors.append(f"capacitors.{key}.units = {units} but the rows place {placed.count(key)} {key}")
        prefixes[f"X{capacitor['name']}_"] = key
        want[key] = (capacitor["name"], units, (capacitor["top"], capacitor["bottom"]),
                     f"capacitors.{key}.units={units} in the sizes file")
    for letter in sorted(set(placed) - set(want) - {DUMMY}):
        errors.append(f"rows place {letter}, neither a capacitor nor a dummy")
    for plate in ("top", "bottom"):
        if sizes["dummy"][plate] != DUMMY_RAIL:
            errors.append(f"dummy.{plate} = {sizes['dummy'][plate]}, a dummy must sit on {DUMMY_RAIL}")
    prefixes[f"X{DUMMY}_"] = DUMMY
    want[DUMMY] = ("dummies", placed.count(DUMMY), (DUMMY_RAIL, DUMMY_RAIL), f"{placed.count(DUMMY)} D in the rows")

    groups, problems = sort_cards(body, prefixes)
    errors += problems
    for key, (label, count, plates, source) in want.items():
        cards = groups[key]
        if len(cards) != count:
            errors.append(f"{label}: {len(cards)} units in the netlist, {source}")
        for name, card in cards.items():
            errors += check_capacitor(name, card, unit, plates, "unit")
            errors += check_multiplier(name, card[2])

    summary = ", ".join(f"{label} {count} units from {plates[0]} to {plates[1]}"
                        for key, (label, count, plates, _) in want.items() if key != DUMMY)
    summary += (f", {want[DUMMY][1]} dummies on {DUMMY_RAIL}, "
                f"all {unit['device']} W={unit['w_um']} L={unit['l_um']} MF=1 with the top plate first")
    return errors, summary


# keys of an entry of a sizes file that lists every device with its terminals and count
DEVICE_KEYS = ("device", "w_um", "l_um", "nf", "count", "terminals")
CAPACITOR_KEYS = ("device", "w_um", "l_um", "count", "top", "bottom")
RESISTOR_KEYS = ("device", "w_um", "l_um", "count", "ends", "body")
TERMINAL_KEYS = ("d", "g", "s", "b")
# A section beyond these fails the check, so that a group of devices it does not read never passes unchecked.
LISTED_SECTIONS = ("generated", "cell", "kit", "ports", "devices", "resistors", "capacitors", "choices", "handover",
                   "offset", "noise", "predicted")


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool) and value >= 1


def positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def unit_names(name, count):
    return [f"X{name}"] if count == 1 else [f"X{name}_{k}" for k in range(1, count + 1)]


def is_unit_of(instance, name):
    return instance == f"X{name}" or re.fullmatch(re.escape(f"X{name}_") + "[0-9]+", instance) is not None


def device_width(device):
    """The width in um that a kit resistor carries in its name (1.41 for ..._1p41), None when it carries none."""
    match = re.search(r"_([0-9]+)p([0-9]+)$", device) if isinstance(device, str) else None
    return float(f"{match.group(1)}.{match.group(2)}") if match else None


def entry_problems(group, name, entry, keys):
    """What keeps an entry of the sizes file from being checked, each message naming the entry."""
    where = f"{group}.{name}"
    if not isinstance(entry, dict):
        return [f"{name}: {where} in the sizes file is no table"]
    errors = [f"{name}: no {key} in {where} of the sizes file" for key in keys if key not in entry]
    if errors:
        return errors
    if not whole(entry["count"]):
        errors.append(f"{name}: {where}.count={entry['count']!r}, expected a whole number of at least 1")
    if "nf" in keys and not whole(entry["nf"]):
        errors.append(f"{name}: {where}.nf={entry['nf']!r}, expected a whole number of at least 1")
    for key in ("w_um", "l_um"):
        if not positive(entry[key]):
            errors.append(f"{name}: {where}.{key}={entry[key]!r}, expected a positive number")
    nets = [entry[key] for key in ("top", "bottom") if key in keys]
    if "ends" in keys:
        ends = entry["ends"]
        if not isinstance(ends, list) or len(ends) != 2:
            return errors + [f"{name}: {where}.ends={ends!r}, expected two nets"]
        if ends[0] == ends[1]:
            errors.append(f"{name}: both ends of {where} on {ends[0]!r}")
        width = device_width(entry["device"])
        if width is None:
            errors.append(f"{name}: {where}.device={entry['device']!r} carries no width")
        elif positive(entry["w_um"]) and not close(entry["w_um"], width):
            errors.append(f"{name}: {where}.w_um={entry['w_um']!r}, {entry['device']} is {width:g} um wide")
        nets = [*ends, entry["body"]]
    if "terminals" in keys:
        terminals = entry["terminals"]
        if not isinstance(terminals, dict) or any(key not in terminals for key in TERMINAL_KEYS):
            return errors + [f"{name}: {where}.terminals={terminals!r}, expected d, g, s and b"]
        nets = [terminals[key] for key in TERMINAL_KEYS]
    if not all(isinstance(net, str) and net for net in nets):
        errors.append(f"{name}: a net of {where} is no name ({', '.join(map(repr, nets))})")
    return errors


def check_resistor_unit(name, card, entry, where, owner):
    """One unit of a resistor entry: the device, L, the two ends in either order and the body."""
    nodes, model, params = card
    errors = []
    if model != entry["device"]:
        errors.append(f"{name}: model {model}, sizes file says {entry['device']}")
    if "w" in params:
        errors.append(f"{name}: W={params['w']}, the width of {entry['device']} is fixed by the device")
    if not close(number(params.get("l")), float(entry["l_um"])):
        errors.append(f"{name}: L={params.get('l')}, sizes file says {where}.l_um={entry['l_um']}")
    if len(nodes) != 3:
        return errors + [f"{name}: {len(nodes)} nodes, a unit has r0 r1 sub"]
    if sorted(nodes[:2]) != sorted(entry["ends"]):
        errors.append(f"{name}: ends {nodes[0]} {nodes[1]}, expected {' '.join(entry['ends'])} of {owner} "
                      "in either order")
    if nodes[2] != entry["body"]:
        errors.append(f"{name}: body on {nodes[2]}, expected {entry['body']} of {owner}")
    return errors


def check_listed(sizes, body):
    """Each unit of each device, resistor and capacitor of the sizes file, as count instances on the nets it
    lists."""
    errors = [f"{key}: a section of the sizes file that the check does not read, a listed cell carries only "
              f"{', '.join(LISTED_SECTIONS)}" for key in sizes if key not in LISTED_SECTIONS]
    want, entries, unchecked = {}, {}, []
    for group, keys in (("devices", DEVICE_KEYS), ("resistors", RESISTOR_KEYS), ("capacitors", CAPACITOR_KEYS)):
        section = sizes.get(group, {})
        if not isinstance(section, dict):
            errors.append(f"{group}: {group} in the sizes file is no table")
            continue
        for name, entry in section.items():
            problems = entry_problems(group, name, entry, keys)
            if problems:
                errors += problems
                unchecked.append(name)
                continue
            entries[name] = (group, entry)
            for unit in unit_names(name, entry["count"]):
                if unit in want:
                    errors.append(f"{unit}: a unit of both {want[unit]} and {name} in the sizes file")
                want[unit] = name

    cards = {}
    for card in body:
        name = card[0]
        parsed = parse_instance(card)
        errors += check_multiplier(name, parsed[2])
        if name in cards:
            errors.append(f"{name}: more than one card")
        elif name in want:
            cards[name] = parsed
        elif not any(is_unit_of(name, entry) for entry in unchecked):
            owner = next((entry for entry in entries if is_unit_of(name, entry)), None)
            extra = f", {owner} has count={entries[owner][1]['count']}" if owner else ""
            errors.append(f"{name}: no device of the sizes file{extra}")

    for name, (group, entry) in entries.items():
        units = unit_names(name, entry["count"])
        found = sum(1 for card in body if is_unit_of(card[0], name))
        if found != len(units):
            errors.append(f"{name}: {found} units in the netlist, count={entry['count']} in the sizes file")
        for unit in units:
            if unit not in cards:
                errors.append(f"{unit}: missing from the netlist")
                continue
            nodes, model, params = cards[unit]
            if group == "capacitors":
                errors += check_capacitor(unit, cards[unit], entry, (entry["top"], entry["bottom"]),
                                          f"capacitors.{name}")
                continue
            if group == "resistors":
                errors += check_resistor_unit(unit, cards[unit], entry, f"resistors.{name}", name)
                continue
            errors += check_transistor(unit, entry, nodes, model, params)
            nets = tuple(entry["terminals"][key] for key in TERMINAL_KEYS)
            if tuple(nodes) != nets:
                errors.append(f"{unit}: terminals {' '.join(nodes)}, expected {' '.join(nets)} of {name}")

    transistors = sum(entry["count"] for group, entry in entries.values() if group == "devices")
    repeated = ", ".join(f"{name} {entry['count']}" for name, (group, entry) in entries.items()
                         if group == "devices" and entry["count"] > 1)
    summary = f"{transistors} transistors of {len(sizes.get('devices', {}))} devices (units: {repeated or 'none'})"
    for name, (group, entry) in entries.items():
        if group == "resistors":
            noun = "unit" if entry["count"] == 1 else "units"
            summary += (f", {name} {entry['count']} {noun} of {entry['device']} L={entry['l_um']} "
                        f"from {entry['ends'][0]} to {entry['ends'][1]}")
        elif group == "capacitors":
            summary += (f", {name} {entry['count']} units of {entry['device']} W={entry['w_um']} L={entry['l_um']} "
                        f"MF=1 from {entry['top']} to {entry['bottom']}")
    return errors, summary + ", terminals as listed"


def listed(sizes):
    """Whether the sizes file lists its devices with terminals and a count, as check_listed reads them."""
    devices = sizes.get("devices")
    return isinstance(devices, dict) and any(
        isinstance(entry, dict) and ("terminals" in entry or "count" in entry) for entry in devices.values())


CHECKS = {"scamp_bias": check_bias, "scamp_inquad": check_inquad, "scamp_cmiller": check_cmiller}


def check(sizes_path, netlist_path):
    with open(sizes_path) as f:
        sizes = json.load(f)
    cell = sizes["cell"]
    checker = CHECKS.get(cell) or (check_listed if listed(sizes) else None)
    if checker is None:
        return [f"{sizes_path}: no check for cell {cell}, only for {', '.join(CHECKS)} "
                "and cells whose devices carry terminals and a count"]

    ports, body, problems = subckt_body(read_cards(netlist_path), cell)
    if problems:
        return problems
    errors = []
    if ports != sizes["ports"]:
        errors.append(f"{cell}: ports {' '.join(ports)}, sizes file says {' '.join(sizes['ports'])}")
    found, summary = checker(sizes, body)
    errors += found
    if not errors:
        print(f"check_devices: {netlist_path}: {summary}, ports and sizes as in {sizes_path}")
    return errors


def main(argv):
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        errors = check(argv[1], argv[2])
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as exc:
        # an unreadable or incomplete input is a failed check, named by its files
        print(f"check_devices: {argv[1]}, {argv[2]}: cannot read: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    for e in errors:
        print(f"check_devices: {argv[2]}: {e}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
