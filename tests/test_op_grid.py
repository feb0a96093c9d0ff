import math
import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from spawn_kick import bands, currents, decks, ngspice, sizing

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "build/pex/xo_core.spice"
CHIRP = ROOT / "build/spice/chirp_gen.spice"
CODE = ROOT / "build/spice/xo_core_code.spice"
CRYSTAL = ROOT / "signoff/crystal.spice"

# GRID
PROCESSES = ("tt", "ss", "ff")
SUPPLIES = (1.2, 1.35, 1.5, 1.65, 1.8)
TEMPS = (-30, 8.75, 47.5, 86.25, 125)
GRID = [(process, vdd, temp) for process in PROCESSES for vdd in SUPPLIES for temp in TEMPS]

# The rn bench runs its own op lines where source stepping overflowed, and the power bench its own
# where dynamic gmin stepping ended on a false op.
OVERFLOW, FALSE_OP = ("ss", 1.65, 85), ("tt", 1.65, -30)
KNOWN = (("rn", OVERFLOW), ("power", FALSE_OP))

PINS = {"band": ("xin", "xout"), "power": ("xin", "xout"),
        "rn": tuple(f"{pin}_{copy}" for copy in ("off", "on", "low", "high") for pin in ("xin", "xout"))}
SUPPLY_SOURCES = {"band": ("vdd",), "power": ("vdd", "vdd_chirp"), "rn": ("vdd",)}

# LIMITS
# ngspice's plain Newton stops at 100 iterations, its itl1, and none of these decks changes it. More
# than that means that it went on to source stepping, or from there to a transient op.
PLAIN_NEWTON = 100
# The pins of a true op sit at the trip point of the bank. On the grid of our study in doc/xo_core.md
# they lay between 0.501 and 0.643 of the supply.
PIN_LOW, PIN_HIGH = 0.4, 0.75
# A third of the least and three times the most supply current of the true ops on that grid, which
# were 30.1 to 557 uA for one core and 257 to 7435 uA for the rn bench's four. The false ops that
# we saw drew -9.3 mA and -582 mA.
CURRENT_UA = {"band": (10, 1700), "power": (10, 1700), "rn": (85, 22000)}
RETURN_SHARE = 1e-3
# The reference holds the pins at mid-supply through .ic, which an op ignores, and releases them in a
# transient. Newton stops within its reltol of 1e-3. On that grid the op and the released state agreed
# within 19 uV and 0.0053%, and ops that Newton reached from other guesses within 0.17 mV and 0.09%.
REFERENCE_PIN_V = 1e-3
REFERENCE_SHARE = 2e-3
SETTLED_V = 1e-4
RELEASE_US, SETTLE_US, STEP_NS = 20, 15, 500


