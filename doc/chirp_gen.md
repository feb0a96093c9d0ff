# chirp_gen

chirp_gen is the chirp injector. When `ci_en` rises it drives `xin` and `xout` in antiphase with a square wave whose frequency falls from above 78.5 MHz through the crystal's 39.25 MHz, so that the crystal is charged while the sweep passes its resonance. While `ci_en` is low the cell is stopped and draws leakage only. Every device is a kit device, and every size is in `design/sizing.toml`.

| port | direction | meaning |
| --- | --- | --- |
| ci_en | input | high starts the sweep and turns the drivers on |
| inj_p | output | drive to `xout`, tristate |
| inj_n | output | drive to `xin`, in antiphase to `inj_p`, tristate |
| vdd, vss | supply | 1.2 V to 1.8 V |

The cell has no layout yet. Its rows are held on the schematic, `build/spice/chirp_gen.spice`, which `spawn-kick netlist` writes from `cells/chirp_gen.spice.in`.

## Design

- **Sweep.** While `ci_en` is low an hvt pfet holds C_CNT (cap_mim_m3_1, 61 by 61 um, about 7.5 pF) at vdd. When `ci_en` rises, C_CNT discharges through R_CNT (res_xhigh_po_0p35, 135 um in four segments, about 1.0 MOhm) into the nfet mirror diode, through an nfet switch at the diode's source.
- **Bias.** Each mirror diode is three lvt devices of 0.42 by 0.5 um in series. The starve devices are 0.84 by 0.5 um with five fingers, so they take a larger share of the R_CNT current at one channel length, and the ratio holds into weak inversion, where a longer single diode gave the ring a tail at 125 C. A leg of the same stack copies the current into the pfet diode stack. A 15 by 15 um MIM capacitor holds each bias line, because the ring's edges kicked the bias lines through the starve devices' gates and made the ring run faster as its current fell.
- **Ring.** A NAND gated by `ci_en` and four inverters, each starved on both sides. The switching devices sit at the rails and the starve devices at the stage output, so each stage slews at its mirrored current from rail to rail. Every ring and bias device has L of 0.35 um or more.
- **Phase split and drivers.** The NAND output is buffered and split into two antiphase data lines. Each driver is a gate-controlled tristate, an hvt output pfet (80 fingers of 5 um) and an nfet_01v8 (16 fingers of 5 um) whose gates come from a NAND and a NOR with `ci_en`, each followed by two inverters. The output pfet is the supply-side switch. Every pfet in the logic path is hvt, because the standard pfets of the final inverters alone leaked 7.8 uA at ff, 1.8 V, 125 C.

### Why five stages

The first ring had three stages with only their nfets starved. At 125 C and 1.8 V it stopped near 40 MHz before it crossed 39.25 MHz. A continuous run at ff, 1.8 V, 125 C from V_CNT = 0.40 V showed partial swings (n2 between 0.50 and 0.72 V) that shrank until the ring settled. Starving both sides of three stages still let the ring settle at a balance point (n0 at 1.375 V, n1 at 1.616 V, n2 at 0.766 V at ff, 1.8 V, 125 C and V_CNT = 0.43 V). A ring of N equal stages needs a gain of 1 / cos(pi / N) a stage to oscillate, 2 for three stages and 1.24 for five, and the five-stage ring ran at every point down to the lowest V_CNT of the grid.

### Standby

With `ci_en` low the NAND holds n0 high and the mirror's source switch is open, so no current flows in R_CNT. Three hvt pfets hold the pfet bias line and the ring nodes n2 and n4 at vdd, so every ring node sits at a rail and no node of the stopped cell is left to leakage. Without them the op of the rn bench holding chirp_gen printed overflow errors at tt on its way to gmin stepping. Both drivers' gates are held off, and the cell draws leakage only. The standby current is the chirp bench's `i_off_ua`. Most of it is the ring's lvt switches of 0.35 um, and it reads at most 0.39 uA (ff, 1.8 V, 125 C).

### Precharge

While `ci_en` is low the hvt pfet of 1 by 0.5 um recharges C_CNT to vdd. We state that `ci_en` must have been low for at least 15 us before it rises. The precharge bench (`benches/precharge.sp`) starts C_CNT empty, as at power-up, which is deeper than anything a chirp leaves (V_CNT at 40 us lies between 0.36 and 0.54 V at the twelve points), and prints the time until V_CNT is within 1% of the rail. A V_CNT 1% short of the rail starts the sweep about 0.2 us late. Our row precharge holds that time to 15 us at the twelve points.

