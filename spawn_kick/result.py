import tomllib
from pathlib import Path

from .sizing import SizingError, r1_length, with_sizes

WRITTEN = ("# Written by spawn-kick size from the study {study} in {storage}, trial {trial}, and make size sets the "
           "band codes again on both extractions. Run it again, do not edit.")


def sizes_text(text, values, codes, segments, body_range, study, storage, trial):
    """sizing.toml's text with the best candidate's sizes and band codes, under a first line that names the study."""
    settings = {}
    for name, value in values.items():
        if name == "xo_core.r1.body":
            settings["xo_core.r1.l"] = r1_length(value, segments, body_range)
        else:
            settings[name] = value
    text = with_sizes(text, settings)
    text = set_codes(text, codes)
    lines = text.splitlines(keepends=True)
    first = WRITTEN.format(study=study, storage=storage, trial=trial) + "\n"
    if lines and lines[0].startswith("#"):
        lines[0] = first
    else:
        lines.insert(0, first)
    return "".join(lines)


def set_codes(text, codes):
    """The band codes of [xo_core.bands] set to codes, in place."""
    try:
        bands = tomllib.loads(text).get("xo_core", {}).get("bands", {})
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"sizing.toml cannot be read ({error})") from None
    if not isinstance(bands.get("codes"), list):
        raise SizingError("sizing.toml has no codes in [xo_core.bands] to set")
    return with_sizes(text, {"xo_core.bands.codes": [int(code) for code in codes]})


# REPORT
def report(study, storage, summary, best, variables, start, command, cpu_s, guards, rank=1):
    """runs/size.md: the trials, the feasible share, the chosen candidate against the study's first and its
    margins at every point."""
    feasible = summary["feasible"]
    finished = summary["finished"]
    lines = ["# Sizing of xo_core", "",
             f"Written by `{command}` from the study {study} in `{storage}`. Do not edit; run it again.", "",
             "## Trials", "",
             "| trials | feasible | failed | feasible share | CPU of the evaluations |",
             "| --- | --- | --- | --- | --- |",
             f"| {finished} | {feasible} | {summary['failed']} | {feasible / finished:.0%} | {cpu_s:.0f} s |", "",
             f"The margins below are against each row's limit raised by the guard that the schematic keeps for the "
             f"extraction: {guards}.", "",
             "## Chosen candidate", "",
             f"Trial {best.number}, rank {rank} of the feasible trials by power, with a steady power of "
             f"{best.value:.1f} uW at tt, 1.5 V, 27 C from the short describing-function ladder on the schematic.", "",
             "| size | trial 0, where the study started | chosen |", "| --- | --- | --- |"]
    for variable in variables:
        lines.append(f"| {variable.name} | {start[variable.name]:g} | {variable.value(best.params[variable.name]):g} |")
    attrs = best.user_attrs
    figures = attrs.get("figures", {})
    codes = ", ".join(str(code) for code in figures.get("codes", []))
    lines += ["", f"Band codes on the schematic, held to the guarded bound: {codes}.", "",
              "| row | least margin | at |", "| --- | --- | --- |"]
    for row, margin in sorted(attrs.get("margins", {}).items()):
        lines.append(f"| {row} | {margin:+.3f} | {figures.get('worst', {}).get(row, '')} |")
    lines += ["", "## Margins at every point", "",
              "| point | allowance at the default code | NRB-on R_N (Ohm) | least code | allowance at the least code |",
              "| --- | --- | --- | --- | --- |"]
    for point, values in figures.get("points", {}).items():
        lines.append(f"| {point} | {values['allowance']:.3f} | {values['rn_nrb_ohm']:.1f} | {values['least_code']} "
                     f"| {values['least_code_allowance']:.3f} |")
    return "\n".join(lines) + "\n"


def write(path, text):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
