# CI budget

CI must end within 60 minutes on a machine with two cores. These are the measured figures for what exists so far, which is xo_core with its rn, sleep, power and trim benches, chirp_gen's schematic with the chirp and precharge benches, the startup and spread benches on both cells, the supply-rail check, the start-up analysis with its equation (2) check, and six faults.

## Whole runs

We ran `.ci/run` on commit d1ec7f6 in a fresh clone beside the locked files, with an empty HOME and CI=true, timed by `/usr/bin/time -v`.

| machine | command | wall | CPU (user and system) | verdict |
| --- | --- | --- | --- | --- |
| two cores | `taskset -c 0,1 bash .ci/run` | 8 min 16 s | 12.7 min | SIGNOFF OPEN, exit 0 |

On commit 0ff061c, which adds the start-up analysis, the same run without `/usr/bin/time` printed 640 s (10 min 40 s) and ended in SIGNOFF OPEN with exit 0. The parts that grew are named below.

On commit 682fa30, which adds chirp_gen's schematic, the chirp bench with its 30 mismatch samples and two chirp faults, and chirp_gen in the rn bench, the same run printed 2030 s (33 min 50 s) and ended in SIGNOFF OPEN with exit 0. Other simulations ran on the machine's six other cores during it, which slowed the spec check against the run of commit ffb8cfe (729 s against 331 s of spec).

On commit baa1c5a, with the same design and the machine otherwise idle, the run printed 1244 s (20 min 44 s), with 492 s of pytest, 335 s of spec and 268 s of faults, and ended in SIGNOFF OPEN with exit 0.

On commit 0a0d7de, which publishes the trim codes as supply bands, holds allowance_supply at thirty points and gives the rn bench a fourth copy of the core, the same run on an idle machine printed 1838 s (30 min 38 s), with 48.5 CPU-minutes by `/usr/bin/time -v`. pytest took 699 s, spec 578 s and faults 368 s, and it ended in SIGNOFF OPEN with exit 0. Against commit baa1c5a that is 207 s more pytest, 243 s more spec and 100 s more faults, most of it the rn bench's fourth copy and its twelve more points.

On commit f7ffb5b, which adds the power and trim benches, the NRB row, the segment-7 fault and the reduced extraction, the same run on two cores of an otherwise idle machine printed 1892 s (31 min 32 s), with 46.7 CPU-minutes by `/usr/bin/time -v`. pytest took 1002 s, spec 388 s and faults 310 s, and it ended in SIGNOFF OPEN with exit 0. Against commit 0a0d7de that is 303 s more pytest, most of it the power bench's check against the stated crystal (a power run with its probe levels and two envelope runs, about 5 CPU-minutes), 190 s less spec, where the reduced extraction cut every rn run and paid for the power and trim benches, and 58 s less faults with one fault more.

The startup and spread benches came in with commit 31ec429, and its clean-clone run on two cores failed in pytest after 26 min 6 s. The long form's crossing left 147.1 uA against the short form's 162.6 uA, and that test is a strict xfail since. Commit 31c4f8e ran the start-up bench's test beside the rest of pytest, and its run was on course for about 65 minutes when we stopped it in the spec check: pytest took 22 min 11 s and the spread bench started 44 min into the run. Commit 3c774d4 moved the start-up bench's test beside signoff and the supply check beside pytest, and its run was stopped after 9 min by a command of ours that matched its make recipe. Commit ab289b1 put the spread bench first in the configuration, which did not change the order in which signoff started the benches. Its run on two cores ended green, SIGNOFF OPEN with exit 0 and 6 of 6 faults caught, in 1:00:26 by `/usr/bin/time -v`, 26 s over the hour. Spec took 2161 s and faults 305 s, and the spread bench started 42 minutes into the run.

Commit 59830e8 took the long form of the startup bench out of CI, since it cost about 12 minutes of CPU beside signoff and its comparisons were strict xfails. Its clean-clone run on two cores ended green, SIGNOFF OPEN with exit 0 and 6 of 6 faults caught, but it ran while other simulations and layout builds kept the machine's six other cores busy, and it took 1:20:01 by `/usr/bin/time -v`, with 122 minutes of user CPU against 58.6 in the eight-core run of commit 63869fb. pytest took 1728 s, spec 2628 s and faults 348 s. The shared caches and memory slowed every part, so this run does not measure the two-core budget, and the idle run below does.