| supply | ss, -30 C | tt, -30 C | ff, -30 C | ss, 27 C | ss, 125 C |
| --- | --- | --- | --- | --- | --- |
| 1.2 V | 14.19 us | 8.63 us | 5.53 us | 4.99 us | 2.29 us |
| 1.5 V | 1.50 us | 1.24 us | 1.03 us | 1.26 us | 1.06 us |
| 1.8 V | 0.71 us | 0.62 us | 0.54 us | 0.69 us | 0.69 us |

The figures come from `signoff sim signoff/quickstart_xo.toml precharge --corner tt,ss,ff --at vdd=1.2,1.5,1.8 --at temp=-30,27,125` on the sources of commit c891e1f with this bench added. The other points of the 27 lie between these. At 1.2 V and -30 C the pfet's gate drive is little above its threshold, and the last percent takes most of the time. A wider or shorter pfet would cut it, but it leaks into V_CNT while the sweep runs, against a discharge current that is small near the end of the window. The op grid of the startup bench gave 17 nA at V_CNT = 0.45 V at tt, 1.5 V, 27 C. We leave that trade to the sizing of chirp_gen.

A part that leaves sleep has had `ci_en` low for as long as it slept, so `ci_en` may rise with the trim code at once after any sleep of 15 us or more. The whole wake-up from sleep is then the start-up time of `doc/startup.md`, counted from the rise of `ci_en`.

## First-order model

The mirror takes the current of R_CNT, so the ring current follows the discharge and not a transistor's threshold.

- V_CNT(t) - V_D = (V_DD - V_D) exp(-t / tau), with tau = R_CNT C_CNT and V_D the diode stack's gate voltage. V_D falls slowly as the current falls, so late in the sweep the current decays more slowly than tau alone gives.
- The ring current is a fixed multiple of the R_CNT current. Each stage slews its node rail to rail with that current, so the frequency rises with the current, but less than in proportion. Between the grid points at 0.72 V and 0.64 V at ss, 1.8 V, -30 C, which bracket 39.25 MHz in the run of the results table, the exponent d ln f / d ln I is 0.70.
- R_CNT has tc1 = -1.47e-3 - 5e-7 R_sheet, about -2.5e-3 /K at the nominal 2000 Ohm/sq. Against 27 C, tau is about 14% longer at -30 C and 22% shorter at 125 C. The passive corners move R_CNT by 15% and the MIM capacitance by 11.5%.

The rate at the crossing is then about 39.25 MHz times the exponent over the current's time constant there, and the end frequency is about f_start times the current's fall over 40 us raised to the same exponent. A longer tau lowers the rate and raises the end. The rate is highest when cold and the end highest when hot, both at 1.8 V, and we chose C_CNT and the starve fingers by running the chirp bench at all thirteen points.

| C_CNT (um) | starve fingers | largest dfdt (MHz/us) | largest f_end (MHz) |
| --- | --- | --- | --- |
| 58 | 6 | 3.03 (ff, 1.8 V, -30 C) | 17.9 (ss, 1.8 V, 125 C) |
| 60 | 6 | 2.83 (ff, 1.8 V, -30 C) | 19.8 (ss, 1.8 V, 125 C) |
| 60 | 5 | 2.86 (ff, 1.8 V, -30 C) | 18.4 (ss, 1.8 V, 125 C) |
| 61 | 5 | 2.80 (ff, 1.8 V, -30 C) | 19.2 (ss, 1.8 V, 125 C) |
| 62 | 4 | 2.98 (ff, 1.8 V, -30 C) | 18.4 (ss, 1.8 V, 125 C) |

Both settings with five fingers meet the two bounds. We kept 61 by 61 um, whose rate margin in the scan was 2.8% against 0.7% at 60 um. These scans ran before the hold devices of the standby were added. With them f_start moved by -2.4% to +2.6%, f_end by -2.1% to -1.1% and dfdt by -1.3% to +12.8% (ss, 1.8 V, 125 C, from 1.92 to 2.17 MHz/us), and in the short form the worst of each row stayed within its bound (results below).

