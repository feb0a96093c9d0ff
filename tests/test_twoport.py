import math
import shutil
from dataclasses import replace

import numpy as np
import pytest

from spawn_kick import cli, ngspice, sizing, spec, twoport

W_OSC = 2 * math.pi * 39.25e6


@pytest.fixture
def crystal(root):
    return spec.load_crystal(root / "signoff/crystal.spice")


def ideal(rn_bench, gm=1e-3, c_in=0.0, c_out=0.0, c_x=0.0, corner="tt", frequency=39.25e6):
    """An ideal transconductor with pi-model capacitances, as the two-port bench would see it."""
    w = 2 * math.pi * frequency
    y = np.array([[1j * w * (c_in + c_x), -1j * w * c_x], [gm - 1j * w * c_x, 1j * w * (c_out + c_x)]])
    return twoport.Measurement(corner, "tt", 1.5, 27.0, 64, rn_bench, frequency, y, gm)


def with_errors(crystal, equation, full, corner="tt"):
    """A comparison whose equation (2) and full two-port errors are the ones given."""
    base = twoport.compare(ideal(-64.11), crystal)
    found = replace(base.measurement, corner=corner)
    return replace(base, measurement=found, rn_equation=found.rn_bench * (1 + equation),
                   rn_full=found.rn_bench * (1 + full))


# HAND CALCULATIONS
def test_ideal_transconductor_gives_equation_2(crystal):
    # gm = 1 mS with no capacitance of its own: -1e-3 * 144e-24 / 2.2460e-27 = -64.11 Ohm, and with
    # no output conductance the full expression is (2) itself.
    result = twoport.compare(ideal(-64.11), crystal)
    assert result.gm == pytest.approx(1e-3)
    assert result.rn_equation == pytest.approx(-64.11, rel=1e-3)
    assert result.rn_full == pytest.approx(-64.11, rel=1e-3)
    assert abs(result.error_equation) < 1e-3


def test_pi_model_capacitances_come_back(crystal):
    result = twoport.compare(ideal(-60.0, c_in=400e-15, c_out=80e-15, c_x=45e-15), crystal)
    assert (result.c_in, result.c_out, result.c_x) == pytest.approx((400e-15, 80e-15, 45e-15), rel=1e-9)
    # (2) with C1 = 12.4 pF, C2 = 12.08 pF, C3 = 2.045 pF: sum of products 149.79e-24 + 24.70e-24 + 25.36e-24
    # = 199.85e-24, so -1e-3 * 149.79e-24 / (6.0819e16 * 3.9940e-47 + 4.18e-30) = -61.56 Ohm.
    assert result.rn_equation == pytest.approx(-61.56, rel=2e-3)


def test_output_conductance_lowers_the_full_figure(crystal):
    # 100 uS at xout takes |R_N| below (2), which knows no output conductance.
    found = ideal(-64.11)
    y = found.y.copy()
    y[1, 1] += 100e-6
    result = twoport.compare(replace(found, y=y), crystal)
    assert -result.rn_full < -result.rn_equation


# LIMITS
def test_equation_2_just_past_ten_percent_fails(crystal):
    assert not twoport.judge([with_errors(crystal, 0.1001, 0.0)]).passed
    assert not twoport.judge([with_errors(crystal, -0.1001, 0.0)]).passed
    assert twoport.judge([with_errors(crystal, 0.0999, 0.0)]).passed


def test_full_two_port_just_past_two_percent_fails(crystal):
    assert not twoport.judge([with_errors(crystal, 0.0, 0.0201)]).passed
    assert twoport.judge([with_errors(crystal, 0.0, -0.0199)]).passed


def test_worst_is_picked_in_both_orders(crystal):
    small = with_errors(crystal, 0.03, 0.001, corner="tt")
    large = with_errors(crystal, -0.07, -0.015, corner="ss")
    for order in ([small, large], [large, small]):
        verdict = twoport.judge(order)
        assert verdict.worst_equation.measurement.corner == "ss"
        assert verdict.worst_full.measurement.corner == "ss"
        assert verdict.passed


def test_one_failing_point_fails_the_check(crystal):
    verdict = twoport.judge([with_errors(crystal, 0.02, 0.0, "tt"), with_errors(crystal, 0.12, 0.0, "ss")])
    assert not verdict.passed
    assert len(verdict.lines) == 1 and "ss" in verdict.lines[0]


def test_nothing_to_judge_fails():
    with pytest.raises(twoport.TwoPortError):
        twoport.judge([])


# MISSING OR GARBLED FIGURES
def test_missing_figure_is_a_failed_run():
    deck = ngspice.Deck("twoport_tt", "", twoport.TWOPORT_FIGURES)
    text = "\n".join(f"{name} = 1.0e-03" for name in twoport.TWOPORT_FIGURES if name != "y21_re")
    with pytest.raises(ngspice.SpiceError, match="y21_re"):
        ngspice.read_figures(text, deck)


