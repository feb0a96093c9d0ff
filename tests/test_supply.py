import math
import os
import re
import shutil
import subprocess

import klayout.db as kdb
import pytest

from spawn_kick import cli, currents, ngspice, supply

MET1, MET2, MET3, MET4, MET5 = (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)
VIA1, VIA2, VIA3, VIA4 = (68, 44), (69, 44), (70, 44), (71, 44)
MET1_LABEL, MET3_LABEL, MET5_LABEL = (68, 5), (70, 5), (72, 5)
LEFT_TO_RIGHT = ("trim7", "trim6", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "nrb_en")

# Kit figures from sky130_fd_sc_hd__nom.tlef, for the hand calculations.
MET1_SHEET_OHM = 0.125
MET1_RATED_MA_PER_UM = 2.8
CUT_OHM = {"via": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}

# Black's equation at 125 C against the 90 C rating, n = 2 and Ea = 0.9 eV.
BLACK_125 = math.exp(-0.9 / (2 * 8.617333262e-5) * (1 / 363.15 - 1 / 398.15))


@pytest.fixture
def lef():
    return supply.technology_lef()


# TEST LAYOUTS
def write_gds(path, shapes, labels):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("xo_core")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
    for text, layer, x, y in labels:
        top.shapes(layout.layer(*layer)).insert(kdb.DText(text, x, y))
    layout.write(str(path))
    return path


def row(tmp_path, length=297.0, width=0.4, feed=0.2, vss_width=None, vdd_pieces=None, shapes=(), labels=None):
    """A vdd strap at y = 10 um and a vss strap at y = 0, with the nine segments evenly along x from 0."""
    vss_width = vss_width or width
    pieces = vdd_pieces or [(0.0, length, width)]
    found = [(MET1, (left, 10.0, right, 10.0 + height)) for left, right, height in pieces]
    found += [(MET1, (0.0, 0.0, length, vss_width)), *shapes]
    if labels is None:
        labels = [("vdd", MET1_LABEL, feed, 10.1), ("vss", MET1_LABEL, feed, 0.1)]
    labels = list(labels) + [(name, MET3_LABEL, index * length / 9, 20.0) for index, name in enumerate(LEFT_TO_RIGHT)]
    return write_gds(tmp_path / "row.gds", found, labels)


def currents_file(tmp_path, values=None, temp=27, name="currents.csv", total=None):
    values = values or {segment: 100.0 for segment in currents.SEGMENTS}
    total = sum(values.values()) if total is None else total
    lines = ["# test currents", "process,vdd,temp,segment,current_ua"]
    lines += [f"tt,1.8,{temp},{segment},{value}" for segment, value in values.items()]
    lines += [f"tt,1.8,{temp},total,{total}"]
    (tmp_path / name).write_text("\n".join(lines) + "\n")
    return tmp_path / name


def uniform(total_ua):
    return {segment: total_ua / 9 for segment in currents.SEGMENTS}


def only_point(tmp_path, gds, values=None, temp=27, lef=None):
    return supply.check(gds, currents_file(tmp_path, values, temp), lef).points[0]


# HAND CALCULATIONS
def test_strap_fed_at_one_end_drops_half_of_i_r(tmp_path, lef):
    point = only_point(tmp_path, row(tmp_path, feed=0.2), uniform(900), lef=lef)
    resistance = MET1_SHEET_OHM * 297 / 0.4
    drop, x = point.largest_drop("vdd")
    assert drop == pytest.approx(0.9e-3 * resistance / 2 * 1e3, rel=0.01)
    assert x > 296
    at_feed = min((item for item in point.sections if item.net == "vdd"), key=lambda item: item.x_um)
    assert at_feed.current_ma == pytest.approx(0.9, rel=0.01)
    assert at_feed.width_um == pytest.approx(0.4)


def test_strap_fed_in_the_middle_drops_a_quarter(tmp_path, lef):
    end = only_point(tmp_path, row(tmp_path, feed=0.2), uniform(900), lef=lef).largest_drop("vdd")[0]
    middle = only_point(tmp_path, row(tmp_path, feed=148.5), uniform(900), lef=lef).largest_drop("vdd")[0]
    resistance = MET1_SHEET_OHM * 297 / 0.4
    assert middle == pytest.approx(0.9e-3 * resistance / 8 * 1e3, rel=0.01)
    assert middle / end == pytest.approx(0.25, rel=0.01)


