import re
from collections import defaultdict
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import splu

from .extraction import ExtractionError, _nodes, subckt

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)

# A capacitor end on an inner node is shared among the kept nodes by its DC weights. Weights under
# this are left out and the rest scaled up, so no capacitance is lost and each end touches few nodes.
LEAST_WEIGHT = 1e-3

# Conductances of the reduced network under this are left out. 1e-12 S is 1 TOhm, under the
# 1e15 Ohm that ties loose nodes and far under any device's leakage.
LEAST_CONDUCTANCE = 1e-12

# Eliminating a net's inner nodes joins every pair of its kept nodes, mostly through megohms beside
# paths of ohms. A resistor that carries under this share of the conductance at both of its nodes is
# left out. On xo_core this drops 886 of 2168 resistors, moves allowance_supply by under 0.01% and cuts
# a transient step by a third, most of it in the factoring of the matrix.
LEAST_SHARE = 1e-3


def value(word):
    match = NUMBER.fullmatch(word)
    if not match:
        raise ExtractionError(f"cannot read the value '{word}'")
    number, suffix = match.groups()
    return float(number) * SUFFIX.get((suffix or "").lower(), 1.0)


def reduce_wiring(text, cell):
    """The netlist with the inner nodes of its wiring eliminated.

    A node that no device, port or ground touches is removed by Gaussian elimination of the resistor
    network, which keeps the DC resistance between every pair of kept nodes exactly. Each capacitor end
    on a removed node moves to the kept nodes of its piece of wire, shared by the node's DC weights."""
    header, body = subckt(text, cell)
    ports = header.split()[2:]

    # READ
    elements, resistors, capacitors = [], [], []
    for line in body:
        words = line.split()
        first = words[0].lower()
        if first[0] == "x":
            elements.append(line)
        elif first[0] == "r" and len(words) == 4:
            resistors.append((words[1], words[2], value(words[3])))
        elif first[0] == "c" and len(words) == 4:
            capacitors.append((words[1], words[2], value(words[3])))
        else:
            raise ExtractionError(f"cannot read the netlist line '{line}'")
    for a, b, ohms in resistors:
        if not ohms > 0:
            raise ExtractionError(f"the resistor between {a} and {b} has {ohms:g} Ohm")

    kept = set(ports) | {"0"}
    for line in elements:
        kept.update(_nodes(line.split()))

    # PIECES OF WIRE
    groups = _pieces(resistors)
    weights = {}
    wires = []
    for nodes, members in groups:
        inner = [node for node in nodes if node not in kept]
        outer = [node for node in nodes if node in kept]
        if not outer:
            outer, inner = inner[:1], inner[1:]
            kept.add(outer[0])
        if not inner:
            wires.extend(members)
            continue
        reduced, shares = _eliminate(outer, inner, members)
        wires.extend(reduced)
        weights.update(shares)

    wires = _sparse(wires)

    # CAPACITORS
    coupled = defaultdict(float)
    for a, b, farads in capacitors:
        for one, first in _share(a, weights):
            for other, second in _share(b, weights):
                if one != other:
                    coupled[tuple(sorted((one, other)))] += farads * first * second

    body = list(elements)
    body += [f"Rw{index} {a} {b} {ohms:.6g}" for index, (a, b, ohms) in enumerate(wires)]
    body += [f"Cw{index} {a} {b} {farads:.6g}" for index, ((a, b), farads) in enumerate(sorted(coupled.items()))]
    title = f"* {cell}, extracted by Magic, parallel fingers merged and inner wiring nodes eliminated by spawn-kick"
    return "\n".join([title, header, *body, f".ends {cell}", ""])


def _pieces(resistors):
    """The connected pieces of the resistor network, as their nodes and resistors."""
    parent = {}

    def find(node):
        root = parent.setdefault(node, node)
        while root != parent[root]:
            root = parent[root]
        while node != root:
            node, parent[node] = parent[node], root
        return root

    for a, b, _ in resistors:
        parent[find(a)] = find(b)
    nodes, members = defaultdict(list), defaultdict(list)
    for node in sorted(parent):
        nodes[find(node)].append(node)
    for resistor in resistors:
        members[find(resistor[0])].append(resistor)
    return [(nodes[root], members[root]) for root in sorted(nodes)]


def _eliminate(outer, inner, members):
    """The resistors between the outer nodes after the inner ones are eliminated, and each inner node's weights."""
    order = outer + inner
    index = {node: position for position, node in enumerate(order)}
    rows, columns, data = [], [], []
    for a, b, ohms in members:
        i, j, g = index[a], index[b], 1.0 / ohms
        rows += [i, j, i, j]
        columns += [i, j, j, i]
        data += [g, g, -g, -g]
    size = len(order)
    conductance = coo_matrix((data, (rows, columns)), shape=(size, size)).tocsc()
    count = len(outer)
    kept_block = conductance[:count, :count].toarray()
    coupling = conductance[count:, :count].toarray()
    inner_block = conductance[count:, count:]

    # The inner nodes follow the outer ones at DC: v_inner = W v_outer, each row of W summing to 1.
    follow = -splu(inner_block.tocsc()).solve(coupling)
    reduced = kept_block + coupling.T @ follow

    wires = []
    for i in range(count):
        for j in range(i + 1, count):
            g = -reduced[i, j]
            if g > LEAST_CONDUCTANCE:
                wires.append((outer[i], outer[j], 1.0 / g))
    shares = {}
    for row, node in zip(follow, inner):
        chosen = np.flatnonzero(row >= LEAST_WEIGHT)
        if chosen.size == 0:
            chosen = np.array([int(np.argmax(row))])
        parts = row[chosen] / row[chosen].sum()
        shares[node] = [(outer[position], float(part)) for position, part in zip(chosen, parts)]
    return wires, shares


def _sparse(wires):
    """The wires without those whose conductance is under LEAST_SHARE of the total at both of their nodes."""
    total = defaultdict(float)
    for a, b, ohms in wires:
        total[a] += 1.0 / ohms
        total[b] += 1.0 / ohms
    return [(a, b, ohms) for a, b, ohms in wires if 1.0 / ohms >= LEAST_SHARE * min(total[a], total[b])]


def _share(node, weights):
    return weights.get(node, [(node, 1.0)])


def write_reduced(source, cell, out):
    try:
        text = Path(source).read_text()
    except OSError as error:
        raise ExtractionError(f"{source}: cannot read the extracted netlist ({error.strerror})") from None
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(reduce_wiring(text, cell))
