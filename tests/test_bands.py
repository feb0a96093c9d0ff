import math
import re
from dataclasses import replace

import pytest

from spawn_kick import bands, cli, sizing, spec
from spawn_kick.bands import BandError, Row

EDGES = (1.2, 1.35, 1.65, 1.8)
FALLING = (44, 22, 14)
RISING = (14, 22, 44)
SUPPLY_RANGE = (1.2, 1.8)
LIMITS = "signoff/quickstart_xo.limits.toml"
SIZES = "tests/cases/sizing_bands.toml"
THREE = "tests/cases/bands_three.csv"
AT_BOUND = "tests/cases/bands_at_bound.csv"


def banded(codes, edges=EDGES):
    return tuple(sizing.Band(low, high, code) for low, high, code in zip(edges, edges[1:], codes))


def new_row(vdd, code, allowance=6.0, least_code=None, netlist="ours", process="ss", temp=-30.0):
    return Row(netlist, process, vdd, temp, code, allowance, least_code)


@pytest.fixture
def three(root):
    return bands.read_csv(root / THREE)


def test_supply_range_is_that_of_the_limits_corners(root):
    corners = spec.load_limits(root / LIMITS).corners
    assert (min(corner.vdd for corner in corners), max(corner.vdd for corner in corners)) == SUPPLY_RANGE


# FOR_RAIL
@pytest.mark.parametrize("codes, wanted", [
    (FALLING, {1.2: 44, 1.275: 44, 1.349: 44, 1.35: 22, 1.351: 22, 1.5: 22, 1.649: 22, 1.65: 14, 1.651: 14, 1.8: 14}),
    (RISING, {1.2: 14, 1.275: 14, 1.349: 14, 1.35: 14, 1.351: 22, 1.5: 22, 1.649: 22, 1.65: 22, 1.651: 44, 1.8: 44}),
])
def test_single_supply_takes_the_code_of_its_band(codes, wanted):
    assert {vdd: bands.for_rail(banded(codes), vdd, 0, SUPPLY_RANGE).code for vdd in wanted} == wanted


@pytest.mark.parametrize("codes, band", [(FALLING, (1.35, 1.65, 22)), (RISING, (1.2, 1.35, 14))])
@pytest.mark.parametrize("offset", [0, -sizing.EDGE_TOLERANCE / 2, sizing.EDGE_TOLERANCE / 2])
def test_supply_on_an_edge_takes_the_smaller_code(codes, band, offset):
    assert bands.for_rail(banded(codes), 1.35 + offset, 0, SUPPLY_RANGE) == sizing.Band(*band)


def test_rail_of_ten_percent_about_the_middle_fills_the_middle_band():
    assert bands.for_rail(banded(FALLING), 1.5, 10, SUPPLY_RANGE) == sizing.Band(1.35, 1.65, 22)


@pytest.mark.parametrize("vdd, tolerance, names", [
    (1.35, 5, "1.2 V to 1.35 V (code 44) and 1.35 V to 1.65 V (code 22)"),
    (1.6, 5, "1.35 V to 1.65 V (code 22) and 1.65 V to 1.8 V (code 14)"),
    (1.5, 12, "1.2 V to 1.35 V (code 44), 1.35 V to 1.65 V (code 22) and 1.65 V to 1.8 V (code 14)"),
])
def test_rail_over_an_edge_fails_naming_both_bands(vdd, tolerance, names):
    with pytest.raises(BandError, match=re.escape(f"spans the bands {names}; no one code")):
        bands.for_rail(banded(FALLING), vdd, tolerance, SUPPLY_RANGE)


@pytest.mark.parametrize("vdd, tolerance", [(1.199, 0), (1.801, 0), (1.2, 1), (1.8, 1), (1.75, 5)])
def test_rail_leaving_the_supply_range_fails(vdd, tolerance):
    with pytest.raises(BandError, match="leaves the specification's supply range of 1.2 V to 1.8 V"):
        bands.for_rail(banded(FALLING), vdd, tolerance, SUPPLY_RANGE)


@pytest.mark.parametrize("vdd, tolerance, message", [
    (math.nan, 0, "positive number of volts"), (-1.5, 0, "positive number of volts"), (0, 0, "positive number of volts"),
    (1.5, -1, "percentage from 0 to under 100"), (1.5, 100, "percentage from 0 to under 100"),
    (1.5, math.nan, "percentage from 0 to under 100"),
])
def test_garbled_rail_fails(vdd, tolerance, message):
    with pytest.raises(BandError, match=message):
        bands.for_rail(banded(FALLING), vdd, tolerance, SUPPLY_RANGE)


