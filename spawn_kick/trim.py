import math
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from . import bands, decks, ngspice, tables
from .currents import Point
from .sizing import BITS

CARRY_CODES = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128, 255)
EVERY_CODE = tuple(range(2**BITS))
DNL_FIGURES = tuple(f"dnl_{bit}_lsb" for bit in range(BITS))
LEAST_FIGURE = "step_least_lsb"
ROW = "trim_step"

# The bench's code list, which the every-code mode replaces with the whole range.
CARRY_LINE = "compose codes values " + " ".join(str(code) for code in CARRY_CODES)
EVERY_LINE = f"compose codes start=0 stop={2**BITS - 1} step=1"

# The deck prints gm with six significant digits, so DNL taken again from the printed gm can differ
# from the deck's own by about 1e-3 LSB at the least figures this bank gives. The least step and the
# DNL of its bit come from the same step inside the deck, so they differ only by their rounding.
CHECK_TOLERANCE = 0.01
ROUNDING = 1e-5

HEADER = ("netlist", "process", "vdd", "temp", "lsb_ms", *DNL_FIGURES, LEAST_FIGURE)
CODE_HEADER = ("netlist", "process", "vdd", "temp", "code", "gm_ms", "allowance")


class TrimError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    netlist: str
    process: str
    vdd: float
    temp: float
    lsb_ms: float
    dnl: tuple
    step_least_lsb: float

    @property
    def least_bit(self):
        return min(range(len(self.dnl)), key=lambda bit: self.dnl[bit])

    def __str__(self):
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} C, {self.netlist}"


@dataclass(frozen=True)
class CodeRow:
    netlist: str
    process: str
    vdd: float
    temp: float
    code: int
    gm_ms: float
    allowance: float


def gm_figure(code):
    return f"gm_{code}_ms"


# POINTS AND BOUND
def default_points(limits):
    """Every corner's own point, then every corner's process at the least and most supply and temperature."""
    supplies = sorted({min(corner.vdd for corner in limits.corners), max(corner.vdd for corner in limits.corners)})
    temps = sorted({min(corner.temp for corner in limits.corners), max(corner.temp for corner in limits.corners)})
    processes = list(dict.fromkeys(corner.process for corner in limits.corners))
    points = [Point(corner.process, corner.vdd, corner.temp) for corner in limits.corners]
    points += [Point(process, vdd, temp) for process in processes for vdd in supplies for temp in temps]
    return list(dict.fromkeys(points))


