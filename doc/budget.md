# CI budget

CI must end within 60 minutes on a machine with two cores. These are the measured figures for what exists so far, which is xo_core with its rn and sleep benches and its three faults. The chirp, power, startup and spread benches are not built yet, so their lines in the plan's budget are still estimates.

## Whole runs

We ran `.ci/run` on commit bd590c6 in a fresh clone beside the locked files, with an empty HOME and CI=true, timed by `/usr/bin/time -v`.

| machine | command | wall | CPU (user and system) | verdict |
| --- | --- | --- | --- | --- |
| all 8 cores | `bash .ci/run` | 4 min 1 s | 14.7 min | SIGNOFF OPEN, exit 0 |
| two cores | `taskset -c 0,1 bash .ci/run` | 7 min 4 s | 11.0 min | SIGNOFF OPEN, exit 0 |

Both runs include creating the virtual environment and installing the tool with pip. The same commit's figures, such as the worst allowance of 7.844 and the area of 2512.3 um², agreed between the two runs.

## Parts

The check times are signoff's own, from the two-core run. The build and pytest were timed alone on one core in the same clone.

| part | runs | measured | plan's budget |
| --- | --- | --- | --- |
| build (netlist, layout, LEF) | 1 | 9.2 s CPU | 2 CPU-min |
| pytest | 1 | 0.7 s CPU | 5 CPU-min |
| drc, lvs, pex, lef | 1 | 32 s wall, summed over the four checks | 5 CPU-min |
| spec (rn and sleep) | 18 rn and 12 sleep | 204 s wall | 1 CPU-min for 12 rn runs |
| faults (Inv1 narrowed, short, cut spacing) | 3 | 189 s wall | 16 CPU-min for five faults |

## Benches

| bench | CPU a run at its slowest point | budget a run |
| --- | --- | --- |
| rn | 20.6 s (tt, 1.5 V, -30 C) | 5 s |
| sleep | 4.3 s (ff, 1.8 V, 125 C) | none set |

We timed each run of signoff's decks alone with `/usr/bin/time`, five at a time on cores 3 to 7.

The rn bench is four times over its budget. signoff's extracted netlist of xo_core holds every finger as a device of its own, 1557 of them, and the deck holds three instances (NRB off, NRB on and the per-supply code). Most of a run goes into expanding the kit's device subcircuits. With ngspice's default solver the matrix ordering took another 15 s a run, and the `klu` option in `signoff/quickstart_xo.toml` cut that to under 0.1 s with the same figures. The overrun stands in `signoff/pending`. An extraction of our own that merges the parallel fingers would bring the run near its budget, and the transient benches to come will need it more.
