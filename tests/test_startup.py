import math

import numpy as np
import pytest

from spawn_kick import cli, spec, startup

FOSC = 39.25e6
PERIOD = 1 / FOSC
STEADY = startup.Steady(a_ss_v=0.8, im_ss_ua=3500.0, drive_ss_uw=61.25)
DECK = {"time_begin_us": 18.0, "t_ci_us": 40.0, "nrb_delay_us": 60.0, "rail_v": 1.5}


@pytest.fixture
def crystal(root):
    return spec.load_crystal(root / "signoff/crystal.spice")


def wave(amplitude_of, span_us, begin_us=18.0, samples=40):
    """A sine at xtal_fosc whose amplitude follows amplitude_of(t) with t from the rise of ci_en."""
    time = np.arange(int(span_us * 1e-6 / PERIOD * samples) + 1) * (PERIOD / samples)
    absolute = time + begin_us * 1e-6
    amplitude = np.array([amplitude_of(t) for t in absolute])
    return time, amplitude * np.sin(2 * np.pi * FOSC * time)


def growth(level_at_ci, rate, top):
    """An envelope that holds level_at_ci until t_CI and then grows at rate towards top."""
    def amplitude_of(t):
        if t <= 40e-6:
            return level_at_ci
        return min(top, level_at_ci * math.exp(rate * (t - 40e-6)))
    return amplitude_of


# Out swings about the trip point between the rails.
TRIP = 0.75


def run(out_of, motional_of, span_us=47.0, deck=DECK, steady=STEADY, crystal=None, ladder=None):
    time, out = wave(out_of, span_us)
    _, motional = wave(motional_of, span_us)
    return startup.figures(time, out + TRIP, motional, deck, steady, crystal, ladder)


# ENVELOPE
def test_envelope_of_a_sine_is_its_amplitude():
    time = np.linspace(0, 10 * PERIOD, 4001)
    found = startup.envelope(time, 0.3 + 0.5 * np.sin(2 * np.pi * FOSC * time + 0.7), PERIOD)
    assert len(found.amplitude) == 10
    assert np.allclose(found.amplitude, 0.5, rtol=1e-3)
    assert found.end[0] == pytest.approx(PERIOD)


def test_envelope_needs_a_whole_period():
    with pytest.raises(startup.StartupError, match="under one period"):
        startup.envelope(np.linspace(0, 0.5 * PERIOD, 50), np.zeros(50), PERIOD)


# START-UP TIME
def test_start_up_is_the_first_cycle_at_ninety_percent_after_t_ci(crystal):
    # From 0.1 of the steady amplitude at 4e5 1/s the envelope reaches 0.9 ln(9) / 4e5 = 5.49 us after t_CI.
    found = run(growth(0.08, 4e5, 0.85), growth(350e-6, 4e5, 3400e-6), crystal=crystal)
    expected = 40 + math.log(9) / 4e5 * 1e6
    assert found["t_start_us"] == pytest.approx(expected, abs=0.03)
    assert found["t_start_im_us"] == pytest.approx(expected, abs=0.03)


def test_ninety_percent_only_before_t_ci_is_no_start_up(crystal):
    # The drivers hold Out near the rails during the chirp, above 0.9 of the steady amplitude.
    def out_of(t):
        return 1.0 if t < 40e-6 else 0.5
    found = run(out_of, lambda t: 1000e-6, crystal=crystal)
    assert "t_start_us" not in found
    assert "t_start_im_us" not in found


def test_amplitude_just_under_ninety_percent_is_no_start_up(crystal):
    found = run(lambda t: 0.9 * 0.8 * 0.999, lambda t: 0.9 * 3500e-6 * 0.999, crystal=crystal)
    assert "t_start_us" not in found


def test_amplitude_just_over_ninety_percent_starts_at_the_first_cycle_after_t_ci(crystal):
    found = run(lambda t: 0.9 * 0.8 * 1.001, lambda t: 0.9 * 3500e-6 * 1.001, crystal=crystal)
    assert 40 < found["t_start_us"] <= 40 + 2 * PERIOD * 1e6


