import math
import os
import re
from collections import deque
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import numpy

from . import currents as currents_file

# KIT RULES
TECHNOLOGY_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
METALS = ("met1", "met2", "met3", "met4", "met5")
CUTS = ("mcon", "via", "via2", "via3", "via4")

# GDS LAYERS
METAL_LAYERS = ((68, 20), (69, 20), (70, 20), (71, 20), (72, 20))
LABEL_PURPOSES = (5, 16)
# Via k joins METALS[k] below to METALS[k + 1] above. mcon sits under metal1, where the loads go in.
VIA_LAYERS = (("via", (68, 44)), ("via2", (69, 44)), ("via3", (70, 44)), ("via4", (71, 44)))

# ELECTROMIGRATION
# Black's equation, MTTF ~ J^-n exp(Ea / kT), held at the lifetime of the kit's rating.
RATED_TEMP_C = 90.0
BLACK_EXPONENT = 2.0
ACTIVATION_ENERGY_EV = 0.9
BOLTZMANN_EV_PER_K = 8.617333262e-5
KELVIN = 273.15
DESIGN_MARGIN = 0.75

# NETWORK
BIN_UM = 0.5
OPENING_UM = 1.0
DROP_LIMIT_MV = 10.0
NETS = ("vdd", "vss")


class SupplyError(Exception):
    pass


# RULES
@dataclass(frozen=True)
class MetalRule:
    name: str
    sheet_ohm: float
    density_ma_per_um: float


@dataclass(frozen=True)
class CutRule:
    name: str
    ohm: float
    current_ma: float


@dataclass(frozen=True)
class Rules:
    source: str
    metals: dict
    cuts: dict


def technology_lef(pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SupplyError("PDK_ROOT is not set, so the kit's technology LEF cannot be found")
    return Path(pdk_root) / TECHNOLOGY_LEF


def read_rules(path):
    """Sheet and cut resistances and the average current limits at 90 C from a technology LEF."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SupplyError(f"{path}: cannot read the technology LEF ({error.strerror})") from None
    text = re.sub(r"#[^\n]*", "", text)
    blocks = {name: body for name, body in re.findall(r"(?ms)^\s*LAYER\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text)}
    metals, cuts = {}, {}
    for name in METALS + CUTS:
        if name not in blocks:
            raise SupplyError(f"{path}: no LAYER {name}")
        statements = [statement.split() for statement in blocks[name].split(";")]
        if name in METALS:
            metals[name] = MetalRule(name, _value(statements, ["RESISTANCE", "RPERSQ"], name, path),
                                     _value(statements, ["DCCURRENTDENSITY", "AVERAGE"], name, path))
        else:
            cuts[name] = CutRule(name, _value(statements, ["RESISTANCE"], name, path),
                                 _value(statements, ["DCCURRENTDENSITY", "AVERAGE"], name, path))
    return Rules(str(path), metals, cuts)


def _value(statements, keys, layer, path):
    found = [words for words in statements if words[:len(keys)] == keys]
    if not found:
        raise SupplyError(f"{path}: LAYER {layer} gives no {' '.join(keys)}")
    words = found[0]
    try:
        value = float(words[len(keys)]) if len(words) == len(keys) + 1 else math.nan
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise SupplyError(f"{path}: LAYER {layer} has '{' '.join(words)}', not a single positive value")
    return value


def derating(temp_c):
    """The fraction of the 90 C current limit that keeps the 90 C lifetime at temp_c; no credit below 90 C."""
    if temp_c <= RATED_TEMP_C:
        return 1.0
    rated, hot = RATED_TEMP_C + KELVIN, temp_c + KELVIN
    return math.exp(-ACTIVATION_ENERGY_EV / (BLACK_EXPONENT * BOLTZMANN_EV_PER_K) * (1 / rated - 1 / hot))


# LAYOUT
@dataclass(frozen=True)
class Label:
    text: str
    metal: int
    x: float
    y: float


@dataclass
class Layout:
    path: str
    dbu: float
    metals: list
    cuts: list
    labels: list


def read_layout(path):
    """The top cell's metals, vias and metal labels, flattened."""
    path = Path(path)
    if not path.is_file():
        raise SupplyError(f"{path}: the layout is missing")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SupplyError(f"{path}: cannot read the GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SupplyError(f"{path}: needs one top cell, has {len(tops)}")
    top = tops[0]

    def region(pair):
        index = layout.find_layer(*pair)
        found = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))
        found.merge()
        return found

    metals = [region(pair) for pair in METAL_LAYERS]
    cuts = [region(pair) for _, pair in VIA_LAYERS]
    labels = []
    for metal, (layer, _) in enumerate(METAL_LAYERS):
        for purpose in LABEL_PURPOSES:
            index = layout.find_layer(layer, purpose)
            if index is None:
                continue
            shapes = top.begin_shapes_rec(index)
            shapes.shape_flags = kdb.Shapes.STexts
            while not shapes.at_end():
                text = shapes.shape().text.transformed(shapes.trans())
                labels.append(Label(text.string, metal, text.x * layout.dbu, text.y * layout.dbu))
                shapes.next()
    return Layout(str(path), layout.dbu, metals, cuts, labels)


