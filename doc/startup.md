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

`nrb_en` falls 230 us after `ci_en` rises, at every corner and supply. The chip has no amplitude detector, so the delay is fixed. We chose it from a first round of the runs below, whose envelopes we integrated again over their own ladders with the NRB held on to the end. The latest time at which i_M then reached 0.9 of its steady current was 229.5 us, at ff, 1.8 V, 125 C, and we rounded it up to the next 10 us, so that the NRB stays on through the growth at every point that ran. The runs of Results, with the deck's final trtol setting, give 229.3 us at the latest, at ff, 1.5 V, 125 C. A shorter delay drops the NRB before the slow points have started: at ss, 1.2 V, -30 C in the first round a drop at 180 us gave 273.5 us and one at 200 us 242.1 us, against 217.4 us. A longer one only adds drive. The delay lives in `benches/wake.cir`, which both forms of the bench include.

## Benches

### startup, the short form

`benches/startup.sp` holds both cells at the band code of its supply, C1, C2 and `crystal_39m25`. A run has three parts.

- **Sweep start.** The transient begins a few us before the crossing, where the ring runs at 1.15 times xtal_fosc. The deck bisects V_CNT for that frequency on short runs with V_CNT held by a switch, and finds the time at which C_CNT reaches it from ops at sixteen held values of V_CNT. Each op gives the current that R_CNT draws, and C_CNT comes from an .ac probe of the node. The time integrates C dV / I with the current straight in V_CNT between the ops. At tt, 1.5 V, 27 C the start is 18.88 us after the rise of `ci_en`, at 0.630 V and 46.06 MHz, with C_CNT at 7.485 pF, in the run of Results.
- **Chirp window.** The transient runs from there, with V_CNT set through the op and the ring kicked as in the chirp bench, past t_CI until 12 us after it. The ring's edges set its time step, and the deck takes ngspice's trtol at 20 in place of 7. In a test deck of the window that cut a microsecond of the ring from 17.5 s to 11.6 s, and whole runs at the corners' own points came 2% to 9% under those without it, on a shared machine. The drivers leave `xin` at a rail when they let go, and R1 takes about 6 us to bring it back to the trip point, during which i_M does not grow. The deck writes Out and i_M to the run folder.
- **Ladder.** With the motional branch cut and a sine current in its place, as in the power bench, one transient climbs the level of i_M with the NRB on from what the window leaves in steps of 1.5 up to 6.5 mA, and then with the NRB off from 2 to 5 mA in steps of 0.5 mA. Each level settles for 60 cycles and is read over 20 for R_N and the amplitude at Out.

`spawn-kick startup-figures`, which signoff runs after each run, reads the figures off the waveforms. From the window's end it integrates the envelope, d ln|i_M| / dt = (|R_N(i_M)| - R_M) / 2 L_M, over the NRB-on ladder until `nrb_en` falls and over the NRB-off ladder after, and reads Out from the same ladders. The 90% marks use the power bench's steady amplitude and current at the same point, from `doc/xo_core_power.csv`, so the drivers' rail-to-rail swing can never count.

The transient itself cannot run to 90% within CI. A first version of the deck ran the transient from 18.9 us to 165 us at tt, 1.5 V, 27 C in 11 minutes of wall time on one core, on the extraction before the weak resistors were left out, and i_M had then reached only 81% of its steady current. About 4.5 minutes of that went to the ring's edges in the chirp window. The long form below was meant to hold the short form to the whole transient.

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
| `im_ss_ladder_ua` | where the NRB-off ladder crosses R_N = -R_M, a second reading of the steady current |
| `time_begin_us`, `v_begin_v`, `f_begin_mhz`, `cap_cnt_pf` | the sweep start and C_CNT, printed by the deck |

The 1 us means exist because the chirp leaves i_M with a ripple of some tens of percent for a few us after the crossing. In the first round the single largest cycle at tt read 177.8 uA against a mean of about 150 uA.

### spread

`benches/spread.sp` runs the same wake-up at 1.2, 1.5 and 1.8 V in one deck, each at its own band code, through alterparam. `spread_pct` is the largest deviation of t_start from its value at 1.5 V, in percent of it.

### The long form

`tests/test_startup_bench.py` runs `benches/startup_long.sp` once at tt, 1.5 V, 27 C. It starts from the sleep op, applies the band code at 1 ns and raises `ci_en` and `nrb_en` after the 15 us precharge time, with V_CNT wherever the precharge holds it. It runs the whole chirp with the ring and lets the NRB grow the oscillation in the transient until i_M passes 96% of its steady current. Its t_start must agree with the short form's within 5%, and both forms must put t_start after t_CI with `t_start_im_us` within 5% of `t_start_us`. The test runs the two forms side by side, beside the rest of pytest.

