import re
import resource
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from spawn_kick import chirp, currents, decks, ngspice, spec

ROOT = Path(__file__).resolve().parent.parent
CHIRP_FIGURES = ("i_off_ua", "f_start_mhz", "v_cross_v", "t_cross_us", "dfdt_mhz_us", "v_cnt_40_v", "f_end_mhz")
BOUND_LINE = re.compile(r"^f_end is the bound at ([-+\d.e]+) V", re.MULTILINE)
GRID_LINE = re.compile(r"^(?:grid|bisect) .*$", re.MULTILINE)
HALT_LINE = re.compile(r"^\d+\s*: condition met: stop", re.MULTILINE)

# The bench measures the period with rise=2 and rise=3 and tests the result, so a slow or stopped
# ring, or a run halted short of its edges, leaves these lines in its log. They are let through here
# and every other error line fails.
FAILED_MEASURE = re.compile(r"^Error: measure\s+\w+\s+when\(WHEN\) : out of interval\s*$")

# The combined library's corner section sets MC_MM_SWITCH=0 itself, so the switch goes after the
# .lib line; placed before it, the mismatch stays off.
MISMATCH = """\
chirp_gen ring frequency under mismatch, at one V_CNT before and after a run at another
.option seed={seed}
.param MC_MM_SWITCH=1
.param vstart = {first}
.ic v(xdut.vcnt)={{vstart}} v(xdut.n0)=0 v(xdut.n1)={{vdd}} v(xdut.n2)=0 v(xdut.n3)={{vdd}} v(xdut.n4)=0
xdut ci_en inj_p inj_n vdd vss chirp_gen
{loads}ven ci_en 0 {{vdd}}
.control
{run}
let f_first_mhz = 2e-6/(tb - ta)
print f_first_mhz
alterparam vstart = {other}
reset
{run}
let f_other_mhz = 2e-6/(tb - ta)
print f_other_mhz
alterparam vstart = {first}
reset
{run}
let f_again_mhz = 2e-6/(tb - ta)
print f_again_mhz
.endc
.end
"""
MISMATCH_RUN = """\
tran 0.25n 120n
meas tran ta when v(inj_p)={half} rise=2
meas tran tb when v(inj_p)={half} rise=4"""


@dataclass
class Bench:
    figures: dict
    log: str
    cpu_s: float


@pytest.fixture(scope="module")
def limits():
    return spec.load_limits(ROOT / "signoff/quickstart_xo.limits.toml")


@pytest.fixture(scope="module")
def typical(limits):
    return limits.corner("tt")


# HELPERS
def chirp_netlist(folder, note="", **changes):
    return chirp.write_cell(ROOT, folder / "chirp_gen.spice", note, **changes)