# DECKS
def op_deck(bench, process, points, name, text=None):
    """The bench's circuit and its own op lines, with an op and the released reference at each point."""
    text = text if text is not None else (ROOT / f"benches/{bench}.sp").read_text()

    # analyses out, point in
    text = re.sub(r"(?ms)^\.control\b.*?^\.endc\b[^\n]*\n", "", text)
    text = re.sub(r"(?im)^\.(ac|meas|save|end)\b.*\n?", "", text)
    text = re.sub(r"(?im)^\.include\s+\S*xo_core_code\.spice\s*\n", "", text)
    first_vdd, first_temp = points[0]
    text = decks.with_point(text, currents.model_library("sky130A"), process, first_temp, first_vdd,
                            [CRYSTAL, CORE, CHIRP, CODE])
    if bench == "band":
        title, _, body = text.partition("\n")
        text = "\n".join([title, ".param code_first=0 code_second=0 bound=5 search=0", body])

    # sources and codes
    pins = PINS[bench]
    supply = " + ".join(f"i({source})" for source in SUPPLY_SOURCES[bench])
    # On an edge between two bands the band bench reads the code of the band below first.
    codes = [bands.codes_at(sizing.load(ROOT / "design/sizing.toml").bands, vdd)[0] for vdd, _ in points]
    lines = [text, ".ic " + " ".join(f"v({pin})={{vdd/2}}" for pin in pins), ".control"]
    for index, ((vdd, temp), code) in enumerate(zip(points, codes)):
        # Each point resets the circuit, so that its op starts afresh as in a run of its own.
        lines += [f"alterparam vdd = {vdd:g}", "reset", f"option temp={temp:g}"]
        if bench == "band":
            lines += [f"alter vtrim{bit} dc = {vdd * (code >> bit & 1):g}" for bit in range(8)]

        # OP
        # The op's vectors are gone once the transient runs, so they are printed here.
        lines += [f"echo \"op point {index}\"", "op", "rusage totiter"]
        lines += [f"let {pin}_op_{index} = v({pin})" for pin in pins]
        lines += [f"let supply_op_{index} = -1e6 * ({supply})", f"let return_op_{index} = 1e6 * i(vss)"]
        lines += [f"echo \"{figure} = $&{figure}\"" for figure in point_figures(bench, index, "op")]

        # REFERENCE
        lines += ["option method=gear", f"tran {STEP_NS}n {RELEASE_US}u",
                  f"meas tran early_{index} find v({pins[0]}) at={SETTLE_US}u", "let last = length(time) - 1",
                  f"let supply_run = -1e6 * ({supply})"]
        lines += [f"let {pin}_ref_{index} = v({pin})[last]" for pin in pins]
        lines += [f"let supply_ref_{index} = supply_run[last]",
                  f"let settle_ref_{index} = abs(early_{index} - v({pins[0]})[last])"]
        lines += [f"echo \"{figure} = $&{figure}\"" for figure in point_figures(bench, index, "ref")]
    lines += [".endc", ".end"]
    return ngspice.Deck(name, "\n".join(lines),
                        tuple(figure for index in range(len(points)) for figure in point_figures(bench, index)))


def point_figures(bench, index, kind=None):
    op = (*(f"{pin}_op_{index}" for pin in PINS[bench]), f"supply_op_{index}", f"return_op_{index}")
    reference = (*(f"{pin}_ref_{index}" for pin in PINS[bench]), f"supply_ref_{index}", f"settle_ref_{index}")
    return {"op": op, "ref": reference, None: op + reference}[kind]


def without_chirp_guess(text):
    """The bench with the nodesets on the stopped chirp_gen taken out, as the op lines stood before."""
    return re.sub(r"(?m)^\.nodeset v\(xchirp[^\n]*\n(?:\+[^\n]*\n)*", "", text)


# READING
def grid_points(text, deck, count):
    """Each point's figures and the iterations of its op, from a run's log."""
    figures = ngspice.read_figures(text, deck)

    # iterations of each op
    iterations = {}
    point = None
    for line in text.splitlines():
        marker = re.match(r"\s*op point (\d+)\s*$", line)
        if marker:
            point = int(marker[1])
            continue
        total = re.match(r"\s*Total iterations = (\d+)\s*$", line)
        if total and point is not None and point not in iterations:
            iterations[point] = int(total[1])

    found = []
    for index in range(count):
        if index not in iterations:
            raise ngspice.SpiceError(f"{deck.name}: no iteration count after 'op point {index}'")
        suffix = f"_{index}"
        values = {name[:-len(suffix)]: value for name, value in figures.items() if name.endswith(suffix)}
        found.append({**values, "iterations": iterations[index]})
    return found


@dataclass
class Run:
    points: list
    error: str | None


def run_decks(jobs, folder):
    """Every deck on its own, so that one deck's failure leaves the others' figures."""
    def one(job):
        deck, count = job
        try:
            ngspice.run([deck], folder / deck.name, jobs=1)
        except ngspice.SpiceError as error:
            return Run([], str(error))
        text = (folder / deck.name / "worker0" / f"{deck.name}.log").read_text()
        try:
            return Run(grid_points(text, deck, count), None)
        except ngspice.SpiceError as error:
            return Run([], str(error))

    with ThreadPoolExecutor(len(os.sched_getaffinity(0))) as pool:
        return list(pool.map(one, jobs))


