import shutil
import subprocess

import pytest

from spawn_kick import cli, currents, ngspice, sizing, spec, trim

WEIGHTS = (1, 2, 4, 8, 16, 32, 64, 128)


@pytest.fixture(autouse=True)
def needs_ngspice():
    assert shutil.which("ngspice"), "ngspice is not on PATH"


# CASE CORES
def weight_lines(weights):
    words = [f"bank_weight{bit}={weight:g}" for bit, weight in enumerate(weights)]
    return f".param {' '.join(words[:4])}\n+ {' '.join(words[4:])}\n"


def weighted_core(root, folder, weights):
    """A copy of the weighted linear core with the given weight for each bit."""
    text = (root / "tests/cases/xo_core_trim_weighted.spice").read_text()
    assert text.count(weight_lines(WEIGHTS)) == 1
    path = folder / ("core_" + "_".join(f"{weight:g}" for weight in weights).replace("-", "m") + ".spice")
    path.write_text(text.replace(weight_lines(WEIGHTS), weight_lines(weights)))
    return path


def trim_deck(root, core, name="linear", every_code=False, vdd=1.5):
    includes = [root / "signoff/crystal.spice", core, root / "tests/cases/chirp_gen_open.spice"]
    return trim.deck(currents.Point("tt", vdd, 27), root / "benches/trim.sp", root / "tests/cases/empty_models.lib",
                     includes, name, every_code)


def run_decks(decks, folder):
    return ngspice.run(decks, folder, jobs=2).figures


# TRIM BENCH ON LINEAR CORES
# On the weighted core gm(code) is 0.1 mS a unit of the enabled weights, less the 1 nS that the bias
# resistor feeds forward into xout. The feed-forward cancels in every step and in the LSB, so the carry
# into bit k steps by S_k = (w_k - (w_0 + ... + w_(k-1))) / (W / 255) LSB, W the sum of all eight
# weights, and DNL_k = S_k - 1.
def test_correct_linear_bank_gives_gm_in_proportion_and_steps_of_one_lsb(root, tmp_path):
    figures = run_decks([trim_deck(root, weighted_core(root, tmp_path, WEIGHTS))], tmp_path / "runs")[0]
    for code in trim.CARRY_CODES:
        assert figures[trim.gm_figure(code)] == pytest.approx(0.1 * code - 1e-6, abs=1e-5), code
    assert figures["gm_255_ms"] == pytest.approx(25.5, rel=1e-5)
    for name in trim.DNL_FIGURES:
        assert figures[name] == pytest.approx(0, abs=1e-6), name
    assert figures["step_least_lsb"] == pytest.approx(1, abs=1e-6)


def test_existing_trim_linear_core_gives_the_same(root, tmp_path):
    figures = run_decks([trim_deck(root, root / "tests/cases/xo_core_trim_linear.spice")], tmp_path)[0]
    assert figures["gm_128_ms"] == pytest.approx(12.8, rel=1e-5)
    assert figures["step_least_lsb"] == pytest.approx(1, abs=1e-6)


# Segment 7 at 64: W = 191, LSB = 191/255 units. The carry into bit 7 steps by 64 - 127 = -63 units,
# -63 * 255/191 = -84.110 LSB and DNL_7 = -85.110, and each lower carry by one unit, 255/191 = 1.3351 LSB.
def test_segment_seven_halved_by_hand(root, tmp_path):
    weights = (*WEIGHTS[:7], 64)
    row = trim.row_from(run_decks([trim_deck(root, weighted_core(root, tmp_path, weights))], tmp_path / "runs")[0],
                        currents.Point("tt", 1.5, 27), "halved")
    assert row.dnl[7] == pytest.approx(-85.110, abs=1e-3)
    for bit in range(7):
        assert row.dnl[bit] == pytest.approx(0.33508, abs=1e-4), bit
    assert row.step_least_lsb == pytest.approx(-84.110, abs=1e-3)
    assert row.least_bit == 7
    assert row.lsb_ms == pytest.approx(0.1 * 191 / 255, rel=1e-5)


