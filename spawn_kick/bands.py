import math
from dataclasses import dataclass
from pathlib import Path

from . import decks, ngspice, tables
from .sizing import EDGE_TOLERANCE

HEADER = ("netlist", "process", "vdd", "temp", "code", "allowance", "least_code")
GIVEN = ("allowance_first", "allowance_second")
SEARCHED = ("least_code", "least_code_allowance")


class BandError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    netlist: str
    process: str
    vdd: float
    temp: float
    code: int
    allowance: float
    least_code: int | None = None

    def __str__(self):
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} C, {self.netlist}"


# BANDS
def on_edge(vdd, edge):
    return abs(vdd - edge) <= EDGE_TOLERANCE


def takes_in(band, vdd):
    return band.low - EDGE_TOLERANCE <= vdd <= band.high + EDGE_TOLERANCE


def holding(bands, vdd):
    """The bands whose edges take in vdd: two on an edge between bands, else one or none."""
    return [band for band in bands if takes_in(band, vdd)]


def codes_at(bands, vdd):
    """The code of the band below and of the band above vdd, which differ only on an edge between bands."""
    found = holding(bands, vdd)
    if not found:
        raise BandError(f"{vdd:g} V lies in no band ({span(bands)})")
    return found[0].code, found[-1].code


def span(bands):
    return f"the bands run from {bands[0].low:g} V to {bands[-1].high:g} V"


def edges(bands):
    return [bands[0].low, *(band.high for band in bands)]


def supplies(bands):
    """Every edge and the middle of every band, lowest first."""
    middles = [(band.low + band.high) / 2 for band in bands]
    return sorted({*edges(bands), *middles})


def for_rail(bands, vdd, tolerance_pct, supply_range):
    """The band that holds a rail of vdd within tolerance_pct, or an error that says why none does."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise BandError(f"the supply must be a positive number of volts, not {vdd!r}")
    if not (math.isfinite(tolerance_pct) and 0 <= tolerance_pct < 100):
        raise BandError(f"the tolerance must be a percentage from 0 to under 100, not {tolerance_pct!r}")
    least, most = supply_range
    low, high = vdd * (1 - tolerance_pct / 100), vdd * (1 + tolerance_pct / 100)
    rail = f"{vdd:g} V" if tolerance_pct == 0 else f"{vdd:g} V ±{tolerance_pct:g}% ({low:.4g} V to {high:.4g} V)"
    if low < least - EDGE_TOLERANCE or high > most + EDGE_TOLERANCE:
        raise BandError(f"the rail {rail} leaves the specification's supply range of {least:g} V to {most:g} V")
    found = [band for band in bands if band.low - EDGE_TOLERANCE <= low and high <= band.high + EDGE_TOLERANCE]
    if not found:
        touched = [band for band in bands if low < band.high - EDGE_TOLERANCE and high > band.low + EDGE_TOLERANCE]
        names = [f"{band} (code {band.code})" for band in touched]
        names = " and ".join([", ".join(names[:-1]), names[-1]] if len(names) > 1 else names)
        raise BandError(f"the rail {rail} spans the bands {names}; no one code is held over it")
    # A single supply on an edge between two bands may take either code, and the smaller draws less.
    return min(found, key=lambda band: (band.code, band.low))


# DECKS
def deck(point, bench, library, includes, codes, search, bound, netlist="ours"):
    first, second = codes
    try:
        text = Path(bench).read_text()
    except OSError as error:
        raise BandError(f"{bench}: cannot read the band bench ({error.strerror})") from None
    text = decks.with_point(text, library, point.process, point.temp, point.vdd, includes)
    title, _, body = text.partition("\n")
    values = f".param code_first={first} code_second={second} bound={bound:g} search={int(bool(search))}"
    name = f"band_{netlist}_{point.process}_{point.vdd:g}v_{point.temp:g}c"
    return ngspice.Deck(name, "\n".join([title, values, body]), GIVEN + (SEARCHED if search else ()))


def characterise(bands, points, netlists, bench, library, crystal, chirp, folder, bound, jobs=None, search=False):
    """Rows of the allowance at the band codes of every point, on every netlist, and the least code if searched."""
    jobs_list = []
    for name, core in netlists.items():
        for point in points:
            codes = codes_at(bands, point.vdd)
            jobs_list.append((name, point, codes, deck(point, bench, library, [crystal, core, chirp], codes, search,
                                                       bound, name)))
    batch = ngspice.run([job[3] for job in jobs_list], folder, jobs)
    rows = []
    for (name, point, codes, _), figures in zip(jobs_list, batch.figures):
        least = _least(figures, point, name) if search else None
        rows.append(Row(name, point.process, point.vdd, point.temp, codes[0], figures[GIVEN[0]], least))
        if codes[1] != codes[0]:
            rows.append(Row(name, point.process, point.vdd, point.temp, codes[1], figures[GIVEN[1]], least))
    return rows, batch


def _least(figures, point, netlist):
    value = figures["least_code"]
    if value != int(value) or not 1 <= value <= 255:
        raise BandError(f"{point}, {netlist}: the band bench gives a least code of {value:g}, not a code")
    return int(value)


# CHOICE AND JUDGEMENT
def inside(band, rows):
    """The rows whose supply lies in the band, its edges taken in."""
    return [row for row in rows if takes_in(band, row.vdd)]


def least_codes(bands, rows):
    """For each band, the largest of the least codes at the points that its edges take in."""
    chosen = []
    for band in bands:
        inside_rows = inside(band, rows)
        if not inside_rows or any(row.least_code is None for row in inside_rows):
            raise BandError(f"the band {band} has no searched point")
        chosen.append(max(row.least_code for row in inside_rows))
    return chosen


def judge(bands, rows, search, bound):
    """Lines that give each band's least allowance at its code, and the least codes if searched; and
    whether any row at a band's code misses the bound or a least code differs from the published one."""
    lines, failed = [], False
    for band in bands:
        own = [row for row in inside(band, rows) if row.code == band.code]
        if not own:
            lines.append(f"{band}, code {band.code}: no point of this run lies in the band")
            continue
        low, missed = worst(own), misses(own, bound)
        failed |= bool(missed)
        lines.append(f"{band}, code {band.code}: least allowance {low.allowance:.3f} at {low}"
                     + (f"; {len(missed)} of {len(own)} under {bound:g}" if missed else ""))
    if search:
        for band, code in zip(bands, least_codes(bands, rows)):
            failed |= code != band.code
            verdict = "as published" if code == band.code else f"published {band.code}"
            lines.append(f"{band}: least code that holds at every point of this run {code}, {verdict}")
    return lines, failed


