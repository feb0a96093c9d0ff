import hashlib
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from . import power, tables

# Samples of a cycle when the waveforms are put on an even time grid.
SAMPLES = 32

# Share of the steady amplitude that ends the start-up.
SETTLED = 0.9

# Whole cycles averaged for the amplitude after the nrb_en drop.
DROP_CYCLES = 20

# The chirp leaves i_M with a ripple of some tens of percent for a few us after the crossing, so the
# window's currents are means over this span.
SMOOTHING = 1e-6

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
LADDER_LINE = re.compile(r"^ladder(\w*) nrb (on|off): im (\S+) rn (\S+) out (\S+)\s*$")
DECK_FIGURES = ("time_begin_us", "t_ci_us", "nrb_delay_us", "rail_v")

# The kit's res_xhigh_po model admits a false solution in which R1's inner nodes sit at hundreds of
# volts and the pins are clamped a diode drop beyond the rails. Out beyond a rail by more than this
# after t_CI marks a run that settled there.
RAIL_MARGIN = 0.3

# The envelope is integrated in steps of this, about four cycles, far under its growth time.
ENVELOPE_STEP = 0.1e-6

# Time after the nrb_en drop at which the amplitude is read, and the end of the integration.
AFTER_DROP = 5e-6
LONGEST = 2e-3


class StartupError(Exception):
    pass


@dataclass(frozen=True)
class Steady:
    a_ss_v: float
    im_ss_ua: float
    drive_ss_uw: float


@dataclass(frozen=True)
class Ladder:
    """R_N and the amplitude at Out against the level of i_M, from the describing-function ladder."""
    current: np.ndarray
    rn: np.ndarray
    out: np.ndarray

    def rn_at(self, current):
        """R_N between the ladder's levels, straight in ln(i_M), and an error outside them."""
        return float(np.interp(self._inside(current), np.log(self.current), self.rn))

    def out_at(self, current):
        """The amplitude at Out between the levels, straight in ln against ln(i_M), as for a power law."""
        return float(math.exp(np.interp(self._inside(current), np.log(self.current), np.log(self.out))))

    def _inside(self, current):
        low, high = self.current[0], self.current[-1]
        if not low * (1 - 1e-9) <= current <= high * (1 + 1e-9):
            raise StartupError(f"i_M of {current * 1e6:.4g} uA lies outside the ladder's "
                               f"{low * 1e6:.4g} to {high * 1e6:.4g} uA")
        return math.log(current)

    def root(self, rm):
        """The level where R_N + R_M crosses zero from below as i_M rises, or None."""
        miss = self.rn + rm
        for index in range(1, len(miss)):
            if miss[index - 1] < 0 <= miss[index]:
                x = np.log(self.current[index - 1:index + 1])
                return float(math.exp(np.interp(0.0, miss[index - 1:index + 1], x)))
        return None


@dataclass(frozen=True)
class Envelope:
    """Amplitude of the fundamental over each whole cycle, with the time at the end of the cycle."""
    end: np.ndarray
    amplitude: np.ndarray


