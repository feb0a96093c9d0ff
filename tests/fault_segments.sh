#!/usr/bin/env bash
set -euo pipefail

root=$(git rev-parse --show-toplevel)
cd "$root"
export PATH="$root/.venv/bin:$PATH"
work=build/trim_work
report=runs/trim-segments.md
jobs=3
bound=${BOUND:-0.1}
command="${BOUND:+BOUND=$BOUND }tests/fault_segments.sh"

test -s build/pex/xo_core.spice || { echo "build/pex/xo_core.spice is missing (run make build)" >&2; exit 2; }
[ build/pex/xo_core.spice -nt design/sizing.toml ] \
    || { echo "build/pex/xo_core.spice is older than design/sizing.toml (run make build)" >&2; exit 2; }
mkdir -p "$work"

# COPIES
# fingers[k] is halved by whole-number division, so segment 0 asks for 0 fingers. The sizes are written
# only when they change, so that make rebuilds a copy only when its sources are newer than its views.
for segment in 0 1 2 3 4 5 6 7; do
    copy="$work/segment$segment"
    rsync -a --delete --exclude /build/ --exclude /.venv/ --exclude /.git/ --exclude /design/sizing.toml \
        "$root/" "$copy/"
    python - design/sizing.toml "$copy/design/sizing.toml" "$segment" <<'PYTHON'
import re
import sys
from pathlib import Path

source, target, segment = Path(sys.argv[1]), Path(sys.argv[2]), int(sys.argv[3])
text = source.read_text()
pattern = re.compile(r"^fingers = \[([0-9, ]+)\]$", re.MULTILINE)
found = pattern.findall(text)
if len(found) != 1:
    sys.exit(f"{source}: needs one line 'fingers = [...]', has {len(found)}")
fingers = [int(word) for word in found[0].split(",")]
fingers[segment] //= 2
halved = pattern.sub(f"fingers = [{', '.join(map(str, fingers))}]", text)
if not target.is_file() or target.read_text() != halved:
    target.write_text(halved)
PYTHON
done

# BUILDS
# At most three builds at once. A copy that does not build is reported, not benched.
printf '%s\n' 0 1 2 3 4 5 6 7 | xargs -P "$jobs" -I{} sh -c \
    "make -C $work/segment{} build PYTHON=python > $work/segment{}.build.log 2>&1 \
     && echo built > $work/segment{}.status || echo failed > $work/segment{}.status"

# BENCH
netlists=(--netlist "design=build/pex/xo_core.spice")
for segment in 0 1 2 3 4 5 6 7; do
    if [ "$(cat "$work/segment$segment.status")" = built ]; then
        netlists+=(--netlist "segment$segment=$work/segment$segment/build/pex/xo_core.spice")
    fi
done
status=0
python -m spawn_kick trim --bound "$bound" "${netlists[@]}" --out "$work/segments.csv" --runs "$work/runs" \
    --jobs "$jobs" > "$work/segments.out" 2>&1 || status=$?
cat "$work/segments.out"
if [ "$status" -gt 1 ]; then
    echo "the trim bench did not run on every copy (exit $status)" >&2
    exit "$status"
fi

# REPORT
python - "$work" "$report" "$command" "$bound" <<'PYTHON'
import subprocess
import sys
from pathlib import Path

from spawn_kick import trim

work, report, command, bound = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3], float(sys.argv[4])
commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                        check=True).stdout.strip()
status = subprocess.run(["git", "status", "--short"], capture_output=True, text=True, check=True).stdout.splitlines()
changed = [line[3:] for line in status if line.strip() and not line.startswith("??")]
added = [line[3:] for line in status if line.startswith("??")]
rows = trim.read_csv(work / "segments.csv")
counts = next(line for line in (work / "segments.out").read_text().splitlines() if "ngspice run" in line)
runs = int(counts.split()[0])
cpu = float(counts.split(",")[1].split()[0])


def ideal(segment):
    """The least step of an ideal bank with the segment at half, on the LSB of the halved bank."""
    lost = 2 ** (segment - 1)
    return (1 - lost) * 255 / (255 - lost)