## chirp_rate

The charge that the chirp leaves in the crystal falls with the sweep rate (equation (11), second form), |i_M|_CI = 4 omega_0 C_M V_DD / sqrt(2 pi S), with S = 2 pi (df/dt) / omega_0^2. After t_CI the NRB grows the envelope with the time constant 2 L_M / (|R_N| - R_M), and it must reach 0.9 of the steady |i_M| by 158 us. We take the weakest point of that budget.

| input | value | source |
| --- | --- | --- |
| supply | 1.2 V | the lowest, which gives the least drive and the least steady current |
| steady \|i_M\| | 2.131 mA | equation (6) at 1.2 V with the stated loads, until the power bench measures it |
| \|R_N\| with the NRB on | 218.05 Ohm | the rn bench's rn_nrb_ohm on the extracted core, least of the twelve points (ss, 1.2 V, -30 C) |
| growth in 118 us | 3.062 e-folds | (218.05 - 10) / (2 x 4.0084 mH) x 118 us |
| \|i_M\|_CI needed at t_CI | 89.71 uA | 0.9 x 2.131 mA / exp(3.062) |
| the same before the drivers' drain | 112.1 uA | divided by 0.8, the loss that the drivers may cause after the crossing |
| largest rate | 2.889 MHz/us | equation (11) solved for df/dt at 1.2 V |

The row's bound is 2.88 MHz/us, the derived rate rounded down. At the 1.2 V code, then 43, the same point gave 196.05 Ohm with the NRB on, for which the budget allows only 1.51 MHz/us. We use the default code's figure because it is the one that the rn bench prints and that the NRB row will bound. The startup bench will show which of the two holds.

The |R_N| above was measured on xo_core alone. The rn bench now holds chirp_gen at `ci_en` low, as the pins are during the start-up after t_CI, and prints 214.6 Ohm at ss, 1.2 V, -30 C. The same derivation then gives 3.012 e-folds, 117.99 uA before the drain and 2.608 MHz/us. The row kept its bound of 2.88, and the lower figure stood in `signoff/pending`, since the design's rate reaches 2.80 MHz/us.

The budget now runs the other way. The power bench measures the steady |i_M|, and our row nrb_rn bounds the NRB-on |R_N| from this row's 2.88 MHz/us, as `doc/xo_core.md` derives. The NRB bank grew from 128 to 160 fingers to meet it, and the rn bench now gives 245.1 Ohm at ss, 1.2 V, -30 C. With the steady 2.774 mA that the power bench gives there at the 1.2 V code, the same derivation allows 3.77 MHz/us, above the row's bound, so the two rows agree.

## Faults

Two planted faults test the chirp rows. Each patch changes `design/sizing.toml`, and its build remakes the netlists.

| fault | change | row it must fail | on the schematic |
| --- | --- | --- | --- |
| c_cnt_halved | C_CNT 61 to 43.1 um square | chirp_rate | dfdt 5.61 MHz/us (ff, 1.8 V, -30 C), 5.25 (ss, 1.2 V, -30 C), 4.50 (tt, 1.5 V, 27 C) |
| starve_lengthened | both starve devices from L = 0.5 to 0.8 um | chirp_start | f_start 71.5 MHz (ss, 1.2 V, 125 C), 78.4 (ss, 1.2 V, -30 C) |

The figures come from the chirp bench run on the patched schematic outside signoff. While chirp_gen has no layout, signoff judges each fault on the row's schematic item, chirp_rate/schematic and chirp_start/schematic, and both faults were caught there.

Neither patch touches the bench, and both still apply with `git apply --check`. We ran `signoff sim signoff/quickstart_xo.toml chirp` at the twelve corner points on each patched schematic, in a worktree of the repository, with the bench as it is now and with the bench before its early halt (Bench run time, below). Both printed the same values at every point. With c_cnt_halved chirp_rate missed at all twelve points, from 3.86 MHz/us (ss, 1.2 V, 125 C) to 5.65 MHz/us (tt, 1.8 V, -30 C). With starve_lengthened chirp_start missed at four, down to 71.49 MHz at ss, 1.2 V, 125 C.

## chirp_standby

The cell stays in standby while the oscillator runs, so its leakage is paid out of the power row's 181 uW. We allow it 1% of that at 1.8 V, 1.8 uW / 1.8 V = 1.0 uA, at every point.