def trace_net(layout, name):
    """The metal of a net, from the polygons under its labels across the vias to a fixed point."""
    seeds = [label for label in layout.labels if label.text == name]
    if not seeds:
        raise SupplyError(f"{layout.path}: no {name} label on {METALS[0]} to {METALS[-1]}")
    net = [kdb.Region() for _ in METALS]
    for label in seeds:
        x, y = round(label.x / layout.dbu), round(label.y / layout.dbu)
        found = layout.metals[label.metal].interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1)))
        if found.is_empty():
            raise SupplyError(f"{layout.path}: the {name} label at ({label.x:g}, {label.y:g}) um "
                              f"sits on no {METALS[label.metal]}")
        net[label.metal] = (net[label.metal] + found).merged()

    changed = True
    while changed:
        changed = False
        for via in range(len(VIA_LAYERS)):
            for here, there in ((via, via + 1), (via + 1, via)):
                if net[here].is_empty():
                    continue
                reached = layout.metals[there].interacting(layout.cuts[via].interacting(net[here]))
                if not (reached - net[there]).is_empty():
                    net[there] = (net[there] + reached).merged()
                    changed = True
    cuts = [layout.cuts[via].interacting(net[via]).interacting(net[via + 1]) for via in range(len(VIA_LAYERS))]
    return net, cuts


# ONE-DIMENSIONAL NETWORK
class Profile:
    """Summed vertical extent of a region against x, in um, constant between edges."""

    def __init__(self, region, dbu):
        events = []
        for polygon in region.each():
            for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_vtrapezoids):
                box = piece.bbox()
                # A sloped piece counts with its shorter vertical side.
                sides = [[point.y for point in piece.each_point() if point.x == edge] for edge in (box.left, box.right)]
                height = min(max(side) - min(side) if side else 0 for side in sides)
                if box.width() > 0 and height > 0:
                    events += [(box.left, height), (box.right, -height)]
        xs = numpy.array(sorted({x for x, _ in events}), dtype=float)
        steps = numpy.zeros(len(xs))
        for x, height in events:
            steps[numpy.searchsorted(xs, x)] += height
        self.edges = xs * dbu
        self.widths = numpy.cumsum(steps)[:-1] * dbu if len(xs) else numpy.zeros(0)

    def width_at(self, x):
        x = numpy.asarray(x, dtype=float)
        if not len(self.widths):
            return numpy.zeros(x.shape)
        index = numpy.searchsorted(self.edges, x, side="right") - 1
        inside = (index >= 0) & (index < len(self.widths))
        return numpy.where(inside, self.widths[numpy.clip(index, 0, len(self.widths) - 1)], 0.0)

    def span(self, left, right):
        """The integral of dx / width from left to right and the least width, or None where the metal breaks."""
        cuts = numpy.concatenate(([left], self.edges[(self.edges > left) & (self.edges < right)], [right]))
        widths = self.width_at((cuts[:-1] + cuts[1:]) / 2)
        if not (widths > 0).all():
            return None
        return float(numpy.sum(numpy.diff(cuts) / widths)), float(widths.min())


