import math

import numpy as np
import pytest
from optuna.samplers._tpe.sampler import _split_trials
from optuna.trial import TrialState
from scipy.optimize import minimize

from spawn_kick import optimise, sizing
from spawn_kick.ngspice import SpiceError
from spawn_kick.optimise import Evaluation, OptimiseError, Surrogate, Variable

# PLANTED OPTIMUM RUNS
# 320 trials in batches of 8 from seed 1 put the best within this RMS distance of the optimum, in
# positions of the ranges. Over 22 runs at seeds 1 to 6 and five places of the optimum TPE stayed under
# 0.12, while 320 random candidates come within it about once in 50 searches.
TRIALS = 320
BATCH = 8
SEED = 1
DISTANCE = 0.13

LOW_CORNER = (0.25, 0.3, 0.2, 0.35, 0.3, 0.25, 0.2, 0.3, 0.35, 0.25)
HIGH_CORNER = (0.75, 0.7, 0.8, 0.65, 0.7, 0.75, 0.8, 0.7, 0.65, 0.75)

NAMES = ["xo_core.inverter_n.w", "xo_core.inverter_n.l", "xo_core.inverter_p.w", "xo_core.inverter_p.l",
         "xo_core.switch_n.w", "xo_core.switch_n.l", "xo_core.switch_p.w", "xo_core.switch_p.l",
         "xo_core.nrb_fingers", "xo_core.r1.body"]


@pytest.fixture
def design_variables(root):
    return optimise.variables(sizing.load_ranges(root / "design/ranges.toml"))


def surrogate(variables, places):
    return Surrogate(variables, dict(zip(NAMES, places)))


def half_plane(variables):
    """An evaluator that passes the lower half of the first range and likes the upper end of it."""
    def evaluate(candidates):
        places = [variables[0].position(candidate[variables[0].name]) for candidate in candidates]
        return [Evaluation(-place, {"half": 0.5 - place}, {"place": place}) for place in places]
    return evaluate


def finished(study, state):
    return [trial for trial in study.trials if trial.state == state]


# VARIABLES
def test_variables_of_the_design_ranges(design_variables, root):
    ranges = sizing.load_ranges(root / "design/ranges.toml")
    assert [variable.name for variable in design_variables] == NAMES
    by_name = {variable.name: variable for variable in design_variables}
    for (name, key), span in ranges.devices.items():
        variable = by_name[f"xo_core.{name}.{key}"]
        assert (variable.least, variable.greatest, variable.step, variable.whole) == (span.least, span.greatest,
                                                                                        0.01, False)
    assert by_name["xo_core.nrb_fingers"] == Variable("xo_core.nrb_fingers", 64, 480, 1, True)
    assert by_name["xo_core.r1.body"] == Variable("xo_core.r1.body", 64.4, 71.1, 0.01)


def test_candidates_hold_counts_as_ints_and_sizes_on_the_grid(design_variables):
    seen = []

    def evaluate(candidates):
        seen.extend(candidates)
        return [Evaluation(1.0, {}) for _ in candidates]

    optimise.search(evaluate, design_variables, 24, 8, SEED, None, "grid")
    assert len(seen) == 24
    for candidate in seen:
        assert type(candidate["xo_core.nrb_fingers"]) is int
        for variable in design_variables:
            value = candidate[variable.name]
            assert variable.least <= value <= variable.greatest
            if not variable.whole:
                assert type(value) is float and value == round(value, 2)


# FEASIBILITY
@pytest.mark.parametrize("objective, margin, feasible", [
    (100.0, 0.0, True), (100.0, -1e-9, False), (100.0, math.nan, False), (None, 0.5, False),
    (math.nan, 0.5, False), (100.0, 0.2, True),
])
def test_feasible(objective, margin, feasible):
    evaluation = Evaluation(objective, {"startup": 1.0, "row": margin})
    assert evaluation.feasible is feasible
    assert any(value > 0 for value in evaluation.constraints()) is not feasible