def lsb(value):
    """Three decimals, with no sign on a step that rounds to zero."""
    text = f"{value:.3f}"
    return "0.000" if text == "-0.000" else text


def built(name):
    return name == "design" or (work / f"{name}.status").read_text().strip() == "built"


def summary(name, segment=None):
    own = [row for row in rows if row.netlist == name]
    low = trim.worst(own)
    missed = trim.misses(own, bound)
    verdict = f"fails at {len(missed)} of {len(own)}" if missed else f"holds at all {len(own)}"
    at_bit = expected = ""
    if segment is not None:
        values = [1 + row.dnl[segment] for row in own]
        at_bit = f"{lsb(min(values))} to {lsb(max(values))}"
        expected = lsb(ideal(segment))
    return (f"| {name} | {lsb(low.step_least_lsb)} | {low.least_bit} | {low.process}, {low.vdd:g} V, {low.temp:g} C "
            f"| {at_bit} | {expected} | {verdict} |")


names = ["design", *(f"segment{segment}" for segment in range(8))]
names = [name for name in names if built(name)]
design = [row for row in rows if row.netlist == "design"]
missed = trim.misses(design, bound)
tree = ""
if changed:
    tree += f", with uncommitted changes to {', '.join(changed)}"
if added:
    tree += f" and the new files {', '.join(added)}"
lines = [
    "# Inv1 segments halved, against the trim bench",
    "",
    f"Generated by `{command}` on commit {commit}{tree}. Do not edit; run the script again.",
    "",
    "Each copy of the repository halves one segment's fingers in `design/sizing.toml`, builds every view with "
    "`make build`, and runs `benches/trim.sp` on its own extraction at the points of `spawn-kick trim`. "
    "The figure is the least step of the bank's gm at a major carry, in LSB of its span from code 0 to 255. "
    f"The row fails at a point where that step falls under {bound:g} LSB. In an ideal bank, segment k at half "
    "gives a step of (1 - 2^(k-1)) * 255 / (255 - 2^(k-1)) LSB into bit k, which is zero for segment 1 and "
    "negative above it, and every other carry steps by at least one LSB.",
    "",
    "| netlist | least step (LSB) | at bit | at | step into the halved bit | ideal | row |",
    "| --- | --- | --- | --- | --- | --- | --- |",
    summary("design"),
]
for segment in range(8):
    name = f"segment{segment}"
    if built(name):
        lines.append(summary(name, segment))
    else:
        log = (work / f"{name}.build.log").read_text().strip().splitlines()
        cause = next((line for line in log if line.startswith("spawn-kick:")), log[-1] if log else "no build log")
        lines.append(f"| {name} | not built | | | | | `{cause.strip()}` |")

lines += [
    "",
    f"The design keeps every carry step at {bound:g} LSB or more at {len(design) - len(missed)} of its "
    f"{len(design)} points.",
]
if built("segment1"):
    flat = max(abs(1 + row.dnl[1]) for row in rows if row.netlist == "segment1")
    lines.append(f"Segment 1 at half has the one finger of segment 0, and its step lies within {flat:.1e} LSB of "
                 "zero at every point, so the sign of that step carries no meaning.")
lines += [
    "",
    "## Least step at each point",
    "",
    "| point | " + " | ".join(names) + " |",
    "| --- | " + " | ".join("---" for _ in names) + " |",
]
for point in dict.fromkeys((row.process, row.vdd, row.temp) for row in design):
    found = {row.netlist: row for row in rows if (row.process, row.vdd, row.temp) == point}
    cells = [f"{lsb(found[name].step_least_lsb)} at bit {found[name].least_bit}" for name in names]
    lines.append(f"| {point[0]}, {point[1]:g} V, {point[2]:g} C | " + " | ".join(cells) + " |")
lines += [
    "",
    f"The bench took {counts.split(';')[0].strip()}, or {cpu / runs:.1f} s of CPU a run.",
]
report.write_text("\n".join(lines) + "\n")
print(f"report in {report}")
PYTHON
