import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

# KIT LIMITS
# Smallest drawn width and length, in um, that the kit's models and device generators accept.
KITS = {
    "sky130A": {
        "nfet_01v8": (0.42, 0.15),
        "pfet_01v8": (0.42, 0.15),
        "nfet_01v8_lvt": (0.42, 0.15),
        "pfet_01v8_lvt": (0.42, 0.35),
        "pfet_01v8_hvt": (0.42, 0.15),
        "res_xhigh_po_0p35": (0.35, 0.50),
        "res_generic_po": (0.33, 1.65),
        "cap_mim_m3_1": (1.0, 1.0),
    },
}

# Fixed-width resistors take no other width.
FIXED_WIDTH = {"res_xhigh_po_0p35": 0.35}

DEVICES = ("inverter_n", "inverter_p", "switch_n", "switch_p", "logic_n", "logic_p", "r1", "r2")
BITS = 8

# A supply this close to a band's edge, in V, counts as on it, so that how a supply is written cannot
# pick one of the two codes alone.
EDGE_TOLERANCE = 1e-4

# CHIRP_GEN
CHIRP_DEVICES = ("control_n", "control_p", "precharge", "discharge", "hold", "mirror", "mirror_p", "starve", "starve_p",
                 "ring_n", "ring_p", "nand_n", "nand_p", "buffer_n", "buffer_p", "split_n", "split_p", "gate_n",
                 "gate_p", "nor_n", "nor_p", "predrive_n", "predrive_p", "final_n", "final_p", "output_n",
                 "output_p", "c_bias", "c_cnt", "r_cnt")

# The ring and its bias keep L of 0.35 um or more, against short-channel leakage at ff and 125 C.
RING_DEVICES = ("mirror", "mirror_p", "starve", "starve_p", "ring_n", "ring_p", "nand_n", "nand_p")
RING_LEAST_L = 0.35


class SizingError(Exception):
    pass


@dataclass
class Device:
    model: str
    w: float
    l: float


@dataclass
class Part:
    model: str
    w: float
    l: float
    fingers: int


@dataclass
class ChirpSizes:
    kit: str
    parts: dict
    r_cnt_segments: int


@dataclass(frozen=True)
class Band:
    low: float
    high: float
    code: int

    def __str__(self):
        return f"{self.low:g} V to {self.high:g} V"


@dataclass
class CoreSizes:
    kit: str
    devices: dict
    fingers: list
    nrb_fingers: int
    default_code: int
    r1_segments: int
    bands: tuple

    def code_fingers(self, code):
        return sum(count for bit, count in enumerate(self.fingers) if code >> bit & 1)


def read_table(path, what="sizes"):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: cannot read the {what} ({error.strerror})") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML ({error})") from None


def load(path):
    return core_sizes(read_table(path), Path(path))


def load_chirp(path):
    return chirp_sizes(read_table(path), Path(path))


def chirp_sizes(table, path):
    kit = _kit(table, path)
    chirp = _need(table, "chirp_gen", dict, path)
    parts = {}
    for name in CHIRP_DEVICES:
        where = f"chirp_gen.{name}"
        entry = _need(chirp, name, dict, path, where)
        model, width, length = _device(entry, where, kit, path)
        fingers = _need(entry, "fingers", int, path, f"{where}.fingers") if "fingers" in entry else 1
        if name in RING_DEVICES and length < RING_LEAST_L - 1e-9:
            raise SizingError(f"{path}: {where} is {length} um long, under the {RING_LEAST_L} um the ring keeps")
        if fingers < 1:
            raise SizingError(f"{path}: {where}.fingers needs 1 or more, not {fingers}")
        parts[name] = Part(model, width, length, fingers)
    segments = _need(chirp["r_cnt"], "segments", int, path, "chirp_gen.r_cnt.segments")
    if segments < 1:
        raise SizingError(f"{path}: chirp_gen.r_cnt.segments needs 1 or more")
    return ChirpSizes(kit, parts, segments)


def core_sizes(table, path):
    kit = _kit(table, path)
    core = _need(table, "xo_core", dict, path)
    devices = {}
    for name in DEVICES:
        entry = _need(core, name, dict, path, f"xo_core.{name}")
        devices[name] = Device(*_device(entry, f"xo_core.{name}", kit, path))
    bank = _need(core, "bank", dict, path, "xo_core.bank")
    fingers = _need(bank, "fingers", list, path, "xo_core.bank.fingers")
    if len(fingers) != BITS or not all(_whole(count) and count >= 1 for count in fingers):
        raise SizingError(f"{path}: xo_core.bank.fingers needs {BITS} whole numbers of 1 or more, one per trim bit")
    nrb = _need(core, "nrb_fingers", int, path, "xo_core.nrb_fingers")
    code = _need(core, "default_code", int, path, "xo_core.default_code")
    segments = _need(core["r1"], "segments", int, path, "xo_core.r1.segments")
    if nrb < 1 or segments < 1:
        raise SizingError(f"{path}: xo_core.nrb_fingers and xo_core.r1.segments need 1 or more")
    if not 1 <= code < 2**BITS:
        raise SizingError(f"{path}: xo_core.default_code {code} is outside 1 to {2**BITS - 1}")
    bands = _bands(_need(core, "bands", dict, path, "xo_core.bands"), path)
    return CoreSizes(kit, devices, fingers, nrb, code, segments, bands)


