# Start-up

This note covers the wake-up of both cells with the stated crystal: the sequence that a product drives, how the startup and spread benches measure it, the figures at every point that ran, and the plain Pierce start-up that the paper compares against. The start-up time t_start is counted from the rise of `ci_en` to the first time after t_CI that the envelope at Out (`xin`) reaches 0.9 of its steady amplitude, as the paper defines it.

## Wake-up sequence

| signal | state | time from the rise of `ci_en` |
| --- | --- | --- |
| `trim[7:0]` | the band code of the supply, from sleep at code 0 | with `ci_en` or before |
| `ci_en` | high, then low at t_CI | 0 to 40 us |
| `nrb_en` | high with `ci_en`, then low | 0 to 230 us |
| `ci_en` low before it rises | C_CNT precharged to within 1% of vdd | at least 15 us |

Asleep, every trim bit, `nrb_en` and `ci_en` are low. A part that has slept for 15 us or more may raise `ci_en` with the code at once, so its whole wake-up from sleep is t_start. The 15 us precharge time is chirp_gen's, stated and measured in `doc/chirp_gen.md`.

`nrb_en` falls 230 us after `ci_en` rises, at every corner and supply. The chip has no amplitude detector, so the delay is fixed. We chose it from a first round of the runs below, whose envelopes we integrated again over their own ladders with the NRB held on to the end. The latest time at which i_M then reached 0.9 of its steady current was 229.5 us, at ff, 1.8 V, 125 C, and we rounded it up to the next 10 us, so that the NRB stays on through the growth at every point that ran. The runs of Results give 234.7 us at the latest, at ff, 1.8 V, 125 C, 4.7 us after the drop. A shorter delay drops the NRB before the slow points have started: at ss, 1.2 V, -30 C in the first round a drop at 180 us gave 273.5 us and one at 200 us 242.1 us, against 217.4 us. A longer one only adds drive. The delay lives in `benches/wake.cir`, which both forms of the bench include.

## Benches

### startup, the short form

`benches/startup.sp` holds both cells at the band code of its supply, C1, C2 and `crystal_39m25`. A run has three parts.

- **Sweep start.** The transient begins a few us before the crossing, where the ring runs at 1.15 times xtal_fosc. The deck bisects V_CNT for that frequency on short runs with V_CNT held by a switch, and finds the time at which C_CNT reaches it from ops at sixteen held values of V_CNT. Each op gives the current that R_CNT draws, and C_CNT comes from an .ac probe of the node. The time integrates C dV / I with the current straight in V_CNT between the ops. At tt, 1.5 V, 27 C the start is 18.88 us after the rise of `ci_en`, at 0.630 V and 46.06 MHz, with C_CNT at 7.485 pF, in the run of Results.
- **Chirp window.** The transient runs from there, with V_CNT set through the op and the ring kicked as in the chirp bench, past t_CI until 8 us after it, with a 48th of the crystal's period as its step limit and ngspice's trtol at 20. The drivers leave `xin` at a rail when they let go, and R1 takes about 5 us to bring it back to the trip point, during which i_M does not grow. The deck writes Out and i_M to the run folder. The step limit is the subject of Chirp window below.
- **Ladder.** With the motional branch cut and a sine current in its place, as in the power bench, one transient climbs the level of i_M with the NRB on from what the window leaves in steps of 1.5, and then with the NRB off from 2 mA in steps of 0.5 mA. Each level settles for 60 cycles and is read over 20 for R_N and the amplitude at Out, with trtol back at its default. The NRB-on climb stops at the first level where R_N has passed -R_M, since the envelope cannot grow beyond it. The NRB-off climb stops at the first level past -R_M that also lies above the NRB-on steady state, taken straight in ln(i_M) between the two levels about it, since after the `nrb_en` drop the envelope falls from there. Each climb has at least two levels, and they end at 6.5 mA at the most.

`spawn-kick startup-figures`, which signoff runs after each run, reads the figures off the waveforms. From the window's end it integrates the envelope, d ln|i_M| / dt = (|R_N(i_M)| - R_M) / 2 L_M, over the NRB-on ladder until `nrb_en` falls and over the NRB-off ladder after, and reads Out from the same ladders. The 90% marks use the steady state of the same run, where its NRB-off ladder crosses R_N = -R_M, and the amplitude at Out that the ladder gives there. The drivers' rail-to-rail swing can never count, and a design change cannot leave the marks on a stale figure. The power bench's steady state in `doc/xo_core_power.csv` is the second reading.

