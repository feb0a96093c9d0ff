import copy
import re
import tomllib

import pytest

from spawn_kick import bands, cli, netlist, sizing


def test_design_sizes_load(root):
    sizes = sizing.load(root / "design/sizing.toml")
    assert sizes.kit == "sky130A"
    assert sizes.fingers == [1, 2, 4, 8, 16, 32, 64, 128]
    assert sizes.code_fingers(sizes.default_code) >= 1


@pytest.mark.parametrize("section, key", [("inverter_n", "w"), ("switch_p", "l"), ("r1", "model")])
def test_missing_size_fails(sizing_table, section, key):
    del sizing_table["xo_core"][section][key]
    with pytest.raises(sizing.SizingError, match=f"xo_core.{section}.{key} is missing"):
        sizing.core_sizes(sizing_table, "sizing.toml")


def test_missing_section_fails(sizing_table):
    del sizing_table["xo_core"]["logic_p"]
    with pytest.raises(sizing.SizingError, match="xo_core.logic_p is missing"):
        sizing.core_sizes(sizing_table, "sizing.toml")


def test_garbled_file_fails(root):
    with pytest.raises(sizing.SizingError, match="not valid TOML"):
        sizing.load(root / "tests/cases/sizing_garbled.toml")


def test_absent_file_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="cannot read"):
        sizing.load(tmp_path / "absent.toml")


def test_wrong_kit_fails(sizing_table):
    sizing_table["kit"] = "nokit"
    with pytest.raises(sizing.SizingError, match="'nokit' is not one"):
        sizing.core_sizes(sizing_table, "sizing.toml")


def test_device_of_no_kit_fails(sizing_table):
    sizing_table["xo_core"]["inverter_n"]["model"] = "nokit_nfet"
    with pytest.raises(sizing.SizingError, match="no device of sky130A"):
        sizing.core_sizes(sizing_table, "sizing.toml")


# KIT MINIMUMS
@pytest.mark.parametrize("section, key, least", [
    ("inverter_n", "w", 0.42), ("switch_n", "w", 0.42), ("inverter_p", "l", 0.35), ("switch_n", "l", 0.15),
    ("logic_p", "w", 0.42), ("r2", "l", 1.65),
])
def test_kit_minimum_holds_at_the_limit_and_fails_past_it(sizing_table, section, key, least):
    at_limit = copy.deepcopy(sizing_table)
    at_limit["xo_core"][section][key] = least
    sizing.core_sizes(at_limit, "sizing.toml")
    sizing_table["xo_core"][section][key] = round(least - 0.005, 3)
    with pytest.raises(sizing.SizingError, match=f"xo_core.{section} is .* under the {least} um"):
        sizing.core_sizes(sizing_table, "sizing.toml")


def test_fixed_width_resistor_takes_no_other_width(sizing_table):
    sizing_table["xo_core"]["r1"]["w"] = 0.69
    with pytest.raises(sizing.SizingError, match="must be 0.35 um wide"):
        sizing.core_sizes(sizing_table, "sizing.toml")


@pytest.mark.parametrize("value", ["wide", -1.0, 0, True])
def test_size_that_is_no_positive_number_fails(sizing_table, value):
    sizing_table["xo_core"]["inverter_p"]["w"] = value
    with pytest.raises(sizing.SizingError, match="positive number"):
        sizing.core_sizes(sizing_table, "sizing.toml")


@pytest.mark.parametrize("fingers", [[1, 2, 4, 8, 16, 32, 64], [1, 2, 4, 8, 16, 32, 64, 0], [1, 2, 4, 8, 16, 32, 64, 1.5]])
def test_bank_needs_eight_whole_finger_counts(sizing_table, fingers):
    sizing_table["xo_core"]["bank"]["fingers"] = fingers
    with pytest.raises(sizing.SizingError, match="8 whole numbers"):
        sizing.core_sizes(sizing_table, "sizing.toml")


