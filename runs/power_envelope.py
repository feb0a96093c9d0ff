import argparse
import shutil
import subprocess
from pathlib import Path

from spawn_kick import currents, ngspice, power, sizing, spec

ROOT = Path(__file__).resolve().parent.parent


def commit():
    def git(*words):
        return subprocess.run(["git", "-C", str(ROOT), *words], capture_output=True, text=True, check=True).stdout

    head = git("rev-parse", "--short", "HEAD").strip()
    return f"{head} with uncommitted changes" if git("status", "--porcelain").strip() else head


def main():
    parser = argparse.ArgumentParser(prog="runs/power_envelope.py")
    parser.add_argument("--out", default=ROOT / "build/power-envelope", type=Path, help="the run folder")
    parser.add_argument("--record", default=ROOT / power.ENVELOPE_RECORD, type=Path)
    arguments = parser.parse_args()
    folder = arguments.out.resolve()
    core, chirp = ROOT / "build/pex/xo_core.spice", ROOT / "build/spice/chirp_gen.spice"
    code = ROOT / "build/spice/xo_core_code.spice"
    missing = [path for path in (core, chirp, code) if not path.exists()]
    if missing:
        raise SystemExit(f"{missing[0]} is missing: run make build first")
    if folder.exists():
        shutil.rmtree(folder)

    # The benches include ../build/spice/xo_core_code.spice from their worker folder.
    (folder / "build/spice").mkdir(parents=True)
    shutil.copy(code, folder / "build/spice/xo_core_code.spice")

    # The sources are hashed before the run, so that an edit made while it runs leaves the record stale.
    digest = power.envelope_digest(ROOT)
    source = commit()
    typical = spec.load_limits(ROOT / "signoff/quickstart_xo.limits.toml").corner("tt")
    point = currents.Point(typical.process, typical.vdd, typical.temp)
    library = currents.model_library(sizing.load(ROOT / "design/sizing.toml").kit)
    crystal = spec.load_crystal(ROOT / "signoff/crystal.spice")
    includes = [ROOT / "signoff/crystal.spice", core, chirp]
    print(f"commit {source}, {point}", flush=True)

    # POWER BENCH WITH PROBES
    bench = ngspice.run([power.deck(point, ROOT / "benches/power.sp", library, includes, True)], folder, 1)
    figures = bench.figures[0]
    print(f"power bench: im_ss_ua {figures['im_ss_ua']:.6g}, {bench.cpu_s:.1f} s of CPU", flush=True)

    # ENVELOPE RUNS
    envelopes = ngspice.run(power.envelope_decks(point, ROOT / "benches/envelope.sp", library, includes, figures),
                            folder, 1)
    found = {name: figures[name] for name in ("im_ss_ua", *(probe for *_, probe in power.ENVELOPE_STARTS))}
    for (name, fraction, probe), run in zip(power.ENVELOPE_STARTS, envelopes.figures):
        found[f"growth_{name}_per_s"] = run["growth_per_s"]
        expected = power.growth_expected(figures[probe], crystal)
        print(f"start at {fraction:g} of the steady current: growth {run['growth_per_s']:.6g} 1/s, "
              f"{probe} {figures[probe]:.6g} Ohm gives {expected:.6g} 1/s")
    found.update({"power_cpu_s": bench.cpu_s, "envelope_cpu_s": envelopes.cpu_s})
    print(f"envelope runs: {envelopes.cpu_s:.1f} s of CPU")

    # RECORD
    power.write_envelope_record(arguments.record, source, found, digest)
    print(f"record in {arguments.record}")


if __name__ == "__main__":
    main()
