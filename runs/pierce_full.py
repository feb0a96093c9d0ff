import argparse
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np

from spawn_kick import currents, decks, ngspice, pierce, power, sizing, spec

ROOT = Path(__file__).resolve().parent.parent

# The motional current may reach at most this much simulated time before the run gives up.
STOP_MOST = 3e-3

# The envelope is read over blocks of whole cycles, and its early rate over a span where i_M is still
# under 1% of the steady current.
BLOCK_CYCLES = 20
EARLY_SPAN = (20e-6, 200e-6)

# Fractions of the steady current where the envelope's own rate gives the core's |R_N|.
FRACTIONS = (0.1, 0.5, 0.8, 0.9)


def power_bench_at_default_code(folder):
    """The power bench with the default code in place of the band code."""
    text = (ROOT / "benches/power.sp").read_text()
    band = "{vdd*trim_low"
    if text.count(band) != 8:
        raise SystemExit(f"benches/power.sp: expected eight sources at {band}, found {text.count(band)}")
    bench = folder / "power_default_code.sp"
    bench.write_text(text.replace(band, "{vdd*trim_default"))
    return bench


def read_raw(path):
    """Time and i_M from an ngspice binary raw file that holds those two vectors."""
    data = Path(path).read_bytes()
    header, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise SystemExit(f"{path}: not a binary raw file")
    lines = header.decode().splitlines()
    variables = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
    if variables != 2:
        raise SystemExit(f"{path}: holds {variables} vectors, not time and i_M")
    values = np.frombuffer(body, dtype="<f8", count=points * variables).reshape(points, variables)
    return values[:, 0], values[:, 1]


def envelope(time, current, period):
    """Block centres and the amplitude of i_M over each block, from its time-weighted RMS."""
    edges = np.arange(0, time[-1], BLOCK_CYCLES * period)
    square = np.concatenate([[0], np.cumsum(np.diff(time) * (current[1:] ** 2 + current[:-1] ** 2) / 2)])
    integral = np.interp(edges, time, square)
    amplitude = np.sqrt(2 * np.diff(integral) / np.diff(edges))
    return (edges[1:] + edges[:-1]) / 2, amplitude


def crossing(centres, amplitude, level):
    """The time the envelope first reaches level, interpolated in its logarithm between blocks."""
    above = np.nonzero(amplitude >= level)[0]
    if not len(above) or above[0] == 0:
        raise SystemExit(f"the envelope never crosses {level:g} A from below")
    index = above[0]
    low, high = math.log(amplitude[index - 1]), math.log(amplitude[index])
    return centres[index - 1] + (math.log(level) - low) / (high - low) * (centres[index] - centres[index - 1])


def logged(folder, deck):
    """The figures of a deck that ran before, read again from its log."""
    logs = list(folder.glob(f"worker*/{deck.name}.log"))
    if len(logs) != 1:
        raise SystemExit(f"{folder}: holds {len(logs)} logs of {deck.name}, not one")
    return ngspice.read_figures(logs[0].read_text(), deck, log=logs[0])


