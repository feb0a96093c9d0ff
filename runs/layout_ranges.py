import argparse
import io
import json
import os
import re
import shutil
import subprocess
import sys
import tarfile
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from spawn_kick import sizing

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "runs/layout-ranges.md"
CONFIG = "signoff/quickstart_xo.toml"
CHECKS = ("drc", "lvs")
ENDS = ("least", "greatest")


@dataclass
class Case:
    name: str
    sizes: dict


@dataclass
class Result:
    case: Case
    built: bool
    verdicts: dict
    size: str
    build_s: float
    signoff_s: float
    problem: str = ""
    lef_equal: bool = False

    @property
    def passed(self):
        return self.built and all(self.verdicts.get(check) == "pass" for check in CHECKS) and not self.problem


# CASES
def cases(ranges, design):
    """The design, each ranged size alone at each end, and every size at one end together."""
    found = [Case("design", {})]
    for (name, key), span in ranges.devices.items():
        for end in ENDS:
            found.append(Case(f"{name}.{key} {end}", {f"xo_core.{name}.{key}": getattr(span, end)}))
    for end in ENDS:
        found.append(Case(f"nrb_fingers {end}", {"xo_core.nrb_fingers": int(getattr(ranges.nrb_fingers, end))}))

    # R1 keeps the design's body when its segments move, and its segments when its body moves.
    r1 = design.devices["r1"]
    body = r1.l * design.r1_segments
    for end in ENDS:
        segments = int(getattr(ranges.r1_segments, end))
        found.append(Case(f"r1.segments {end}", {"xo_core.r1.segments": segments,
                                                 "xo_core.r1.l": sizing.r1_length(body, segments, ranges.r1_body)}))
    for end in ENDS:
        length = sizing.r1_length(getattr(ranges.r1_body, end), design.r1_segments, ranges.r1_body)
        found.append(Case(f"r1.body {end}", {"xo_core.r1.l": length}))
    for end in ENDS:
        found.append(Case(f"all {end}", ranges.ends(end)))
    return found


def folder_name(case):
    return re.sub(r"[^a-z0-9]+", "_", case.name.lower()).strip("_")


def describe(sizes, design):
    if not sizes:
        return "as in design/sizing.toml"
    words = []
    for name, value in sizes.items():
        table = design
        for key in name.split("."):
            table = table[key]
        words.append(f"{name.removeprefix('xo_core.')} {value:g}" + (" (as designed)" if table == value else ""))
    return ", ".join(words)


# COPIES
def make_copy(commit, folder, sizes):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    archive = subprocess.run(["git", "archive", "--format=tar", commit], cwd=ROOT, capture_output=True, check=True)
    with tarfile.open(fileobj=io.BytesIO(archive.stdout)) as tar:
        tar.extractall(folder, filter="data")
    path = folder / "design/sizing.toml"
    text = sizing.with_sizes(path.read_text(), sizes)
    path.write_text(text)
    sizing.check_ranges(sizing.load(path), sizing.load_ranges(folder / "design/ranges.toml"), path)


def run(command, folder, log):
    started = time.monotonic()
    with open(log, "w") as out:
        status = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    return status, time.monotonic() - started


def judge(case, commit, work, python):
    folder = work / folder_name(case)
    make_copy(commit, folder, case.sizes)
    status, build_s = run(["make", "build", f"PYTHON={python}"], folder, folder / "build.log")
    if status:
        tail = (folder / "build.log").read_text().strip().splitlines()[-1:]
        return Result(case, False, {}, "", build_s, 0.0, f"make build failed: {' '.join(tail)}")
    lef = (folder / "build/lef/xo_core.lef").read_text()
    size = re.search(r"(?m)^\s*SIZE (\S+) BY (\S+) ;", lef)
    status, signoff_s = run(["signoff", "run", CONFIG, "--only", ",".join(CHECKS)], folder, folder / "signoff.log")
    result = Result(case, True, {}, f"{size.group(1)} by {size.group(2)}" if size else "no SIZE in the LEF",
                    build_s, signoff_s)
    last = (folder / "signoff.log").read_text().strip().splitlines()[-1:]
    report = folder / "build/signoff/quickstart_xo/report.json"
    if not report.is_file():
        result.problem = "signoff wrote no report.json"
        return result
    checks = json.loads(report.read_text()).get("checks", {})
    result.verdicts = {check: checks[check]["status"] if check in checks else "missing" for check in CHECKS}
    if status or not last or not last[0].startswith("SIGNOFF PARTIAL"):
        result.problem = f"signoff ended with {last[0] if last else 'nothing'} (exit {status})"
    result.lef_equal = lef == (folder / "lef/xo_core.lef").read_text()
    if case.name == "design" and not result.lef_equal:
        result.problem = "the built LEF differs from lef/xo_core.lef"
    return result


