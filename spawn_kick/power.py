import hashlib
import math
from dataclasses import dataclass
from pathlib import Path

from . import analysis, decks, ngspice, startup, tables
from .bands import codes_at

FIGURES = ("p_steady_uw", "im_ss_ua", "a_ss_v", "drive_ss_uw", "i_chirp_off_ua", "rn_ss_ohm", "xin_op_v", "xout_op_v")
PROBE_FIGURES = ("rn_at_50pct_ohm", "rn_at_80pct_ohm", "rn_at_120pct_ohm", "rn_at_150pct_ohm")
PROBE_FRACTIONS = (0.5, 0.8, 1.2, 1.5)
PROBES_OFF = "let probes = 0"
PROBES_ON = "let probes = 1"
HEADER = ("netlist", "process", "vdd", "temp", "code", *FIGURES, *PROBE_FIGURES)
ENVELOPE_FIGURES = ("im_first_ua", "im_last_ua", "growth_per_s")

# The envelope runs start the crystal at two fractions of the steady current, each with the probe
# figure of the power bench at that fraction, and read the growth between the ends of two windows.
ENVELOPE_STARTS = (("low", 0.8, "rn_at_80pct_ohm"), ("high", 1.2, "rn_at_120pct_ohm"))
ENVELOPE_WINDOWS = (1.5e-6, 8e-6)
ENVELOPE_RECORD = "runs/power-envelope.csv"
ENVELOPE_SCRIPT = "runs/power_envelope.py"
ENVELOPE_RECORDED = ("growth_low_per_s", "growth_high_per_s", "rn_at_80pct_ohm", "rn_at_120pct_ohm", "im_ss_ua",
                     "power_cpu_s", "envelope_cpu_s")
ENVELOPE_SOURCES = ("design/sizing.toml", "cells/xo_core.spice.in", "cells/chirp_gen.spice.in", "layout/xo_core.tcl",
                    "layout/extract_xo_core.tcl", "signoff/crystal.spice", "benches/power.sp", "benches/envelope.sp")


class PowerError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    netlist: str
    process: str
    vdd: float
    temp: float
    code: int
    figures: dict

    def __str__(self):
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} C, {self.netlist}"


# DECKS
def deck(point, bench, library, includes, probes=False, netlist="ours"):
    """The power bench at one point, with or without the four levels that read R_N off the steady current."""
    try:
        text = Path(bench).read_text()
    except OSError as error:
        raise PowerError(f"{bench}: cannot read the power bench ({error.strerror})") from None
    if text.count(PROBES_OFF + "\n") != 1:
        raise PowerError(f"{bench}: needs the line '{PROBES_OFF}' once, which switches the probe levels")
    if probes:
        text = text.replace(PROBES_OFF + "\n", PROBES_ON + "\n")
    text = decks.with_point(text, library, point.process, point.temp, point.vdd, includes)
    name = f"power_{netlist}_{point.process}_{point.vdd:g}v_{point.temp:g}c"
    return ngspice.Deck(name, text, FIGURES + (PROBE_FIGURES if probes else ()))


def envelope_deck(point, bench, library, includes, start, pins, first_end, last_end, name):
    """The envelope bench with the stated crystal started at start A of motional current, the pins at their op."""
    if not (start > 0 and first_end > 0 and last_end > first_end):
        raise PowerError(f"the envelope needs a start above zero and windows in order, not {start:g} A, "
                         f"{first_end:g} s and {last_end:g} s")
    try:
        text = Path(bench).read_text()
    except OSError as error:
        raise PowerError(f"{bench}: cannot read the envelope bench ({error.strerror})") from None
    text = decks.with_point(text, library, point.process, point.temp, point.vdd, includes)
    title, _, body = text.partition("\n")
    values = (f".param im_start={start:.6g} xin_start={pins[0]:.6g} xout_start={pins[1]:.6g} "
              f"first_end={first_end:.6g} last_end={last_end:.6g}")
    return ngspice.Deck(name, "\n".join([title, values, body]), ENVELOPE_FIGURES)


def envelope_decks(point, bench, library, includes, figures):
    """The envelope runs at ENVELOPE_STARTS of the steady current that a power run with probes found."""
    steady = figures["im_ss_ua"] * 1e-6
    pins = (figures["xin_op_v"], figures["xout_op_v"])
    return [envelope_deck(point, bench, library, includes, fraction * steady, pins, *ENVELOPE_WINDOWS,
                          f"envelope_{name}") for name, fraction, _ in ENVELOPE_STARTS]


def characterise(bands, points, netlists, bench, library, crystal, chirp, folder, jobs=None, probes=False):
    """Rows of the steady state at the band code of every point, on every netlist."""
    jobs_list = []
    for name, core in netlists.items():
        for point in points:
            code = codes_at(bands, point.vdd)[0]
            jobs_list.append((name, point, code, deck(point, bench, library, [crystal, core, chirp], probes, name)))
    batch = ngspice.run([job[3] for job in jobs_list], folder, jobs)
    rows = [Row(name, point.process, point.vdd, point.temp, code, _checked(figures, point, name))
            for (name, point, code, _), figures in zip(jobs_list, batch.figures)]
    return rows, batch


