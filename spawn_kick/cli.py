import argparse
import shlex
import sys
from pathlib import Path

from . import currents, extraction, layout, netlist, ngspice, sizing, supply


def build(arguments):
    sizes = sizing.load(arguments.sizes)
    out = arguments.out.rstrip("/")
    netlist.write_core(sizes, arguments.template, arguments.sizes, f"{out}/spice/xo_core.spice")
    netlist.write_code(sizes, arguments.sizes, f"{out}/spice/xo_core_code.spice")
    layout.write_core_tcl(sizes, arguments.sizes, f"{out}/tcl/xo_core_sizes.tcl")
    print(f"xo_core: default code {sizes.default_code}, {sizes.code_fingers(sizes.default_code)} unit fingers, "
          f"netlist and layout sizes in {out}/")


def merge(arguments):
    name = arguments.name or arguments.cell
    extraction.write_merged(arguments.source, arguments.cell, arguments.out, name)
    print(f"{name}: parallel fingers merged into {arguments.out}")


def measure_currents(arguments):
    sizes = sizing.load(arguments.sizes)
    points = currents.select(currents.load_points(arguments.limits), arguments.process, arguments.vdd, arguments.temp)
    out = Path(arguments.out)
    # A stale file must never be judged after a failed run.
    out.unlink(missing_ok=True)
    table, batch = currents.measure(points, sizes, arguments.bench, arguments.schematic, arguments.runs,
                                    arguments.jobs)
    currents.write_csv(table, out, arguments.command_line)
    worst = max(table, key=lambda point: table[point][currents.TOTAL])
    print(f"xo_core currents: {_count(len(points), 'point')}, {batch.cpu_s:.1f} s of ngspice CPU "
          f"in {batch.wall_s:.1f} s on {_count(batch.workers, 'worker')}; most at {worst}, "
          f"{table[worst][currents.TOTAL] / 1e3:.3f} mA; written to {out}")


def check_supply(arguments):
    report = Path(arguments.report)
    try:
        lef = arguments.lef or supply.technology_lef()
        result = supply.check(arguments.gds, arguments.currents, lef)
    except (supply.SupplyError, currents.CurrentsError) as error:
        supply.write_error_report(error, report, arguments.gds, arguments.currents)
        raise
    supply.write_report(result, report)
    print(supply.summary(result) + f"; report in {report}")
    return 0 if result.passed else 1


def _count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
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
    command.add_argument("--name", help="name of the merged subcircuit (default: the cell's)")
    command.set_defaults(run=merge)
    command = commands.add_parser("currents", help="simulate each segment's supply current at the limits' points")
    command.add_argument("--limits", default="signoff/quickstart_xo.limits.toml")
    command.add_argument("--sizes", default="design/sizing.toml")
    command.add_argument("--bench", default="benches/supply_op.sp.in")
    command.add_argument("--schematic", default="build/spice/xo_core.spice")
    command.add_argument("--out", default="build/reports/xo_core_currents.csv")
    command.add_argument("--runs", default="build/runs/currents", help="folder of the ngspice workers")
    command.add_argument("--jobs", type=int, help="ngspice runs at once (default: one a processor)")
    command.add_argument("--process", action="append", help="only this corner's process (repeatable)")
    command.add_argument("--vdd", action="append", type=float, help="only this supply in V (repeatable)")
    command.add_argument("--temp", action="append", type=float, help="only this temperature in C (repeatable)")
    command.set_defaults(run=measure_currents)
    command = commands.add_parser("supply", help="check current density and IR drop on the vdd and vss rails")
    command.add_argument("--gds", default="build/gds/xo_core.gds")
    command.add_argument("--currents", default="build/reports/xo_core_currents.csv")
    command.add_argument("--report", default="build/reports/xo_core_supply.md")
    command.add_argument("--lef", help="technology LEF (default: the kit's sky130_fd_sc_hd nominal one)")
    command.set_defaults(run=check_supply)
    arguments = parser.parse_args(argv)
    arguments.command_line = shlex.join(["spawn-kick", *argv])
    try:
        return arguments.run(arguments) or 0
    except (sizing.SizingError, extraction.ExtractionError, currents.CurrentsError, ngspice.SpiceError,
            supply.SupplyError, KeyError) as error:
        print(f"spawn-kick: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
