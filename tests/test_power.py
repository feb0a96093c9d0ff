import math
import shutil
import tomllib

import numpy as np
import pytest

from spawn_kick import currents, ngspice, power, spec, twoport

# SATURATING CORE
# The core of xo_core_saturating.spice drives 60 uA tanh(v / 60 mV) into xout. Its describing function
# at an amplitude A on xin is the fundamental of that current over A, taken here by quadrature. Solving
# the two nodes with the stated loads for a unit current gives R_N, which is -R_M at one gm, and the
# amplitude on xin at that gm gives the current.
SATURATION, SCALE = 60e-6, 60e-3
OMEGA = 2 * math.pi * 39.25e6
C1, C2, C3 = 12e-12, 12e-12, 2e-12
R_M, L_M = 10.0, 4.0084e-3


def described(amplitude):
    phase = (np.arange(4096) + 0.5) * 2 * math.pi / 4096
    current = SATURATION * np.tanh(amplitude * np.sin(phase) / SCALE)
    return 2 * float(np.mean(current * np.sin(phase))) / amplitude


def pins(gm):
    """v(xin) and v(xout) for 1 A pushed into xout and drawn from xin."""
    a, b = 1j * OMEGA * (C1 + C3), -1j * OMEGA * C3
    c, d = -1j * OMEGA * C3 + gm, 1j * OMEGA * (C2 + C3)
    determinant = a * d - b * c
    return (-d - b) / determinant, (a + c) / determinant


def rn(gm):
    xin, xout = pins(gm)
    return (xout - xin).real


def bisect(function, low, high):
    for _ in range(200):
        middle = (low + high) / 2
        if (function(middle) > 0) == (function(low) > 0):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def steady():
    amplitude = bisect(lambda a: rn(described(a)) + R_M, 1e-4, 10.0)
    return amplitude / abs(pins(described(amplitude))[0]), amplitude


def rn_at(current):
    amplitude = bisect(lambda a: current * abs(pins(described(a))[0]) - a, 1e-6, 10.0)
    return rn(described(amplitude))


@pytest.fixture
def crystal(root):
    return spec.load_crystal(root / "signoff/crystal.spice")


def saturating_run(root, tmp_path, core, probes=False):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / "build/spice").mkdir(parents=True)
    (tmp_path / "build/spice/xo_core_code.spice").write_text(twoport.code_parameters(22) + "\n")
    includes = [root / "signoff/crystal.spice", root / "tests/cases" / core, root / "tests/cases/chirp_gen_open.spice"]
    deck = power.deck(currents.Point("tt", 1.5, 27), root / "benches/power.sp", root / "tests/cases/empty_models.lib",
                      includes, probes, "saturating")
    return ngspice.run([deck], tmp_path).figures[0]


# BENCH AGAINST HAND CALCULATION
def test_power_bench_finds_the_steady_state_of_the_saturating_core(root, tmp_path):
    current, amplitude = steady()
    figures = saturating_run(root, tmp_path, "xo_core_saturating.spice", probes=True)
    assert described(1e-4) == pytest.approx(1e-3, rel=1e-4)
    assert rn(1e-3) == pytest.approx(-64.11, rel=1e-3)
    assert figures["im_ss_ua"] == pytest.approx(current * 1e6, rel=0.02)
    assert figures["a_ss_v"] == pytest.approx(amplitude, rel=0.02)
    assert figures["rn_ss_ohm"] == pytest.approx(-R_M, rel=0.05)
    assert figures["drive_ss_uw"] == pytest.approx(figures["im_ss_ua"] ** 2 * 1e-12 * R_M / 2 * 1e6, rel=1e-4)
    assert figures["p_steady_uw"] == pytest.approx(1.5 ** 2 / 10e3 * 1e6, rel=1e-3)
    assert figures["i_chirp_off_ua"] == pytest.approx(0, abs=1e-6)
    for fraction, name in zip(power.PROBE_FRACTIONS, power.PROBE_FIGURES):
        assert figures[name] == pytest.approx(rn_at(fraction * current), rel=0.03), name


def test_power_bench_prints_no_steady_state_where_r_n_never_reaches_r_m(root, tmp_path):
    with pytest.raises(ngspice.SpiceError, match="no line 'p_steady_uw = number'"):
        saturating_run(root, tmp_path, "xo_core_saturating_weak.spice")


def test_power_bench_prints_no_steady_state_where_r_n_never_compresses(root, tmp_path):
    with pytest.raises(ngspice.SpiceError, match="no line 'p_steady_uw = number'"):
        saturating_run(root, tmp_path, "xo_core_linear.spice")


