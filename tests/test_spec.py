import math

import pytest

from spawn_kick import spec

STATED = (39.25e6, 4.0084e-3, 4.1039e-15, 10, 12e-12, 12e-12, 2e-12)

LIMITS = """\
[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 27

[[spec]]
name = "power"
figure = "power.p_steady_uw"
cell = "xo_core"
max = 181
"""


def crystal_file(root, tmp_path, old, new):
    text = (root / "signoff/crystal.spice").read_text()
    assert old in text
    path = tmp_path / "crystal_case.spice"
    path.write_text(text.replace(old, new))
    return path


def limits_file(tmp_path, old, new):
    assert old in LIMITS
    path = tmp_path / "limits_case.toml"
    path.write_text(LIMITS.replace(old, new))
    return path


def values(crystal):
    return (crystal.fosc, crystal.lm, crystal.cm, crystal.rm, crystal.c1, crystal.c2, crystal.c3)


# CRYSTAL FILE
def test_stated_crystal_reads_exactly(root):
    crystal = spec.load_crystal(root / "signoff/crystal.spice")
    assert values(crystal) == STATED
    assert crystal.resonance == pytest.approx(39.240e6, abs=1e3)


def test_continued_upper_case_and_commented_params_read_alike(root):
    assert values(spec.load_crystal(root / "tests/cases/crystal_continued.spice")) == STATED


@pytest.mark.parametrize("word, value", [("2t", 2e12), ("2g", 2e9), ("2meg", 2e6), ("2MEG", 2e6), ("2k", 2e3),
                                         ("2m", 2e-3), ("2M", 2e-3), ("2u", 2e-6), ("2n", 2e-9), ("2p", 2e-12),
                                         ("2f", 2e-15), ("2", 2.0), ("-.5e1k", -5e3), ("1.5E-3meg", 1.5e3)])
def test_every_scale_suffix(word, value):
    assert spec.spice_number(word, "x") == value


@pytest.mark.parametrize("value", ["{4.0084m}", "12x", "4.0084mH", "", "1e999"])
def test_unparsable_value_fails(root, tmp_path, value):
    path = crystal_file(root, tmp_path, "xtal_lm = 4.0084m", f"xtal_lm = {value}")
    with pytest.raises(spec.SpecError, match=r"crystal_case.spice, line 5: xtal_lm"):
        spec.load_crystal(path)


def test_statement_without_assignment_fails(root, tmp_path):
    path = crystal_file(root, tmp_path, "xtal_rm = 10", "xtal_rm 10")
    with pytest.raises(spec.SpecError, match="crystal_case.spice, line 7: cannot read the assignment"):
        spec.load_crystal(path)


def test_missing_parameter_fails(root, tmp_path):
    path = crystal_file(root, tmp_path, ".param xtal_c2 = 12p", "")
    with pytest.raises(spec.SpecError, match="crystal_case.spice: xtal_c2 is not defined"):
        spec.load_crystal(path)


def test_parameter_defined_twice_fails(root, tmp_path):
    path = crystal_file(root, tmp_path, ".param xtal_c2 = 12p", ".param xtal_c2 = 12p XTAL_RM = 10")
    with pytest.raises(spec.SpecError, match="crystal_case.spice, lines 7 and 10: xtal_rm is defined twice"):
        spec.load_crystal(path)


@pytest.mark.parametrize("value", ["0", "-10"])
def test_zero_or_negative_value_fails(root, tmp_path, value):
    path = crystal_file(root, tmp_path, "xtal_rm = 10", f"xtal_rm = {value}")
    with pytest.raises(spec.SpecError, match="crystal_case.spice, line 7: xtal_rm is .*must be above zero"):
        spec.load_crystal(path)


def test_capacitance_in_nf_fails(root, tmp_path):
    path = crystal_file(root, tmp_path, "xtal_cm = 4.1039f", "xtal_cm = 4.1039n")
    with pytest.raises(spec.SpecError, match="crystal_case.spice, lines 5 and 6: xtal_lm and xtal_cm resonate"):
        spec.load_crystal(path)


@pytest.mark.parametrize("offset, good", [(0.0101, False), (-0.0101, False), (0.0099, True), (-0.0099, True)])
def test_resonance_within_1_percent_of_fosc(root, tmp_path, offset, good):
    resonance = 1 / (2 * math.pi * math.sqrt(4.0084e-3 * 4.1039e-15))
    path = crystal_file(root, tmp_path, "39.25meg", repr(resonance / (1 + offset)))
    if good:
        assert spec.load_crystal(path).resonance == pytest.approx(resonance)
    else:
        with pytest.raises(spec.SpecError, match="lines 5 and 6: .* MHz, [+-]1.01% from xtal_fosc"):
            spec.load_crystal(path)


def test_missing_crystal_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="absent.spice: cannot read the crystal"):
        spec.load_crystal(tmp_path / "absent.spice")


# LIMITS FILE
def test_locked_limits_read(root):
    limits = spec.load_limits(root / "signoff/quickstart_xo.limits.toml")
    assert limits.corners == (spec.Corner("tt", "tt", 1.5, 27), spec.Corner("ss", "ss", 1.2, -30),
                              spec.Corner("ff", "ff", 1.8, 125))
    assert limits.includes == ("signoff/crystal.spice",)
    rows = limits.rows
    assert list(rows)[:6] == ["allowance", "chirp_start", "chirp_end", "chirp_cross", "chirp_cross_mc", "power"]
    assert (rows["allowance"].minimum, rows["allowance"].maximum, rows["allowance"].unit) == (5, None, "")
    assert rows["allowance"].at == {"vdd": (1.2, 1.8), "temp": (-30, 125)}
    assert rows["chirp_start"].minimum == 78.5 and rows["chirp_start"].unit == "MHz"
    assert rows["chirp_end"].maximum == 19.6 and rows["chirp_cross"].maximum == 40
    assert (rows["chirp_cross_mc"].samples, rows["chirp_cross_mc"].corners, rows["chirp_cross_mc"].at) == (30, ("tt",), {})
    assert (rows["power"].maximum, rows["power"].stretch, rows["chirp_end"].stretch) == (181, True, False)


