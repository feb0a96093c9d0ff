import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from spawn_kick import currents, ngspice, twoport

# WORST POINTS
# The allowance is least at ss, 1.2 V, -30 C, in every signoff run so far. At the band codes it is least
# at the low edge of each band, at ss, -30 C for the two lower bands and ss, 125 C for the top one.
WORST = ("ss", 1.2, -30)
WORST_AT_SUPPLY = (WORST, ("ss", 1.35, -30), ("ss", 1.65, 125))


def kit_header(process, vdd, temp):
    return [f".lib {currents.model_library('sky130A')} {process}", ".option klu", f".temp {temp}", f".param vdd={vdd}"]


def run_bench(root, folder, core, code=None, header=(), code_file=None, chirp=None):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    # Copies keep ngspice from finding the project's own build/ through the folder of an included file.
    for folder_name in ("benches", "models"):
        (folder / folder_name).mkdir()
    shutil.copy(root / "signoff/crystal.spice", folder / "models")
    shutil.copy(core, folder / "models/core.spice")
    shutil.copy(chirp or root / "tests/cases/chirp_gen_open.spice", folder / "models/chirp_gen.spice")
    deck = (root / "benches/rn.sp").read_text().splitlines()
    supply = [] if any(line.startswith(".param vdd=") for line in header) else [".param vdd=1.5"]
    lines = [deck[0], *header, *supply, ".include ../models/crystal.spice", ".include ../models/core.spice",
             ".include ../models/chirp_gen.spice"]
    (folder / "benches/rn.sp").write_text("\n".join(lines + deck[1:]) + "\n")
    # Without the HSPICE-compatible mode ngspice takes minutes over the kit's parameterised subcircuits.
    (folder / "benches/.spiceinit").write_text(ngspice.SPICEINIT)
    if code is not None:
        (folder / "build/spice").mkdir(parents=True)
        (folder / "build/spice/xo_core_code.spice").write_text(
            twoport.code_parameters(code) + "\n")
    elif code_file is not None:
        (folder / "build/spice").mkdir(parents=True)
        shutil.copy(code_file, folder / "build/spice/xo_core_code.spice")
    done = subprocess.run(["ngspice", "-b", "rn.sp"], cwd=folder / "benches", capture_output=True, text=True)
    return done.stdout + done.stderr


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(-?[\d.]+e[-+]\d+)\s*$", text)}


def test_rn_bench_matches_equation_2_at_1_ms(root, tmp_path):
    # Equation (2) at gm = 1 mS, C1 = C2 = 12 pF, C3 = 2 pF and 39.25 MHz:
    # omega^2 (C1 C2 + C2 C3 + C3 C1)^2 = 6.0822e16 * (192e-24)^2 = 2.2421e-27, (gm C3)^2 = 4e-30,
    # so R_N = -1e-3 * 144e-24 / 2.2461e-27 = -64.11 Ohm, and the allowance is 6.411.
    out = run_bench(root, tmp_path, root / "tests/cases/xo_core_linear.spice", 64)
    values = figures(out)
    assert values["rn_ohm"] == pytest.approx(-64.11, rel=0.01)
    assert values["allowance"] == pytest.approx(6.411, rel=0.01)
    assert values["allowance_supply"] == pytest.approx(6.411, rel=0.01)


def test_rn_bench_without_the_code_file_prints_no_allowance(root, tmp_path):
    out = run_bench(root, tmp_path, root / "tests/cases/xo_core_linear.spice")
    assert re.search(r"(?i)error|can't|cannot|not found", out)
    assert "allowance" not in figures(out)


def test_merged_and_reduced_extractions_give_the_flat_figures(root, tmp_path):
    # All three netlists come from the same Magic extraction of the built layout: one with every finger
    # a device, one with the fingers merged, and the signed-off one with the inner wiring nodes eliminated.
    flat = root / "build/pex/xo_core.flat.spice"
    merged, reduced = root / "build/pex/xo_core.merged.spice", root / "build/pex/xo_core.spice"
    assert flat.exists() and merged.exists() and reduced.exists(), "run make build first"
    (tmp_path / "flat.spice").write_text(
        re.sub(r"(?m)^(\.subckt|\.ends) xo_core_flat\b", r"\1 xo_core", flat.read_text()))
    code = 64
    results = []
    for name, core in (("flat", tmp_path / "flat.spice"), ("merged", merged), ("reduced", reduced)):
        (tmp_path / name).mkdir()
        results.append(figures(run_bench(root, tmp_path / name, core, code, kit_header("ss", 1.5, -30),
                                         chirp=root / "build/spice/chirp_gen.spice")))
    for figure in ("rn_ohm", "rn_nrb_ohm", "rn_low_ohm", "rn_high_ohm", "xn_ohm"):
        assert results[1][figure] == pytest.approx(results[0][figure], rel=0.01)
        assert results[2][figure] == pytest.approx(results[1][figure], rel=1e-3)


def test_signed_off_extraction_agrees_with_signoffs_own_at_the_worst_points(root, tmp_path):
    # signoff extracts the layout with wire resistance when the cell has no netlist of the project's own.
    assert shutil.which("signoff"), "signoff is not on PATH"
    merged = root / "build/pex/xo_core.spice"
    assert merged.exists(), "run make build first"
    config = (root / "signoff/quickstart_xo.toml").read_text()
    own = 'extracted = "build/pex/xo_core.spice"'
    assert own in config
    (tmp_path / "rc.toml").write_text(config.replace(own, 'parasitics = "rc"'))
    done = subprocess.run(["signoff", "extract", str(tmp_path / "rc.toml"), "xo_core"], cwd=root,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    theirs = root / "build/extracted/xo_core.spice"
    assert "Rw" in theirs.read_text(), "signoff's netlist holds no wire resistance"

    def run(job):
        (name, core), point = job
        folder = tmp_path / f"{name}_{point[0]}_{point[1]}_{point[2]}"
        folder.mkdir()
        return figures(run_bench(root, folder, core, header=kit_header(*point),
                                 code_file=root / "build/spice/xo_core_code.spice",
                                 chirp=root / "build/spice/chirp_gen.spice"))

    jobs = [(netlist, point) for point in WORST_AT_SUPPLY for netlist in (("signoff", theirs), ("merged", merged))]
    with ThreadPoolExecutor(len(os.sched_getaffinity(0))) as pool:
        results = {(netlist[0], point): found for (netlist, point), found in zip(jobs, pool.map(run, jobs))}
    for figure in ("allowance", "allowance_supply", "rn_nrb_ohm"):
        assert results["merged", WORST][figure] == pytest.approx(results["signoff", WORST][figure], rel=0.02), figure

    # The band codes hold on signoff's extraction too, at each band's worst point.
    for point in WORST_AT_SUPPLY:
        assert results["signoff", point]["allowance_supply"] >= 5, point
