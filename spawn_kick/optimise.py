import json
import math
import warnings
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

import numpy as np
import optuna
from optuna.distributions import FloatDistribution, IntDistribution
from optuna.study import StudyDirection
from optuna.trial import TrialState
from sqlalchemy.engine import make_url
from sqlalchemy.exc import SQLAlchemyError

FINISHED = (TrialState.COMPLETE, TrialState.PRUNED, TrialState.FAIL)

# A row, or an objective, that was not measured counts as violated by this much, which puts the trial
# behind every measured miss. Optuna refuses a NaN constraint, and TPE only ranks the sums.
UNMEASURED = 1e3

# numpy's RandomState, which TPE seeds, takes no larger seed.
SEED_LIMIT = 2**32


class OptimiseError(Exception):
    pass


@dataclass(frozen=True)
class Variable:
    name: str
    least: float
    greatest: float
    step: float
    whole: bool = False

    def distribution(self):
        if self.whole:
            return IntDistribution(int(self.least), int(self.greatest), step=int(self.step))
        return FloatDistribution(self.least, self.greatest, step=self.step)

    def value(self, sampled):
        """A sampled value as a candidate carries it, a count or a size on the step's grid."""
        if self.whole:
            return int(sampled)
        return round(float(sampled), max(_places(self.step), _places(self.least)))

    def position(self, value):
        """Where a value lies in the range, 0 at the least and 1 at the greatest."""
        span = self.greatest - self.least
        return (value - self.least) / span if span else 0.0


@dataclass
class Evaluation:
    objective: float | None
    margins: dict
    figures: dict = field(default_factory=dict)

    @property
    def feasible(self):
        if self.objective is None or not math.isfinite(self.objective):
            return False
        return all(margin >= 0 for margin in self.margins.values())

    def constraints(self):
        """Each row's margin negated, over 0 where it misses, and one more when the objective is unmeasured."""
        values = [-margin if math.isfinite(margin) else UNMEASURED for margin in self.margins.values()]
        if self.objective is None or not math.isfinite(self.objective):
            values.append(UNMEASURED)
        return [float(value) + 0.0 for value in values]


def variables(ranges):
    """The sizes that spawn-kick size searches, from the ranges of design/ranges.toml."""
    found = [Variable(f"xo_core.{name}.{key}", span.least, span.greatest, 0.01)
             for (name, key), span in ranges.devices.items()]
    found.append(Variable("xo_core.nrb_fingers", ranges.nrb_fingers.least, ranges.nrb_fingers.greatest, 1, True))
    found.append(Variable("xo_core.r1.body", ranges.r1_body.least, ranges.r1_body.greatest, 0.01))
    return found


# SEARCH
def search(evaluator, variables, trials, batch, seed, storage, study_name, progress=None, first=None):
    """Runs TPE over the variables, batch candidates at a time, until the study holds trials finished ones.

    A new study takes first, a candidate, as its first trial."""
    for what, number, limit in (("seed", seed, SEED_LIMIT), ("trial count", trials, None),
                                ("batch size", batch, None)):
        if not _whole(number) or number < 1 or limit and number >= limit:
            bound = f"from 1 to {limit - 1}" if limit else "of 1 or more"
            raise OptimiseError(f"the {what} must be a whole number {bound}, not {number!r}")
    if not isinstance(study_name, str) or not study_name:
        raise OptimiseError(f"the study needs a name, not {study_name!r}")
    variables = _checked(variables)
    distributions = {variable.name: variable.distribution() for variable in variables}

    # STUDY
    # Optuna 5 deprecates constraints_func for Trial.set_constraint and warns at every sampler; both
    # store the values where TPE reads them, so the warning is held back.
    with warnings.catch_warnings():
        warnings.filterwarnings("ignore", message=".*constraints_func.*", category=FutureWarning)
        sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True, constant_liar=True,
                                             constraints_func=_constraints)
    try:
        _make_folder(storage)
        study = optuna.create_study(storage=storage, study_name=study_name, sampler=sampler,
                                    direction="minimize", load_if_exists=True)
    except (SQLAlchemyError, ValueError, ImportError, OSError) as error:
        raise OptimiseError(f"cannot open study {study_name} in {storage}: {error}") from None
    _check_study(study, distributions)
    if first is not None and not study.get_trials(deepcopy=False):
        study.enqueue_trial(first)

    # BATCHES
    done = len(study.get_trials(deepcopy=False, states=FINISHED))
    while done < trials:
        asked = [study.ask(distributions) for _ in range(min(batch, trials - done))]
        candidates = [{variable.name: variable.value(trial.params[variable.name]) for variable in variables}
                      for trial in asked]
        try:
            evaluations = evaluator(candidates)
        except Exception as error:
            _fail(study, asked, f"{type(error).__name__}: {error}")
        else:
            _tell(study, asked, evaluations)
        done += len(asked)
        if progress:
            progress(summary(study, trials))
    return study