def band_rows(band, rows, where=None):
    """The rows of a band's own code at its two edges, which must hold the same conditions at each edge."""
    found = [row for row in rows if row.code == band.code and (on_edge(row.vdd, band.low) or on_edge(row.vdd, band.high))]
    conditions = {(row.netlist, row.process, row.temp) for row in rows}
    for edge in (band.low, band.high):
        have = {(row.netlist, row.process, row.temp) for row in found if on_edge(row.vdd, edge)}
        missing = sorted(conditions - have)
        if missing:
            netlist, process, temp = missing[0]
            raise BandError(f"{where or 'the characterisation'} has no row of code {band.code} at {edge:g} V "
                            f"({process}, {temp:g} C, {netlist}), so the band {band} is not characterised at its code")
    return found


def worst(rows):
    if not rows:
        raise BandError("no rows to judge")
    return min(rows, key=lambda row: row.allowance)


def misses(rows, bound):
    return [row for row in rows if not row.allowance >= bound]


# CHARACTERISATION FILE
def write_csv(rows, out, command):
    lines = [f"{row.netlist},{row.process},{row.vdd:g},{row.temp:g},{row.code},{row.allowance:.6g},"
             + ("" if row.least_code is None else str(row.least_code)) for row in rows]
    tables.write_csv(out, command, HEADER, lines)


def read_csv(path):
    rows, seen = [], set()
    for where, words in tables.read_csv(path, HEADER, BandError, "characterisation"):
        netlist, process, vdd, temp, code, allowance, least = words
        if not netlist or not process:
            raise BandError(f"{where}: names no netlist or process")
        row = Row(netlist, process, _number(vdd, where, "vdd"), _number(temp, where, "temp"),
                  _code(code, where, "code"), _number(allowance, where, "allowance"),
                  _code(least, where, "least_code") if least else None)
        key = (row.netlist, row.process, row.vdd, row.temp, row.code)
        if key in seen:
            raise BandError(f"{where}: code {row.code} at {row} is given twice")
        seen.add(key)
        rows.append(row)
    if not rows:
        raise BandError(f"{path}: holds no row")
    return rows


def _number(text, where, field):
    return tables.number(text, where, field, BandError)


def _code(text, where, field):
    return tables.code(text, where, field, BandError)
