import pytest

from spawn_kick import decks


def test_sizes_go_in_and_the_point_follows_the_title(tmp_path):
    template = tmp_path / "bench.sp.in"
    template.write_text("title line\nxdut a b sky130_fd_pr__${model}\n.end\n")
    text = decks.with_point(decks.fill(template, {"model": "nfet_01v8_lvt"}), "models.lib", "ss", -30, 1.2,
                            [tmp_path / "core.spice"])
    lines = text.splitlines()
    assert lines[:4] == ["title line", ".lib models.lib ss", ".temp -30", ".param vdd=1.2"]
    assert lines[4] == f".include {(tmp_path / 'core.spice').resolve()}"
    assert lines[5:] == [".option klu", "xdut a b sky130_fd_pr__nfet_01v8_lvt", ".end"]


def test_a_size_the_sizes_do_not_give_fails(tmp_path):
    template = tmp_path / "bench.sp.in"
    template.write_text("title\nxdut a b ${missing}\n")
    with pytest.raises(decks.DeckError, match="missing"):
        decks.fill(template, {})


def test_a_garbled_placeholder_fails(tmp_path):
    template = tmp_path / "bench.sp.in"
    template.write_text("title\nlet x = $&y\n")
    with pytest.raises(decks.DeckError, match="bench.sp.in"):
        decks.fill(template, {})


def test_a_missing_template_fails(tmp_path):
    with pytest.raises(decks.DeckError, match="none.sp.in"):
        decks.fill(tmp_path / "none.sp.in", {})