# WAVEFORMS
def read_waveforms(path):
    """Time, Out and i_M from the columns that the bench's wrdata wrote."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise StartupError(f"{path}: cannot read the waveforms ({error.strerror})") from None
    if not lines or lines[0].split() != ["time", "v(xin)", "i(v.xcrystal.vim)"]:
        raise StartupError(f"{path}: the first line must name the columns time, v(xin) and i(v.xcrystal.vim)")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise StartupError(f"{path}, line {number}: cannot read '{line.strip()}'") from None
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise StartupError(f"{path}, line {number}: needs three finite numbers, not '{line.strip()}'")
        rows.append(values)
    if len(rows) < 2:
        raise StartupError(f"{path}: holds no waveform")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise StartupError(f"{path}: time does not rise throughout")
    return table[:, 0], table[:, 1], table[:, 2]


def envelope(time, values, period):
    """The fundamental's amplitude over each whole period from the first sample, each cycle's mean taken off."""
    if not period > 0:
        raise StartupError(f"the period must be above zero, not {period!r}")
    cycles = int((time[-1] - time[0]) / period + 1e-9)
    if cycles < 1:
        raise StartupError(f"the waveform spans {time[-1] - time[0]:.3g} s, under one period")
    # A straight line between ngspice's points loses (pi / N)^2 / 3 of a sine's amplitude at N points a
    # cycle, 0.6% at 24, so the waveform is put on the even grid by a cubic spline.
    grid = time[0] + np.arange(cycles * SAMPLES) * (period / SAMPLES)
    even = CubicSpline(time, values)(grid).reshape(cycles, SAMPLES)
    even = even - even.mean(axis=1, keepdims=True)
    phase = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
    in_phase = even @ np.cos(phase) / SAMPLES
    quadrature = even @ np.sin(phase) / SAMPLES
    end = time[0] + (np.arange(cycles) + 1) * period
    return Envelope(end, 2 * np.hypot(in_phase, quadrature))


def first_reach(envelope, level, after):
    """End of the first cycle that begins at or after `after` and reaches `level`, or None."""
    period = envelope.end[1] - envelope.end[0] if len(envelope.end) > 1 else None
    for end, amplitude in zip(envelope.end, envelope.amplitude):
        begin = end - period if period else -math.inf
        if begin >= after - 1e-15 and amplitude >= level:
            return float(end)
    return None


# LADDER
def ladders(log, suffix=""):
    """The NRB-on and NRB-off ladders that a run printed under the suffix."""
    levels = {"on": [], "off": []}
    for line in log.splitlines():
        match = LADDER_LINE.match(line.strip())
        if not match or match.group(1) != suffix:
            continue
        try:
            values = [float(match.group(index)) for index in (3, 4, 5)]
        except ValueError:
            raise StartupError(f"cannot read the ladder line '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values) or not (values[0] > 0 and values[2] > 0):
            raise StartupError(f"the ladder line '{line.strip()}' needs a level and an amplitude above zero "
                               "and finite figures")
        levels[match.group(2)].append(values)
    found = {}
    for state, rows in levels.items():
        if len(rows) < 2:
            raise StartupError(f"the run printed {len(rows)} ladder levels with the NRB {state}, not two or more")
        rows.sort()
        table = np.array(rows)
        if np.any(np.diff(table[:, 0]) <= 0):
            raise StartupError(f"the ladder with the NRB {state} repeats a level")
        found[state] = Ladder(table[:, 0], table[:, 1], table[:, 2])
    return found["on"], found["off"]


def integrate(start_time, start_current, booster, core, drop, crystal, until):
    """The envelope of i_M from a start, growing at (|R_N| - R_M) / 2 L_M, with the NRB's ladder until the drop.

    Returns times and currents up to `until`, or up to where i_M leaves the ladders."""
    times, currents = [start_time], [start_current]
    time, current = start_time, start_current

    def rate(moment, level):
        ladder = booster if moment < drop else core
        return (-ladder.rn_at(level) - crystal.rm) / (2 * crystal.lm)

    while time < until:
        step = min(ENVELOPE_STEP, until - time)
        if time < drop < time + step:
            step = drop - time
        try:
            k1 = rate(time, current)
            k2 = rate(time + step / 2, current * math.exp(k1 * step / 2))
            k3 = rate(time + step / 2, current * math.exp(k2 * step / 2))
            k4 = rate(time + step, current * math.exp(k3 * step))
        except StartupError:
            break
        current = current * math.exp(step * (k1 + 2 * k2 + 2 * k3 + k4) / 6)
        time += step
        times.append(time)
        currents.append(current)
    return np.array(times), np.array(currents)


# FIGURES
def figures(time, out, motional, deck, steady, crystal, ladder=None):
    """The start-up figures of one wake-up, times from the rise of ci_en.

    deck holds time_begin_us, t_ci_us and nrb_delay_us as the bench printed them, and steady the power
    bench's steady state at the same point. A run that begins before ci_en rises, as the long form does,
    has a negative time_begin_us."""
    for name in DECK_FIGURES:
        if name not in deck:
            raise StartupError(f"the bench printed no {name}")
    begin = deck["time_begin_us"] * 1e-6
    t_ci = deck["t_ci_us"] * 1e-6
    drop = deck["nrb_delay_us"] * 1e-6
    if not begin < t_ci < drop:
        raise StartupError(f"the run must begin before t_CI and t_CI come before the nrb_en drop, not "
                           f"{begin * 1e6:g}, {t_ci * 1e6:g} and {drop * 1e6:g} us")
    time = np.asarray(time) + begin
    rail = deck["rail_v"]
    after = np.asarray(out)[time > t_ci]
    if after.size and (after.min() < -RAIL_MARGIN or after.max() > rail + RAIL_MARGIN):
        raise StartupError(f"Out reaches {after.min():.3g} to {after.max():.3g} V after t_CI, beyond the "
                           f"{rail:g} V rails by more than {RAIL_MARGIN:g} V, so the run settled in a false state")
    period = 1 / crystal.fosc
    rm = crystal.rm
    at_out = envelope(time, np.asarray(out), period)
    at_crystal = envelope(time, np.asarray(motional), period)

    results = {}
    reach_out = first_reach(at_out, SETTLED * steady.a_ss_v, t_ci)
    reach_crystal = first_reach(at_crystal, SETTLED * steady.im_ss_ua * 1e-6, t_ci)
    if reach_out is not None:
        results["t_start_us"] = reach_out * 1e6
    if reach_crystal is not None:
        results["t_start_im_us"] = reach_crystal * 1e6

    # DRIVE
    # The peak is taken over the whole run, which holds the NRB's time after the start-up up to its drop.
    peak = float(np.max(at_crystal.amplitude))
    results["drive_peak_uw"] = peak ** 2 * rm / 2 * 1e6
    results["drive_uw"] = max(results["drive_peak_uw"], steady.drive_ss_uw)

    # CHIRP WINDOW
    span = max(1, round(SMOOTHING / period))
    window = at_crystal.amplitude[at_crystal.end <= t_ci]
    if len(window) < span:
        raise StartupError(f"the run holds under {span} whole cycles before t_CI")
    means = np.convolve(window, np.ones(span) / span, mode="valid")
    results["im_cross_ua"] = float(np.max(means)) * 1e6
    results["im_window_ua"] = float(means[-1]) * 1e6
    results["im_kept"] = results["im_window_ua"] / results["im_cross_ua"]

    # AFTER THE DROP
    after = at_out.end - period >= drop
    if np.count_nonzero(after) >= DROP_CYCLES:
        results["a_drop_v"] = float(np.mean(at_out.amplitude[after][-DROP_CYCLES:]))
        results["a_drop_ratio"] = results["a_drop_v"] / steady.a_ss_v
    if ladder is not None:
        _continue_envelope(results, at_crystal, ladder, drop, steady, crystal)
    return results


def continued(at_crystal, ladder, drop, crystal):
    """Times, |i_M| and the amplitude at Out beyond the simulated window, over the describing-function ladders.

    The envelope starts from i_M over the window's last 20 cycles and from the time at their middle."""
    booster, core = ladder
    period = 1 / crystal.fosc
    if len(at_crystal.amplitude) < DROP_CYCLES:
        raise StartupError("the simulated window holds under 20 whole cycles")
    start_current = float(np.sqrt(np.mean(at_crystal.amplitude[-DROP_CYCLES:] ** 2)))
    start_time = float(at_crystal.end[-1] - DROP_CYCLES * period / 2)
    times, currents = integrate(start_time, start_current, booster, core, drop, crystal,
                                max(drop + AFTER_DROP, start_time) + LONGEST)
    # The point at the drop itself is the booster's, since the integration can stop there when i_M lies
    # under the NRB-off ladder.
    outs = np.array([(booster if moment <= drop else core).out_at(level) for moment, level in zip(times, currents)])
    return times, currents, outs