# DRIVE AND THE CHIRP WINDOW
@pytest.mark.parametrize("peak_ua, expected_uw", [(4000.0, 80.0), (3000.0, 61.25)])
def test_drive_is_the_larger_of_the_peak_and_the_steady_level(crystal, peak_ua, expected_uw):
    found = run(lambda t: 0.5, lambda t: peak_ua * 1e-6, crystal=crystal)
    assert found["drive_peak_uw"] == pytest.approx(peak_ua ** 2 * 1e-12 * 10 / 2 * 1e6, rel=1e-3)
    assert found["drive_uw"] == pytest.approx(expected_uw, rel=1e-3)


@pytest.mark.parametrize("early, late", [(200e-6, 150e-6), (150e-6, 200e-6)])
def test_window_current_is_read_at_t_ci_and_the_crossing_at_the_peak(crystal, early, late):
    def motional_of(t):
        return early if t < 30e-6 else late if t <= 40e-6 else 1000e-6
    found = run(lambda t: 0.5, motional_of, crystal=crystal)
    assert found["im_cross_ua"] == pytest.approx(max(early, late) * 1e6, rel=1e-3)
    assert found["im_window_ua"] == pytest.approx(late * 1e6, rel=1e-3)
    assert found["im_kept"] == pytest.approx(late / max(early, late), rel=1e-3)


def test_amplitude_after_the_drop_is_the_mean_of_its_last_cycles(crystal):
    deck = dict(DECK, nrb_delay_us=45.0)
    found = run(lambda t: 0.9 if t < 45e-6 else 0.6, lambda t: 3000e-6, span_us=47.0, deck=deck, crystal=crystal)
    assert found["a_drop_v"] == pytest.approx(0.6, rel=1e-3)
    assert found["a_drop_ratio"] == pytest.approx(0.75, rel=1e-3)


def test_no_amplitude_after_the_drop_without_enough_cycles(crystal):
    found = run(lambda t: 0.9, lambda t: 3000e-6, span_us=42.0, crystal=crystal)
    assert "a_drop_v" not in found


# BAD INPUT
@pytest.mark.parametrize("missing", startup.DECK_FIGURES)
def test_a_missing_deck_figure_fails(crystal, missing):
    deck = {name: value for name, value in DECK.items() if name != missing}
    with pytest.raises(startup.StartupError, match=missing):
        run(lambda t: 0.5, lambda t: 1e-3, deck=deck, crystal=crystal)


def test_times_out_of_order_fail(crystal):
    with pytest.raises(startup.StartupError, match="before t_CI"):
        run(lambda t: 0.5, lambda t: 1e-3, deck=dict(DECK, time_begin_us=41.0), crystal=crystal)


def test_waveform_file_round_trip(tmp_path):
    path = tmp_path / "startup.txt"
    path.write_text(" time v(xin) i(v.xcrystal.vim)\n 0 0.75 0\n 1e-9 0.76 1e-6\n")
    time, out, motional = startup.read_waveforms(path)
    assert list(time) == [0, 1e-9] and list(out) == [0.75, 0.76] and list(motional) == [0, 1e-6]


@pytest.mark.parametrize("text, message", [
    ("time v(xin)\n0 1\n1e-9 1\n", "first line"),
    (" time v(xin) i(v.xcrystal.vim)\n0 0.7 0\n1e-9 0.7 x\n", "cannot read"),
    (" time v(xin) i(v.xcrystal.vim)\n0 0.7 0\n1e-9 0.7\n", "three finite"),
    (" time v(xin) i(v.xcrystal.vim)\n0 0.7 0\n", "no waveform"),
    (" time v(xin) i(v.xcrystal.vim)\n0 0.7 0\n0 0.7 0\n", "does not rise"),
])
def test_garbled_waveform_file_fails(tmp_path, text, message):
    path = tmp_path / "startup.txt"
    path.write_text(text)
    with pytest.raises(startup.StartupError, match=message):
        startup.read_waveforms(path)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(startup.StartupError, match="cannot read"):
        startup.read_waveforms(tmp_path / "startup.txt")


