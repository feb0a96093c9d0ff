import re

import pytest

from spawn_kick import cli, extraction


def merged(root):
    return extraction.merge_fingers((root / "tests/cases/flat_fingers.spice").read_text(), "cell")


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("XM"):
            words = line.split()
            values = dict(word.split("=") for word in words[6:])
            found[(*words[1:6], values["w"])] = values
    return found


def test_parallel_fingers_with_swapped_ends_become_one_device(root):
    nfets = devices(merged(root))[("vss", "a", "y", "vss", "sky130_fd_pr__nfet_01v8_lvt", "0.42")]
    assert nfets["m"] == "2"
    # X0 has drain y and source vss; X1 the reverse. On the vss side: as of X0 (0.3) and ad of X1 (0.5).
    assert float(nfets["ad"]) == pytest.approx((0.3 + 0.5) / 2)
    assert float(nfets["as"]) == pytest.approx((0.1 + 0.0) / 2)
    assert float(nfets["pd"]) == pytest.approx((3.0 + 5.0) / 2)


def test_given_multipliers_add_up_and_other_widths_stay_apart(root):
    found = devices(merged(root))
    pfets = [values for key, values in found.items() if key[4] == "sky130_fd_pr__pfet_01v8_lvt"]
    assert sorted((values["w"], values["m"]) for values in pfets) == [("0.84", "1"), ("1.05", "4")]
    wide = next(values for values in pfets if values["w"] == "1.05")
    assert float(wide["ad"]) == pytest.approx(0.2 * 4 / 4)


def test_total_diffusion_is_kept(root):
    # Flat: the nfets hold 0.1 + 0.3 + 0.5 + 0.0, the 1.05 um pfets 4 fingers of 0.2 + 0.2, the 0.84 um pfet 0.2 + 0.2.
    total = sum((float(values["ad"]) + float(values["as"])) * int(values["m"]) for values in devices(merged(root)).values())
    assert total == pytest.approx(0.9 + 1.6 + 0.4)


def test_resistors_capacitors_and_port_order_are_kept(root):
    text = merged(root)
    assert ".subckt cell a y vdd vss" in text
    assert "X5 m1_10_20_ y vss sky130_fd_pr__res_xhigh_po_0p35 l=11.3" in text
    assert "C0 a vss 1.5f" in text
    assert "#" not in text


def test_node_on_capacitors_alone_gets_a_dc_path(root):
    assert re.search(r"(?m)^Rfloat0 li_5_5_ 0 1e15$", merged(root))
    assert "Rfloat1" not in merged(root)


def test_missing_cell_fails(root):
    with pytest.raises(extraction.ExtractionError, match="no .subckt other"):
        extraction.merge_fingers((root / "tests/cases/flat_fingers.spice").read_text(), "other")


def test_cell_without_transistors_fails():
    with pytest.raises(extraction.ExtractionError, match="holds no transistor"):
        extraction.merge_fingers(".subckt cell a b\nC0 a b 1f\n.ends\n", "cell")


@pytest.mark.parametrize("line, words", [
    ("X9 y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l", "cannot read the parameter 'l'"),
    ("V1 a 0 1", "cannot read the netlist line"),
    ("X9 y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 M=two", "cannot read the multiplier"),
    ("X9 y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 M=1.5", "cannot read the multiplier"),
])
def test_garbled_line_fails(line, words):
    text = f".subckt cell a y vss\nX0 y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35\n{line}\n.ends\n"
    with pytest.raises(extraction.ExtractionError, match=words):
        extraction.merge_fingers(text, "cell")


def test_command_line_fails_on_a_missing_file(tmp_path, capsys):
    assert cli.main(["merge", str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 2
    assert "cannot read the extracted netlist" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


# WITH WIRE RESISTANCE
def merged_rc(root):
    return extraction.merge_fingers((root / "tests/cases/flat_fingers_rc.spice").read_text(), "cell_flat", "cell")


def test_fingers_on_pieces_of_their_nets_become_one_device(root):
    text = merged_rc(root)
    devices = [line.split() for line in text.splitlines() if line.startswith("XM")]
    assert len(devices) == 1
    drain, gate, source, bulk = devices[0][1:5]
    assert (drain, gate, source, bulk) == ("vss.t0", "a.t0", "y.t0", "vss.t1")
    assert "m=2" in devices[0]
    assert ".subckt cell a y vss" in text and ".ends cell" in text


def test_wiring_between_tied_pieces_drops_and_the_rest_stays(root):
    wires = {line.split()[0]: line.split()[1:] for line in merged_rc(root).splitlines() if line.startswith("R")}
    # R3 and R7 join pieces that the merge ties, and R5 lands on the tied drain piece of the second finger.
    assert "R3" not in wires and "R7" not in wires
    assert wires["R2"] == ["vss.n0", "vss.t0", "185"]
    assert wires["R5"] == ["y", "y.t0", "12.8"]
    assert wires["R0"] == ["vss", "vss.n0", "0.5"]
    assert len(wires) == 8


def test_capacitors_follow_the_tied_pieces(root):
    text = merged_rc(root)
    assert "C0 y.t0 vss 0.2f" in text
    assert "C1 a.t0 y.t0 0.1f" in text


def test_resistor_line_without_a_value_fails():
    text = ".subckt cell a y vss\nX0 y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35\nR0 y vss\n.ends\n"
    with pytest.raises(extraction.ExtractionError, match="cannot read the netlist line 'R0 y vss'"):
        extraction.merge_fingers(text, "cell")