# Segment k at half leaves W = 255 - 2^(k-1) units. The carry into bit k steps by 1 - 2^(k-1) units,
# each carry above it by 1 + 2^(k-1) and each below by one, so the least step is the one into bit k,
# (1 - 2^(k-1)) * 255 / (255 - 2^(k-1)) LSB. It is zero at k = 1 and negative above.
# At k = 3, W = 251 and the step is -3 * 255/251 = -3.0478 LSB, DNL_3 = -4.0478.
@pytest.mark.parametrize("segment, least", [
    (1, 0.0), (2, -1.007905), (3, -3.047809), (4, -7.226721), (5, -16.004184), (6, -35.448430), (7, -84.109948),
])
def test_any_segment_halved_by_hand(root, tmp_path, segment, least):
    weights = list(WEIGHTS)
    weights[segment] //= 2
    figures = run_decks([trim_deck(root, weighted_core(root, tmp_path, weights))], tmp_path / "runs")[0]
    assert figures[f"dnl_{segment}_lsb"] == pytest.approx(least - 1, abs=1e-4)
    assert figures["step_least_lsb"] == pytest.approx(least, abs=1e-4)
    row = trim.row_from(figures, currents.Point("tt", 1.5, 27), f"segment{segment}")
    assert row.least_bit == segment
    assert trim.misses([row], 0.1) == [row]


# Each case is built from its carry steps s_k in units, w_k = s_k + w_0 + ... + w_(k-1), L = W/255 units.
# Steps (0.3, 1, 1, 1, 1, 1, 1, 1): W = 165.4, S_0 = 0.3/L = 0.4625 against 1.5417 at every other bit.
# Steps (1, 0.4, 1, 1, 1, 1, 1, 1.2): W = 216.8, S_1 = 0.4/L = 0.4705, S_7 = 1.2/L = 1.4114.
# Steps (1, 1, 0.8, 1, 1, 1, 1, 1.9): W = 249.5, S_2 = 0.8/L = 0.8176, while DNL_7 = 1.9/L - 1 = +0.9419
# is the greatest |DNL|.
# Steps (1, 1, 1.2, 0.8, 0.8, 0.8, 0.8, 0.2): W = 254.6, S_7 = 0.2/L = 0.2003, S_3 to S_6 = 0.8013.
# Steps (1, 1, 1, 1, 1, 1, 1, -0.5): W = 253.5, S_7 = -0.5/L = -0.5030, every other 1.0059.
@pytest.mark.parametrize("weights, bit, wanted", [
    ((0.3, 1.3, 2.6, 5.2, 10.4, 20.8, 41.6, 83.2), 0, 0.462515),
    ((1, 1.4, 3.4, 6.8, 13.6, 27.2, 54.4, 109), 1, 0.470480),
    ((1, 2, 3.8, 7.8, 15.6, 31.2, 62.4, 125.7), 2, 0.817635),
    ((1, 2, 4.2, 8, 16, 32, 64, 127.4), 7, 0.200314),
    ((1, 2, 4, 8, 16, 32, 64, 126.5), 7, -0.502959),
])
def test_bench_takes_the_least_step_at_any_bit(root, tmp_path, weights, bit, wanted):
    figures = run_decks([trim_deck(root, weighted_core(root, tmp_path, weights))], tmp_path / "runs")[0]
    assert figures[f"dnl_{bit}_lsb"] == pytest.approx(wanted - 1, abs=1e-4)
    others = [1 + figures[name] for index, name in enumerate(trim.DNL_FIGURES) if index != bit]
    assert min(others) > wanted + 0.1
    assert figures["step_least_lsb"] == pytest.approx(wanted, abs=1e-4)
    assert trim.row_from(figures, currents.Point("tt", 1.5, 27), "ours").least_bit == bit


