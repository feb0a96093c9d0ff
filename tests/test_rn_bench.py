import os
import re
import shutil
import subprocess

import pytest

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def run_bench(root, folder, core, code_bits=None, header=()):
    # Copies keep ngspice from finding the project's own build/ through the folder of an included file.
    for folder_name in ("benches", "models"):
        (folder / folder_name).mkdir()
    shutil.copy(root / "signoff/crystal.spice", folder / "models")
    shutil.copy(core, folder / "models/core.spice")
    deck = (root / "benches/rn.sp").read_text().splitlines()
    lines = [deck[0], *header, ".param vdd=1.5", ".include ../models/crystal.spice", ".include ../models/core.spice"]
    (folder / "benches/rn.sp").write_text("\n".join(lines + deck[1:]) + "\n")
    # Without the HSPICE-compatible mode ngspice takes minutes over the kit's parameterised subcircuits.
    (folder / "benches/.spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    if code_bits is not None:
        (folder / "build/spice").mkdir(parents=True)
        (folder / "build/spice/xo_core_code.spice").write_text(
            "".join(f".param trim_default{bit}={value}\n.param trim_supply{bit}={value}\n" for bit, value in enumerate(code_bits)))
    done = subprocess.run(["ngspice", "-b", "rn.sp"], cwd=folder / "benches", capture_output=True, text=True, timeout=600)
    return done.stdout + done.stderr


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(-?[\d.]+e[-+]\d+)\s*$", text)}


def test_rn_bench_matches_equation_2_at_1_ms(root, tmp_path):
    # Equation (2) at gm = 1 mS, C1 = C2 = 12 pF, C3 = 2 pF and 39.25 MHz:
    # omega^2 (C1 C2 + C2 C3 + C3 C1)^2 = 6.0822e16 * (192e-24)^2 = 2.2421e-27, (gm C3)^2 = 4e-30,
    # so R_N = -1e-3 * 144e-24 / 2.2461e-27 = -64.11 Ohm, and the allowance is 6.411.
    out = run_bench(root, tmp_path, root / "tests/cases/xo_core_linear.spice", [0, 0, 0, 0, 0, 0, 1, 0])
    values = figures(out)
    assert values["rn_ohm"] == pytest.approx(-64.11, rel=0.01)
    assert values["allowance"] == pytest.approx(6.411, rel=0.01)
    assert values["allowance_supply"] == pytest.approx(6.411, rel=0.01)


def test_rn_bench_without_the_code_file_prints_no_allowance(root, tmp_path):
    out = run_bench(root, tmp_path, root / "tests/cases/xo_core_linear.spice")
    assert re.search(r"(?i)error|can't|cannot|not found", out)
    assert "allowance" not in figures(out)


def test_merged_extraction_gives_the_flat_figures(root, tmp_path):
    # Both netlists come from the same Magic extraction of the built layout, one with every finger a device.
    flat, merged = root / "build/pex/xo_core.flat.spice", root / "build/pex/xo_core.spice"
    assert flat.exists() and merged.exists(), "run make build first"
    models = [f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice ss", ".option klu", ".temp -30"]
    bits = [0, 0, 0, 0, 0, 0, 1, 0]
    results = []
    for name, core in (("flat", flat), ("merged", merged)):
        (tmp_path / name).mkdir()
        results.append(figures(run_bench(root, tmp_path / name, core, bits, models)))
    for figure in ("rn_ohm", "rn_nrb_ohm", "rn_supply_ohm"):
        assert results[1][figure] == pytest.approx(results[0][figure], rel=0.01)
