from pathlib import Path

from .netlist import GENERATED


def write_core_tcl(sizes, sizes_path, out):
    """The sizes as a Tcl array, which layout/xo_core.tcl sources."""
    lines = [f"# {GENERATED.format(template='the layout sizes', sizes=sizes_path)}"]
    for name, device in sizes.devices.items():
        lines += [f"set sizes({name},model) {device.model}", f"set sizes({name},w) {device.w:.6g}",
                  f"set sizes({name},l) {device.l:.6g}"]
    lines += [f"set sizes(fingers) {{{' '.join(map(str, sizes.fingers))}}}",
              f"set sizes(nrb_fingers) {sizes.nrb_fingers}",
              f"set sizes(r1,segments) {sizes.r1_segments}"]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")
