import shutil

import pytest

from spawn_kick import bands, currents, ngspice, sizing
from spawn_kick.netlist import write_code


@pytest.fixture(autouse=True)
def needs_ngspice():
    assert shutil.which("ngspice"), "ngspice is not on PATH"


def core_sizes(sizing_table, edges, codes):
    sizing_table["xo_core"]["bands"] = {"edges": edges, "codes": codes}
    return sizing.core_sizes(sizing_table, "sizing.toml")


# CODE INCLUDE
# ngspice itself evaluates the include that the rn bench reads, at each edge and on both sides of it.
@pytest.mark.parametrize("codes", [[44, 22, 14], [14, 22, 44]])
def test_code_include_gives_both_codes_on_an_edge_and_one_inside(sizing_table, tmp_path, codes):
    sizes = core_sizes(sizing_table, [1.2, 1.35, 1.65, 1.8], codes)
    include = tmp_path / "xo_core_code.spice"
    write_code(sizes, "sizing.toml", include)
    supplies = [1.2, 1.3, 1.349, 1.35, 1.351, 1.5, 1.649, 1.65, 1.651, 1.8]
    lines = [f".csparam {name}{bit}={{trim_{name}{bit}}}" for name in ("low", "high") for bit in range(8)]
    sums = [" + ".join(f"{1 << bit} * {name}{bit}" for bit in range(8)) for name in ("low", "high")]
    decks = [ngspice.Deck(f"code_{vdd:g}", "\n".join([
        "code include", f".param vdd={vdd}", f".include {include}", *lines, "v1 a 0 1", "r1 a 0 1k",
        ".control", "op", f"let code_low = {sums[0]}", f"let code_high = {sums[1]}",
        "echo \"code_low = $&code_low\"", "echo \"code_high = $&code_high\"", ".endc", ".end"]),
        ("code_low", "code_high")) for vdd in supplies]
    found = ngspice.run(decks, tmp_path / "runs", jobs=2).figures
    for vdd, figures in zip(supplies, found):
        assert (figures["code_low"], figures["code_high"]) == bands.codes_at(sizes.bands, vdd), vdd
    assert (found[3]["code_low"], found[3]["code_high"]) == (codes[0], codes[1])
    assert (found[2]["code_low"], found[2]["code_high"]) == (codes[0], codes[0])
    assert (found[4]["code_low"], found[4]["code_high"]) == (codes[1], codes[1])


# BAND BENCH
# On the trim-linear core, gm is 0.1 mS a unit of code. Equation (2) with C1 = C2 = 12 pF and C3 = 2 pF
# gives 64.11 Ohm at 1 mS, nearly in proportion at these gm, so the allowance over R_M = 10 Ohm is
# 5.129 at code 8 and 4.488 at code 7. Code 8 is the least that holds 5, and code 10 the least that holds 6.
def band_deck(root, codes, search, bound=5.0, vdd=1.5, name="linear"):
    point = currents.Point("tt", vdd, 27)
    includes = [root / "signoff/crystal.spice", root / "tests/cases/xo_core_trim_linear.spice",
                root / "tests/cases/chirp_gen_open.spice"]
    return bands.deck(point, root / "benches/band.sp", root / "tests/cases/empty_models.lib", includes, codes,
                      search, bound, name)


def test_band_bench_finds_the_least_code_by_hand_calculation(root, tmp_path):
    decks = [band_deck(root, (8, 7), True), band_deck(root, (7, 8), True, bound=6.0, name="swapped")]
    first, second = ngspice.run(decks, tmp_path, jobs=2).figures
    assert first["allowance_first"] == pytest.approx(5.129, rel=0.01)
    assert first["allowance_second"] == pytest.approx(4.488, rel=0.01)
    assert first["least_code"] == 8
    assert first["least_code_allowance"] == pytest.approx(first["allowance_first"], rel=1e-4)
    assert second["allowance_first"] == pytest.approx(4.488, rel=0.01)
    assert second["allowance_second"] == pytest.approx(5.129, rel=0.01)
    assert second["least_code"] == 10


def test_band_bench_prints_no_least_code_when_none_holds(root, tmp_path):
    with pytest.raises(ngspice.SpiceError, match="no line 'least_code = number'"):
        ngspice.run([band_deck(root, (8, 7), True, bound=1e4)], tmp_path)


@pytest.mark.parametrize("value", [8.5, 0, 256])
def test_least_code_that_is_no_code_fails(value):
    with pytest.raises(bands.BandError, match="not a code"):
        bands._least({"least_code": value}, currents.Point("tt", 1.5, 27), "linear")


def test_band_bench_without_search_prints_the_given_codes_alone(root, tmp_path):
    deck = band_deck(root, (8, 8), False)
    assert deck.figures == bands.GIVEN
    figures = ngspice.run([deck], tmp_path).figures[0]
    assert figures["allowance_first"] == pytest.approx(figures["allowance_second"], rel=1e-6)
    assert "least_code" not in (tmp_path / "worker0" / f"{deck.name}.log").read_text()


def test_characterisation_gives_two_rows_on_an_edge_and_one_inside(root, sizing_table, tmp_path):
    sizes = core_sizes(sizing_table, [1.2, 1.35, 1.65, 1.8], [12, 8, 6])
    points = [currents.Point("tt", vdd, 27) for vdd in (1.35, 1.5)]
    netlists = {"linear": root / "tests/cases/xo_core_trim_linear.spice"}
    rows, _ = bands.characterise(sizes.bands, points, netlists, root / "benches/band.sp",
                                 root / "tests/cases/empty_models.lib", root / "signoff/crystal.spice",
                                 root / "tests/cases/chirp_gen_open.spice", tmp_path, 5.0, jobs=2, search=True)
    assert [(row.vdd, row.code) for row in rows] == [(1.35, 12), (1.35, 8), (1.5, 8)]
    assert all(row.least_code == 8 for row in rows)
    assert rows[0].allowance == pytest.approx(12 / 8 * rows[1].allowance, rel=0.01)


def test_missing_band_bench_fails(root, tmp_path):
    with pytest.raises(bands.BandError, match="absent.sp: cannot read the band bench"):
        bands.deck(currents.Point("tt", 1.5, 27), tmp_path / "absent.sp", root / "tests/cases/empty_models.lib", [],
                   (8, 8), False, 5.0)