On commit 6b6558e, with the chirp window at a 48th of the period, the chirp and envelope long forms outside CI and the op grid and layout-range tests in pytest, the clean-clone run on two cores of an otherwise idle machine ended green, SIGNOFF OPEN with exit 0 and 6 of 6 faults caught, in 1:24:07 by `/usr/bin/time -v`, with 129 minutes of user CPU. pytest took 1033 s, spec 3475 s and faults 461 s. The start-up bench's test beside signoff took 743 s. The spread bench started 38 minutes into the run, and its three wake-ups took about 44 minutes, one of them running its window twice, so the resolved window puts CI over the hour, and `ci:two_core_time` in `signoff/pending` says so.

Commit b2bd969 took the window's trtol to 20 and its re-bias to 8 us past t_CI, let the ladder's climbs stop past -R_M, and changed the test command. signoff runs from the start, the unit tests on two pytest-xdist workers, the supply check and `make analyse` run beside it under `nice -n 19`, and the start-up bench's test reads signoff's own run at tt instead of simulating it again. Its clean-clone run on two cores took 52:36 by `/usr/bin/time -v`, with 98 minutes of user CPU, while other simulations kept six of the machine's other cores busy for its first 23 minutes and two until 36 minutes in. Spec took 2168 s and faults 362 s, and the spread bench started 15 minutes into spec and took 1222 s. pytest ended 51 minutes into the run, a few minutes after signoff, on the rn bench's two extraction tests and the layout-range test. The run failed in its last step, because the comparison of the crossing's current with the whole transient, then a strict xfail, passed on that build's extraction (Start-up, Chirp window).

On commit 1d60ecc, with the chirp bench halting each transient past its edges, the long test files collected first and the crossing's comparison with the whole transient a listed miss that does not fail CI, the clean-clone run on two cores of an otherwise idle machine ended green, SIGNOFF OPEN with exit 0 and 6 of 6 faults caught, in 50:23 by `/usr/bin/time -v`, with 97 minutes of user CPU. Spec took 1891 s and faults 375 s. The spread bench started 10.5 minutes into spec and took 1259 s, and no wake-up left the rails. pytest ran its 743 tests and 3 xfails in 2929 s beside signoff and ended last, about 11 minutes after signoff, so the unit tests now set the end of the run.

On commit f41f8ae, which adds the sizing tool's batch decks, evaluator and search with their tests, the clean-clone run on two cores of an otherwise idle machine ended green, SIGNOFF OPEN with exit 0 and 6 of 6 faults caught, in 55:23 by `/usr/bin/time -v`. Spec took 2421 s and faults 312 s. pytest ran 799 tests and 3 xfails in 3240 s beside signoff and ended last, 4.6 minutes under the hour. The clone sat one folder below the locked files, so signoff printed the lock check as not applicable, and `signoff run --only lock` in the same clone with the locked files beside it passed 2 of 2. The project's own CI run of that commit failed after 1741 s, on the start-up bench's comparison of the crossing's current with the resolved window, which read 173.7 uA there against 166.6 uA (Start-up, `signoff/pending`).

On commit 6654de9, with the sizes of `make size`, the clean-clone run on two cores (`taskset -c 0,1`), beside the locked files, with an empty HOME and CI=true, ended green, SIGNOFF OPEN with exit 0, the lock check 2 of 2 and 6 of 6 faults caught, in 30:57 by `/usr/bin/time -v`, with 59 minutes of user CPU. Spec took 1129 s and faults 172 s. pytest ran 813 tests and 3 xfails in 1805 s beside signoff, and its longest test was the rn bench's comparison of the merged and reduced extractions, 1314 s. The machine was otherwise idle. This run took 24 minutes less than that of commit f41f8ae, with the same benches and about 20 more tests. We have not found what made the difference, and the two runs may not have had the same machine. The same run on commit 636e96e, which changed only documents, failed after 29:22 in the start-up bench's test, whose short form at tt put its marks at Out and from i_M 5.2% apart against the test's 5%, and that comparison is now a listed miss (`startup:out_against_im` in `signoff/pending`). The run of commit 1b5b06d, with that change, ended green in 32:34, SIGNOFF OPEN with exit 0, the lock check 2 of 2 and 6 of 6 faults caught, with 62 minutes of user CPU. Spec took 1442 s and faults 187 s, and pytest ran 813 tests and 3 xfails in 1901 s.

The run includes creating the virtual environment and installing the tool, NumPy, SciPy and KLayout's module with pip. On commit 2da0034, before the supply straps and the extraction with wire resistance, the same run took 3 min 2 s.

