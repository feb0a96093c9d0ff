import re
from collections import defaultdict
from pathlib import Path

TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+")
DIFFUSION = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

# With wire resistance, Magic names the pieces of a net NET.tN (a device terminal) and NET.nN.
PIECE = re.compile(r"(.+)\.[tn]\d+")


class ExtractionError(Exception):
    pass


def merge_fingers(text, cell, name=None):
    """Magic's flat netlist with every set of parallel transistor fingers written as one device with m.

    In a netlist with wire resistance the fingers of a set end on different pieces of their nets.
    Those terminal pieces are tied into one node, and the wiring between them is kept."""
    header, body = subckt(text, cell)
    groups, kept, capacitors, resistors = defaultdict(list), [], [], []
    for line in body:
        words = line.split()
        first = words[0].lower()
        if first[0] == "x" and len(words) >= 6 and TRANSISTOR.fullmatch(words[5]):
            key, values = _finger(words)
            groups[key].append(values)
        elif first[0] == "x":
            kept.append(" ".join(_clean(word) for word in words))
        elif first[0] == "c" and len(words) >= 4:
            capacitors.append([_clean(word) for word in words[:4]])
        elif first[0] == "r" and len(words) == 4:
            resistors.append([_clean(word) for word in words])
        else:
            raise ExtractionError(f"cannot read the netlist line '{line}'")
    if not groups:
        raise ExtractionError(f"the .subckt {cell} holds no transistor")

    ports = [_clean(word) for word in header.split()[2:]]
    tie = _Ties(ports)
    for fingers in groups.values():
        for position in range(4):
            for values in fingers[1:]:
                tie.join(fingers[0]["nodes"][position], values["nodes"][position])

    devices = []
    for index, ((model, _, _, _, _, sizes), fingers) in enumerate(groups.items()):
        counts = [_count(values.get("m", "1")) for values in fingers]
        count = sum(counts)
        areas = {name: sum(float(values[name]) * each for values, each in zip(fingers, counts)) / count
                 for name in DIFFUSION if name in fingers[0]}
        parts = [f"{name}={value:.6g}" for name, value in areas.items()] + [f"{name}={value}" for name, value in sizes]
        nodes = " ".join(tie.find(node) for node in fingers[0]["nodes"])
        devices.append(f"XM{index} {nodes} {model} {' '.join(parts)} m={count}")
    kept = [" ".join(tie.find(word) if word in tie else word for word in line.split()) for line in kept]
    capacitors = [[name, tie.find(a), tie.find(b), value] for name, a, b, value in capacitors]
    wires = [f"{name} {tie.find(a)} {tie.find(b)} {value}" for name, a, b, value in resistors if tie.find(a) != tie.find(b)]

    on_devices = {word for line in devices + kept + wires for word in _nodes(line.split())}
    loose = sorted({node for capacitor in capacitors for node in capacitor[1:3]} - on_devices - set(ports) - {"0"})
    body = devices + kept + wires + [" ".join(capacitor) for capacitor in capacitors]
    body += [f"Rfloat{index} {node} 0 1e15" for index, node in enumerate(loose)]
    name = name or cell
    return "\n".join([f"* {name}, extracted by Magic, parallel fingers merged by spawn-kick",
                      f".subckt {name} {' '.join(ports)}", *body, f".ends {name}", ""])


def subckt(text, cell):
    """The .subckt line of a cell and the element lines of its body, continuations joined."""
    lines = _joined(text)
    header = next((line for line in lines if line.lower().startswith(f".subckt {cell.lower()} ")), None)
    if header is None:
        raise ExtractionError(f"the netlist has no .subckt {cell}")
    body, inside = [], False
    for line in lines:
        first = line.split()[0].lower()
        if line is header:
            inside = True
        elif first == ".ends":
            inside = False
        elif inside and not first.startswith("*"):
            body.append(line)
    return header, body


def _finger(words):
    """The grouping key of one transistor finger, drain and source nets in name order, and its values and nodes."""
    drain, gate, source, bulk = (_clean(word) for word in words[1:5])
    values = {}
    for word in words[6:]:
        name, _, value = word.partition("=")
        if not value:
            raise ExtractionError(f"cannot read the parameter '{word}' of {words[0]}")
        values[name.lower()] = value
    if _net(source) < _net(drain):
        drain, source = source, drain
        values = {DIFFUSION.get(name, name): value for name, value in values.items()}
    sizes = tuple(sorted((name, value) for name, value in values.items() if name not in DIFFUSION and name != "m"))
    values["nodes"] = (drain, gate, source, bulk)
    return (words[5], *(_net(node) for node in (drain, gate, source, bulk)), sizes), values


def _net(node):
    match = PIECE.fullmatch(node)
    return match.group(1) if match else node


class _Ties:
    """Union of nodes, where a port always names its set."""

    def __init__(self, ports):
        self.parent = {}
        self.ports = set(ports)

    def __contains__(self, node):
        return node in self.parent

    def find(self, node):
        root = self.parent.setdefault(node, node)
        while root != self.parent[root]:
            root = self.parent[root]
        while node != root:
            node, self.parent[node] = self.parent[node], root
        return root

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        if second in self.ports or (first not in self.ports and second < first):
            first, second = second, first
        self.parent[second] = first


def _count(word):
    try:
        count = float(word)
    except ValueError:
        count = 0
    if count < 1 or count != int(count):
        raise ExtractionError(f"cannot read the multiplier m={word}")
    return int(count)


def _nodes(words):
    """The nodes of an element line: the words between its name and its model."""
    return [word for word in words[1:] if "=" not in word and not word.startswith("sky130_fd_pr__")]


def _joined(text):
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip():
            lines.append(line.strip())
    return lines


def _clean(node):
    return node.replace("#", "_")


def write_merged(source, cell, out, name=None):
    try:
        text = Path(source).read_text()
    except OSError as error:
        raise ExtractionError(f"{source}: cannot read the extracted netlist ({error.strerror})") from None
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(merge_fingers(text, cell, name))