def with_point(text, netlist_path, corner):
    library = currents.model_library("sky130A")
    return decks.with_point(text, library, corner.process, corner.temp, corner.vdd,
                            [netlist_path, ROOT / "signoff/crystal.spice"])


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_bench(folder, netlist_path, corner, deck=None):
    """The short-form bench in its own folder, with the figures it printed, its log and its CPU time."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(ngspice.SPICEINIT)
    text = (ROOT / "benches/chirp.sp").read_text() if deck is None else deck
    (folder / "chirp.sp").write_text(with_point(text, netlist_path, corner))

    before = children_cpu()
    done = subprocess.run(["ngspice", "-b", "chirp.sp"], cwd=folder, capture_output=True, text=True)
    seconds = children_cpu() - before
    log = done.stdout + done.stderr
    (folder / "chirp.log").write_text(log)
    print(f"chirp bench in {folder}: {seconds:.1f} s CPU")

    # STRAY ERRORS
    assert done.returncode == 0, f"ngspice exited with {done.returncode}, log {folder / 'chirp.log'}"
    errors = [line for line in log.splitlines() if ngspice.ERROR_LINE.search(line) and not FAILED_MEASURE.match(line)]
    assert not errors, f"ngspice reports '{errors[0].strip()}', log {folder / 'chirp.log'}"

    # FIGURES
    figures = {}
    for line in log.splitlines():
        match = ngspice.FIGURE_LINE.match(line)
        if match and match[1] in CHIRP_FIGURES:
            assert match[1] not in figures, f"{match[1]} is printed twice"
            figures[match[1]] = float(match[2])
    assert "i_off_ua" in figures and "v_cnt_40_v" in figures, f"the bench did not finish, log {folder / 'chirp.log'}"
    return Bench(figures, log, seconds)


def passes(row, value):
    if value is None:
        return False
    return (row.minimum is None or value >= row.minimum) and (row.maximum is None or value <= row.maximum)


# WAVEFORM READERS
def chirp_wave(start_hz, rate_hz_s, stop_s, step_s=0.05e-9):
    """A 0 to 1 V square wave whose frequency moves linearly from start_hz at rate_hz_s."""
    time = np.arange(0, stop_s, step_s)
    phase = start_hz * time + rate_hz_s * time ** 2 / 2
    return time, (np.sin(2 * np.pi * phase) > 0).astype(float)


@pytest.mark.parametrize("rate_mhz_us", [2.5, -2.5])
def test_sweep_rate_reads_a_linear_chirp_in_both_senses(rate_mhz_us):
    time, wave = chirp_wave(45e6, -rate_mhz_us * 1e12, 6e-6)
    crossing = chirp.crossing_time(time, wave, 0.5, 39.25e6) if rate_mhz_us > 0 else 3e-6
    assert chirp.sweep_rate(time, wave, 0.5, crossing) == pytest.approx(rate_mhz_us, rel=0.01)


def test_crossing_of_a_linear_chirp():
    time, wave = chirp_wave(45e6, -2.5e12, 4e-6)
    assert chirp.crossing_time(time, wave, 0.5, 39.25e6) == pytest.approx((45 - 39.25) / 2.5 * 1e-6, rel=0.01)


def test_sweep_rate_needs_periods_near_the_crossing():
    time, wave = chirp_wave(45e6, -2.5e12, 1e-6)
    with pytest.raises(chirp.ChirpError, match="too few periods"):
        chirp.sweep_rate(time, wave, 0.5, 5e-6)


def test_crossing_needs_a_ring_that_falls_below_the_target():
    time, wave = chirp_wave(45e6, -1e12, 2e-6)
    with pytest.raises(chirp.ChirpError, match="never fell below 39.25 MHz"):
        chirp.crossing_time(time, wave, 0.5, 39.25e6)


def test_crossing_needs_a_first_period_above_the_target():
    time, wave = chirp_wave(39e6, -1e12, 2e-6)
    with pytest.raises(chirp.ChirpError, match="first period is already below"):
        chirp.crossing_time(time, wave, 0.5, 39.25e6)


# LONG FORM AGAINST THE SHORT FORM
# The long form runs outside CI in runs/chirp_long.py, and its record stands in runs/chirp-long.csv.
@pytest.fixture(scope="module")
def long_form():
    return chirp.read_record(ROOT)


@pytest.fixture(scope="module")
def short_form(tmp_path_factory, typical):
    folder = tmp_path_factory.mktemp("chirp_short")
    return run_bench(folder / "run", chirp_netlist(folder), typical)


def test_long_form_record_is_current():
    assert set(chirp.read_record(ROOT)) >= set(chirp.RECORDED)


# A stale record, read by the fixture, must fail this test and not count as its expected miss.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the short form's t_cross reads 21.18 us against the long form's 22.07 us at tt, 4.0% "
                          "early. Its one-period dV/dt reads 2 to 5% high below V_CNT of 0.6 V, and the running ring "
                          "is 2 to 4% faster there, so the long form crosses at 0.588 V where the short form finds "
                          "0.593 V")
def test_long_form_crossing(long_form, short_form):
    assert "t_cross_us" in short_form.figures
    assert short_form.figures["t_cross_us"] == pytest.approx(long_form["t_cross_us"], rel=0.03)


def test_long_form_end_voltage(long_form, short_form, capsys):
    with capsys.disabled():
        print(f"\nchirp at tt, long form from {chirp.RECORD}: t_cross {long_form['t_cross_us']:.3f} us, "
              f"V_CNT(40 us) {long_form['v_cnt_40_v']:.4f} V, dfdt {long_form['dfdt_mhz_us']:.3f} MHz/us, "
              f"{long_form['cpu_s']:.1f} s CPU")
        print(f"chirp at tt, short form: t_cross {short_form.figures.get('t_cross_us', float('nan')):.3f} us, "
              f"V_CNT(40 us) {short_form.figures['v_cnt_40_v']:.4f} V, "
              f"dfdt {short_form.figures.get('dfdt_mhz_us', float('nan')):.3f} MHz/us, {short_form.cpu_s:.1f} s CPU")
    assert short_form.figures["v_cnt_40_v"] == pytest.approx(long_form["v_cnt_40_v"], rel=0.03)


# The short form's parabola over the grid against the running ring's own slope. The bound is
# loose against the 3% of the crossing, since the grid misplaces the bend of ln f by a few percent,
# but it catches a rate off by a factor or of the wrong sense.
def test_long_form_rate(long_form, short_form):
    assert "dfdt_mhz_us" in short_form.figures
    assert long_form["dfdt_mhz_us"] > 0
    assert short_form.figures["dfdt_mhz_us"] == pytest.approx(long_form["dfdt_mhz_us"], rel=0.1)


# EARLY HALT
# Without its stop lines every run of the bench goes on to its tstop. A halted run has taken the same
# steps up to its halt, so both must print the same figures and grid lines to the last digit.
def test_halted_runs_read_as_whole_runs(tmp_path, short_form, typical):
    deck = (ROOT / "benches/chirp.sp").read_text()
    whole = re.sub(r"(?m)^\s*stop when .*\n", "", deck)
    assert whole != deck
    bench = run_bench(tmp_path / "run", chirp_netlist(tmp_path), typical, whole)
    assert len(HALT_LINE.findall(short_form.log)) >= len(re.findall(r"(?m)^grid ", short_form.log)) > 0
    assert not HALT_LINE.findall(bench.log)
    assert bench.figures == short_form.figures
    assert GRID_LINE.findall(bench.log) == GRID_LINE.findall(short_form.log)


# RECORD OF THE LONG FORM
RECORDED_FIGURES = {"t_cross_us": 22.0, "v_cnt_40_v": 0.48, "dfdt_mhz_us": 2.4, "cpu_s": 200.0}


def planted_sources(folder):
    """A copy of the long form's sources in folder, with a record of them."""
    for name in ("design/sizing.toml", *chirp.SOURCE_FILES):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    chirp.write_record(folder / chirp.RECORD, "0000000", RECORDED_FIGURES, chirp.sources_digest(folder))
    return folder