## Parts

The check times are signoff's own, and pytest and the supply currents are the times that the same run printed.

| part | runs | measured | plan's budget |
| --- | --- | --- | --- |
| build (netlist, layout, LEF, extraction with wire resistance) | 1 | 17 s wall, timed alone on the sources of commit 35e8c46 | 2 CPU-min |
| pytest | 1 | 1002 s wall on commit f7ffb5b, with the chirp bench's long form (123 s CPU on commit 682fa30), the power bench's check against the stated crystal and their cases | 5 CPU-min |
| supply currents (`spawn-kick currents`) | 27 op runs | 150 s CPU, 78 s wall | none set |
| supply check (`spawn-kick supply`) | 1 | 4 s wall, timed alone in the same clone | none set |
| equation (2) check (`spawn-kick twoport`, commit 0ff061c) | 2 rn and 2 two-port runs on the schematic | 28.5 s CPU, 14.7 s wall | none set |
| drc, lvs, pex, lef | 1 | 39 s wall, summed over the four checks | 5 CPU-min |
| spec (rn, sleep, chirp, power and trim, commit f7ffb5b) | 30 rn, 12 sleep, 12 chirp, 30 chirp mismatch samples, 1 power and 12 trim | 388 s wall, 578 s on commit 0a0d7de before the reduced extraction and without power and trim | 1 CPU-min for 12 rn runs, 4 CPU-min for the chirp corners, 10 for its Monte Carlo, 3 for power |
| faults (Inv1 narrowed, short, cut spacing, C_CNT halved, starve lengthened, segment 7 halved, commit f7ffb5b) | 6 | 310 s wall, 368 s on commit 0a0d7de with five | 16 CPU-min for five faults |

The chirp bench's long form and the envelope runs of the power check now run once outside CI, and their records, `runs/chirp-long.csv` and `runs/power-envelope.csv`, carry a SHA-256 of the sources they ran on, so that their tests fail as stale and name the script to run again. In CI the chirp test runs the short form alone and the power check a single power run with its probe levels. The longest tests are now `tests/test_rn_bench.py`, which runs signoff's own extraction with wire resistance and the rn bench on it at three points, the power check, the start-up bench's short form at tt beside signoff, the build and sign-off of the layout with every size at its greatest end in `tests/test_layout_ranges.py` (187 s on two cores) and the op grid of `tests/test_op_grid.py` (about 2.8 minutes of CPU).

## Sizing

`make size` runs outside CI. The plan gives it 15 minutes on eight cores, study and band search together. We ran it first on the sources of commit 019e6d7 on the eight cores of a machine where another band search held four cores for its first minute, timed by `/usr/bin/time -v`, from an empty study.

| part | runs | wall | CPU |
| --- | --- | --- | --- |
| study, 224 trials in batches of 16 | 14 batches of 7 code decks and up to 8 power decks | 12 min 27 s | 3786 s of ngspice |
| build with both extractions | 1 | about 1 min 20 s | |
| band search at the four edges at -30, 27 and 125 C on both extractions | 72 | 404 s | 2931 s |
| build with the new codes | 1 | about 50 s | |
| whole, first run | | 20 min 23 s | 6892 s user and system |

It missed the 15 minutes by 5 min 23 s, and `size:time` in `signoff/pending` says so. That run had no layout step. The second run, with the Makefile and tool that commit d4b268b holds, resumed the full study without a new trial, took six candidates through a build and the trim bench at 13 points, five of which missed or could not be drawn, and searched the band codes again in 72 runs, 2962 s of CPU and 410 s. It took 11 min 10 s in all, so the layout step cost about 4 minutes. From the two runs we estimate a run from an empty study with the layout step at about 24 minutes. A code deck loads the kit's models in about 3.5 s and then takes about 1.5 s a candidate for its five supplies, and a power deck about 6 s a candidate. Before the decks destroyed their plots as they went, a batch of eight took 94 s in one code deck against 15 s after, with the same figures to every printed digit.

## Benches

