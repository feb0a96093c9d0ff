import argparse
import math
import os
import shlex
import sys
from pathlib import Path

from . import (analysis, bands, currents, decks, evaluator, extraction, layout, netlist, ngspice, optimise, pierce,
               power, result, sizing, spec, startup, supply, trim, twoport, wiring)


# Codes at tt for the plot of |R_N| against gm, up to the full bank near the peak of equation (2).
PLOT_CODES = (4, 8, 16, 32, 128, 255)

CELLS = ("xo_core", "chirp_gen")

# SIZING STUDY
TRIALS = 224
BATCH = 16
SEED = 11
STORAGE = "sqlite:///runs/size.db"
# The schematic holds each row this much above its limit, since the extraction with wire resistance
# read the hand sizes' allowance 7.2% lower and the NRB-on |R_N| 6.7% lower at ss, 1.2 V, -30 C.
ALLOWANCE_GUARD = 1.10
NRB_GUARD = 1.08


def build(arguments):
    out = arguments.out.rstrip("/")
    if "xo_core" in arguments.cells:
        sizes = sizing.load(arguments.sizes)
        netlist.write_core(sizes, arguments.template, arguments.sizes, f"{out}/spice/xo_core.spice")
        netlist.write_code(sizes, arguments.sizes, f"{out}/spice/xo_core_code.spice")
        layout.write_core_tcl(sizes, arguments.sizes, f"{out}/tcl/xo_core_sizes.tcl")
        print(f"xo_core: default code {sizes.default_code}, {sizes.code_fingers(sizes.default_code)} unit fingers, "
              f"netlist and layout sizes in {out}/")

    if "chirp_gen" in arguments.cells:
        chirp = sizing.load_chirp(arguments.sizes)
        netlist.write_chirp(chirp, arguments.chirp_template, arguments.sizes, f"{out}/spice/chirp_gen.spice")
        print(f"chirp_gen: C_CNT {chirp.parts['c_cnt'].w:g} by {chirp.parts['c_cnt'].l:g} um, "
              f"R_CNT {chirp.parts['r_cnt'].l:g} um in {chirp.r_cnt_segments} segments, netlist in {out}/spice/")


def merge(arguments):
    name = arguments.name or arguments.cell
    extraction.write_merged(arguments.source, arguments.cell, arguments.out, name)
    print(f"{name}: parallel fingers merged into {arguments.out}")


def reduce(arguments):
    wiring.write_reduced(arguments.source, arguments.cell, arguments.out)
    print(f"{arguments.cell}: inner wiring nodes eliminated into {arguments.out}")


def measure_currents(arguments):
    sizes = sizing.load(arguments.sizes)
    points = currents.select(currents.load_points(arguments.limits), arguments.process, arguments.vdd, arguments.temp)
    out = Path(arguments.out)
    # A stale file must never be judged after a failed run.
    out.unlink(missing_ok=True)
    table, batch = currents.measure(points, sizes, arguments.bench, arguments.schematic, arguments.runs,
                                    arguments.jobs)
    currents.write_csv(table, out, arguments.command_line)
    worst = max(table, key=lambda point: table[point][currents.TOTAL])
    print(f"xo_core currents: {_count(len(points), 'point')}, {batch.cpu_s:.1f} s of ngspice CPU "
          f"in {batch.wall_s:.1f} s on {_count(batch.workers, 'worker')}; most at {worst}, "
          f"{table[worst][currents.TOTAL] / 1e3:.3f} mA; written to {out}")


def check_supply(arguments):
    report = Path(arguments.report)
    try:
        lef = arguments.lef or supply.technology_lef()
        result = supply.check(arguments.gds, arguments.currents, lef)
    except (supply.SupplyError, currents.CurrentsError) as error:
        supply.write_error_report(error, report, arguments.gds, arguments.currents)
        raise
    supply.write_report(result, report)
    print(supply.summary(result) + f"; report in {report}")
    return 0 if result.passed else 1


def analyse(arguments):
    crystal = spec.load_crystal(arguments.crystal)
    limits = spec.load_limits(arguments.limits)
    typical = limits.corner(arguments.corner)
    vdd = typical.vdd if arguments.vdd is None else arguments.vdd
    try:
        chirp = analysis.chirp_from_limits(limits)
        figures = analysis.table(crystal, vdd, chirp, arguments.rn, typical.temp, arguments.gamma, arguments.im0)
    except ValueError as error:
        raise spec.SpecError(str(error)) from None
    print(analysis.format_table(crystal, vdd, figures))