def _bands(table, path):
    """Supply bands from their edges in V, lowest first, and one code a band."""
    edges = _need(table, "edges", list, path, "xo_core.bands.edges")
    codes = _need(table, "codes", list, path, "xo_core.bands.codes")
    if len(edges) < 2 or not all(isinstance(edge, (int, float)) and not isinstance(edge, bool) and edge > 0
                                 for edge in edges):
        raise SizingError(f"{path}: xo_core.bands.edges needs two or more supplies in V, not {edges!r}")
    if any(high <= low for low, high in zip(edges, edges[1:])):
        raise SizingError(f"{path}: xo_core.bands.edges must rise from one edge to the next, not {edges!r}")
    if len(codes) != len(edges) - 1:
        raise SizingError(f"{path}: xo_core.bands.codes needs one code a band, {len(edges) - 1}, not {len(codes)}")
    for code in codes:
        if not _whole(code) or not 1 <= code < 2**BITS:
            raise SizingError(f"{path}: xo_core.bands.codes holds {code!r}, not a code from 1 to {2**BITS - 1}")
    return tuple(Band(float(low), float(high), code) for low, high, code in zip(edges, edges[1:], codes))


def _kit(table, path):
    kit = _need(table, "kit", str, path)
    if kit not in KITS:
        raise SizingError(f"{path}: kit {kit!r} is not one this tool knows ({', '.join(KITS)})")
    return kit


def _device(entry, where, kit, path):
    """Model, width and length of one entry, held against the kit's least sizes."""
    model = _need(entry, "model", str, path, f"{where}.model")
    width = _number(entry, "w", path, where)
    length = _number(entry, "l", path, where)
    if model not in KITS[kit]:
        raise SizingError(f"{path}: {where} names {model!r}, which is no device of {kit}")
    least_w, least_l = KITS[kit][model]
    if width < least_w - 1e-9:
        raise SizingError(f"{path}: {where} is {width} um wide, under the {least_w} um that {model} needs")
    if length < least_l - 1e-9:
        raise SizingError(f"{path}: {where} is {length} um long, under the {least_l} um that {model} needs")
    if model in FIXED_WIDTH and abs(width - FIXED_WIDTH[model]) > 1e-9:
        raise SizingError(f"{path}: {where} must be {FIXED_WIDTH[model]} um wide, as {model} is")
    return model, width, length


def _whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def _need(table, key, kind, path, where=None):
    where = where or key
    if key not in table:
        raise SizingError(f"{path}: {where} is missing")
    value = table[key]
    if kind is int and not _whole(value) or kind is not int and not isinstance(value, kind):
        raise SizingError(f"{path}: {where} should be {kind.__name__}, not {value!r}")
    return value


