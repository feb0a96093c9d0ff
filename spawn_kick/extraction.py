import re
from collections import defaultdict
from pathlib import Path

TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+")
DIFFUSION = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class ExtractionError(Exception):
    pass


def merge_fingers(text, cell):
    """Magic's flat netlist with every set of parallel transistor fingers written as one device with m."""
    lines = _joined(text)
    header = next((line for line in lines if line.lower().startswith(f".subckt {cell.lower()} ")), None)
    if header is None:
        raise ExtractionError(f"the netlist has no .subckt {cell}")
    groups, kept, capacitors = defaultdict(list), [], []
    inside = False
    for line in lines:
        words = line.split()
        first = words[0].lower()
        if line is header:
            inside = True
            continue
        if not inside or first.startswith("*"):
            continue
        if first == ".ends":
            inside = False
        elif first[0] == "x" and len(words) >= 6 and TRANSISTOR.fullmatch(words[5]):
            key, values = _finger(words)
            groups[key].append(values)
        elif first[0] == "x":
            kept.append(" ".join(_clean(word) for word in words))
        elif first[0] == "c" and len(words) >= 4:
            capacitors.append([_clean(word) for word in words[:4]])
        else:
            raise ExtractionError(f"cannot read the netlist line '{line}'")
    if not groups:
        raise ExtractionError(f"the .subckt {cell} holds no transistor")

    devices = []
    for index, ((model, drain, gate, source, bulk, sizes), fingers) in enumerate(groups.items()):
        counts = [_count(values.get("m", "1")) for values in fingers]
        count = sum(counts)
        areas = {name: sum(float(values[name]) * each for values, each in zip(fingers, counts)) / count
                 for name in DIFFUSION if name in fingers[0]}
        parts = [f"{name}={value:.6g}" for name, value in areas.items()] + [f"{name}={value}" for name, value in sizes]
        devices.append(f"XM{index} {drain} {gate} {source} {bulk} {model} {' '.join(parts)} m={count}")

    on_devices = {word for line in devices + kept for word in _nodes(line.split())}
    ports = [_clean(word) for word in header.split()[2:]]
    loose = sorted({node for capacitor in capacitors for node in capacitor[1:3]} - on_devices - set(ports) - {"0"})
    body = devices + kept + [" ".join(capacitor) for capacitor in capacitors]
    body += [f"Rfloat{index} {node} 0 1e15" for index, node in enumerate(loose)]
    return "\n".join([f"* {cell}, extracted by Magic, parallel fingers merged by spawn-kick",
                      f".subckt {cell} {' '.join(ports)}", *body, f".ends {cell}", ""])


def _finger(words):
    """The grouping key of one transistor finger, drain and source in name order, and its diffusion values."""
    drain, gate, source, bulk = (_clean(word) for word in words[1:5])
    values = {}
    for word in words[6:]:
        name, _, value = word.partition("=")
        if not value:
            raise ExtractionError(f"cannot read the parameter '{word}' of {words[0]}")
        values[name.lower()] = value
    if source < drain:
        drain, source = source, drain
        values = {DIFFUSION.get(name, name): value for name, value in values.items()}
    sizes = tuple(sorted((name, value) for name, value in values.items() if name not in DIFFUSION and name != "m"))
    return (words[5], drain, gate, source, bulk, sizes), values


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


def write_merged(source, cell, out):
    try:
        text = Path(source).read_text()
    except OSError as error:
        raise ExtractionError(f"{source}: cannot read the extracted netlist ({error.strerror})") from None
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(merge_fingers(text, cell))