def test_record_of_unchanged_sources_reads(tmp_path):
    assert chirp.read_record(planted_sources(tmp_path)) == RECORDED_FIGURES


@pytest.mark.parametrize("name, planted", [
    ("cells/chirp_gen.spice.in", "* planted line\n"),
    ("signoff/crystal.spice", "* planted line\n"),
    ("design/sizing.toml", "\n[chirp_gen.planted]\nw = 1.0\n"),
])
def test_changed_source_makes_the_record_stale(tmp_path, name, planted):
    folder = planted_sources(tmp_path)
    with open(folder / name, "a") as source:
        source.write(planted)
    with pytest.raises(chirp.ChirpError, match="runs/chirp-long.csv is stale: rerun runs/chirp_long.py"):
        chirp.read_record(folder)


def test_changed_long_form_makes_the_record_stale(tmp_path, monkeypatch):
    folder = planted_sources(tmp_path)
    monkeypatch.setattr(chirp, "LONG_FORM", chirp.LONG_FORM.replace("tran 0.5n 40.5u", "tran 0.25n 40.5u"))
    with pytest.raises(chirp.ChirpError, match="is stale"):
        chirp.read_record(folder)


def test_core_sizes_leave_the_record_current(tmp_path):
    folder = planted_sources(tmp_path)
    with open(folder / "design/sizing.toml", "a") as source:
        source.write("\n[xo_core.planted]\nw = 1.0\n")
    assert chirp.read_record(folder) == RECORDED_FIGURES


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(", sources ", ", "), "names no hash of the sources"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("dfdt")),
     "holds no dfdt_mhz_us"),
    (lambda text: text.replace("t_cross_us,22", "t_cross_us,fast"), "should be a number"),
])
def test_garbled_record_fails(tmp_path, change, message):
    folder = planted_sources(tmp_path)
    record = folder / chirp.RECORD
    record.write_text(change(record.read_text()))
    with pytest.raises(chirp.ChirpError, match=message):
        chirp.read_record(folder)


def test_missing_record_fails(tmp_path):
    folder = planted_sources(tmp_path)
    (folder / chirp.RECORD).unlink()
    with pytest.raises(chirp.ChirpError, match="cannot read the record"):
        chirp.read_record(folder)


def test_missing_source_fails(tmp_path):
    folder = planted_sources(tmp_path)
    (folder / "cells/chirp_gen.spice.in").unlink()
    with pytest.raises(chirp.ChirpError, match="chirp_gen.spice.in: cannot read a source of the long form"):
        chirp.read_record(folder)


