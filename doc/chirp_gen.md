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

- **Sweep.** While `ci_en` is low an hvt pfet holds C_CNT (cap_mim_m3_1, 67 by 67 um, about 9 pF) at vdd. When `ci_en` rises, C_CNT discharges through R_CNT (res_xhigh_po_0p35, 100 um in four segments, about 0.73 MOhm) into a diode-connected lvt nfet, the mirror, through an nfet switch at its source.
- **Ring.** A three-stage ring: a NAND gated by `ci_en` and two inverters whose nfets are starved by lvt nfets that mirror the R_CNT current five to one. Every ring device has L of 0.35 um or more, and the ring pfets are 1 um long because at ff and 125 C a 0.35 um lvt pfet leaks about 0.9 uA/um, as much as the starve current late in the sweep. A 9 fF MIM capacitor loads each ring node, so the stage capacitance does not rest on gate capacitance alone.
- **Phase split and drivers.** The NAND output is buffered and split into two antiphase data lines. Each driver is a gate-controlled tristate, an hvt output pfet (80 fingers of 5 um) and an nfet_01v8 (16 fingers of 5 um) whose gates come from a NAND and a NOR with `ci_en`, each followed by two inverters. The output pfet is the supply-side switch. Every pfet in the logic path is hvt, because the standard pfets of the final inverters alone leaked 7.8 uA at ff, 1.8 V, 125 C.

### Standby

With `ci_en` low the NAND holds its output high, so every ring node sits at a rail, the mirror's source switch is open and no branch of the sweep conducts. Both drivers' gates are held off. The cell then draws leakage only. The standby current is the chirp bench's `i_off_ua`.

## First-order model

The mirror takes the current of R_CNT, so the ring current follows the discharge and not a transistor's threshold.

- V_CNT(t) - V_D = (V_DD - V_D) exp(-t / tau), with tau = R_CNT C_CNT and V_D the mirror's gate voltage, which falls slowly as its current falls.
- The ring current is I = 5 (V_CNT - V_D) / R_CNT. Each starved stage discharges its node with I, and the frequency is roughly I / (2 C_node dV), where dV is the swing that the next stage needs to switch.
- R_CNT has tc1 = -1.47e-3 - 5e-7 R_sheet, about -2.5e-3 /K at the nominal 2000 Ohm/sq. Against 27 C, tau is about 14% longer at -30 C and 22% shorter at 125 C. The passive corners move R_CNT by 15% and the MIM capacitance by 11.5%, so tau spans 0.59 to 1.47 of its nominal value over every crossing that the specification's ranges allow.

Two limits bound tau. At the point with the largest tau and the fastest ring, ff at 1.8 V and -30 C, the sweep must be below 19.6 MHz at 40 us. At the point with the smallest tau the sweep rate at 39.25 MHz must stay under the chirp_rate bound below. The mirror makes the rate at the crossing close to 39.25 MHz times the slope of ln f against time, which is about 1/tau where the frequency is proportional to the ring current and less where it grows more slowly than the current. We chose C_CNT by running the chirp bench at the twelve points for C_CNT of 8.2 and 9 pF, and at four of them for 9.8 pF, and kept 9 pF. At 8.2 pF the rate at ss, 1.2 V, -30 C was 3.19 MHz/us, and at 9.8 pF the end at ff, 1.8 V, -30 C was 21.5 MHz.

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

The row's bound is 2.88 MHz/us, the derived rate rounded down. At the 1.2 V code of 43 the same point gives 196.05 Ohm with the NRB on, for which the budget allows only 1.51 MHz/us. We use the default code's figure because it is the one that the rn bench prints and that the NRB row will bound. The startup bench will show which of the two holds.

By the first-order model, halving C_CNT doubles the rate to about 5.6 MHz/us at ss, 1.2 V, -30 C, over the bound. The fault c_cnt_halved plants it, and signoff must see chirp_rate fail. Lengthening the starve nfets, the second planted fault that the plan names, raises the start frequency in this design (89.5 MHz at 0.5 um, 97.8 MHz at 1 um, 113.1 MHz at 8 um, at ss, 1.2 V, -30 C), so it has no entry yet.