def test_feed_on_metal5_goes_down_a_via_stack(tmp_path, lef):
    # 4 via cuts, 2 via2, 2 via3 and 1 via4, all in the bin from 148.5 to 149 um.
    pad = (148.3, 9.6, 149.2, 10.8)
    shapes = [(MET1, pad), (MET2, pad), (MET3, pad), (MET4, (148.0, 9.5, 149.5, 11.0)),
              (MET5, (147.95, 9.45, 149.55, 11.05)), (VIA4, (148.35, 9.85, 149.15, 10.65))]
    shapes += [(VIA1, (x, y, x + 0.15, y + 0.15)) for x in (148.52, 148.84) for y in (10.0, 10.32)]
    shapes += [(via, (148.65, y, 148.85, y + 0.2)) for via in (VIA2, VIA3) for y in (9.9, 10.3)]
    labels = [("vdd", MET5_LABEL, 148.75, 10.25), ("vss", MET1_LABEL, 148.75, 0.1)]
    point = only_point(tmp_path, row(tmp_path, shapes=shapes, labels=labels), uniform(900), lef=lef)
    stack = CUT_OHM["via"] / 4 + CUT_OHM["via2"] / 2 + CUT_OHM["via3"] / 2 + CUT_OHM["via4"] / 1
    lateral = 0.9e-3 * MET1_SHEET_OHM * 297 / 0.4 / 8
    assert point.largest_drop("vdd")[0] == pytest.approx((lateral + 0.9e-3 * stack) * 1e3, rel=0.01)
    cuts = {item.via: item for item in point.vias if item.net == "vdd"}
    assert {name: item.cuts for name, item in cuts.items()} == {"via": 4, "via2": 2, "via3": 2, "via4": 1}
    assert cuts["via"].per_cut_ma == pytest.approx(0.9 / 4, rel=1e-3)
    assert cuts["via4"].current_ma == pytest.approx(0.9, rel=1e-3)


# LIMITS
def test_derating_at_125_c_follows_black():
    assert BLACK_125 == pytest.approx(0.283, abs=0.001)
    assert supply.derating(125) == pytest.approx(BLACK_125, rel=1e-6)
    assert supply.derating(90) == 1.0 and supply.derating(-30) == 1.0


@pytest.mark.parametrize("ratio, fails", [(1.02, True), (0.98, False)])
def test_density_just_past_the_derated_limit_fails_at_125_c(tmp_path, lef, ratio, fails):
    # 99 um keeps the drop under its limit, so that only the density decides.
    limit = MET1_RATED_MA_PER_UM * BLACK_125 * 0.75
    total_ua = ratio * limit * 0.4 * 1e3
    point = only_point(tmp_path, row(tmp_path, length=99.0, feed=0.2), uniform(total_ua), temp=125, lef=lef)
    assert point.worst_section.limit_ma_per_um == pytest.approx(limit, rel=1e-6)
    assert bool(point.dense_sections) is fails
    assert not point.high_drops and not point.hot_vias


@pytest.mark.parametrize("ratio, fails", [(1.01, True), (0.99, False)])
def test_drop_just_past_10_mv_fails(tmp_path, lef, ratio, fails):
    # Two equal straps fed at one end: I R / 2 on each rail, so the segment at the far end sees I R.
    resistance = MET1_SHEET_OHM * 297 / 5.0
    total_ua = ratio * 10e-3 / resistance * 1e6
    point = only_point(tmp_path, row(tmp_path, width=5.0, feed=0.2), uniform(total_ua), lef=lef)
    assert bool(point.high_drops) is fails
    assert point.worst_drop.segment == "nrb_en"
    assert not point.dense_sections


# WORST OF TWO
@pytest.mark.parametrize("narrow_left", [True, False])
def test_worst_section_is_found_on_either_side(tmp_path, lef, narrow_left):
    # The width steps at the centre of the feed bin, so that no section holds both widths.
    widths = (0.4, 0.6) if narrow_left else (0.6, 0.4)
    pieces = [(0.0, 148.75, widths[0]), (148.75, 297.0, widths[1])]
    gds = row(tmp_path, feed=148.6, vss_width=1.0, vdd_pieces=pieces)
    worst = only_point(tmp_path, gds, uniform(900), lef=lef).worst_section
    assert worst.net == "vdd" and worst.width_um == pytest.approx(0.4)
    assert (worst.x_um < 148.75) is narrow_left


