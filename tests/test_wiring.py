import re

import pytest

from spawn_kick import cli, wiring
from spawn_kick.extraction import ExtractionError

DEVICE = "XM0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15"


def cell(*lines, ports="a d g s b"):
    return "\n".join([f".subckt top {ports}", DEVICE, *lines, ".ends top", ""])


def elements(text, kind):
    found = []
    for line in text.splitlines():
        if line.startswith(kind):
            name, a, b, value = line.split()
            found.append((tuple(sorted((a, b))), float(value)))
    return found


def resistance(text, a, b):
    return sum(value for pair, value in elements(text, "Rw") if pair == tuple(sorted((a, b))))


def capacitance(text, a, b):
    return sum(value for pair, value in elements(text, "Cw") if pair == tuple(sorted((a, b))))


# SERIES WIRE
# a - 1 Ohm - n - 3 Ohm - d. At DC n sits 3/4 of the way towards a, so 3/4 of its 4 fF goes to a.
def test_series_wire_keeps_its_resistance_and_shares_the_capacitance_by_weight():
    text = wiring.reduce_wiring(cell("R1 a n 1", "R2 n d 3", "C1 n 0 4f"), "top")
    assert resistance(text, "a", "d") == pytest.approx(4.0)
    assert capacitance(text, "a", "0") == pytest.approx(3e-15)
    assert capacitance(text, "d", "0") == pytest.approx(1e-15)
    assert not re.search(r"(?m)\bn\b", text.split("\n", 2)[2])


def test_series_wire_the_other_way_round_moves_the_capacitance_the_other_way():
    text = wiring.reduce_wiring(cell("R1 a n 3", "R2 n d 1", "C1 n 0 4f"), "top")
    assert capacitance(text, "a", "0") == pytest.approx(1e-15)
    assert capacitance(text, "d", "0") == pytest.approx(3e-15)


# STAR TO DELTA
# A star of 1, 2 and 4 Ohm becomes a delta of (1*2 + 2*4 + 4*1) / R_opposite.
def test_star_becomes_its_delta():
    text = wiring.reduce_wiring(cell("R1 a m 1", "R2 d m 2", "R3 g m 4"), "top")
    assert resistance(text, "a", "d") == pytest.approx(14 / 4)
    assert resistance(text, "d", "g") == pytest.approx(14 / 1)
    assert resistance(text, "a", "g") == pytest.approx(14 / 2)


# WEAK PATHS
# A resistor is left out only where it carries under a thousandth of the conductance at both ends.
@pytest.mark.parametrize("weak, kept", [(1e4, False), (900, True)])
def test_weak_parallel_path_is_left_out_just_past_its_share(weak, kept):
    text = wiring.reduce_wiring(cell("R1 a d 1", f"R2 a d {weak:g}"), "top")
    values = sorted(value for pair, value in elements(text, "Rw"))
    assert values == ([1.0, weak] if kept else [1.0])


def test_weak_path_that_is_a_node_only_connection_stays():
    text = wiring.reduce_wiring(cell("R1 a m 1", "R2 d m 1", "R3 g m 10k"), "top")
    assert resistance(text, "a", "d") == pytest.approx(20001 / 1e4)
    assert resistance(text, "a", "g") == pytest.approx(20001)
    assert resistance(text, "d", "g") == pytest.approx(20001)


# COUPLING
# A capacitor between inner nodes of two wires lands on the pairs of their kept ends.
def test_coupling_between_two_wires_lands_on_their_ends():
    text = wiring.reduce_wiring(cell("R1 a n 1", "R2 n d 1", "R3 g m 1", "R4 m s 3", "C1 n m 8f"), "top")
    assert capacitance(text, "a", "g") == pytest.approx(8e-15 * 0.5 * 0.75)
    assert capacitance(text, "a", "s") == pytest.approx(8e-15 * 0.5 * 0.25)
    assert capacitance(text, "d", "g") == pytest.approx(8e-15 * 0.5 * 0.75)
    assert capacitance(text, "d", "s") == pytest.approx(8e-15 * 0.5 * 0.25)


def test_total_capacitance_is_kept():
    lines = ["R1 a n 1", "R2 n k 2", "R3 k d 5", "R4 n d 7", "C1 n 0 1.5f", "C2 k g 2.5f", "C3 a 0 0.5f"]
    text = wiring.reduce_wiring(cell(*lines), "top")
    assert sum(value for _, value in elements(text, "Cw")) == pytest.approx(4.5e-15)


# A piece of wire that touches no device carries no current, so it shrinks to its first node.
def test_wire_that_no_device_touches_keeps_one_node():
    text = wiring.reduce_wiring(cell("R1 p q 1", "R2 q r 1", "C1 q a 2f"), "top")
    assert elements(text, "Rw") == []
    assert capacitance(text, "a", "p") == pytest.approx(2e-15)


def test_kept_nodes_and_devices_pass_through():
    text = wiring.reduce_wiring(cell("R1 a d 5", "C1 a 0 1f"), "top")
    assert DEVICE in text
    assert resistance(text, "a", "d") == pytest.approx(5.0)
    assert capacitance(text, "a", "0") == pytest.approx(1e-15)


# VALUES
@pytest.mark.parametrize("word, expected", [("0.881571", 0.881571), ("32.1457f", 32.1457e-15), ("1e15", 1e15),
                                            ("2meg", 2e6), ("3k", 3e3), ("4.5p", 4.5e-12), ("1m", 1e-3)])
def test_values_read_with_their_suffix(word, expected):
    assert wiring.value(word) == pytest.approx(expected)


# BAD INPUT
@pytest.mark.parametrize("line, message", [
    ("R1 a d ohms", "cannot read the value 'ohms'"),
    ("R1 a d 0", "has 0 Ohm"),
    ("C1 a", "cannot read the netlist line"),
    ("L1 a d 1n", "cannot read the netlist line"),
])
def test_garbled_lines_fail(line, message):
    with pytest.raises(ExtractionError, match=message):
        wiring.reduce_wiring(cell(line), "top")


def test_missing_cell_fails():
    with pytest.raises(ExtractionError, match="no .subckt other"):
        wiring.reduce_wiring(cell("R1 a d 1"), "other")


def test_command_reports_a_missing_netlist(tmp_path, capsys):
    assert cli.main(["reduce", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 2
    assert "cannot read the extracted netlist" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