def main():
    parser = argparse.ArgumentParser(prog="runs/pierce_full.py")
    parser.add_argument("--read", action="store_true", help="read the last run in build/pierce-full again")
    arguments = parser.parse_args()
    folder = (ROOT / "build/pierce-full").resolve()
    if not arguments.read:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        print(f"commit {commit}")

    sizes = sizing.load(ROOT / "design/sizing.toml")
    limits = spec.load_limits(ROOT / "signoff/quickstart_xo.limits.toml")
    crystal_path = ROOT / "signoff/crystal.spice"
    crystal = spec.load_crystal(crystal_path)
    typical = limits.corner("tt")
    point = currents.Point(typical.process, typical.vdd, typical.temp)
    library = currents.model_library(sizes.kit)
    core, chirp = ROOT / "build/pex/xo_core.spice", ROOT / "build/spice/chirp_gen.spice"

    # BENCHES AT THE POINT
    # The pierce bench also writes the op of every node, from which the full run starts.
    benches = [pierce.deck(point, ROOT / "benches/pierce.sp", library, [crystal_path, core]),
               pierce.rn_deck(point, ROOT / "benches/rn.sp", library, crystal_path, core, folder / "benches"),
               power.deck(point, power_bench_at_default_code(folder), library, [crystal_path, core, chirp])]
    if arguments.read:
        figures, rn, steady = (logged(folder / "benches", deck) for deck in benches)
    else:
        batch = ngspice.run(benches, folder / "benches", jobs=2)
        figures, rn, steady = batch.figures
        print(f"benches: {batch.cpu_s:.1f} s of CPU")
    result = pierce.startup(point, crystal, figures["growth_per_s"], rn["rn_ohm"])
    target = 0.9 * steady["im_ss_ua"] * 1e-6
    print("\n".join(pierce.summary(result)))
    print(f"steady i_M at the default code {steady['im_ss_ua']:.6g} uA, 90% {target * 1e6:.6g} uA")

    # FULL RUN
    title, _, body = (ROOT / "runs/pierce_full.sp").read_text().partition("\n")
    text = "\n".join([title, f".param im_start={result.start_a:.6g} im_target={target:.6g} stop_most={STOP_MOST:g}",
                      body])
    full = ngspice.Deck("pierce_full", decks.with_point(text, library, point.process, point.temp, point.vdd,
                                                       [crystal_path, core]),
                        ("t_target_s", "t_end_s", "im_end_a"))
    work = folder / "full/worker0"
    if arguments.read:
        found = logged(folder / "full", full)
    else:
        operating = list((folder / "benches").glob(f"worker*/{pierce.OP_FILE}"))
        if len(operating) != 1:
            raise SystemExit(f"the pierce bench left {len(operating)} files {pierce.OP_FILE}, not one")
        work.mkdir(parents=True)
        shutil.copy(operating[0], work / pierce.OP_FILE)
        run = ngspice.run([full], folder / "full", jobs=1)
        found = run.figures[0]
        print(f"full run: {run.cpu_s:.1f} s of CPU")

    # ENVELOPE
    period = 1 / crystal.fosc
    time, current = read_raw(work / "pierce_full.raw")
    centres, amplitude = envelope(time, current, period)
    early = (centres >= EARLY_SPAN[0]) & (centres <= EARLY_SPAN[1])
    slope, intercept = np.polyfit(centres[early], np.log(amplitude[early]), 1)
    t_target = crossing(centres, amplitude, target)
    t_final = crossing(centres, amplitude, result.final_a)
    t_linear = pierce.extrapolate(result.growth_measured, result.start_a, target)
    rate = np.gradient(np.log(amplitude), centres)

    print(f"point {point}, code {sizes.default_code}, deck {work / 'pierce_full.sp'}, {len(time)} time points to "
          f"{found['t_end_s'] * 1e6:.1f} us")
    print(f"start {result.start_a * 1e9:.4g} nA; the early envelope from {EARLY_SPAN[0] * 1e6:g} to "
          f"{EARLY_SPAN[1] * 1e6:g} us grows at {slope:.5g} 1/s and points back to {math.exp(intercept) * 1e9:.4g} nA "
          f"at t = 0")
    print(f"to 90% of the steady current, {target * 1e6:.6g} uA: {t_target * 1e6:.2f} us from the envelope, "
          f"{found['t_target_s'] * 1e6:.2f} us where i_M itself first reaches it, "
          f"{t_linear * 1e6:.2f} us extrapolated from the pierce bench's growth")
    print(f"to equation (1)'s end, {result.final_a * 1e6:.6g} uA: {t_final * 1e6:.2f} us from the envelope, "
          f"{result.t_extrapolated * 1e6:.2f} us extrapolated, {result.t_equation * 1e6:.2f} us from equation (1) "
          f"with the rn bench's |R_N|")
    for fraction in FRACTIONS:
        when = crossing(centres, amplitude, fraction * steady["im_ss_ua"] * 1e-6)
        local = float(np.interp(when, centres, rate))
        print(f"at {fraction:.0%} of the steady current, {when * 1e6:.2f} us: the envelope grows at {local:.5g} 1/s, "
              f"|R_N| = R_M + 2 L_M rate = {crystal.rm + 2 * crystal.lm * local:.4g} Ohm")
    print(f"last block's amplitude {amplitude[-1] * 1e6:.6g} uA at {centres[-1] * 1e6:.1f} us, "
          f"{amplitude[-1] / (steady['im_ss_ua'] * 1e-6):.4f} of the power bench's steady current")


if __name__ == "__main__":
    main()