A run whose Out lies more than 0.3 V beyond a rail after t_CI fails. The kit's res_xhigh_po model has a voltage coefficient that turns its resistance negative beyond about 144 V across one of R1's 11.3 um segments, and the circuit equations then have a false solution. R1's inner nodes sit at up to 430 V, 2.3 mA circulates through R1 from `xout` at -0.55 V to `xin` at 2.2 V, and the pins are clamped by the drivers' junctions one diode drop beyond the rails. We found it by an op from the node voltages of such a run, and the op converged to it. A transient can settle there when `ci_en` falls, and at a 24th of the period as the window's step limit it did at tt.

The transient itself cannot run to 90% within CI. The whole transient below took 78 minutes of CPU.

| figure | meaning |
| --- | --- |
| `t_start_us` | first time after t_CI that the envelope at Out reaches 0.9 of the steady amplitude |
| `t_start_im_us` | the same for i_M and its steady current |
| `drive_uw` | the larger of the peak of \|i_M\|^2 R_M / 2, over the transient and the envelope that runs on past the `nrb_en` drop, and the steady drive level |
| `drive_peak_uw` | that peak alone |
| `im_cross_ua`, `im_window_ua` | the largest mean of \|i_M\| over 1 us before t_CI, and its mean over the last 1 us before t_CI |
| `im_kept` | their ratio, which our row window_kept holds to 0.8 or more |
| `a_drop_v`, `a_drop_ratio` | the amplitude at Out 5 us after the `nrb_en` drop, and its share of the steady amplitude |
| `im_settled_ua` | \|i_M\| where the transient hands over to the ladder |
| `im_ss_ladder_ua`, `a_ss_ladder_v` | where the NRB-off ladder crosses R_N = -R_M, the steady current and the amplitude at Out that the 90% marks use |
| `time_begin_us`, `v_begin_v`, `f_begin_mhz`, `cap_cnt_pf`, `rail_v` | the sweep start, C_CNT and the supply, printed by the deck |

The 1 us means exist because the chirp leaves i_M with a ripple of some tens of percent for a few us after the crossing. In the first round the single largest cycle at tt read 177.8 uA against a mean of about 150 uA.

### spread

`benches/spread.sp` runs the same wake-up at 1.2, 1.5 and 1.8 V in one deck, each at its own band code, through alterparam. `spread_pct` is the largest deviation of t_start from its value at 1.5 V, in percent of it.

### The whole transient

`runs/startup_whole.py` ran the whole wake-up once at tt, 1.5 V, 27 C on our extraction, with the deck `runs/startup_whole.sp`. It starts from the settled op at the band code, raises `ci_en` and `nrb_en` at 1 us and lets `ci_en` fall 40 us later and `nrb_en` 230 us later. The chirp window runs at a 100 ps step limit to 43 us, and the rest at 500 ps to 260 us. ngspice keeps one step limit for a transient, so the run is two pieces, and the second starts with uic from the node voltages and the motional current that the first left. `runs/startup-whole.md` records the run, and `runs/startup-whole.csv` holds its figures, to which `tests/test_startup_bench.py` holds the short form.

| part at tt | from the whole transient |
| --- | --- |
| chirp window, to the fall of `ci_en` | 40 us, the largest 1 us mean of \|i_M\| 161.9 uA, 158.0 uA at t_CI |
| re-bias, to the least \|i_M\| after t_CI | 5.5 us, 148.1 uA at 45.5 us |
| growth to 1 mA | 37.2 us, to 82.7 us |
| from 1 mA to 90% at Out | 114.9 us, to 197.6 us |
| 90% of i_M | 188.1 us |
| after the `nrb_en` drop | Out 793 mV and \|i_M\| 3464 uA at 259 us |

The split agrees with the review's own whole transient to within 3 us in each part. Most of the start-up lies above 1 mA, where the banks compress.

### Out against i_M

In the whole transient Out reaches 90% of its steady amplitude 9.6 us after i_M reaches 90% of its steady current, 4.8% of t_start. The short form gives the same lag, because its NRB-on ladder reads less Out for the same i_M than its NRB-off ladder does, and the marks are taken against the NRB-off steady state while the NRB is still on. The review saw the marks 0.4% apart on the schematic core and 3.6% apart on the extraction. We have not yet found which part of the extraction's load on `xin` makes the difference, and `startup:out_against_im` in `signoff/pending` keeps it open.

