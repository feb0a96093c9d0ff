import math
from dataclasses import dataclass
from pathlib import Path

from . import analysis, decks, ngspice

FIGURES = ("xin_op_v", "xout_op_v", "im_first_ua", "im_last_ua", "growth_per_s")
RN_FIGURES = ("rn_ohm",)

# ENVELOPE WINDOWS
# From 1 uA the pins swing a fraction of a mV, where the core is linear. The uic start's own kick of
# 34 nA moves the amplitude by a few per cent but not its rate. While the self-bias settles the rate
# wobbles by 1%, and windows ending at 3 and 10 us read it 0.3% under a fit from 3 to 25 us at tt.
START = 1e-6
FIRST_END = 3e-6
LAST_END = 10e-6

# The measured growth rate against (|R_N| - R_M) / 2 L_M with the rn bench's R_N. 48 steps a cycle
# read the rate 0.4% under 96, and 24 read it 2% under. At tt the rate stood 0.7% under the rn bench's,
# so 5% leaves room at other points and still fails a factor of 2 or a wrong sign.
GROWTH_TOLERANCE = 0.05

# The rn bench carries chirp_gen with ci_en low on its pins. Open, it leaves the pierce bench's circuit,
# a plain Pierce oscillator without an injector.
OPEN_CHIRP = "* chirp_gen with every port open\n.subckt chirp_gen ci_en inj_p inj_n vdd vss\n.ends chirp_gen\n"
OPEN_CHIRP_FILE = "chirp_gen_open.spice"

# The op of every node that the pierce bench writes into its worker folder.
OP_FILE = "pierce_op.ic"


class PierceError(Exception):
    pass


@dataclass(frozen=True)
class Startup:
    point: object
    rn_ohm: float
    start_a: float
    final_a: float
    growth_measured: float
    growth_expected: float
    t_extrapolated: float
    t_equation: float

    @property
    def growth_ratio(self):
        return self.growth_measured / self.growth_expected

    @property
    def ratio(self):
        return self.t_extrapolated / self.t_equation


# DECKS
def deck(point, bench, library, includes, start=START, first_end=FIRST_END, last_end=LAST_END, name=None):
    """The pierce bench at one point, with i_M started at start A and its envelope read at two window ends."""
    if not (start > 0 and first_end > 0 and last_end > first_end):
        raise PierceError(f"the pierce bench needs a start above zero and windows in order, not {start:g} A, "
                          f"{first_end:g} s and {last_end:g} s")
    try:
        text = Path(bench).read_text()
    except OSError as error:
        raise PierceError(f"{bench}: cannot read the pierce bench ({error.strerror})") from None
    text = decks.with_point(text, library, point.process, point.temp, point.vdd, includes)
    title, _, body = text.partition("\n")
    values = f".param im_start={start:.6g} first_end={first_end:.6g} last_end={last_end:.6g}"
    name = name or f"pierce_{point.process}_{point.vdd:g}v_{point.temp:g}c"
    return ngspice.Deck(name, "\n".join([title, values, body]), FIGURES)


def rn_deck(point, bench, library, crystal, core, folder, name=None):
    """The rn bench at one point with chirp_gen open, so that it sees the pierce bench's circuit."""
    try:
        text = Path(bench).read_text()
    except OSError as error:
        raise PierceError(f"{bench}: cannot read the rn bench ({error.strerror})") from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    chirp = folder / OPEN_CHIRP_FILE
    chirp.write_text(OPEN_CHIRP)
    text = decks.with_point(text, library, point.process, point.temp, point.vdd, [crystal, core, chirp])
    name = name or f"rn_{point.process}_{point.vdd:g}v_{point.temp:g}c"
    return ngspice.Deck(name, text, RN_FIGURES)