def bin_of(x):
    return math.floor(x / BIN_UM + 1e-9)


def centre(index):
    return (index + 0.5) * BIN_UM


@dataclass(frozen=True)
class Section:
    metal: int
    index: int
    a: int
    b: int
    conductance: float
    width: float

    @property
    def x(self):
        return (self.index + 1) * BIN_UM


@dataclass(frozen=True)
class Via:
    via: int
    index: int
    a: int
    b: int
    conductance: float
    count: int

    @property
    def x(self):
        return centre(self.index)


@dataclass
class Network:
    net: str
    nodes: list
    feeds: list
    sections: list
    vias: list
    metal1: dict
    rail_end: float


def build_network(layout, name, traced, rules):
    metal, cuts = traced
    step = round(OPENING_UM / layout.dbu)
    opened = [region.sized(-step, 0, 2).sized(step, 0, 2) for region in metal]
    profiles = [Profile(region, layout.dbu) for region in opened]

    # BIN RANGE
    boxes = [region.bbox() for region in metal + cuts if not region.is_empty()]
    first = bin_of(min(box.left for box in boxes) * layout.dbu)
    last = bin_of(max(box.right for box in boxes) * layout.dbu)
    indices = numpy.arange(first, last + 1)
    present = [profile.width_at(centre(indices)) > 0 for profile in profiles]

    # NODES
    keys = set()
    for level in range(len(METALS)):
        keys.update((level, int(index)) for index in indices[present[level]])
    via_counts = []
    for via, region in enumerate(cuts):
        counts = {}
        for polygon in region.each():
            box = polygon.bbox()
            index = bin_of((box.left + box.right) / 2 * layout.dbu)
            counts[index] = counts.get(index, 0) + 1
        via_counts.append(counts)
        keys.update((level, index) for index in counts for level in (via, via + 1))
    feeds = {(label.metal, bin_of(label.x)) for label in layout.labels if label.text == name}
    keys.update(feeds)
    nodes = sorted(keys)
    number = {key: index for index, key in enumerate(nodes)}

    # SECTIONS AND VIAS
    # Where the opened metal leaves two neighbouring nodes apart, as on a via landing pad wider than one bin,
    # the net's unopened metal joins them, so that every cut of an array carries its share.
    unopened = [Profile(region, layout.dbu) for region in metal]
    sections = []
    for level in range(len(METALS)):
        rule = rules.metals[METALS[level]]
        for index in indices[:-1]:
            index = int(index)
            if (level, index) not in number or (level, index + 1) not in number:
                continue
            found = profiles[level].span(centre(index), centre(index + 1))
            if found is None:
                found = unopened[level].span(centre(index), centre(index + 1))
            if found is None:
                continue
            squares, width = found
            sections.append(Section(level, index, number[(level, index)], number[(level, index + 1)],
                                    1 / (rule.sheet_ohm * squares), width))
    vias = []
    for via, counts in enumerate(via_counts):
        rule = rules.cuts[VIA_LAYERS[via][0]]
        for index, count in sorted(counts.items()):
            vias.append(Via(via, index, number[(via, index)], number[(via + 1, index)], count / rule.ohm, count))

    metal1 = {int(index): number[(0, int(index))] for index in indices[present[0]]}
    rail_end = float(profiles[0].edges[-1]) if len(profiles[0].edges) else -math.inf
    return Network(name, nodes, sorted(number[key] for key in feeds), sections, vias, metal1, rail_end)


