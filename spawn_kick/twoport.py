import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import analysis, decks, ngspice, tables
from .currents import model_library
from .netlist import core_values
from .sizing import BITS

# LIMITS
# Equation (2) with gm = Re(Y21) and the two-port's capacitances, against the rn bench's .ac impedance,
# and the full two-port expression, output conductance included.
EQUATION_LIMIT = 0.10
FULL_LIMIT = 0.02

Y_FIGURES = ("y11_re", "y11_im", "y12_re", "y12_im", "y21_re", "y21_im", "y22_re", "y22_im")
TWOPORT_FIGURES = ("frequency_hz", *Y_FIGURES, "gm_op")
RN_FIGURES = ("rn_ohm",)
CODE_INCLUDE = re.compile(r"(?im)^\.include\s+\S*xo_core_code\.spice\s*$")
CSV_HEADER = ("corner", "process", "vdd", "temp", "code", "gm_ms", "gm_op_ms", "c_in_ff", "c_out_ff", "c_x_ff",
              "rn_bench_ohm", "rn_equation_ohm", "rn_full_ohm", "rn_op_ohm", "error_equation_pct",
              "error_full_pct", "error_op_pct", "t_startup_us", "im0_na")


class TwoPortError(Exception):
    pass


@dataclass(frozen=True)
class Measurement:
    corner: str
    process: str
    vdd: float
    temp: float
    code: int
    rn_bench: float
    frequency: float
    y: np.ndarray
    gm_op: float

    def __str__(self):
        return f"{self.corner} ({self.process}, {self.vdd:g} V, {self.temp:g} C), code {self.code}"


@dataclass(frozen=True)
class Comparison:
    measurement: Measurement
    gm: float
    c_in: float
    c_out: float
    c_x: float
    rn_equation: float
    rn_full: float
    rn_op: float

    @property
    def error_equation(self):
        return relative_error(self.rn_equation, self.measurement.rn_bench)

    @property
    def error_full(self):
        return relative_error(self.rn_full, self.measurement.rn_bench)

    @property
    def error_op(self):
        return relative_error(self.rn_op, self.measurement.rn_bench)


@dataclass(frozen=True)
class Verdict:
    passed: bool
    worst_equation: Comparison
    worst_full: Comparison
    lines: tuple


