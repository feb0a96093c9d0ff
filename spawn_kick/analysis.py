import math
from dataclasses import dataclass

import numpy as np
import sympy as sp

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# SYMBOLS
g_m, r_o = sp.symbols("g_m r_o", positive=True)
C_1, C_2, C_3 = sp.symbols("C_1 C_2 C_3", positive=True)
L_M, C_M, R_M = sp.symbols("L_M C_M R_M", positive=True)
omega, omega_0, V_DD = sp.symbols("omega omega_0 V_DD", positive=True)
R_N_abs, R_N_max, i_M0 = sp.symbols("R_N_abs R_N_max i_M0", positive=True)
t, t_CI, delta_omega, S = sp.symbols("t t_CI delta_omega S", positive=True)

# SECTION II, THE PLAIN PIERCE OSCILLATOR
C_T = C_1 * C_2 / (C_1 + C_2) + C_3                                                        # (3)
R_N = -g_m * C_1 * C_2 / ((g_m * C_3) ** 2 + omega ** 2 * (C_1 * C_2 + C_2 * C_3 + C_3 * C_1) ** 2)  # (2)
T_STARTUP = -2 * L_M / (R_M - R_N_abs) * sp.log(0.9 * omega * C_T * V_DD / i_M0)          # (1)

# The paper states (6) to (8) for C1 = C2. With unequal loads the gate swing of 0.45 V_DD drives
# i_M = omega V_G (C1 + C3 (1 + C1/C2)), since the drain swings C1/C2 times the gate in antiphase.
LOAD_SUM = C_1 + C_3 * (1 + C_1 / C_2)
I_M_STARTUP = 0.45 * omega * V_DD * LOAD_SUM                                               # (6)
I_M_INJECTED = 4 * V_DD / (sp.pi * R_M) * (1 - sp.exp(-R_M / (2 * L_M) * t))              # (5)
T_STARTUP_MIN = -2 * L_M / R_M * sp.log(1 - sp.Rational(35, 100) * omega * R_M * LOAD_SUM)  # (8)

# (8) rounds 0.45 pi / 4 = 0.353 to 0.35; solving (7) keeps it.
T_STARTUP_MIN_EXACT = sp.solve(sp.Eq(I_M_INJECTED, I_M_STARTUP), t)[0]

# The peak of (2) over g_m, where its derivative vanishes.
G_M_PEAK = sp.solve(sp.diff(R_N, g_m), g_m)[0]
R_N_PEAK = sp.simplify(-R_N.subs(g_m, G_M_PEAK))

# SECTION III-B, CHIRP INJECTION AND THE NRB
I_M_CI = 4 * V_DD / L_M * sp.sqrt(t_CI / (2 * sp.pi * delta_omega))                        # (11)
SLOPE = delta_omega / (omega_0 ** 2 * t_CI)
I_M_CI_SLOPE = 4 * omega_0 * C_M * V_DD / sp.sqrt(2 * sp.pi * S)                           # (11), second form
R_N_MAX_R_O = r_o * C_1 / (2 * C_3 * (1 + sp.sqrt(1 + omega_0 ** 2 * r_o ** 2 * C_1 ** 2)))  # (12)
R_N_MAX = 1 / (2 * omega_0 * C_3)                                                          # (13)
I_M_NRB = i_M0 * sp.exp(-(R_M - R_N_max) / (2 * L_M) * t)                                  # (14)
T_CI_OPT = -L_M / (R_M - R_N_max)                                                          # (15)
SLOPE_OPT = C_M * delta_omega * (R_N_max - R_M)                                            # (16)

# (17) as Appendix D derives it. The printed (17) has S under the fraction, but only S in the
# numerator grows the start-up time with the sweep range, as the text says. The constant is the
# paper's -0.15 before rounding.
T_STARTUP_OPT = T_CI_OPT * (sp.log(C_T ** 2 * S / C_M ** 2) + sp.log(sp.Rational(81, 100) * 2 * sp.pi * sp.E / 16))  # (17)


def _numeric(expression, *symbols):
    return sp.lambdify(symbols, expression, "numpy")