def check_twoport(arguments):
    csv = Path(arguments.csv)
    # A stale file must never be read after a failed run.
    csv.unlink(missing_ok=True)
    sizes = sizing.load(arguments.sizes)
    crystal = spec.load_crystal(arguments.crystal)
    limits = spec.load_limits(arguments.limits)
    corners = [limits.corner(name) for name in arguments.corner or ("tt", "ss")]
    points = [(corner, code) for corner in corners for code in arguments.code or [sizes.default_code]]
    found, batch = twoport.measure(points, sizes, currents.model_library(sizes.kit), arguments.crystal,
                                   [arguments.netlist, arguments.chirp_netlist], arguments.runs, arguments.jobs,
                                   arguments.benches)
    results = [twoport.compare(item, crystal) for item in found]
    verdict = twoport.judge(results)
    twoport.write_csv(results, crystal, csv, arguments.command_line)
    print(twoport.format_table(results, crystal, verdict))
    print(f"{_count(len(batch.figures), 'ngspice run')}, {batch.cpu_s:.1f} s of CPU in {batch.wall_s:.1f} s; "
          f"figures in {csv}")
    return 0 if verdict.passed else 1


def plot_rn(arguments):
    from . import plots

    sizes = sizing.load(arguments.sizes)
    crystal = spec.load_crystal(arguments.crystal)
    limits = spec.load_limits(arguments.limits)
    typical = limits.corner("tt")
    points = [(typical, code) for code in sorted({*PLOT_CODES, sizes.default_code})]
    points += [(corner, sizes.default_code) for corner in limits.corners if corner is not typical]
    found, batch = twoport.measure(points, sizes, currents.model_library(sizes.kit), arguments.crystal,
                                   [arguments.netlist, arguments.chirp_netlist], arguments.runs, arguments.jobs,
                                   arguments.benches)
    results = [twoport.compare(item, crystal) for item in found]
    reference = next(item for item in results if item.measurement.corner == "tt"
                     and item.measurement.code == sizes.default_code)
    plots.rn_against_gm(results, reference, crystal, arguments.out,
                        f"written by {arguments.command_line}; schematic of xo_core, NRB off")
    twoport.write_csv(results, crystal, arguments.csv, arguments.command_line)
    print(twoport.format_table(results, crystal))
    print(f"{_count(len(batch.figures), 'ngspice run')}, {batch.cpu_s:.1f} s of CPU in {batch.wall_s:.1f} s; "
          f"plot in {arguments.out}, figures in {arguments.csv}")


def characterise_bands(arguments):
    if arguments.set_codes and not arguments.search:
        raise bands.BandError("--set-codes takes the least codes of --search, which is not given")
    sizes = sizing.load(arguments.sizes)
    limits = spec.load_limits(arguments.limits)
    netlists = _core_netlists(arguments, bands.BandError)
    known = currents.load_points(arguments.limits)
    processes = arguments.process or list(dict.fromkeys(point.process for point in known))
    temps = arguments.temp or sorted({point.temp for point in known})
    if arguments.edges and arguments.vdd:
        raise bands.BandError("--edges and --vdd each choose the supplies; give one of them")
    supplies = arguments.vdd or (bands.edges(sizes.bands) if arguments.edges else bands.supplies(sizes.bands))
    points = [currents.Point(process, vdd, temp) for process in processes for vdd in supplies for temp in temps]
    out = Path(arguments.out)
    # A stale file must never be read after a failed run.
    out.unlink(missing_ok=True)
    bound = _allowance_bound(limits)
    rows, batch = bands.characterise(sizes.bands, points, netlists, arguments.bench,
                                     currents.model_library(sizes.kit), arguments.crystal, arguments.chirp_netlist,
                                     arguments.runs, bound, arguments.jobs, arguments.search)
    bands.write_csv(rows, out, arguments.command_line)
    print(f"{_count(len(batch.figures), 'ngspice run')}, {batch.cpu_s:.1f} s of CPU in {batch.wall_s:.1f} s; "
          f"rows in {out}")

    # CODES WRITTEN BACK
    # The rows were taken at the codes that the sizes held, so only the least codes are judged here, and
    # the characterisation at the new codes is a run of its own.
    if arguments.set_codes:
        codes = bands.least_codes(sizes.bands, rows)
        path = Path(arguments.sizes)
        path.write_text(result.set_codes(path.read_text(), codes))
        published = [band.code for band in sizes.bands]
        print(f"band codes {codes} written to {path}" + ("" if codes == published else f", which held {published}"))
        return 0

    lines, failed = bands.judge(sizes.bands, rows, arguments.search, bound)
    print("\n".join(lines))
    return 1 if failed else 0