def test_power_bench_needs_its_probe_switch(root, tmp_path):
    bench = tmp_path / "power.sp"
    bench.write_text((root / "benches/power.sp").read_text().replace(power.PROBES_OFF, "let probes = 2"))
    with pytest.raises(power.PowerError, match="needs the line 'let probes = 0' once"):
        power.deck(currents.Point("tt", 1.5, 27), bench, root / "tests/cases/empty_models.lib", [])


def test_missing_power_bench_fails(root, tmp_path):
    with pytest.raises(power.PowerError, match="absent.sp: cannot read the power bench"):
        power.deck(currents.Point("tt", 1.5, 27), tmp_path / "absent.sp", root / "tests/cases/empty_models.lib", [])


# WORST POINTS
def rows(*values, figure="p_steady_uw"):
    return [power.Row("ours", "tt", 1.5, temp, 22, {figure: value}) for temp, value in zip((-30, 125, 27), values)]


@pytest.mark.parametrize("values, greatest, least", [((170.0, 180.5), 125, -30), ((180.5, 170.0), -30, 125)])
def test_worst_point_in_both_orders(values, greatest, least):
    found = rows(*values)
    assert power.greatest(found, "p_steady_uw").temp == greatest
    assert power.least(found, "p_steady_uw").temp == least


def test_row_without_the_figure_fails():
    with pytest.raises(power.PowerError, match="has no drive_ss_uw"):
        power.greatest(rows(170.0), "drive_ss_uw")


def test_no_rows_fail():
    with pytest.raises(power.PowerError, match="no rows to judge"):
        power.least([], "p_steady_uw")


@pytest.mark.parametrize("value, missed", [(180.99, False), (181.0, False), (181.01, True), (float("nan"), True)])
def test_power_just_past_its_maximum(value, missed):
    assert bool(power.misses(rows(value), "p_steady_uw", 181)) == missed


# ENVELOPE GROWTH
def test_growth_rate_by_hand(crystal):
    # (28.68 - 10) / (2 x 4.0084 mH) = 2330 1/s, and a core that takes energy gives decay.
    assert power.growth_expected(-28.68, crystal) == pytest.approx(2330.1, rel=1e-4)
    assert power.growth_expected(4.76, crystal) == pytest.approx(-1841.1, rel=1e-4)


@pytest.mark.parametrize("measured, agrees", [(1000 * 1.49, True), (1000 * 1.51, False), (1000 / 1.49, True),
                                              (1000 / 1.51, False), (-1000, False), (2000, False), (500, False)])
def test_growth_agreement_just_past_its_factor(measured, agrees):
    assert power.growth_agrees(measured, 1000.0, 1.5) == agrees


@pytest.mark.parametrize("measured, expected, factor", [(1.0, 0.0, 1.5), (float("nan"), 1.0, 1.5), (1.0, 1.0, 1.0)])
def test_growth_agreement_refuses_what_it_cannot_compare(measured, expected, factor):
    with pytest.raises(power.PowerError):
        power.growth_agrees(measured, expected, factor)


# NRB BOUND
# The chirp_rate derivation in the datasheet: 2.131 mA steady at 1.2 V and 218.05 Ohm allow 2.889 MHz/us.
def test_nrb_bound_inverts_the_chirp_rate_derivation(crystal):
    bound = power.nrb_least_rn(crystal, 1.2, 2.131e-3, 2.889e12, 118e-6)
    assert bound == pytest.approx(218.05, rel=2e-3)
    assert power.nrb_least_rn(crystal, 1.2, 2.131e-3, 2.889e12 / 4, 118e-6) < bound


def test_nrb_bound_where_the_chirp_alone_reaches_the_target(crystal):
    assert power.nrb_least_rn(crystal, 1.8, 1e-6, 1e9, 118e-6) == crystal.rm


@pytest.mark.parametrize("steady, rate, budget, kept", [(0, 2e12, 1e-4, 0.8), (1e-3, -1, 1e-4, 0.8),
                                                        (1e-3, 2e12, 0, 0.8), (1e-3, 2e12, 1e-4, 1.2)])
def test_nrb_bound_refuses_bad_inputs(crystal, steady, rate, budget, kept):
    with pytest.raises(power.PowerError):
        power.nrb_least_rn(crystal, 1.2, steady, rate, budget, kept)