# NUMERIC FORMS
c_t = _numeric(C_T, C_1, C_2, C_3)
r_n = _numeric(R_N, g_m, C_1, C_2, C_3, omega)
t_startup = _numeric(T_STARTUP, L_M, R_M, R_N_abs, omega, C_1, C_2, C_3, V_DD, i_M0)
i_m_startup = _numeric(I_M_STARTUP, omega, V_DD, C_1, C_2, C_3)
t_startup_min = _numeric(T_STARTUP_MIN, L_M, R_M, omega, C_1, C_2, C_3)
t_startup_min_exact = _numeric(T_STARTUP_MIN_EXACT, L_M, R_M, omega, C_1, C_2, C_3)
g_m_peak = _numeric(G_M_PEAK, C_1, C_2, C_3, omega)
r_n_peak = _numeric(R_N_PEAK, C_1, C_2, C_3, omega)
i_m_ci = _numeric(I_M_CI, V_DD, L_M, t_CI, delta_omega)
slope = _numeric(SLOPE, delta_omega, omega_0, t_CI)
i_m_ci_slope = _numeric(I_M_CI_SLOPE, omega_0, C_M, V_DD, S)
r_n_max_r_o = _numeric(R_N_MAX_R_O, r_o, C_1, C_3, omega_0)
r_n_max = _numeric(R_N_MAX, omega_0, C_3)
i_m_nrb = _numeric(I_M_NRB, i_M0, R_M, R_N_max, L_M, t)
t_ci_opt = _numeric(T_CI_OPT, L_M, R_M, R_N_max)
slope_opt = _numeric(SLOPE_OPT, C_M, delta_omega, R_N_max, R_M)
t_startup_opt = _numeric(T_STARTUP_OPT, L_M, R_M, R_N_max, C_1, C_2, C_3, C_M, S)


# INITIAL MOTIONAL CURRENT
def noise_current(crystal, r_n_abs, temp_c, gamma=1.0):
    """Amplitude of i_M that the growth starts from, out of the thermal noise of R_M and of the core.

    White noise of 4 k T (R_M + gamma |R_N|) in the motional loop, amplified at the growth rate
    (|R_N| - R_M) / 2 L_M, leaves an envelope of mean square 2 k T (R_M + gamma |R_N|) / (L_M (|R_N| - R_M)).
    With the loop at rest (|R_N| = 0, gamma = 0) this is equipartition, 2 k T / L_M."""
    kelvin = temp_c + KELVIN
    r_n_abs = np.asarray(r_n_abs, dtype=float)
    if np.any(r_n_abs <= crystal.rm):
        raise ValueError(f"|R_N| must exceed R_M = {crystal.rm:g} Ohm for the oscillation to grow")
    return np.sqrt(2 * BOLTZMANN * kelvin * (crystal.rm + gamma * r_n_abs) / (crystal.lm * (r_n_abs - crystal.rm)))


# TABLE
@dataclass(frozen=True)
class Figure:
    equation: str
    name: str
    value: float
    unit: str
    scale: float
    note: str = ""

    def text(self):
        return f"{self.value / self.scale:.4g}"


@dataclass(frozen=True)
class Chirp:
    f_start: float
    f_end: float
    t_ci: float


def chirp_from_limits(limits):
    """The sweep that the chirp rows allow: from the least start to the greatest end by the latest crossing."""
    rows = limits.rows
    try:
        return Chirp(rows["chirp_start"].minimum * 1e6, rows["chirp_end"].maximum * 1e6,
                     rows["chirp_cross"].maximum * 1e-6)
    except (KeyError, TypeError):
        raise ValueError(f"{limits.path}: the chirp rows chirp_start (min), chirp_end (max) and chirp_cross (max) "
                         "are needed for the chirp figures") from None