## Results on the schematic

Measured with `benches/chirp.sp` on the schematic of the sizes in this commit, one ngspice run a point on one core, run outside signoff with the kit's combined library and the same header that `spawn_kick.decks.with_point` writes. Figures in MHz, us and MHz/us, and CPU in seconds of that run.

| corner | temp | vdd | f_start | t_cross | dfdt | f_end | i_off (uA) | CPU |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 27 | 1.5 | 153.6 | 21.18 | 2.25 | 15.19 | 0.0008 | 17.2 |
| tt | -30 | 1.2 | 118.6 | 17.81 | 2.07 | 12.90 | 0.0002 | 11.7 |
| tt | -30 | 1.8 | 200.6 | 22.53 | 2.80 | 14.84 | 0.0003 | 17.3 |
| tt | 125 | 1.2 | 111.0 | 19.29 | 1.95 | 16.56 | 0.0656 | 11.8 |
| tt | 125 | 1.8 | 172.9 | 22.78 | 2.32 | 17.00 | 0.0732 | 21.1 |
| ss | -30 | 1.2 | 113.2 | 17.58 | 2.64 | 13.22 | 0.0002 | 16.7 |
| ss | -30 | 1.8 | 192.7 | 23.81 | 2.53 | 16.40 | 0.0003 | 16.2 |
| ss | 125 | 1.2 | 104.4 | 19.46 | 1.95 | 17.72 | 0.0094 | 12.5 |
| ss | 125 | 1.8 | 162.6 | 24.01 | 2.17 | 19.03 | 0.0107 | 12.5 |
| ff | -30 | 1.2 | 124.2 | 17.51 | 2.53 | 12.20 | 0.0004 | 14.0 |
| ff | -30 | 1.8 | 209.5 | 21.39 | 2.79 | 13.18 | 0.0005 | 27.5 |
| ff | 125 | 1.2 | 116.8 | 18.21 | 2.31 | 14.23 | 0.3495 | 14.1 |
| ff | 125 | 1.8 | 177.6 | 21.14 | 2.52 | 14.24 | 0.3892 | 16.5 |

Every point meets chirp_start, chirp_cross, chirp_rate and chirp_standby. The f_end column is the short form's, which reads the end low, and at ss, 1.8 V, 125 C the full transient fails chirp_end. signoff's own run of the bench in CI on commit ffb8cfe printed the same worst figures, and 30 mismatch samples at tt crossed by 24.75 us at the latest. The runs at the crossings that the specification's ranges allow are in `runs/crossings-chirp.md`. The CPU column is the bench before its early halt, which reads the same figures in less time (next section).

## Bench run time

signoff runs the chirp bench 42 times in its spec check, at the twelve corner points and for the 30 mismatch samples at tt, and again for each chirp fault. A run of the bench is nine to sixteen short transients, each after a reset that sets V_CNT through `.ic`. Each transient used to go on to its tstop, which for the grid allows 3.5 periods at 60% of the frequency of the point above, while its measures need no more than the third rising edge of `inj_p`, or the fourth in the bisection.

- Each transient now halts at the first rising edge after a gate time that lies past the last falling edge its measures need. For the grid the gate is two periods at 80% of the frequency that ln f extrapolated from the two points above gives, since that extrapolation reads high. For the bisection it is 2.9 periods of the chord of ln f between the bracketing points, and for the end of the window two periods of the same chord between the grid points around V_CNT(40 us).
- Up to its halt a transient takes the same steps as the whole one, since it keeps its tstop and the stop condition only reads the solution. A run that halts short of its edges runs again whole after a reset. Of the 494 halted runs at the 42 points only one did so, grid point 5 at ss, 1.2 V, -30 C, where the extrapolation read 78% high.
- The standby op takes `ci_en` low with `alter` in the circuit as loaded, in place of a parameter and a reset, and gives the same `i_off_ua`.

We compared the new bench with the old one at the 42 points of a full sign-off run on commit 6b6558e. Each run took the header of that run's `run.sp` and signoff's start-up file, with the body of the old bench or of the new one. Both ran with `ngspice -b` on one thread under `taskset -c 6,7`, one run at a time and old before new at each point, on a machine that carried other runs on its other cores. CPU is the user and system time of the ngspice process. At every point each figure agreed to all ten printed digits, and so did the grid and bisection lines, so the table gives each figure once.