@pytest.mark.parametrize("weights", [tuple(-weight for weight in WEIGHTS), (0,) * 8])
def test_bench_prints_no_dnl_when_gm_does_not_rise(root, tmp_path, weights):
    deck = trim_deck(root, weighted_core(root, tmp_path, weights))
    with pytest.raises(ngspice.SpiceError, match="no line 'dnl_0_lsb = number'"):
        run_decks([deck], tmp_path / "runs")
    log = (tmp_path / "runs/worker0" / f"{deck.name}.log").read_text()
    assert "gm(255) does not exceed gm(0), so no DNL or least step is given" in log
    assert "dnl_" not in log.replace("no DNL", "")
    assert "step_least_lsb" not in log


# Code 128's analysis fails on this core. The bench must go on to code 255 with a fresh figure and
# print no DNL, and spawn-kick must stop on ngspice's error.
def test_bench_prints_no_dnl_when_a_code_has_no_figure(root, tmp_path):
    deck = trim_deck(root, root / "tests/cases/xo_core_trim_fails_at_128.spice")
    (tmp_path / ".spiceinit").write_text(ngspice.SPICEINIT)
    (tmp_path / "deck.sp").write_text(deck.text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    text = done.stdout + done.stderr
    printed = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in text.splitlines()
               if line.startswith(("gm_", "dnl_", "step_"))}
    assert "gm_128_ms" not in printed
    assert printed["gm_127_ms"] == pytest.approx(12.7, rel=1e-5)
    assert printed["gm_255_ms"] == pytest.approx(25.5, rel=1e-5)
    assert not any(name.startswith(("dnl_", "step_")) for name in printed)
    assert "a code has no figure, so no DNL or least step is given" in text
    with pytest.raises(ngspice.SpiceError, match="ngspice reports 'Error"):
        trim.characterise([currents.Point("tt", 1.5, 27)],
                          {"fails": root / "tests/cases/xo_core_trim_fails_at_128.spice"}, root / "benches/trim.sp",
                          root / "tests/cases/empty_models.lib", root / "signoff/crystal.spice",
                          root / "tests/cases/chirp_gen_open.spice", tmp_path / "runs", 1)


def test_characterisation_gives_a_row_a_point_and_netlist(root, tmp_path):
    netlists = {"correct": weighted_core(root, tmp_path, WEIGHTS),
                "halved": weighted_core(root, tmp_path, (*WEIGHTS[:7], 64))}
    points = [currents.Point("tt", vdd, 27) for vdd in (1.2, 1.8)]
    rows, batch = trim.characterise(points, netlists, root / "benches/trim.sp", root / "tests/cases/empty_models.lib",
                                    root / "signoff/crystal.spice", root / "tests/cases/chirp_gen_open.spice",
                                    tmp_path / "runs", 2)
    assert [(row.netlist, row.vdd) for row in rows] == [("correct", 1.2), ("correct", 1.8), ("halved", 1.2),
                                                        ("halved", 1.8)]
    assert batch.workers == 2
    line, failed = trim.judge(rows, 0.1)
    assert failed
    assert line.startswith("least step -84.110 LSB at bit 7 (tt, 1.2 V, 27 C, halved), against a min of 0.1 LSB")
    assert line.endswith("; 2 of 4 points under")
    assert not trim.judge(rows[:2], 0.1)[1]


def test_every_code_run_gives_gm_at_every_code(root, tmp_path):
    deck = trim_deck(root, weighted_core(root, tmp_path, WEIGHTS), every_code=True)
    assert trim.EVERY_LINE in deck.text and trim.CARRY_LINE not in deck.text
    figures = run_decks([deck], tmp_path / "runs")[0]
    assert len([name for name in figures if name.startswith("gm_")]) == 256
    for code in range(256):
        assert figures[trim.gm_figure(code)] == pytest.approx(0.1 * code - 1e-6, abs=1e-5), code