def solve(network, loads):
    """Drops in V at every node for loads in A (nodes by points); nodes that no path joins to a feed stay NaN."""
    size = len(network.nodes)
    edges = [(item.a, item.b, item.conductance) for item in network.sections + network.vias]
    neighbours = [[] for _ in range(size)]
    for a, b, _ in edges:
        neighbours[a].append(b)
        neighbours[b].append(a)
    joined = numpy.zeros(size, dtype=bool)
    joined[network.feeds] = True
    waiting = deque(network.feeds)
    while waiting:
        for other in neighbours[waiting.popleft()]:
            if not joined[other]:
                joined[other] = True
                waiting.append(other)
    loaded = numpy.flatnonzero((numpy.abs(loads) > 0).any(axis=1) & ~joined)
    if len(loaded):
        level, index = network.nodes[loaded[0]]
        raise SupplyError(f"the {network.net} {METALS[level]} at x = {centre(index):g} um carries load "
                          f"but is not joined to the {network.net} feed")

    free = joined.copy()
    free[network.feeds] = False
    matrix = numpy.zeros((size, size))
    for a, b, conductance in edges:
        matrix[a, a] += conductance
        matrix[b, b] += conductance
        matrix[a, b] -= conductance
        matrix[b, a] -= conductance
    drops = numpy.full(loads.shape, numpy.nan)
    drops[joined] = 0.0
    keep = numpy.flatnonzero(free)
    if len(keep):
        try:
            drops[keep] = numpy.linalg.solve(matrix[numpy.ix_(keep, keep)], loads[keep])
        except numpy.linalg.LinAlgError as error:
            raise SupplyError(f"the {network.net} network cannot be solved ({error})") from None
    return drops


# CHECK
@dataclass(frozen=True)
class SectionLoad:
    net: str
    layer: str
    x_um: float
    width_um: float
    current_ma: float
    density_ma_per_um: float
    limit_ma_per_um: float

    @property
    def usage(self):
        return self.density_ma_per_um / self.limit_ma_per_um


@dataclass(frozen=True)
class ViaLoad:
    net: str
    via: str
    x_um: float
    cuts: int
    current_ma: float
    per_cut_ma: float
    limit_ma: float

    @property
    def usage(self):
        return self.per_cut_ma / self.limit_ma


@dataclass(frozen=True)
class SegmentDrop:
    segment: str
    left_um: float
    right_um: float
    current_ma: float
    vdd_mv: float
    vss_mv: float
    drop_mv: float
    at_um: float


@dataclass
class PointResult:
    point: object
    derating: float
    sections: list
    vias: list
    drops: list
    rails: dict

    @property
    def worst_section(self):
        return max(self.sections, key=lambda item: item.usage, default=None)

    @property
    def worst_via(self):
        return max(self.vias, key=lambda item: item.usage, default=None)

    @property
    def worst_drop(self):
        return max(self.drops, key=lambda item: item.drop_mv)

    def largest_drop(self, net):
        """The largest drop on a net's metal1 in mV, and its x in um."""
        xs, drops = self.rails[net]
        where = int(numpy.argmax(drops))
        return float(drops[where]), float(xs[where])

    @property
    def dense_sections(self):
        return [item for item in self.sections if item.usage > 1]

    @property
    def hot_vias(self):
        return [item for item in self.vias if item.usage > 1]

    @property
    def high_drops(self):
        return [item for item in self.drops if item.drop_mv > DROP_LIMIT_MV]

    @property
    def failures(self):
        found = [f"{item.net} {item.layer} at x = {item.x_um:g} um carries {item.density_ma_per_um:.3g} mA/um, "
                 f"over {item.limit_ma_per_um:.3g}" for item in self.dense_sections]
        found += [f"{item.net} {item.via} at x = {item.x_um:g} um carries {item.per_cut_ma:.3g} mA a cut, "
                  f"over {item.limit_ma:.3g}" for item in self.hot_vias]
        found += [f"{item.segment} sees {item.drop_mv:.3g} mV, over {DROP_LIMIT_MV:g}" for item in self.high_drops]
        return found