@pytest.mark.parametrize("heavy, light", [("trim7", "nrb_en"), ("nrb_en", "trim7")])
def test_worst_segment_is_found_on_either_side(tmp_path, lef, heavy, light):
    values = {segment: 10.0 for segment in currents.SEGMENTS} | {heavy: 200.0, light: 100.0}
    point = only_point(tmp_path, row(tmp_path, feed=148.5), values, lef=lef)
    assert point.worst_drop.segment == heavy


# BAD INPUT
def test_missing_layout_fails(tmp_path, lef):
    with pytest.raises(supply.SupplyError, match="absent.gds: the layout is missing"):
        supply.check(tmp_path / "absent.gds", currents_file(tmp_path), lef)


def test_layout_without_vdd_label_fails(tmp_path, lef):
    gds = row(tmp_path, labels=[("vss", MET1_LABEL, 0.2, 0.1)])
    with pytest.raises(supply.SupplyError, match="no vdd label"):
        supply.check(gds, currents_file(tmp_path), lef)


def test_label_on_no_metal_fails(tmp_path, lef):
    gds = row(tmp_path, labels=[("vdd", MET1_LABEL, 0.2, 5.0), ("vss", MET1_LABEL, 0.2, 0.1)])
    with pytest.raises(supply.SupplyError, match=r"vdd label at \(0.2, 5\) um sits on no met1"):
        supply.check(gds, currents_file(tmp_path), lef)


def test_load_cut_off_from_the_feed_fails(tmp_path, lef):
    # The jog joins the two pieces of rail, but it is narrower than the opening and drops out.
    jog = [(MET1, (149.8, 10.4, 150.8, 11.0))]
    gds = row(tmp_path, vdd_pieces=[(0.0, 150.0, 0.4), (150.6, 297.0, 0.4)], shapes=jog)
    with pytest.raises(supply.SupplyError, match="vdd met1 at x = 150.75 um carries load but is not joined"):
        supply.check(gds, currents_file(tmp_path), lef)


def test_currents_lacking_a_segment_fail(tmp_path, lef):
    values = uniform(900)
    del values["trim3"]
    with pytest.raises(currents.CurrentsError, match="lacks trim3"):
        supply.check(row(tmp_path), currents_file(tmp_path, values), lef)


def test_garbled_current_fails(tmp_path, lef):
    path = currents_file(tmp_path)
    path.write_text(path.read_text().replace("trim5,100.0", "trim5,10O.0"))
    with pytest.raises(currents.CurrentsError, match=r"line \d+, current_ua should be a number, not '10O.0'"):
        supply.check(row(tmp_path), path, lef)


def test_currents_that_do_not_add_up_fail(tmp_path, lef):
    with pytest.raises(currents.CurrentsError, match="add up to 900 uA, but the supply draws 920 uA"):
        supply.check(row(tmp_path), currents_file(tmp_path, total=920.0), lef)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(supply.SupplyError, match="absent.tlef: cannot read the technology LEF"):
        supply.check(row(tmp_path), currents_file(tmp_path), tmp_path / "absent.tlef")


def test_lef_without_a_limit_fails(tmp_path, lef):
    text = lef.read_text()
    start = text.index("LAYER met3")
    cut = text.index("DCCURRENTDENSITY AVERAGE", start)
    (tmp_path / "short.tlef").write_text(text[:cut] + text[text.index("\n", cut):])
    with pytest.raises(supply.SupplyError, match="LAYER met3 gives no DCCURRENTDENSITY AVERAGE"):
        supply.read_rules(tmp_path / "short.tlef")


def test_command_line_writes_a_report_on_bad_input(tmp_path, lef, capsys):
    report = tmp_path / "supply.md"
    code = cli.main(["supply", "--gds", str(tmp_path / "absent.gds"), "--currents", str(currents_file(tmp_path)),
                     "--report", str(report), "--lef", str(lef)])
    assert code == 2
    assert "the layout is missing" in capsys.readouterr().err
    assert "could not run" in report.read_text() and report.read_text().rstrip().endswith("ERROR")


@pytest.mark.parametrize("ratio, code, verdict", [(0.99, 0, "PASS"), (1.01, 1, "FAIL")])
def test_command_line_exit_code_and_report(tmp_path, lef, ratio, code, verdict):
    resistance = MET1_SHEET_OHM * 297 / 5.0
    path = currents_file(tmp_path, uniform(ratio * 10e-3 / resistance * 1e6))
    report = tmp_path / "supply.md"
    assert cli.main(["supply", "--gds", str(row(tmp_path, width=5.0)), "--currents", str(path),
                     "--report", str(report), "--lef", str(lef)]) == code
    text = report.read_text()
    for heading in ("## Rules", "## Feeds", "## Segments", "## Summary", "## tt, 1.8 V, 27 C", "## Verdict"):
        assert heading in text
    assert text.rstrip().endswith(verdict)