# The band bench on the trim-linear core gives 5.129 at code 8 and 4.488 at code 7 (tests/test_band_bench.py).
def test_every_code_pairs_the_allowance_with_its_code(root, tmp_path):
    rows, row, batch = trim.every_code(currents.Point("tt", 1.5, 27), "linear", weighted_core(root, tmp_path, WEIGHTS),
                                       root / "benches/trim.sp", root / "benches/band.sp",
                                       root / "tests/cases/empty_models.lib", root / "signoff/crystal.spice",
                                       root / "tests/cases/chirp_gen_open.spice", tmp_path / "runs", 3, 5.0)
    assert [item.code for item in rows] == list(range(256))
    assert len(batch.figures) == 129
    assert rows[7].allowance == pytest.approx(4.488, rel=0.01)
    assert rows[8].allowance == pytest.approx(5.129, rel=0.01)
    assert rows[9].allowance > rows[8].allowance
    assert rows[200].gm_ms == pytest.approx(20.0, rel=1e-5)
    assert row.step_least_lsb == pytest.approx(1, abs=1e-6)


@pytest.mark.parametrize("lines", ["compose codes values 0 255", f"{trim.CARRY_LINE}\n{trim.CARRY_LINE}"])
def test_bench_without_one_carry_line_fails_the_every_code_run(root, tmp_path, lines):
    bench = tmp_path / "trim.sp"
    bench.write_text((root / "benches/trim.sp").read_text().replace(trim.CARRY_LINE, lines))
    with pytest.raises(trim.TrimError, match="holds no single line 'compose codes values 0 1 2"):
        trim.deck(currents.Point("tt", 1.5, 27), bench, root / "tests/cases/empty_models.lib", [], every_code=True)


def test_missing_trim_bench_fails(root, tmp_path):
    with pytest.raises(trim.TrimError, match="absent.sp: cannot read the trim bench"):
        trim.deck(currents.Point("tt", 1.5, 27), tmp_path / "absent.sp", root / "tests/cases/empty_models.lib", [])


# FIGURES TO ROWS
def linear_figures(weights=WEIGHTS):
    total = sum(weights)
    gm = {code: 0.1 * sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in range(256)}
    figures = {trim.gm_figure(code): gm[code] for code in trim.CARRY_CODES}
    steps = [(weights[bit] - sum(weights[:bit])) / (total / 255) for bit in range(8)]
    figures |= {name: step - 1 for name, step in zip(trim.DNL_FIGURES, steps)}
    figures["step_least_lsb"] = min(steps)
    return figures


def test_row_from_figures(root):
    row = trim.row_from(linear_figures((1, 2, 4, 8, 16, 32, 64, 64)), currents.Point("ss", 1.2, -30), "halved")
    assert (row.netlist, row.process, row.vdd, row.temp) == ("halved", "ss", 1.2, -30)
    assert row.step_least_lsb == pytest.approx(-84.110, abs=1e-3)
    assert row.least_bit == 7


@pytest.mark.parametrize("name", ["gm_0_ms", "gm_128_ms", "gm_255_ms", "dnl_3_lsb", "step_least_lsb"])
def test_missing_figure_fails(name):
    figures = linear_figures()
    del figures[name]
    with pytest.raises(trim.TrimError, match=f"tt, 1.5 V, 27 C, ours: the trim bench gives no {name}"):
        trim.row_from(figures, currents.Point("tt", 1.5, 27), "ours")