# PLANTED OPTIMUM
@pytest.mark.parametrize("places", [LOW_CORNER, HIGH_CORNER], ids=["low corner", "high corner"])
def test_planted_optimum_is_the_constrained_minimum(design_variables, places):
    planted = surrogate(design_variables, places)
    at_optimum = planted.at(planted.optimum)
    assert at_optimum.objective == pytest.approx(100.0)
    assert at_optimum.margins["boundary"] == pytest.approx(0.0, abs=1e-12)

    # The bowl's own floor lies in the box and the boundary row rejects it.
    assert np.all((planted.floor > 0) & (planted.floor < 1))
    floor = planted.at(planted.floor)
    assert floor.objective < 100.0 and floor.margins["boundary"] < 0

    def margin(row):
        return {"type": "ineq", "fun": lambda position: planted.at(position).margins[row]}

    found = []
    for start in np.random.default_rng(0).random((4, len(NAMES))):
        result = minimize(lambda position: planted.at(position).objective, start, method="SLSQP",
                          bounds=[(0, 1)] * len(NAMES), constraints=[margin("boundary"), margin("ball")])
        assert result.success
        found.append(result.x)
    assert max(optimise.distance_rms(position, planted.optimum) for position in found) < 1e-4


@pytest.mark.parametrize("places", [LOW_CORNER, HIGH_CORNER], ids=["low corner", "high corner"])
def test_search_finds_the_planted_optimum(design_variables, places):
    planted = surrogate(design_variables, places)
    lines = []
    study = optimise.search(planted, design_variables, TRIALS, BATCH, SEED, None, "planted", lines.append)
    leader = optimise.best(study)
    assert leader.state == TrialState.COMPLETE
    assert planted.evaluate(leader.params).feasible
    assert leader.user_attrs["figures"]["distance"] < DISTANCE
    assert len(lines) == TRIALS // BATCH
    assert lines[-1].startswith(f"trials {TRIALS} of {TRIALS}, ")
    assert lines[-1].endswith(f"best {leader.value:.5g} (trial {leader.number})")

    # Infeasible trials of lower objective than the best stay out of it.
    pruned = finished(study, TrialState.PRUNED)
    assert pruned and not any(planted.evaluate(trial.params).feasible for trial in pruned)
    assert any(trial.user_attrs["objective"] < leader.value for trial in pruned)


def test_random_search_of_the_same_count_misses(design_variables):
    planted = surrogate(design_variables, LOW_CORNER)
    rng = np.random.default_rng(SEED)
    distances = []
    for _ in range(50):
        evaluations = planted([planted.candidate(row) for row in rng.random((TRIALS, len(NAMES)))])
        feasible = [evaluation for evaluation in evaluations if evaluation.feasible]
        distances.append(min(feasible, key=lambda evaluation: evaluation.objective).figures["distance"])
    assert sum(distance < DISTANCE for distance in distances) <= 3
    assert np.median(distances) > 1.3 * DISTANCE


# CONSTRAINTS IN TPE
def test_pruned_trials_rank_behind_feasible_ones_by_violation(design_variables):
    study = optimise.search(half_plane(design_variables), design_variables, 48, 16, SEED, None, "half")
    complete = finished(study, TrialState.COMPLETE)
    pruned = finished(study, TrialState.PRUNED)
    assert complete and pruned
    for trial in pruned:
        assert trial.user_attrs["constraint"] == [-trial.user_attrs["margins"]["half"]]
        assert list(trial.constraints.values()) == trial.user_attrs["constraint"]
        assert trial.constraints["0"] > 0
    assert all(trial.constraints["0"] <= 0 for trial in complete)

    # TPE's own split, a private function of optuna, so that a change in how it ranks shows here: every
    # complete trial comes before any pruned one, and then the pruned one of least violation.
    below, _ = _split_trials(study, complete + pruned, len(complete) + 1)
    least = min(pruned, key=lambda trial: trial.constraints["0"])
    assert {trial.number for trial in below} == {trial.number for trial in complete} | {least.number}

    leader = optimise.best(study)
    assert leader in complete
    assert any(trial.user_attrs["objective"] < leader.value for trial in pruned)