@pytest.mark.parametrize("code, good", [(0, False), (1, True), (255, True), (256, False)])
def test_default_code_range(sizing_table, code, good):
    sizing_table["xo_core"]["default_code"] = code
    if good:
        assert sizing.core_sizes(sizing_table, "sizing.toml").default_code == code
    else:
        with pytest.raises(sizing.SizingError, match="outside 1 to 255"):
            sizing.core_sizes(sizing_table, "sizing.toml")


def test_code_fingers_counts_only_set_bits(root):
    sizes = sizing.load(root / "design/sizing.toml")
    assert sizes.code_fingers(0b1000_0001) == sizes.fingers[0] + sizes.fingers[7]


# NETLIST
def test_netlist_holds_every_device_and_finger(root, tmp_path):
    sizes = sizing.load(root / "design/sizing.toml")
    out = tmp_path / "xo_core.spice"
    netlist.write_core(sizes, root / "cells/xo_core.spice.in", "design/sizing.toml", out)
    text = out.read_text()
    assert "${" not in text
    assert re.search(r"(?m)^\.subckt xo_core xin xout trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 nrb_en vdd vss$", text)
    for bit, count in enumerate(sizes.fingers):
        assert len(re.findall(rf"(?m)^XM[NP][SI]{bit} .* m={count}$", text)) == 4
    assert len(re.findall(rf"(?m)^XM[NP][SI]8 .* m={sizes.nrb_fingers}$", text)) == 4
    assert len(re.findall(r"(?m)^XML[NP]\d ", text)) == 18
    assert len(re.findall(r"(?m)^XR1_\d ", text)) == sizes.r1_segments
    assert all(line.split()[5].startswith("sky130_fd_pr__") for line in text.splitlines() if line.startswith("XM"))


def test_code_file_spells_the_default_code(root, tmp_path):
    sizes = sizing.load(root / "design/sizing.toml")
    out = tmp_path / "code.spice"
    netlist.write_code(sizes, "design/sizing.toml", out)
    bits = dict(re.findall(r"trim_default(\d)=(\d)", out.read_text()))
    assert sum(int(bits[str(bit)]) << bit for bit in range(8)) == sizes.default_code


def test_template_asking_for_an_unknown_size_fails(root, tmp_path):
    template = tmp_path / "core.spice.in"
    template.write_text("XM1 a b c d sky130_fd_pr__${buffer_model} w=1\n")
    sizes = sizing.load(root / "design/sizing.toml")
    with pytest.raises(KeyError, match="buffer_model"):
        netlist.write_core(sizes, template, "design/sizing.toml", tmp_path / "out.spice")


def test_command_line_reports_bad_sizes_and_fails(root, tmp_path, capsys):
    code = cli.main(["netlist", "--sizes", str(root / "tests/cases/sizing_garbled.toml"), "--out", str(tmp_path)])
    assert code == 2
    assert "not valid TOML" in capsys.readouterr().err
    assert not (tmp_path / "spice").exists()


def test_sizes_without_chirp_gen_fail_unless_xo_core_alone_is_asked(root, tmp_path, capsys):
    sizes = str(root / "tests/cases/sizing_2da0034.toml")
    assert cli.main(["netlist", "--sizes", sizes, "--out", str(tmp_path / "both")]) == 2
    assert "chirp_gen is missing" in capsys.readouterr().err

    assert cli.main(["netlist", "--cells", "xo_core", "--sizes", sizes, "--out", str(tmp_path / "core")]) == 0
    assert (tmp_path / "core/spice/xo_core.spice").exists()
    assert not (tmp_path / "core/spice/chirp_gen.spice").exists()


# SUPPLY BANDS
def test_bands_load_with_their_codes(sizing_table):
    sizing_table["xo_core"]["bands"] = {"edges": [1.2, 1.5, 1.8], "codes": [40, 12]}
    bands = sizing.core_sizes(sizing_table, "sizing.toml").bands
    assert [(band.low, band.high, band.code) for band in bands] == [(1.2, 1.5, 40), (1.5, 1.8, 12)]


