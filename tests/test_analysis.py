import math
import re

import pytest
import sympy as sp

from spawn_kick import analysis, cli, spec

# Hand figures for the stated crystal: omega_OSC = 2 pi 39.25 MHz = 2.46615e8 rad/s, and the series
# resonance omega_0 = 1 / sqrt(L_M C_M) = 2.46556e8 rad/s.
W_OSC = 2.46615e8
W_0 = 2.46556e8


@pytest.fixture
def crystal(root):
    return spec.load_crystal(root / "signoff/crystal.spice")


@pytest.fixture
def loads(crystal):
    return crystal.c1, crystal.c2, crystal.c3


# SECTION II
def test_equation_3_load_capacitance(loads):
    # 12 pF * 12 pF / 24 pF + 2 pF
    assert analysis.c_t(*loads) == pytest.approx(8e-12, rel=1e-9)


def test_equation_2_at_1_ms(loads):
    # omega^2 (C1 C2 + C2 C3 + C3 C1)^2 = 6.0819e16 * (192e-24)^2 = 2.2420e-27, (gm C3)^2 = 4e-30,
    # so R_N = -1e-3 * 144e-24 / 2.2460e-27 = -64.11 Ohm.
    assert analysis.r_n(1e-3, *loads, W_OSC) == pytest.approx(-64.11, rel=1e-3)


def test_equation_2_peak(loads):
    # gm = omega (C1 C2 + C2 C3 + C3 C1) / C3 = 2.46615e8 * 192e-24 / 2e-12 = 23.68 mS, where
    # |R_N| = C1 C2 / (2 omega C3 (C1 C2 + C2 C3 + C3 C1)) = 144 / (2 * 2.46615e8 * 2e-12 * 192) = 760.3 Ohm.
    assert analysis.g_m_peak(*loads, W_OSC) == pytest.approx(23.68e-3, rel=1e-3)
    assert analysis.r_n_peak(*loads, W_OSC) == pytest.approx(760.3, rel=1e-3)
    assert -analysis.r_n(23.68e-3, *loads, W_OSC) == pytest.approx(760.3, rel=1e-3)
    assert -analysis.r_n(20e-3, *loads, W_OSC) < 760.3 > -analysis.r_n(28e-3, *loads, W_OSC)


def test_equation_6_startup_current(loads):
    # 0.45 * 2.46615e8 * 1.5 V * (12 pF + 2 * 2 pF)
    assert analysis.i_m_startup(W_OSC, 1.5, *loads) == pytest.approx(2.6634e-3, rel=1e-3)


def test_equation_8_minimum_startup(crystal, loads):
    # 0.35 * 2.46615e8 * 10 Ohm * 16 pF = 0.013810, and -2 * 4.0084 mH / 10 Ohm * ln(1 - 0.013810) = 11.15 us.
    value = analysis.t_startup_min(crystal.lm, crystal.rm, W_OSC, *loads)
    assert value == pytest.approx(11.15e-6, rel=1e-3)
    assert abs(value - 11.1e-6) > 0.03e-6


def test_equation_7_solved_keeps_the_unrounded_constant(crystal, loads):
    # 0.45 pi / 4 = 0.35343, so 1 - 0.35343 * 0.039462 = 0.98605, and 8.0168e-4 * 0.014045 = 11.26 us.
    assert analysis.t_startup_min_exact(crystal.lm, crystal.rm, W_OSC, *loads) == pytest.approx(11.26e-6, rel=1e-3)


def test_equation_1_plain_startup(crystal, loads):
    # 2 * 4.0084 mH / (100 - 10) Ohm * ln(0.9 * 2.46615e8 * 8 pF * 1.5 V / 1 nA) = 8.9076e-5 * 14.795 = 1.318 ms.
    value = analysis.t_startup(crystal.lm, crystal.rm, 100.0, W_OSC, *loads, 1.5, 1e-9)
    assert value == pytest.approx(1.318e-3, rel=1e-3)


def test_noise_start_from_r_m_and_the_core(crystal):
    # 2 k T (R_M + |R_N|) / (L_M (|R_N| - R_M)) at 300.15 K and |R_N| = 100 Ohm:
    # 2 * 4.1440e-21 * 110 / (4.0084e-3 * 90) = 2.5272e-18 A^2, whose root is 1.590 nA.
    assert analysis.noise_current(crystal, 100.0, 27.0) == pytest.approx(1.590e-9, rel=1e-3)
    assert analysis.noise_current(crystal, 100.0, 27.0, gamma=0) == pytest.approx(1.590e-9 * math.sqrt(10 / 110),
                                                                                 rel=1e-3)