# SEGMENT CURRENTS
def test_limits_give_27_points(root):
    points = currents.load_points(root / "signoff/quickstart_xo.limits.toml")
    assert len(points) == 27
    assert [point.process for point in points[::9]] == ["tt", "ss", "ff"]
    assert sorted({point.vdd for point in points}) == [1.2, 1.5, 1.8]
    assert sorted({point.temp for point in points}) == [-30, 27, 125]


def test_missing_or_garbled_limits_fail(tmp_path, root):
    with pytest.raises(currents.CurrentsError, match="absent.toml: cannot read the limits"):
        currents.load_points(tmp_path / "absent.toml")
    with pytest.raises(currents.CurrentsError, match="sizing_garbled.toml: not valid TOML"):
        currents.load_points(root / "tests/cases/sizing_garbled.toml")


def test_unknown_process_is_refused(root):
    points = currents.load_points(root / "signoff/quickstart_xo.limits.toml")
    with pytest.raises(currents.CurrentsError, match="process nokit is not one"):
        currents.select(points, processes=["nokit"])
    assert len(currents.select(points, ["ff"], [1.8], [-30])) == 1


@pytest.mark.parametrize("total, good", [(1000 * 1.005, True), (1000 * 0.995, True), (1000 * 1.02, False),
                                         (1000 * 0.98, False)])
def test_segments_must_add_up_to_the_supply_within_1_percent(total, good):
    figures = {figure: 1000 / 9 for figure in currents.FIGURES.values()} | {currents.TOTAL_FIGURE: total}
    if good:
        assert currents.segment_currents(figures, "deck")[currents.TOTAL] == total
    else:
        with pytest.raises(currents.CurrentsError, match="deck: the segments add up to 1000 uA"):
            currents.segment_currents(figures, "deck")


# The sizes of commit 2da0034 predate chirp_gen, so only xo_core is built from them.
def build_2da0034(root, folder):
    assert cli.main(["netlist", "--cells", "xo_core", "--sizes", str(root / "tests/cases/sizing_2da0034.toml"),
                     "--template", str(root / "cells/xo_core.spice.in"), "--out", str(folder / "build")]) == 0


def test_bench_gives_the_committed_currents(root, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    build_2da0034(root, tmp_path)
    out = tmp_path / "currents.csv"
    assert cli.main(["currents", "--limits", str(root / "signoff/quickstart_xo.limits.toml"),
                     "--sizes", str(root / "tests/cases/sizing_2da0034.toml"),
                     "--bench", str(root / "benches/supply_op.sp.in"),
                     "--schematic", str(tmp_path / "build/spice/xo_core.spice"), "--out", str(out),
                     "--runs", str(tmp_path / "runs"), "--jobs", "1",
                     "--process", "ff", "--vdd", "1.8", "--temp", "-30"]) == 0
    assert out.read_text().startswith("# written by spawn-kick currents ")
    fresh = currents.read_csv(out)
    committed = currents.read_csv(root / "tests/cases/currents_2da0034.csv")
    assert list(fresh) == list(committed) == [currents.Point("ff", 1.8, -30)]
    point = list(fresh)[0]
    for segment in (*currents.SEGMENTS, currents.TOTAL):
        assert fresh[point][segment] == pytest.approx(committed[point][segment], rel=1e-3)
    assert fresh[point]["trim7"] == pytest.approx(2920, rel=0.01)
    assert fresh[point][currents.TOTAL] == pytest.approx(8743, rel=0.01)


# TODAY'S LAYOUT
def test_layout_of_2da0034_fails_on_density_and_drop(root, tmp_path, lef):
    assert shutil.which("magic"), "magic is not on PATH"
    build_2da0034(root, tmp_path)
    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile,
                           str(root / "tests/cases/xo_core_2da0034.tcl")],
                          cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    gds = tmp_path / "build/gds/xo_core.gds"
    assert done.returncode == 0 and gds.is_file(), done.stdout[-2000:] + done.stderr[-2000:]

    result = supply.check(gds, root / "tests/cases/currents_2da0034.csv", lef)
    point = result.points[0]
    assert not result.passed
    assert point.dense_sections and point.high_drops
    section, drop = point.worst_section, point.worst_drop
    largest, at = point.largest_drop("vdd")
    print(f"\n2da0034 at {point.point}: worst section {section.net} {section.layer} x = {section.x_um:g} um, "
          f"{section.current_ma:.3f} mA in {section.width_um:g} um, {section.density_ma_per_um:.2f} mA/um "
          f"for a limit of {section.limit_ma_per_um:.2f}; worst drop {drop.drop_mv:.1f} mV to {drop.segment}; "
          f"largest vdd drop {largest:.1f} mV at x = {at:g} um")