def _continue_envelope(results, at_crystal, ladder, drop, steady, crystal):
    times, currents, outs = continued(at_crystal, ladder, drop, crystal)
    results["drive_peak_uw"] = max(results["drive_peak_uw"], float(np.max(currents)) ** 2 * crystal.rm / 2 * 1e6)
    results["drive_uw"] = max(results["drive_peak_uw"], steady.drive_ss_uw)
    if "t_start_us" not in results:
        reached = np.flatnonzero(outs >= SETTLED * steady.a_ss_v)
        if reached.size:
            results["t_start_us"] = _crossing(times, outs, reached[0], SETTLED * steady.a_ss_v) * 1e6
    if "t_start_im_us" not in results:
        reached = np.flatnonzero(currents >= SETTLED * steady.im_ss_ua * 1e-6)
        if reached.size:
            results["t_start_im_us"] = _crossing(times, currents, reached[0], SETTLED * steady.im_ss_ua * 1e-6) * 1e6
    later = times >= drop + AFTER_DROP
    if np.any(later):
        results["a_drop_v"] = float(outs[later][0])
        results["a_drop_ratio"] = results["a_drop_v"] / steady.a_ss_v
    root = ladder[1].root(crystal.rm)
    if root is not None:
        results["im_ss_ladder_ua"] = root * 1e6
    results["im_settled_ua"] = float(currents[0]) * 1e6