@pytest.mark.parametrize("table, words", [
    ({"edges": [1.2, 1.5, 1.8], "codes": [40]}, "one code a band"),
    ({"edges": [1.2, 1.5, 1.8], "codes": [40, 12, 10]}, "one code a band"),
    ({"edges": [1.2, 1.8, 1.5], "codes": [40, 12]}, "must rise"),
    ({"edges": [1.2, 1.2, 1.8], "codes": [40, 12]}, "must rise"),
    ({"edges": [1.2], "codes": []}, "two or more supplies"),
    ({"edges": [1.2, "high"], "codes": [40]}, "two or more supplies"),
    ({"edges": [1.2, 1.8], "codes": [0]}, "not a code"),
    ({"edges": [1.2, 1.8], "codes": [256]}, "not a code"),
    ({"edges": [1.2, 1.8], "codes": [14.5]}, "not a code"),
    ({"codes": [40]}, "edges is missing"),
])
def test_bad_bands_fail(sizing_table, table, words):
    sizing_table["xo_core"]["bands"] = table
    with pytest.raises(sizing.SizingError, match=words):
        sizing.core_sizes(sizing_table, "sizing.toml")


def test_sizes_without_bands_fail(sizing_table):
    del sizing_table["xo_core"]["bands"]
    with pytest.raises(sizing.SizingError, match="xo_core.bands is missing"):
        sizing.core_sizes(sizing_table, "sizing.toml")


# CHIRP_GEN
def test_chirp_sizes_load(root):
    sizes = sizing.load_chirp(root / "design/sizing.toml")
    assert sizes.parts["output_p"].model == "pfet_01v8_hvt"
    assert sizes.r_cnt_segments >= 1


def test_chirp_ring_at_least_l_passes(sizing_table):
    sizing_table["chirp_gen"]["ring_n"]["l"] = 0.35
    sizing.chirp_sizes(sizing_table, "sizing.toml")


def shorten_starve(table):
    table["chirp_gen"]["starve"]["l"] = 0.34


def drop_c_cnt(table):
    del table["chirp_gen"]["c_cnt"]


def no_fingers(table):
    table["chirp_gen"]["output_p"]["fingers"] = 0


def wrong_kit(table):
    table["kit"] = "nokit"


@pytest.mark.parametrize("change, message", [
    (shorten_starve, "under the 0.35 um the ring keeps"),
    (drop_c_cnt, "chirp_gen.c_cnt is missing"),
    (no_fingers, "fingers needs 1 or more"),
    (wrong_kit, "'nokit' is not one this tool knows"),
])
def test_bad_chirp_sizes_fail(sizing_table, change, message):
    change(sizing_table)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.chirp_sizes(sizing_table, "sizing.toml")


def test_chirp_netlist_has_every_part(root, tmp_path):
    sizes = sizing.load_chirp(root / "design/sizing.toml")
    out = tmp_path / "chirp_gen.spice"
    netlist.write_chirp(sizes, root / "cells/chirp_gen.spice.in", "sizing.toml", out)
    text = out.read_text()
    assert "${" not in text
    assert text.count("sky130_fd_pr__res_xhigh_po_0p35") == sizes.r_cnt_segments
    assert ".subckt chirp_gen ci_en inj_p inj_n vdd vss" in text


# PUBLISHED BANDS
def test_allowance_supply_runs_at_every_band_edge(root):
    config = tomllib.loads((root / "signoff/quickstart_xo.toml").read_text())
    row = next(row for row in config["spec"] if row["name"] == "allowance_supply")
    sizes = sizing.load(root / "design/sizing.toml")
    assert set(bands.edges(sizes.bands)) <= set(row["at"]["vdd"])
    assert set(row["at"]["temp"]) == {-30, 125}