# CHARACTERISATION FILE
def test_csv_round_trip(tmp_path):
    figures = {name: value for name, value in zip(power.FIGURES, (171.1, 3490.4, 0.803, 60.9, -0.003, -10.03, 0.806, 0.806))}
    written = [power.Row("ours", "tt", 1.5, 27, 22, {**figures, "rn_at_80pct_ohm": -28.7}),
               power.Row("ours", "ss", 1.2, -30, 44, figures)]
    power.write_csv(written, tmp_path / "power.csv", "spawn-kick power")
    read = power.read_csv(tmp_path / "power.csv")
    assert read == written
    assert (tmp_path / "power.csv").read_text().startswith("# written by spawn-kick power\n")


@pytest.mark.parametrize("change, message", [
    (lambda line: line.replace(",171.1,", ",watts,"), "p_steady_uw should be a number"),
    (lambda line: line.replace(",171.1,", ",,"), "p_steady_uw should be a number"),
    (lambda line: line.replace(",22,", ",256,"), "code should be a code"),
    (lambda line: line.rsplit(",", 1)[0], "needs 17 fields"),
    (lambda line: line + "\n" + line, "is given twice"),
])
def test_garbled_csv_fails(tmp_path, change, message):
    figures = {name: value for name, value in zip(power.FIGURES, (171.1, 3490.4, 0.803, 60.9, -0.003, -10.03, 0.806, 0.806))}
    power.write_csv([power.Row("ours", "tt", 1.5, 27, 22, figures)], tmp_path / "power.csv", "spawn-kick power")
    lines = (tmp_path / "power.csv").read_text().splitlines()
    (tmp_path / "power.csv").write_text("\n".join([*lines[:2], change(lines[2])]) + "\n")
    with pytest.raises(power.PowerError, match=message):
        power.read_csv(tmp_path / "power.csv")


def test_missing_csv_fails(tmp_path):
    with pytest.raises(power.PowerError, match="cannot read the power characterisation"):
        power.read_csv(tmp_path / "absent.csv")


# SECOND METHOD ON THE EXTRACTED CORE
# The stated crystal, started by its motional current at 0.8 and 1.2 times the steady current that the
# power bench found, must grow from the first and decay from the second, at the rate that the bench's
# R_N at those currents gives through (|R_N| - R_M) / 2 L_M. The envelope bench starts from the pins'
# small-signal op, and the bench reads R_N a few us after each jump of i_M, while the self-bias
# settles with a time constant near 4 us and moves R_N by a few per cent. A factor of 1.5 holds both
# and still fails a swapped sign or a factor of 2.
GROWTH_FACTOR = 1.5

# The envelope runs leave CI. runs/power_envelope.py runs them once and records their growth in
# runs/power-envelope.csv, and CI holds that record to the power bench's R_N. The runs started at
# fractions of the recorded steady current, so the bench's must agree with it. A few per cent there
# moves R_N by less than the growth factor allows, and more means an extraction that the record's
# hash does not see.
STEADY_AGREEMENT = 0.02


def steady_agrees(bench_ua, recorded_ua):
    return math.isfinite(bench_ua) and abs(bench_ua / recorded_ua - 1) <= STEADY_AGREEMENT


@pytest.mark.parametrize("bench_ua, agrees", [(3490.4 * 1.0199, True), (3490.4 * 1.0201, False),
                                              (3490.4 * 0.9801, True), (3490.4 * 0.9799, False),
                                              (float("nan"), False)])
def test_steady_current_just_past_its_agreement(bench_ua, agrees):
    assert steady_agrees(bench_ua, 3490.4) == agrees


def test_envelope_of_the_stated_crystal_agrees_with_the_power_bench(root, tmp_path, crystal):
    record = power.read_envelope_record(root)
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    core, chirp = root / "build/pex/xo_core.spice", root / "build/spice/chirp_gen.spice"
    code = root / "build/spice/xo_core_code.spice"
    assert core.exists() and chirp.exists() and code.exists(), "run make build first"
    (tmp_path / "build/spice").mkdir(parents=True)
    shutil.copy(code, tmp_path / "build/spice/xo_core_code.spice")
    point, library = currents.Point("tt", 1.5, 27), currents.model_library("sky130A")
    includes = [root / "signoff/crystal.spice", core, chirp]

    bench = ngspice.run([power.deck(point, root / "benches/power.sp", library, includes, True)], tmp_path)
    figures = bench.figures[0]
    assert steady_agrees(figures["im_ss_ua"], record["im_ss_ua"]), (figures, record)

    expected_low = power.growth_expected(figures["rn_at_80pct_ohm"], crystal)
    expected_high = power.growth_expected(figures["rn_at_120pct_ohm"], crystal)
    assert expected_low > 0 > expected_high
    assert power.growth_agrees(record["growth_low_per_s"], expected_low, GROWTH_FACTOR), (record, expected_low)
    assert power.growth_agrees(record["growth_high_per_s"], expected_high, GROWTH_FACTOR), (record, expected_high)


