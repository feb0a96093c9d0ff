from pathlib import Path
from string import Template

from .sizing import BITS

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
    """The default code and the per-supply code as one parameter a bit, for the benches."""
    lines = [f"* {GENERATED.format(template='the trim codes', sizes=sizes_path)}"]
    lines += [f".param trim_default{bit}={sizes.default_code >> bit & 1}" for bit in range(BITS)]
    lines += [f".param trim_supply{bit}={{{supply_choice(sizes.supply_codes, bit)}}}" for bit in range(BITS)]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")


def supply_choice(codes, bit):
    """An ngspice expression for one bit of the code at the listed supply nearest to vdd."""
    supplies = list(codes)
    expression = str(codes[supplies[-1]] >> bit & 1)
    for low, high in reversed(list(zip(supplies, supplies[1:]))):
        expression = f"vdd < {(low + high) / 2:.6g} ? {codes[low] >> bit & 1} : {expression}"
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
    return "\n".join(f"{name}{index} {ends[index]} {ends[index + 1]} vss sky130_fd_pr__{model} l={_um(length)}"
                     for index in range(count))


def write_chirp(sizes, template, sizes_path, out):
    _write(chirp_values(sizes), template, sizes_path, out)
