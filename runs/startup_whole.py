import argparse
import resource
import shutil
import subprocess
from pathlib import Path

import numpy as np

from spawn_kick import currents, decks, ngspice, sizing, spec, startup

ROOT = Path(__file__).resolve().parent.parent

# PIECES
# The first piece runs the chirp window to just after the drivers let go, the second on past the nrb_en
# drop. Times are on the deck's clock, on which ci_en rises at 1 us.
RISE_AT = 1e-6
PIECES = (("window", 43e-6, 100e-12), ("growth", 260e-6, 500e-12))

# Figures of the startup bench's reading that the record keeps.
RECORDED = ("t_start_us", "t_start_im_us", "im_cross_ua", "im_window_ua", "im_kept", "drive_peak_uw", "a_drop_ratio")

# Levels of i_M that split the start-up for the note.
SPLIT_CURRENT = 1e-3


def deck(point, library, piece_end, max_step, time_begin, im_start):
    title, _, body = (ROOT / "runs/startup_whole.sp").read_text().partition("\n")
    body = body.replace(".include wake.cir\n", (ROOT / "benches/wake.cir").read_text())
    text = "\n".join([title, f".param time_begin={time_begin:.12g} piece_end={piece_end:.12g} "
                             f"max_step={max_step:.12g} im_start={im_start:.12g}", body])
    includes = [ROOT / "signoff/crystal.spice", ROOT / "build/pex/xo_core.spice", ROOT / "build/spice/chirp_gen.spice"]
    return ngspice.Deck("piece", decks.with_point(text, library, point.process, point.temp, point.vdd, includes),
                        ("im_last_a", "t_last_s", "t_ci_us", "nrb_delay_us"))


def run_pieces(folder, point, library):
    (folder / "build/spice").mkdir(parents=True)
    shutil.copy(ROOT / "build/spice/xo_core_code.spice", folder / "build/spice/xo_core_code.spice")
    time_begin, im_start, state = 0.0, 0.0, ""
    for index, (name, end, step) in enumerate(PIECES):
        work = folder / f"{index}_{name}"
        work.mkdir()
        (work / ".spiceinit").write_text(ngspice.SPICEINIT)
        (work / "piece_start.ic").write_text(state or "* the first piece starts from the op\n")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        found = ngspice.run_in(deck(point, library, end, step, time_begin, im_start), work)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
        print(f"piece {name}: to {found['t_last_s'] * 1e6:.3f} us, step limit {step * 1e12:g} ps, "
              f"{cpu:.1f} s of CPU", flush=True)
        time_begin, im_start = found["t_last_s"], found["im_last_a"]
        state = (work / "piece.ic").read_text()


def waveforms(folder):
    """Time on the deck's clock, Out and i_M over both pieces, the second piece's first point dropped."""
    times, outs, currents_ = [], [], []
    offset = 0.0
    for index, (name, end, _) in enumerate(PIECES):
        time, out, motional = startup.read_waveforms(folder / f"{index}_{name}/piece.txt")
        if index:
            time, out, motional = time[1:], out[1:], motional[1:]
        times.append(time + offset)
        outs.append(out)
        currents_.append(motional)
        offset = times[-1][-1]
    return np.concatenate(times), np.concatenate(outs), np.concatenate(currents_)


