# Chirp window of the startup bench against its step limit

The startup bench's short form runs its chirp window from a few us before the crossing to past t_CI. It once took a step limit of a 24th of the crystal's period (1.06 ns) with ngspice's trtol at 20. We ran that window alone at tt, 1.5 V, 27 C with other step controls, to see how far the motional current that the crossing leaves, `im_cross_ua`, lies from a resolved run.

## Runs

`runs/startup_window.py` builds the bench's sweep start and chirp window from `benches/startup.cir` and `benches/startup.control`, stops it 1 us after t_CI and leaves out the ladder. It changes only the step limit and trtol, and reads the window's figures with the same code as `spawn-kick startup-figures`. Each run was one ngspice process on one core, while other simulations shared the machine, so the CPU times are upper bounds.

| step limit | trtol | im_cross_ua | im_window_ua | im_kept | CPU (s) | commit |
| --- | --- | --- | --- | --- | --- | --- |
| 100 ps | 7 | 166.60 | 139.24 | 0.836 | 1090.5 | 97f4ef7 |
| 265 ps | 7 | 160.28 | 133.40 | 0.832 | 692.8 | cd1bcc7 |
| 531 ps, a 48th of the period | 7 | 167.81 | 131.85 | 0.786 | 470.9 | cd1bcc7 |
| 1.06 ns, a 24th of the period | 7 | 120.37 | 117.33 | 0.975 | 305.5 | 1b24625 |
| 1.06 ns, the bench's first setting | 20 | 154.85 | 147.76 | 0.954 | 257.0 | b4f054b |
| 531 ps, a 48th of the period | 7 | 160.87 | 127.86 | 0.795 | 379.3 | ee20bfb |
| 531 ps, a 48th of the period | 20 | 168.18 | 142.25 | 0.846 | 306.3 | ee20bfb |
| 708 ps, a 36th of the period | 7 | 164.22 | 158.58 | 0.966 | 849.1 | ee20bfb |
| 100 ps | 7 | 166.31 | 138.89 | 0.835 | 459.8 | d4b268b |

The benches and cells were the same at the first five commits. Between cd1bcc7 and ee20bfb the bench gained its false-state guard and this script its new step line, and the run at 531 ps with trtol at its default moved from 167.81 to 160.87 uA. We have not traced which change moved it, and it lies within the scatter that the next section describes. The three runs on ee20bfb ran at once, each on a core of its own while other runs shared the machine, so their CPU times compare with each other and not with the earlier rows. Commit d4b268b carries the sizes of `make size`, and `runs/startup_window.py --step 100 --record runs/startup-window.csv` ran the 100 ps window on it alone on a core and wrote its figures to `runs/startup-window.csv`, which `tests/test_startup_bench.py` compares the short form with as a listed miss.

## What the runs show

- At a 24th of the period the crossing's current is 7% to 28% under the 100 ps run, and the bench's setting gave 154.85 uA here against 141.5 uA in the CI run of commit 63869fb. A 48th of the period with trtol at its default comes within 0.7% of the 100 ps run.
- Below a 48th of the period the current still moves by about 4% from one step limit to the next (160.28 uA at 265 ps). We read this as the few uA that the start of the run leaves in the crystal, which add to the crossing's injection at a phase that any change of the step moves. We have not shown it, and it puts 3% agreement close to what the window can resolve.
- The current that the window keeps at t_CI moves far more. After the crossing i_M falls by about 0.45% a us through the drivers' on-resistance, and then the sweep passes 19.6 MHz, where its second harmonic crosses 39.25 MHz. In the 100 ps run that happened at 35.5 us, with the drivers at a duty of 0.53, and i_M fell from 153.8 to 140.0 uA within 2 us. In the whole transient of `runs/startup-whole.md` the same crossing raised i_M from 149.4 to 160.9 uA. The second crossing adds or takes up to about a tenth of the current, at a phase that the chirp's whole history sets, so `im_kept` reads one phase of it in each run.

## Choice and cost

The bench ran its window at a 48th of the period with trtol at its default from commit 6b6558e. At tt it gave 160.87 uA in `signoff sim signoff/quickstart_xo.toml startup --corner tt`, within 0.6% of the whole transient's 161.9 uA. At a 24th of the period the window also settled in the false state of R1 when `ci_en` fell, in the run at the bench's old setting above and in a run of the test, so the finer step is also what carries the run through t_CI.

A window at a 48th of the period costs about 470 s of CPU to 1 us past t_CI, against about 260 s at the old setting, so each wake-up took some 3.5 minutes more, and the CI run of 6b6558e took 1:24:07.

The bench now keeps the 48th of the period and takes trtol at 20 for the window alone. We read the saving as the ring's edges taking fewer steps, which we have not counted. Against trtol at its default on the same start it costs 19% less CPU, and its crossing lies within 1% of the 100 ps run, 168.18 uA against 166.60 uA, where the default's lay 3.4% under it. The ladder runs at trtol's default as before.

`tests/test_startup_bench.py` holds the bench's crossing at tt within 3% of the 100 ps run in `runs/startup-window.csv`. Against the whole transient of `runs/startup-whole.md`, 161.9 uA, the new setting lies 3.9% over in the run of `doc/startup.md` and 0.8% over in the two-core CI run of commit b2bd969, whose build of the extraction named its nodes differently, and the test keeps that comparison as a listed miss that does not fail CI. The short form's start leaves a few uA in the crystal at a phase of its own, and the 4% that the current moves between step limits is of that size. At a 36th of the period the window took more CPU than at a 48th, and we did not look further at why.