@dataclass
class Check:
    gds: str
    currents: str
    rules: Rules
    feeds: dict
    segments: list
    points: list

    @property
    def passed(self):
        return all(not result.failures for result in self.points)


def segment_spans(layout, rail_end):
    """Each segment from its label to the next label on the right, the last to the end of the metal1 rail."""
    places = {}
    for label in layout.labels:
        if label.text in currents_file.SEGMENTS:
            if label.text in places and abs(places[label.text] - label.x) > 1e-6:
                raise SupplyError(f"{layout.path}: the label {label.text} stands at two places")
            places[label.text] = label.x
    missing = [name for name in currents_file.SEGMENTS if name not in places]
    if missing:
        raise SupplyError(f"{layout.path}: no label {', '.join(missing)}")
    order = sorted(places, key=places.get)
    rights = [places[name] for name in order[1:]] + [rail_end]
    if rights[-1] <= places[order[-1]]:
        raise SupplyError(f"{layout.path}: the metal1 rail ends at {rail_end:g} um, before {order[-1]}")
    return [(name, places[name], right) for name, right in zip(order, rights)]


def check(gds, currents, lef):
    rules = read_rules(lef)
    table = currents_file.read_csv(currents)
    layout = read_layout(gds)
    traced = {name: trace_net(layout, name) for name in NETS}
    shared = [METALS[level] for level in range(len(METALS))
              if not (traced["vdd"][0][level] & traced["vss"][0][level]).is_empty()]
    if shared:
        raise SupplyError(f"{layout.path}: vdd and vss share metal on {', '.join(shared)}")
    networks = {name: build_network(layout, name, traced[name], rules) for name in NETS}
    spans = segment_spans(layout, max(network.rail_end for network in networks.values()))
    points = list(table)

    # LOADS AND DROPS
    bins = {}
    drops = {}
    for name, network in networks.items():
        loads = numpy.zeros((len(network.nodes), len(points)))
        for segment, left, right in spans:
            chosen = [index for index in network.metal1 if left <= centre(index) < right]
            if not chosen:
                raise SupplyError(f"{layout.path}: no {name} metal1 under {segment}, {left:g} to {right:g} um")
            bins[name, segment] = chosen
            for column, point in enumerate(points):
                share = table[point][segment] * 1e-6 / len(chosen)
                for index in chosen:
                    loads[network.metal1[index], column] += share
        try:
            drops[name] = solve(network, loads)
        except SupplyError as error:
            raise SupplyError(f"{layout.path}: {error}") from None

    results = []
    for column, point in enumerate(points):
        factor = derating(point.temp)
        sections, vias, rails = [], [], {}
        for name, network in networks.items():
            drop = drops[name][:, column]
            for item in network.sections:
                if numpy.isnan(drop[item.a]) or numpy.isnan(drop[item.b]):
                    continue
                current = float(abs(drop[item.a] - drop[item.b]) * item.conductance * 1e3)
                layer = METALS[item.metal]
                sections.append(SectionLoad(name, layer, item.x, item.width, current, current / item.width,
                                            rules.metals[layer].density_ma_per_um * factor * DESIGN_MARGIN))
            for item in network.vias:
                if numpy.isnan(drop[item.a]) or numpy.isnan(drop[item.b]):
                    continue
                current = float(abs(drop[item.a] - drop[item.b]) * item.conductance * 1e3)
                via = VIA_LAYERS[item.via][0]
                vias.append(ViaLoad(name, via, item.x, item.count, current, current / item.count,
                                    rules.cuts[via].current_ma * factor * DESIGN_MARGIN))
            joined = [index for index in sorted(network.metal1) if not numpy.isnan(drop[network.metal1[index]])]
            rails[name] = (numpy.array([centre(index) for index in joined]),
                           numpy.array([drop[network.metal1[index]] * 1e3 for index in joined]))
        segment_drops = []
        for segment, left, right in spans:
            both = sorted(set(bins["vdd", segment]) & set(bins["vss", segment]))
            if not both:
                raise SupplyError(f"{layout.path}: vdd and vss metal1 never meet under {segment}")
            levels = {name: numpy.array([drops[name][networks[name].metal1[index], column] for index in both]) * 1e3
                      for name in NETS}
            total = levels["vdd"] + levels["vss"]
            worst = int(numpy.argmax(total))
            segment_drops.append(SegmentDrop(segment, left, right, table[point][segment] * 1e-3,
                                             float(levels["vdd"].max()), float(levels["vss"].max()),
                                             float(total[worst]), centre(both[worst])))
        results.append(PointResult(point, factor, sections, vias, segment_drops, rails))

    feeds = {name: sorted({label for label in layout.labels if label.text == name}, key=lambda item: item.x)
             for name in NETS}
    return Check(str(gds), str(currents), rules, feeds, spans, results)