# RECORD
def record(results, commit, jobs, cores, wall_s):
    design = tomllib.loads(subprocess.run(["git", "show", f"{commit}:design/sizing.toml"], cwd=ROOT,
                                          capture_output=True, text=True, check=True).stdout)
    rows = ["| case | sizes (um, fingers, segments) | drc | lvs | cell (um) | build (s) | signoff (s) |",
            "| --- | --- | --- | --- | --- | --- | --- |"]
    for result in results:
        if result.built:
            drc, lvs = (result.verdicts.get(check, "not run") for check in CHECKS)
        else:
            drc = lvs = "not run"
        verdicts = f"{drc} | {lvs}"
        if result.problem:
            verdicts += f" ({result.problem})"
        rows.append(f"| {result.case.name} | {describe(result.case.sizes, design)} | {verdicts} | {result.size} "
                    f"| {result.build_s:.0f} | {result.signoff_s:.0f} |")
    failed = [result.case.name for result in results if not result.passed]
    built = next((result for result in results if result.case.name == "design"), None)
    summary = (f"All {len(results)} cases are clean in DRC and LVS." if not failed
               else f"{len(failed)} of {len(results)} cases fail: {', '.join(failed)}.")
    lef = ("The design's copy builds a LEF equal to `lef/xo_core.lef`." if built and built.lef_equal
           else "The design's copy did not give `lef/xo_core.lef` back.")
    lines = [
        "# Layout at the ends of the search ranges",
        "",
        f"Generated by `runs/layout_ranges.py` on commit {commit}. Do not edit; run the script again.",
        "",
        "Each case is a copy of the commit with `design/sizing.toml` changed as the case says, and every other "
        "size as the design has it. The ends come from `design/ranges.toml`. R1 keeps the design's body of "
        "l times segments when its segments move, and its segments when its body moves, with l on the 0.01 um "
        "grid. Each copy runs `make build` and then "
        f"`signoff run {CONFIG} --only {','.join(CHECKS)}`, whose report gives the verdicts. The cell's size "
        "is the LEF's. The times are wall-clock seconds.",
        "",
        *rows,
        "",
        f"{summary} {lef}",
        f"The cases ran {jobs} at a time on {cores} processors and took {wall_s:.0f} s in all.",
        "",
    ]
    RECORD.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description="Builds and signs off xo_core at the ends of its search ranges.")
    parser.add_argument("--work", type=Path, default=Path(tempfile.gettempdir()) / "layout_ranges",
                        help="folder for the copies; signoff looks for the locked files in its shared/")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", nargs="*", help="cases by their folder names, for a partial run without a record")
    parser.add_argument("--python", default=sys.executable, help="the Python with the tool's packages")
    arguments = parser.parse_args()

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout.strip()
    design = sizing.load(ROOT / "design/sizing.toml")
    ranges = sizing.load_ranges(ROOT / "design/ranges.toml")
    chosen = cases(ranges, design)
    if arguments.only:
        chosen = [case for case in chosen if folder_name(case) in arguments.only]
        if not chosen:
            sys.exit(f"no case is named {' or '.join(arguments.only)}")

    # The copies look for the locked files beside them, as the repository does.
    arguments.work.mkdir(parents=True, exist_ok=True)
    shutil.copytree(ROOT.parent / "shared", arguments.work / "shared", dirs_exist_ok=True)

    started = time.monotonic()
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda case: judge(case, commit, arguments.work, arguments.python), chosen))
    wall_s = time.monotonic() - started
    for result in results:
        verdicts = " ".join(f"{check} {verdict}" for check, verdict in result.verdicts.items())
        print(f"{result.case.name}: {verdicts or 'not run'} {result.problem} {result.size}, "
              f"{result.build_s:.0f} s and {result.signoff_s:.0f} s")
    if not arguments.only:
        record(results, commit, arguments.jobs, len(os.sched_getaffinity(0)), wall_s)
    return 0 if all(result.passed for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