def best(study, rank=1):
    """The feasible trial of least objective, the earliest of equals, or the one at that rank."""
    feasible = _feasible(study)
    if not feasible:
        finished = study.get_trials(deepcopy=False, states=FINISHED)
        failed = sum(trial.state == TrialState.FAIL for trial in finished)
        raise OptimiseError(f"study {study.study_name} has no feasible trial among its {len(finished)} finished "
                            f"ones, of which {failed} failed")
    if isinstance(rank, bool) or not isinstance(rank, int) or rank < 1:
        raise OptimiseError(f"a rank counts from 1, not {rank!r}")
    if rank > len(feasible):
        raise OptimiseError(f"study {study.study_name} has {len(feasible)} feasible trials, none at rank {rank}")
    return sorted(feasible, key=lambda trial: (trial.value, trial.number))[rank - 1]


def counts(study):
    """The finished, feasible and failed trials of a study."""
    finished = study.get_trials(deepcopy=False, states=FINISHED)
    return {"finished": len(finished), "feasible": len(_feasible(study)),
            "failed": sum(trial.state == TrialState.FAIL for trial in finished)}


def summary(study, trials):
    """One line on how far the search has come."""
    count = counts(study)
    feasible, failed = count["feasible"], count["failed"]
    line = f"trials {count['finished']} of {trials}, {feasible} feasible"
    if failed:
        line += f", {failed} failed"
    if feasible:
        leader = best(study)
        line += f", best {leader.value:.5g} (trial {leader.number})"
    return line


def _feasible(study):
    return [trial for trial in study.get_trials(deepcopy=False, states=(TrialState.COMPLETE,))
            if trial.value is not None and "constraint" in trial.user_attrs
            and all(value <= 0 for value in trial.user_attrs["constraint"])]


def _tell(study, asked, evaluations):
    if not isinstance(evaluations, (list, tuple)) or len(evaluations) != len(asked):
        count = len(evaluations) if isinstance(evaluations, (list, tuple)) else f"a {type(evaluations).__name__}"
        message = f"the evaluator returned {count} evaluations for {len(asked)} candidates"
        _fail(study, asked, message)
        raise OptimiseError(message)
    for index, (trial, evaluation) in enumerate(zip(asked, evaluations)):
        problem = _problem(evaluation)
        if problem:
            _fail(study, asked[index:], problem)
            raise OptimiseError(f"trial {trial.number}: {problem}")
        trial.set_user_attr("margins", dict(evaluation.margins))
        trial.set_user_attr("figures", dict(evaluation.figures))
        if evaluation.objective is not None:
            trial.set_user_attr("objective", evaluation.objective)
        trial.set_user_attr("constraint", evaluation.constraints())

        # TPE ranks a pruned trial among the infeasible ones, by its summed violation, only while one of its
        # constraints is over 0; with none it would rank as a pruned trial with no value, next to the best.
        if evaluation.feasible:
            study.tell(trial, evaluation.objective, state=TrialState.COMPLETE)
        else:
            study.tell(trial, state=TrialState.PRUNED)


def _fail(study, asked, message):
    for trial in asked:
        trial.set_user_attr("error", message)
        study.tell(trial, state=TrialState.FAIL)


def _constraints(trial):
    if "constraint" not in trial.user_attrs:
        raise OptimiseError(f"trial {trial.number} was told without its constraints")
    return tuple(trial.user_attrs["constraint"])


def _problem(evaluation):
    """What makes an evaluation unfit to store, or None."""
    if not isinstance(evaluation, Evaluation):
        return f"the evaluator returned a {type(evaluation).__name__}, not an Evaluation"
    if evaluation.objective is not None and not _real(evaluation.objective):
        return f"the objective {evaluation.objective!r} is no number"
    if not isinstance(evaluation.margins, dict) or not all(
            isinstance(row, str) and _real(margin) for row, margin in evaluation.margins.items()):
        return f"the margins {evaluation.margins!r} are not numbers by row name"
    if not isinstance(evaluation.figures, dict):
        return f"the figures {evaluation.figures!r} are not a dict"
    try:
        json.dumps(evaluation.figures)
    except (TypeError, ValueError) as error:
        return f"the figures cannot be stored as JSON ({error})"
    return None