# CHECK
def failures(bench, point, found):
    """What keeps one point's op from being the true op, as sentences; none for a true op."""
    process, vdd, temp = point
    where = f"{bench} at {process}, {vdd:g} V, {temp:g} C"
    problems = []

    # method
    if found["iterations"] > PLAIN_NEWTON:
        problems.append(f"{where}: the op took {found['iterations']} iterations, so plain Newton did not reach it")

    # pins
    for pin in PINS[bench]:
        value, reference = found[f"{pin}_op"], found[f"{pin}_ref"]
        if not PIN_LOW * vdd <= value <= PIN_HIGH * vdd:
            problems.append(f"{where}: {pin} at {value:.4f} V lies off the trip point, "
                            f"{PIN_LOW * vdd:.3f} V to {PIN_HIGH * vdd:.3f} V")
        if abs(value - reference) > REFERENCE_PIN_V:
            problems.append(f"{where}: {pin} at {value:.6f} V against {reference:.6f} V released from mid-supply")

    # supply current
    supply, returned, reference = found["supply_op"], found["return_op"], found["supply_ref"]
    least, most = CURRENT_UA[bench]
    if not least <= supply <= most:
        problems.append(f"{where}: the supplies deliver {supply:.4g} uA, outside {least:g} to {most:g} uA")
    if abs(returned - supply) > RETURN_SHARE * abs(supply):
        problems.append(f"{where}: {supply:.6g} uA leave the supplies and {returned:.6g} uA return through vss")
    if abs(supply - reference) > REFERENCE_SHARE * abs(reference):
        problems.append(f"{where}: the supplies deliver {supply:.6g} uA against {reference:.6g} uA released from "
                        f"mid-supply")

    # reference
    if found["settle_ref"] > SETTLED_V:
        problems.append(f"{where}: the released reference still moved {found['settle_ref'] * 1e3:.3f} mV in its "
                        f"last {RELEASE_US - SETTLE_US} us")
    return problems


def assert_true_op(bench, point, run, index):
    assert run.error is None, f"{bench} at {point}: {run.error}"
    problems = failures(bench, point, run.points[index])
    assert not problems, "\n".join(problems)


# RUNS
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    for path in (CORE, CHIRP, CODE):
        assert path.is_file(), f"{path.relative_to(ROOT)} is missing; run make build first"
    points = [(vdd, temp) for vdd in SUPPLIES for temp in TEMPS]
    jobs = {("band", process): (op_deck("band", process, points, f"band_{process}"), len(points))
            for process in PROCESSES}
    for bench, (process, vdd, temp) in KNOWN:
        jobs[bench] = (op_deck(bench, process, [(vdd, temp)], f"{bench}_{process}_{vdd:g}v_{temp:g}c"), 1)
    process, vdd, temp = OVERFLOW
    before = without_chirp_guess((ROOT / "benches/rn.sp").read_text())
    jobs["rn_before"] = (op_deck("rn", process, [(vdd, temp)], "rn_before_the_chirp_guess", before), 1)
    return dict(zip(jobs, run_decks(list(jobs.values()), tmp_path_factory.mktemp("op_grid"))))


@pytest.mark.parametrize("point", GRID, ids=[f"{p}_{v:g}v_{t:g}c" for p, v, t in GRID])
def test_band_bench_op_is_the_true_op(runs, point):
    process, vdd, temp = point
    index = SUPPLIES.index(vdd) * len(TEMPS) + TEMPS.index(temp)
    assert_true_op("band", point, runs["band", process], index)


@pytest.mark.parametrize("bench, point", KNOWN, ids=[bench for bench, _ in KNOWN])
def test_bench_op_is_the_true_op_where_it_failed_before(runs, bench, point):
    assert_true_op(bench, point, runs[bench], 0)


@pytest.mark.xfail(strict=True, reason="without the nodesets on the stopped chirp_gen, plain Newton runs out of "
                                       "iterations at ss, 1.65 V, 85 C and the source stepping after it overflows "
                                       "in R1's model, 'Error: ... out of range for ^'")
def test_rn_bench_op_before_the_chirp_guess(runs):
    assert_true_op("rn", OVERFLOW, runs["rn_before"], 0)