def _crossing(times, values, index, level):
    if index == 0:
        return float(times[0])
    before, after = values[index - 1], values[index]
    share = (level - before) / (after - before) if after != before else 1.0
    return float(times[index - 1] + share * (times[index] - times[index - 1]))


def spread(starts, reference):
    """Largest deviation of the start-up times from the one at the reference supply, in percent of it."""
    if reference not in starts:
        raise StartupError(f"no start-up at the reference supply {reference:g} V")
    if len(starts) < 2:
        raise StartupError("the spread needs start-ups at two supplies or more")
    middle = starts[reference]
    if not middle > 0:
        raise StartupError(f"the start-up at {reference:g} V must be above zero, not {middle!r}")
    return max(abs(value - middle) for value in starts.values()) / middle * 100


# INPUTS
def deck_figures(log):
    """The name = number lines of a run's log."""
    found = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def steady_from_ladder(core, crystal):
    """The steady state where the NRB-off ladder crosses R_N = -R_M, with Out and the drive level there."""
    root = core.root(crystal.rm)
    if root is None:
        raise StartupError(f"the NRB-off ladder from {core.current[0] * 1e6:.4g} to {core.current[-1] * 1e6:.4g} uA "
                           "never crosses R_N = -R_M, so the run gives no steady state")
    return Steady(core.out_at(root), root * 1e6, root ** 2 * crystal.rm / 2 * 1e6)


def steady_at(rows, process, vdd, temp, netlist="ours"):
    """The power bench's steady state at one point of its characterisation."""
    for row in rows:
        if (row.netlist, row.process) == (netlist, process) and math.isclose(row.vdd, vdd, abs_tol=1e-6) \
                and math.isclose(row.temp, temp, abs_tol=1e-6):
            return Steady(row.figures["a_ss_v"], row.figures["im_ss_ua"], row.figures["drive_ss_uw"])
    raise StartupError(f"the power characterisation holds no steady state at {process}, {vdd:g} V, {temp:g} C")


def supply_label(vdd):
    return f"{vdd:g}".replace(".", "v")


def run_figures(folder, crystal, supplies, reference=None):
    """Every start-up figure of a run folder, one wake-up for each supply.

    The 90% marks come from the steady state of each wake-up's own NRB-off ladder. With one supply the
    names are plain. With several, each name ends in the supply's label, and the spread about the
    reference supply is added."""
    folder = Path(folder)
    try:
        log = (folder / "run.log").read_text()
    except OSError as error:
        raise StartupError(f"{folder / 'run.log'}: cannot read the bench's log ({error.strerror})") from None
    printed = deck_figures(log)
    results, starts = {}, {}
    for vdd in supplies:
        suffix = "" if len(supplies) == 1 else "_" + supply_label(vdd)
        file = folder / ("startup.txt" if len(supplies) == 1 else f"startup_{vdd:g}.txt")
        deck = {name: printed[name + suffix] for name in DECK_FIGURES if name + suffix in printed}
        ladder = ladders(log, suffix)
        steady = steady_from_ladder(ladder[1], crystal)
        one = figures(*read_waveforms(file), deck, steady, crystal, ladder)
        one["a_ss_ladder_v"] = steady.a_ss_v
        results.update({name + suffix: value for name, value in one.items()})
        if "t_start_us" in one:
            starts[vdd] = one["t_start_us"]
    if reference is not None:
        missing = [f"{vdd:g} V" for vdd in supplies if vdd not in starts]
        if missing:
            raise StartupError(f"no start-up to 90% at {', '.join(missing)}, so no spread")
        results["spread_pct"] = spread(starts, reference)
    return results


def spread_supplies(folder):
    """The supplies of a spread run, from the names of the waveform files that it wrote."""
    supplies = []
    for path in sorted(Path(folder).glob("startup_*.txt")):
        try:
            supplies.append(float(path.stem.removeprefix("startup_")))
        except ValueError:
            raise StartupError(f"{path}: the name gives no supply") from None
    if not supplies:
        raise StartupError(f"{folder}: holds no startup_<supply>.txt")
    return sorted(supplies)