def test_committed_characterisation_is_of_the_published_codes(root):
    sizes = sizing.load(root / "design/sizing.toml")
    rows = bands.read_csv(root / "doc/xo_core_bands.csv")
    for band in sizes.bands:
        found = bands.band_rows(band, rows)
        assert {row.netlist for row in found} == {"ours", "signoff"}
        assert {row.process for row in found} == {"ss", "tt", "ff"}
        assert bands.worst(found).allowance >= 5, band


# SEARCH RANGES
@pytest.fixture
def ranges_table(root):
    return tomllib.loads((root / "design/ranges.toml").read_text())


def test_design_sizes_lie_in_their_ranges(root):
    sizes = sizing.load(root / "design/sizing.toml")
    sizing.check_ranges(sizes, sizing.load_ranges(root / "design/ranges.toml"), "design/sizing.toml")


def test_ranges_start_at_the_kit_least_or_the_unit_length(root):
    ranges = sizing.load_ranges(root / "design/ranges.toml")
    assert {key: span.least for key, span in ranges.devices.items()} == {
        ("inverter_n", "w"): 0.42, ("inverter_n", "l"): 0.35, ("inverter_p", "w"): 0.42, ("inverter_p", "l"): 0.35,
        ("switch_n", "w"): 0.42, ("switch_n", "l"): 0.15, ("switch_p", "w"): 0.42, ("switch_p", "l"): 0.35}


def test_ranges_hold_pairs_alone(ranges_table):
    def leaves(table):
        for value in table.values():
            yield from leaves(value) if isinstance(value, dict) else [value]

    assert all(isinstance(value, list) and len(value) == 2 and value[0] < value[1] for value in leaves(ranges_table))


@pytest.mark.parametrize("name, key, value, words", [
    ("switch_n", "l", 1.2, r"xo_core.switch_n.l is 1.2 um, outside its range of 0.15 to 1 um"),
    ("inverter_n", "l", 0.15, r"xo_core.inverter_n.l is 0.15 um, outside its range of 0.35 to 1 um"),
    ("inverter_p", "w", 4.5, r"xo_core.inverter_p.w is 4.5 um, outside its range of 0.42 to 4 um"),
])
def test_size_outside_its_range_fails(root, sizing_table, name, key, value, words):
    sizing_table["xo_core"][name][key] = value
    sizes = sizing.core_sizes(sizing_table, "sizing.toml")
    with pytest.raises(sizing.SizingError, match=words):
        sizing.check_ranges(sizes, sizing.load_ranges(root / "design/ranges.toml"), "sizing.toml")


@pytest.mark.parametrize("fingers, good", [(63, False), (64, True), (480, True), (481, False)])
def test_nrb_fingers_range(root, sizing_table, fingers, good):
    sizing_table["xo_core"]["nrb_fingers"] = fingers
    sizes = sizing.core_sizes(sizing_table, "sizing.toml")
    ranges = sizing.load_ranges(root / "design/ranges.toml")
    if good:
        sizing.check_ranges(sizes, ranges, "sizing.toml")
    else:
        with pytest.raises(sizing.SizingError, match=f"nrb_fingers is {fingers}, outside its range of 64 to 480"):
            sizing.check_ranges(sizes, ranges, "sizing.toml")


@pytest.mark.parametrize("segments, length, words", [
    (13, 5.3, "r1.segments is 13, outside its range of 1 to 12"),
    (6, 12.0, "r1.l times segments is 72 um of body, outside its range of 64.4 to 71.1 um"),
    (1, 11.3, "r1.l times segments is 11.3 um of body"),
])
def test_r1_outside_its_range_fails(root, sizing_table, segments, length, words):
    sizing_table["xo_core"]["r1"].update(segments=segments, l=length)
    sizes = sizing.core_sizes(sizing_table, "sizing.toml")
    with pytest.raises(sizing.SizingError, match=words):
        sizing.check_ranges(sizes, sizing.load_ranges(root / "design/ranges.toml"), "sizing.toml")