# DECKS
def code_parameters(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 1 << BITS:
        raise TwoPortError(f"the trim code must be a whole number from 0 to {(1 << BITS) - 1}, not {code!r}")
    bits = [code >> bit & 1 for bit in range(BITS)]
    return "\n".join(f".param trim_{name}{bit}={value}" for name in ("default", "low", "high")
                     for bit, value in enumerate(bits))


def bench_text(template, values, corner, code, library, crystal, netlists):
    """A bench with the models, the point, the crystal and the netlists after its title, and the code in place."""
    text, found = CODE_INCLUDE.subn(code_parameters(code), decks.fill(template, values))
    if found != 1:
        raise TwoPortError(f"{template}: needs one .include of xo_core_code.spice, has {found}")
    return decks.with_point(text, library, corner.process, corner.temp, corner.vdd, [crystal, *netlists])


def bench_decks(corner, code, sizes, library, crystal, netlists, benches="benches"):
    values = core_values(sizes)
    name = f"{corner.name}_{corner.vdd:g}v_{corner.temp:g}c_code{code}"
    return (ngspice.Deck(f"rn_{name}", bench_text(Path(benches) / "rn.sp", values, corner, code, library, crystal,
                                                  netlists), RN_FIGURES),
            ngspice.Deck(f"twoport_{name}", bench_text(Path(benches) / "twoport.sp.in", values, corner, code,
                                                       library, crystal, netlists), TWOPORT_FIGURES))


def measure(points, sizes, library, crystal, netlists, folder, jobs=None, benches="benches"):
    """Both benches at every (corner, code) pair, in one batch; returns the measurements and the batch.

    netlists holds the schematic of xo_core and of chirp_gen, which both benches hold at ci_en low.
    """
    points = list(points)
    netlists = list(netlists)
    for netlist in netlists:
        if not Path(netlist).is_file():
            raise TwoPortError(f"{netlist}: the schematic netlist is missing (run spawn-kick netlist)")
    pairs = [bench_decks(corner, code, sizes, library, crystal, netlists, benches) for corner, code in points]
    batch = ngspice.run([deck for pair in pairs for deck in pair], folder, jobs)
    found = [measurement(corner, code, batch.figures[2 * index], batch.figures[2 * index + 1])
             for index, (corner, code) in enumerate(points)]
    return found, batch


def measurement(corner, code, rn_figures, twoport_figures):
    y = np.array([[complex(twoport_figures["y11_re"], twoport_figures["y11_im"]),
                   complex(twoport_figures["y12_re"], twoport_figures["y12_im"])],
                  [complex(twoport_figures["y21_re"], twoport_figures["y21_im"]),
                   complex(twoport_figures["y22_re"], twoport_figures["y22_im"])]])
    return Measurement(corner.name, corner.process, corner.vdd, corner.temp, code, rn_figures["rn_ohm"],
                       twoport_figures["frequency_hz"], y, twoport_figures["gm_op"])


# EVALUATION
def relative_error(value, reference):
    if not (math.isfinite(value) and math.isfinite(reference)) or reference == 0:
        raise TwoPortError(f"cannot compare {value!r} with {reference!r}")
    return value / reference - 1


def compare(found, crystal):
    """Equation (2), the full two-port expression and the op-point figure for one measurement."""
    figures = [found.rn_bench, found.frequency, found.gm_op, *found.y.real.ravel(), *found.y.imag.ravel()]
    if not all(math.isfinite(value) for value in figures):
        raise TwoPortError(f"{found}: a figure is missing or not a number")
    if abs(found.frequency / crystal.fosc - 1) > 1e-6:
        raise TwoPortError(f"{found}: the .ac point is at {found.frequency:g} Hz, not at xtal_fosc = "
                           f"{crystal.fosc:g} Hz")
    if found.rn_bench == 0:
        raise TwoPortError(f"{found}: the rn bench gives no resistance to compare with")
    w = 2 * math.pi * crystal.fosc
    y = found.y

    # The pi model of the core: xin to ground, xout to ground and xin to xout.
    c_in = (y[0, 0].imag + y[0, 1].imag) / w
    c_out = (y[1, 1].imag + y[0, 1].imag) / w
    c_x = -y[0, 1].imag / w
    loads = (crystal.c1 + c_in, crystal.c2 + c_out, crystal.c3 + c_x)
    gm = y[1, 0].real

    # The probe pushes 1 A into xout and draws it from xin, as in the rn bench.
    external = 1j * w * np.array([[crystal.c1 + crystal.c3, -crystal.c3], [-crystal.c3, crystal.c2 + crystal.c3]])
    volts = np.linalg.solve(y + external, np.array([-1.0, 1.0]))
    return Comparison(found, gm, c_in, c_out, c_x, float(analysis.r_n(gm, *loads, w)), float((volts[1] - volts[0]).real),
                      float(analysis.r_n(found.gm_op, *loads, w)))


def judge(comparisons, equation_limit=EQUATION_LIMIT, full_limit=FULL_LIMIT):
    comparisons = list(comparisons)
    if not comparisons:
        raise TwoPortError("no measurement to judge")
    worst_equation = max(comparisons, key=lambda item: abs(item.error_equation))
    worst_full = max(comparisons, key=lambda item: abs(item.error_full))
    lines = []
    for item in comparisons:
        for label, error, limit in (("equation (2)", item.error_equation, equation_limit),
                                    ("full two-port", item.error_full, full_limit)):
            if abs(error) > limit:
                lines.append(f"{item.measurement}: {label} is {error:+.2%} from the rn bench, beyond {limit:.0%}")
    return Verdict(not lines, worst_equation, worst_full, tuple(lines))


# PLAIN PIERCE START-UP
def plain_startup(comparison, crystal, gamma=1.0):
    """Equation (1) with the rn bench's |R_N| and the noise start of i_M at the point's temperature."""
    found = comparison.measurement
    r_abs = -found.rn_bench
    start = float(analysis.noise_current(crystal, r_abs, found.temp, gamma))
    w = 2 * math.pi * crystal.fosc
    time = float(analysis.t_startup(crystal.lm, crystal.rm, r_abs, w, crystal.c1, crystal.c2, crystal.c3,
                                    found.vdd, start))
    return time, start


# OUTPUT
def rows(comparisons, crystal):
    found = []
    for item in comparisons:
        m = item.measurement
        try:
            time, start = plain_startup(item, crystal)
        except ValueError:
            time, start = math.nan, math.nan
        found.append((m.corner, m.process, f"{m.vdd:g}", f"{m.temp:g}", str(m.code), f"{item.gm * 1e3:.4f}",
                      f"{m.gm_op * 1e3:.4f}", f"{item.c_in * 1e15:.1f}", f"{item.c_out * 1e15:.1f}",
                      f"{item.c_x * 1e15:.1f}", f"{m.rn_bench:.2f}", f"{item.rn_equation:.2f}",
                      f"{item.rn_full:.2f}", f"{item.rn_op:.2f}", f"{item.error_equation * 100:.2f}",
                      f"{item.error_full * 100:.3f}", f"{item.error_op * 100:.2f}", f"{time * 1e6:.1f}",
                      f"{start * 1e9:.3f}"))
    return found


def write_csv(comparisons, crystal, out, command):
    tables.write_csv(out, command, CSV_HEADER, [",".join(row) for row in rows(comparisons, crystal)])


def format_table(comparisons, crystal, verdict=None):
    header = ("point", "code", "gm mS", "gm op mS", "C_in fF", "C_out fF", "C_x fF", "rn bench", "(2)", "err",
              "full", "err", "op gm", "err", "(1) us")
    table = [header]
    for row in rows(comparisons, crystal):
        table.append((f"{row[0]} {row[2]} V {row[3]} C", row[4], row[5], row[6], row[7], row[8], row[9], row[10],
                      row[11], row[14] + "%", row[12], row[15] + "%", row[13], row[16] + "%", row[17]))
    widths = [max(len(line[column]) for line in table) for column in range(len(header))]
    lines = ["  ".join(cell.rjust(width) for cell, width in zip(line, widths)) for line in table]
    lines.append("(1) is the plain Pierce start-up from the rn bench's |R_N|, from the noise of R_M and the core")
    if verdict is None:
        return "\n".join(lines)
    lines.append(f"worst equation (2): {verdict.worst_equation.error_equation:+.2%} at "
                 f"{verdict.worst_equation.measurement} (limit {EQUATION_LIMIT:.0%}); worst full two-port: "
                 f"{verdict.worst_full.error_full:+.3%} at {verdict.worst_full.measurement} (limit {FULL_LIMIT:.0%})")
    lines += list(verdict.lines)
    lines.append("equation (2) check: " + ("PASS" if verdict.passed else "FAIL"))
    return "\n".join(lines)