def row_bound(config, name=ROW):
    """The min of the named own row in the signoff configuration."""
    path = Path(config)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise TrimError(f"{path}: cannot read the configuration ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise TrimError(f"{path}: not valid TOML ({error})") from None
    rows = [row for row in table.get("spec", []) if isinstance(row, dict) and row.get("name") == name]
    if len(rows) != 1:
        raise TrimError(f"{path}: needs one [[spec]] row named {name}, has {len(rows)}; or pass --bound")
    bound = rows[0].get("min")
    if isinstance(bound, bool) or not isinstance(bound, (int, float)) or not math.isfinite(bound) or bound <= 0:
        raise TrimError(f"{path}: the row {name} needs a min above zero, not {bound!r}")
    return float(bound)


# DECKS
def deck(point, bench, library, includes, netlist="ours", every_code=False):
    try:
        text = Path(bench).read_text()
    except OSError as error:
        raise TrimError(f"{bench}: cannot read the trim bench ({error.strerror})") from None
    codes = CARRY_CODES
    if every_code:
        if text.count(CARRY_LINE) != 1:
            raise TrimError(f"{bench}: holds no single line '{CARRY_LINE}' for the every-code run to replace")
        text = text.replace(CARRY_LINE, EVERY_LINE)
        codes = EVERY_CODE
    text = decks.with_point(text, library, point.process, point.temp, point.vdd, includes)
    name = f"trim_{netlist}_{point.process}_{point.vdd:g}v_{point.temp:g}c" + ("_every" if every_code else "")
    return ngspice.Deck(name, text, (*(gm_figure(code) for code in codes), *DNL_FIGURES, LEAST_FIGURE))


def row_from(figures, point, netlist):
    """A row of the deck's DNL and least step, after holding them to the steps that its printed gm give."""
    where = f"{point}, {netlist}"
    missing = [name for name in (*(gm_figure(code) for code in CARRY_CODES), *DNL_FIGURES, LEAST_FIGURE)
               if name not in figures]
    if missing:
        raise TrimError(f"{where}: the trim bench gives no {missing[0]}")
    gm = {code: figures[gm_figure(code)] for code in CARRY_CODES}
    lsb = (gm[255] - gm[0]) / 255
    if not lsb > 0:
        raise TrimError(f"{where}: gm(255) {gm[255]:g} mS does not exceed gm(0) {gm[0]:g} mS, so there is no LSB")
    dnl = tuple(figures[name] for name in DNL_FIGURES)
    for bit, value in enumerate(dnl):
        upper = 1 << bit
        again = (gm[upper] - gm[upper - 1]) / lsb - 1
        if abs(again - value) > CHECK_TOLERANCE:
            raise TrimError(f"{where}: the bench gives DNL {value:.4g} LSB at bit {bit}, but its gm give {again:.4g}")
    _hold_least(where, dnl, figures[LEAST_FIGURE], "the bench gives")
    return Row(netlist, point.process, point.vdd, point.temp, lsb, dnl, figures[LEAST_FIGURE])


def _hold_least(where, dnl, least, giver):
    again = 1 + min(dnl)
    if abs(least - again) > ROUNDING * max(abs(again), 1.0):
        raise TrimError(f"{where}: {giver} {LEAST_FIGURE} {least:.6g}, but the least step of its bits is {again:.6g}")


def characterise(points, netlists, bench, library, crystal, chirp, folder, jobs):
    """A row of DNL and least step at every point on every netlist."""
    found = [(name, point) for name, core in netlists.items() for point in points]
    runs = [deck(point, bench, library, [crystal, netlists[name], chirp], name) for name, point in found]
    batch = ngspice.run(runs, folder, jobs)
    return [row_from(figures, point, name) for (name, point), figures in zip(found, batch.figures)], batch


def every_code(point, netlist, core, bench, band_bench, library, crystal, chirp, folder, jobs, allowance_bound):
    """gm at every code from one run of the trim bench, and the NRB-off allowance at every code from
    the band bench, two codes a run."""
    includes = [crystal, core, chirp]
    runs = [deck(point, bench, library, includes, netlist, every_code=True)]
    pairs = [EVERY_CODE[index:index + 2] for index in range(0, len(EVERY_CODE), 2)]
    for pair in pairs:
        try:
            band = bands.deck(point, band_bench, library, includes, pair, False, allowance_bound, netlist)
        except bands.BandError as error:
            raise TrimError(str(error)) from None
        runs.append(replace(band, name=f"{band.name}_{pair[0]}_{pair[1]}"))
    batch = ngspice.run(runs, folder, jobs)
    gm_figures, band_figures = batch.figures[0], batch.figures[1:]
    allowance = {}
    for pair, figures in zip(pairs, band_figures):
        allowance[pair[0]], allowance[pair[1]] = figures[bands.GIVEN[0]], figures[bands.GIVEN[1]]
    rows = [CodeRow(netlist, point.process, point.vdd, point.temp, code, gm_figures[gm_figure(code)], allowance[code])
            for code in EVERY_CODE]
    return rows, row_from(gm_figures, point, netlist), batch


# JUDGEMENT
def worst(rows):
    if not rows:
        raise TrimError("no rows to judge")
    return min(rows, key=lambda row: row.step_least_lsb)


def misses(rows, bound):
    return [row for row in rows if not row.step_least_lsb >= bound]


def judge(rows, bound):
    """A line that gives the point of the least step against the bound, and whether any row misses it."""
    low = worst(rows)
    missed = misses(rows, bound)
    line = (f"least step {low.step_least_lsb:.3f} LSB at bit {low.least_bit} ({low}), against a min of {bound:g} LSB"
            + (f"; {len(missed)} of {len(rows)} points under" if missed else f"; all {len(rows)} points hold"))
    return line, bool(missed)


# FILES
def write_csv(rows, out, command):
    lines = [",".join([row.netlist, row.process, f"{row.vdd:g}", f"{row.temp:g}", f"{row.lsb_ms:.6g}",
                       *(f"{value:.6g}" for value in row.dnl), f"{row.step_least_lsb:.6g}"]) for row in rows]
    tables.write_csv(out, command, HEADER, lines)


def read_csv(path):
    rows = []
    for where, words in tables.read_csv(path, HEADER, TrimError, "trim characterisation"):
        netlist, process, vdd, temp, lsb, *rest = words
        if not netlist or not process:
            raise TrimError(f"{where}: names no netlist or process")
        numbers = [_number(text, where, field) for text, field in zip(rest, HEADER[5:])]
        dnl, least = tuple(numbers[:-1]), numbers[-1]
        _hold_least(where, dnl, least, "the row gives")
        rows.append(Row(netlist, process, _number(vdd, where, "vdd"), _number(temp, where, "temp"),
                        _number(lsb, where, "lsb_ms"), dnl, least))
    if not rows:
        raise TrimError(f"{path}: holds no row")
    return rows


def write_code_csv(rows, out, command):
    lines = [f"{row.netlist},{row.process},{row.vdd:g},{row.temp:g},{row.code},{row.gm_ms:.6g},{row.allowance:.6g}"
             for row in rows]
    tables.write_csv(out, command, CODE_HEADER, lines)


# PLOT
def plot(rows, allowance_bound, out, title):
    """gm and the NRB-off allowance against code, with the carry codes marked on gm."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if not rows:
        raise TrimError("no codes to plot")
    codes = [row.code for row in rows]
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2), dpi=100)
    upper.plot(codes, [row.gm_ms for row in rows], color="black", linewidth=1.0, label="gm, trim bench")
    carries = [row for row in rows if row.code in CARRY_CODES]
    upper.plot([row.code for row in carries], [row.gm_ms for row in carries], "o", markersize=3,
               color="tab:blue", label="carry codes")
    upper.set_ylabel("gm at xtal_fosc (mS)")
    upper.legend(fontsize=7, loc="upper left")

    lower.plot(codes, [row.allowance for row in rows], color="black", linewidth=1.0, label="allowance, band bench")
    lower.axhline(allowance_bound, color="0.3", linewidth=0.8, linestyle=":")
    lower.annotate(f"allowance {allowance_bound:g}", (4, allowance_bound * 1.1), fontsize=8, color="0.3")
    lower.set_ylabel("allowance, NRB off")
    lower.set_xlabel("trim code")
    lower.set_xlim(0, 2**BITS - 1)
    for axes in (upper, lower):
        axes.grid(True, color="0.9")
    upper.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(out, metadata={"Software": None})
    plt.close(figure)


def _number(text, where, field):
    return tables.number(text, where, field, TrimError)