def main():
    parser = argparse.ArgumentParser(prog="runs/startup_whole.py")
    parser.add_argument("--read", action="store_true", help="read the last run in the folder again")
    parser.add_argument("--out", default=ROOT / "build/startup-whole", type=Path, help="the run folder")
    parser.add_argument("--record", default=ROOT / "runs/startup-whole.csv", type=Path)
    parser.add_argument("--short", type=Path, help="a startup bench run folder at the same point, compared part by part")
    arguments = parser.parse_args()
    folder = arguments.out.resolve()
    sizes = sizing.load(ROOT / "design/sizing.toml")
    limits = spec.load_limits(ROOT / "signoff/quickstart_xo.limits.toml")
    crystal = spec.load_crystal(ROOT / "signoff/crystal.spice")
    typical = limits.corner("tt")
    point = currents.Point(typical.process, typical.vdd, typical.temp)
    if arguments.read:
        commit = (folder / "commit").read_text().strip()
    else:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        (folder / "commit").write_text(commit + "\n")
        print(f"commit {commit}, point {point}", flush=True)
        run_pieces(folder, point, currents.model_library(sizes.kit))

    # FIGURES
    # The same reading of the waveforms as the startup bench's, against the power bench's steady state.
    time, out, motional = waveforms(folder)
    printed = startup.deck_figures((folder / f"0_{PIECES[0][0]}/piece.log").read_text())
    t_ci, nrb_delay = printed["t_ci_us"], printed["nrb_delay_us"]
    deck_figures = {"time_begin_us": -RISE_AT * 1e6, "t_ci_us": t_ci, "nrb_delay_us": nrb_delay, "rail_v": point.vdd}
    steady = startup.steady_at(startup.steady_rows(ROOT / "doc/xo_core_power.csv"), point.process, point.vdd,
                               point.temp)
    found = startup.figures(time, out, motional, deck_figures, steady, crystal)
    for name, value in sorted(found.items()):
        print(f"{name} = {value:.6g}")

    # SPLIT
    period = 1 / crystal.fosc
    at_crystal = startup.envelope(time - RISE_AT, motional, period)
    at_out = startup.envelope(time - RISE_AT, out, period)
    window = at_crystal.end <= t_ci * 1e-6
    span = max(1, round(startup.SMOOTHING / period))
    means = np.convolve(at_crystal.amplitude, np.ones(span) / span, mode="valid")
    ends = at_crystal.end[span - 1:]
    crossing = ends[np.argmax(np.where(ends <= t_ci * 1e-6, means, 0))]
    after = (ends > t_ci * 1e-6) & (ends < t_ci * 1e-6 + 20e-6)
    least = np.argmin(np.where(after, means, np.inf))
    reach = startup.first_reach(at_crystal, SPLIT_CURRENT, t_ci * 1e-6)
    print(f"largest 1 us mean of |i_M| before t_CI ends at {crossing * 1e6:.2f} us")
    print(f"least 1 us mean of |i_M| after t_CI: {means[least] * 1e6:.2f} uA, ending at {ends[least] * 1e6:.2f} us")
    print(f"|i_M| first reaches {SPLIT_CURRENT * 1e3:g} mA at {reach * 1e6 if reach else float('nan'):.2f} us")
    last = at_out.end > at_out.end[-1] - 2e-6
    print(f"last 2 us: Out {np.mean(at_out.amplitude[last]) * 1e3:.1f} mV, |i_M| "
          f"{np.mean(at_crystal.amplitude[last]) * 1e6:.1f} uA, at {at_out.end[-1] * 1e6:.1f} us from the rise of ci_en")
    print(f"steady state of the power bench: {steady.a_ss_v * 1e3:.1f} mV, {steady.im_ss_ua:.1f} uA")

    # RECORD
    record = {name: found[name] for name in RECORDED if name in found}
    record.update({"t_crossing_us": crossing * 1e6, "im_least_after_ci_ua": means[least] * 1e6,
                   "t_least_after_ci_us": ends[least] * 1e6, "t_one_ma_us": reach * 1e6 if reach else float("nan"),
                   "a_last_v": float(np.mean(at_out.amplitude[last])),
                   "im_last_ua": float(np.mean(at_crystal.amplitude[last])) * 1e6})
    startup.write_record(arguments.record, f"runs/startup_whole.py on commit {commit}", record)
    print(f"record in {arguments.record}")
    if arguments.short:
        compare(arguments.short, at_crystal, at_out, crystal)


def compare(folder, at_crystal, at_out, crystal):
    """The short form's envelope against the whole transient's, at the same times from the rise of ci_en."""
    log = (folder / "run.log").read_text()
    printed = startup.deck_figures(log)
    ladder = startup.ladders(log)
    steady = startup.steady_from_ladder(ladder[1], crystal)
    time, out, motional = startup.read_waveforms(folder / "startup.txt")
    begin, drop = printed["time_begin_us"] * 1e-6, printed["nrb_delay_us"] * 1e-6
    short_crystal = startup.envelope(time + begin, motional, 1 / crystal.fosc)
    short_out = startup.envelope(time + begin, out, 1 / crystal.fosc)
    times, currents, outs = startup.continued(short_crystal, ladder, drop, crystal)
    found = startup.figures(time, out, motional, printed, steady, crystal, ladder)
    print(f"short form: {folder}, steady {steady.im_ss_ua:.1f} uA and {steady.a_ss_v * 1e3:.1f} mV from its ladder")

    # TRANSIENT PART
    print("time (us)  |i_M| whole  short (uA)   Out whole  short (mV)")
    for moment in (30e-6, 39e-6, 41e-6, 43e-6, 45e-6, 47e-6, 49e-6, 51e-6):
        whole = np.interp(moment, at_crystal.end, at_crystal.amplitude)
        short = np.interp(moment, short_crystal.end, short_crystal.amplitude)
        print(f"{moment * 1e6:9.1f}  {whole * 1e6:11.1f}  {short * 1e6:10.1f}   "
              f"{np.interp(moment, at_out.end, at_out.amplitude) * 1e3:9.1f}  "
              f"{np.interp(moment, short_out.end, short_out.amplitude) * 1e3:10.1f}")

    # LADDER PART
    # From the hand-over on, the time each takes to reach the same currents.
    start_time, start_current = times[0], currents[0]
    whole_at_start = np.interp(start_time, at_crystal.end, at_crystal.amplitude)
    print(f"hand-over at {start_time * 1e6:.2f} us: short {start_current * 1e6:.1f} uA, whole "
          f"{whole_at_start * 1e6:.1f} uA")
    later = at_crystal.end > start_time
    for level in (0.3e-3, 1e-3, 2e-3, 3e-3, 0.9 * steady.im_ss_ua * 1e-6):
        short_time = np.interp(level, currents, times) if currents[-1] >= level else float("nan")
        reached = np.flatnonzero(at_crystal.amplitude[later] >= level)
        whole_time = at_crystal.end[later][reached[0]] if reached.size else float("nan")
        print(f"|i_M| {level * 1e6:7.1f} uA: short {short_time * 1e6:7.2f} us, whole {whole_time * 1e6:7.2f} us")
    for name in ("t_start_us", "t_start_im_us", "im_cross_ua", "im_window_ua", "im_settled_ua"):
        print(f"short form {name} = {found.get(name, float('nan')):.6g}")


if __name__ == "__main__":
    main()