def test_range_under_the_kit_least_fails(root, sizing_table, ranges_table):
    ranges_table["xo_core"]["switch_p"]["l"] = [0.15, 1.0]
    ranges = sizing.search_ranges(ranges_table, "ranges.toml")
    sizes = sizing.core_sizes(sizing_table, "sizing.toml")
    with pytest.raises(sizing.SizingError, match="switch_p.l starts at 0.15 um, under the 0.35 um that pfet_01v8_lvt"):
        sizing.check_ranges(sizes, ranges, "sizing.toml")


def test_garbled_ranges_fail(root):
    with pytest.raises(sizing.SizingError, match="ranges_garbled.toml: not valid TOML"):
        sizing.load_ranges(root / "tests/cases/ranges_garbled.toml")


def test_absent_ranges_fail(tmp_path):
    with pytest.raises(sizing.SizingError, match="cannot read the ranges"):
        sizing.load_ranges(tmp_path / "absent.toml")


def drop_switch_p(table):
    del table["xo_core"]["switch_p"]


def misspell_width(table):
    table["xo_core"]["inverter_n"]["wdith"] = table["xo_core"]["inverter_n"].pop("w")


def one_end(table):
    table["xo_core"]["switch_n"]["w"] = [0.42]


def reversed_ends(table):
    table["xo_core"]["inverter_p"]["l"] = [1.0, 0.35]


def fractional_fingers(table):
    table["xo_core"]["nrb_fingers"] = [64, 480.5]


def text_end(table):
    table["xo_core"]["r1"]["body"] = [64.4, "long"]


def unknown_section(table):
    table["xo_core"]["logic_n"] = {"w": [0.42, 1.0]}


@pytest.mark.parametrize("change, words", [
    (drop_switch_p, "xo_core.switch_p is missing"),
    (misspell_width, "xo_core.inverter_n names wdith, which is no size that this tool searches"),
    (one_end, r"xo_core.switch_n.w should be two positive numbers, the least and the greatest, not \[0.42\]"),
    (reversed_ends, r"xo_core.inverter_p.l should give the least first, not \[1.0, 0.35\]"),
    (fractional_fingers, "xo_core.nrb_fingers should be two whole numbers"),
    (text_end, "xo_core.r1.body should be two positive numbers"),
    (unknown_section, "xo_core names logic_n"),
])
def test_bad_ranges_fail(ranges_table, change, words):
    change(ranges_table)
    with pytest.raises(sizing.SizingError, match=words):
        sizing.search_ranges(ranges_table, "ranges.toml")


def test_ends_lie_in_their_ranges(root):
    ranges = sizing.load_ranges(root / "design/ranges.toml")
    text = (root / "design/sizing.toml").read_text()
    for end in ("least", "greatest"):
        values = ranges.ends(end)
        sizes = sizing.core_sizes(tomllib.loads(sizing.with_sizes(text, values)), "sizing.toml")
        sizing.check_ranges(sizes, ranges, "sizing.toml")
        assert sizes.nrb_fingers == getattr(ranges.nrb_fingers, end)
        assert sizes.devices["switch_n"].l == getattr(ranges.devices["switch_n", "l"], end)
        assert sizes.devices["r1"].l == pytest.approx(round(sizes.devices["r1"].l, 2))


def test_setting_a_size_keeps_the_rest_of_the_file(root):
    text = (root / "design/sizing.toml").read_text()
    before = tomllib.loads(text)["xo_core"]["switch_n"]["l"]
    assert before != 0.5
    changed = sizing.with_sizes(text, {"xo_core.switch_n.l": 0.5})
    lines = [(old, new) for old, new in zip(text.splitlines(), changed.splitlines()) if old != new]
    assert lines == [(f"l = {before!r}", "l = 0.5")]
    assert tomllib.loads(changed)["xo_core"]["switch_n"]["l"] == 0.5


def test_setting_a_key_that_is_not_there_fails(root):
    with pytest.raises(sizing.SizingError, match="no key xo_core.switch_n.fingers"):
        sizing.with_sizes((root / "design/sizing.toml").read_text(), {"xo_core.switch_n.fingers": 8})