| corner | temp | vdd | f_start | t_cross | dfdt | f_end | V_CNT(40 us) | i_off (uA) | new - old | CPU old | CPU new |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | -30 | 1.2 | 118.65 | 17.809 | 2.0735 | 12.902 | 0.5034 | 0.0001744 | 0 | 11.5 | 6.4 |
| tt | -30 | 1.8 | 200.56 | 22.528 | 2.7968 | 14.836 | 0.5237 | 0.0002700 | 0 | 17.2 | 9.2 |
| tt | 125 | 1.2 | 111.05 | 19.285 | 1.9529 | 16.564 | 0.3990 | 0.06564 | 0 | 9.5 | 4.8 |
| tt | 125 | 1.8 | 172.94 | 22.783 | 2.3192 | 16.998 | 0.4212 | 0.07316 | 0 | 13.2 | 7.2 |
| ss | -30 | 1.2 | 113.16 | 17.577 | 2.6397 | 13.223 | 0.5378 | 0.0001692 | 0 | 14.4 | 9.8 |
| ss | -30 | 1.8 | 192.74 | 23.814 | 2.5302 | 16.404 | 0.5584 | 0.0002626 | 0 | 12.7 | 7.8 |
| ss | 125 | 1.2 | 104.37 | 19.461 | 1.9456 | 17.724 | 0.4342 | 0.009416 | 0 | 8.4 | 4.8 |
| ss | 125 | 1.8 | 162.62 | 24.013 | 2.1695 | 19.033 | 0.4577 | 0.01071 | 0 | 12.5 | 6.8 |
| ff | -30 | 1.2 | 124.24 | 17.512 | 2.5267 | 12.196 | 0.4699 | 0.0003615 | 0 | 10.8 | 8.1 |
| ff | -30 | 1.8 | 209.45 | 21.387 | 2.7925 | 13.179 | 0.4884 | 0.0004857 | 0 | 28.4 | 16.8 |
| ff | 125 | 1.2 | 116.77 | 18.212 | 2.3106 | 14.228 | 0.3636 | 0.3495 | 0 | 9.6 | 5.0 |
| ff | 125 | 1.8 | 177.64 | 21.144 | 2.5218 | 14.241 | 0.3846 | 0.3892 | 0 | 13.6 | 7.4 |
| tt, sample 1 | 27 | 1.5 | 151.50 | 20.685 | 2.6281 | 14.147 | 0.4752 | 0.0007343 | 0 | 12.7 | 7.3 |
| tt, sample 2 | 27 | 1.5 | 158.95 | 22.186 | 2.1560 | 16.565 | 0.4773 | 0.0006509 | 0 | 14.1 | 7.0 |
| tt, sample 3 | 27 | 1.5 | 152.18 | 20.539 | 2.6392 | 14.187 | 0.4799 | 0.0008680 | 0 | 12.2 | 6.2 |
| tt, sample 4 | 27 | 1.5 | 156.21 | 22.298 | 2.1513 | 16.795 | 0.4753 | 0.0009874 | 0 | 12.4 | 7.9 |
| tt, sample 5 | 27 | 1.5 | 148.33 | 19.100 | 2.7897 | 12.454 | 0.4649 | 0.0006226 | 0 | 13.2 | 6.0 |

Figures in MHz, us, MHz/us and V, and CPU in seconds. Over these 17 runs the CPU fell from 226.5 s to 128.7 s, by 43%. The other 25 samples agreed exactly as well, and over all 42 points the Newton iterations, which do not depend on the machine's load, fell from 1,513,430 to 696,081, by 54%. What remains is each run's reset and op, and its transient up to a period or so past the edges it measures. `signoff sim signoff/quickstart_xo.toml chirp` with the new bench printed the same 90 values of the chirp rows as the sign-off run, in 292 s of CPU for the 42 runs. `tests/test_chirp_bench.py` runs the bench at tt, 1.5 V, 27 C with its stop lines taken out and holds both to the same figures and grid lines.

### Why a halted run is not resumed

The first periods after the kick follow the simulator's numerical path closely, so a change that does nothing to the circuit's behaviour can still move f_start and dfdt by percents. We tried four such changes on the same 42 points and took the largest change of each figure against the old bench.

