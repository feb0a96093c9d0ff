import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from spawn_kick import sizing

ROOT = Path(__file__).resolve().parent.parent

# Every ranged size at its greatest end gives the largest cell: the tallest row, the widest
# metal4 straps, nfet switches too long to sit under their inverters, the most NRB fingers
# and R1 at its most segments.
END = "greatest"


def left_out(folder, names):
    top = Path(folder) == ROOT
    return [name for name in names if name == "__pycache__"
            or top and (name in ("build", ".venv", ".git") or name.endswith(".egg-info"))]


@pytest.fixture(scope="module")
def far_end(tmp_path_factory):
    for tool in ("make", "magic", "signoff"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"

    copy = tmp_path_factory.mktemp("layout_ranges") / "copy"
    shutil.copytree(ROOT, copy, ignore=left_out)
    sizes = copy / "design/sizing.toml"
    ranges = sizing.load_ranges(copy / "design/ranges.toml")
    sizes.write_text(sizing.with_sizes(sizes.read_text(), ranges.ends(END)))
    sizing.check_ranges(sizing.load(sizes), ranges, sizes)

    layout = subprocess.run(["make", "layout", f"PYTHON={sys.executable}"], cwd=copy, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    if layout.returncode:
        return copy, layout, None
    checks = subprocess.run(["signoff", "run", "signoff/quickstart_xo.toml", "--only", "drc,lvs"], cwd=copy,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return copy, layout, checks


def test_magic_writes_the_gds_and_lef(far_end):
    copy, layout, _ = far_end
    log = copy / "build/magic/xo_core.log"
    assert layout.returncode == 0, layout.stdout[-3000:] + layout.stderr[-3000:]
    errors = [line for line in log.read_text().splitlines() if "error" in line.lower()]
    assert not errors, "\n".join(errors)
    assert (copy / "build/gds/xo_core.gds").stat().st_size > 0
    lef = (copy / "build/lef/xo_core.lef").read_text()
    assert "MACRO xo_core" in lef and "END xo_core" in lef


def test_signoff_drc_and_lvs_pass(far_end):
    copy, _, checks = far_end
    assert checks is not None, "the layout did not build"
    lines = checks.stdout.strip().splitlines()
    report = copy / "build/signoff/quickstart_xo/report.json"
    assert report.is_file(), checks.stdout[-3000:] + checks.stderr[-3000:]
    verdicts = json.loads(report.read_text())["checks"]
    for check in ("drc", "lvs"):
        assert check in verdicts, f"signoff's report has no {check}"
        assert verdicts[check]["status"] == "pass", json.dumps(verdicts[check]["items"], indent=1)[:3000]
    assert lines and lines[-1].startswith("SIGNOFF PARTIAL"), checks.stdout[-3000:]
