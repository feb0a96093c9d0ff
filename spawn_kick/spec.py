import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

CRYSTAL_PARAMETERS = ("xtal_fosc", "xtal_lm", "xtal_cm", "xtal_rm", "xtal_c1", "xtal_c2", "xtal_c3")

# The motional arm must resonate within this fraction of xtal_fosc. Table I of the chirp-injection
# paper prints C_M in nF, which puts the resonance near 1.24 MHz and is caught here.
RESONANCE_TOLERANCE = 0.01

SCALES = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+))(?:e([+-]?\d+))?(meg|[tgkmunpf])?", re.IGNORECASE)
NAME = re.compile(r"[a-z_][\w.]*", re.IGNORECASE)
FIGURE = re.compile(r"[a-z_]\w*\.[a-z_]\w*", re.IGNORECASE)
HEADER = re.compile(r"\s*\[\[?[\w.\"' -]*\]\]?\s*(#.*)?$")

CORNER_KEYS = ("name", "process", "vdd", "temp")
AT_KEYS = ("vdd", "temp")


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Crystal:
    path: str
    fosc: float
    lm: float
    cm: float
    rm: float
    c1: float
    c2: float
    c3: float

    @property
    def resonance(self):
        return 1 / (2 * math.pi * math.sqrt(self.lm * self.cm))


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    cell: str
    minimum: float | None
    maximum: float | None
    unit: str
    stretch: bool
    at: dict
    corners: tuple | None
    samples: int | None
    about: str


@dataclass(frozen=True)
class Limits:
    path: str
    corners: tuple
    rows: dict
    includes: tuple

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SpecError(f"{self.path}: no corner named {name!r}")


