import math

import numpy as np

from . import analysis


def rn_against_gm(results, reference, crystal, out, title):
    """|R_N| of equation (2) against gm, with the rn bench's figures at the two-port's Re(Y21).

    The solid curve takes its capacitances from the reference comparison."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if not results:
        raise ValueError("no measurement to plot")
    w = 2 * math.pi * crystal.fosc
    gm = np.logspace(-4, -1, 400)

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot(gm * 1e3, -analysis.r_n(gm, crystal.c1, crystal.c2, crystal.c3, w), color="0.6", linestyle="--",
              label="(2), stated C1, C2, C3")
    loads = (crystal.c1 + reference.c_in, crystal.c2 + reference.c_out, crystal.c3 + reference.c_x)
    axes.plot(gm * 1e3, -analysis.r_n(gm, *loads, w), color="black",
              label=f"(2), with the core's capacitances at {reference.measurement.corner}")
    axes.axhline(5 * crystal.rm, color="0.3", linewidth=0.8, linestyle=":")
    axes.annotate("allowance 5", (gm[0] * 1e3 * 1.1, 5 * crystal.rm * 1.08), fontsize=8, color="0.3")

    # BENCH POINTS
    for process, marker in (("tt", "o"), ("ss", "s"), ("ff", "^")):
        chosen = [item for item in results if item.measurement.process == process]
        if not chosen:
            continue
        axes.plot([item.gm * 1e3 for item in chosen], [-item.measurement.rn_bench for item in chosen], marker,
                  color="tab:blue", label=f"rn bench .ac at Re(Y21), {process}")
        axes.plot([item.measurement.gm_op * 1e3 for item in chosen], [-item.measurement.rn_bench for item in chosen],
                  marker, markerfacecolor="none", color="tab:red", label=f"the same at op-point gm, {process}")
    for item in results:
        found = item.measurement
        label = str(found.code) if found.process == "tt" else f"{found.corner}, {found.code}"
        below = found.process == "tt"
        axes.annotate(label, (item.gm * 1e3, -found.rn_bench), textcoords="offset points",
                      xytext=(4, -10) if below else (-14, 8), fontsize=7)

    axes.set_xscale("log")
    axes.set_xlabel("gm (mS)")
    axes.set_ylabel("|R_N| at xtal_fosc (Ohm)")
    axes.set_title(title, fontsize=8)
    axes.grid(True, which="both", color="0.9")
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(out, metadata={"Software": None})
    plt.close(figure)


def startup_envelopes(simulated, continued, marks, out_file, title):
    """The envelope at Out and |i_M| against time from the rise of ci_en, with the marks drawn.

    simulated and continued each hold times in s, the amplitude at Out and |i_M| in A, the first from the
    transient and the second from the ladder. marks maps a label to (time, level, axes): a level of None
    draws the time across both plots, and otherwise the level is drawn on the axes "out" or "im", the
    latter in uA, with the time marked on it."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.0), dpi=100)
    for (time_s, out, motional), style, label in ((simulated, "-", "transient"), (continued, "--", "ladder")):
        upper.plot(time_s * 1e6, out, color="black", linewidth=1, linestyle=style, label=label)
        lower.semilogy(time_s * 1e6, np.maximum(motional, 1e-9) * 1e6, color="black", linewidth=1, linestyle=style)
    upper.set_ylabel("envelope at Out (V)")
    lower.set_ylabel("|i_M| (uA)")
    lower.set_xlabel("time from the rise of ci_en (us)")
    upper.legend(fontsize=7, loc="center right")
    for label, (at, level, axes) in marks.items():
        if level is None:
            for each in (upper, lower):
                each.axvline(at * 1e6, color="0.5", linewidth=0.8, linestyle=":")
            upper.annotate(label, (at * 1e6, upper.get_ylim()[1]), textcoords="offset points", xytext=(2, -10),
                           fontsize=7, color="0.3")
        else:
            axes = upper if axes == "out" else lower
            axes.axhline(level, color="tab:blue", linewidth=0.8, linestyle=":")
            axes.plot([at * 1e6], [level], "o", color="tab:blue", markersize=4)
            axes.annotate(label, (at * 1e6, level), textcoords="offset points", xytext=(-70, 6), fontsize=7,
                          color="tab:blue")
    upper.set_title(title, fontsize=7)
    for each in (upper, lower):
        each.grid(True, which="both", color="0.9")
    figure.tight_layout()
    figure.savefig(out_file, metadata={"Software": None})
    plt.close(figure)
