import re
import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from spawn_kick import currents, decks, ngspice, spec, startup

# The short form bisects its start on the ring's frequency, and a trial where the ring gives too few
# edges leaves this line in the log. Every other error line fails the run.
FAILED_TRIAL = re.compile(r"^Error: measure\s+t[ab]\s+when\(WHEN\) : out of interval\s*$")
INCLUDE = re.compile(r"(?m)^\.include (\S+)$")
AGREEMENT = 0.05


def inlined(bench, text=None):
    """The bench with the files it includes from its own folder written in, since it runs elsewhere."""
    def one(match):
        beside = bench.parent / match.group(1)
        if "/" in match.group(1) or not beside.exists():
            return match.group(0)
        return inlined(bench, beside.read_text())
    return INCLUDE.sub(one, bench.read_text() if text is None else text)


def run(root, folder, name, bench, replace=None):
    point, library = currents.Point("tt", 1.5, 27), currents.model_library("sky130A")
    includes = [root / "signoff/crystal.spice", root / "build/pex/xo_core.spice", root / "build/spice/chirp_gen.spice"]
    text = decks.with_point(inlined(root / "benches" / bench), library, point.process, point.temp, point.vdd, includes)
    if replace:
        old, new = replace
        assert text.count(old) == 1, f"{bench} needs the line '{old}' once"
        text = text.replace(old, new)
    worker = folder / "worker0"
    worker.mkdir(parents=True)
    (worker / ".spiceinit").write_text(ngspice.SPICEINIT)
    (folder / "build/spice").mkdir(parents=True, exist_ok=True)
    shutil.copy(root / "build/spice/xo_core_code.spice", folder / "build/spice/xo_core_code.spice")
    log_path = worker / f"{name}.log"
    ngspice_deck = ngspice.Deck(name, text)
    try:
        ngspice.run_in(ngspice_deck, worker, name)
    except ngspice.SpiceError:
        log = log_path.read_text() if log_path.exists() else ""
        errors = [line for line in log.splitlines()
                  if ngspice.ERROR_LINE.search(line) and not FAILED_TRIAL.match(line)]
        assert not errors, f"{name}: ngspice reports '{errors[0].strip()}', log {log_path}"
    log = log_path.read_text()
    return (startup.deck_figures(log), worker / "startup.txt"), log


@pytest.fixture(scope="module")
def forms(tmp_path_factory, request):
    root = request.config.rootpath
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    for built in ("build/pex/xo_core.spice", "build/spice/chirp_gen.spice", "build/spice/xo_core_code.spice"):
        assert (root / built).exists(), "run make build first"
    folder = tmp_path_factory.mktemp("startup")
    crystal = spec.load_crystal(root / "signoff/crystal.spice")
    steady = startup.steady_at(startup.steady_rows(root / "doc/xo_core_power.csv"), "tt", 1.5, 27)

    # The long form stops once i_M passes 96% of the steady current, past both 90% marks.
    stop = (".param stop_current = 1\n", f".param stop_current = {0.96 * steady.im_ss_ua * 1e-6:.6g}\n")
    with ThreadPoolExecutor(max_workers=2) as pool:
        short = pool.submit(run, root, folder / "short_run", "short", "startup.sp")
        long = pool.submit(run, root, folder / "long_run", "long", "startup_long.sp", stop)
        short, long = short.result(), long.result()
    (printed, waveforms), log = short
    found = {"short": startup.figures(*startup.read_waveforms(waveforms), printed, steady, crystal,
                                      startup.ladders(log))}
    (printed, waveforms), _ = long
    found["long"] = startup.figures(*startup.read_waveforms(waveforms), printed, steady, crystal)
    found["long"].update({name: value for name, value in printed.items() if name == "out_over_rail_us"})
    return found


# CHIRP WINDOW
# The short form starts a few us before the crossing from its op grid and bisection, and the long form
# sweeps from the rail, so the charge that the crossing leaves checks the short form's start.
@pytest.mark.xfail(strict=True, reason="the crossing's current moves by 5% to 10% with the simulator's setup; in "
                   "the CI run of commit 31ec429 the short form left 162.6 uA and the long form 147.1 uA")
def test_long_form_crossing_leaves_the_short_form_current(forms):
    short, long = forms["short"]["im_cross_ua"], forms["long"]["im_cross_ua"]
    assert abs(long - short) <= AGREEMENT * short, (short, long)


# START-UP FROM SLEEP
# The long form wakes the cell from sleep, runs the whole chirp with the ring and lets the NRB grow the
# oscillation, so it holds the short form's ladder and envelope to the whole transient.
@pytest.mark.xfail(strict=True, reason="at tt the long form's transient leaves Out 0.68 V above the rail once ci_en "
                   "falls, with vdd taking in 1.5 mA that no source delivers, and i_M decays, so it never starts up")
def test_long_form_agrees_with_the_short_form(forms):
    assert "out_over_rail_us" not in forms["long"], forms["long"]["out_over_rail_us"]
    short, long = forms["short"]["t_start_us"], forms["long"]["t_start_us"]
    assert abs(long - short) <= AGREEMENT * short, (short, long)


# FINDING 5
# Out follows the drivers during the chirp, so a start-up can only be found after t_CI, and the same
# mark read from i_M must agree with it.
def test_short_form_start_up_comes_after_t_ci(forms):
    assert forms["short"]["t_start_us"] > 40 and forms["short"]["t_start_im_us"] > 40


@pytest.mark.parametrize("form", [
    pytest.param("short", marks=pytest.mark.xfail(strict=True, reason="with the NRB on, Out carries less amplitude "
                                                  "for the same i_M, and at tt t_start_us reads 193.2 us against "
                                                  "183.1 us from i_M, 5.2% of t_start apart")),
    pytest.param("long", marks=pytest.mark.xfail(strict=True, reason="the long form never starts up at tt"))])
def test_start_up_at_out_agrees_with_i_m(forms, form):
    found = forms[form]
    assert abs(found["t_start_im_us"] - found["t_start_us"]) <= AGREEMENT * found["t_start_us"], found