At tt the long form does not start up. Once `ci_en` falls, Out climbs to 2.18 V, 0.68 V above the rail, and stays there, `xout` sits near 70 mV, vdd takes in 1.5 mA, and i_M decays, from 127 uA at t_CI to 49 uA 60 us later. No source in the deck can deliver that current, so we read the state as a false solution of the transient and not as a state of the circuit. It came back unchanged with a 20 ns edge on `ci_en` in place of 1 ns. The short form's transients at every point that ran left the drivers' rail and went on to grow, so we have not seen it there. The long form now stops when Out passes 1.3 times the rail and prints the time as `out_over_rail_us`, which keeps its cost to the chirp window. Up to t_CI the two forms should leave the same charge. In a run of the test outside CI, on the chirp window of commit 31ec429, the crossing left 155.0 uA in the long form against 155.2 uA in the short form. In the CI run of that commit it left 147.1 uA against 162.6 uA, 10% apart, and the signoff run of the short form at the same point gives 155.2 uA. Without the trtol setting the same deck thus left 162.6 uA when our test ran it and 155.2 uA when signoff did, and with trtol at 20 signoff's run gave 141.5 uA, so the current that the crossing leaves moves by 5% to 10% with the simulator's setup, and we have not found which part of the setup moves it. We took trtol at 20 for its cost, since its shift lies inside that scatter. `test_long_form_crossing_leaves_the_short_form_current` stays a strict xfail, and the window_kept row's reading, which rests on the same current, carries that uncertainty. The comparison of t_start stays a strict xfail until the long form starts up, and `startup:long_form` in `signoff/pending` says so.

## Results

We ran the commands of `make startup` on the benches of commit 3c774d4, the startup bench at the twelve points of the limits and at tt's own point and the spread bench at each corner, six runs at a time on four cores, beside two CI runs. `spawn-kick startup-table` wrote the figures to `doc/startup.csv`, from which this table is taken, each point once. The spread bench's runs at 1.2 and 1.8 V gave the startup bench's figures to every digit where both ran. Times are from the rise of `ci_en`, currents in uA and drive in uW, and "apart" is t_start_us less t_start_im_us in percent of t_start_us.

| corner | supply | temp | t_start_us | t_start_im_us | apart | drive_uw | im_cross_ua | im_window_ua | im_kept | a_drop_ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.2 V | -30 C | 182.0 | 176.1 | 3.3% | 42.8 | 124.7 | 112.9 | 0.906 | 1.019 |
| tt | 1.2 V | 27 C | 189.6 | 182.9 | 3.5% | 41.7 | 133.7 | 110.8 | 0.829 | 0.999 |
| tt | 1.2 V | 125 C | 207.9 | 199.7 | 3.9% | 40.2 | 124.8 | 96.1 | 0.770 | 0.966 |
| tt | 1.5 V | 27 C | 195.7 | 185.3 | 5.3% | 62.3 | 141.5 | 117.5 | 0.830 | 0.998 |
| tt | 1.8 V | -30 C | 217.8 | 203.8 | 6.5% | 87.4 | 181.5 | 119.8 | 0.660 | 0.962 |
| tt | 1.8 V | 27 C | 211.4 | 196.7 | 7.0% | 85.2 | 197.3 | 197.3 | 1.000 | 0.973 |
| tt | 1.8 V | 125 C | 208.2 | 194.6 | 6.5% | 79.5 | 187.3 | 185.3 | 0.989 | 0.983 |
| ss | 1.2 V | -30 C | 218.5 | 214.6 | 1.8% | 39.0 | 121.9 | 85.9 | 0.704 | 0.954 |
| ss | 1.2 V | 125 C | 193.7 | 187.2 | 3.4% | 39.5 | 132.3 | 112.1 | 0.847 | 0.999 |
| ss | 1.5 V | -30 C | 172.6 | 165.7 | 4.0% | 66.3 | 191.1 | 190.7 | 0.998 | 1.051 |
| ss | 1.8 V | -30 C | 176.5 | 166.0 | 6.0% | 90.2 | 191.6 | 190.7 | 0.995 | 1.041 |
| ss | 1.8 V | 125 C | 186.7 | 175.4 | 6.0% | 83.2 | 185.4 | 174.1 | 0.939 | 1.047 |
| ff | 1.2 V | -30 C | 206.9 | 197.9 | 4.4% | 43.2 | 91.3 | 62.1 | 0.680 | 0.962 |
| ff | 1.2 V | 125 C | 229.9 | 219.2 | 4.7% | 39.6 | 130.7 | 101.1 | 0.773 | 0.923 |
| ff | 1.5 V | 125 C | 232.4 | 229.3 | 1.3% | 58.6 | 156.3 | 146.5 | 0.937 | 0.902 |
| ff | 1.8 V | -30 C | 230.0 | 219.2 | 4.7% | 90.8 | 161.9 | 148.2 | 0.915 | 0.924 |
| ff | 1.8 V | 125 C | 230.0 | 223.5 | 2.8% | 79.3 | 180.7 | 154.5 | 0.855 | 0.917 |