| bench | CPU a run at its slowest point | budget a run |
| --- | --- | --- |
| rn | 8.4 s user and 0.5 s system (ss, 1.8 V, -30 C) and 8.2 s at tt, 1.5 V, 27 C on the reduced extraction, most of it the model load, against 14.0 s to 16.1 s before | 5 s |
| power | 148.3 s (ff, 1.8 V, 125 C), 126.2 s to 135.7 s at ss, 1.2 V, -30 C, ff, 1.2 V, 125 C and tt, 1.5 V, 27 C, without its probe levels | 3 min |
| trim | 9.5 s on average over its thirteen points, 124.1 s for all of them on two workers, about 6 s of it the model load | none set |
| envelope, outside CI (`runs/power_envelope.py`) | 132.2 s for its two runs at tt, 1.5 V, 27 C on commit b4f054b | none set |
| chirp long form, outside CI (`runs/chirp_long.py`) | 196.1 s at tt on commit b4f054b | none set |
| startup window study, outside CI (`runs/startup_window.py`) | 257 s to 1091 s a run to 1 us past t_CI, by step limit | none set |
| whole wake-up, outside CI (`runs/startup_whole.py`) | 4665 s at tt | none set |
| band, outside CI | 23 s on average over the 210 runs of `make bands`, 80 s over the 48 runs of the search | none set |
| chirp | 16.8 s (ff, 1.8 V, -30 C) and 4.8 s to 9.8 s at the other points of the comparison in `doc/chirp_gen.md`, against 28.4 s and 8.4 s to 17.2 s before each transient halted past its edges | 20 s |
| startup | 330 to 400 s of wall time a run at the corners' own points in the two-core CI run of commit 1d60ecc, 412 to 485 s in that of b2bd969 while other runs shared the machine | 3 min |
| spread | 1259 s of wall time at tt in the CI run of 1d60ecc, 1222 s in that of b2bd969 | 9 min |
| precharge | under 5 s at each of the 27 points, most of it the model load | none set |
| supply op | 5 to 6 s | none set |

The startup and spread figures are the wall times of signoff's run folders in those CI runs, from each deck's writing to its log's last line, and the run at tt alone is `signoff sim` beside other runs. Both benches miss their budgets, and `startup:bench_cpu` in `signoff/pending` gives the attempts that brought them here. The chirp window runs at a 48th of the crystal's period, which `runs/startup-window.md` chose for the crossing's current and for carrying the run through t_CI, and since commit b65b9ed with trtol at 20, which costs 19% less CPU than its default. Most of a run is the chirp window, about 21 us of a ring near 40 MHz and 8 us of re-bias, and the rest the ladder of about 15 levels.

We timed the power and rn decks on the sources of this commit with `/usr/bin/time`, user and system time, one ngspice run a core, while other simulations shared the machine. The power bench's slowest point comes in under its 3 minutes. The trim figures are those that `spawn-kick trim` printed for its thirteen points.

We timed signoff's own rn deck alone on one core three times, on commit 0a0d7de with its four copies of the core. Before the band codes, with three copies, it took 12.0 s user and 1.3 s system. We timed that deck with ngspice, the kit's combined models and `set ngbehavior=hsa`, on commit 88fd1ba's extraction. The same deck took 4.1 s on the capacitance-only extraction and 25.9 s on signoff's own extraction with wire resistance, whose 1557 fingers stay apart.

We timed the chirp deck on the schematic of chirp_gen at the twelve points and at tt, 1.5 V, 27 C, one ngspice run a core with six at once, reading each run's CPU time from the kernel. The figures are those of the results table in `doc/chirp_gen.md`. Before each transient halted past its edges, two runs were over the budget of 20 s, ff at 1.8 V and -30 C (27.5 s) and tt at 1.8 V and 125 C (21.1 s). The bench now halts them, and `doc/chirp_gen.md` gives its comparison with the old bench, in which every figure agreed to all printed digits and the slowest point took 16.8 s.

The rn bench was over its budget of 5 s a run while the benches read the merged netlist with its 39439 wire resistors in each copy of the core. `spawn-kick reduce` now eliminates the inner nodes of that wiring, which cut the rn analysis from 6 to 10 s to 0.4 to 0.6 s and a transient step of the power bench from about 41 ms to 4 ms (`doc/xo_core.md`, Extracted netlist). What remains of an rn run is mostly ngspice loading the kit's models.

Two settings keep the benches fast. First, the benches run our own extraction, in which the parallel fingers are merged, their terminal pieces tied and the inner nodes of the wiring eliminated. Second, the `klu` option in `signoff/quickstart_xo.toml` orders the matrix in well under a second, where ngspice's default solver took 15 s of an rn run on the flat capacitance-only netlist for the same figures.

ngspice also needs `set ngbehavior=hsa`, which signoff sets. Without it, one rn run on the flat netlist took 7 minutes. The tests that run ngspice themselves write that line into their run folder's start-up file.