def characterise_power(arguments):
    sizes = sizing.load(arguments.sizes)
    limits = spec.load_limits(arguments.limits)
    netlists = _core_netlists(arguments, power.PowerError)
    points = currents.select(currents.load_points(arguments.limits), arguments.process, arguments.vdd, arguments.temp)
    out = Path(arguments.out)
    # A stale file must never be read after a failed run.
    out.unlink(missing_ok=True)
    rows, batch = power.characterise(sizes.bands, points, netlists, arguments.bench,
                                     currents.model_library(sizes.kit), arguments.crystal, arguments.chirp_netlist,
                                     arguments.runs, arguments.jobs, arguments.probes)
    power.write_csv(rows, out, arguments.command_line)
    print(f"{_count(len(batch.figures), 'ngspice run')}, {batch.cpu_s:.1f} s of CPU in {batch.wall_s:.1f} s; "
          f"rows in {out}")

    row = limits.rows.get("power")
    if row is None or row.maximum is None:
        raise power.PowerError(f"{arguments.limits}: has no power row with a max")
    for figure in ("p_steady_uw", "drive_ss_uw", "im_ss_ua"):
        high = power.greatest(rows, figure)
        print(f"greatest {figure} {high.figures[figure]:.4g} at {high}")
    low = power.least(rows, "im_ss_ua")
    print(f"least im_ss_ua {low.figures['im_ss_ua']:.4g} at {low}")
    missed = power.misses(rows, "p_steady_uw", row.maximum)
    print(f"{len(missed)} of {len(rows)} points over the power row's {row.maximum:g} uW"
          + ("" if not missed else ": " + "; ".join(str(miss) for miss in missed)))
    return 0


