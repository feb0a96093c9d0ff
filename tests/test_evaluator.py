import math
import shutil
from pathlib import Path

import pytest

from spawn_kick import cli, currents, evaluator, netlist, ngspice, optimise, power, sizing, spec

ROOT = Path(__file__).resolve().parent.parent
RM = 10.0


def setup(folder, jobs=2):
    sizes = sizing.load(ROOT / "design/sizing.toml")
    limits = spec.load_limits(ROOT / "signoff/quickstart_xo.limits.toml")
    names = tuple(variable.name for variable in optimise.variables(sizing.load_ranges(ROOT / "design/ranges.toml")))
    bounds = evaluator.Bounds(5, 240, 1.10, 1.08, (1.2, 1.8), (-30, 125))
    return evaluator.Setup(sizes, names, bounds, limits.corners, limits.corner("tt"), "library.spice",
                           str(ROOT / "signoff/crystal.spice"), str(ROOT / "build/spice/chirp_gen.spice"),
                           str(ROOT / "cells/xo_core.spice.in"), str(ROOT / "benches/size_core.sp"),
                           str(ROOT / "benches/size_power.sp"), str(folder), RM, jobs)


def hand(context):
    return cli.hand_candidate(context.sizes, optimise.variables(sizing.load_ranges(ROOT / "design/ranges.toml")))


# LADDER ROOT
def test_root_by_hand_on_a_straight_chord():
    # R_N + R_M goes from -2 to +2 Ohm between ln 3000 and ln 4000, so the root lies halfway in ln i_M.
    levels = [(3000, -12, 150), (4000, -8, 190)]
    found = evaluator.ladder_root(levels, RM, "case")
    assert found["im_ss_ua"] == pytest.approx(math.sqrt(3000 * 4000), rel=1e-6)
    assert found["p_steady_uw"] == pytest.approx(170, rel=1e-6)


def test_root_takes_the_levels_in_either_order():
    levels = [(2000, -30, 100), (3000, -15, 140), (4500, 5, 200), (3600, -9, 160)]
    assert evaluator.ladder_root(levels, RM, "case") == evaluator.ladder_root(levels[::-1], RM, "case")


def test_root_just_past_the_last_level_fails():
    with pytest.raises(evaluator.EvaluatorError, match="does not cross"):
        evaluator.ladder_root([(2000, -30, 100), (3000, -10.001, 140)], RM, "case")


def test_root_just_inside_the_last_level_is_found():
    found = evaluator.ladder_root([(2000, -30, 100), (3000, -9.999, 140)], RM, "case")
    assert found["im_ss_ua"] == pytest.approx(3000, rel=1e-3)


@pytest.mark.parametrize("garbled", [math.nan, math.inf])
def test_root_of_a_garbled_level_fails(garbled):
    with pytest.raises(evaluator.EvaluatorError, match="not a finite number"):
        evaluator.ladder_root([(2000, -30, 100), (3000, garbled, 140)], RM, "case")


def test_missing_level_count_fails():
    with pytest.raises(evaluator.EvaluatorError, match="no line 'levels_0"):
        evaluator.steady_power({"im_ua_0": 3000}, 0, "deck", RM)


def test_missing_level_figure_fails():
    figures = {"levels_0": 2, "im_ua_0": 3000, "rn_ohm_0": -12, "p_uw_0": 150, "im_ua_1": 4000, "rn_ohm_1": -8}
    with pytest.raises(evaluator.EvaluatorError, match="p_uw_1"):
        evaluator.steady_power(figures, 0, "deck", RM)


# JUDGEMENT
def reading(least_codes, allowance=10.0, rn_nrb=-300.0):
    return {currents.Point(process, vdd, temp): {"allowance": allowance, "rn_nrb_ohm": rn_nrb,
                                                  "least_code": least_codes.get((process, vdd, temp), 20),
                                                  "least_code_allowance": 5.6}
            for process in ("tt", "ss", "ff") for vdd in (1.2, 1.35, 1.5, 1.65, 1.8) for temp in (-30, 125)}


def test_band_code_is_the_largest_least_code_of_its_edges(tmp_path):
    context = setup(tmp_path)
    first = reading({("ss", 1.35, -30): 23, ("ff", 1.65, 125): 21})
    second = reading({("ss", 1.35, -30): 21, ("ff", 1.65, 125): 23})
    # 1.35 V is an edge of the two lower bands and 1.65 V of the two upper ones.
    assert evaluator.judge(context, first)[1] == (23, 23, 21)
    assert evaluator.judge(context, second)[1] == (21, 23, 23)


