import argparse
import shutil
import subprocess
from pathlib import Path

from spawn_kick import chirp, currents, sizing, spec

ROOT = Path(__file__).resolve().parent.parent


def commit():
    def git(*words):
        return subprocess.run(["git", "-C", str(ROOT), *words], capture_output=True, text=True, check=True).stdout

    head = git("rev-parse", "--short", "HEAD").strip()
    return f"{head} with uncommitted changes" if git("status", "--porcelain").strip() else head


def main():
    parser = argparse.ArgumentParser(prog="runs/chirp_long.py")
    parser.add_argument("--out", default=ROOT / "build/chirp-long", type=Path, help="the run folder")
    parser.add_argument("--record", default=ROOT / chirp.RECORD, type=Path)
    arguments = parser.parse_args()
    folder = arguments.out.resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # The sources are hashed before the run, so that an edit made while it runs leaves the record stale.
    digest = chirp.sources_digest(ROOT)
    source = commit()
    typical = spec.load_limits(ROOT / "signoff/quickstart_xo.limits.toml").corner("tt")
    library = currents.model_library(sizing.load(ROOT / "design/sizing.toml").kit)
    print(f"commit {source}, {typical.process}, {typical.vdd:g} V, {typical.temp:g} C", flush=True)

    # LONG FORM
    cell = chirp.write_cell(ROOT, folder / "chirp_gen.spice")
    found = chirp.long_form(folder / "long", cell, ROOT / "signoff/crystal.spice", library, typical)
    for name in chirp.RECORDED:
        print(f"{name} = {found[name]:.6g}")

    # RECORD
    chirp.write_record(arguments.record, source, found, digest)
    print(f"record in {arguments.record}")


if __name__ == "__main__":
    main()