- **Start-up.** No point meets the start-up row's 158 us. t_start runs from 172.6 us at ss, 1.5 V, -30 C to 232.4 us at ff, 1.5 V, 125 C, and at tt it is 195.7 us. At ff, 1.8 V, 125 C Out reaches 90% only when `nrb_en` falls at 230 us. Integrated with the NRB held on, it would get there at 239.7 us, while i_M reaches 90% at 223.5 us.
- **Drive.** The drive row holds everywhere. The largest figure is 90.8 uW at ff, 1.8 V, -30 C, the steady drive level there, against 200 uW. The envelope's own peak reaches the same level, since the integration runs on past the drop to the steady state.
- **Window.** im_kept is under 0.8 at five points, at least 0.660 (tt, 1.8 V, -30 C), and 0.704 at ss, 1.2 V, -30 C, a point of CI.
- **Out against i_M.** The two marks lie over 5% apart at six of the seventeen points, up to 7.0% at tt, 1.8 V, 27 C, and 5.3% at tt, 1.5 V, 27 C. With the NRB on, Out carries less amplitude for the same i_M, so Out reaches 90% of the NRB-off steady amplitude later than i_M reaches 90% of its steady current.
- **After the drop.** Out 5 us after `nrb_en` falls lies between 0.902 and 1.051 of the steady amplitude, from the ladder.

The plot shows the wake-up at tt, 1.5 V, 27 C from the same run, `spawn-kick plot-startup build/startup/typical/spec/startup/tt`. The solid lines are the transient and the dashed ones the envelope over the ladder. During the chirp Out follows the drivers from rail to rail, which is why no 90% mark is looked for before t_CI.

![Envelope at Out and |i_M| at tt, 1.5 V, 27 C](startup.png)

## Spread

The spread row asks at most 13% over 1.2 to 1.8 V about the start-up at 1.5 V, at tt in CI.

| corner | temp | 1.2 V | 1.5 V | 1.8 V | spread_pct |
| --- | --- | --- | --- | --- | --- |
| tt | 27 C | 189.6 us | 195.7 us | 211.4 us | 8.06% |
| ss | -30 C | 218.5 us | 172.6 us | 176.5 us | 26.55% |
| ff | 125 C | 229.9 us | 232.4 us | 230.0 us | 1.07% |

The row holds at tt. At ss, -30 C the 1.2 V band starts 46 us later than 1.5 V, and at ff, 125 C all three supplies end near the `nrb_en` drop, which hides their spread. The paper reports plus or minus 13% over the same supply range.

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

The whole transient ran once outside CI, `runs/pierce_full.py`, and `runs/pierce-full.md` records it, with the sources it ran on. It takes 22% longer than the extrapolation because |R_N| falls from 259 Ohm at 10% of the steady current to 26 Ohm at 90%. Our default code starts 3.7 times faster than the paper's plain oscillator, because it is sized for an allowance of 5 at ss, 1.2 V, -30 C and has several times that at tt. Against our own plain start-up the chirp and the NRB save about 375 us at tt, 571.0 us against 195.7 us.

## Against equation (8)

Equation (8) gives t_STARTUP_MIN = 11.15 us for the stated crystal, the least start-up that a perfect injection could reach. The paper reaches that bound only with an injection held at the crystal's frequency, which no variation-tolerant chip can hold, and its own chip's 158 us is 14.2 times the bound. Our start-up at tt, 195.7 us, is 17.5 times the 11.15 us of equation (8), and the slowest point that ran, ff, 1.5 V, 125 C, is 20.8 times it.

## Checks

- `tests/test_startup.py` holds the figures' code to synthetic envelopes. A sine gives back its amplitude. An envelope above 90% only before t_CI is no start-up, and one that never reaches 90% fails the run. Amplitudes just under and just over 90% fall either side. The drive, the window's currents and the spread each pick their worst in both orders. A flat ladder gives back its growth rate through the integration, a ladder's root is its steady current, and a missing deck figure, a garbled waveform or ladder line and a missing file each fail with their place.
- The NRB-off ladder's root is a second reading of the steady current. At tt it gives 3529 uA against the power bench's 3508 uA, 0.6% apart, in the run of Results.
- The chirp window of the short form against the long form is in The long form above.
- The plain Pierce growth against equation (1) with the rn bench's |R_N| is in Plain Pierce baseline.

## Not yet done

- The start-up row's 158 us is missed at every point. The NRB bank would have to hold its |R_N| far higher near the steady current, which is the sizing of the bank with this bench in the loop.
- The long form does not start up at tt, so the short form's ladder is held to a whole transient nowhere yet.
- t_start_us and t_start_im_us lie over 5% apart at several points, as Results shows.
- window_kept misses at ss, 1.2 V, -30 C and, outside CI, at tt, 1.8 V, -30 C.
- The bench runs over its CPU budget, as `doc/budget.md` shows.
- The bench prints no `energy_nj`, since the short form does not simulate the supply before the sweep's start.
- The amplitude after the `nrb_en` drop comes from the ladder, which cannot show a collapse that only a transient would. No long form has yet run past the drop.

Each stands in `signoff/pending`.