def test_noise_start_needs_growth(crystal):
    with pytest.raises(ValueError, match="must exceed R_M"):
        analysis.noise_current(crystal, 10.0, 27.0)


# SECTION III-B
def test_equation_11_both_forms(crystal):
    # 4 * 1.5 V / 4.0084 mH * sqrt(40 us / (2 pi * 2 pi * 58.9 MHz)) = 1496.9 * 1.3116e-7 = 196.3 uA.
    sweep = 2 * math.pi * 58.9e6
    assert analysis.i_m_ci(1.5, crystal.lm, 40e-6, sweep) == pytest.approx(196.3e-6, rel=1e-3)
    s = analysis.slope(sweep, W_0, 40e-6)
    assert analysis.i_m_ci_slope(W_0, crystal.cm, 1.5, s) == pytest.approx(196.3e-6, rel=2e-3)


def test_equations_12_and_13(crystal):
    # (12) at r_o = 1 kOhm: omega_0 r_o C1 = 2.9587, so 12e-9 / (2 * 2e-12 * (1 + 3.1231)) = 727.6 Ohm.
    # (13): 1 / (2 * 2.46556e8 * 2e-12) = 1014.0 Ohm, which (12) reaches as r_o grows.
    assert analysis.r_n_max_r_o(1e3, crystal.c1, crystal.c3, W_0) == pytest.approx(727.6, rel=1e-3)
    assert analysis.r_n_max(W_0, crystal.c3) == pytest.approx(1014.0, rel=1e-3)
    assert analysis.r_n_max_r_o(1e9, crystal.c1, crystal.c3, W_0) == pytest.approx(1014.0, rel=1e-3)


def test_equations_14_and_15(crystal):
    # (15): 4.0084 mH / (1014.0 - 10) Ohm = 3.9926 us, and (14) grows e-fold in twice that.
    t_opt = analysis.t_ci_opt(crystal.lm, crystal.rm, 1014.0)
    assert t_opt == pytest.approx(3.9926e-6, rel=1e-3)
    assert analysis.i_m_nrb(1e-6, crystal.rm, 1014.0, crystal.lm, 2 * t_opt) == pytest.approx(math.e * 1e-6, rel=1e-6)


def test_equations_16_and_17(crystal, loads):
    # (16): 4.1039 fF * 2 pi 58.9 MHz * 1004.0 Ohm = 1.5248e-3.
    # (17): 3.9926 us * (ln(64e-24 * 1.5248e-3 / 1.6842e-29) - 0.1454) = 3.9926 us * 8.5192 = 34.01 us.
    sweep = 2 * math.pi * 58.9e6
    s = analysis.slope_opt(crystal.cm, sweep, 1014.0, crystal.rm)
    assert s == pytest.approx(1.5248e-3, rel=1e-3)
    assert analysis.t_startup_opt(crystal.lm, crystal.rm, 1014.0, *loads, crystal.cm, s) == pytest.approx(34.01e-6,
                                                                                                        rel=1e-3)


def test_equation_17_is_equation_1_from_the_tangent_point(crystal, loads):
    # Appendix D puts (D2) into (1); the two agree but for omega_OSC against omega_0.
    s = 1.5e-3
    t_opt = analysis.t_ci_opt(crystal.lm, crystal.rm, 1014.0)
    start = 4 * W_0 * crystal.cm * 1.5 / math.sqrt(2 * math.pi * math.e * s)
    direct = analysis.t_startup(crystal.lm, crystal.rm, 1014.0, W_OSC, *loads, 1.5, start)
    assert analysis.t_startup_opt(crystal.lm, crystal.rm, 1014.0, *loads, crystal.cm, s) == pytest.approx(direct,
                                                                                                        rel=2e-3)
    assert direct > 0 and t_opt > 0