def _number(table, key, path, where):
    if key not in table:
        raise SizingError(f"{path}: {where}.{key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise SizingError(f"{path}: {where}.{key} should be a positive number of um, not {value!r}")
    return float(value)


# SEARCH RANGES
# Each ranged size of xo_core, as its section and key in sizing.toml. R1's body is l times segments.
RANGED_DEVICES = ("inverter_n", "inverter_p", "switch_n", "switch_p")
RANGED_KEYS = ("w", "l")


@dataclass(frozen=True)
class Range:
    least: float
    greatest: float

    def holds(self, value):
        return self.least - 1e-9 <= value <= self.greatest + 1e-9

    def __str__(self):
        return f"{self.least:g} to {self.greatest:g}"


@dataclass
class Ranges:
    path: Path
    devices: dict
    nrb_fingers: Range
    r1_segments: Range
    r1_body: Range

    def ends(self, end):
        """Every ranged size at its least or greatest end, as sizing.toml's keys and their values."""
        if end not in ("least", "greatest"):
            raise ValueError(f"an end is least or greatest, not {end!r}")
        values = {f"xo_core.{name}.{key}": getattr(span, end) for (name, key), span in self.devices.items()}
        values["xo_core.nrb_fingers"] = int(getattr(self.nrb_fingers, end))
        segments = int(getattr(self.r1_segments, end))
        values["xo_core.r1.segments"] = segments
        values["xo_core.r1.l"] = r1_length(getattr(self.r1_body, end), segments, self.r1_body)
        return values


def r1_length(body, segments, body_range):
    """R1's segment length for a body over its segments, on the 0.01 um grid and inside the body's range."""
    length = round(body / segments, 2)
    if length * segments > body_range.greatest + 1e-9:
        length = round(length - 0.01, 2)
    elif length * segments < body_range.least - 1e-9:
        length = round(length + 0.01, 2)
    return length


def load_ranges(path):
    return search_ranges(read_table(path, "ranges"), Path(path))


def search_ranges(table, path):
    path = Path(path)
    _only(table, {"xo_core"}, path, "the file")
    core = _need(table, "xo_core", dict, path)
    _only(core, {"nrb_fingers", "r1", *RANGED_DEVICES}, path, "xo_core")
    devices = {}
    for name in RANGED_DEVICES:
        entry = _need(core, name, dict, path, f"xo_core.{name}")
        _only(entry, set(RANGED_KEYS), path, f"xo_core.{name}")
        for key in RANGED_KEYS:
            devices[name, key] = _range(entry, key, path, f"xo_core.{name}.{key}")
    nrb = _range(core, "nrb_fingers", path, "xo_core.nrb_fingers", whole=True)
    r1 = _need(core, "r1", dict, path, "xo_core.r1")
    _only(r1, {"segments", "body"}, path, "xo_core.r1")
    segments = _range(r1, "segments", path, "xo_core.r1.segments", whole=True)
    body = _range(r1, "body", path, "xo_core.r1.body")
    return Ranges(path, devices, nrb, segments, body)


def check_ranges(sizes, ranges, sizes_path):
    """Fails on the first size of xo_core outside its range, or on a range under the kit's least."""
    where = f"{sizes_path}: xo_core"
    for (name, key), span in ranges.devices.items():
        device = sizes.devices[name]
        least = KITS[sizes.kit][device.model][RANGED_KEYS.index(key)]
        if span.least < least - 1e-9:
            raise SizingError(f"{ranges.path}: xo_core.{name}.{key} starts at {span.least:g} um, under the "
                              f"{least:g} um that {device.model} needs")
        value = getattr(device, key)
        if not span.holds(value):
            raise SizingError(f"{where}.{name}.{key} is {value:g} um, outside its range of {span} um in "
                              f"{ranges.path}")
    if not ranges.nrb_fingers.holds(sizes.nrb_fingers):
        raise SizingError(f"{where}.nrb_fingers is {sizes.nrb_fingers}, outside its range of {ranges.nrb_fingers} "
                          f"in {ranges.path}")
    if not ranges.r1_segments.holds(sizes.r1_segments):
        raise SizingError(f"{where}.r1.segments is {sizes.r1_segments}, outside its range of {ranges.r1_segments} "
                          f"in {ranges.path}")
    body = sizes.devices["r1"].l * sizes.r1_segments
    if not ranges.r1_body.holds(body):
        raise SizingError(f"{where}.r1.l times segments is {body:g} um of body, outside its range of "
                          f"{ranges.r1_body} um in {ranges.path}")


def with_sizes(text, values):
    """sizing.toml's text with the given keys set, each written where the key already stands."""
    sections = {}
    section = ""
    lines = text.splitlines(keepends=True)
    for index, line in enumerate(lines):
        header = re.match(r"^\[([\w.]+)\]\s*(#.*)?$", line)
        if header:
            section = header.group(1)
            continue
        entry = re.match(r"^(\w+)\s*=", line)
        if entry:
            sections[f"{section}.{entry.group(1)}".lstrip(".")] = index
    for name, value in values.items():
        if name not in sections:
            raise SizingError(f"sizing.toml has no key {name} to set")
        key = name.rpartition(".")[2]
        lines[sections[name]] = f"{key} = {value!r}\n"
    return "".join(lines)


def _range(table, key, path, where, whole=False):
    if key not in table:
        raise SizingError(f"{path}: {where} is missing")
    value = table[key]
    kind = "whole numbers" if whole else "positive numbers"
    numbers = isinstance(value, list) and len(value) == 2 and all(
        (_whole(number) if whole else isinstance(number, (int, float)) and not isinstance(number, bool))
        and number > 0 for number in value)
    if not numbers:
        raise SizingError(f"{path}: {where} should be two {kind}, the least and the greatest, not {value!r}")
    least, greatest = value
    if least > greatest:
        raise SizingError(f"{path}: {where} should give the least first, not {value!r}")
    return Range(least, greatest) if whole else Range(float(least), float(greatest))


def _only(table, keys, path, where):
    unknown = sorted(set(table) - keys)
    if unknown:
        raise SizingError(f"{path}: {where} names {', '.join(unknown)}, which is no size that this tool searches")
