from pathlib import Path
from string import Template

from .sizing import BITS, EDGE_TOLERANCE

GENERATED = "Written by spawn-kick netlist from {template} and {sizes}; do not edit."


def core_values(sizes):
    values = {}
    for name, device in sizes.devices.items():
        values |= _device_values(name, device)
    for bit, count in enumerate(sizes.fingers):
        values[f"fingers{bit}"] = str(count)
    values["nrb_fingers"] = str(sizes.nrb_fingers)
    r1 = sizes.devices["r1"]
    values["r1_segments"] = _segments("XR1_", "r1_", "xin", "drv", sizes.r1_segments, r1.model, r1.l)
    return values


def write_core(sizes, template, sizes_path, out):
    _write(core_values(sizes), template, sizes_path, out)


def _write(values, template, sizes_path, out):
    text = Template(Path(template).read_text())
    values = values | {"generated": GENERATED.format(template=template, sizes=sizes_path)}
    try:
        netlist = text.substitute(values)
    except KeyError as error:
        raise KeyError(f"{template} asks for {error.args[0]}, which the sizes do not give") from None
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(netlist)


def write_code(sizes, sizes_path, out):
    """The default code, and the codes of the bands below and above vdd, as one parameter a bit."""
    lines = [f"* {GENERATED.format(template='the trim codes', sizes=sizes_path)}"]
    lines += [f".param trim_default{bit}={sizes.default_code >> bit & 1}" for bit in range(BITS)]
    lines += [f".param trim_low{bit}={{{band_choice(sizes.bands, bit, below=True)}}}" for bit in range(BITS)]
    lines += [f".param trim_high{bit}={{{band_choice(sizes.bands, bit, below=False)}}}" for bit in range(BITS)]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")


def band_choice(bands, bit, below):
    """An ngspice expression for one bit of the code of the band that holds vdd.

    On an edge between two bands, below takes the lower band's code and otherwise the upper band's."""
    expression = str(bands[-1].code >> bit & 1)
    for band in reversed(bands[:-1]):
        if below:
            test = f"vdd <= {band.high + EDGE_TOLERANCE:.6g}"
        else:
            test = f"vdd < {band.high - EDGE_TOLERANCE:.6g}"
        expression = f"{test} ? {band.code >> bit & 1} : {expression}"
    return expression


def _device_values(name, device):
    return {f"{name}_model": device.model, f"{name}_w": _um(device.w), f"{name}_l": _um(device.l)}


def _um(value):
    return f"{value:.6g}"


def chirp_values(sizes):
    values = {}
    for name, part in sizes.parts.items():
        values |= _device_values(name, part)
        values[f"{name}_m"] = str(part.fingers)
    r_cnt = sizes.parts["r_cnt"]
    values["r_cnt_segments"] = _segments("XRC", "rc", "vcnt", "rx", sizes.r_cnt_segments, r_cnt.model,
                                         r_cnt.l / sizes.r_cnt_segments)
    return values


def _segments(name, node, first, last, count, model, length):
    """count equal resistor segments in series from first to last, each length um long."""
    ends = [first, *(f"{node}{index}" for index in range(1, count)), last]
    return "\n".join(f"{name}{index} {ends[index]} {ends[index + 1]} vss sky130_fd_pr__{model} l={length if isinstance(length, str) else _um(length)}"
                     for index in range(count))


def write_chirp(sizes, template, sizes_path, out):
    _write(chirp_values(sizes), template, sizes_path, out)


# SEARCHED SIZES
def parameter(name):
    """The deck parameter that carries a searched size, from its sizing.toml key."""
    return "size_" + name.removeprefix("xo_core.").replace(".", "_")


def searched_core(sizes, template, names):
    """xo_core's schematic with each named size as a deck parameter, for alterparam in a batch deck.

    R1 keeps its segments, and its searched body is split evenly over them."""
    values = core_values(sizes)
    for name in names:
        if name == "xo_core.r1.body":
            r1 = sizes.devices["r1"]
            values["r1_segments"] = _segments("XR1_", "r1_", "xin", "drv", sizes.r1_segments, r1.model,
                                              f"{{{parameter(name)}/{sizes.r1_segments}}}")
            continue
        key = name.removeprefix("xo_core.").replace(".", "_")
        if key not in values:
            raise KeyError(f"{name} is no size of xo_core's schematic")
        values[key] = f"{{{parameter(name)}}}"
    values["generated"] = f"Written by spawn-kick size from {template}, with the searched sizes as parameters."
    return Template(Path(template).read_text()).substitute(values)