# REPORT
def summary(result):
    failing = [item for item in result.points if item.failures]
    worst = max(result.points, key=lambda item: item.worst_drop.drop_mv)
    section = max((item.worst_section for item in result.points if item.worst_section), key=lambda item: item.usage,
                  default=None)
    verdict = "PASS" if result.passed else f"FAIL at {len(failing)} of {len(result.points)} points"
    density = "no rail section carries current" if section is None else (
        f"worst section {section.net} {section.layer} at x = {section.x_um:g} um, "
        f"{section.density_ma_per_um:.3g} mA/um for a limit of {section.limit_ma_per_um:.3g}")
    return (f"xo_core supply: {verdict}; {density}; "
            f"worst drop {worst.worst_drop.drop_mv:.3g} mV to {worst.worst_drop.segment} at {worst.point}")


def write_report(result, path):
    lines = ["# xo_core supply rails", "",
             f"We check current density and IR drop on the vdd and vss rails of `{result.gds}` "
             f"with the segment currents of `{result.currents}`.", ""]
    lines += _rules_section(result)
    lines += ["## Feeds", "", "The supply reaches each net at its labels, which we hold at zero drop.", "",
              "| net | layer | x (um) | y (um) |", "| --- | --- | --- | --- |"]
    lines += [f"| {name} | {METALS[label.metal]} | {label.x:g} | {label.y:g} |"
              for name, labels in result.feeds.items() for label in labels]
    lines += ["", "## Segments", "",
              "Each segment's current enters the metal1 of both rails evenly over its span.", "",
              "| segment | from x (um) | to x (um) |", "| --- | --- | --- |"]
    lines += [f"| {name} | {left:g} | {right:g} |" for name, left, right in result.segments]
    lines += ["", "## Summary", "",
              "| point | worst section (% of limit) | worst via bin (% of limit) | worst drop (mV) | result |",
              "| --- | --- | --- | --- | --- |"]
    for item in result.points:
        section, via = item.worst_section, item.worst_via
        lines.append(f"| {item.point} | {_percent(section)} | {_percent(via)} | {item.worst_drop.drop_mv:.3g} | "
                     f"{'fail' if item.failures else 'pass'} |")
    lines += [""]
    for item in result.points:
        lines += _point_section(item)
    failing = [item for item in result.points if item.failures]
    lines += ["## Verdict", ""]
    if failing:
        lines += [f"{len(failing)} of {len(result.points)} points exceed a limit.", "",
                  "| point | sections over density | via bins over current | segments over drop | first finding |",
                  "| --- | --- | --- | --- | --- |"]
        lines += [f"| {item.point} | {len(item.dense_sections)} | {len(item.hot_vias)} | {len(item.high_drops)} | "
                  f"{item.failures[0]} |" for item in failing]
        lines += ["", "FAIL"]
    else:
        lines += [f"All {len(result.points)} points hold every limit.", "", "PASS"]
    _write(path, lines)


def write_error_report(error, path, gds, currents):
    _write(path, ["# xo_core supply rails", "",
                  f"The check of `{gds}` with the currents of `{currents}` could not run.", "",
                  f"    {error}", "", "## Verdict", "", "ERROR"])