# SPREAD
@pytest.mark.parametrize("low, high, expected", [(90.0, 105.0, 10.0), (110.0, 95.0, 10.0), (100.0, 100.0, 0.0)])
def test_spread_is_the_largest_deviation_in_both_orders(low, high, expected):
    assert startup.spread({1.2: low, 1.5: 100.0, 1.8: high}, 1.5) == pytest.approx(expected)


def test_spread_needs_its_reference_and_two_supplies():
    with pytest.raises(startup.StartupError, match="reference"):
        startup.spread({1.2: 90.0, 1.8: 100.0}, 1.5)
    with pytest.raises(startup.StartupError, match="two supplies"):
        startup.spread({1.5: 100.0}, 1.5)


# STEADY STATE
def test_steady_state_comes_from_the_matching_row(root):
    rows = startup.steady_rows(root / "doc/xo_core_power.csv")
    found = startup.steady_at(rows, "tt", 1.5, 27)
    assert found.a_ss_v > 0 and found.im_ss_ua > 0 and found.drive_ss_uw > 0
    with pytest.raises(startup.StartupError, match="nokit"):
        startup.steady_at(rows, "nokit", 1.5, 27)


# LADDER AND ENVELOPE
# A ladder whose |R_N| - R_M is flat at 2 L_M g grows the envelope at g, which the integration must
# give back. The core's ladder has R_N = -R_M at 3 mA, its steady current.
def flat_ladder(growth, crystal, low=1e-4, high=8e-3, out_per_ampere=200.0):
    currents = np.geomspace(low, high, 12)
    rn = np.full(12, -(2 * crystal.lm * growth + crystal.rm))
    return startup.Ladder(currents, rn, currents * out_per_ampere)


def core_ladder(crystal):
    currents = np.array([2e-3, 2.5e-3, 3e-3, 3.5e-3, 4e-3, 5e-3, 6e-3])
    return startup.Ladder(currents, -crystal.rm * 3e-3 / currents, currents * 200.0)


def test_integration_gives_back_a_flat_growth(crystal):
    booster = flat_ladder(3e4, crystal)
    times, currents = startup.integrate(50e-6, 2e-4, booster, booster, 1.0, crystal, 100e-6)
    assert currents[-1] == pytest.approx(2e-4 * math.exp(3e4 * 50e-6), rel=1e-6)
    assert times[-1] == pytest.approx(100e-6)


def test_integration_stops_where_i_m_leaves_the_ladder(crystal):
    booster = flat_ladder(3e4, crystal, high=1e-3)
    times, currents = startup.integrate(50e-6, 2e-4, booster, booster, 1.0, crystal, 200e-6)
    assert currents[-1] <= 1e-3 * (1 + 1e-9)
    assert times[-1] < 200e-6


def test_core_ladder_root_is_its_steady_current(crystal):
    assert core_ladder(crystal).root(crystal.rm) == pytest.approx(3e-3, rel=1e-6)


def test_ladder_without_a_root_gives_none(crystal):
    assert flat_ladder(3e4, crystal).root(crystal.rm) is None


def ladder_log(suffix="", on=((1e-4, -300.0, 0.02), (8e-3, -300.0, 1.6)),
               off=((2e-3, -15.0, 0.4), (3e-3, -10.0, 0.6), (4e-3, -7.5, 0.8))):
    lines = [f"ladder{suffix} nrb on: im {im:g} rn {rn:g} out {out:g}" for im, rn, out in on]
    lines += [f"ladder{suffix} nrb off: im {im:g} rn {rn:g} out {out:g}" for im, rn, out in off]
    return "\n".join(lines) + "\n"