# The least step of the bits is checked to rounding, so a bench that took the greatest step, or the
# step at the last bit, fails even where the gm check's looser tolerance would pass it.
@pytest.mark.parametrize("change, message", [
    ({"dnl_4_lsb": 0.02}, "gives DNL 0.02 LSB at bit 4, but its gm give "),
    ({"step_least_lsb": 0.3}, "gives step_least_lsb 0.3, but the least step of its bits is 1"),
    ({"step_least_lsb": 1.001}, "gives step_least_lsb 1.001, but the least step of its bits is 1"),
    ({"gm_255_ms": 0.0}, "gm\\(255\\) 0 mS does not exceed gm\\(0\\) 0 mS"),
])
def test_figures_that_disagree_fail(change, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.row_from(linear_figures() | change, currents.Point("tt", 1.5, 27), "ours")


# JUDGEMENT
def row(step, process="tt", netlist="ours", bit=0):
    dnl = [0.0] * 8
    dnl[bit] = step - 1
    return trim.Row(netlist, process, 1.5, 27, 0.075, tuple(dnl), step)


@pytest.mark.parametrize("value, failed", [(0.09, True), (0.1, False), (0.11, False)])
def test_judge_at_the_bound(value, failed):
    line, missed = trim.judge([row(0.8), row(value, "ss")], 0.1)
    assert missed is failed
    assert line.startswith(f"least step {value:.3f} LSB at bit 0 (ss, 1.5 V, 27 C, ours), against a min of 0.1 LSB")
    assert line.endswith("; 1 of 2 points under" if failed else "; all 2 points hold")


@pytest.mark.parametrize("order", [0, 1])
def test_worst_is_the_least_step_in_either_order(order):
    rows = [row(0.09, "ss", bit=6), row(0.11, "ff", bit=1), row(0.95, "tt", bit=7)]
    rows = rows if order == 0 else rows[::-1]
    assert trim.worst(rows).process == "ss"
    assert trim.worst(rows).least_bit == 6
    assert [found.process for found in trim.misses(rows, 0.1)] == ["ss"]
    assert {found.process for found in trim.misses(rows, 0.12)} == {"ss", "ff"}


# In each case the greatest |DNL| lies at another bit, where the step is above 1 LSB.
@pytest.mark.parametrize("dnl, bit", [
    ((-0.6, 0, 0, 0, 0, 0, 0, 0.9), 0),
    ((0.9, 0, 0, 0, 0, 0, 0, -0.6), 7),
    ((0.2, -0.1, 0.3, -0.4, 0.1, 0, 0.7, 0.5), 3),
])
def test_least_bit_of_unequal_bits_early_or_late(dnl, bit):
    assert trim.Row("ours", "tt", 1.5, 27, 0.075, dnl, 1 + min(dnl)).least_bit == bit


def test_negative_and_zero_steps_miss():
    assert trim.misses([row(0.0), row(-84.1, "ss", bit=7)], 0.1) == [row(0.0), row(-84.1, "ss", bit=7)]


def test_judge_of_no_rows_fails():
    with pytest.raises(trim.TrimError, match="no rows to judge"):
        trim.judge([], 0.1)


# CHARACTERISATION FILE
def test_characterisation_round_trips(tmp_path):
    rows = [trim.Row("ours", "ss", 1.2, -30, 0.0208527, (0.03, 0.01, 0, -0.01, -0.01, -0.02, -0.03, -0.155), 0.845),
            trim.Row("segment7", "ff", 1.8, 125, 0.066, (0.3,) * 7 + (-85.1,), -84.1)]
    path = tmp_path / "trim.csv"
    trim.write_csv(rows, path, "spawn-kick trim")
    assert path.read_text().startswith("# written by spawn-kick trim\nnetlist,process,vdd,temp,lsb_ms,dnl_0_lsb,")
    assert trim.read_csv(path) == rows


def test_absent_characterisation_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="absent.csv: cannot read the trim characterisation"):
        trim.read_csv(tmp_path / "absent.csv")


HEADER = ",".join(trim.HEADER)
GOOD = "ours,tt,1.5,27,0.0745,0.28,0.05,0.02,-0.01,-0.03,-0.05,-0.09,-0.45,0.55"


