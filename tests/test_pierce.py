import math
import re
import shutil

import pytest

from spawn_kick import cli, currents, ngspice, pierce, spec

POINT = currents.Point("tt", 1.5, 27)


@pytest.fixture
def crystal(root):
    return spec.load_crystal(root / "signoff/crystal.spice")


# EQUATION (1) BY HAND
def test_final_current_by_hand(crystal):
    # 0.9 * 2 pi 39.25 MHz * (12 * 12 / 24 + 2) pF * 1.5 V = 0.9 * 2.46615e8 * 8e-12 * 1.5
    assert pierce.final_current(crystal, 1.5) == pytest.approx(2.66344e-3, rel=1e-5)


def test_growth_rate_by_hand(crystal):
    # (262.6 - 10) / (2 * 4.0084 mH), and a core that takes energy gives decay
    assert pierce.growth_expected(-262.6, crystal) == pytest.approx(31508.8, rel=1e-5)
    assert pierce.growth_expected(4.76, crystal) == pytest.approx(-1841.1, rel=1e-4)


def test_extrapolation_by_hand():
    assert pierce.extrapolate(1000.0, 1e-9, math.exp(5) * 1e-9) == pytest.approx(5e-3, rel=1e-12)


def test_startup_at_the_analysis_figure(crystal):
    # The start-up analysis prints 1.487 nA and 402.5 us at |R_N| = 296.81 Ohm at tt.
    expected = pierce.growth_expected(-296.81, crystal)
    result = pierce.startup(POINT, crystal, expected, -296.81)
    assert result.start_a == pytest.approx(1.487e-9, rel=1e-3)
    assert result.t_equation == pytest.approx(402.5e-6, rel=1e-3)
    assert result.t_extrapolated == pytest.approx(result.t_equation, rel=1e-9)
    assert result.ratio == pytest.approx(1, rel=1e-9)


def test_a_slower_growth_gives_a_longer_startup(crystal):
    expected = pierce.growth_expected(-296.81, crystal)
    result = pierce.startup(POINT, crystal, expected / 2, -296.81)
    assert result.ratio == pytest.approx(2, rel=1e-9)


@pytest.mark.parametrize("rn_ohm", [-10.0, -9.99, 0.0])
def test_startup_refuses_an_r_n_that_does_not_overcome_r_m(crystal, rn_ohm):
    with pytest.raises(pierce.PierceError, match="does not overcome R_M"):
        pierce.startup(POINT, crystal, 1000.0, rn_ohm)


def test_startup_just_past_r_m(crystal):
    result = pierce.startup(POINT, crystal, 1000.0, -10.01)
    assert result.growth_expected == pytest.approx(0.01 / (2 * 4.0084e-3), rel=1e-3)


def test_startup_refuses_a_missing_r_n(crystal):
    with pytest.raises(pierce.PierceError, match="gives no resistance"):
        pierce.startup(POINT, crystal, 1000.0, float("nan"))


@pytest.mark.parametrize("growth, start, final, message", [
    (0.0, 1e-9, 1e-3, "does not grow"), (-1000.0, 1e-9, 1e-3, "does not grow"),
    (float("nan"), 1e-9, 1e-3, "does not grow"), (1000.0, 0.0, 1e-3, "above zero and under"),
    (1000.0, 1e-3, 1e-3, "above zero and under"), (1000.0, 2e-3, 1e-3, "above zero and under"),
    (1000.0, float("nan"), 1e-3, "above zero and under"),
])
def test_extrapolation_refuses_what_never_gets_there(growth, start, final, message):
    with pytest.raises(pierce.PierceError, match=message):
        pierce.extrapolate(growth, start, final)


def test_final_current_refuses_no_supply(crystal):
    with pytest.raises(pierce.PierceError, match="supply must be above zero"):
        pierce.final_current(crystal, 0.0)


# AGREEMENT
@pytest.mark.parametrize("measured, agrees", [(1000 * 1.0499, True), (1000 * 1.0501, False), (1000 * 0.9501, True),
                                              (1000 * 0.9499, False), (-1000, False), (2000, False), (500, False)])
def test_growth_agreement_just_past_its_tolerance(measured, agrees):
    assert pierce.GROWTH_TOLERANCE == 0.05
    assert pierce.agrees(measured, 1000.0) == agrees


@pytest.mark.parametrize("measured, expected, tolerance", [(float("nan"), 1000.0, 0.05), (1000.0, 0.0, 0.05),
                                                           (1000.0, float("inf"), 0.05), (1000.0, 1000.0, 0.0),
                                                           (1000.0, 1000.0, 1.0)])
def test_growth_agreement_refuses_what_it_cannot_compare(measured, expected, tolerance):
    with pytest.raises(pierce.PierceError):
        pierce.agrees(measured, expected, tolerance)


# DECKS AND THEIR OUTPUT
def test_the_bench_is_a_plain_pierce_at_the_default_code_with_the_nrb_off(root):
    lines = (root / "benches/pierce.sp").read_text().lower().splitlines()
    assert not [line for line in lines if re.match(r"x\w*\s.*\bchirp_gen\s*$", line)]
    core = [line.split() for line in lines if line.startswith("xcore ")]
    assert len(core) == 1 and core[0][-1] == "xo_core" and core[0][11] == "vss"
    trims = [line for line in lines if line.startswith("vtrim")]
    assert trims == [f"vtrim{bit} trim{bit} 0 {{vdd*trim_default{bit}}}" for bit in range(8)]