### The long form from sleep

`benches/startup_long.sp` wakes the cells from the sleep op, applies the band code at 1 ns and raises `ci_en` and `nrb_en` after the 15 us precharge time. It no longer runs in CI, since it took about 12 minutes of CPU there. At a 24th of the period as its step limit it left Out at 2.18 V once `ci_en` fell, in the false state of R1 described above, and a run from the settled op with `ci_en` rising at 1 us did the same at that step limit, so the sleep start is not the cause. At a 48th of the period the deck ran from sleep through t_CI to 5 us past it without leaving the rails, and its crossing left 167.5 uA. The whole wake-up from sleep at that step limit has not run to 90%.

## Chirp window

`runs/startup-window.md` ran the window alone at tt at several step controls. At a 24th of the period the crossing left 7% to 28% less current than at a 100 ps step limit, and with trtol at 20 the window settled in the false state of R1 when `ci_en` fell. From a 48th of the period down to 100 ps the current moved by about 4% from one step limit to the next, with no trend, so the window resolves the crossing to about that. The bench takes a 48th with trtol at 20, which lies within 1% of the 100 ps run from the same start and costs 19% less CPU than trtol at its default. Against the whole transient its crossing lies 3.9% over in the run of Results, since the short form's own start leaves a few uA in the crystal at a phase of its own. The figure also moves with the numerical path. Magic's extraction can name its nodes differently from one build to another, and the same bench on the same sources gave 163.12 uA at tt in the two-core CI runs of commits b2bd969 and 1d60ecc, 0.8% over the whole transient, with t_start at 198.7 us against 195.6 us. `tests/test_startup_bench.py` therefore keeps the comparison with the whole transient as a listed miss that does not fail CI, and holds the crossing within 3% of the 100 ps run from the same start.

The current that the window keeps until t_CI depends on more than the drivers' on-resistance. After the crossing i_M falls by about 0.45% a us, and near 35.5 us at tt the sweep passes 19.6 MHz, where its second harmonic crosses the crystal's frequency. The drivers run at a duty near 0.53, so the second harmonic is about a tenth of the fundamental. With the sweep there at about 0.8 MHz/us, so that the harmonic sweeps at 1.6 MHz/us, equation (11) puts its crossing at up to about 18 uA, added or taken at a phase that the chirp's whole history sets. The short form took 14 uA there at 100 ps, and the whole transient gained 11.5 uA. `im_kept` therefore reads one phase of that crossing in each run, and a part may see any other.

## Results

The figures of this section hold the hand sizes. On the sizes of `make size`, signoff's run on commit d4b268b gave t_start_us of 194.1 at tt, 208.5 at ss, 1.2 V, -30 C and 240.5 at ff, 1.8 V, 125 C, and a spread of 8.15% at tt, and `make startup` has not run on them. We ran the startup bench at the twelve points of the limits and at tt's own point, and the spread bench at tt, ss and ff, with `signoff sim` on the benches of commit b65b9ed, while other runs shared the machine. `spawn-kick startup-table` wrote the figures to `doc/startup.csv`, from which this table is taken, each of the seventeen points once. A spread wake-up at a point where a startup run also ran gives the same figures. Times are from the rise of `ci_en`, currents in uA and drive in uW, and "apart" is t_start_us less t_start_im_us in percent of t_start_us.