def _rules_section(result):
    rules = result.rules
    temps = sorted({item.point.temp for item in result.points})
    lines = ["## Rules", "",
             f"Sheet resistances, cut resistances and the average current limits at {RATED_TEMP_C:g} C come from "
             f"`{rules.source}`.", "",
             "| layer | sheet resistance (Ohm/sq) | limit at 90 C (mA/um) |", "| --- | --- | --- |"]
    lines += [f"| {rule.name} | {rule.sheet_ohm:g} | {rule.density_ma_per_um:g} |" for rule in rules.metals.values()]
    lines += ["", "| cut | resistance (Ohm a cut) | limit at 90 C (mA a cut) |", "| --- | --- | --- |"]
    lines += [f"| {rule.name} | {rule.ohm:g} | {rule.current_ma:g} |" for rule in rules.cuts.values()]
    lines += ["",
              f"Above {RATED_TEMP_C:g} C we derate the limits by Black's equation with n = {BLACK_EXPONENT:g} and "
              f"Ea = {ACTIVATION_ENERGY_EV:g} eV, so that the lifetime stays that of the {RATED_TEMP_C:g} C rating. "
              f"We take no credit below {RATED_TEMP_C:g} C. A section or via may then use {DESIGN_MARGIN:.0%} of "
              f"its derated limit, and no segment may see more than {DROP_LIMIT_MV:g} mV of vdd and vss drop together.",
              "", "| temperature (C) | derating | " + " | ".join(f"{name} (mA/um)" for name in METALS) + " |",
              "| --- | --- | " + " | ".join("---" for _ in METALS) + " |"]
    for temp in temps:
        factor = derating(temp) * DESIGN_MARGIN
        lines.append(f"| {temp:g} | {derating(temp):.3f} | "
                     + " | ".join(f"{rules.metals[name].density_ma_per_um * factor:.3g}" for name in METALS) + " |")
    lines += ["", f"The rails are cut along x into bins of {BIN_UM:g} um. Before we measure widths, each layer is "
              f"opened by {OPENING_UM:g} um along x, so that the vertical taps to the devices drop out and rails "
              f"and straps remain.", ""]
    return lines


def _point_section(item):
    lines = [f"## {item.point}", ""]
    section, via = item.worst_section, item.worst_via
    if section:
        lines += ["| worst section | layer | x (um) | current (mA) | width (um) | density (mA/um) | limit (mA/um) |",
                  "| --- | --- | --- | --- | --- | --- | --- |",
                  f"| {section.net} | {section.layer} | {section.x_um:g} | {section.current_ma:.4g} | "
                  f"{section.width_um:.4g} | {section.density_ma_per_um:.4g} | {section.limit_ma_per_um:.4g} |", ""]
    else:
        lines += ["No rail section carries current.", ""]
    if via:
        lines += ["| worst via bin | via | x (um) | cuts | current (mA) | per cut (mA) | limit (mA a cut) |",
                  "| --- | --- | --- | --- | --- | --- | --- |",
                  f"| {via.net} | {via.via} | {via.x_um:g} | {via.cuts} | {via.current_ma:.4g} | "
                  f"{via.per_cut_ma:.4g} | {via.limit_ma:.4g} |", ""]
    else:
        lines += ["No via joins the metals of either rail.", ""]
    lines += ["| segment | current (mA) | vdd drop (mV) | vss drop (mV) | drop (mV) | at x (um) |",
              "| --- | --- | --- | --- | --- | --- |"]
    lines += [f"| {drop.segment} | {drop.current_ma:.4g} | {drop.vdd_mv:.4g} | {drop.vss_mv:.4g} | "
              f"{drop.drop_mv:.4g} | {drop.at_um:g} |" for drop in item.drops]
    lines += [""]
    return lines


def _percent(item):
    return "none" if item is None else f"{item.usage:.0%}"


def _write(path, lines):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