# FAULTS
def rn_point(op_pins, supply, returned, reference_pins, reference_supply, iterations):
    found = {f"{pin}_op": value for pin, value in zip(PINS["rn"], op_pins)}
    found.update({f"{pin}_ref": value for pin, value in zip(PINS["rn"], reference_pins)})
    found.update(supply_op=supply, return_op=returned, supply_ref=reference_supply, settle_ref=3e-7,
                 iterations=iterations)
    return found


def test_false_op_of_gmin_stepping_fails():
    # rn bench with dynamic gmin stepping
    found = rn_point((-0.630379, 1.9867, -0.630383, 1.75965, -0.630376, 2.1365, -0.630375, 2.15454), -9327.6, -9327.6,
                     (0.847963, 0.847946, 0.848042, 0.848028, 0.848135, 0.848117, 0.848247, 0.848229), 3433.92, 201)
    problems = "\n".join(failures("rn", FALSE_OP, found))
    for expected in ("took 201 iterations", "xin_off at -0.6304 V lies off", "xout_high at 2.1545 V lies off",
                     "xin_low at -0.630376 V against 0.848135 V", "the supplies deliver -9328 uA, outside",
                     "-9327.6 uA against 3433.92 uA"):
        assert expected in problems


def test_transient_op_that_has_not_settled_fails():
    # rn bench as signoff ran it
    found = rn_point((0.891039, 0.896368, 0.890898, 0.896542, 0.891675, 0.896727, 0.892176, 0.897009), 3122.46, 3127.81,
                     (0.891297, 0.891453, 0.891179, 0.891339, 0.891904, 0.892059, 0.892379, 0.892534), 3038.84, 821)
    problems = "\n".join(failures("rn", OVERFLOW, found))
    assert "lies off" not in problems
    for expected in ("took 821 iterations", "xout_low at 0.896727 V against 0.892059 V",
                     "3122.46 uA leave the supplies and 3127.81 uA return", "3122.46 uA against 3038.84 uA"):
        assert expected in problems


def test_true_op_passes():
    found = rn_point((0.891298, 0.891447, 0.89118, 0.891329, 0.891904, 0.892054, 0.892379, 0.892529), 3038.83, 3038.83,
                     (0.891297, 0.891453, 0.891179, 0.891339, 0.891904, 0.892059, 0.892379, 0.892534), 3038.84, 28)
    assert failures("rn", OVERFLOW, found) == []


def log_of(values, iterations=(21, 25)):
    lines = []
    for index, count in enumerate(iterations):
        lines += [f"op point {index}", f"Total iterations = {count}"]
        lines += [f"{name} = {value}" for name, value in values[index].items()]
    return "\n".join(lines)


def two_points():
    return [{figure: 0.74 for figure in point_figures("band", index)} for index in range(2)]


def test_garbled_figure_fails_with_its_line():
    values = two_points()
    values[1]["supply_op_1"] = "0.74.2"
    deck = ngspice.Deck("band_tt", "", tuple(name for point in two_points() for name in point))
    with pytest.raises(ngspice.SpiceError, match=r"cannot read the figure in 'supply_op_1 = 0\.74\.2'"):
        grid_points(log_of(values), deck, 2)


def test_missing_figure_fails_with_its_name():
    values = two_points()
    del values[0]["xout_ref_0"]
    deck = ngspice.Deck("band_tt", "", tuple(name for point in two_points() for name in point))
    with pytest.raises(ngspice.SpiceError, match=r"no line 'xout_ref_0 = number'"):
        grid_points(log_of(values), deck, 2)


def test_missing_iteration_count_fails_with_its_point():
    text = log_of(two_points()).replace("Total iterations = 25", "")
    deck = ngspice.Deck("band_tt", "", tuple(name for point in two_points() for name in point))
    with pytest.raises(ngspice.SpiceError, match=r"no iteration count after 'op point 1'"):
        grid_points(text, deck, 2)


def test_reading_keeps_each_point_apart():
    values = two_points()
    values[1]["xin_op_1"] = 0.75
    deck = ngspice.Deck("band_tt", "", tuple(name for point in two_points() for name in point))
    found = grid_points(log_of(values), deck, 2)
    assert [point["xin_op"] for point in found] == [0.74, 0.75]
    assert [point["iterations"] for point in found] == [21, 25]
    assert math.isclose(found[0]["supply_ref"], 0.74)