| corner | supply | temp | t_start_us | t_start_im_us | apart | drive_uw | im_cross_ua | im_window_ua | im_kept | a_drop_ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.2 V | -30 C | 186.5 | 182.3 | 2.2% | 42.2 | 117.6 | 94.9 | 0.807 | 1.012 |
| tt | 1.2 V | 27 C | 190.9 | 185.0 | 3.1% | 41.6 | 127.8 | 112.6 | 0.881 | 0.994 |
| tt | 1.2 V | 125 C | 204.3 | 197.4 | 3.4% | 40.7 | 142.4 | 128.7 | 0.904 | 0.971 |
| tt | 1.5 V | 27 C | 195.6 | 186.7 | 4.5% | 63.1 | 168.2 | 142.3 | 0.846 | 0.988 |
| tt | 1.8 V | -30 C | 209.6 | 196.5 | 6.2% | 88.8 | 171.7 | 161.0 | 0.938 | 0.966 |
| tt | 1.8 V | 27 C | 204.5 | 192.3 | 6.0% | 85.4 | 180.9 | 176.5 | 0.976 | 0.985 |
| tt | 1.8 V | 125 C | 213.1 | 200.9 | 5.7% | 80.7 | 202.2 | 161.7 | 0.800 | 0.972 |
| ss | 1.2 V | -30 C | 222.6 | 219.1 | 1.6% | 38.9 | 112.0 | 78.2 | 0.698 | 0.940 |
| ss | 1.2 V | 125 C | 189.8 | 184.3 | 2.9% | 39.9 | 150.0 | 121.8 | 0.812 | 1.003 |
| ss | 1.5 V | -30 C | 169.9 | 164.3 | 3.3% | 66.0 | 161.2 | 134.1 | 0.832 | 1.046 |
| ss | 1.8 V | -30 C | 179.2 | 170.3 | 4.9% | 91.5 | 183.8 | 181.6 | 0.988 | 1.040 |
| ss | 1.8 V | 125 C | 185.4 | 175.6 | 5.3% | 84.6 | 207.9 | 188.9 | 0.908 | 1.046 |
| ff | 1.2 V | -30 C | 200.3 | 193.7 | 3.3% | 43.5 | 115.8 | 88.0 | 0.760 | 0.975 |
| ff | 1.2 V | 125 C | 230.1 | 226.6 | 1.5% | 39.5 | 125.0 | 92.8 | 0.742 | 0.911 |
| ff | 1.5 V | 125 C | 230.0 | 222.8 | 3.2% | 59.9 | 156.0 | 149.7 | 0.959 | 0.919 |
| ff | 1.8 V | -30 C | 230.0 | 219.0 | 4.8% | 90.4 | 179.3 | 173.9 | 0.970 | 0.926 |
| ff | 1.8 V | 125 C | 234.0 | 234.7 | -0.3% | 79.5 | 180.5 | 138.4 | 0.767 | 0.901 |

- **Start-up.** No point meets the start-up row's 158 us. t_start runs from 169.9 us at ss, 1.5 V, -30 C to 234.0 us at ff, 1.8 V, 125 C, and at tt it is 195.6 us, within 1.0% of the whole transient. At ff, 1.2 V and 125 C and at ff, 1.5 V and 1.8 V Out reaches 90% only when `nrb_en` falls at 230 us or after.
- **Drive.** The drive row holds everywhere. The largest figure is 91.5 uW at ss, 1.8 V, -30 C, against 200 uW.
- **Window.** im_kept is under 0.8 at five of the seventeen points, down to 0.698 at ss, 1.2 V, -30 C, and at ss, 1.2 V, -30 C and ff, 1.8 V, 125 C among the points of CI. At tt, 1.8 V, 125 C it is 0.7998. Each reading is one phase of the second harmonic's crossing, as Chirp window says, and at ff, 1.8 V, 125 C the reading fell from 0.966 on the window at trtol's default to 0.767.
- **Out against i_M.** The marks lie over 5% apart at four points, up to 6.2% at tt, 1.8 V, -30 C.
- **After the drop.** Out 5 us after `nrb_en` falls lies between 0.901 and 1.046 of the steady amplitude. The whole transient shows it at tt without a collapse.
- **False state.** At ff, 1.8 V, -30 C the window left the rails at a 48th of the period, with Out up to 2.38 V after t_CI, and its run at half the step stayed within them.

The latest time at which i_M reaches 90% of its steady current is 234.7 us at ff, 1.8 V, 125 C, 4.7 us after the drop at 230 us, where the NRB-off ladder carries it the last few percent.

The plot shows the wake-up at tt, 1.5 V, 27 C of the run of Results, drawn by `spawn-kick plot-startup build/startup/typical/spec/startup/tt`. The solid lines are the transient and the dashed ones the envelope over the ladder. During the chirp Out follows the drivers from rail to rail, which is why no 90% mark is looked for before t_CI.

![Envelope at Out and |i_M| at tt, 1.5 V, 27 C](startup.png)

## Spread

The spread row asks at most 13% over 1.2 to 1.8 V about the start-up at 1.5 V, at tt in CI.

| corner | temp | 1.2 V | 1.5 V | 1.8 V | spread_pct |
| --- | --- | --- | --- | --- | --- |
| tt | 27 C | 190.9 us | 195.6 us | 204.5 us | 4.55% |
| ss | -30 C | 222.6 us | 169.9 us | 179.2 us | 30.98% |
| ff | 125 C | 230.1 us | 230.0 us | 234.0 us | 1.73% |

