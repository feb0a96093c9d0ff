import json
import tomllib
from pathlib import Path

import numpy as np

from . import decks, netlist, ngspice, sizing, startup

TARGET_MHZ = 39.25
WINDOW_US = 40

RECORD = "runs/chirp-long.csv"
SCRIPT = "runs/chirp_long.py"
RECORDED = ("t_cross_us", "v_cnt_40_v", "dfdt_mhz_us", "cpu_s")
SOURCE_FILES = ("cells/chirp_gen.spice.in", "signoff/crystal.spice")

LOADS = """\
c1 inj_n vss {xtal_c1}
c2 inj_p vss {xtal_c2}
c3 inj_n inj_p {xtal_c3}
rbias_n inj_n mid 500k
rbias_p inj_p mid 500k
vmid mid 0 {vdd/2}
vdd vdd 0 {vdd}
vss vss 0 0
"""

LONG_FORM = """\
chirp long form: the whole window with the ring running from ci_en rising at t = 0
xdut ci_en inj_p inj_n vdd vss chirp_gen
{loads}ven ci_en 0 pwl 0 0 10p {{vdd}} 40.5u {{vdd}}
.control
set wr_singlescale
set wr_vecnames
save v(inj_p) v(xdut.vcnt)
tran 0.5n 40.5u
meas tran vcnt_end find v(xdut.vcnt) at={window}u
let v_cnt_40_v = vcnt_end
print v_cnt_40_v
wrdata long_form.data v(inj_p) v(xdut.vcnt)
.endc
.end
"""


class ChirpError(Exception):
    pass


# CELL
def write_cell(root, out, note="", **changes):
    """chirp_gen written to out from the committed sizes, with whole parts changed as part={key: value}."""
    path = Path(root) / "design/sizing.toml"
    table = sizing.read_table(path)
    for part, values in changes.items():
        table["chirp_gen"][part].update(values)
    sizes = sizing.chirp_sizes(table, path)
    netlist.write_chirp(sizes, Path(root) / "cells/chirp_gen.spice.in", f"design/sizing.toml{note}", out)
    return out


# RING READERS
def periods(time, inj_p, half):
    """Frequency from successive rising edges, at the middle of each period."""
    rising = np.flatnonzero((inj_p[:-1] < half) & (inj_p[1:] >= half))
    edges = time[rising] + (half - inj_p[rising]) * (time[rising + 1] - time[rising]) / (inj_p[rising + 1] - inj_p[rising])
    return (edges[:-1] + edges[1:]) / 2, 1 / np.diff(edges)


def sweep_rate(time, inj_p, half, crossing_s, span_s=1e-6):
    """-df/dt in MHz/us at the crossing, from a parabola through the periods within span of it."""
    middle, frequency = periods(time, inj_p, half)
    near = np.abs(middle - crossing_s) < span_s
    if near.sum() < 10:
        raise ChirpError(f"too few periods near the crossing, {near.sum()} within {span_s * 1e6:g} us")
    slope = np.polyfit(middle[near] - crossing_s, frequency[near], 2)[1]
    return -slope / 1e12


def crossing_time(time, inj_p, half, target_hz):
    """When the frequency from successive rising edges first falls below target, between period middles."""
    middle, frequency = periods(time, inj_p, half)
    below = np.flatnonzero(frequency < target_hz)
    if not below.size:
        raise ChirpError(f"the ring never fell below {target_hz / 1e6:g} MHz")
    k = below[0]
    if k == 0:
        raise ChirpError("the first period is already below the target")
    share = (frequency[k - 1] - target_hz) / (frequency[k - 1] - frequency[k])
    return middle[k - 1] + share * (middle[k] - middle[k - 1])


# LONG FORM
def long_form_text():
    return LONG_FORM.format(loads=LOADS, window=WINDOW_US)


def long_form(folder, cell, crystal, library, corner):
    """The long form at one corner, with its crossing, V_CNT at the window's end, sweep rate and CPU time."""
    text = decks.with_point(long_form_text(), library, corner.process, corner.temp, corner.vdd, [cell, crystal])
    batch = ngspice.run([ngspice.Deck("long_form", text, ("v_cnt_40_v",))], folder, 1)
    data = np.loadtxt(Path(folder) / "worker0/long_form.data", skiprows=1)
    half = corner.vdd / 2
    t_cross = crossing_time(data[:, 0], data[:, 1], half, TARGET_MHZ * 1e6)
    rate = sweep_rate(data[:, 0], data[:, 1], half, t_cross)
    return {"t_cross_us": t_cross * 1e6, "v_cnt_40_v": batch.figures[0]["v_cnt_40_v"], "dfdt_mhz_us": rate,
            "cpu_s": batch.cpu_s}


# RECORD
def sources_digest(root):
    """SHA-256 over what the long form reads: the kit and chirp_gen's sizes, the cell's template, the crystal and
    the deck."""
    root = Path(root)
    try:
        table = tomllib.loads((root / "design/sizing.toml").read_text())
        parts = [(name, (root / name).read_bytes()) for name in SOURCE_FILES]
    except OSError as error:
        raise ChirpError(f"{error.filename}: cannot read a source of the long form ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise ChirpError(f"{root / 'design/sizing.toml'}: not valid TOML ({error})") from None
    sizes = json.dumps({"kit": table.get("kit"), "chirp_gen": table.get("chirp_gen")}, sort_keys=True)
    parts += [("design/sizing.toml, kit and chirp_gen", sizes.encode()), ("long form", long_form_text().encode())]
    return startup.sources_digest(parts)


def write_record(out, commit, figures, digest):
    startup.write_sourced_record(out, f"{SCRIPT} on commit {commit}", {name: figures[name] for name in RECORDED},
                                 digest)


def read_record(root):
    """The long form's recorded figures, refused when the sources it ran on have changed since."""
    try:
        return startup.read_sourced_record(Path(root) / RECORD, RECORDED, sources_digest(root), SCRIPT)
    except startup.StartupError as error:
        raise ChirpError(str(error)) from None