# CRYSTAL FILE
def load_crystal(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpecError(f"{path}: cannot read the crystal ({error.strerror})") from None

    values, lines = {}, {}
    for name, value, number in _assignments(text, path):
        where = f"{path}, line {number}"
        if name in lines:
            raise SpecError(f"{path}, lines {lines[name]} and {number}: {name} is defined twice")
        values[name] = _number(spice_number(value, f"{where}: {name}"), f"{where}: {name}")
        lines[name] = number

    for name in CRYSTAL_PARAMETERS:
        if name not in values:
            raise SpecError(f"{path}: {name} is not defined")
        if values[name] <= 0:
            raise SpecError(f"{path}, line {lines[name]}: {name} is {values[name]:g}, but must be above zero")

    crystal = Crystal(str(path), *(values[name] for name in CRYSTAL_PARAMETERS))
    offset = crystal.resonance / crystal.fosc - 1
    if abs(offset) > RESONANCE_TOLERANCE:
        raise SpecError(f"{path}, lines {lines['xtal_lm']} and {lines['xtal_cm']}: xtal_lm and xtal_cm resonate at "
                        f"{crystal.resonance / 1e6:.6g} MHz, {offset:+.2%} from xtal_fosc of {crystal.fosc / 1e6:.6g} MHz "
                        f"(allowed {RESONANCE_TOLERANCE:.0%})")
    return crystal


def spice_number(word, where):
    """A plain SPICE number with an optional scale suffix, as a float."""
    match = SPICE_NUMBER.fullmatch(word)
    if not match:
        raise SpecError(f"{where} is {word!r}, which is no plain SPICE number" if word else f"{where} has no value")
    mantissa, exponent, scale = match.groups()
    power = int(exponent or 0) + (SCALES[scale.lower()] if scale else 0)
    # Joining the powers before converting keeps 4.0084m exactly equal to 4.0084e-3.
    return float(f"{mantissa}e{power}")


def _assignments(text, path):
    """Every name, value word and line number of the file's .param statements, names in lower case."""
    statement = None
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r"[$;]", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            body = line[1:]
            if statement is None:
                raise SpecError(f"{path}, line {number}: continues no statement")
        else:
            words = line.split(maxsplit=1)
            statement = words[0].lower()
            body = words[1] if len(words) > 1 else ""
        if statement == ".param":
            yield from ((name, value, number) for name, value in _split_assignments(body, f"{path}, line {number}"))


def _split_assignments(body, where):
    # Split on = and white space, keeping a braced or quoted expression as one word.
    words = re.findall(r"\{[^}]*\}?|'[^']*'?|=|[^\s=]+", body)
    found, index = [], 0
    while index < len(words):
        name = words[index]
        if not NAME.fullmatch(name) or index + 1 == len(words) or words[index + 1] != "=":
            raise SpecError(f"{where}: cannot read the assignment at {name!r}")
        value = words[index + 2] if index + 2 < len(words) else ""
        if value == "=" or index + 3 < len(words) and words[index + 3] == "=":
            value = ""
        found.append((name.lower(), value))
        index += 3 if value else 2
    return found


# LIMITS FILE
def load_limits(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpecError(f"{path}: cannot read the limits ({error.strerror})") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from None

    corner_lines = _table_lines(text, "corner")
    entries = table.get("corner")
    if not isinstance(entries, list) or not entries or not all(isinstance(entry, dict) for entry in entries):
        raise SpecError(f"{path}: needs at least one [[corner]] table")
    corners = {}
    for index, entry in enumerate(entries):
        corner = _corner(entry, _where(path, corner_lines, index))
        if corner.name in corners:
            raise SpecError(f"{_where(path, corner_lines, index)}: corner {corner.name} is given twice")
        corners[corner.name] = corner

    row_lines = _table_lines(text, "spec")
    entries = table.get("spec")
    if not isinstance(entries, list) or not entries or not all(isinstance(entry, dict) for entry in entries):
        raise SpecError(f"{path}: needs at least one [[spec]] row")
    rows = {}
    for index, entry in enumerate(entries):
        row = _row(entry, corners, _where(path, row_lines, index))
        if row.name in rows:
            raise SpecError(f"{_where(path, row_lines, index)}: row {row.name} is given twice")
        rows[row.name] = row

    return Limits(str(path), tuple(corners.values()), rows, _includes(table, text, path))


def _corner(entry, where):
    unknown = [key for key in entry if key not in CORNER_KEYS]
    if unknown:
        raise SpecError(f"{where}: a corner takes no {unknown[0]!r}")
    name = _text(entry, "name", where, "corner")
    where = f"{where}: corner {name}"
    process = _text(entry, "process", where)
    vdd = _number(entry.get("vdd"), f"{where}, vdd")
    if vdd <= 0:
        raise SpecError(f"{where}, vdd is {vdd:g}, but must be above zero")
    return Corner(name, process, vdd, _number(entry.get("temp"), f"{where}, temp"))


def _row(entry, corners, where):
    name = _text(entry, "name", where, "row")
    where = f"{where}: row {name}"
    figure = _text(entry, "figure", where)
    if not FIGURE.fullmatch(figure):
        raise SpecError(f"{where}, figure {figure!r} is not of the form bench.figure")
    cell = _text(entry, "cell", where)

    # Bounds
    if "min" not in entry and "max" not in entry:
        raise SpecError(f"{where} gives neither min nor max")
    minimum = _number(entry["min"], f"{where}, min") if "min" in entry else None
    maximum = _number(entry["max"], f"{where}, max") if "max" in entry else None
    if minimum is not None and maximum is not None and not minimum < maximum:
        raise SpecError(f"{where}, min {minimum:g} is not below max {maximum:g}")

    # Where it is judged
    at = entry.get("at", {})
    if not isinstance(at, dict):
        raise SpecError(f"{where}, at should be a table, not {at!r}")
    unknown = [key for key in at if key not in AT_KEYS]
    if unknown:
        raise SpecError(f"{where}, at takes no {unknown[0]!r}")
    points = {}
    for key, values in at.items():
        if not isinstance(values, list) or not values:
            raise SpecError(f"{where}, at.{key} should be a list of numbers, not {values!r}")
        points[key] = tuple(_number(value, f"{where}, at.{key}") for value in values)
    if any(vdd <= 0 for vdd in points.get("vdd", ())):
        raise SpecError(f"{where}, at.vdd holds a supply that is not above zero")
    named = entry.get("corners")
    if named is not None:
        if not isinstance(named, list) or not named or not all(isinstance(corner, str) for corner in named):
            raise SpecError(f"{where}, corners should be a list of corner names, not {named!r}")
        missing = [corner for corner in named if corner not in corners]
        if missing:
            raise SpecError(f"{where}, corners names {missing[0]}, which is no [[corner]]")
        named = tuple(named)
    samples = entry.get("samples")
    if samples is not None and (not isinstance(samples, int) or isinstance(samples, bool) or samples < 1):
        raise SpecError(f"{where}, samples should be a whole number of 1 or more, not {samples!r}")

    unit = entry.get("unit", "")
    stretch = entry.get("stretch", False)
    about = entry.get("about", "")
    if not isinstance(unit, str) or not isinstance(about, str):
        raise SpecError(f"{where}, unit and about should be text")
    if not isinstance(stretch, bool):
        raise SpecError(f"{where}, stretch should be true or false, not {stretch!r}")
    return Row(name, figure, cell, minimum, maximum, unit, stretch, points, named, samples, about)


def _includes(table, text, path):
    spice = table.get("spice", {})
    includes = spice.get("include", []) if isinstance(spice, dict) else None
    if not isinstance(includes, list) or not all(isinstance(include, str) and include for include in includes):
        line = next((number for number, found in enumerate(text.splitlines(), 1)
                     if re.match(r"\s*(include|spice)\s*=", found)), None)
        where = f"{path}, line {line}" if line else str(path)
        raise SpecError(f"{where}: [spice] include should be a list of file names")
    return tuple(includes)


# NUMBERS AND TEXT
def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{where} should be a number, not {value!r}")
    try:
        number = float(value)
    except OverflowError:
        raise SpecError(f"{where} is too large") from None
    if not math.isfinite(number):
        raise SpecError(f"{where} should be a finite number, not {value!r}")
    return number


def _text(entry, key, where, kind=None):
    value = entry.get(key)
    if not isinstance(value, str) or not value.strip():
        owner = f"{where}: a {kind}" if kind else where
        raise SpecError(f"{owner} needs a {key}" if value is None else f"{owner}, {key} should be text, not {value!r}")
    return value


# LINES OF THE TABLES
def _table_lines(text, table):
    """For each [[table]] in file order, the line of its name key, or of its header where it has none."""
    found, header, name = [], None, None
    for number, line in enumerate(text.splitlines() + ["[]"], 1):
        if HEADER.match(line):
            if header is not None:
                found.append(name or header)
            header, name = (number, None) if re.match(rf"\s*\[\[\s*{table}\s*\]\]", line) else (None, None)
        elif header is not None and name is None and re.match(r"\s*name\s*=", line):
            name = number
    return found


def _where(path, lines, index):
    return f"{path}, line {lines[index]}" if index < len(lines) else str(path)