def test_ranks_count_the_feasible_trials_by_objective(design_variables):
    study = optimise.search(half_plane(design_variables), design_variables, 48, 16, SEED, None, "ranked")
    complete = sorted(finished(study, TrialState.COMPLETE), key=lambda trial: trial.value)
    assert len(complete) >= 3 and complete[0].value < complete[1].value < complete[2].value
    assert [optimise.best(study, rank).number for rank in (1, 2, 3)] == [trial.number for trial in complete[:3]]
    assert optimise.best(study, len(complete)).number == complete[-1].number
    with pytest.raises(OptimiseError, match=f"none at rank {len(complete) + 1}"):
        optimise.best(study, len(complete) + 1)


@pytest.mark.parametrize("rank", [0, -1, 1.0, True, "1"])
def test_rank_that_is_not_a_count_fails(design_variables, rank):
    study = optimise.search(half_plane(design_variables), design_variables, 16, 16, SEED, None, "rank")
    with pytest.raises(OptimiseError, match="a rank counts from 1"):
        optimise.best(study, rank)


def test_unmeasured_rows_count_as_violated(design_variables):
    def evaluate(candidates):
        return [Evaluation(None, {"startup": 0.5}) if index % 2 else Evaluation(50.0, {"startup": math.nan})
                for index, _ in enumerate(candidates)]

    study = optimise.search(evaluate, design_variables, 8, 8, SEED, None, "unmeasured")
    assert [trial.state for trial in study.trials] == [TrialState.PRUNED] * 8
    assert all(sum(value for value in trial.constraints.values() if value > 0) == optimise.UNMEASURED
               for trial in study.trials)
    with pytest.raises(OptimiseError, match="no feasible trial"):
        optimise.best(study)


# RESUME
def test_resume_runs_only_the_rest(design_variables, tmp_path):
    storage = f"sqlite:///{tmp_path}/runs/size.db"
    planted = surrogate(design_variables, LOW_CORNER)
    evaluated = []

    def evaluate(candidates):
        evaluated.append(len(candidates))
        return planted(candidates)

    first = optimise.search(evaluate, design_variables, 32, 16, SEED, storage, "size")
    before = {trial.number: (trial.params, trial.datetime_complete) for trial in first.trials}
    assert (tmp_path / "runs/size.db").is_file()

    study = optimise.search(evaluate, design_variables, 48, 16, SEED, storage, "size")
    assert len(study.get_trials(states=optimise.FINISHED)) == len(study.trials) == 48
    assert {trial.number: (trial.params, trial.datetime_complete) for trial in study.trials[:32]} == before
    assert evaluated == [16, 16, 16]

    optimise.search(evaluate, design_variables, 48, 16, SEED, storage, "size")
    assert evaluated == [16, 16, 16]


def test_first_candidate_is_the_new_study_s_first_trial_only(design_variables, tmp_path):
    storage = f"sqlite:///{tmp_path}/size.db"
    planted = surrogate(design_variables, LOW_CORNER)
    start = {variable.name: variable.value(variable.least) for variable in design_variables}
    study = optimise.search(planted, design_variables, 8, 8, SEED, storage, "size", first=start)
    assert {name: variable.value(study.trials[0].params[name]) for variable, name in
            zip(design_variables, start)} == start

    moved = {name: variable.value(variable.greatest) for variable, name in zip(design_variables, start)}
    study = optimise.search(planted, design_variables, 16, 8, SEED, storage, "size", first=moved)
    assert not any({name: variable.value(trial.params[name]) for variable, name in zip(design_variables, moved)}
                   == moved for trial in study.trials)


def test_resume_over_other_ranges_fails(design_variables, tmp_path):
    storage = f"sqlite:///{tmp_path}/size.db"
    optimise.search(half_plane(design_variables), design_variables, 4, 4, SEED, storage, "size")
    narrower = [Variable(design_variables[0].name, 0.42, 1.0, 0.01), *design_variables[1:]]
    with pytest.raises(OptimiseError, match="other variables or ranges"):
        optimise.search(half_plane(narrower), narrower, 8, 4, SEED, storage, "size")