# CODES_AT
@pytest.mark.parametrize("codes", [FALLING, RISING])
def test_codes_inside_a_band_are_its_own(codes):
    assert bands.codes_at(banded(codes), 1.275) == (codes[0], codes[0])
    assert bands.codes_at(banded(codes), 1.5) == (codes[1], codes[1])
    assert bands.codes_at(banded(codes), 1.8) == (codes[2], codes[2])


@pytest.mark.parametrize("codes", [FALLING, RISING])
def test_codes_on_an_edge_are_the_lower_band_then_the_upper(codes):
    assert bands.codes_at(banded(codes), 1.35) == (codes[0], codes[1])
    assert bands.codes_at(banded(codes), 1.65) == (codes[1], codes[2])


@pytest.mark.parametrize("vdd", [1.1, 1.199, 1.801, 1.9])
def test_codes_outside_every_band_fail(vdd):
    with pytest.raises(BandError, match="lies in no band"):
        bands.codes_at(banded(FALLING), vdd)


# LEAST_CODES
SEARCHED_ROWS = [
    new_row(1.2, 40, least_code=40), new_row(1.35, 40, least_code=31), new_row(1.5, 40, least_code=20),
    new_row(1.5, 24, least_code=20), new_row(1.65, 24, least_code=17), new_row(1.8, 24, least_code=24),
]


@pytest.mark.parametrize("rows", [SEARCHED_ROWS, SEARCHED_ROWS[::-1]])
def test_least_codes_take_the_largest_in_each_band(rows):
    assert bands.least_codes(banded((40, 24), (1.2, 1.5, 1.8)), rows) == [40, 24]


def test_least_codes_of_the_characterisation_are_the_band_codes(three):
    assert bands.least_codes(banded(FALLING), three) == list(FALLING)


def test_band_without_a_searched_point_fails():
    rows = [new_row(1.2, 44, least_code=44), new_row(1.275, 44, least_code=34)]
    with pytest.raises(BandError, match="the band 1.35 V to 1.65 V has no searched point"):
        bands.least_codes(banded(FALLING), rows)


def test_row_without_a_least_code_fails(three):
    rows = [replace(row, least_code=None) if (row.process, row.vdd) == ("ff", 1.5) else row for row in three]
    with pytest.raises(BandError, match="the band 1.35 V to 1.65 V has no searched point"):
        bands.least_codes(banded(FALLING), rows)


# WORST AND MISSES
@pytest.mark.parametrize("allowances", [(5.3, 5.1, 6.0), (6.0, 5.1, 5.3), (5.1, 6.0, 5.3)])
def test_worst_is_the_least_allowance(allowances):
    rows = [new_row(vdd, 44, allowance) for vdd, allowance in zip((1.2, 1.275, 1.35), allowances)]
    assert bands.worst(rows).allowance == 5.1


def test_worst_of_no_rows_fails():
    with pytest.raises(BandError, match="no rows to judge"):
        bands.worst([])


def test_misses_hold_only_rows_under_the_bound():
    under, at, over = new_row(1.2, 44, 4.999), new_row(1.275, 44, 5.0), new_row(1.35, 44, 6.2)
    assert bands.misses([under, at, over], 5.0) == [under]
    assert bands.misses([over, at], 5.0) == []


# JUDGE
def test_judge_passes_the_characterisation(three):
    lines, failed = bands.judge(banded(FALLING), three, search=True, bound=5.0)
    assert not failed
    assert lines[0] == "1.2 V to 1.35 V, code 44: least allowance 5.029 at ss, 1.2 V, -30 C, ours"
    assert lines[3] == "1.2 V to 1.35 V: least code that holds at every point of this run 44, as published"


@pytest.mark.parametrize("order", [1, -1])
def test_judge_fails_on_a_row_just_under_the_bound(three, order):
    rows = [replace(row, allowance=4.999) if (row.process, row.vdd, row.code, row.temp) == ("ff", 1.5, 22, 125)
            else row for row in three][::order]
    lines, failed = bands.judge(banded(FALLING), rows, search=False, bound=5.0)
    assert failed
    assert lines[1] == "1.35 V to 1.65 V, code 22: least allowance 4.999 at ff, 1.5 V, 125 C, ours; 1 of 12 under 5"