| change | f_start | t_cross | dfdt | f_end |
| --- | --- | --- | --- | --- |
| 1 POhm from `inj_p` to ground, the bench otherwise as before | 2.6% | 0.06% | 1.8% | 0.33% |
| resets and `.ic` as before, each run halted and resumed at every edge | 3.6% | 0.45% | 5.6% | 0.53% |
| V_CNT held through the op by a switch and set with `alter`, no reset, runs resumed at every edge | 3.6% | 0.45% | 4.3% | 0.85% |
| V_CNT and the ring nodes held by behavioural sources that act only in the op, no `.ic` and no reset, runs resumed at every edge | 2.2% | 0.24% | 12.3% | 0.52% |

`resume` writes the `.ic` values back into the starting guess of the next step at the ring nodes, and a hold other than `.ic` ends the op at another point within its tolerance. Either moved the figures by more than the 0.3% and 1% that we hold the bench to, and so did the resistor of 1 POhm. Without `.ic` a resumed run took the same steps as a whole one, but its op was no longer the old one. The new bench keeps the reset and `.ic` of every run and never resumes, which is why it reads the old figures exactly.

## Beside the core

The rn bench holds chirp_gen with `ci_en` low on each copy of the core, because its drivers load the pins and their leakage moves the pins' bias. The two-port bench of the equation (2) check holds it the same way. While chirp_gen has no layout, signoff counts the allowance rows as open and holds them in the items allowance/schematic and allowance_supply/schematic, on the extracted core with chirp_gen's schematic. Both give the op a guess of mid-supply on the pins (`.nodeset`). Without it plain Newton overflowed at tt, which ngspice prints as errors, and gmin stepping from the start found pins beyond the rails on signoff's own extraction.

We held the rn bench with chirp_gen, run through `signoff sim` on the extracted core, against signoff's run of the bench without it on the same extraction, both at the 1.2 V code of 43 that was published then. The allowance row takes its twelve points at 1.2 V and 1.8 V, and allowance_supply all eighteen. The allowance fell by 0.99% to 1.76% and allowance_supply by 1.47% to 1.98%, from the drivers' drain capacitance. At 1.2 V code 43 then read 5.011 on our extraction and 4.941 on signoff's, so the 1.2 V code is now 44 (`doc/xo_core.md`).

| corner | vdd | temp | allowance without | with | change | allowance_supply without | with | change |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.2 V | -30 C | 15.112 | 14.868 | -1.62% | 10.282 | 10.113 | -1.65% |
| tt | 1.2 V | 125 C | 17.272 | 16.989 | -1.64% | 11.965 | 11.762 | -1.70% |
| tt | 1.5 V | -30 C | - | - | - | 7.521 | 7.401 | -1.60% |
| tt | 1.5 V | 125 C | - | - | - | 6.317 | 6.212 | -1.67% |
| tt | 1.8 V | -30 C | 35.377 | 34.962 | -1.17% | 8.325 | 8.197 | -1.54% |
| tt | 1.8 V | 125 C | 27.131 | 26.770 | -1.33% | 6.325 | 6.223 | -1.61% |
| ss | 1.2 V | -30 C | 7.578 | 7.449 | -1.70% | 5.098 | 5.011 | -1.72% |
| ss | 1.2 V | 125 C | 13.803 | 13.567 | -1.71% | 9.462 | 9.297 | -1.74% |
| ss | 1.5 V | -30 C | - | - | - | 5.584 | 5.491 | -1.66% |
| ss | 1.5 V | 125 C | - | - | - | 5.306 | 5.216 | -1.69% |
| ss | 1.8 V | -30 C | 30.162 | 29.759 | -1.34% | 6.773 | 6.665 | -1.59% |
| ss | 1.8 V | 125 C | 23.875 | 23.532 | -1.43% | 5.417 | 5.329 | -1.63% |
| ff | 1.2 V | -30 C | 22.409 | 22.079 | -1.47% | 15.517 | 15.277 | -1.55% |
| ff | 1.2 V | 125 C | 19.352 | 19.012 | -1.76% | 13.730 | 13.471 | -1.89% |
| ff | 1.5 V | -30 C | - | - | - | 9.364 | 9.221 | -1.53% |
| ff | 1.5 V | 125 C | - | - | - | 7.195 | 7.052 | -1.98% |
| ff | 1.8 V | -30 C | 39.216 | 38.826 | -0.99% | 9.834 | 9.689 | -1.47% |
| ff | 1.8 V | 125 C | 28.831 | 28.448 | -1.33% | 7.205 | 7.070 | -1.88% |

