import argparse
import sys

from . import extraction, layout, netlist, sizing


def build(arguments):
    sizes = sizing.load(arguments.sizes)
    out = arguments.out.rstrip("/")
    netlist.write_core(sizes, arguments.template, arguments.sizes, f"{out}/spice/xo_core.spice")
    netlist.write_code(sizes, arguments.sizes, f"{out}/spice/xo_core_code.spice")
    layout.write_core_tcl(sizes, arguments.sizes, f"{out}/tcl/xo_core_sizes.tcl")
    print(f"xo_core: default code {sizes.default_code}, {sizes.code_fingers(sizes.default_code)} unit fingers, "
          f"netlist and layout sizes in {out}/")


def merge(arguments):
    extraction.write_merged(arguments.source, arguments.cell, arguments.out)
    print(f"{arguments.cell}: parallel fingers merged into {arguments.out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="spawn-kick")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("netlist", help="write the schematic netlists and the layout sizes")
    command.add_argument("--sizes", default="design/sizing.toml")
    command.add_argument("--template", default="cells/xo_core.spice.in")
    command.add_argument("--out", default="build")
    command.set_defaults(run=build)
    command = commands.add_parser("merge", help="merge the parallel fingers of a flat extracted netlist")
    command.add_argument("source")
    command.add_argument("out")
    command.add_argument("--cell", default="xo_core")
    command.set_defaults(run=merge)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (sizing.SizingError, extraction.ExtractionError, KeyError) as error:
        print(f"spawn-kick: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