def table(crystal, vdd, chirp=None, r_n_values=(), temp_c=27.0, gamma=1.0, starts=()):
    """The start-up analysis of one crystal and its loads at one supply, as a list of Figures."""
    k = crystal
    w_osc = 2 * math.pi * k.fosc
    w_0 = 1 / math.sqrt(k.lm * k.cm)
    loads = (k.c1, k.c2, k.c3)
    figures = [
        Figure("", "series resonance f_0", w_0 / (2 * math.pi), "MHz", 1e6),
        Figure("", "quality factor Q", 1 / (w_0 * k.rm * k.cm), "", 1),
        Figure("(3)", "C_T", float(c_t(*loads)), "pF", 1e-12),
        Figure("(2)", "|R_N| at g_m = 1 mS", -float(r_n(1e-3, *loads, w_osc)), "Ohm", 1),
        Figure("(2)", "g_m at the peak of |R_N|", float(g_m_peak(*loads, w_osc)), "mS", 1e-3),
        Figure("(2)", "|R_N| at its peak", float(r_n_peak(*loads, w_osc)), "Ohm", 1),
        Figure("(6)", "|i_M|_STARTUP", float(i_m_startup(w_osc, vdd, *loads)), "mA", 1e-3),
        Figure("(8)", "t_STARTUP_MIN", float(t_startup_min(k.lm, k.rm, w_osc, *loads)), "us", 1e-6,
               "the paper prints 11.1 us"),
        Figure("(7)", "t_STARTUP_MIN, (7) solved", float(t_startup_min_exact(k.lm, k.rm, w_osc, *loads)), "us",
               1e-6, "0.45 pi / 4 in place of 0.35"),
    ]
    r_max = float(r_n_max(w_0, k.c3))
    t_opt = float(t_ci_opt(k.lm, k.rm, r_max))
    figures += [
        Figure("(13)", "|R_N|_MAX", r_max, "Ohm", 1, "r_o without bound"),
        Figure("(15)", "t_CI_OPT", t_opt, "us", 1e-6),
    ]
    if chirp is not None:
        sweep = 2 * math.pi * abs(chirp.f_start - chirp.f_end)
        s_opt = float(slope_opt(k.cm, sweep, r_max, k.rm))
        figures += [
            Figure("(11)", "S of the chirp rows", float(slope(sweep, w_0, chirp.t_ci)), "", 1,
                   f"{chirp.f_start / 1e6:g} to {chirp.f_end / 1e6:g} MHz in {chirp.t_ci * 1e6:g} us"),
            Figure("(11)", "|i_M|_CI of the chirp rows", float(i_m_ci(vdd, k.lm, chirp.t_ci, sweep)), "uA", 1e-6),
            Figure("(16)", "S at t_CI_OPT", s_opt, "", 1),
            Figure("(11)", "|i_M|_CI at t_CI_OPT", float(i_m_ci(vdd, k.lm, t_opt, sweep)), "uA", 1e-6),
            Figure("(17)", "t_STARTUP_OPT", float(t_startup_opt(k.lm, k.rm, r_max, *loads, k.cm, s_opt)), "us",
                   1e-6),
        ]
    for value in r_n_values:
        start = float(noise_current(k, value, temp_c, gamma))
        figures += [
            Figure("", f"|i_M(0)| from noise at |R_N| = {value:g} Ohm", start, "nA", 1e-9,
                   f"R_M and the core, gamma = {gamma:g}, {temp_c:g} C"),
            Figure("(1)", f"t_STARTUP at |R_N| = {value:g} Ohm",
                   float(t_startup(k.lm, k.rm, value, w_osc, *loads, vdd, start)), "us", 1e-6),
        ]
        for given in starts:
            if not given > 0:
                raise ValueError(f"an initial motional current must be above zero, not {given:g} A")
            figures.append(Figure("(1)", f"t_STARTUP at |R_N| = {value:g} Ohm, |i_M(0)| = {given * 1e9:g} nA",
                                  float(t_startup(k.lm, k.rm, value, w_osc, *loads, vdd, given)), "us", 1e-6))
    return figures


def format_table(crystal, vdd, figures):
    rows = [("eq.", "figure", "value", "unit", "note")]
    rows += [(figure.equation, figure.name, figure.text(), figure.unit, figure.note) for figure in figures]
    widths = [max(len(row[column]) for row in rows) for column in range(4)]
    lines = [f"start-up analysis of {crystal.path} at {vdd:g} V"]
    for row in rows:
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)) + "  " + row[4])
    return "\n".join(line.rstrip() for line in lines)