def test_judge_fails_when_a_least_code_differs_from_the_published(three):
    lines, failed = bands.judge(banded((44, 23, 14)), three, search=True, bound=5.0)
    assert failed
    assert "1.35 V to 1.65 V: least code that holds at every point of this run 22, published 23" in lines


def test_judge_names_a_band_with_no_point(three):
    rows = [row for row in three if row.vdd < 1.6]
    lines, failed = bands.judge(banded(FALLING), rows, search=False, bound=5.0)
    assert not failed
    assert lines[2] == "1.65 V to 1.8 V, code 14: no point of this run lies in the band"


# BAND_ROWS
@pytest.mark.parametrize("band", banded(FALLING), ids=str)
def test_band_rows_are_its_code_at_its_two_edges(three, band):
    found = bands.band_rows(band, three)
    assert len(found) == 8
    assert {row.code for row in found} == {band.code}
    assert sorted({row.vdd for row in found}) == [band.low, band.high]


def test_edge_lacking_a_condition_fails(three):
    rows = [row for row in three if (row.process, row.temp, row.vdd, row.code) != ("ff", 125, 1.65, 22)]
    with pytest.raises(BandError, match=re.escape("bands.csv has no row of code 22 at 1.65 V (ff, 125 C, ours)")):
        bands.band_rows(sizing.Band(1.35, 1.65, 22), rows, "bands.csv")


def test_netlist_only_in_the_middle_of_a_band_fails(three):
    rows = [*three, new_row(1.5, 22, netlist="theirs")]
    with pytest.raises(BandError, match=re.escape("no row of code 22 at 1.35 V (ss, -30 C, theirs)")):
        bands.band_rows(sizing.Band(1.35, 1.65, 22), rows)


def test_rows_of_another_code_fail_as_stale(three):
    with pytest.raises(BandError, match=re.escape("the characterisation has no row of code 41 at 1.2 V")):
        bands.band_rows(sizing.Band(1.2, 1.35, 41), three)


# CHARACTERISATION FILE
def test_characterisation_reads(three):
    assert len(three) == 36
    assert three[0] == Row("ours", "ss", 1.2, -30.0, 44, 5.029, 44)


@pytest.mark.parametrize("name", [THREE, AT_BOUND])
def test_characterisation_round_trips(root, tmp_path, name):
    rows = bands.read_csv(root / name)
    out = tmp_path / "reports/bands.csv"
    bands.write_csv(rows, out, "spawn-kick bands")
    assert out.read_text().startswith("# written by spawn-kick bands\n")
    assert bands.read_csv(out) == rows


def test_absent_characterisation_fails(tmp_path):
    with pytest.raises(BandError, match=re.escape(f"{tmp_path / 'absent.csv'}: cannot read the characterisation")):
        bands.read_csv(tmp_path / "absent.csv")


GOOD = "ours,ss,1.2,-30,44,5.029,44"


def write(tmp_path, *lines):
    path = tmp_path / "bands.csv"
    path.write_text("".join(line + "\n" for line in lines))
    return path


@pytest.mark.parametrize("lines, message", [
    ((), "the first row must be the header"),
    (("netlist,process,vdd,temp,code,allowance", GOOD[:-3]), "the first row must be the header"),
    ((GOOD,), "the first row must be the header"),
    ((",".join(bands.HEADER),), "holds no row"),
])
def test_file_without_header_or_rows_fails(tmp_path, lines, message):
    path = write(tmp_path, *lines)
    with pytest.raises(BandError, match=re.escape(f"{path}: {message}")):
        bands.read_csv(path)


@pytest.mark.parametrize("lines, message", [
    ((GOOD[:-3],), "line 3: needs 7 fields, has 6"),
    ((GOOD + ",1",), "line 3: needs 7 fields, has 8"),
    (("ours,ss,1.2v,-30,44,5.029,44",), "line 3: vdd should be a number, not '1.2v'"),
    (("ours,ss,1.2,-30,44,nan,44",), "line 3: allowance should be a finite number, not 'nan'"),
    (("ours,ss,1.2,-30,0,5.029,44",), "line 3: code should be a code from 1 to 255, not '0'"),
    (("ours,ss,1.2,-30,256,5.029,44",), "line 3: code should be a code from 1 to 255, not '256'"),
    (("ours,ss,1.2,-30,44,5.029,0",), "line 3: least_code should be a code from 1 to 255, not '0'"),
    ((",ss,1.2,-30,44,5.029,44",), "line 3: names no netlist or process"),
    ((GOOD, "ours,ss,1.20,-30,44,5.1,44"), "line 4: code 44 at ss, 1.2 V, -30 C, ours is given twice"),
])
def test_bad_row_fails_naming_file_and_line(tmp_path, lines, message):
    path = write(tmp_path, "# written by spawn-kick bands", ",".join(bands.HEADER), *lines)
    with pytest.raises(BandError, match=re.escape(f"{path}, {message}")):
        bands.read_csv(path)