# CHARACTERISATION FILE
RUN_HEADER = re.compile(r"^\* run at (\w+), ([-+\d.]+) V, ([-+\d.]+) C")
TABLE_FIGURES = ("time_begin_us", "t_start_us", "t_start_im_us", "drive_uw", "drive_peak_uw", "im_cross_ua",
                 "im_window_ua", "im_kept", "im_settled_ua", "im_ss_ladder_ua", "a_ss_ladder_v", "a_drop_ratio")
TABLE_HEADER = ("bench", "process", "vdd", "temp", *TABLE_FIGURES)


def collect(folders, crystal):
    """A row of start-up figures for every wake-up in the run folders of a startup or spread run."""
    found = []
    for folder in folders:
        folder = Path(folder)
        try:
            first = (folder / "run.sp").read_text().splitlines()[0]
        except (OSError, IndexError):
            raise StartupError(f"{folder / 'run.sp'}: cannot read the run's deck") from None
        match = RUN_HEADER.match(first)
        if not match:
            raise StartupError(f"{folder / 'run.sp'}: the first line names no point, '{first}'")
        process, vdd, temp = match.group(1), float(match.group(2)), float(match.group(3))
        spread_run = any(folder.glob("startup_*.txt"))
        supplies = spread_supplies(folder) if spread_run else [vdd]
        results = run_figures(folder, crystal, supplies)
        for supply in supplies:
            suffix = "_" + supply_label(supply) if spread_run else ""
            printed = deck_figures((folder / "run.log").read_text())
            values = {name: results.get(name + suffix, printed.get(name + suffix)) for name in TABLE_FIGURES}
            found.append(("spread" if spread_run else "startup", process, supply, temp, values))
    return found


def write_table(found, out, command):
    lines = []
    for bench, process, vdd, temp, values in sorted(found, key=lambda row: (row[1], row[2], row[3], row[0])):
        cells = [f"{values[name]:.6g}" if values[name] is not None else "" for name in TABLE_FIGURES]
        lines.append(",".join([bench, process, f"{vdd:g}", f"{temp:g}", *cells]))
    tables.write_csv(out, command, TABLE_HEADER, lines)


# RECORDS
# A run outside CI leaves its figures in a record under runs/, which the tests hold the short form to.
RECORD_HEADER = ("figure", "value")


def write_record(out, command, figures):
    tables.write_csv(out, command, RECORD_HEADER, [f"{name},{value:.6g}" for name, value in figures.items()])


def read_record(path, wanted=()):
    """The figures of a record, every name in wanted among them."""
    found = {}
    for where, (name, text) in tables.read_csv(path, RECORD_HEADER, StartupError, "record"):
        if not re.fullmatch(r"\w+", name):
            raise StartupError(f"{where}: the figure's name should be a word, not {name!r}")
        if name in found:
            raise StartupError(f"{where}: {name} is given twice")
        found[name] = tables.number(text, where, name, StartupError)
    missing = [name for name in wanted if name not in found]
    if missing:
        raise StartupError(f"{path}: the record holds no {missing[0]}")
    return found


# A record of a run whose sources can change carries a hash of them on its first line, and a reader
# refuses it once they have changed.
SOURCES_LINE = re.compile(r"^# written by .*, sources ([0-9a-f]{64})$")


def sources_digest(parts):
    """SHA-256 over named pieces of bytes, each framed by its name and length."""
    hashed = hashlib.sha256()
    for name, data in parts:
        hashed.update(f"{name}\n{len(data)}\n".encode())
        hashed.update(data)
    return hashed.hexdigest()


def write_sourced_record(out, command, figures, digest):
    write_record(out, f"{command}, sources {digest}", figures)


def read_sourced_record(path, wanted, digest, script):
    """A record's figures, refused as stale when the hash on its first line is not digest."""
    path = Path(path)
    found = read_record(path, wanted)
    if not (match := SOURCES_LINE.match(path.read_text().partition("\n")[0])):
        raise StartupError(f"{path}: the first line names no hash of the sources")
    if match[1] != digest:
        raise StartupError(f"{path} is stale: rerun {script}")
    return found


def steady_rows(path):
    try:
        return power.read_csv(path)
    except power.PowerError as error:
        raise StartupError(str(error)) from None