def test_ladders_read_from_the_log():
    booster, core = startup.ladders("noise\n" + ladder_log() + ladder_log("_1v2", on=((1e-4, -1.0, 0.1), (2e-4, -1.0, 0.2))))
    assert list(booster.current) == [1e-4, 8e-3]
    assert list(core.rn) == [-15.0, -10.0, -7.5]


@pytest.mark.parametrize("log, message", [
    (ladder_log(on=((1e-4, -300.0, 0.02),)), "1 ladder levels with the NRB on"),
    (ladder_log(off=()), "0 ladder levels with the NRB off"),
    (ladder_log().replace("rn -300", "rn nan", 1), "finite"),
    (ladder_log(on=((1e-4, -300.0, 0.02), (1e-4, -200.0, 0.03))), "repeats a level"),
])
def test_garbled_ladder_fails(log, message):
    with pytest.raises(startup.StartupError, match=message):
        startup.ladders(log)


# Past the simulated window the envelope grows at 3e4 1/s from 0.9 mA (Out at 200 V/A) to 90% of the
# steady 3 mA, so Out reaches 0.54 V at ln(2.7 / 0.9) / 3e4 = 36.6 us after the window's last cycles.
def test_start_up_beyond_the_window_comes_from_the_ladder(crystal):
    booster = flat_ladder(3e4, crystal)
    steady = startup.Steady(a_ss_v=0.6, im_ss_ua=3000.0, drive_ss_uw=45.0)
    found = run(lambda t: 0.18, lambda t: 900e-6, span_us=34.0, steady=steady, crystal=crystal,
                deck=dict(DECK, nrb_delay_us=100.0), ladder=(booster, core_ladder(crystal)))
    window_middle = 18 + 34 - 10 * PERIOD * 1e6
    assert found["t_start_im_us"] == pytest.approx(window_middle + math.log(3) / 3e4 * 1e6, abs=0.05)
    assert found["t_start_us"] == pytest.approx(found["t_start_im_us"], abs=0.05)
    assert found["im_ss_ladder_ua"] == pytest.approx(3000.0, rel=1e-6)

    # After the drop the core's ladder pulls i_M back towards 3 mA by 0.2% in 5 us.
    at_drop = 900e-6 * math.exp(3e4 * (100 - window_middle) * 1e-6)
    assert found["a_drop_ratio"] == pytest.approx(200 * at_drop / 0.6, rel=0.005)


def test_no_start_up_where_both_ladders_settle_short(crystal):
    booster = startup.Ladder(np.array([1e-4, 2.5e-3]), np.array([-300.0, 10.0]), np.array([0.02, 0.5]))
    currents = np.array([1.5e-3, 2e-3, 3e-3, 4e-3])
    core = startup.Ladder(currents, -crystal.rm * 2e-3 / currents, currents * 200.0)
    steady = startup.Steady(a_ss_v=0.6, im_ss_ua=3000.0, drive_ss_uw=45.0)
    found = run(lambda t: 0.18, lambda t: 900e-6, span_us=34.0, steady=steady, crystal=crystal,
                deck=dict(DECK, nrb_delay_us=150.0), ladder=(booster, core))
    assert "t_start_us" not in found and "t_start_im_us" not in found