def _check_study(study, distributions):
    if study.direction != StudyDirection.MINIMIZE:
        raise OptimiseError(f"study {study.study_name} maximises, and spawn-kick size minimises")
    for trial in study.get_trials(deepcopy=False):
        if trial.distributions and trial.distributions != distributions:
            raise OptimiseError(f"study {study.study_name} holds trial {trial.number} over other variables or "
                                f"ranges; give this search another study name")


def _checked(variables):
    variables = list(variables)
    if not variables or not all(isinstance(variable, Variable) for variable in variables):
        raise OptimiseError("the search needs one Variable or more")
    names = [variable.name for variable in variables]
    if len(set(names)) != len(names):
        raise OptimiseError(f"a variable is named twice among {', '.join(names)}")
    for variable in variables:
        numbers = (variable.least, variable.greatest, variable.step)
        if not all(_real(number) and math.isfinite(number) for number in numbers):
            raise OptimiseError(f"{variable.name}: the range and step must be numbers, not {numbers!r}")
        if variable.step <= 0 or variable.least > variable.greatest:
            raise OptimiseError(f"{variable.name}: needs a step over 0 and the least first, not {numbers!r}")
        if variable.whole and not all(float(number).is_integer() for number in numbers):
            raise OptimiseError(f"{variable.name}: a whole variable needs whole ends and step, not {numbers!r}")
    return variables


def _make_folder(storage):
    if isinstance(storage, str) and storage.startswith("sqlite:"):
        database = make_url(storage).database
        if database and database != ":memory:":
            Path(database).parent.mkdir(parents=True, exist_ok=True)


def _places(number):
    return max(0, -Decimal(str(number)).normalize().as_tuple().exponent)


def _whole(value):
    return isinstance(value, (int, np.integer)) and not isinstance(value, bool)


def _real(value):
    return isinstance(value, (int, float, np.integer, np.floating)) and not isinstance(value, bool)


# PLANTED OPTIMUM
# In positions u of the ranges, the objective is a bowl of unequal weights whose floor lies past a plane
# through the optimum, on the side that the boundary row rejects. The bowl's gradient at the optimum is
# normal to that plane, so the optimum is the bowl's least over the half-space. The ball row only rejects
# points farther than the radius from the optimum, so the optimum, at 100, is the least over the feasible
# set as well, and the only point there at 100. The plane also passes through the middle of the box and
# rejects half of it.
class Surrogate:
    """An analytic evaluator with a planted constrained optimum."""

    def __init__(self, variables, optimum, overshoot=0.3, radius=1.0):
        self.variables = _checked(variables)
        names = [variable.name for variable in self.variables]
        if set(optimum) != set(names):
            raise OptimiseError(f"the optimum needs a position for each of {', '.join(names)} and no other")
        if not all(_real(optimum[name]) and 0 <= optimum[name] <= 1 for name in names):
            raise OptimiseError(f"the optimum's positions must lie from 0 to 1, not {optimum!r}")
        count = len(names)
        self.optimum = np.array([float(optimum[name]) for name in names])
        self.weights = 40.0 * np.geomspace(1.0, 4.0, count)
        self.radius = radius

        # PLANE
        normal = np.array([(-1.0) ** index * (1 + index / count) for index in range(count)])
        offset = self.optimum - 0.5
        if np.linalg.norm(offset) > 1e-9:
            along = offset / np.linalg.norm(offset)
            across = normal - normal @ along * along
            normal = across if np.linalg.norm(across) > 1e-6 else normal
        self.normal = normal / np.linalg.norm(normal)

        # BOWL FLOOR
        step = self.normal / self.weights
        self.floor = self.optimum + overshoot * step / np.linalg.norm(step)
        self.least = self._bowl(self.optimum)

    def __call__(self, candidates):
        return [self.evaluate(candidate) for candidate in candidates]

    def evaluate(self, candidate):
        return self.at(np.array([variable.position(candidate[variable.name]) for variable in self.variables]))

    def at(self, position):
        """The evaluation at positions of the ranges."""
        position = np.asarray(position, dtype=float)
        margins = {"boundary": float(self.normal @ (self.optimum - position)),
                   "ball": float(self.radius - np.linalg.norm(position - self.optimum))}
        objective = 100.0 + self._bowl(position) - self.least
        return Evaluation(objective, margins, {"distance": distance_rms(position, self.optimum)})

    def candidate(self, position):
        """Values of the variables at positions of their ranges, off the grid."""
        return {variable.name: variable.least + place * (variable.greatest - variable.least)
                for variable, place in zip(self.variables, position)}

    def _bowl(self, position):
        return float(self.weights @ (position - self.floor) ** 2)


def distance_rms(position, optimum):
    """RMS distance between two points, in positions of the ranges."""
    return float(np.sqrt(np.mean((np.asarray(position) - np.asarray(optimum)) ** 2)))