def test_small_limits_read(tmp_path):
    limits = spec.load_limits(limits_file(tmp_path, "max = 181", "max = 181"))
    assert limits.includes == () and list(limits.rows) == ["power"]


def test_garbled_limits_fail_with_the_line(tmp_path):
    with pytest.raises(spec.SpecError, match=r"limits_case.toml: not valid TOML \(.*line 4"):
        spec.load_limits(limits_file(tmp_path, "vdd = 1.5", "vdd = 1.5.0"))


def test_missing_limits_fail(tmp_path):
    with pytest.raises(spec.SpecError, match="absent.toml: cannot read the limits"):
        spec.load_limits(tmp_path / "absent.toml")


@pytest.mark.parametrize("old, new, line, message", [
    ("[[corner]]", '[[corner]]\nname = "tt"\nprocess = "ff"\nvdd = 1.8\ntemp = 0\n[[corner]]', 7,
     "corner tt is given twice"),
    ('process = "tt"', 'process = ""', 2, "corner tt, process should be text"),
    ("vdd = 1.5", "vdd = 0", 2, "corner tt, vdd is 0, but must be above zero"),
    ("vdd = 1.5", "vdd = true", 2, "corner tt, vdd should be a number, not True"),
    ("vdd = 1.5", 'vdd = "1.5"', 2, "corner tt, vdd should be a number, not '1.5'"),
    ("temp = 27", "temp = nan", 2, "corner tt, temp should be a finite number"),
    ("temp = 27", "temp = -inf", 2, "corner tt, temp should be a finite number"),
    ("temp = 27", "temp = 27\nlib = 1", 2, "a corner takes no 'lib'"),
    ('name = "tt"\n', "", 1, "a corner needs a name"),
])
def test_bad_corner_fails_with_its_line(tmp_path, old, new, line, message):
    with pytest.raises(spec.SpecError, match=f"limits_case.toml, line {line}: .*{message}"):
        spec.load_limits(limits_file(tmp_path, old, new))


def test_no_corner_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="limits_case.toml: needs at least one"):
        spec.load_limits(limits_file(tmp_path, "[[corner]]", "[corner]"))


@pytest.mark.parametrize("old, new, line, message", [
    ("max = 181", 'max = 181\n[[spec]]\nname = "power"\nfigure = "power.p"\ncell = "xo_core"\nmin = 1', 13,
     "row power is given twice"),
    ('figure = "power.p_steady_uw"', 'figure = "p_steady_uw"', 8, "not of the form bench.figure"),
    ('cell = "xo_core"', "", 8, "row power needs a cell"),
    ("max = 181", "unit = 'uW'", 8, "gives neither min nor max"),
    ("max = 181", "max = 181\nmin = 181", 8, "min 181 is not below max 181"),
    ("max = 181", "max = 181\nmin = 182", 8, "min 182 is not below max 181"),
    ("max = 181", "max = inf", 8, "max should be a finite number"),
    ("max = 181", "max = 181\nstretch = 1", 8, "stretch should be true or false"),
    ("max = 181", "max = 181\nat = [1.2]", 8, "at should be a table"),
    ("max = 181", "max = 181\nat = { vdd = 1.2 }", 8, "at.vdd should be a list of numbers"),
    ("max = 181", "max = 181\nat = { vdd = [0, 1.2] }", 8, "at.vdd holds a supply that is not above zero"),
    ("max = 181", "max = 181\nat = { temp = [27, false] }", 8, "at.temp should be a number, not False"),
    ("max = 181", "max = 181\nat = { supply = [1.2] }", 8, "at takes no 'supply'"),
    ("max = 181", 'max = 181\ncorners = ["ss"]', 8, "corners names ss, which is no"),
    ("max = 181", "max = 181\nsamples = 0", 8, "samples should be a whole number of 1 or more"),
    ("max = 181", "max = 181\nsamples = 1.5", 8, "samples should be a whole number of 1 or more"),
    ('name = "power"\n', "", 7, "a row needs a name"),
])
def test_bad_row_fails_with_its_line(tmp_path, old, new, line, message):
    with pytest.raises(spec.SpecError, match=f"limits_case.toml, line {line}: .*{message}"):
        spec.load_limits(limits_file(tmp_path, old, new))


def test_unknown_row_keys_are_allowed(tmp_path):
    path = limits_file(tmp_path, "max = 181", 'max = 181\nreason = "typical corner only"\nsamples = 1')
    assert spec.load_limits(path).rows["power"].samples == 1


def test_bad_include_fails_with_its_line(tmp_path):
    path = limits_file(tmp_path, "[[corner]]", '[spice]\ninclude = "crystal.spice"\n\n[[corner]]')
    with pytest.raises(spec.SpecError, match="limits_case.toml, line 2: .*include should be a list"):
        spec.load_limits(path)


def test_corner_by_name(root):
    limits = spec.load_limits(root / "signoff/quickstart_xo.limits.toml")
    assert limits.corner("ss") == spec.Corner("ss", "ss", 1.2, -30.0)
    with pytest.raises(spec.SpecError, match="no corner named 'nokit'"):
        limits.corner("nokit")
