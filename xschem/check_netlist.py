"""Check a netlisted resistor network against its sizes file.

    python3 xschem/check_netlist.py design/scamp_rnet.sizes.json build/netlist/scamp_rnet.spice
"""
import json
import re
import sys


def read_cards(path):
    """SPICE cards with '+' continuations joined and comments dropped."""
    cards = []
    with open(path) as f:
        for line in f:
            line = line.rstrip('\n')
            if not line.strip() or line.lstrip().startswith('*'):
                continue
            if line.startswith('+') and cards:
                cards[-1] += ' ' + line[1:]
            else:
                cards.append(line)
    return [c.split() for c in cards]


def subckt_body(cards, cell):
    errors = []
    start = [i for i, c in enumerate(cards) if c[0].lower() == '.subckt' and len(c) > 1 and c[1] == cell]
    if len(start) != 1:
        return None, None, [f'{cell}: {len(start)} .subckt {cell} cards, expected 1']
    i = start[0]
    end = next((j for j in range(i + 1, len(cards)) if cards[j][0].lower() == '.ends'), None)
    if end is None:
        return None, None, [f'{cell}: .subckt {cell} has no .ends']
    return cards[i][2:], cards[i + 1:end], errors


def parse_instance(card):
    """Node list, subcircuit name and parameters of an X card."""
    params = {}
    words = []
    for w in card[1:]:
        if '=' in w:
            k, v = w.split('=', 1)
            params[k.lower()] = v
        else:
            words.append(w)
    return words[:-1], (words[-1] if words else ''), params


def chains(edges, ports):
    """Split the unit graph into series chains: maximal paths whose inner
    nodes are not ports. Returns (chains, errors); a chain is (a, b, [names])."""
    at = {}
    for name, (n0, n1) in edges.items():
        at.setdefault(n0, []).append(name)
        at.setdefault(n1, []).append(name)
    errors = []
    for node, names in at.items():
        if node not in ports and len(names) != 2:
            errors.append(f'internal net {node} joins {len(names)} units ({", ".join(sorted(names))}), '
                          'a series chain needs 2')
    seen = set()
    found = []
    for start in sorted(n for n in at if n in ports):
        for first in at[start]:
            if first in seen:
                continue
            names, node, inst = [], start, first
            while True:
                seen.add(inst)
                names.append(inst)
                n0, n1 = edges[inst]
                node = n1 if n0 == node else n0
                if node in ports:
                    break
                nxt = [n for n in at[node] if n not in seen]
                if len(nxt) != 1:
                    break
                inst = nxt[0]
            found.append((start, node, names))
    loose = sorted(set(edges) - seen)
    if loose:
        errors.append(f'units not in any chain between ports: {", ".join(loose)}')
    return found, errors


def check(sizes_path, netlist_path):
    # the drawing holds the unit counts, so a resized network must not pass with a stale drawing
    sizes = json.load(open(sizes_path))
    cell = sizes['cell']
    device = sizes['device']
    sub = sizes['substrate']
    l_um = float(sizes['unit']['l_um'])
    errors = []

    m = re.search(r'_(\d+)p(\d+)$', device)
    # 'not <=' so that a NaN width fails too.
    if not m or not abs(float(f'{m.group(1)}.{m.group(2)}') - float(sizes['unit']['w_um'])) <= 1e-9:
        errors.append(f'device {device} does not carry unit w_um={sizes["unit"]["w_um"]}')
    for res, r in sizes['resistors'].items():
        in_arrays = sum(a['order'].count(res) for a in sizes['arrays'])
        if in_arrays != r['units']:
            errors.append(f'{res}: {r["units"]} units but {in_arrays} positions in the arrays of {sizes_path}')

    ports, body, errs = subckt_body(read_cards(netlist_path), cell)
    if errs:
        return errs + errors
    if ports != sizes['ports']:
        errors.append(f'{cell}: ports {" ".join(ports)}, sizes file says {" ".join(sizes["ports"])}')

    edges, dummies = {}, []
    for card in body:
        name = card[0]
        if not name.upper().startswith('X'):
            errors.append(f'{name}: not a kit subcircuit instance')
            continue
        nodes, model, params = parse_instance(card)
        if model != device:
            errors.append(f'{name}: model {model}, sizes file says {device}')
        if len(nodes) != 3:
            errors.append(f'{name}: {len(nodes)} nodes, a unit has r0 r1 sub')
            continue
        try:
            l_val = float(params.get('l', 'nan'))
        except ValueError:
            l_val = float('nan')
        if not abs(l_val - l_um) <= 1e-9 * l_um:
            errors.append(f'{name}: L={params.get("l")}, sizes file says l_um={l_um}')
        for k in ('mult', 'm'):
            if params.get(k, '1') != '1':
                errors.append(f'{name}: {k}={params[k]}; a unit is one resistor')
        if nodes[2] != sub:
            errors.append(f'{name}: body on {nodes[2]}, sizes file says substrate {sub}')
        if nodes[0] == nodes[1] == nodes[2] == sub:
            dummies.append(name)
        elif sub in nodes[:2]:
            errors.append(f'{name}: one end on {sub}; only dummies touch the substrate')
        else:
            edges[name] = (nodes[0], nodes[1])

    want_d = sum(a['order'].count('D') for a in sizes['arrays'])
    if len(dummies) != want_d:
        errors.append(f'dummies: {len(dummies)} in the netlist, {want_d} in the arrays of {sizes_path}')

    found, errs = chains(edges, set(sizes['ports']))
    errors += errs
    by_pair = {}
    for a, b, names in found:
        by_pair.setdefault(frozenset((a, b)), []).append(names)
    for res, r in sizes['resistors'].items():
        pair = frozenset((r['a'], r['b']))
        got = by_pair.pop(pair, [])
        if len(got) != 1:
            errors.append(f'{res} ({r["a"]} to {r["b"]}): {len(got)} series chains in the netlist, expected 1')
        elif len(got[0]) != r['units']:
            errors.append(f'{res} ({r["a"]} to {r["b"]}): {len(got[0])} units in the netlist, '
                          f'{r["units"]} in {sizes_path}')
    for pair, got in by_pair.items():
        for names in got:
            errors.append(f'chain {" to ".join(sorted(pair))} ({", ".join(names)}) is no resistor of the sizes file')
    if not errors:
        counts = ', '.join(f'{res} {r["units"]}' for res, r in sizes['resistors'].items())
        print(f'check_netlist: {netlist_path}: {counts} units, {len(dummies)} dummies, '
              f'{device} L={l_um} as in {sizes_path}')
    return errors


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        errors = check(argv[1], argv[2])
    except (OSError, ValueError, KeyError, TypeError) as exc:
        # An unreadable or incomplete input is a failed check, named by its files.
        print(f'check_netlist: {argv[1]}, {argv[2]}: cannot read: {type(exc).__name__}: {exc}', file=sys.stderr)
        return 1
    for e in errors:
        print(f'check_netlist: {argv[2]}: {e}', file=sys.stderr)
    return 1 if errors else 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