@pytest.mark.parametrize("lines, message", [
    ([], "the first row must be the header"),
    (["netlist,process,vdd,temp,step_least_lsb", GOOD], "the first row must be the header"),
    ([HEADER.replace("step_least_lsb", "dnl_lsb"), GOOD], "the first row must be the header"),
    ([HEADER], "holds no row"),
    ([HEADER, GOOD.rsplit(",", 1)[0]], "line 3: needs 14 fields, has 13"),
    ([HEADER, GOOD.rsplit(",", 1)[0] + ",abc"], "line 3: step_least_lsb should be a number, not 'abc'"),
    ([HEADER, GOOD.rsplit(",", 1)[0] + ",0.45"], "line 3: the row gives step_least_lsb 0.45, but the least step of "
                                                 "its bits is 0.55"),
    ([HEADER, GOOD.replace(",-0.45,", ",0.45,")], "line 3: the row gives step_least_lsb 0.55, but the least step of "
                                                  "its bits is 0.91"),
    ([HEADER, GOOD.replace(",27,", ",warm,")], "line 3: temp should be a number, not 'warm'"),
    ([HEADER, GOOD.replace("0.0745", "nan")], "line 3: lsb_ms should be a finite number, not 'nan'"),
    ([HEADER, GOOD.replace("ours,tt", ",tt")], "line 3: names no netlist or process"),
])
def test_garbled_characterisation_fails(tmp_path, lines, message):
    path = tmp_path / "trim.csv"
    path.write_text("\n".join(["# garbled characterisation case", *lines]) + "\n")
    with pytest.raises(trim.TrimError, match=message):
        trim.read_csv(path)


# BOUND AND POINTS
def config(tmp_path, rows):
    path = tmp_path / "config.toml"
    path.write_text("\n".join(f'[[spec]]\nname = "{name}"\nfigure = "trim.step_least_lsb"\n{bound}\n'
                              for name, bound in rows))
    return path


def test_bound_is_the_min_of_the_trim_step_row(tmp_path):
    assert trim.row_bound(config(tmp_path, [("allowance_supply", "min = 5"), ("trim_step", "min = 0.1")])) == 0.1


def test_configuration_holds_the_trim_step_row_at_a_tenth_of_an_lsb(root):
    assert trim.row_bound(root / "signoff/quickstart_xo.toml") == 0.1


@pytest.mark.parametrize("rows, message", [
    ([("allowance_supply", "min = 5")], "needs one \\[\\[spec\\]\\] row named trim_step, has 0; or pass --bound"),
    ([("trim_dnl", "max = 0.5")], "named trim_step, has 0"),
    ([("trim_step", "min = 0.1"), ("trim_step", "min = 0.2")], "named trim_step, has 2"),
    ([("trim_step", "max = 0.1")], "the row trim_step needs a min above zero, not None"),
    ([("trim_step", "min = 0")], "needs a min above zero, not 0"),
    ([("trim_step", "min = -0.1")], "needs a min above zero, not -0.1"),
    ([("trim_step", "min = nan")], "needs a min above zero, not nan"),
    ([("trim_step", 'min = "0.1"')], "needs a min above zero, not '0.1'"),
    ([("trim_step", "min = true")], "needs a min above zero, not True"),
])
def test_garbled_bound_fails(tmp_path, rows, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.row_bound(config(tmp_path, rows))


def test_unreadable_configuration_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="absent.toml: cannot read the configuration"):
        trim.row_bound(tmp_path / "absent.toml")
    path = tmp_path / "garbled.toml"
    path.write_text("[[spec]\n")
    with pytest.raises(trim.TrimError, match="garbled.toml: not valid TOML"):
        trim.row_bound(path)


def test_points_are_the_corners_and_every_process_at_the_extremes(root):
    points = trim.default_points(spec.load_limits(root / "signoff/quickstart_xo.limits.toml"))
    assert points[0] == currents.Point("tt", 1.5, 27)
    assert len(points) == 13
    assert set(points[1:]) == {currents.Point(process, vdd, temp) for process in ("tt", "ss", "ff")
                               for vdd in (1.2, 1.8) for temp in (-30, 125)}


# COMMAND
def written(tmp_path, rows):
    path = tmp_path / "trim.csv"
    trim.write_csv(rows, path, "spawn-kick trim")
    return path