def test_no_code_at_one_point_is_infeasible(tmp_path):
    margins, _, worst = evaluator.judge(setup(tmp_path), reading({("ss", 1.2, -30): evaluator.NO_CODE}))
    assert margins["allowance_supply"] == -1.0 and worst["allowance_supply"] == "ss, 1.2 V, -30 C"


def test_nrb_row_just_under_its_guarded_bound_misses(tmp_path):
    context = setup(tmp_path)
    held = context.bounds.nrb_held
    assert evaluator.judge(context, reading({}, rn_nrb=-held * 0.999))[0]["nrb_rn"] < 0
    assert evaluator.judge(context, reading({}, rn_nrb=-held * 1.001))[0]["nrb_rn"] > 0


def test_allowance_row_skips_the_band_edges_between_its_supplies(tmp_path):
    context = setup(tmp_path)
    case = reading({})
    case[currents.Point("ss", 1.35, -30)]["allowance"] = 1.0
    margins, _, _ = evaluator.judge(context, case)
    assert margins["allowance"] == pytest.approx(10 / 5.5 - 1)


# BATCH DECKS
def test_one_value_vectors_are_doubled():
    assert evaluator._compose("codes", ["22"]) == "compose codes values 22 22"


def test_code_deck_loads_the_models_once_and_resets_each_candidate(tmp_path):
    context = setup(tmp_path)
    candidates = [hand(context), hand(context) | {"xo_core.inverter_n.l": 0.5}]
    deck = evaluator.code_deck(context, candidates, ("ss", -30, (1.2, 1.8)), tmp_path / "core.spice", 1)
    lines = deck.text.splitlines()
    assert sum(line.startswith(".lib ") for line in lines) == 1
    assert sum(line.strip() == "reset" for line in lines) == 1
    assert f"compose size_inverter_n_l_values values {context.sizes.devices['inverter_n'].l:g} 0.5 0.5" in lines
    assert "least_code_101" in deck.figures


def test_candidate_in_a_batch_reads_as_it_does_alone(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert (ROOT / "build/spice/chirp_gen.spice").is_file(), "build/spice/chirp_gen.spice is missing (make netlists)"
    context = setup(tmp_path, jobs=2)
    context.library = currents.model_library(context.sizes.kit)
    core = tmp_path / "core.spice"
    core.write_text(netlist.searched_core(context.sizes, context.template, context.names))
    alone = hand(context)
    other = alone | {"xo_core.inverter_n.l": 0.6, "xo_core.nrb_fingers": 320}
    group = ("ss", -30, (1.2,))
    decks = [evaluator.code_deck(context, [other, alone], group, core, "batch"),
             evaluator.code_deck(context, [alone], group, core, "alone")]
    batched, single = ngspice.run(decks, tmp_path / "runs", 2).figures
    for figure in ("allowance", "rn_nrb_ohm", "least_code", "least_code_allowance"):
        assert batched[f"{figure}_100"] == single[f"{figure}_0"]
    assert batched["allowance_0"] != single["allowance_0"]
    logs = {path.stem: path.read_text() for path in (tmp_path / "runs").glob("worker*/*.log")}
    assert sorted(logs) == ["size_alone_ss_-30c", "size_batch_ss_-30c"]
    assert logs["size_batch_ss_-30c"].count("Reset re-loads") == 2
    assert logs["size_alone_ss_-30c"].count("Reset re-loads") == 1


# SECOND READING OF THE OBJECTIVE
# The short ladder runs on the extraction at the power row's point and the design's 1.5 V code, and the
# power bench's characterisation of the same netlist at that point is the second reading.
POWER_AGREEMENT = 0.03


def test_short_ladder_agrees_with_the_power_bench(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    for built in ("build/pex/xo_core.spice", "build/spice/chirp_gen.spice"):
        assert (ROOT / built).is_file(), f"{built} is missing (make build)"
    context = setup(tmp_path, jobs=1)
    context.library = currents.model_library(context.sizes.kit)
    code = evaluator._band_code(context, [band.code for band in context.sizes.bands], 1.5)
    deck = evaluator.power_deck(context, [hand(context)], [code], ROOT / "build/pex/xo_core.spice", "check", 0)
    figures = ngspice.run([deck], tmp_path / "runs", 1).figures[0]
    found = evaluator.steady_power(figures, 0, deck.name, RM)
    rows = [row for row in power.read_csv(ROOT / "doc/xo_core_power.csv")
            if (row.netlist, row.process, row.vdd, row.temp) == ("ours", "tt", 1.5, 27)]
    assert len(rows) == 1, "doc/xo_core_power.csv holds no single row at tt, 1.5 V, 27 C"
    assert rows[0].code == code, (rows[0].code, code)
    bench = rows[0].figures["p_steady_uw"]
    assert abs(found["p_steady_uw"] - bench) <= POWER_AGREEMENT * bench, (found, bench)