def measure(point, crystal, core, bench, rn_bench, library, folder, jobs=None):
    """The pierce bench and the rn bench at one point in one batch: the pierce figures, rn_ohm and the batch."""
    if not Path(core).is_file():
        raise PierceError(f"{core}: the netlist is missing (run make build)")
    benches = [deck(point, bench, library, [crystal, core]), rn_deck(point, rn_bench, library, crystal, core, folder)]
    batch = ngspice.run(benches, folder, jobs)
    figures, rn = batch.figures
    return dict(figures), rn["rn_ohm"], batch


# EQUATION (1)
def final_current(crystal, vdd):
    """Where equation (1) ends: 0.9 omega C_T V_DD, the current that puts 0.9 V_DD across C_T."""
    if not vdd > 0:
        raise PierceError(f"the supply must be above zero, not {vdd!r} V")
    omega = 2 * math.pi * crystal.fosc
    return 0.9 * omega * float(analysis.c_t(crystal.c1, crystal.c2, crystal.c3)) * vdd


def growth_expected(rn_ohm, crystal):
    """The envelope's growth rate in 1/s where the core shows R_N (negative when it gives energy)."""
    if not math.isfinite(rn_ohm):
        raise PierceError(f"the rn bench gives no resistance, but {rn_ohm!r}")
    return (-rn_ohm - crystal.rm) / (2 * crystal.lm)


def extrapolate(growth, start, final):
    """The time for i_M to grow from start to final at a growth rate in 1/s."""
    if not (math.isfinite(growth) and growth > 0):
        raise PierceError(f"i_M does not grow at {growth!r} 1/s, so it never reaches the end current")
    if not (math.isfinite(start) and math.isfinite(final) and 0 < start < final):
        raise PierceError(f"the start current must be above zero and under the end current, not {start!r} A "
                          f"and {final!r} A")
    return math.log(final / start) / growth


def startup(point, crystal, growth, rn_ohm, gamma=1.0):
    """The measured growth extrapolated by equation (1) against equation (1) with the rn bench's |R_N|.

    Both start from the noise of R_M and the core at the rn bench's |R_N| and end at 0.9 omega C_T V_DD."""
    expected = growth_expected(rn_ohm, crystal)
    if not expected > 0:
        raise PierceError(f"{point}: the rn bench gives R_N = {rn_ohm:g} Ohm, which does not overcome "
                          f"R_M = {crystal.rm:g} Ohm")
    start = float(analysis.noise_current(crystal, -rn_ohm, point.temp, gamma))
    final = final_current(crystal, point.vdd)
    omega = 2 * math.pi * crystal.fosc
    equation = float(analysis.t_startup(crystal.lm, crystal.rm, -rn_ohm, omega, crystal.c1, crystal.c2, crystal.c3,
                                        point.vdd, start))
    return Startup(point, rn_ohm, start, final, growth, expected, extrapolate(growth, start, final), equation)


def agrees(measured, expected, tolerance=GROWTH_TOLERANCE):
    """Whether a measured growth rate lies within tolerance of the expected one, of which it shares the sign."""
    if not 0 < tolerance < 1:
        raise PierceError(f"the tolerance must lie between 0 and 1, not {tolerance!r}")
    if not (math.isfinite(measured) and math.isfinite(expected)) or expected == 0:
        raise PierceError(f"cannot compare the growth rates {measured!r} and {expected!r}")
    return abs(measured / expected - 1) <= tolerance


def summary(result):
    return [
        f"growth of i_M: measured {result.growth_measured:.5g} 1/s, expected {result.growth_expected:.5g} 1/s "
        f"from the rn bench's R_N = {result.rn_ohm:.5g} Ohm, ratio {result.growth_ratio:.4f}",
        f"start from noise {result.start_a * 1e9:.4g} nA, end 0.9 omega C_T V_DD = {result.final_a * 1e3:.4g} mA",
        f"t_STARTUP extrapolated from the measured growth {result.t_extrapolated * 1e6:.4g} us, equation (1) with "
        f"the rn bench's |R_N| {result.t_equation * 1e6:.4g} us, ratio {result.ratio:.4f}",
    ]