def test_deck_puts_the_start_and_windows_after_the_title(root):
    deck = pierce.deck(POINT, root / "benches/pierce.sp", root / "tests/cases/empty_models.lib", [])
    lines = deck.text.splitlines()
    assert lines[0].startswith("pierce bench:")
    assert lines[1] == ".param im_start=1e-06 first_end=3e-06 last_end=1e-05"
    assert deck.figures == pierce.FIGURES


@pytest.mark.parametrize("start, first_end, last_end", [(0.0, 3e-6, 10e-6), (1e-6, 10e-6, 3e-6), (1e-6, 0.0, 10e-6)])
def test_deck_refuses_a_start_or_windows_out_of_order(root, start, first_end, last_end):
    with pytest.raises(pierce.PierceError, match="windows in order"):
        pierce.deck(POINT, root / "benches/pierce.sp", root / "tests/cases/empty_models.lib", [], start, first_end,
                    last_end)


def test_missing_benches_fail(root, tmp_path):
    with pytest.raises(pierce.PierceError, match="absent.sp: cannot read the pierce bench"):
        pierce.deck(POINT, tmp_path / "absent.sp", root / "tests/cases/empty_models.lib", [])
    with pytest.raises(pierce.PierceError, match="absent.sp: cannot read the rn bench"):
        pierce.rn_deck(POINT, tmp_path / "absent.sp", root / "tests/cases/empty_models.lib", "crystal.spice",
                       "core.spice", tmp_path)


def test_rn_deck_opens_chirp_gen_with_its_own_ports(root, tmp_path):
    deck = pierce.rn_deck(POINT, root / "benches/rn.sp", root / "tests/cases/empty_models.lib", "crystal.spice",
                          "core.spice", tmp_path)
    open_chirp = tmp_path / pierce.OPEN_CHIRP_FILE
    assert f".include {open_chirp.resolve()}" in deck.text.splitlines()
    ports = [line for line in (root / "cells/chirp_gen.spice.in").read_text().splitlines()
             if line.startswith(".subckt chirp_gen ")]
    assert ports and ports[0] in open_chirp.read_text().splitlines()
    assert deck.figures == ("rn_ohm",)


GOOD_OUTPUT = """xin_op_v = 0.805343
xout_op_v = 0.805343
im_first_ua = 1.0843
im_last_ua = 1.35288
growth_per_s = 31614.5
"""


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("growth_per_s = 31614.5\n", ""), "no line 'growth_per_s = number'"),
    (lambda text: text.replace("= 1.0843", "="), "cannot read the figure in 'im_first_ua ='"),
    (lambda text: text.replace("= 31614.5", "= nan"), "cannot read the figure in 'growth_per_s = nan'"),
    (lambda text: text + "growth_per_s = 31000\n", "growth_per_s is printed twice"),
    (lambda text: text + "Error: RHS \"first_end - 20 * period\" invalid\n", "ngspice reports"),
])
def test_missing_or_garbled_bench_output_fails(root, change, message):
    deck = pierce.deck(POINT, root / "benches/pierce.sp", root / "tests/cases/empty_models.lib", [])
    assert ngspice.read_figures(GOOD_OUTPUT, deck)["growth_per_s"] == 31614.5
    with pytest.raises(ngspice.SpiceError, match=re.escape(message)):
        ngspice.read_figures(change(GOOD_OUTPUT), deck)


def test_cli_refuses_a_missing_netlist(root, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(root)
    assert cli.main(["pierce", "--netlist", str(tmp_path / "absent.spice"), "--runs", str(tmp_path)]) == 2
    assert "absent.spice: the netlist is missing" in capsys.readouterr().err


def test_cli_refuses_an_unknown_corner(root, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(root)
    assert cli.main(["pierce", "--corner", "nocorner", "--runs", str(tmp_path)]) == 2
    assert "no corner named 'nocorner'" in capsys.readouterr().err


# GROWTH ON THE EXTRACTED CORE
# From 1 uA at tt, 1.5 V, 27 C, the envelope between 3 and 10 us must grow at (|R_N| - R_M) / 2 L_M with
# the rn bench's R_N at the default code, within the tolerance of pierce.GROWTH_TOLERANCE.
def test_growth_on_the_extracted_core_agrees_with_the_rn_bench(root, tmp_path, crystal):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    core, code = root / "build/pex/xo_core.spice", root / "build/spice/xo_core_code.spice"
    assert core.exists() and code.exists(), "run make build first"
    (tmp_path / "build/spice").mkdir(parents=True)
    shutil.copy(code, tmp_path / "build/spice/xo_core_code.spice")
    figures, rn_ohm, batch = pierce.measure(POINT, root / "signoff/crystal.spice", core, root / "benches/pierce.sp",
                                            root / "benches/rn.sp", currents.model_library("sky130A"), tmp_path,
                                            jobs=2)
    result = pierce.startup(POINT, crystal, figures["growth_per_s"], rn_ohm)
    assert figures["im_last_ua"] > figures["im_first_ua"] > 0
    assert result.growth_expected > 0
    assert pierce.agrees(result.growth_measured, result.growth_expected), pierce.summary(result)