## chirp_standby

The cell stays in standby while the oscillator runs, so its leakage is paid out of the power row's 181 uW. We allow it 1% of that at 1.8 V, 1.8 uW / 1.8 V = 1.0 uA, at every point.

## Results on the schematic

Measured with `benches/chirp.sp` on the schematic of the sizes in this commit, one ngspice run a point, run outside signoff with the kit's combined library (`spawn_kick.decks.with_point`). Figures in MHz, us and MHz/us. A dash is a figure that the bench could not measure and did not print.

| corner | temp | vdd | f_start | t_cross | dfdt | f_end | i_off (uA) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 27 | 1.5 | 150.6 | 20.54 | 2.07 | 19.36 | 0.0002 |
| tt | -30 | 1.2 | 103.0 | 13.33 | 2.45 | 12.80 | 0.0001 |
| tt | -30 | 1.8 | 193.6 | 22.13 | 2.20 | 18.02 | 0.0002 |
| tt | 125 | 1.2 | 120.9 | 19.91 | 1.75 | 22.73 | 0.0088 |
| tt | 125 | 1.8 | 183.7 | - | - | 51.42 | 0.0117 |
| ss | -30 | 1.2 | 89.46 | 10.03 | 2.80 | 9.56 | 0.0001 |
| ss | -30 | 1.8 | 179.9 | 20.74 | 2.12 | 16.32 | 0.0002 |
| ss | 125 | 1.2 | 108.3 | 17.48 | 2.10 | 19.21 | 0.0021 |
| ss | 125 | 1.8 | 170.3 | - | - | 19.40 | 0.0028 |
| ff | -30 | 1.2 | 111.7 | 17.18 | 2.42 | 16.29 | 0.0001 |
| ff | -30 | 1.8 | 216.3 | 23.18 | 2.20 | 18.72 | 0.0002 |
| ff | 125 | 1.2 | 130.7 | 22.47 | 1.38 | 27.81 | 0.0336 |
| ff | 125 | 1.8 | 190.9 | - | - | 53.65 | 0.0464 |

At every cold point the sweep meets chirp_start, chirp_end, chirp_cross and chirp_rate. The hot points do not.

- At 125 C and 1.8 V the ring stops while it still runs near 40 MHz. A continuous 6 us run at ff, 1.8 V, 125 C, started at V_CNT = 0.40 V, ran at 44 MHz and stopped at V_CNT = 0.376 V after 42 MHz. The sweep therefore never crosses 39.25 MHz there, and the end frequency is the bound at the lowest V_CNT at which a period fits, about 50 MHz.
- At ff and tt, 1.2 V, 125 C the ring still runs at 40 us, but above 19.6 MHz, because the mirror's gate voltage is lowest when hot and the ring keeps more current late in the sweep.

Both are open in `signoff/pending`.

## Open points

- The ring's stop near 40 MHz at 125 C is not understood yet. A stage whose input never returns fully to the rail, so that its pfet is never quite off, would explain it.
- The rn bench holds xo_core alone. With chirp_gen at `ci_en` low added to each copy of the core, the allowance fell by 1.0% to 1.8% at ten of the twelve points, from the drivers' drain capacitance. At tt, 125 C the impedance turned positive, an allowance of -18.4 at 1.8 V and an allowance_supply of -15.3 at 1.2 V, while ff and ss at 125 C moved by under 2%. The op point of chirp_gen was in its standby state there. Until this is found, the version with chirp_gen is not the row's bench.
- The drivers' on-resistance was not yet held against the 20% drain limit, which the startup bench measures as im_window_ua over im_cross_ua.
- The drivers do not stop before the sweep reaches 13.1 MHz at every point, where the chirp's third harmonic crosses 39.25 MHz again: at ss, 1.2 V, -30 C the sweep ends at 9.6 MHz.
