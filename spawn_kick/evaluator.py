import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import bands, decks, netlist, ngspice
from .currents import Point
from .optimise import Evaluation

# The bench's bisection reads a least code of 256 where no code of the bank holds the bound.
NO_CODE = 256

# Rows held on the schematic, each at the points where the specification runs it.
ALLOWANCE_ROW = "allowance"
SUPPLY_ROW = "allowance_supply"
NRB_ROW = "nrb_rn"


class EvaluatorError(Exception):
    pass


@dataclass(frozen=True)
class Bounds:
    """The rows' limits, and the guards by which the schematic must clear them for the extraction."""
    allowance: float
    nrb_rn: float
    allowance_guard: float
    nrb_guard: float
    row_supplies: tuple
    row_temps: tuple

    @property
    def allowance_held(self):
        return self.allowance * self.allowance_guard

    @property
    def nrb_held(self):
        return self.nrb_rn * self.nrb_guard


@dataclass
class Setup:
    sizes: object
    names: tuple
    bounds: Bounds
    corners: tuple
    power_corner: object
    library: str
    crystal: str
    chirp_netlist: str
    template: str
    core_bench: str
    power_bench: str
    folder: str
    rm: float
    jobs: int | None = None
    cpu_s: float = 0.0
    wall_s: float = 0.0
    batches: int = 0


# POINTS
def code_points(setup):
    """Decks of the code stage: every process at each row temperature over the band edges and the
    corners' supplies, and each corner's own point where that grid misses it."""
    supplies = sorted({*bands.edges(setup.sizes.bands), *(corner.vdd for corner in setup.corners)})
    processes = list(dict.fromkeys(corner.process for corner in setup.corners))
    groups = [(process, temp, tuple(supplies)) for process in processes for temp in setup.bounds.row_temps]
    for corner in setup.corners:
        if corner.temp not in setup.bounds.row_temps:
            groups.append((corner.process, corner.temp, (corner.vdd,)))
    return groups


def row_point(setup, point):
    """Whether the allowance and NRB rows run at the point: the rows' own supplies and temperatures,
    or a corner's own point."""
    own = any(corner.process == point.process and _same(corner.vdd, point.vdd) and _same(corner.temp, point.temp)
              for corner in setup.corners)
    grid = (any(_same(point.vdd, vdd) for vdd in setup.bounds.row_supplies)
            and any(_same(point.temp, temp) for temp in setup.bounds.row_temps))
    return own or grid


# DECKS
def _fill(setup, text, candidates, process, temp, vdd, core_netlist, vectors):
    """The bench at a point, with the first candidate's sizes as the parameters' values and the control
    block's vectors of every candidate."""
    includes = [setup.crystal, core_netlist, setup.chirp_netlist]
    params = ".param " + " ".join(f"{netlist.parameter(name)}={_value(candidates[0][name])}" for name in setup.names)
    text = decks.with_point(text, setup.library, process, temp, vdd, includes)
    title, _, body = text.partition("\n")
    lines = [f"let candidates = {len(candidates)}"]
    for name in setup.names:
        lines.append(_compose(f"{netlist.parameter(name)}_values", [_value(candidate[name]) for candidate in candidates]))
    lines += vectors
    setting = []
    for name in setup.names:
        parameter = netlist.parameter(name)
        setting += [f"  let value = {parameter}_values[index]", f"  alterparam {parameter} = $&value"]
    for marker, insert in (("* CANDIDATES", lines), ("  * SET SIZES", setting)):
        if body.count(marker + "\n") != 1:
            raise EvaluatorError(f"the bench has no single line '{marker.strip()}' for the candidates")
        body = body.replace(marker + "\n", "\n".join(insert) + "\n")
    return "\n".join([title, params, body])


def code_deck(setup, candidates, group, core_netlist, batch):
    process, temp, supplies = group
    try:
        text = Path(setup.core_bench).read_text()
    except OSError as error:
        raise EvaluatorError(f"{setup.core_bench}: cannot read the bench ({error.strerror})") from None
    vectors = [_compose("supplies", [f"{vdd:g}" for vdd in supplies]), f"let supply_count = {len(supplies)}",
               f"let default_code = {setup.sizes.default_code}",
               f"let bound = {setup.bounds.allowance_held:.6g}"]
    text = _fill(setup, text, candidates, process, temp, 1.5, core_netlist, vectors)
    names = [f"{figure}_{100 * index + slot}" for index in range(len(candidates)) for slot in range(len(supplies))
             for figure in ("allowance", "rn_nrb_ohm", "least_code", "least_code_allowance")]
    return ngspice.Deck(f"size_{batch}_{process}_{temp:g}c", text, tuple(names))


