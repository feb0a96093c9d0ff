import argparse
import resource
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from spawn_kick import currents, decks, ngspice, sizing, spec, startup

ROOT = Path(__file__).resolve().parent.parent

# The ladder's first line in the bench's control block, where the window study stops.
LADDER_MARK = "* The ladder starts at the motional current"
SETTLE_LINE = ".param settle = 8u\n"
TRTOL_LINE = "      option trtol = 20\n"
STEP_LINE = "let window_step = period / 48\n"


def window_deck(point, library, max_step, trtol, settle):
    """The startup bench's sweep start and chirp window alone, with its step control set."""
    circuit = (ROOT / "benches/startup.cir").read_text()
    control = (ROOT / "benches/startup.control").read_text()
    for text, line, where in ((circuit, SETTLE_LINE, "startup.cir"), (control, TRTOL_LINE, "startup.control"),
                              (control, STEP_LINE, "startup.control"), (control, LADDER_MARK, "startup.control")):
        if text.count(line) != 1:
            raise SystemExit(f"benches/{where}: expected the line '{line.strip()}' once")
    circuit = circuit.replace(SETTLE_LINE, f".param settle = {settle:g}\n")
    control = control.replace(TRTOL_LINE, f"      option trtol = {trtol or 7:g}\n")
    control = control.replace(STEP_LINE, f"let window_step = {max_step:.6g}\n")
    control = control[:control.index(LADDER_MARK)] + "  end\nend\n"
    circuit = circuit.replace(".include wake.cir\n", (ROOT / "benches/wake.cir").read_text())
    bench = (ROOT / "benches/startup.sp").read_text()
    text = bench.replace(".include startup.cir\n", circuit).replace(".include startup.control\n", control)
    includes = [ROOT / "signoff/crystal.spice", ROOT / "build/pex/xo_core.spice", ROOT / "build/spice/chirp_gen.spice"]
    return decks.with_point(text, library, point.process, point.temp, point.vdd, includes)


def one(folder, point, library, max_step, trtol, settle, crystal, steady, read=False):
    name = f"{point.process}_{point.vdd:g}_{point.temp:g}_{max_step * 1e12:.0f}ps_trtol{trtol or 7:g}"
    work = folder / name / "worker0"
    if read:
        return name, window_figures(work, crystal, steady), None
    work.mkdir(parents=True)
    (work / ".spiceinit").write_text(ngspice.SPICEINIT)
    (folder / name / "build/spice").mkdir(parents=True)
    shutil.copy(ROOT / "build/spice/xo_core_code.spice", folder / name / "build/spice/xo_core_code.spice")
    (work / "window.sp").write_text(window_deck(point, library, max_step, trtol, settle))
    (folder / name / "commit").write_text(commit_of() + "\n")
    process = subprocess.Popen(["ngspice", "-b", "window.sp"], cwd=work, stdout=open(work / "window.log", "w"),
                               stderr=subprocess.STDOUT)
    _, status, usage = __import__("os").wait4(process.pid, 0)
    if status:
        raise SystemExit(f"{name}: ngspice failed, log {work / 'window.log'}")
    return name, window_figures(work, crystal, steady), usage.ru_utime + usage.ru_stime


def window_figures(work, crystal, steady):
    printed = startup.deck_figures((work / "window.log").read_text())
    return startup.figures(*startup.read_waveforms(work / "startup.txt"), printed, steady, crystal)


def commit_of():
    return subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                          check=True).stdout.strip()


def main():
    parser = argparse.ArgumentParser(prog="runs/startup_window.py")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--step", action="append", type=float, required=True, help="step limit in ps, repeatable")
    parser.add_argument("--trtol", type=float, default=0, help="ngspice's trtol, 0 for its default")
    parser.add_argument("--settle", type=float, default=1e-6, help="time run past t_CI")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", type=Path, default=ROOT / "build/startup-window")
    parser.add_argument("--read", action="store_true", help="read the runs in the folder again")
    parser.add_argument("--record", type=Path, help="write the first step's window figures here")
    arguments = parser.parse_args()
    limits = spec.load_limits(ROOT / "signoff/quickstart_xo.limits.toml")
    corner = limits.corner(arguments.corner)
    point = currents.Point(corner.process, arguments.vdd or corner.vdd,
                           corner.temp if arguments.temp is None else arguments.temp)
    crystal = spec.load_crystal(ROOT / "signoff/crystal.spice")
    steady = startup.steady_at(startup.steady_rows(ROOT / "doc/xo_core_power.csv"), point.process, point.vdd, point.temp)
    library = currents.model_library(sizing.load(ROOT / "design/sizing.toml").kit)
    folder = arguments.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    commit = commit_of()
    print(f"commit {commit}, {point}, trtol {arguments.trtol or 'default'}", flush=True)
    with ThreadPoolExecutor(arguments.jobs) as pool:
        runs = [pool.submit(one, folder, point, library, step * 1e-12, arguments.trtol, arguments.settle, crystal,
                            steady, arguments.read) for step in arguments.step]
        results = [run.result() for run in runs]
    for name, found, cpu in results:
        cost = "" if cpu is None else f", {cpu:.1f} s of CPU"
        print(f"{name}: im_cross_ua {found['im_cross_ua']:.2f}, im_window_ua {found['im_window_ua']:.2f}, "
              f"im_kept {found['im_kept']:.4f}{cost}", flush=True)
    if arguments.record:
        name, found, _ = results[0]
        record = {key: found[key] for key in ("im_cross_ua", "im_window_ua", "im_kept")}
        source = (folder / name / "commit").read_text().strip() if (folder / name / "commit").exists() else commit
        startup.write_record(arguments.record, f"runs/startup_window.py, run {name} on commit {source}", record)
        print(f"record in {arguments.record}")


if __name__ == "__main__":
    main()