@pytest.mark.parametrize("code", ["²", "٣"])
def test_code_in_other_digits_fails(tmp_path, code):
    path = write(tmp_path, ",".join(bands.HEADER), f"ours,ss,1.2,-30,{code},5.029,44")
    with pytest.raises(BandError, match="line 2: code should be a code from 1 to 255"):
        bands.read_csv(path)


# CODE COMMAND
def run_code(root, *words, characterisation=THREE, sizes=SIZES):
    return cli.main(["code", *words, "--sizes", str(root / sizes), "--limits", str(root / LIMITS),
                     "--characterisation", str(root / characterisation)])


@pytest.mark.parametrize("words, code, least", [
    (("--vdd", "1.5", "--tolerance", "10"), "code 22 (trim7 to trim0 00010110), the band 1.35 V to 1.65 V",
     "5.058 (ss, 1.35 V, -30 C, ours), against 5"),
    (("--vdd", "1.65"), "code 14 (trim7 to trim0 00001110), the band 1.65 V to 1.8 V",
     "5.092 (ss, 1.65 V, -30 C, ours), against 5"),
    (("--vdd", "1.2"), "code 44 (trim7 to trim0 00101100), the band 1.2 V to 1.35 V",
     "5.029 (ss, 1.2 V, -30 C, ours), against 5"),
])
def test_code_for_a_rail_in_a_band(root, capsys, words, code, least):
    assert run_code(root, *words) == 0
    out = capsys.readouterr().out
    assert code in out
    assert f"least allowance at the band's edges {least}" in out


@pytest.mark.parametrize("words, message", [
    (("--vdd", "1.35", "--tolerance", "5"), "spans the bands 1.2 V to 1.35 V (code 44) and 1.35 V to 1.65 V (code 22)"),
    (("--vdd", "1.801"), "leaves the specification's supply range of 1.2 V to 1.8 V"),
    (("--vdd", "1.199"), "leaves the specification's supply range of 1.2 V to 1.8 V"),
])
def test_code_for_a_rail_no_band_holds_fails(root, capsys, words, message):
    assert run_code(root, *words) == 2
    found = capsys.readouterr()
    assert message in found.err
    assert found.out == ""


def test_code_without_the_characterisation_fails(root, capsys):
    assert run_code(root, "--vdd", "1.5", characterisation="tests/cases/absent.csv") == 2
    assert "absent.csv: cannot read the characterisation" in capsys.readouterr().err


def test_code_against_a_stale_characterisation_fails(root, capsys):
    assert run_code(root, "--vdd", "1.25", sizes="tests/cases/sizing_2da0034.toml") == 2
    assert "has no row of code 41 at 1.2 V" in capsys.readouterr().err


def test_code_without_an_allowance_bound_in_the_limits_fails(root, tmp_path, capsys):
    text = (root / LIMITS).read_text()
    limits = tmp_path / "limits.toml"
    limits.write_text(text.replace('figure = "rn.allowance"\nmin = 5\n', 'figure = "rn.allowance"\nmax = 500\n'))
    assert cli.main(["code", "--vdd", "1.5", "--sizes", str(root / SIZES), "--limits", str(limits),
                     "--characterisation", str(root / THREE)]) == 2
    assert "has no allowance row with a min" in capsys.readouterr().err


def test_code_of_a_garbled_supply_exits(root, capsys):
    with pytest.raises(SystemExit) as stopped:
        run_code(root, "--vdd", "abc")
    assert stopped.value.code == 2
    assert "invalid float value: 'abc'" in capsys.readouterr().err


def test_code_under_the_bound_fails_and_at_it_passes(root, capsys):
    assert run_code(root, "--vdd", "1.5", characterisation=AT_BOUND) == 1
    assert "least allowance at the band's edges 4.999 (ss, 1.35 V, -30 C, ours)" in capsys.readouterr().out

    assert run_code(root, "--vdd", "1.75", characterisation=AT_BOUND) == 0
    assert "least allowance at the band's edges 5.000 (ss, 1.65 V, -30 C, ours)" in capsys.readouterr().out