def test_garbled_figure_is_a_failed_run():
    deck = ngspice.Deck("rn_tt", "", twoport.RN_FIGURES)
    with pytest.raises(ngspice.SpiceError, match="rn_ohm"):
        ngspice.read_figures("rn_ohm = failed", deck)


def test_not_a_number_is_refused(crystal):
    with pytest.raises(twoport.TwoPortError, match="not a number"):
        twoport.compare(ideal(math.nan), crystal)
    found = ideal(-64.11)
    y = found.y.copy()
    y[1, 0] = complex(math.nan, 0)
    with pytest.raises(twoport.TwoPortError, match="not a number"):
        twoport.compare(replace(found, y=y), crystal)


def test_zero_resistance_is_refused(crystal):
    with pytest.raises(twoport.TwoPortError, match="no resistance"):
        twoport.compare(ideal(0.0), crystal)


def test_point_off_the_crystal_frequency_is_refused(crystal):
    with pytest.raises(twoport.TwoPortError, match="xtal_fosc"):
        twoport.compare(ideal(-64.11, frequency=39.3e6), crystal)


def test_code_out_of_range_is_refused():
    for code in (-1, 256, 1.0, True):
        with pytest.raises(twoport.TwoPortError):
            twoport.code_parameters(code)


def test_bench_without_the_code_include_is_refused(root, tmp_path):
    bench = tmp_path / "rn.sp"
    bench.write_text("rn bench without a code\n.end\n")
    corner = spec.Corner("tt", "tt", 1.5, 27.0)
    with pytest.raises(twoport.TwoPortError, match="xo_core_code"):
        twoport.bench_text(bench, {}, corner, 64, "models.lib", root / "signoff/crystal.spice", [bench])


def test_missing_chirp_netlist_is_refused(root, tmp_path):
    sizes = sizing.load(root / "design/sizing.toml")
    corner = spec.Corner("tt", "tt", 1.5, 27.0)
    core = tmp_path / "xo_core.spice"
    core.write_text("* core\n")
    with pytest.raises(twoport.TwoPortError, match="chirp_gen.spice: the schematic netlist is missing"):
        twoport.measure([(corner, 64)], sizes, "models.lib", root / "signoff/crystal.spice",
                        [core, tmp_path / "chirp_gen.spice"], tmp_path / "runs")


# PLOT
def test_plot_is_written(crystal, tmp_path):
    from spawn_kick import plots

    results = [twoport.compare(ideal(-64.11), crystal), twoport.compare(ideal(-20.0, gm=0.3e-3, corner="ss"), crystal)]
    plots.rn_against_gm(results, results[0], crystal, tmp_path / "rn.png", "test plot")
    assert (tmp_path / "rn.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_of_nothing_is_refused(crystal, tmp_path):
    from spawn_kick import plots

    with pytest.raises(ValueError):
        plots.rn_against_gm([], None, crystal, tmp_path / "rn.png", "test plot")
    assert not (tmp_path / "rn.png").exists()


# THE CHECK ON THE SCHEMATIC
def test_equation_2_holds_against_the_rn_bench(root, crystal, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    netlist = root / "build/spice/xo_core.spice"
    assert netlist.exists(), "run make build first"
    limits = spec.load_limits(root / "signoff/quickstart_xo.limits.toml")
    corners = [corner for corner in limits.corners if corner.name in ("tt", "ss")]
    assert [(corner.vdd, corner.temp) for corner in corners] == [(1.5, 27), (1.2, -30)]
    sizes = sizing.load(root / "design/sizing.toml")
    points = [(corner, sizes.default_code) for corner in corners]
    chirp = root / "build/spice/chirp_gen.spice"
    found, _ = twoport.measure(points, sizes, twoport.model_library(sizes.kit),
                               root / "signoff/crystal.spice", [netlist, chirp], tmp_path, benches=root / "benches")
    results = [twoport.compare(item, crystal) for item in found]
    assert twoport.judge(results).passed

    # The op-point figure reads high at both points, most at tt.
    by_corner = {item.measurement.corner: item for item in results}
    assert by_corner["tt"].error_op > by_corner["ss"].error_op > 0.05


def test_command_fails_without_the_netlist(root, tmp_path, capsys):
    status = cli.main(["twoport", "--netlist", str(tmp_path / "none.spice"), "--runs", str(tmp_path / "runs"),
                       "--csv", str(tmp_path / "twoport.csv")])
    assert status == 2
    assert "none.spice" in capsys.readouterr().err
    assert not (tmp_path / "twoport.csv").exists()