def _checked(figures, point, netlist):
    for name in ("p_steady_uw", "im_ss_ua", "a_ss_v", "drive_ss_uw"):
        if not figures[name] > 0:
            raise PowerError(f"{point}, {netlist}: the power bench gives {name} = {figures[name]:g}, not above zero")
    return dict(figures)


# WORST POINTS
def greatest(rows, figure):
    """The row with the greatest figure; of equal ones, the first."""
    return _pick(rows, figure, max)


def least(rows, figure):
    """The row with the least figure; of equal ones, the first."""
    return _pick(rows, figure, min)


def _pick(rows, figure, choose):
    if not rows:
        raise PowerError("no rows to judge")
    missing = [row for row in rows if figure not in row.figures]
    if missing:
        raise PowerError(f"{missing[0]}: has no {figure}")
    return choose(rows, key=lambda row: row.figures[figure])


def misses(rows, figure, maximum):
    """The rows whose figure is over the maximum, or not a number."""
    return [row for row in rows if not row.figures[figure] <= maximum]


# ENVELOPE CHECK
def growth_expected(rn_ohm, crystal):
    """Growth rate of the envelope in 1/s where the core shows R_N (negative when it gives energy)."""
    return (-rn_ohm - crystal.rm) / (2 * crystal.lm)


def growth_agrees(measured, expected, factor):
    """Whether a measured growth rate has the sign of the expected one and lies within factor of it."""
    if not factor > 1:
        raise PowerError(f"the factor must be above 1, not {factor:g}")
    if not (math.isfinite(measured) and math.isfinite(expected)) or expected == 0:
        raise PowerError(f"cannot compare the growth rates {measured!r} and {expected!r}")
    ratio = measured / expected
    return 1 / factor <= ratio <= factor


# ENVELOPE RECORD
def envelope_digest(root):
    """SHA-256 over the sources of the envelope runs and their starts and windows."""
    hashed = hashlib.sha256()
    for name in ENVELOPE_SOURCES:
        path = Path(root) / name
        try:
            data = path.read_bytes()
        except OSError as error:
            raise PowerError(f"{path}: cannot read a source of the envelope runs ({error.strerror})") from None
        hashed.update(f"{name}\n{len(data)}\n".encode())
        hashed.update(data)
    hashed.update(repr((ENVELOPE_STARTS, ENVELOPE_WINDOWS)).encode())
    return hashed.hexdigest()


def write_envelope_record(out, commit, figures, digest):
    startup.write_sourced_record(out, f"{ENVELOPE_SCRIPT} on commit {commit}",
                                 {name: figures[name] for name in ENVELOPE_RECORDED}, digest)


def read_envelope_record(root):
    """The envelope runs' recorded figures, refused when the sources they ran on have changed since."""
    try:
        return startup.read_sourced_record(Path(root) / ENVELOPE_RECORD, ENVELOPE_RECORDED, envelope_digest(root),
                                           ENVELOPE_SCRIPT)
    except startup.StartupError as error:
        raise PowerError(str(error)) from None


# NRB BOUND
def nrb_least_rn(crystal, vdd, steady_a, rate_hz_per_s, budget_s, kept=0.8):
    """The least |R_N| with the NRB on that grows i_M from what a chirp at the given rate leaves, after
    the drivers keep the fraction kept of it, to 0.9 of the steady current within budget_s."""
    if not (steady_a > 0 and rate_hz_per_s > 0 and budget_s > 0 and 0 < kept <= 1 and vdd > 0):
        raise PowerError("the NRB bound needs a steady current, a rate, a budget and a kept fraction above zero")
    w_0 = 1 / math.sqrt(crystal.lm * crystal.cm)
    s = 2 * math.pi * rate_hz_per_s / w_0 ** 2
    start = kept * float(analysis.i_m_ci_slope(w_0, crystal.cm, vdd, s))
    target = 0.9 * steady_a
    if target <= start:
        return crystal.rm
    return crystal.rm + 2 * crystal.lm * math.log(target / start) / budget_s


# CHARACTERISATION FILE
def write_csv(rows, out, command):
    lines = []
    for row in rows:
        values = [f"{row.figures[name]:.6g}" if name in row.figures else "" for name in FIGURES + PROBE_FIGURES]
        lines.append(",".join([row.netlist, row.process, f"{row.vdd:g}", f"{row.temp:g}", str(row.code), *values]))
    tables.write_csv(out, command, HEADER, lines)


def read_csv(path):
    rows, seen = [], set()
    for where, words in tables.read_csv(path, HEADER, PowerError, "power characterisation"):
        netlist, process, vdd, temp, code = words[:5]
        if not netlist or not process:
            raise PowerError(f"{where}: names no netlist or process")
        figures = {}
        for name, text in zip(FIGURES + PROBE_FIGURES, words[5:]):
            if text or name in FIGURES:
                figures[name] = _number(text, where, name)
        row = Row(netlist, process, _number(vdd, where, "vdd"), _number(temp, where, "temp"),
                  tables.code(code, where, "code", PowerError), figures)
        key = (row.netlist, row.process, row.vdd, row.temp)
        if key in seen:
            raise PowerError(f"{where}: {row} is given twice")
        seen.add(key)
        rows.append(row)
    if not rows:
        raise PowerError(f"{path}: holds no row")
    return rows


def _number(text, where, field):
    return tables.number(text, where, field, PowerError)