With the three-stage ring the same comparison had turned the impedance positive at tt, 1.8 V, 125 C. With the five-stage ring and its held nodes it did not. The tests that hold the rn bench's arithmetic against equation (2) with a linear core use a chirp_gen with every port open (`tests/cases/chirp_gen_open.spice`).

## Open points

- chirp_end fails at ss, 1.8 V, 125 C in the full 40 us transient of the schematic, where the sweep has not come down to 19.6 MHz when `ci_en` falls. The short form reads the end low there in two ways. Its integral of the grid slopes leaves V_CNT at 40 us below the transient's, and its kicked ring runs slower than the swept one, as for t_cross below. The long form runs only at tt and reads no f_end, so no test holds the short form's f_end against a transient.
- The margin on chirp_rate at the signoff corners is small, 2.9% (tt, 1.8 V, -30 C). The passive crossings in `runs/crossings-chirp.md` miss both chirp_rate and chirp_end, and a trim of R_CNT or C_CNT would close them.
- dfdt comes from a parabola through three grid points and scatters with where the crossing falls on the grid. Adding the hold devices moved f_start by at most 2.6% but dfdt by up to 12.8%, so the rate margin of 2.9% is inside that scatter. At tt the long form's own slope of the running ring reads 2.36 MHz/us against the short form's 2.25, and `tests/test_chirp_bench.py` holds the two within 10%.
- The short form's t_cross reads 21.18 us at tt against the long form's 22.07 us, 4.0% early and over the 3% that the plan sets. V_CNT(40 us) agrees within 0.9%. The test stays in as a strict xfail. Near 0.5 to 0.6 V the running ring is 2 to 4% faster than the kicked one. Reading the fourth period after the kick in place of the second, in a copy of the bench, moved t_cross at tt only to 21.36 us and raised f_end by 1% to 2% (19.24 MHz at ss, 1.8 V, 125 C), so the settling of the bias lines explains part of the gap and not all of it.
- The chirp bench still reloads the circuit before every run, about 0.1 s each here, because only a reset changes the `.ic` of V_CNT. With its early halt it takes 16.8 s of CPU at ff, 1.8 V, -30 C against the budget of 20 s, and under 10 s at the other points we timed.
- f_start and dfdt carry a numerical scatter of a few percent. A resistor of 1 POhm from `inj_p` to ground, which changes nothing in the circuit, moved f_start by up to 2.6% (tt, 1.8 V, 125 C) and dfdt by up to 1.8% (ss, 1.8 V, 125 C) over the 42 points of the spec check. A change to the bench that does not keep its numerical path therefore cannot be held to 0.3% on f_start.
- The drivers' on-resistance is held against the 20% drain limit only through a first-order estimate. An op of one driver with its output 50 mV from the rail gave 54.0 Ohm up and 17.7 Ohm down at ss, 1.2 V, -30 C, and 13.7 and 11.9 Ohm at tt, 1.5 V, 27 C. Each pin's 12 pF is 338 Ohm at 39.25 MHz, so the two pins add about 70 Ohm to R_M at ss, 1.2 V, -30 C. That gives an envelope time constant 2 L_M / (R_M + 70 Ohm) of about 100 us, and from the crossing at 17.6 us to 40 us the motional current falls by about 20%, at the limit. The startup bench now measures it as `im_kept`, the ratio of 1 us means of |i_M| at t_CI and at their largest after the crossing. It reads 0.704 at ss, 1.2 V, -30 C, a loss of 30% against the estimate's 20%, and 0.660 at tt, 1.8 V, -30 C, where the drivers are stronger, so something besides their on-resistance takes charge there. The crossing's current itself moves by 5% to 10% with the simulator's setup (`doc/startup.md`).
- The drivers do not stop before the sweep reaches 13.1 MHz at every point, where the chirp's third harmonic crosses 39.25 MHz again. At ff, 1.2 V, -30 C the sweep ends at 12.2 MHz and at tt, 1.2 V, -30 C at 12.9 MHz.