# AGAINST THE EXTRACTION WITH WIRE RESISTANCE
def switch_sources(netlist):
    """The vss terminal piece of every nfet switch finger in Magic's flat netlist, by segment."""
    found = {}
    for line in netlist.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].startswith("X") or not words[5].endswith("nfet_01v8_lvt"):
            continue
        # The lvt nfet whose gate is a trim bit or nrb_en is a switch, whatever its length.
        nets = [word.split(".")[0] for word in words[1:5]]
        if nets[1] in currents.SEGMENTS and "vss" in (nets[0], nets[2]):
            found.setdefault(nets[1], []).append(words[1] if nets[0] == "vss" else words[3])
    return found


def test_drop_along_vss_agrees_with_the_extraction_with_resistance(root, tmp_path, lef):
    # Every finger of a switch draws the same current, so its contacts drop the same few mV
    # everywhere, and the spread of the source voltages along the row is the rails' own.
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    gds, flat = root / "build/gds/xo_core.gds", root / "build/pex/xo_core.flat.spice"
    assert gds.exists() and flat.exists(), "run make build first"
    out = tmp_path / "currents.csv"
    assert cli.main(["currents", "--limits", str(root / "signoff/quickstart_xo.limits.toml"),
                     "--sizes", str(root / "design/sizing.toml"), "--bench", str(root / "benches/supply_op.sp.in"),
                     "--schematic", str(root / "build/spice/xo_core.spice"), "--out", str(out),
                     "--runs", str(tmp_path / "runs"), "--jobs", "1",
                     "--process", "ff", "--vdd", "1.8", "--temp", "-30"]) == 0
    result = supply.check(gds, out, lef)
    xs, drops = result.points[0].rails["vss"]
    model = {segment: float(drops[(xs >= left) & (xs < right)].mean()) for segment, left, right in result.segments}

    # op on the flat extraction at the same point
    sources = switch_sources(flat.read_text())
    library = currents.model_library("sky130A")
    (tmp_path / ".spiceinit").write_text(ngspice.SPICEINIT)
    (tmp_path / "op.sp").write_text("\n".join([
        "vss drop on the extraction with wire resistance", f".lib {library} ff", ".temp -30", ".option klu",
        f".include {flat}", "xdut xin xout vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 xo_core_flat", "vdd vdd 0 1.8",
        ".control", "op", "set filetype=ascii", "write op.raw all", ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0 and (tmp_path / "op.raw").exists(), done.stdout[-2000:] + done.stderr[-2000:]
    head, values = (tmp_path / "op.raw").read_text().split("Values:")
    names = re.findall(r"(?m)^\s+(\d+)\s+(\S+)\s+\S+$", head)
    numbers = [float(word) for word in values.split()[1:]]
    volts = {name.lower(): numbers[int(index)] for index, name in names}
    extracted = {segment: 1e3 * sum(volts[f"v(xdut.{node.lower()})"] for node in nodes) / len(nodes)
                 for segment, nodes in sources.items()}

    # trim0's one finger has a source contact of its own, so it drops half as much there.
    compared = [segment for segment in currents.SEGMENTS if segment != "trim0"]
    assert set(compared) <= set(extracted)
    model_spread = max(model[name] for name in compared) - min(model[name] for name in compared)
    extracted_spread = max(extracted[name] for name in compared) - min(extracted[name] for name in compared)
    print(f"\nvss spread along the row at ff, 1.8 V, -30 C: {model_spread:.3f} mV by the check, "
          f"{extracted_spread:.3f} mV in the extraction")
    assert max(compared, key=model.get) == max(compared, key=extracted.get)
    assert min(compared, key=model.get) == min(compared, key=extracted.get)
    assert model_spread == pytest.approx(extracted_spread, rel=0.25)