def test_equation_2_is_the_printed_form():
    g, c1, c2, c3, w = sp.symbols("g_m C_1 C_2 C_3 omega", positive=True)
    printed = -g * c1 * c2 / ((g * c3) ** 2 + w ** 2 * (c1 * c2 + c2 * c3 + c3 * c1) ** 2)
    assert sp.simplify(analysis.R_N.subs({analysis.g_m: g, analysis.C_1: c1, analysis.C_2: c2, analysis.C_3: c3,
                                          analysis.omega: w}) - printed) == 0


# COMMAND LINE
def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(\(\d+\))?\s*(.+?)\s{2,}(-?[\d.]+(?:e[-+]?\d+)?)\s", line + " ")
        if match:
            found[match.group(2).strip()] = float(match.group(3))
    return found


def test_analyse_prints_the_stated_crystal(root, capsys):
    assert cli.main(["analyse"]) == 0
    out = capsys.readouterr().out
    values = figures(out)
    assert values["C_T"] == pytest.approx(8.0, rel=1e-3)
    assert values["t_STARTUP_MIN"] == pytest.approx(11.15, rel=1e-3)
    assert values["|i_M|_STARTUP"] == pytest.approx(2.663, rel=1e-3)
    assert "11.1 us" in out


def test_analyse_a_crystal_with_unequal_loads(root, capsys):
    # C1 = 10 pF, C2 = 20 pF, C3 = 1.5 pF, the same motional arm:
    # C_T = 200 / 30 + 1.5 = 8.1667 pF;
    # (2) at 1 mS: 1e-3 * 200e-24 / (2.25e-30 + 6.0819e16 * (245e-24)^2) = 54.75 Ohm;
    # peak at 2.46615e8 * 245e-24 / 1.5e-12 = 40.28 mS, of 200 / (2 * 2.46615e8 * 1.5e-12 * 245) = 1103.4 Ohm;
    # (6) at 1.5 V: 0.45 * 2.46615e8 * 1.5 * (10 + 1.5 * 1.5) pF = 2.0392 mA;
    # (8): -8.0168e-4 * ln(1 - 0.35 * 2.46615e8 * 10 * 12.25e-12) = 8.522 us.
    assert cli.main(["analyse", "--crystal", str(root / "tests/cases/crystal_unequal_loads.spice")]) == 0
    values = figures(capsys.readouterr().out)
    assert values["C_T"] == pytest.approx(8.1667, rel=1e-3)
    assert values["|R_N| at g_m = 1 mS"] == pytest.approx(54.75, rel=1e-3)
    assert values["g_m at the peak of |R_N|"] == pytest.approx(40.28, rel=1e-3)
    assert values["|R_N| at its peak"] == pytest.approx(1103.4, rel=1e-3)
    assert values["|i_M|_STARTUP"] == pytest.approx(2.0392, rel=1e-3)
    assert values["t_STARTUP_MIN"] == pytest.approx(8.522, rel=1e-3)


def test_analyse_plain_startup_at_a_given_resistance(capsys):
    assert cli.main(["analyse", "--rn", "100"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["|i_M(0)| from noise at |R_N| = 100 Ohm"] == pytest.approx(1.590, rel=1e-3)
    # ln(2.6634e-3 / 1.590e-9) = 14.331, times 8.9076e-5 s
    assert values["t_STARTUP at |R_N| = 100 Ohm"] == pytest.approx(1276.6, rel=1e-3)


def test_analyse_plain_startup_from_a_given_current(capsys):
    # 8.9076e-5 s * ln(2.6634e-3 / 1e-9) = 8.9076e-5 * 14.795 = 1317.9 us
    assert cli.main(["analyse", "--rn", "100", "--im0", "1e-9"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["t_STARTUP at |R_N| = 100 Ohm, |i_M(0)| = 1 nA"] == pytest.approx(1317.9, rel=1e-3)


def test_analyse_refuses_no_initial_current(capsys):
    assert cli.main(["analyse", "--rn", "100", "--im0", "0"]) == 2
    assert "above zero" in capsys.readouterr().err


def test_analyse_refuses_a_missing_crystal(tmp_path, capsys):
    assert cli.main(["analyse", "--crystal", str(tmp_path / "none.spice")]) == 2
    assert "none.spice" in capsys.readouterr().err


def test_analyse_refuses_a_resistance_below_r_m(capsys):
    assert cli.main(["analyse", "--rn", "8"]) == 2
    assert "R_M" in capsys.readouterr().err