# END OF THE WINDOW
# A 14 by 14 um C_CNT takes V_CNT to 0.319 V by 40 us, just below the 0.321 V at which the ring last
# gives a whole period in 2 us, and the bound reads 1.01 MHz. Keep to this size, as the window is
# narrow. At 15 by 15 um the ring still runs at 1.03 MHz at 40 us. At 13 by 13 um the grid steps on
# to 0.285 V, where V_CNT rises after the kick, and the bench must leave that point out.
@pytest.fixture(scope="module")
def ended_below(tmp_path_factory, typical):
    folder = tmp_path_factory.mktemp("chirp_ended_below")
    cell = chirp_netlist(folder, " with C_CNT 14 by 14 um", c_cnt={"w": 14, "l": 14})
    return run_bench(folder / "run", cell, typical)


def test_sweep_below_the_ring_passes_chirp_end(ended_below, limits):
    assert "f_end_mhz" in ended_below.figures
    assert passes(limits.rows["chirp_end"], ended_below.figures["f_end_mhz"])
    bound = BOUND_LINE.search(ended_below.log)
    assert bound, "the bench did not take the bound path"
    assert float(bound[1]) > ended_below.figures["v_cnt_40_v"]


@pytest.mark.xfail(strict=True, reason="the bound path's failed measures print 'Error: measure ... out of interval', "
                                       "which ngspice.read_figures takes for a failed run")
def test_bound_path_reads_as_a_run(ended_below):
    found = ngspice.read_figures(ended_below.log, ngspice.Deck("chirp", "", ("f_end_mhz",)))
    assert found["f_end_mhz"] == ended_below.figures["f_end_mhz"]


def test_grid_point_where_v_cnt_rises_is_left_out(tmp_path, typical):
    cell = chirp_netlist(tmp_path, " with C_CNT 13 by 13 um", c_cnt={"w": 13, "l": 13})
    bench = run_bench(tmp_path / "run", cell, typical)
    assert "argument out of range" not in bench.log
    assert 0 < bench.figures["v_cnt_40_v"] < typical.vdd


def test_end_at_21_mhz_fails_chirp_end(tmp_path, typical, limits):
    # A 67 by 67 um C_CNT leaves V_CNT at 0.502 V and the ring at 20.7 MHz at 40 us, just over the
    # chirp_end maximum.
    cell = chirp_netlist(tmp_path, " with C_CNT 67 by 67 um", c_cnt={"w": 67, "l": 67})
    bench = run_bench(tmp_path / "run", cell, typical)
    assert "f_end_mhz" in bench.figures
    assert bench.figures["f_end_mhz"] > limits.rows["chirp_end"].maximum
    assert not passes(limits.rows["chirp_end"], bench.figures["f_end_mhz"])
    assert not BOUND_LINE.search(bench.log)


def test_stopped_ring_prints_no_start_or_crossing(tmp_path, typical, limits):
    # 200 mm of R_CNT leaves the mirror about 0.7 nA, and the ring gives no whole period in 2 us at any
    # V_CNT. At 40 mm it still runs at 3.6 MHz from vdd.
    cell = chirp_netlist(tmp_path, " with R_CNT 200 mm long", r_cnt={"l": 200000})
    bench = run_bench(tmp_path / "run", cell, typical)
    for name in ("f_start_mhz", "t_cross_us", "v_cross_v", "f_end_mhz"):
        assert name not in bench.figures
    assert not passes(limits.rows["chirp_start"], bench.figures.get("f_start_mhz"))
    assert not passes(limits.rows["chirp_cross"], bench.figures.get("t_cross_us"))
    assert not passes(limits.rows["chirp_end"], bench.figures.get("f_end_mhz"))


# MISMATCH
def test_mismatch_holds_across_reset(tmp_path, typical):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    cell = chirp_netlist(tmp_path)
    run = MISMATCH_RUN.format(half=f"{typical.vdd / 2:g}")
    runs = []
    for seed in (7, 8):
        text = MISMATCH.format(seed=seed, first=0.6, other=0.9, loads=chirp.LOADS, run=run)
        runs.append(ngspice.Deck(f"mismatch_seed{seed}", with_point(text, cell, typical),
                                 ("f_first_mhz", "f_other_mhz", "f_again_mhz")))
    seven, eight = ngspice.run(runs, tmp_path / "runs", 2).figures

    # Another seed must move the frequency, or the switch did nothing.
    assert abs(eight["f_first_mhz"] / seven["f_first_mhz"] - 1) > 0.01
    assert seven["f_other_mhz"] > seven["f_first_mhz"]
    assert seven["f_again_mhz"] == pytest.approx(seven["f_first_mhz"], rel=1e-3)