# RUN FOLDER
def write_run(folder, supplies, level=0.85, suffixes=True, motional_top=3400e-6, drop_us=60):
    lines = []
    for vdd in supplies:
        suffix = "_" + startup.supply_label(vdd) if suffixes else ""
        lines += [f"time_begin_us{suffix} = 18", f"t_ci_us{suffix} = 40", f"nrb_delay_us{suffix} = {drop_us:g}", f"rail_v{suffix} = 1.5"]
        lines.append(ladder_log(suffix, on=((1e-4, -10.0 * level, 0.02), (8e-3, -10.0 * level, 1.6))).strip())
        rate = 4e5 * vdd / 1.5
        time, out = wave(growth(0.08, rate, level), 47.0)
        out = out + TRIP
        _, motional = wave(growth(350e-6, rate, motional_top), 47.0)
        name = f"startup_{vdd:g}.txt" if suffixes else "startup.txt"
        body = "\n".join(f"{t:.9e} {o:.6e} {m:.6e}" for t, o, m in zip(time, out, motional))
        (folder / name).write_text(" time v(xin) i(v.xcrystal.vim)\n" + body + "\n")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_spread_run_reads_one_wake_up_a_supply(tmp_path, root, crystal):
    write_run(tmp_path, [1.2, 1.5, 1.8])
    supplies = startup.spread_supplies(tmp_path)
    assert supplies == [1.2, 1.5, 1.8]
    found = startup.run_figures(tmp_path, crystal, supplies, 1.5)
    assert {"t_start_us_1v2", "t_start_us_1v5", "t_start_us_1v8", "spread_pct"} <= set(found)


# STEADY STATE FROM THE LADDER
# The NRB-off ladder of write_run crosses R_N = -R_M at 3 mA with Out at 0.6 V, so the 90% marks sit at
# 0.54 V and 2.7 mA, and the steady drive level is (3 mA)^2 10 Ohm / 2 = 45 uW.
def test_run_takes_its_steady_state_from_its_own_ladder(tmp_path, crystal):
    write_run(tmp_path, [1.5], suffixes=False)
    found = startup.run_figures(tmp_path, crystal, [1.5])
    assert found["im_ss_ladder_ua"] == pytest.approx(3000.0, rel=1e-6)
    assert found["a_ss_ladder_v"] == pytest.approx(0.6, rel=1e-6)
    assert found["drive_uw"] >= 45.0 * (1 - 1e-9)
    rate = 4e5
    assert found["t_start_us"] == pytest.approx(40 + math.log(0.54 / 0.08) / rate * 1e6, abs=2 * PERIOD * 1e6)


def test_steady_state_from_the_ladder_is_its_root(crystal):
    steady = startup.steady_from_ladder(core_ladder(crystal), crystal)
    assert steady.im_ss_ua == pytest.approx(3000.0, rel=1e-6)
    assert steady.a_ss_v == pytest.approx(0.6, rel=1e-6)
    assert steady.drive_ss_uw == pytest.approx(45.0, rel=1e-6)


def test_ladder_without_a_root_gives_no_steady_state(crystal):
    with pytest.raises(startup.StartupError, match="never crosses"):
        startup.steady_from_ladder(flat_ladder(3e4, crystal), crystal)


def test_run_whose_ladder_has_no_root_fails(tmp_path, crystal):
    write_run(tmp_path, [1.5], suffixes=False)
    log = (tmp_path / "run.log").read_text()
    (tmp_path / "run.log").write_text(log.replace("rn -10 ", "rn -12 ").replace("rn -7.5 ", "rn -11 "))
    with pytest.raises(startup.StartupError, match="never crosses"):
        startup.run_figures(tmp_path, crystal, [1.5])


# With |R_N| of 5 Ohm the NRB lets i_M fall from 1 mA until its drop at 100 us, under the NRB-off
# ladder's first level, so the envelope never reaches the steady 3 mA and Out stays under 0.54 V.
def test_startup_figures_command_fails_where_out_never_settles(tmp_path, root, monkeypatch, capsys):
    write_run(tmp_path, [1.5], level=0.5, suffixes=False, motional_top=1000e-6, drop_us=100)
    monkeypatch.chdir(root)
    status = cli.main(["startup-figures", "--folder", str(tmp_path), "--process", "tt", "--vdd", "1.5", "--temp", "27"])
    captured = capsys.readouterr()
    assert status == 1
    assert "t_start_us" not in captured.out and "never reached" in captured.err