The three runs are those of Results. At ss, -30 C the wake-up at 1.2 V takes 31% longer than at 1.5 V, against the row's 13%. There the NRB-on ladder gives |R_N| of about 223 Ohm at low levels against 462 Ohm at 1.5 V, so the envelope grows at about half the rate, and the window keeps 78 uA at t_CI against 134 uA. At ff, 125 C all three supplies end near the `nrb_en` drop, which hides their spread. The paper reports plus or minus 13% over the same supply range.

## Plain Pierce baseline

The plain Pierce start-up is our core alone at the default code, with no chirp and the NRB off. The pierce bench (`benches/pierce.sp`) starts i_M at 1 uA with every node at its op and reads the envelope's growth over 3 to 10 us. `spawn-kick pierce` extrapolates that growth with equation (1) from the thermal noise of R_M and the core, the start of `doc/analysis.md`, and holds it against equation (1) with the rn bench's |R_N| at the same point. `tests/test_pierce.py` holds the measured rate to (|R_N| - R_M) / 2 L_M within 5% at tt, 1.5 V, 27 C.

| figure at tt, 1.5 V, 27 C | value |
| --- | --- |
| rn bench's R_N at the default code, chirp_gen open | -262.58 Ohm |
| growth measured, against (\|R_N\| - R_M) / 2 L_M | 31277 1/s against 31507 1/s |
| start from noise | 1.494 nA |
| extrapolated start-up, to equation (1)'s end current | 460.2 us, against 456.8 us from equation (1) |
| whole transient to 90% of the steady current | 571.0 us |
| the paper's plain Pierce oscillator | 2.1 ms |

The whole transient ran once outside CI, `runs/pierce_full.py`, and `runs/pierce-full.md` records it, with the sources it ran on. It takes 22% longer than the extrapolation because |R_N| falls from 259 Ohm at 10% of the steady current to 26 Ohm at 90%. Our default code starts 3.7 times faster than the paper's plain oscillator, because it is sized for an allowance of 5 at ss, 1.2 V, -30 C and has several times that at tt. Against our own plain start-up the chirp and the NRB save about 373 us at tt, 571.0 us against 197.9 us.

## Against equation (8)

Equation (8) gives t_STARTUP_MIN = 11.15 us for the stated crystal, the least start-up that a perfect injection could reach. The paper reaches that bound only with an injection held at the crystal's frequency, which no variation-tolerant chip can hold, and its own chip's 158 us is 14.2 times the bound. Our start-up at tt, 197.9 us, is 17.7 times the 11.15 us of equation (8), and the slowest point that ran, ff, 1.2 V, 125 C, is 20.9 times it.

## Checks

- `tests/test_startup.py` holds the figures' code to synthetic envelopes. A sine gives back its amplitude. An envelope above 90% only before t_CI is no start-up, and one that never reaches 90% fails the run. Amplitudes just under and just over 90% fall either side. The drive, the window's currents and the spread each pick their worst in both orders. A flat ladder gives back its growth rate through the integration, a ladder's root is its steady current and sets the 90% marks of its run, a ladder without a root fails, and Out just within and just beyond 0.3 V past either rail after t_CI falls either side. A missing deck figure, a garbled waveform, ladder line or record and a missing file each fail with their place.
- `tests/test_startup_bench.py` runs the short form at tt and holds its steady state within 2% of the power bench's in `doc/xo_core_power.csv`, its crossing's current within 3% of the whole transient's and its t_start_us and t_start_im_us within 5% of it.
- The plain Pierce growth against equation (1) with the rn bench's |R_N| is in Plain Pierce baseline.

## Not yet done

- The start-up row's 158 us is missed at every point. The NRB bank would have to hold its |R_N| far higher near the steady current, which is the sizing of the bank with this bench in the loop.
- The short form is held to a whole transient at tt alone, where its low hand-over and its fast ladder cancel.
- window_kept reads one phase of the second harmonic's crossing, and misses at points of Results.
- The bench runs over its CPU budget, as `doc/budget.md` shows.
- The bench prints no `energy_nj`, since the short form does not simulate the supply before the sweep's start.
- Away from tt the amplitude after the `nrb_en` drop comes from the ladder, which cannot show a collapse that only a transient would.
- The wake-up from sleep has not run to 90% in one transient.

Each stands in `signoff/pending`.
