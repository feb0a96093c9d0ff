import pytest

from spawn_kick import cli, result, sizing

SIZES = "design/sizing.toml"


def loaded(tmp_path, text):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    return sizing.load(path)


# BAND CODES
def test_codes_are_set_in_the_project_sizes(request, tmp_path):
    text = (request.config.rootpath / SIZES).read_text()
    written = result.set_codes(text, [40, 21, 13])
    assert [band.code for band in loaded(tmp_path, written).bands] == [40, 21, 13]
    published = ", ".join(str(band.code) for band in loaded(tmp_path, text).bands)
    assert written.replace("codes = [40, 21, 13]", "") == text.replace(f"codes = [{published}]", "")


def test_codes_outside_the_bands_section_are_left_alone():
    text = "[xo_core.bands]\nedges = [1.2, 1.8]\n\n[other]\ncodes = [1]\n"
    with pytest.raises(sizing.SizingError, match="no codes in"):
        result.set_codes(text, [9])


def test_missing_bands_section_fails():
    with pytest.raises(sizing.SizingError, match="no codes in"):
        result.set_codes("[xo_core]\nnrb_fingers = 160\n", [9])


def test_garbled_codes_line_fails():
    with pytest.raises(sizing.SizingError, match="no codes in"):
        result.set_codes("[xo_core.bands]\nedges = [1.2, 1.8]\ncodes = 44\n", [9])


def test_unreadable_sizes_fail():
    with pytest.raises(sizing.SizingError, match="sizing.toml cannot be read"):
        result.set_codes("[xo_core.bands]\ncodes = [44, 22\n", [9])


# FIRST LINE
def test_written_sizes_name_their_study(request, tmp_path):
    text = (request.config.rootpath / SIZES).read_text()
    sizes = sizing.load(request.config.rootpath / SIZES)
    ranges = sizing.load_ranges(request.config.rootpath / "design/ranges.toml")
    body = sizes.devices["r1"].l * sizes.r1_segments
    written = result.sizes_text(text, {"xo_core.nrb_fingers": 200, "xo_core.r1.body": body}, [40, 21, 13],
                                sizes.r1_segments, ranges.r1_body, "xo_core", "sqlite:///runs/size.db", 17)
    first = written.splitlines()[0]
    assert first.startswith("# Written by spawn-kick size from the study xo_core in sqlite:///runs/size.db, trial 17")
    again = loaded(tmp_path, written)
    assert again.nrb_fingers == 200
    assert [band.code for band in again.bands] == [40, 21, 13]
    assert len(written.splitlines()) == len(text.splitlines())


def test_codes_are_not_set_without_a_search(capsys):
    assert cli.main(["bands", "--set-codes"]) == 2
    assert "--set-codes takes the least codes of --search" in capsys.readouterr().err


def test_edges_and_supplies_together_are_refused(capsys):
    assert cli.main(["bands", "--edges", "--vdd", "1.5"]) == 2
    assert "--edges and --vdd each choose the supplies" in capsys.readouterr().err
