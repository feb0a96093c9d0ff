import math
import os
from dataclasses import dataclass
from pathlib import Path

from . import decks, ngspice, spec, tables
from .netlist import core_values
from .sizing import BITS

SEGMENTS = (*(f"trim{bit}" for bit in range(BITS)), "nrb_en")
FIGURES = {**{f"trim{bit}": f"i_seg{bit}_ua" for bit in range(BITS)}, "nrb_en": "i_nrb_ua"}
TOTAL = "total"
TOTAL_FIGURE = "i_vdd_ua"
HEADER = ("process", "vdd", "temp", "segment", "current_ua")

# The segments' switches carry all of the supply current but the control inverters' leakage.
SUM_TOLERANCE = 0.01

MODEL_LIBRARIES = {"sky130A": "sky130A/libs.tech/combined/sky130.lib.spice"}


class CurrentsError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    process: str
    vdd: float
    temp: float

    def __str__(self):
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} C"


# POINTS FROM THE LIMITS
def load_points(path):
    """Every corner's process at every supply and temperature that the limits file names."""
    try:
        limits = spec.load_limits(path)
    except spec.SpecError as error:
        raise CurrentsError(str(error)) from None
    processes = list(dict.fromkeys(corner.process for corner in limits.corners))
    supplies = {corner.vdd for corner in limits.corners}
    temps = {corner.temp for corner in limits.corners}
    for row in limits.rows.values():
        supplies.update(row.at.get("vdd", ()))
        temps.update(row.at.get("temp", ()))
    return [Point(process, vdd, temp) for process in processes for vdd in sorted(supplies) for temp in sorted(temps)]


def select(points, processes=None, supplies=None, temps=None):
    """The points that match every filter given; a filter value that no point has is an error."""
    for name, wanted, have in (("process", processes, {point.process for point in points}),
                               ("supply", supplies, {point.vdd for point in points}),
                               ("temperature", temps, {point.temp for point in points})):
        missing = [value for value in wanted or () if value not in have]
        if missing:
            raise CurrentsError(f"the {name} {missing[0]} is not one of the limits' points")
    return [point for point in points
            if (not processes or point.process in processes) and (not supplies or point.vdd in supplies)
            and (not temps or point.temp in temps)]


# DECKS
def model_library(kit, pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CurrentsError("PDK_ROOT is not set, so the kit's model library cannot be found")
    if kit not in MODEL_LIBRARIES:
        raise CurrentsError(f"the kit {kit!r} has no model library this tool knows")
    library = Path(pdk_root) / MODEL_LIBRARIES[kit]
    if not library.is_file():
        raise CurrentsError(f"{library}: the kit's model library is missing")
    return library


def bench_deck(template, sizes, point, library, schematic):
    text = decks.with_point(decks.fill(template, core_values(sizes)), library, point.process, point.temp, point.vdd,
                            [schematic])
    name = f"supply_op_{point.process}_{point.vdd:g}v_{point.temp:g}c"
    return ngspice.Deck(name, text, (*FIGURES.values(), TOTAL_FIGURE))


def segment_currents(figures, where):
    """Segment currents and the total in uA, after the sum check."""
    currents = {segment: figures[figure] for segment, figure in FIGURES.items()}
    currents[TOTAL] = figures[TOTAL_FIGURE]
    check_sum(currents, where)
    return currents


def check_sum(currents, where):
    total = currents[TOTAL]
    added = sum(currents[segment] for segment in SEGMENTS)
    if not total > 0 or abs(added - total) > SUM_TOLERANCE * total:
        raise CurrentsError(f"{where}: the segments add up to {added:.6g} uA, but the supply draws {total:.6g} uA "
                            f"(allowed {SUM_TOLERANCE:.0%})")


def measure(points, sizes, template, schematic, folder, jobs=None, pdk_root=None):
    if not Path(schematic).is_file():
        raise CurrentsError(f"{schematic}: the schematic netlist is missing (run spawn-kick netlist)")
    library = model_library(sizes.kit, pdk_root)
    decks = [bench_deck(Path(template), sizes, point, library, schematic) for point in points]
    batch = ngspice.run(decks, folder, jobs)
    table = {point: segment_currents(figures, f"{deck.name} at {point}")
             for point, deck, figures in zip(points, decks, batch.figures)}
    return table, batch


# CURRENTS FILE
def write_csv(table, out, command):
    lines = [f"{point.process},{point.vdd:g},{point.temp:g},{segment},{currents[segment]:.7g}"
             for point, currents in table.items() for segment in (*SEGMENTS, TOTAL)]
    tables.write_csv(out, command, HEADER, lines)


def read_csv(path):
    """Segment currents in uA by point; every point needs every segment and the total, and must add up."""
    table = {}
    for where, words in tables.read_csv(path, HEADER, CurrentsError, "currents"):
        process, vdd, temp, segment, current = words
        point = Point(process, _figure(vdd, f"{where}, vdd"), _figure(temp, f"{where}, temp"))
        if segment not in (*SEGMENTS, TOTAL):
            raise CurrentsError(f"{where}: {segment!r} is no segment of xo_core")
        value = _figure(current, f"{where}, current_ua")
        if value < 0:
            raise CurrentsError(f"{where}: the current of {segment} is below zero")
        currents = table.setdefault(point, {})
        if segment in currents:
            raise CurrentsError(f"{where}: {segment} at {point} is given twice")
        currents[segment] = value
    if not table:
        raise CurrentsError(f"{path}: holds no current")
    for point, currents in table.items():
        missing = [segment for segment in (*SEGMENTS, TOTAL) if segment not in currents]
        if missing:
            raise CurrentsError(f"{path}: {point} lacks {', '.join(missing)}")
        check_sum(currents, f"{path}, {point}")
    return table


def _figure(value, where):
    if isinstance(value, bool):
        raise CurrentsError(f"{where} should be a number, not {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise CurrentsError(f"{where} should be a number, not {value!r}") from None
    if not math.isfinite(number):
        raise CurrentsError(f"{where} should be a finite number, not {value!r}")
    return number