def power_deck(setup, candidates, codes, core_netlist, batch, part):
    try:
        text = Path(setup.power_bench).read_text()
    except OSError as error:
        raise EvaluatorError(f"{setup.power_bench}: cannot read the bench ({error.strerror})") from None
    corner = setup.power_corner
    vectors = [_compose("codes", [str(code) for code in codes])]
    text = _fill(setup, text, candidates, corner.process, corner.temp, corner.vdd, core_netlist, vectors)
    # The levels vary in number, so the deck names no figures and steady_power asks for each.
    return ngspice.Deck(f"size_power_{batch}_{part}", text)


# EVALUATION
def evaluate(setup, candidates):
    """Every candidate's margins on the schematic at every point, its band codes and, where it holds
    every row, its steady power at the power row's corner."""
    if not candidates:
        return []
    setup.batches += 1
    batch = setup.batches
    cpu_before = setup.cpu_s
    folder = Path(setup.folder)
    folder.mkdir(parents=True, exist_ok=True)
    core_netlist = folder / "xo_core_searched.spice"
    core_netlist.write_text(netlist.searched_core(setup.sizes, setup.template, setup.names))

    # CODE STAGE
    groups = code_points(setup)
    run = ngspice.run([code_deck(setup, candidates, group, core_netlist, batch) for group in groups],
                      folder / "code", setup.jobs)
    _count(setup, run)
    readings = [dict() for _ in candidates]
    for group, figures in zip(groups, run.figures):
        process, temp, supplies = group
        for index in range(len(candidates)):
            for slot, vdd in enumerate(supplies):
                label = 100 * index + slot
                readings[index][Point(process, vdd, temp)] = {
                    "allowance": figures[f"allowance_{label}"],
                    "rn_nrb_ohm": figures[f"rn_nrb_ohm_{label}"],
                    "least_code": _code(figures[f"least_code_{label}"], process, vdd, temp),
                    "least_code_allowance": figures[f"least_code_allowance_{label}"]}
    results = [judge(setup, reading) for reading in readings]

    # POWER STAGE
    held = [index for index, (margins, codes, _) in enumerate(results) if all(value >= 0 for value in margins.values())]
    powers = {}
    if held:
        corner = setup.power_corner
        parts = _split(held, setup.jobs or len(os.sched_getaffinity(0)))
        power_decks, order = [], []
        for part, indices in enumerate(parts):
            chosen = [candidates[index] for index in indices]
            codes = [_band_code(setup, results[index][1], corner.vdd) for index in indices]
            power_decks.append(power_deck(setup, chosen, codes, core_netlist, batch, part))
            order.append(indices)
        run = ngspice.run(power_decks, folder / "power", setup.jobs)
        _count(setup, run)
        for indices, figures, deck in zip(order, run.figures, power_decks):
            for slot, index in enumerate(indices):
                try:
                    powers[index] = steady_power(figures, slot, deck.name, setup.rm)
                except EvaluatorError as error:
                    powers[index] = {"error": str(error)}

    evaluations = []
    share = (setup.cpu_s - cpu_before) / len(candidates)
    for index, (margins, codes, worst) in enumerate(results):
        points = {str(point): figures for point, figures in readings[index].items()}
        figures = {"codes": list(codes), "worst": worst, "points": points, "cpu_s": share}
        objective = None
        if index in powers:
            power = powers[index]
            objective = power.get("p_steady_uw")
            figures |= power
        evaluations.append(Evaluation(objective, margins, figures))
    return evaluations