@pytest.mark.parametrize("value, status", [(0.09, 1), (0.1, 0), (0.11, 0)])
def test_command_judges_a_written_characterisation(tmp_path, capsys, value, status):
    path = written(tmp_path, [row(0.8), row(value, "ff", bit=5)])
    assert cli.main(["trim", "--judge", str(path), "--bound", "0.1"]) == status
    assert f"least step {value:.3f} LSB at bit 5 (ff, 1.5 V, 27 C, ours)" in capsys.readouterr().out


def test_command_takes_the_bound_from_the_trim_step_row(tmp_path, capsys):
    path = written(tmp_path, [row(0.8), row(0.15, "ff")])
    status = cli.main(["trim", "--judge", str(path), "--config", str(config(tmp_path, [("trim_step", "min = 0.2")]))])
    assert status == 1
    assert "against a min of 0.2 LSB; 1 of 2 points under" in capsys.readouterr().out


@pytest.mark.parametrize("bound", ["0", "-0.5", "nan", "inf"])
def test_command_refuses_a_bound_that_is_no_bound(tmp_path, capsys, bound):
    path = written(tmp_path, [row(0.8)])
    assert cli.main(["trim", "--judge", str(path), f"--bound={bound}"]) == 2
    assert "--bound needs a number of LSB above zero" in capsys.readouterr().err


def test_command_without_a_bound_row_fails(tmp_path, capsys):
    path = written(tmp_path, [row(0.8)])
    status = cli.main(["trim", "--judge", str(path), "--config", str(config(tmp_path, [("other", "min = 1")]))])
    assert status == 2
    assert "needs one [[spec]] row named trim_step, has 0; or pass --bound" in capsys.readouterr().err


def test_command_with_a_missing_netlist_fails(tmp_path, capsys):
    status = cli.main(["trim", "--bound", "0.1", "--netlist", f"gone={tmp_path / 'gone.spice'}",
                       "--out", str(tmp_path / "out.csv"), "--runs", str(tmp_path / "runs")])
    assert status == 2
    assert "gone.spice: the netlist is missing (run make build)" in capsys.readouterr().err
    assert not (tmp_path / "out.csv").exists()


def test_every_code_takes_one_netlist(root, tmp_path, capsys):
    core = str(root / "tests/cases/xo_core_trim_linear.spice")
    status = cli.main(["trim", "--bound", "0.1", "--every-code", "--netlist", f"one={core}", "--netlist",
                       f"two={core}", "--chirp-netlist", str(root / "tests/cases/chirp_gen_open.spice"),
                       "--csv", str(tmp_path / "codes.csv"), "--plot", str(tmp_path / "codes.png")])
    assert status == 2
    assert "--every-code takes one --netlist" in capsys.readouterr().err


# FAULT PATCH
def test_segment_seven_patch_halves_segment_seven_alone(root, tmp_path):
    (tmp_path / "design").mkdir()
    shutil.copy(root / "design/sizing.toml", tmp_path / "design/sizing.toml")
    patch = root / "tests/faults/segment7_halved.patch"
    assert patch.read_text().startswith("Deliberate test bug for the faults check")
    subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    before = sizing.load(root / "design/sizing.toml").fingers
    assert sizing.load(tmp_path / "design/sizing.toml").fingers == [*before[:7], before[7] // 2]
    assert before[7] == 128


# Segment 0 has one finger, so halving it asks for none, which the sizing refuses.
def test_segment_zero_cannot_be_halved(sizing_table):
    sizing_table["xo_core"]["bank"]["fingers"][0] = 0
    with pytest.raises(sizing.SizingError, match="needs 8 whole numbers of 1 or more"):
        sizing.core_sizes(sizing_table, "sizing.toml")


def test_carry_codes_are_every_major_carry():
    wanted = {0, 255} | {1 << bit for bit in range(8)} | {(1 << bit) - 1 for bit in range(8)}
    assert set(trim.CARRY_CODES) == wanted
    assert len(trim.CARRY_CODES) == 16