def startup_figures(arguments):
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    process = arguments.process or os.environ.get("SIGNOFF_PROCESS")
    temp = arguments.temp if arguments.temp is not None else _environment_number("SIGNOFF_TEMP")
    if not folder or not process or temp is None:
        raise startup.StartupError("needs the run folder, process and temperature, from the options or from "
                                   "SIGNOFF_DIR, SIGNOFF_PROCESS and SIGNOFF_TEMP")
    if arguments.spread:
        supplies = startup.spread_supplies(folder)
        reference = arguments.reference
    else:
        vdd = arguments.vdd if arguments.vdd is not None else _environment_number("SIGNOFF_VDD")
        if vdd is None:
            raise startup.StartupError("needs the supply, from --vdd or SIGNOFF_VDD")
        supplies, reference = [vdd], None
    crystal = spec.load_crystal(arguments.crystal)
    results = startup.run_figures(folder, crystal, supplies, reference)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    missing = [f"{vdd:g} V" for vdd in supplies
               if ("t_start_us" if len(supplies) == 1 else "t_start_us_" + startup.supply_label(vdd)) not in results]
    if missing:
        print(f"spawn-kick: Out never reached {startup.SETTLED:.0%} of its steady amplitude after t_CI at "
              f"{', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


def startup_table(arguments):
    folders = sorted({path.parent for root in arguments.folders for path in Path(root).rglob("run.log")})
    if not folders:
        raise startup.StartupError(f"no run folder under {', '.join(arguments.folders)}")
    crystal = spec.load_crystal(arguments.crystal)
    found = startup.collect(folders, crystal)
    startup.write_table(found, arguments.out, arguments.command_line)
    print(f"{_count(len(found), 'wake-up')} from {_count(len(folders), 'run folder')}; rows in {arguments.out}")
    return 0


def plot_startup(arguments):
    from . import plots

    folder = Path(arguments.folder)
    crystal = spec.load_crystal(arguments.crystal)
    try:
        log = (folder / "run.log").read_text()
    except OSError as error:
        raise startup.StartupError(f"{folder / 'run.log'}: cannot read the bench's log ({error.strerror})") from None
    printed = startup.deck_figures(log)
    ladder = startup.ladders(log)
    steady = startup.steady_from_ladder(ladder[1], crystal)
    time, out, motional = startup.read_waveforms(folder / "startup.txt")
    found = startup.figures(time, out, motional, printed, steady, crystal, ladder)
    begin, drop = printed["time_begin_us"] * 1e-6, printed["nrb_delay_us"] * 1e-6
    at_out = startup.envelope(time + begin, out, 1 / crystal.fosc)
    at_crystal = startup.envelope(time + begin, motional, 1 / crystal.fosc)
    times, currents, outs = startup.continued(at_crystal, ladder, drop, crystal)
    shown = times <= drop + 2 * startup.AFTER_DROP
    marks = {"t_CI": (printed["t_ci_us"] * 1e-6, None, "out"), "nrb_en falls": (drop, None, "out")}
    if "t_start_us" in found:
        marks[f"90% at {found['t_start_us']:.1f} us"] = (found["t_start_us"] * 1e-6, startup.SETTLED * steady.a_ss_v,
                                                         "out")
    if "t_start_im_us" in found:
        marks[f"90% at {found['t_start_im_us']:.1f} us"] = (found["t_start_im_us"] * 1e-6,
                                                            startup.SETTLED * steady.im_ss_ua, "im")
    title = f"{arguments.process}, {arguments.vdd:g} V, {arguments.temp:g} C at the band code, {arguments.command_line}"
    plots.startup_envelopes((at_out.end, at_out.amplitude, at_crystal.amplitude),
                            (times[shown], outs[shown], currents[shown]), marks, arguments.out, title)
    print(f"plot in {arguments.out}")
    return 0


def _environment_number(name):
    text = os.environ.get(name)
    if text is None:
        return None
    try:
        return float(text)
    except ValueError:
        raise startup.StartupError(f"{name} should be a number, not {text!r}") from None


def pierce_startup(arguments):
    sizes = sizing.load(arguments.sizes)
    limits = spec.load_limits(arguments.limits)
    crystal = spec.load_crystal(arguments.crystal)
    corner = limits.corner(arguments.corner)
    point = currents.Point(arguments.process or corner.process, corner.vdd if arguments.vdd is None else arguments.vdd,
                           corner.temp if arguments.temp is None else arguments.temp)
    figures, rn_ohm, batch = pierce.measure(point, arguments.crystal, arguments.netlist, arguments.bench,
                                            arguments.rn_bench, currents.model_library(sizes.kit), arguments.runs,
                                            arguments.jobs)
    result = pierce.startup(point, crystal, figures["growth_per_s"], rn_ohm, arguments.gamma)
    agreed = pierce.agrees(result.growth_measured, result.growth_expected)
    print(f"plain Pierce at {point}, default code {sizes.default_code}, NRB off, {arguments.netlist}")
    print("\n".join(pierce.summary(result)))
    print(f"{_count(len(batch.figures), 'ngspice run')}, {batch.cpu_s:.1f} s of CPU in {batch.wall_s:.1f} s; "
          f"the measured growth lies {'within' if agreed else 'beyond'} {pierce.GROWTH_TOLERANCE:.0%} of the expected")
    return 0 if agreed else 1


def characterise_trim(arguments):
    if arguments.bound is not None and not (math.isfinite(arguments.bound) and arguments.bound > 0):
        raise trim.TrimError(f"--bound needs a number of LSB above zero, not {arguments.bound!r}")
    if arguments.judge:
        line, failed = trim.judge(trim.read_csv(arguments.judge), _trim_bound(arguments))
        print(f"{arguments.judge}: {line}")
        return 1 if failed else 0

    sizes = sizing.load(arguments.sizes)
    limits = spec.load_limits(arguments.limits)
    library = currents.model_library(sizes.kit)
    netlists = _core_netlists(arguments, trim.TrimError)

    if arguments.every_code:
        if len(netlists) != 1:
            raise trim.TrimError("--every-code takes one --netlist")
        if arguments.process or arguments.vdd or arguments.temp:
            raise trim.TrimError("--every-code runs at the limits' tt corner alone, so it takes no --process, "
                                 "--vdd or --temp")
        (name, core), = netlists.items()
        typical = limits.corner("tt")
        point = currents.Point(typical.process, typical.vdd, typical.temp)
        csv, picture = Path(arguments.csv), Path(arguments.plot)
        # A stale file must never be read after a failed run.
        csv.unlink(missing_ok=True)
        picture.unlink(missing_ok=True)
        rows, row, batch = trim.every_code(point, name, core, arguments.bench, arguments.band_bench, library,
                                           arguments.crystal, arguments.chirp_netlist, arguments.runs,
                                           arguments.jobs, _allowance_bound(limits))
        trim.write_code_csv(rows, csv, arguments.command_line)
        trim.plot(rows, _allowance_bound(limits), picture,
                  f"written by {arguments.command_line}\n{name} extraction of xo_core at {point}, NRB off")
        print(f"{_count(len(batch.figures), 'ngspice run')}, {batch.cpu_s:.1f} s of CPU in {batch.wall_s:.1f} s; "
              f"codes in {csv}, plot in {picture}")
        print(f"{row}: least step {row.step_least_lsb:.3f} LSB at bit {row.least_bit}, LSB {row.lsb_ms * 1e3:.2f} uS")
        return 0

    bound = _trim_bound(arguments)
    points = currents.select(trim.default_points(limits), arguments.process, arguments.vdd, arguments.temp)
    out = Path(arguments.out)
    # A stale file must never be read after a failed run.
    out.unlink(missing_ok=True)
    rows, batch = trim.characterise(points, netlists, arguments.bench, library, arguments.crystal,
                                    arguments.chirp_netlist, arguments.runs, arguments.jobs)
    trim.write_csv(rows, out, arguments.command_line)
    print(f"{_count(len(batch.figures), 'ngspice run')}, {batch.cpu_s:.1f} s of CPU in {batch.wall_s:.1f} s "
          f"on {_count(batch.workers, 'worker')}; rows in {out}")
    for row in rows:
        print(f"{row}: least step {row.step_least_lsb:.3f} LSB at bit {row.least_bit}, LSB {row.lsb_ms * 1e3:.2f} uS")
    line, failed = trim.judge(rows, bound)
    print(line)
    return 1 if failed else 0


def _trim_bound(arguments):
    return trim.row_bound(arguments.config) if arguments.bound is None else arguments.bound


def code_for_rail(arguments):
    sizes = sizing.load(arguments.sizes)
    limits = spec.load_limits(arguments.limits)
    supply_range = (min(corner.vdd for corner in limits.corners), max(corner.vdd for corner in limits.corners))
    band = bands.for_rail(sizes.bands, arguments.vdd, arguments.tolerance, supply_range)
    rows = bands.band_rows(band, bands.read_csv(arguments.characterisation), arguments.characterisation)
    low = bands.worst(rows)
    bound = _allowance_bound(limits)
    bits = format(band.code, "08b")
    print(f"code {band.code} (trim7 to trim0 {bits}), the band {band}")
    print(f"least allowance at the band's edges {low.allowance:.3f} ({low}), against {bound:g}, "
          f"from {arguments.characterisation}")
    return 0 if low.allowance >= bound else 1


def _allowance_bound(limits):
    """The least allowance of the specification, which every band's code is held to as well."""
    row = limits.rows.get("allowance")
    if row is None or row.minimum is None:
        raise spec.SpecError(f"{limits.path}: has no allowance row with a min, which the band codes are held to")
    return row.minimum


def size(arguments):
    sizes = sizing.load(arguments.sizes)
    ranges = sizing.load_ranges(arguments.ranges)
    sizing.check_ranges(sizes, ranges, arguments.sizes)
    limits = spec.load_limits(arguments.limits)
    crystal = spec.load_crystal(arguments.crystal)
    if not Path(arguments.chirp_netlist).is_file():
        raise evaluator.EvaluatorError(f"{arguments.chirp_netlist}: the netlist is missing (run make netlists)")
    variables = optimise.variables(ranges)
    power_row = limits.rows.get("power")
    if power_row is None or not power_row.corners:
        raise spec.SpecError(f"{arguments.limits}: has no power row with its corner")
    allowance_row = limits.rows.get("allowance")
    bounds = evaluator.Bounds(_allowance_bound(limits), trim.row_bound(arguments.config, evaluator.NRB_ROW),
                              arguments.allowance_guard, arguments.nrb_guard,
                              tuple(allowance_row.at.get("vdd", ())), tuple(allowance_row.at.get("temp", ())))
    setup = evaluator.Setup(sizes, tuple(variable.name for variable in variables), bounds, limits.corners,
                            limits.corner(power_row.corners[0]), currents.model_library(sizes.kit), arguments.crystal,
                            arguments.chirp_netlist, arguments.template, arguments.bench, arguments.power_bench,
                            arguments.runs, crystal.rm, arguments.jobs)

    # HAND SIZES FIRST
    # A new study starts from the sizes in --sizes, so that it never ends worse than they are.
    hand = hand_candidate(sizes, variables)
    study = optimise.search(lambda candidates: evaluator.evaluate(setup, candidates), variables, arguments.trials,
                            arguments.batch, arguments.seed, arguments.storage, arguments.study,
                            progress=lambda line: print(line, flush=True), first=hand)
    best = optimise.best(study, arguments.rank)
    summary = optimise.counts(study)
    codes = best.user_attrs["figures"]["codes"]
    values = {variable.name: variable.value(best.params[variable.name]) for variable in variables}

    # RESULT
    text = result.sizes_text(Path(arguments.sizes).read_text(), values, codes, sizes.r1_segments, ranges.r1_body,
                             arguments.study, arguments.storage, best.number)
    result.write(arguments.out, text)
    guards = (f"{arguments.allowance_guard:g} on allowance and allowance_supply, {arguments.nrb_guard:g} on nrb_rn")
    cpu = sum(trial.user_attrs.get("figures", {}).get("cpu_s", 0.0) for trial in study.get_trials(deepcopy=False))
    # The report sets the choice beside trial 0, the sizes that the study started from, since --sizes
    # may already hold another candidate of the same study.
    start = {variable.name: variable.value(study.trials[0].params[variable.name]) for variable in variables}
    result.write(arguments.report, result.report(arguments.study, arguments.storage, summary, best, variables, start,
                                                 arguments.command_line, cpu, guards, arguments.rank))
    print(f"trial {best.number}, rank {arguments.rank}: {best.value:.1f} uW, band codes {codes}; sizes in {arguments.out}, "
          f"report in {arguments.report}; {setup.cpu_s:.0f} s of CPU in this run")


def hand_candidate(sizes, variables):
    """The searched sizes as sizing.toml has them."""
    values = {}
    for variable in variables:
        if variable.name == "xo_core.nrb_fingers":
            values[variable.name] = sizes.nrb_fingers
        elif variable.name == "xo_core.r1.body":
            values[variable.name] = round(sizes.devices["r1"].l * sizes.r1_segments, 2)
        else:
            _, device, key = variable.name.split(".")
            values[variable.name] = getattr(sizes.devices[device], key)
    return values


def _core_bench_options(command, bench):
    command.add_argument("--sizes", default="design/sizing.toml")
    command.add_argument("--limits", default="signoff/quickstart_xo.limits.toml")
    command.add_argument("--crystal", default="signoff/crystal.spice")
    command.add_argument("--bench", default=bench)
    command.add_argument("--netlist", action="append",
                         help="NAME=PATH of an extracted xo_core (repeatable; default ours=build/pex/xo_core.spice)")
    command.add_argument("--chirp-netlist", default="build/spice/chirp_gen.spice", help="schematic netlist of chirp_gen")


def _point_filters(command):
    command.add_argument("--process", action="append", help="only this corner's process (repeatable)")
    command.add_argument("--vdd", action="append", type=float, help="only this supply in V (repeatable)")
    command.add_argument("--temp", action="append", type=float, help="only this temperature in C (repeatable)")


def _core_netlists(arguments, error):
    """The extracted cores by name, after checking that they and chirp_gen's netlist exist."""
    netlists = dict(_netlist(text) for text in arguments.netlist or ["ours=build/pex/xo_core.spice"])
    for path in (*netlists.values(), arguments.chirp_netlist):
        if not Path(path).is_file():
            raise error(f"{path}: the netlist is missing (run make build)")
    return netlists


def _netlist(text):
    name, equals, path = text.partition("=")
    if not equals or not name or not path:
        raise bands.BandError(f"--netlist takes NAME=PATH, not {text!r}")
    return name, path


def _count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def _twoport_options(command, runs):
    command.add_argument("--crystal", default="signoff/crystal.spice")
    command.add_argument("--limits", default="signoff/quickstart_xo.limits.toml")
    command.add_argument("--sizes", default="design/sizing.toml")
    command.add_argument("--netlist", default="build/spice/xo_core.spice", help="schematic netlist of xo_core")
    command.add_argument("--chirp-netlist", default="build/spice/chirp_gen.spice", help="schematic netlist of chirp_gen")
    command.add_argument("--benches", default="benches")
    command.add_argument("--runs", default=runs, help="folder of the ngspice workers")
    command.add_argument("--jobs", type=int, help="ngspice runs at once (default: one a processor)")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="spawn-kick")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("netlist", help="write the schematic netlists and the layout sizes")
    command.add_argument("--sizes", default="design/sizing.toml")
    command.add_argument("--template", default="cells/xo_core.spice.in")
    command.add_argument("--chirp-template", default="cells/chirp_gen.spice.in")
    command.add_argument("--cells", nargs="+", choices=CELLS, default=list(CELLS))
    command.add_argument("--out", default="build")
    command.set_defaults(run=build)
    command = commands.add_parser("merge", help="merge the parallel fingers of a flat extracted netlist")
    command.add_argument("source")
    command.add_argument("out")
    command.add_argument("--cell", default="xo_core")
    command.add_argument("--name", help="name of the merged subcircuit (default: the cell's)")
    command.set_defaults(run=merge)
    command = commands.add_parser("reduce", help="eliminate the inner nodes of an extracted netlist's wiring")
    command.add_argument("source")
    command.add_argument("out")
    command.add_argument("--cell", default="xo_core")
    command.set_defaults(run=reduce)
    command = commands.add_parser("currents", help="simulate each segment's supply current at the limits' points")
    command.add_argument("--limits", default="signoff/quickstart_xo.limits.toml")
    command.add_argument("--sizes", default="design/sizing.toml")
    command.add_argument("--bench", default="benches/supply_op.sp.in")
    command.add_argument("--schematic", default="build/spice/xo_core.spice")
    command.add_argument("--out", default="build/reports/xo_core_currents.csv")
    command.add_argument("--runs", default="build/runs/currents", help="folder of the ngspice workers")
    command.add_argument("--jobs", type=int, help="ngspice runs at once (default: one a processor)")
    command.add_argument("--process", action="append", help="only this corner's process (repeatable)")
    command.add_argument("--vdd", action="append", type=float, help="only this supply in V (repeatable)")
    command.add_argument("--temp", action="append", type=float, help="only this temperature in C (repeatable)")
    command.set_defaults(run=measure_currents)
    command = commands.add_parser("supply", help="check current density and IR drop on the vdd and vss rails")
    command.add_argument("--gds", default="build/gds/xo_core.gds")
    command.add_argument("--currents", default="build/reports/xo_core_currents.csv")
    command.add_argument("--report", default="build/reports/xo_core_supply.md")
    command.add_argument("--lef", help="technology LEF (default: the kit's sky130_fd_sc_hd nominal one)")
    command.set_defaults(run=check_supply)
    command = commands.add_parser("analyse", help="print the start-up analysis of a crystal and its loads")
    command.add_argument("--crystal", default="signoff/crystal.spice")
    command.add_argument("--limits", default="signoff/quickstart_xo.limits.toml")
    command.add_argument("--corner", default="tt", help="corner whose supply and temperature are used")
    command.add_argument("--vdd", type=float, help="supply in V (default: the corner's)")
    command.add_argument("--rn", action="append", type=float, default=[],
                         help="|R_N| in Ohm for the plain Pierce start-up of equation (1) (repeatable)")
    command.add_argument("--gamma", type=float, default=1.0, help="noise factor of the core's channel")
    command.add_argument("--im0", action="append", type=float, default=[],
                         help="initial motional current in A for equation (1), beside the noise figure (repeatable)")
    command.set_defaults(run=analyse)
    command = commands.add_parser("twoport", help="check equation (2) against the rn bench through a two-port .ac")
    _twoport_options(command, "build/runs/twoport")
    command.add_argument("--corner", action="append", help="corner of the limits (repeatable; default tt and ss)")
    command.add_argument("--code", action="append", type=int, help="trim code (repeatable; default the default code)")
    command.add_argument("--csv", default="build/reports/twoport.csv")
    command.set_defaults(run=check_twoport)
    command = commands.add_parser("plot-rn", help="plot |R_N| against gm, equation (2) with the rn bench's points")
    _twoport_options(command, "build/runs/plot_rn")
    command.add_argument("--out", default="doc/analysis_rn.png")
    command.add_argument("--csv", default="doc/analysis_rn.csv")
    command.set_defaults(run=plot_rn)
    command = commands.add_parser("bands", help="the allowance at the band codes at every band's edges and middle")
    _core_bench_options(command, "benches/band.sp")
    command.add_argument("--process", action="append", help="process (repeatable; default the limits' corners)")
    command.add_argument("--vdd", action="append", type=float,
                         help="supply in V (repeatable; default every band's edges and middle)")
    command.add_argument("--temp", action="append", type=float,
                         help="temperature in C (repeatable; default the limits' temperatures)")
    command.add_argument("--search", action="store_true", help="also bisect for the least code at each point")
    command.add_argument("--edges", action="store_true", help="only the bands' edges, not their middles")
    command.add_argument("--set-codes", action="store_true",
                         help="write each band's least code over the run's points into --sizes (needs --search)")
    command.add_argument("--out", default="doc/xo_core_bands.csv")
    command.add_argument("--runs", default="build/runs/bands", help="folder of the ngspice workers")
    command.add_argument("--jobs", type=int, help="ngspice runs at once (default: one a processor)")
    command.set_defaults(run=characterise_bands)
    command = commands.add_parser("trim", help="the Inv1 bank's least carry step over the points, or gm at every code")
    _core_bench_options(command, "benches/trim.sp")
    _point_filters(command)
    command.add_argument("--config", default="signoff/quickstart_xo.toml", help="holds the trim_step row's bound")
    command.add_argument("--bound", type=float, help="least carry step in LSB (default: the min of the trim_step row)")
    command.add_argument("--band-bench", default="benches/band.sp", help="reads the allowance in --every-code")
    command.add_argument("--out", default="build/reports/xo_core_trim_dnl.csv")
    command.add_argument("--every-code", action="store_true",
                         help="gm and the NRB-off allowance at every code at tt, into --csv and --plot")
    command.add_argument("--csv", default="doc/xo_core_trim.csv")
    command.add_argument("--plot", default="doc/xo_core_trim.png")
    command.add_argument("--judge", metavar="CSV", help="judge rows that an earlier run wrote, and run nothing")
    command.add_argument("--runs", default="build/runs/trim", help="folder of the ngspice workers")
    command.add_argument("--jobs", type=int, default=4, help="ngspice runs at once (default 4)")
    command.set_defaults(run=characterise_trim)
    command = commands.add_parser("power", help="the steady amplitude and power at the band code, by describing function")
    _core_bench_options(command, "benches/power.sp")
    _point_filters(command)
    command.add_argument("--probes", action="store_true", help="also read R_N at fractions of the steady current")
    command.add_argument("--out", default="doc/xo_core_power.csv")
    command.add_argument("--runs", default="build/runs/power", help="folder of the ngspice workers")
    command.add_argument("--jobs", type=int, help="ngspice runs at once (default: one a processor)")
    command.set_defaults(run=characterise_power)
    command = commands.add_parser("pierce", help="the plain Pierce start-up at the default code, against equation (1)")
    command.add_argument("--sizes", default="design/sizing.toml")
    command.add_argument("--limits", default="signoff/quickstart_xo.limits.toml")
    command.add_argument("--crystal", default="signoff/crystal.spice")
    command.add_argument("--bench", default="benches/pierce.sp")
    command.add_argument("--rn-bench", default="benches/rn.sp")
    command.add_argument("--netlist", default="build/pex/xo_core.spice", help="extracted xo_core")
    command.add_argument("--corner", default="tt", help="corner of the limits that gives the point")
    command.add_argument("--process", help="process (default: the corner's)")
    command.add_argument("--vdd", type=float, help="supply in V (default: the corner's)")
    command.add_argument("--temp", type=float, help="temperature in C (default: the corner's)")
    command.add_argument("--gamma", type=float, default=1.0, help="noise factor of the core's channel")
    command.add_argument("--runs", default="build/runs/pierce", help="folder of the ngspice workers")
    command.add_argument("--jobs", type=int, help="ngspice runs at once (default: one a processor)")
    command.set_defaults(run=pierce_startup)
    command = commands.add_parser("startup-figures",
                                  help="the start-up figures of a startup or spread run, read off its waveforms")
    command.add_argument("--folder", help="the run folder (default: SIGNOFF_DIR)")
    command.add_argument("--process", help="process corner (default: SIGNOFF_PROCESS)")
    command.add_argument("--vdd", type=float, help="supply in V (default: SIGNOFF_VDD)")
    command.add_argument("--temp", type=float, help="temperature in C (default: SIGNOFF_TEMP)")
    command.add_argument("--spread", action="store_true", help="a run of wake-ups at several supplies")
    command.add_argument("--reference", type=float, default=1.5, help="supply that the spread is taken about")
    command.add_argument("--crystal", default="signoff/crystal.spice")
    command.set_defaults(run=startup_figures)
    command = commands.add_parser("startup-table", help="the start-up figures of startup and spread run folders")
    command.add_argument("folders", nargs="+", help="folders that hold signoff's startup and spread runs")
    command.add_argument("--crystal", default="signoff/crystal.spice")
    command.add_argument("--out", default="doc/startup.csv")
    command.set_defaults(run=startup_table)
    command = commands.add_parser("plot-startup", help="plot the envelope at Out and |i_M| of a startup run")
    command.add_argument("folder", help="the startup bench's run folder")
    command.add_argument("--process", default="tt")
    command.add_argument("--vdd", type=float, default=1.5)
    command.add_argument("--temp", type=float, default=27)
    command.add_argument("--crystal", default="signoff/crystal.spice")
    command.add_argument("--out", default="doc/startup.png")
    command.set_defaults(run=plot_startup)
    command = commands.add_parser("size", help="size xo_core and its NRB bank by TPE over batch decks on the schematic")
    command.add_argument("--sizes", default="design/sizing.toml", help="the sizes that the study starts from")
    command.add_argument("--ranges", default="design/ranges.toml")
    command.add_argument("--limits", default="signoff/quickstart_xo.limits.toml")
    command.add_argument("--config", default="signoff/quickstart_xo.toml", help="holds the nrb_rn row's bound")
    command.add_argument("--crystal", default="signoff/crystal.spice")
    command.add_argument("--template", default="cells/xo_core.spice.in")
    command.add_argument("--chirp-netlist", default="build/spice/chirp_gen.spice", help="schematic netlist of chirp_gen")
    command.add_argument("--bench", default="benches/size_core.sp")
    command.add_argument("--power-bench", default="benches/size_power.sp")
    command.add_argument("--trials", type=int, default=TRIALS)
    command.add_argument("--batch", type=int, default=BATCH, help="candidates a batch deck steps through")
    command.add_argument("--seed", type=int, default=SEED)
    command.add_argument("--rank", type=int, default=1,
                         help="write the feasible trial of this rank by power, 1 the least (default 1)")
    command.add_argument("--storage", default=STORAGE, help="any Optuna storage URL")
    command.add_argument("--study", default="xo_core")
    command.add_argument("--allowance-guard", type=float, default=ALLOWANCE_GUARD)
    command.add_argument("--nrb-guard", type=float, default=NRB_GUARD)
    command.add_argument("--out", default="design/sizing.toml")
    command.add_argument("--report", default="runs/size.md")
    command.add_argument("--runs", default="build/runs/size", help="folder of the ngspice workers")
    command.add_argument("--jobs", type=int, help="ngspice runs at once (default: one a processor)")
    command.set_defaults(run=size)
    command = commands.add_parser("code", help="the trim code for a supply rail and its tolerance")
    command.add_argument("--vdd", type=float, required=True, help="nominal supply of the rail in V")
    command.add_argument("--tolerance", type=float, default=0.0, help="tolerance of the rail in percent (default 0)")
    command.add_argument("--sizes", default="design/sizing.toml")
    command.add_argument("--limits", default="signoff/quickstart_xo.limits.toml")
    command.add_argument("--characterisation", default="doc/xo_core_bands.csv",
                         help="the rows that spawn-kick bands wrote")
    command.set_defaults(run=code_for_rail)
    arguments = parser.parse_args(argv)
    arguments.command_line = shlex.join(["spawn-kick", *argv])
    try:
        return arguments.run(arguments) or 0
    except (sizing.SizingError, extraction.ExtractionError, currents.CurrentsError, ngspice.SpiceError,
            decks.DeckError, spec.SpecError, supply.SupplyError, twoport.TwoPortError, bands.BandError, power.PowerError,
            trim.TrimError, startup.StartupError, pierce.PierceError, evaluator.EvaluatorError, optimise.OptimiseError,
            KeyError) as error:
        print(f"spawn-kick: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
