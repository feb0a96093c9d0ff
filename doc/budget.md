# CI budget

CI must end within 60 minutes on a machine with two cores. These are the measured figures for what exists so far, which is xo_core with its rn and sleep benches and its three faults. The chirp, power, startup and spread benches are not built yet, so their lines in the plan's budget are still estimates.

## Whole runs

We ran `.ci/run` on commit eb4182b in a fresh clone beside the locked files, with an empty HOME and CI=true, timed by `/usr/bin/time -v`.

| machine | command | wall | CPU (user and system) | verdict |
| --- | --- | --- | --- | --- |
| all 8 cores | `bash .ci/run` | 2 min 0 s | 3.8 min | SIGNOFF OPEN, exit 0 |
| two cores | `taskset -c 0,1 bash .ci/run` | 3 min 2 s | 4.1 min | SIGNOFF OPEN, exit 0 |

Both runs include creating the virtual environment and installing the tool with pip, and both gave the same figures.

## Parts

The check times are signoff's own, from the two-core run. The build and pytest were timed alone on one core in a clone of commit 4801095, and the benches below on that commit's decks. Since then only the folder in which Magic extracts has changed.

| part | runs | measured | plan's budget |
| --- | --- | --- | --- |
| build (netlist, layout, LEF, extraction) | 1 | 18.4 s CPU | 2 CPU-min |
| pytest | 1 | 33.5 s CPU | 5 CPU-min |
| drc, lvs, pex, lef | 1 | 43 s wall, summed over the four checks | 5 CPU-min |
| spec (rn and sleep) | 18 rn and 12 sleep | 30 s wall | 1 CPU-min for 12 rn runs |
| faults (Inv1 narrowed, short, cut spacing) | 3 | 67 s wall | 16 CPU-min for five faults |

Most of pytest's time is the rn bench on Magic's flat netlist, which `tests/test_rn_bench.py` holds against the merged one.

## Benches

| bench | CPU a run at its slowest point | budget a run |
| --- | --- | --- |
| rn | 1.2 s (ss, 1.8 V, -30 C) | 5 s |
| sleep | 0.7 s (tt, 1.2 V, -30 C) | none set |

We timed each of signoff's decks alone with `/usr/bin/time`, four at a time on cores 3 to 7, with signoff's own ngspice start-up file.

Two settings keep the rn bench inside its budget. First, the benches run our own extraction, in which the parallel fingers are merged. Magic's flat netlist holds 1557 transistors, one a finger, and with three instances a deck an rn run took about 20 s of CPU, most of it in expanding the kit's device subcircuits. Second, the `klu` option in `signoff/quickstart_xo.toml` orders the matrix in well under a second, where ngspice's default solver took 15 s of an rn run on the flat netlist for the same figures.

ngspice also needs `set ngbehavior=hsa`, which signoff sets. Without it, one rn run on the flat netlist took 7 minutes. The test that runs ngspice itself writes that line into its run folder's start-up file.