def test_startup_figures_command_needs_its_point(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert cli.main(["startup-figures", "--folder", str(tmp_path)]) == 2
    assert "SIGNOFF_PROCESS" in capsys.readouterr().err


# CHARACTERISATION FILE
def test_table_collects_a_startup_and_a_spread_run(tmp_path, root, crystal):
    single, spread_run = tmp_path / "tt", tmp_path / "spread"
    single.mkdir()
    spread_run.mkdir()
    write_run(single, [1.5], suffixes=False)
    write_run(spread_run, [1.2, 1.5, 1.8])
    (single / "run.sp").write_text("* run at tt, 1.5 V, 27 C\n")
    (spread_run / "run.sp").write_text("* run at tt, 1.5 V, 27 C\n")
    found = startup.collect([single, spread_run], crystal)
    assert [(bench, vdd) for bench, _, vdd, _, _ in found] == [("startup", 1.5), ("spread", 1.2), ("spread", 1.5),
                                                               ("spread", 1.8)]
    assert all(values["t_start_us"] > 40 for *_, values in found)
    out = tmp_path / "startup.csv"
    startup.write_table(found, out, "spawn-kick startup-table")
    assert out.read_text().splitlines()[1] == ",".join(startup.TABLE_HEADER)


def test_table_refuses_a_run_without_its_point(tmp_path, root, crystal):
    write_run(tmp_path, [1.5], suffixes=False)
    (tmp_path / "run.sp").write_text("startup bench\n")
    with pytest.raises(startup.StartupError, match="names no point"):
        startup.collect([tmp_path], crystal)


# RECORDS
def test_record_gives_back_its_figures(tmp_path):
    out = tmp_path / "record.csv"
    startup.write_record(out, "runs/startup_whole.py", {"im_cross_ua": 163.2, "t_start_us": 194.9})
    assert startup.read_record(out, ("im_cross_ua",)) == {"im_cross_ua": 163.2, "t_start_us": 194.9}


@pytest.mark.parametrize("body, message", [
    ("figure,value\nim_cross_ua,abc\n", "should be a number"),
    ("figure,value\nim_cross_ua,1\nim_cross_ua,2\n", "given twice"),
    ("figure,value\nim cross,1\n", "should be a word"),
    ("name,value\nim_cross_ua,1\n", "header"),
    ("figure,value\nt_start_us,194.9\n", "holds no im_cross_ua"),
])
def test_garbled_record_fails(tmp_path, body, message):
    out = tmp_path / "record.csv"
    out.write_text(body)
    with pytest.raises(startup.StartupError, match=message):
        startup.read_record(out, ("im_cross_ua",))


def test_missing_record_fails(tmp_path):
    with pytest.raises(startup.StartupError, match="cannot read"):
        startup.read_record(tmp_path / "none.csv")


# FALSE STATE
# Out swings 0.2 V about the trip point, moved by offset once t_CI has passed, so it reaches
# 0.95 V + offset at the top and 0.55 V + offset at the bottom, against 1.8 V and -0.3 V.
def offset_after_t_ci(offset):
    time, out = wave(lambda t: 0.2, 47.0)
    absolute = time + DECK["time_begin_us"] * 1e-6
    return time, out + TRIP + np.where(absolute > 40e-6, offset, 0.0)


@pytest.mark.parametrize("offset, fails", [(0.0, False), (0.8, False), (0.9, True), (-0.8, False), (-0.9, True)])
def test_out_beyond_a_rail_after_t_ci_fails(crystal, offset, fails):
    time, out = offset_after_t_ci(offset)
    _, motional = wave(lambda t: 350e-6, 47.0)
    if fails:
        with pytest.raises(startup.StartupError, match="false state"):
            startup.figures(time, out, motional, DECK, STEADY, crystal)
    else:
        assert "im_cross_ua" in startup.figures(time, out, motional, DECK, STEADY, crystal)


def test_deck_without_its_rail_fails(crystal):
    time, out = wave(lambda t: 0.2, 47.0)
    deck = {name: value for name, value in DECK.items() if name != "rail_v"}
    with pytest.raises(startup.StartupError, match="rail_v"):
        startup.figures(time, out + TRIP, out * 1e-3, deck, STEADY, crystal)