# FAILURES
def test_failed_batch_is_kept_and_the_search_goes_on(design_variables):
    evaluate = half_plane(design_variables)
    calls = []

    def flaky(candidates):
        calls.append(candidates)
        if len(calls) == 2:
            raise SpiceError("power: ngspice reports 'Error: timestep too small'")
        return evaluate(candidates)

    lines = []
    study = optimise.search(flaky, design_variables, 48, 16, SEED, None, "flaky", lines.append)
    failed = finished(study, TrialState.FAIL)
    assert [trial.number for trial in failed] == list(range(16, 32))
    assert all(trial.user_attrs["error"] == "SpiceError: power: ngspice reports 'Error: timestep too small'"
               and trial.value is None and "constraint" not in trial.user_attrs for trial in failed)
    assert len(calls) == 3 and len(study.trials) == 48
    assert lines[1].startswith("trials 32 of 48, ") and ", 16 failed" in lines[1]
    assert optimise.best(study).number not in range(16, 32)


def test_search_that_always_fails_has_no_best(design_variables):
    def broken(candidates):
        raise SpiceError("ngspice is not on PATH")

    study = optimise.search(broken, design_variables, 16, 8, SEED, None, "broken")
    assert [trial.state for trial in study.trials] == [TrialState.FAIL] * 16
    with pytest.raises(OptimiseError, match="no feasible trial among its 16 finished ones, of which 16 failed"):
        optimise.best(study)


@pytest.mark.parametrize("returned", [lambda candidates: [Evaluation(1.0, {})] * (len(candidates) - 1),
                                      lambda candidates: [Evaluation(1.0, {})] * (len(candidates) + 1),
                                      lambda candidates: None],
                         ids=["short", "long", "none"])
def test_wrong_count_of_evaluations_fails(design_variables, returned):
    calls = []

    def evaluate(candidates):
        calls.append(candidates)
        return returned(candidates)

    with pytest.raises(OptimiseError, match="evaluations for 8 candidates"):
        optimise.search(evaluate, design_variables, 16, 8, SEED, None, "wrong")
    assert len(calls) == 1


def test_no_trial_is_left_running_after_a_wrong_count(design_variables, tmp_path):
    storage = f"sqlite:///{tmp_path}/size.db"
    with pytest.raises(OptimiseError):
        optimise.search(lambda candidates: [], design_variables, 8, 8, SEED, storage, "wrong")
    study = optimise.search(half_plane(design_variables), design_variables, 16, 8, SEED, storage, "wrong")
    assert [trial.state for trial in study.trials[:8]] == [TrialState.FAIL] * 8
    assert not any(trial.state == TrialState.RUNNING for trial in study.trials)


@pytest.mark.parametrize("seed, trials, batch", [
    (0, 8, 4), (-1, 8, 4), (1.5, 8, 4), (True, 8, 4), ("1", 8, 4), (2**32, 8, 4),
    (1, 0, 4), (1, 8.0, 4), (1, None, 4), (1, 8, 0), (1, 8, -4), (1, 8, 2.5),
])
def test_counts_that_are_not_whole_and_positive_fail(design_variables, seed, trials, batch):
    with pytest.raises(OptimiseError, match="must be a whole number"):
        optimise.search(half_plane(design_variables), design_variables, trials, batch, seed, None, "counts")


@pytest.mark.parametrize("evaluation, message", [
    ({"objective": 1.0}, "not an Evaluation"),
    (Evaluation("fast", {}), "is no number"),
    (Evaluation(1.0, {"startup": "met"}), "not numbers by row name"),
    (Evaluation(1.0, {}, {"deck": object()}), "cannot be stored as JSON"),
])
def test_evaluation_unfit_to_store_fails(design_variables, evaluation, message):
    with pytest.raises(OptimiseError, match=message):
        optimise.search(lambda candidates: [evaluation] * len(candidates), design_variables, 4, 4, SEED, None,
                        "unfit")


def test_storage_that_cannot_open_fails(design_variables):
    with pytest.raises(OptimiseError, match="cannot open study size in notaurl"):
        optimise.search(half_plane(design_variables), design_variables, 4, 4, SEED, "notaurl", "size")