def judge(setup, reading):
    """The least normalised margin of each row over its points, the band codes and the point of each least."""
    bounds = setup.bounds
    margins, worst = {}, {}

    def hold(row, point, margin):
        if row not in margins or margin < margins[row]:
            margins[row] = margin
            worst[row] = str(point)

    for point, figures in reading.items():
        if row_point(setup, point):
            hold(ALLOWANCE_ROW, point, figures["allowance"] / bounds.allowance_held - 1)
            hold(NRB_ROW, point, -figures["rn_nrb_ohm"] / bounds.nrb_held - 1)
        if figures["least_code"] == NO_CODE:
            hold(SUPPLY_ROW, point, -1.0)
        else:
            hold(SUPPLY_ROW, point, figures["least_code_allowance"] / bounds.allowance_held - 1)
    codes = []
    for band in setup.sizes.bands:
        inside = [figures["least_code"] for point, figures in reading.items() if bands.takes_in(band, point.vdd)]
        if not inside:
            raise EvaluatorError(f"the band {band} has no point of the code stage")
        codes.append(max(inside))
    return margins, tuple(codes), worst


def steady_power(figures, slot, deck_name, rm):
    """The steady state among a candidate's ladder levels, where R_N crosses -R_M, in ln i_M."""
    if f"levels_{slot}" not in figures:
        raise EvaluatorError(f"{deck_name}: no line 'levels_{slot} = number' for candidate {slot}")
    count = figures[f"levels_{slot}"]
    if count != int(count) or count < 1:
        raise EvaluatorError(f"{deck_name}: candidate {slot} prints {count:g} levels")
    levels = []
    for level in range(int(count)):
        label = 100 * slot + level
        try:
            levels.append((figures[f"im_ua_{label}"], figures[f"rn_ohm_{label}"], figures[f"p_uw_{label}"]))
        except KeyError as error:
            raise EvaluatorError(f"{deck_name}: candidate {slot} has no {error.args[0]} of its level {level}") from None
    return ladder_root(levels, rm, f"{deck_name}, candidate {slot}")


def ladder_root(levels, rm, where):
    """The i_M at which R_N + R_M changes sign between two levels, by Brent's method on the chord in
    ln i_M, with the power on the same chord. A ladder without that crossing has no steady state."""
    levels = sorted(levels)
    x = np.log([level[0] for level in levels])
    miss = np.array([level[1] + rm for level in levels])
    power = np.array([level[2] for level in levels])
    if not all(math.isfinite(value) for value in [*x, *miss, *power]):
        raise EvaluatorError(f"{where}: a ladder level is not a finite number")
    for low in range(len(levels) - 1):
        if miss[low] <= 0 < miss[low + 1]:
            if x[low + 1] <= x[low]:
                raise EvaluatorError(f"{where}: two ladder levels have the same i_M")

            def chord(value, low=low):
                return np.interp(value, x[low:low + 2], miss[low:low + 2])

            root = brentq(chord, x[low], x[low + 1], xtol=1e-9)
            return {"p_steady_uw": float(np.interp(root, x, power)), "im_ss_ua": float(math.exp(root)),
                    "levels": len(levels)}
    raise EvaluatorError(f"{where}: R_N does not cross -R_M between the ladder's levels "
                         f"({', '.join(f'{level[0]:.4g} uA {level[1]:.4g} Ohm' for level in levels)})")


# HELPERS
def _compose(name, values):
    """A control-block vector. ngspice takes a vector of one value as a scalar and refuses to index it,
    so each vector carries its last value twice and the loops count their own length."""
    return f"compose {name} values {' '.join([*values, values[-1]])}"


def _band_code(setup, codes, vdd):
    for band, code in zip(setup.sizes.bands, codes):
        if bands.takes_in(band, vdd):
            return code
    raise EvaluatorError(f"{vdd:g} V lies in no band")


def _code(value, process, vdd, temp):
    if value != int(value) or not 1 <= value <= NO_CODE:
        raise EvaluatorError(f"{process}, {vdd:g} V, {temp:g} C: the bench gives a least code of {value:g}")
    return int(value)


def _split(indices, parts):
    parts = max(1, min(parts, len(indices)))
    return [indices[start::parts] for start in range(parts)]


def _count(setup, run):
    setup.cpu_s += run.cpu_s
    setup.wall_s += run.wall_s


def _same(first, second):
    return abs(first - second) < 1e-6


def _value(value):
    return str(value) if isinstance(value, int) else f"{value:.6g}"