# RECORD OF THE ENVELOPE RUNS
RECORDED_ENVELOPE = {"growth_low_per_s": 2330.0, "growth_high_per_s": -1841.0, "rn_at_80pct_ohm": -28.68,
                     "rn_at_120pct_ohm": 4.76, "im_ss_ua": 3490.4, "power_cpu_s": 150.0, "envelope_cpu_s": 130.0}


def planted_sources(root, folder):
    """A copy of the envelope runs' sources in folder, with a record of them."""
    for name in power.ENVELOPE_SOURCES:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(root / name, folder / name)
    power.write_envelope_record(folder / power.ENVELOPE_RECORD, "0000000", RECORDED_ENVELOPE,
                                power.envelope_digest(folder))
    return folder


def test_envelope_record_of_unchanged_sources_reads(root, tmp_path):
    assert power.read_envelope_record(planted_sources(root, tmp_path)) == RECORDED_ENVELOPE


@pytest.mark.parametrize("name", power.ENVELOPE_SOURCES)
def test_changed_source_makes_the_envelope_record_stale(root, tmp_path, name):
    folder = planted_sources(root, tmp_path)
    with open(folder / name, "a") as source:
        source.write("\n")
    with pytest.raises(power.PowerError, match="runs/power-envelope.csv is stale: rerun runs/power_envelope.py"):
        power.read_envelope_record(folder)


def test_changed_envelope_start_makes_the_record_stale(root, tmp_path, monkeypatch):
    folder = planted_sources(root, tmp_path)
    monkeypatch.setattr(power, "ENVELOPE_WINDOWS", (2e-6, 8e-6))
    with pytest.raises(power.PowerError, match="is stale"):
        power.read_envelope_record(folder)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(", sources ", ", "), "names no hash of the sources"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("growth_high")),
     "holds no growth_high_per_s"),
    (lambda text: text.replace("growth_low_per_s,2330", "growth_low_per_s,fast"), "should be a number"),
])
def test_garbled_envelope_record_fails(root, tmp_path, change, message):
    folder = planted_sources(root, tmp_path)
    record = folder / power.ENVELOPE_RECORD
    record.write_text(change(record.read_text()))
    with pytest.raises(power.PowerError, match=message):
        power.read_envelope_record(folder)


def test_missing_envelope_record_fails(root, tmp_path):
    folder = planted_sources(root, tmp_path)
    (folder / power.ENVELOPE_RECORD).unlink()
    with pytest.raises(power.PowerError, match="cannot read the record"):
        power.read_envelope_record(folder)


def test_missing_envelope_source_fails(root, tmp_path):
    folder = planted_sources(root, tmp_path)
    (folder / "layout/xo_core.tcl").unlink()
    with pytest.raises(power.PowerError, match="xo_core.tcl: cannot read a source of the envelope runs"):
        power.read_envelope_record(folder)


# NRB ROW
# The row's bound is the greatest |R_N| that the start-up budget asks at any of its twelve points:
# the chirp window ends at the chirp_cross row's 40 us, the start-up row allows 158 us, and the chirp
# at the chirp_rate row's bound leaves the least |i_M|_CI, of which the drivers keep 0.8.
def test_nrb_row_bound_is_the_budget_at_its_most_demanding_point(root, crystal):
    config = tomllib.loads((root / "signoff/quickstart_xo.toml").read_text())
    own = {row["name"]: row for row in config["spec"]}
    limits = spec.load_limits(root / "signoff/quickstart_xo.limits.toml")
    rate = own["chirp_rate"]["max"] * 1e12
    budget = (limits.rows["startup"].maximum - limits.rows["chirp_cross"].maximum) * 1e-6
    at = own["nrb_rn"]["at"]
    corners = {corner.process for corner in limits.corners}
    rows = [row for row in power.read_csv(root / "doc/xo_core_power.csv")
            if row.vdd in at["vdd"] and row.temp in at["temp"] and row.process in corners]
    assert len(rows) == len(corners) * len(at["vdd"]) * len(at["temp"])
    needed = [power.nrb_least_rn(crystal, row.vdd, row.figures["im_ss_ua"] * 1e-6, rate, budget) for row in rows]
    assert own["nrb_rn"]["min"] == math.ceil(max(needed))
