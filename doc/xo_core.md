# xo_core

## Design

xo_core is the Pierce amplifier of the quick-start oscillator. It sits between the crystal pins Out (`xin`, gate side) and X1 (`xout`, drain side). The crystal, C1, C2 and C3 are off chip.

- **Inv1** is a bank of eight gated inverter segments. Segment k has 2^k unit fingers and is enabled by `trimk`. Each segment is an lvt inverter with a series switch on each side, so a disabled segment still loads `xin` with its gates but draws no current.
- **Inv3**, the NRB bank, is the same gated inverter with 177 fingers in parallel with Inv1, enabled by `nrb_en`. `make size` chose the count, held to the start-up budget below.
- **R1** (res_xhigh_po, about 500 kOhm) self-biases `xin` at the trip point of the bank.
- **R2** (res_generic_po, about 10 Ohm, the paper's value) sits between the bank's output `drv` and `xout`.
- Nine small inverters make `trimk_b` and `nrb_en_b` for the pfet switches.

Every device is a kit device. The schematic netlist is written into `build/spice/xo_core.spice` from `cells/xo_core.spice.in` and `design/sizing.toml` by `spawn-kick netlist`.

## Ports

| port | direction | meaning |
| --- | --- | --- |
| xin | inout | crystal pin Out, gates of Inv1 and Inv3, R1 |
| xout | inout | crystal pin X1, through R2 to the bank output |
| trim0 to trim7 | input | Inv1 width code, binary weighted, trim7 the most significant |
| nrb_en | input | NRB bank on |
| vdd | supply | 1.2 V to 1.8 V |
| vss | supply | ground, also the substrate |

## Sizes

All sizes are in `design/sizing.toml`, which is the only place they are written. `make size` wrote the searched ones (next section). `design/ranges.toml` gives the range of each size that the sizing tool searches. `runs/layout-ranges.md` records the layout script drawing each size at either end of its range, with the others as they were then, clean in DRC and LVS. Not every combination inside the ranges draws (next section).

| device | model | finger W (um) | L (um) | fingers |
| --- | --- | --- | --- | --- |
| inverter nfet | nfet_01v8_lvt | 0.50 | 0.39 | 2^k in segment k, 177 in Inv3 |
| inverter pfet | pfet_01v8_lvt | 1.14 | 0.35 | as above |
| switch nfet | nfet_01v8_lvt | 0.46 | 0.27 | as above |
| switch pfet | pfet_01v8_lvt | 0.70 | 0.38 | as above |
| control nfet | nfet_01v8 | 0.42 | 0.15 | 1 |
| control pfet | pfet_01v8 | 0.84 | 0.15 | 1 |
| R1 | res_xhigh_po_0p35 | 0.35 | 6 segments of 11.35 | |
| R2 | res_generic_po | 8.0 | 1.65 | |

R1 comes to about 501 kOhm at 27 C from the kit model's figures (7.38 kOhm/um of body at w = 0.35 um and 112 Ohm a head), which is a hand calculation, not a run.

## Sizing by spawn-kick size

`make size` sizes the unit, the switches, the NRB finger count and R1's body, ten variables in all. It then checks its candidates on their own layout and chooses the band codes again there.

- **Search.** Optuna's TPE sampler with seed 11 proposes 224 candidates in batches of 16, and the hand sizes of commit f41f8ae are trial 0. The study lives in `runs/size.db` and resumes from there.
- **Code stage.** For each batch, seven decks of `benches/size_core.sp` run on the schematic, at ss, tt and ff at -30 and 125 C over 1.2, 1.35, 1.5, 1.65 and 1.8 V, and at tt, 1.5 V, 27 C. Each deck loads the kit's models once and steps through the candidates with `alterparam` and `reset`. At each supply it reads the allowance and the NRB-on R_N at the default code, and bisects for the least code that holds the allowance bound.
- **Constraints.** The rows allowance, allowance_supply and nrb_rn, each at its own points. The schematic must clear them by a guard for the extraction, 1.10 on the allowance and 1.08 on R_N, the margins that the hand sizes lost between their schematic and our extraction (7.97 against 7.40, and 262.8 Ohm against 245.1 Ohm, at ss, 1.2 V, -30 C). A candidate that misses any of them is infeasible and ranks by how far it misses.
- **Objective.** The steady power at tt, 1.5 V, 27 C at the 1.5 V band's code, from `benches/size_power.sp`, a short form of the power bench's describing-function ladder. The root between its levels comes from SciPy's brentq. `tests/test_evaluator.py` holds the short ladder within 3% of `doc/xo_core_power.csv` on our extraction.
- **Layout.** The feasible candidates are taken in order of power. Each is drawn, extracted and run through `spawn-kick trim` at the thirteen points, and the first that draws and holds the trim_step row is kept, since neither shows on the schematic.
- **Codes on the layout.** `spawn-kick bands --search --set-codes` bisects for the least code at every band edge, at ss, tt and ff and at -30, 27 and 125 C, on both extractions, and writes each band's largest into `design/sizing.toml`.

120 of the 224 trials held every row on the schematic. The run took two invocations of `make size` (`doc/budget.md`, Sizing), the first of which kept trial 190 without the layout step. The second took the feasible trials in order of power.

| rank | trial | power on the schematic | on the layout |
| --- | --- | --- | --- |
| 1 | 190 | 167.3 uW | trim_step 0.027 LSB at ff, 1.8 V, -30 C, and at tt, 1.8 V, -30 C an LSB of 0.12 uS, where gm at code 255 came out only 0.03 mS above gm at code 0 |
| 2 | 211 | 167.7 uW | not drawn, the pfet drv row leaves the drv strap under the supply pins |
| 3 | 139 | 168.9 uW | not drawn, as rank 2 |
| 4 | 223 | 169.2 uW | not drawn, as rank 2 |
| 5 | 185 | 169.3 uW | trim_step -0.000 LSB at ff, 1.8 V, -30 C |
| 6 | 217 | 170.2 uW | trim_step 0.121 LSB at ff, 1.8 V, -30 C, kept |

The hand sizes read 174.9 uW on the schematic. `runs/size.md` gives trial 217's margins at every point. The band search on the layout raised its schematic codes 43 and 22 to 44 and 23.

| figure | hand sizes, commit f41f8ae | make size, commit d4b268b |
| --- | --- | --- |
| steady power, tt, 1.5 V, 27 C, our extraction | 172.7 uW at code 22 | 174.7 uW at code 23 |
| least allowance at 1.2 V to 1.35 V | 5.016 at code 44 | 5.105 at code 44 |
| least allowance at 1.35 V to 1.65 V | 5.006 at code 22 | 5.163 at code 23 |
| least allowance at 1.65 V to 1.8 V | 5.138 at code 14 | 5.164 at code 15 |
| least trim_step | 0.182 LSB at ff, 1.8 V, -30 C | 0.121 LSB at ff, 1.8 V, -30 C |
| cell, from the LEF | 323.775 by 8.225 um, 2663 um2 | 350.275 by 8.160 um, 2858 um2 |
| core capacitance on `xin`, tt, 1.5 V, 27 C, code 64 | 607.0 fF | 675.6 fF |

The hand sizes' power comes from `make power` on their sources and the new sizes' from the run named under Steady state and power. The least allowances are over both extractions and the five temperatures of `make bands`, the hand sizes' from the run that this document named in commit f41f8ae. The capacitance on `xin` is (Im Y11 + Im Y12) / omega from `spawn-kick twoport` on the schematic of each commit, the pi model of `doc/analysis.md`, so it holds the devices and not the wiring.

On the layout the tool's sizes draw 1.2% more power than the hand sizes, 174.7 uW against 172.7 uW, where on the schematic they drew 2.7% less. We see three reasons.

- The study judges power on the schematic at the schematic's code. Trial 217 held the middle band at code 22 there and on our extraction, and signoff's extraction with `parasitics = "rc"` needs 23, about 4.5% more bias current, where the hand sizes needed 22 on both. The guard of 1.10 came from the hand sizes. Trial 217's row is 26.5 um longer, and we have not separated how much of the loss comes from its wiring. `size:guard` in `signoff/pending` keeps this open.
- The five candidates with less power failed on their layout, two on trim_step and three in the layout script. The layout step takes the first that passes and does not compare it with the hand sizes on the layout.
- In the steady state the core delivers the crystal's loss, drive_ss_uw, 61.6 uW of the 174.7 uW, and the rest is dissipated in the core at that swing. The sizes move that rest by a few per cent, so the code that the layout needs weighs as much as the sizes.

The study also weighs neither area nor the gate on `xin`. The area rose by 7.3% and the core's capacitance on `xin` by 11%, 0.6% of C1. The trim_step row keeps 0.021 LSB in hand at ff, 1.8 V, -30 C against the hand sizes' 0.082. The mend is a layout step that runs the band search and the power bench on each candidate that passes and keeps the least power among them and the hand sizes, which here would have kept the hand sizes over trial 217.

## Trim codes

The default code is 64. It selects segment 6 alone, 32.0 um of nfet and 73.0 um of pfet. The first hand sizing put a gated segment of 49 units near an allowance of 7 at ss, 1.2 V, -30 C, which is the weakest of the twelve points. We take 64 units instead, because the chirp injector's drivers load both pins in the rn bench, and extraction already costs some of the margin. At 64 the worst point keeps 51% in hand on our extraction with wire resistance, 7.542 at ss, 1.2 V, -30 C in the sign-off run below.

### Supply bands

A product runs from one supply rail, and the rail moves within its tolerance. We publish the trim codes as three supply bands that cover 1.2 V to 1.8 V, each with one code, in `design/sizing.toml`. Each code is the least that holds an allowance of 5 over process and temperature at both edges of its band.

| band | code | trim7 to trim0 | least allowance, ours | least allowance, signoff's extraction | at |
| --- | --- | --- | --- | --- | --- |
| 1.2 V to 1.35 V | 44 | 00101100 | 5.190 | 5.105 | ss, 1.2 V, -30 C |
| 1.35 V to 1.65 V | 23 | 00010111 | 5.251 | 5.163 | ss, 1.35 V, -30 C |
| 1.65 V to 1.8 V | 15 | 00001111 | 5.222 | 5.164 | ss, 1.65 V, 125 C |

The codes hold only when C1 and C2 are the whole capacitance from each pin to ground outside the two cells, with pad, ESD, package and board included.

The middle band is a 1.5 V rail at ±10%, the usual tolerance of a regulated core rail, so a product on such a rail sets one code for all of it. The outer bands take the rest of the range. Each is 0.15 V wide, which holds a rail of 1.275 V at ±5.8% or of 1.725 V at ±4.3%. Narrower bands would give a known supply a smaller code, but a 1.5 V rail at ±10% would then cross several bands, and a code chosen for one of them is not held over the others.

A band's code holds at both of its edges, so a supply on the edge between two bands may take either code. There the rn bench runs both codes, and allowance_supply is the lesser. Our own row allowance_supply holds every band's code at 1.2, 1.35, 1.5, 1.65 and 1.8 V and at -30 and 125 C in `signoff run`, so a change that takes away the margin anywhere in a band fails CI.

A product team asks for its code with `spawn-kick code`, which reads the characterisation below.

```
$ spawn-kick code --vdd 1.5 --tolerance 10
code 23 (trim7 to trim0 00010111), the band 1.35 V to 1.65 V
least allowance at the band's edges 5.163 (ss, 1.35 V, -30 C, signoff), against 5, from doc/xo_core_bands.csv
```

It refuses a rail that leaves 1.2 V to 1.8 V or that spans two bands, and names the bands. A single supply on an edge gets the smaller of the two codes.

### How the codes were chosen

The band bench (`benches/band.sp`) holds one copy of the core with chirp_gen at `ci_en` low and the loads in place, as the rn bench does. It reads the allowance at two given codes, and with the search on it bisects over the code for the least that holds 5 at its point. A band's code is the largest of the least codes at its two edges.

`make size` ran `spawn-kick bands --search --set-codes` at the four edges, at ss, tt and ff and at -30, 27 and 125 C, on our extraction and on signoff's own with `parasitics = "rc"`. That was 72 runs, 2962 s of CPU and 410 s on eight processors, on the sizes of commit d4b268b. Its rows are in `doc/xo_core_band_search.csv`. The largest least code at each edge came at ss, and signoff's extraction set the codes of the two lower bands.

| edge | least code, ours | least code, signoff's extraction | at |
| --- | --- | --- | --- |
| 1.2 V | 43 | 44 | ss, -30 C |
| 1.35 V | 22 | 23 | ss, -30 C |
| 1.65 V | 15 | 15 | ss, 125 C |
| 1.8 V | 13 | 14 | ss, 125 C |

### Between the edges

`make bands` runs the band codes at every edge and at the middle of every band, at ss, tt and ff and at -30, 0, 27, 85 and 125 C, on both extractions. On an edge between two bands it runs both codes. Its run on the sizes of commit d4b268b took 210 runs, 2651 s of CPU and 894 s on three workers, and wrote `doc/xo_core_bands.csv`. Every one of its 270 figures holds 5, and `tests/test_sizing.py` holds the file to the published codes. At a fixed code the allowance rises with the supply, so each band is weakest at its low edge, and the middles keep more in hand.

| band | code | least at the middle, ours | least at the middle, signoff's extraction | at |
| --- | --- | --- | --- | --- |
| 1.2 V to 1.35 V | 44 | 7.558 | 7.436 | ss, 1.275 V, -30 C |
| 1.35 V to 1.65 V | 23 | 6.980 | 6.899 | ss, 1.5 V, 125 C |
| 1.65 V to 1.8 V | 15 | 5.498 | 5.437 | ss, 1.725 V, 125 C |

The eight points at ss on the inner edges, from the same run, are these.

| vdd | code | extraction | -30 C | 0 C | 27 C | 85 C | 125 C |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 1.35 V | 44 | ours | 10.000 | 10.761 | 11.118 | 11.291 | 11.139 |
| 1.35 V | 44 | signoff's | 9.837 | 10.586 | 10.936 | 11.110 | 10.995 |
| 1.35 V | 23 | ours | 5.251 | 5.661 | 5.856 | 5.970 | 5.943 |
| 1.35 V | 23 | signoff's | 5.163 | 5.568 | 5.759 | 5.875 | 5.876 |
| 1.65 V | 23 | ours | 9.606 | 9.232 | 8.904 | 8.259 | 7.889 |
| 1.65 V | 23 | signoff's | 9.446 | 9.079 | 8.757 | 8.126 | 7.795 |
| 1.65 V | 15 | ours | 6.296 | 6.048 | 5.832 | 5.420 | 5.222 |
| 1.65 V | 15 | signoff's | 6.189 | 5.946 | 5.733 | 5.332 | 5.164 |

Our extraction reads 1.1% to 1.7% above signoff's at the least points. Before the bands, the rn bench gave each supply the code of the nearest of 1.2, 1.5 and 1.8 V, and on the hand sizes of commit 8da1819 allowance_supply read 3.709 at ss, 1.35 V, -30 C with the 1.5 V code 16, which is why the bands exist.

## Trim transfer

The trim code sets the bank's gm in binary steps, and the band search bisects over the code, so the transfer must be monotonic with no code missing. The trim bench (`benches/trim.sp`) drives `xin` with 1 V at xtal_fosc through 1 F and holds `xout` at AC ground through 1 F, so both pins keep the bias that R1 sets, with chirp_gen stopped on the pins. gm is the real part of the short-circuit current out of `xout`. The bench reads it at every major carry, codes 2^k - 1 and 2^k for every bit, and at codes 0 and 255.

- The LSB is (gm(255) - gm(0)) / 255.
- The carry step of bit k is gm(2^k) - gm(2^k - 1), and its DNL is the step over the LSB, less 1.
- The binding figure is the least carry step, `step_least_lsb`, and our row trim_step holds it to 0.1 LSB or more at the twelve points.

A step of zero is a missing code, the limit of a monotonic trim, so 0.1 LSB keeps a tenth of an LSB inside it. A segment at half its fingers gives a step of (1 - 2^(k-1)) 255 / (255 - 2^(k-1)) LSB into bit k in an ideal bank, zero for segment 1 and negative above it, so every such copy fails. We bound no large step, because a step above one LSB only coarsens the trim at that code. The largest is at bit 0 when hot, 3.05 LSB at ff, 1.2 V, 125 C, where code 0 leaves the bank off and leakage sets the bias.

`spawn-kick trim` ran the bench at the corners' own points and the twelve points, on our extraction of the sizes of commit d4b268b, 13 runs and 75.7 s of CPU.

| point | least step (LSB) | at bit | LSB (uS) |
| --- | --- | --- | --- |
| tt, 1.5 V, 27 C | 0.459 | 7 | 70.85 |
| tt, 1.2 V, -30 C | 0.651 | 7 | 40.56 |
| tt, 1.2 V, 125 C | 0.699 | 7 | 45.76 |
| tt, 1.8 V, -30 C | 0.241 | 7 | 99.73 |
| tt, 1.8 V, 125 C | 0.463 | 7 | 74.41 |
| ss, 1.2 V, -30 C | 0.803 | 7 | 21.44 |
| ss, 1.2 V, 125 C | 0.786 | 7 | 36.78 |
| ss, 1.8 V, -30 C | 0.393 | 7 | 84.04 |
| ss, 1.8 V, 125 C | 0.555 | 7 | 65.12 |
| ff, 1.2 V, -30 C | 0.512 | 7 | 59.04 |
| ff, 1.2 V, 125 C | 0.611 | 7 | 52.79 |
| ff, 1.8 V, -30 C | 0.121 | 7 | 113.84 |
| ff, 1.8 V, 125 C | 0.372 | 7 | 81.85 |

The carry into bit 7 is the least everywhere. On the schematic it steps by about a full LSB, so the 128-finger segment loses up to most of an LSB of its gm to the layout against the other seven. We have not traced which wiring does it. At ff, 1.8 V, -30 C the row keeps 0.021 LSB in hand, where the hand sizes kept 0.082, and two of the study's candidates with less power missed it there (Sizing by spawn-kick size).

![gm and allowance against code](xo_core_trim.png)

The plot and `doc/xo_core_trim.csv` come from `spawn-kick trim --every-code` at tt, 1.5 V, 27 C, one trim run for gm at all 256 codes and 128 runs of the band bench for the allowance, 1036.2 s of CPU. gm rises at all 255 steps, and the least step is the carry into code 128, 0.499 LSB. The allowance follows gm.

### Segments at half

`tests/fault_segments.sh` copies the repository once per segment, halves that segment's fingers, builds every view and runs the trim bench at the same thirteen points on the copy's own extraction. Its report is `runs/trim-segments.md`, from the hand sizes on commit 5192025, and it has not run on the sizes of `make size`. Segment 0 has one finger and cannot be halved, since the sizes refuse a segment of none.

| segment halved | least step (LSB) | at bit | at | row |
| --- | --- | --- | --- | --- |
| none | 0.182 | 7 | ff, 1.8 V, -30 C | holds at 13 of 13 |
| 1 | 0.000 | 1 | every point | fails at 13 of 13 |
| 2 | -1.255 | 2 | ff, 1.2 V, 125 C | fails at 13 of 13 |
| 3 | -3.681 | 3 | ff, 1.8 V, 125 C | fails at 13 of 13 |
| 4 | -8.391 | 4 | ff, 1.8 V, 125 C | fails at 13 of 13 |
| 5 | -17.954 | 5 | ff, 1.8 V, 125 C | fails at 13 of 13 |
| 6 | -38.092 | 6 | ff, 1.8 V, 125 C | fails at 13 of 13 |
| 7 | -84.413 | 7 | tt, 1.8 V, -30 C | fails at 13 of 13 |

Segment 1 at half equals segment 0, and its step lies within 1.4e-5 LSB of zero, so it fails on the bound's tenth of an LSB and not on the sign of that step. The segment-7 copy is the [[fault]] entry segment7_halved, which signoff judges on the trim_step row.

## Allowance at the twelve points

The rn bench (`benches/rn.sp`) drives a 1 A AC current across `xout` and `xin` at xtal_fosc with C1, C2 and C3 in place and chirp_gen held at `ci_en` low, and reads -Re(Z)/R_M. It runs the default code with NRB off (allowance, rn_ohm) and on (rn_nrb_ohm), and the band codes with NRB off (allowance_supply).

The table holds three extractions of the same layout, commit 88fd1ba, from a run before chirp_gen joined the bench. "Ours" is the netlist that the benches sign off on. "signoff's" is `signoff extract` with `parasitics = "rc"`. "Without resistance" is the capacitance-only extraction that the benches signed off on before, made with the extraction script of commit 2da0034 and merged the same way. We ran the rn deck with ngspice and the kit's combined models at each point, outside CI. Our allowance figures equal the ones that `signoff run` printed for the same commit.

| corner | vdd | temp | allowance, ours | signoff's | without resistance | ours against without | NRB-on \|R_N\| (Ohm), ours | signoff's | without resistance |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.2 V | -30 C | 15.11 | 14.89 | 15.73 | -4.0% | 391 | 383 | 400 |
| tt | 1.2 V | 125 C | 17.27 | 17.11 | 18.24 | -5.3% | 396 | 387 | 404 |
| tt | 1.8 V | -30 C | 35.38 | 34.61 | 38.08 | -7.1% | 537 | 516 | 493 |
| tt | 1.8 V | 125 C | 27.13 | 26.75 | 29.20 | -7.1% | 462 | 447 | 443 |
| ss | 1.2 V | -30 C | 7.58 | 7.47 | 7.70 | -1.6% | 218 | 215 | 222 |
| ss | 1.2 V | 125 C | 13.80 | 13.67 | 14.35 | -3.8% | 353 | 347 | 361 |
| ss | 1.8 V | -30 C | 30.16 | 29.59 | 32.29 | -6.6% | 537 | 518 | 515 |
| ss | 1.8 V | 125 C | 23.87 | 23.58 | 25.44 | -6.1% | 469 | 456 | 463 |
| ff | 1.2 V | -30 C | 22.41 | 22.04 | 23.83 | -6.0% | 492 | 478 | 496 |
| ff | 1.2 V | 125 C | 19.35 | 19.08 | 20.77 | -6.8% | 374 | 364 | 374 |
| ff | 1.8 V | -30 C | 39.22 | 38.27 | 42.17 | -7.0% | 507 | 486 | 443 |
| ff | 1.8 V | 125 C | 28.83 | 28.29 | 31.22 | -7.7% | 412 | 398 | 380 |

Wire resistance takes 1.6% of the allowance at ss, 1.2 V, -30 C and up to 7.7% at ff, 1.8 V, 125 C, where the bank's gm is largest. Our extraction lies 1.0% to 2.5% above signoff's on the allowance and 1.5% to 4.3% on the NRB-on |R_N|, with the largest gaps at ff, 1.8 V, -30 C. With the NRB on at 1.8 V, the gm of both banks lies past the peak of equation (2), so the resistance that lowers it raises |R_N|.

At the codes that were published then for 1.2, 1.5 and 1.8 V:

| corner | vdd | temp | code | ours | signoff's | without resistance | ours against without |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.2 V | -30 C | 43 | 10.282 | 10.136 | 10.700 | -3.9% |
| tt | 1.2 V | 125 C | 43 | 11.965 | 11.874 | 12.648 | -5.4% |
| tt | 1.5 V | -30 C | 16 | 7.521 | 7.409 | 8.161 | -7.8% |
| tt | 1.5 V | 125 C | 16 | 6.317 | 6.283 | 6.819 | -7.4% |
| tt | 1.8 V | -30 C | 13 | 8.325 | 8.196 | 9.218 | -9.7% |
| tt | 1.8 V | 125 C | 13 | 6.325 | 6.288 | 6.890 | -8.2% |
| ss | 1.2 V | -30 C | 43 | 5.098 | 5.026 | 5.178 | -1.5% |
| ss | 1.2 V | 125 C | 43 | 9.462 | 9.381 | 9.838 | -3.8% |
| ss | 1.5 V | -30 C | 16 | 5.584 | 5.501 | 5.923 | -5.7% |
| ss | 1.5 V | 125 C | 16 | 5.306 | 5.271 | 5.631 | -5.8% |
| ss | 1.8 V | -30 C | 13 | 6.773 | 6.670 | 7.340 | -7.7% |
| ss | 1.8 V | 125 C | 13 | 5.417 | 5.381 | 5.806 | -6.7% |
| ff | 1.2 V | -30 C | 43 | 15.517 | 15.285 | 16.537 | -6.2% |
| ff | 1.2 V | 125 C | 43 | 13.730 | 13.569 | 14.788 | -7.2% |
| ff | 1.5 V | -30 C | 16 | 9.364 | 9.225 | 10.399 | -10.0% |
| ff | 1.5 V | 125 C | 16 | 7.195 | 7.136 | 7.930 | -9.3% |
| ff | 1.8 V | -30 C | 13 | 9.834 | 9.682 | 11.129 | -11.6% |
| ff | 1.8 V | 125 C | 13 | 7.205 | 7.146 | 7.998 | -9.9% |

The tables above come from the hand sizes with 128 NRB fingers. The sizes of `make size` have 177, and the sign-off run below gives 266.6 Ohm with the NRB on at ss, 1.2 V, -30 C, against the peak of 760 Ohm that equation (2) allows with the stated loads.

## NRB and the start-up budget

The NRB bank is on from t_CI until the amplitude at Out reaches 0.9 of its steady value. Over that time the envelope of i_M grows as exp(t / tau), with tau = 2 L_M / (|R_N| - R_M), from the |i_M|_CI that the chirp leaves. It must get there within the start-up row's 158 us less the chirp window's 40 us, T = 118 us, so the NRB must give

|R_N| >= R_M + (2 L_M / T) ln(0.9 |i_M|_ss / |i_M|_CI).

| input | value | source |
| --- | --- | --- |
| \|i_M\|_CI | 89.84 uA at 1.2 V and 134.76 uA at 1.8 V | equation (11), second form, at the chirp_rate row's 2.88 MHz/us, less the 20% that the drivers may drain after the crossing |
| \|i_M\|_ss | 2772 uA to 4231 uA | the power bench at each point's band code, below |
| \|R_N\| needed | 230.62 Ohm (ss, 1.8 V, 125 C) to 239.65 Ohm (ff, 1.2 V, -30 C) | the inequality at each of the twelve points |

Our row nrb_rn takes the greatest of the twelve, rounded up, 240 Ohm, on the rn bench's NRB-on copy at the default code. `tests/test_power.py` holds the row's bound to this derivation from `doc/xo_core_power.csv`, the chirp_rate row and the limits. The growth takes the small-signal |R_N| all the way to 0.9 of the steady current, while the booster compresses as i_M grows, so the bound is necessary and not sufficient.

The startup bench shows how far from sufficient. On the hand sizes, its ladder at tt, 1.5 V, 27 C, at the band code with the NRB on, gives |R_N| of 496 Ohm at 0.15 mA, 251 Ohm at 1.15 mA, 63 Ohm at 2.60 mA and 9 Ohm at 3.89 mA, where the steady current is 3.51 mA, in the run of `make startup` that `doc/startup.md` names. Above about 2 mA the growth is several times slower than the small-signal figure promises, and no point that ran starts within 158 us (`doc/startup.md`). A larger NRB bank raises the large-signal |R_N| near the steady current, and its gates load `xin` at every code, so the trade belongs to the sizing of the bank with the startup bench in the loop.

With the hand sizes and 128 fingers the NRB bank gave 214.6 Ohm at ss, 1.2 V, -30 C and missed the bound. We ran the rn bench at the allowance_supply row's thirty points on copies of the hand-sized design with other bank sizes, outside CI, each on its own extraction.

| NRB fingers | least NRB-on \|R_N\| (Ohm) | least allowance | least allowance_supply |
| --- | --- | --- | --- |
| 64 | 148.6 (ss, 1.2 V, -30 C) | 7.544 | |
| 80 | 165.7 (ss, 1.2 V, -30 C) | 7.520 | |
| 128 | 214.6 (ss, 1.2 V, -30 C) | 7.448 | 5.117 (ss, 1.35 V, -30 C) |
| 160 | 245.1 (ss, 1.2 V, -30 C) | 7.401 | 5.085 (ss, 1.35 V, -30 C) |
| 192 | 273.7 (ss, 1.2 V, -30 C) | 7.354 | 5.052 (ss, 1.35 V, -30 C) |

The copies at 64 and 80 fingers ran at the twelve points alone. The copies at 160 and 192 fingers ran before the benches turned off gmin stepping, and at tt, 1.65 V, -30 C both fell on the false op that Extracted netlist describes, so the 192 row leaves that point out and the 160 row gives signoff's run of the design as built. A disabled NRB finger still loads `xin` with its gates, so every finger added costs allowance at the band codes, where the margin is least. The hand sizes took 160 fingers, which held 240 Ohm with 2.1% in hand and kept allowance_supply above 5 on signoff's own extraction too. `make size` now chooses the count with the other sizes. Both halvings fail the row, the draw's 64 of 128 fingers and 80 of 160, at the same point.

The row holds the default code. A product that starts at its band's code has less. On the hand sizes, at the 1.2 V band's code 44 the rn bench gave 225.4 Ohm at ss, 1.2 V, -30 C, under 240, and this stands in `signoff/pending` until the startup bench shows which code a start-up needs.

## Steady state and power

The power bench (`benches/power.sp`) finds the steady amplitude by describing function. At a Q near 98,800 the motional current is a pure sine, so a sine current of amplitude I at xtal_fosc stands in for the motional branch, pushed into `xout` and drawn from `xin`, with C1, C2 and C3 in place and chirp_gen stopped on the pins with its own supply source. The NRB is off and the trim code is that of the supply's band, which at 1.5 V is the published code 23.

- The bench reads each level of I over its last 20 whole cycles. The large-signal R_N(I) is twice the mean power that the source delivers into the pins over I^2, which is the in-phase fundamental of v(xout) - v(xin) over I.
- The steady |i_M| is the I where -R_N(I) = R_M. The bench brackets it by doubling or halving from 2 mA, then takes six Newton steps in ln(I) with the bracket's chord as the slope, each level 60 cycles long after a first of 240. At tt that is eight levels.
- One transient runs throughout, stopped after each level and resumed at the next, so each level starts from the self-bias of the one before. The self-bias settles with a time constant near 4 us at tt, so the last level lies within 10% of R_M of the root, or the bench prints nothing.
- At that level it prints p_steady_uw (the mean power of both supply sources), im_ss_ua, a_ss_v (the fundamental's amplitude at `xin`, Out), drive_ss_uw (|i_M|^2 R_M / 2), i_chirp_off_ua (chirp_gen's mean supply current) and rn_ss_ohm. With its probe levels on, as in `make power`, it also reads R_N at 0.5, 0.8, 1.2 and 1.5 times the steady current.

The locked stretch row power reads p_steady_uw at tt, 1.5 V, 27 C, where the bench gives 174.7 uW against 181 uW.

| figure | tt, 1.5 V, 27 C | worst point |
| --- | --- | --- |
| p_steady_uw | 174.7 | 374.9 (ff, 1.8 V, 125 C, code 15) |
| im_ss_ua | 3509 | 2772, least (ss, 1.2 V, -30 C) |
| a_ss_v | 0.789 | 0.946, greatest (ff, 1.8 V, -30 C) |
| drive_ss_uw | 61.6 | 89.5, greatest (ff, 1.8 V, -30 C) |
| i_chirp_off_ua | 0.003 | 0.408 (ff, 1.8 V, 125 C) |

These come from `make power` on the sizes of commit d4b268b, 27 runs and 2671 s of CPU on three workers, which wrote `doc/xo_core_power.csv` with every point. The power row holds tt alone. At the 1.5 V code the steady power spans 136.6 uW (ss, -30 C) to 283.9 uW (ff, 125 C) over process and temperature. The 1.8 V band's code is set by ss, 1.65 V, 125 C, so at ff, 1.8 V the bank is far stronger than it needs and draws 284 uW to 375 uW. The drive level stays under the drive row's 200 uW everywhere. chirp_gen's mean current in the steady state is its leakage plus what the pins' swing pushes through its drivers' junctions, and the mean over whole cycles scatters by some nA about zero where the leakage is smaller.

Large-signal R_N at tt, 1.5 V, 27 C:

| I (uA) | fraction of \|i_M\|_ss | R_N (Ohm) |
| --- | --- | --- |
| 1755 | 0.5 | -58.1 |
| 2807 | 0.8 | -26.9 |
| 3509 | 1.0 | -10.0 |
| 4211 | 1.2 | +3.2 |
| 5264 | 1.5 | +19.1 |

At small signal the same point and code give an allowance of 9.365 in `doc/xo_core_trim.csv`, -93.7 Ohm. Above the steady current R_N turns positive, as the pins swing past the rails and the junctions on them conduct.

### Checks of the bench

- **Hand calculation.** On a core whose transconductance saturates as 60 uA tanh(v / 60 mV) (`tests/cases/xo_core_saturating.spice`), the describing function by quadrature and the two pins' equations with the stated loads give a steady current of 1923.8 uA and 0.4875 V at `xin`. The bench gives 1929.6 uA and 0.4885 V, and R_N at 0.8 times the steady current within 0.4%. `tests/test_power.py` holds these within 2% and 3%. A core that never reaches R_M, and a linear one that never compresses, print no steady state.
- **Second method.** The stated crystal, started by its motional current at 0.8 and 1.2 times the steady current on the extracted core at tt, 1.5 V, 27 C, must grow from the first and decay from the second at (|R_N(I)| - R_M) / 2 L_M. `runs/power_envelope.py` on the sizes of commit d4b268b, from the steady 3509 uA of `doc/xo_core_power.csv`, read 1747 1/s of growth from 2807 uA against 2108 1/s from R_N = -26.9 Ohm, and -1848 1/s from 4211 uA against -1649 1/s from R_N = +3.2 Ohm, ratios of 0.83 and 1.12, over 1.5 us to 8 us in 75 s of CPU, and wrote `runs/power-envelope.csv`. `tests/test_power.py` holds each within a factor of 1.5, which a swapped sign or a factor of 2 fails. The envelope bench starts from the small-signal self-bias and the bench reads R_N a few us after each jump of I, while the self-bias settles, which together explain the spread.
- **Time step.** At tt, 1.5 V, 27 C and 3.497 mA from the op, over 640 cycles, R_N read -9.931, -9.815, -9.777 and -9.775 Ohm at 32, 48, 64 and 128 points a cycle, and the supply current 114.36, 113.47, 113.26 and 113.20 uA, on the layout with 128 NRB fingers. The bench takes 48, which reads the power about 0.2% high.

## Sleep

The cell has no enable of its own. It sleeps with every trim bit and `nrb_en` low, where every segment's switches are open and only leakage flows. The sleep bench (`benches/sleep.sp`) prints that current as the stretch row sleep_current. On the sizes of commit d4b268b it lies between 0.6 nA and 56 nA on the extracted core in signoff's run, where the hand sizes gave 0.6 nA (ss, 1.2 V, -30 C) to 134 nA (ff, 1.8 V, 125 C). Asleep, `xin` and `xout` drift to vdd, so on waking R1 must first pull `xin` back to the trip point. The precharge of the chirp injector before `ci_en` rises, and the wake-up time from sleep, belong to chirp_gen.

## Layout

`layout/xo_core.tcl` draws the cell in Magic from the kit's device generators and writes `build/gds/xo_core.gds` and `build/lef/xo_core.lef`. It reads every size and finger count from `build/tcl/xo_core_sizes.tcl`, which `spawn-kick netlist` writes.

- The segments stand in one row, largest first, then the NRB bank. Each segment is a column with, from bottom to top, the vss rail and its substrate taps, the nfet switch, the nfet inverter, a metal1 `xin` bus, the pfet inverter, the pfet switch, and the vdd rail with its n-well taps.
- The nfet switch can be shorter than its inverter finger for finger, as its L of 0.27 um is against 0.39 um. Each switch is therefore drawn in pieces of up to eight fingers, each centred under its share of the inverter's fingers, so the source current of an inverter finger reaches its switch over a short stretch of the internal bus.
- Each control inverter sits in the gap to the left of its column. `trimk` runs up on metal3 to its pin on the top edge.
- `drv` runs on two metal2 buses, one over the nfet drains and one over the pfet drains, strapped in each gap, and up through stacks every 2 um to a metal4 strap over the middle of the row.
- R1 is six bars folded in series inside a substrate guard ring tied to vss. R2 and the `xin` and `xout` pins are at the left end.
- The supply pins `vdd` and `vss` are 2 um wide on metal5, at the middle of the row. The LEF gives each pin as its label's rectangle alone and the rest of its net as obstruction, so the chip's grid meets the cell there.

### Supply straps

The widths below are those of the hand sizes' layout. Each supply runs on every metal over the whole row, joined by continuous via rows. metal4 and metal5 carry almost all of the current along the row, and metal1 to metal3 take it down to the devices.

| layer | vss | drv | vdd |
| --- | --- | --- | --- |
| metal1 | rail, 0.4 um | two buses in the bank | rail, 0.4 um |
| metal2 | 0.4 um over the rail | buses, 0.58 um and 0.85 um | 0.4 um over the rail |
| metal3 | 0.4 um over the rail | 0.4 um stacks every 2 um | 0.4 um over the rail, broken at each gap for the trim lines |
| metal4 | 1.9 um, 2.95 um under the pins | 2.8 um, 1.71 um under the pins | 2.66 um, 2.9 um under the pins |
| metal5 | 3.02 um | none | 3.54 um |

via1, via2 and via3 run in unbroken rows along each rail, at the kit's least pitch, and via4 stands every 1.6 um, in two rows over the 12.8 um under the pins.

### Current density and IR drop

`make supply` holds the rails to the kit's average current limits and to 10 mV of drop. `spawn-kick currents` simulates each segment's supply current at code 255 with the NRB on, on the schematic, at 27 points: tt, ss and ff at 1.2, 1.5 and 1.8 V and -30, 27 and 125 C. `spawn-kick supply` then reads the vdd and vss nets from the GDS, traced from their pin labels through every via layer, and solves the straps as a resistor network along the row, with each segment's current spread over its column.

- The limits are the kit's technology LEF figures at Tj = 90 C (metal1 and metal2 2.8 mA/um, metal3 and metal4 6.8 mA/um, metal5 10.17 mA/um, via 0.29 mA and via4 2.49 mA a cut).
- Above 90 C we derate them by Black's equation (J. R. Black, Electromigration, a brief survey and some recent results, IEEE Transactions on Electron Devices, vol. 16, no. 4, 1969), with a current exponent of 2 and an activation energy of 0.9 eV, at the top of the range for aluminium-copper. The lifetime then stays that of the 90 C rating. At 125 C this leaves 28.2% of the rating.
- A section or via may use 75% of its derated limit, which is our margin.
- The drop to a segment is the largest sum of the vdd and vss drops over its column.

The current peaks at ff, 1.8 V, 125 C, at 9.39 mA. There, in the run of `make supply` on commit 88fd1ba, the most loaded section of each layer is:

| net | layer | width (um) | current (mA) | density (mA/um) | share of limit |
| --- | --- | --- | --- | --- | --- |
| vss | metal1 | 0.4 | 0.105 | 0.263 | 44% |
| vss | metal2 | 0.4 | 0.089 | 0.222 | 37% |
| vss | metal3 | 0.4 | 0.219 | 0.548 | 38% |
| vss | metal4 | 1.9 | 1.200 | 0.632 | 44% |
| vss | metal5 | 3.02 | 4.812 | 1.593 | 74% |
| vdd | metal1 | 0.4 | 0.085 | 0.213 | 36% |
| vdd | metal2 | 0.4 | 0.122 | 0.306 | 52% |
| vdd | metal3 | 0.4 | 0.172 | 0.430 | 30% |
| vdd | metal4 | 2.66 | 1.367 | 0.514 | 36% |
| vdd | metal5 | 3.54 | 4.779 | 1.350 | 63% |

The most loaded via4 carries 0.388 mA a cut on vss, 74% of its limit, under the pins. The drop to each segment at the same point is:

| segment | current (mA) | vdd drop (mV) | vss drop (mV) | drop (mV) |
| --- | --- | --- | --- | --- |
| trim7 | 3.136 | 2.02 | 2.32 | 4.33 |
| trim6 | 1.568 | 1.32 | 1.49 | 2.81 |
| trim5 | 0.784 | 0.59 | 0.63 | 1.22 |
| trim4 | 0.392 | 0.83 | 0.91 | 1.74 |
| trim3 | 0.196 | 0.97 | 1.06 | 2.03 |
| trim2 | 0.098 | 1.08 | 1.16 | 2.24 |
| trim1 | 0.049 | 1.18 | 1.25 | 2.43 |
| trim0 | 0.025 | 1.26 | 1.34 | 2.60 |
| nrb_en | 3.136 | 1.91 | 2.23 | 4.14 |

The worst drop at the other points ranges from 0.12 mV (ss, 1.2 V, -30 C) to 4.16 mV (ff, 1.8 V, 27 C). The report in `build/reports/xo_core_supply.md` holds every point. With the NRB bank at 160 fingers of the hand sizes, `make supply` put the peak at 10.17 mA at the same point, with vss metal5 at 1.77 mA/um, 82% of what the check allows, the most loaded via bin at 76%, and a worst drop of 4.95 mV. On the sizes of commit d4b268b it puts the peak at 9.89 mA there. The most loaded section is still vss metal5, at 1.67 mA/um and 77%, the most loaded via bin takes 68%, and the worst drop is 5.2 mV, to trim7. Every point passes.

The model leaves out the resistance across a strap and the contacts of each finger, and takes the currents from the schematic with an ideal supply. Two tests hold it to other figures. A metal1 strap with a uniform load drops I R / 2 from one end and I R / 8 from the middle, within 1%. On the layout of the sizes of commit d4b268b at ff, 1.8 V, -30 C, the spread of the vss drop along the row, from the segment nearest the pins to the farthest, is 1.89 mV in the model and 1.63 mV at the nfet switch sources in an op run of our flat extraction, which the test holds within 25%. The layout of commit 2da0034 fails the check, with 21.8 mA/um on its vdd metal1 rail against a limit of 2.10, and 734 mV of drop to the NRB bank at ff, 1.8 V, -30 C.

### Size

| figure | sizes of commit d4b268b | hand sizes |
| --- | --- | --- |
| size | 350.3 um by 8.2 um | 323.8 um by 8.2 um |
| area (xo_core.area_um2) | 2879 um² | 2682 um² |
| wiring capacitance | 1869 fF | 1748 fF |
| wiring on `xin` | | 280.3 fF |
| wiring on `xout` | | 4.3 fF |
| wiring on `drv` | | 322.8 fF |

The straps lie over the row, so the area is that of the row. The area and the wiring capacitance are the figures that signoff printed, and the hand sizes' per-net figures are sums over our reduced extraction of those sources, which keeps each net's total. The per-net figures count every capacitor that touches the net, and we have not summed them on the new sizes. Most of the rise from 824 fF in the first layout is the supply straps' capacitance to the substrate and the bank. The capacitance that the core's devices put on `xin` comes from the two-port check of equation (2) on the schematic (Sizing by spawn-kick size), so it holds the devices but not the wiring. With the hand sizes it rose from 348 fF at code 4 to 745 fF at code 255 at tt, since an enabled segment's gates sit over a conducting channel, in `make plot-rn` on commit be7b511, and `doc/analysis.md` gives the rest.

## Extracted netlist

The benches run on our own extraction with wire resistance, which signoff takes in place of its own through the cell's `extracted` key.

- `layout/extract_xo_core.tcl` has Magic extract a flat copy of the GDS with every coupling capacitance and with resistance, through `extresist`.
- `spawn-kick merge` joins each set of parallel fingers into one device with m, keeping the total diffusion area and perimeter. The fingers of a set end on different pieces of their nets, so the merge ties the terminal pieces of each set into one node and keeps all the wiring between them.
- `spawn-kick reduce` then eliminates every node of the wiring that no device, port or ground touches. Gaussian elimination of each net's resistor network keeps the DC resistance between every pair of kept nodes exactly, so the IR drop that the devices see is unchanged. Each capacitor end on an eliminated node moves to the kept nodes of its net in the shares that the node's DC voltage takes from them, so no capacitance is lost, each net pair keeps its total, and only its place along a wire moves. A wire's own time constant is a few ps, so at 39.25 MHz the moved capacitance sees the same voltage to well under 1%.
- Eliminating a net's inner nodes joins every pair of its kept nodes, mostly through megohms beside paths of a few ohms, and those cliques cost more in the factoring of the matrix than the devices do. `spawn-kick reduce` leaves out a resistor that carries under a thousandth of the conductance at both of its nodes. No node loses more than that share of its conductance, so none is cut loose.
- signoff checks that this netlist matches the schematic and holds Magic's wiring capacitance.

On the sizes of commit d4b268b, with 177 NRB fingers, Magic's flat netlist holds 46989 wire resistors. The merged netlist holds 54 transistors and seven resistor devices, and the reduced one, which the benches sign off on, keeps them with 1337 wire resistors and 224 capacitors. These counts come from `make build` on that commit. On the hand sizes with 160 fingers the flat netlist held 42586 wire resistors and the reduced one 1282, where the reduction kept 2168 before it left out the weak resistors. Leaving out the 886 weak resistors moved allowance_supply at ss, 1.35 V, -30 C from 5.08466 to 5.08427 and the NRB-on |R_N| from 421.977 to 421.971 Ohm, when we ran signoff's rn deck of the CI run of commit c891e1f at that point on both netlists outside CI. In a 2.5 us transient of both cells with the crystal at tt, 1.5 V, 27 C it cut the analysis time by 29%, from 19.4 s to 13.8 s, most of it in the factoring of the matrix. In a run of the rn bench at the limits' three corners on the layout with 128 NRB fingers, outside CI, it gave the same allowance, allowance_supply, NRB-on |R_N| and reactance on the merged and the reduced netlists to five figures, and its analysis took 0.4 to 0.6 s against 6 to 10 s. A transient step costs about 4 ms against 41 ms, which is what makes the power bench possible.

On the reduced netlist, ngspice's dynamic gmin stepping once ended on a false op, at tt, 1.65 V, -30 C in the rn bench: `xin` at -0.63 V, `xout` at 1.99 V and 9.3 mA flowing from vss into vdd. With the pins held at those voltages both netlists draw the same 2.3 mA into `xin`, so they agree at DC and the point is no solution of either. The rn, band and power benches therefore set `.option gminsteps=0`, so that after plain Newton ngspice steps the sources, and all thirty points of allowance_supply then gave the figures of the merged netlist. Where source stepping fails too, ngspice falls back on a transient op. That settles in the rn and band benches, whose slowest node is R1 with the pins' 12 pF, and the band bench's six such runs in `make bands` matched the rn bench to four figures. The trim bench holds its pins through 1 F, where a transient op never settles, so it keeps gmin stepping. With it off, its run at tt, 1.8 V, -30 C read gm at code 1 as 0.071 mS against 0.118 mS, and signoff noted the fallback.

Wire resistance matters here for two reasons. The supply rails of the first layout were about 95 Ohm each, which degenerated every segment through a shared impedance. Every finger also has its own contact resistance, about 185 Ohm a contact on n diffusion and 585 Ohm on p diffusion in the kit's extraction rules, which a capacitance-only extraction leaves out. With the straps, the second is most of what remains. In a run outside CI on signoff's extraction of commit 35e8c46's layout, shorting the supply wiring raised the allowance at ss, 1.2 V, -30 C by 1.0%, and shorting the internal nodes between the switches and the inverters raised it by 1.1% on the nfet side and 0.8% on the pfet side. Shorting the wiring of `drv` raised it by 0.3% and that of `xin` by under 0.1%, so `xin` stays on its metal1 bus.

Two tests in `tests/test_rn_bench.py` hold the netlist.

- At ss, 1.2 V, -30 C, where the allowance is least, the rn bench on our netlist lies within 2% of signoff's own extraction with resistance, on the allowance, allowance_supply and the NRB-on |R_N|. It reads 1.4% to 1.5% above.
- At ss, 1.5 V, -30 C, the merged netlist gives the flat one's figures within 1%, and the reduced one the merged one's within 0.1%.

`tests/test_wiring.py` holds the reduction to hand calculations: a series wire keeps its resistance and shares its capacitance by the inverse of its resistances, a star becomes its delta, a coupling capacitor between two wires lands on the pairs of their ends, and the total capacitance is kept. A parallel path of a ten-thousandth of the conductance is left out, one of 1/900 is kept, and a weak resistor that is a node's only path stays.

### The op over the ranges

The op of the rn, band and power benches must be the self-biased point at every supply and temperature of the specification, not only at the twelve points of the limits. `signoff sim signoff/quickstart_xo.toml rn --corner ss --at vdd=1.65 --at temp=85` gave no figures on commit 59830e8. There plain Newton from the guess at mid-supply needed 106 iterations, six over ngspice's limit, and the source stepping after it stopped on `Error: 8.35062e+255, 2 out of range for ^` in R1's model. The transient op that ngspice ran next drew 2.8% more supply current than the settled op and left the pins up to 5.2 mV off it, so signoff was right to refuse the run. The transient op, which the paragraph above found settled in six runs of the band bench, is no safe fallback here.

Newton loses its way in the stopped chirp_gen. Without chirp_gen on the pins it reaches the band bench's op within 25 iterations at the thirteen hardest points that we tried. With it, and a guess on the pins alone, it ran out of iterations at 15 of the 90 points of the rn bench's grid below, and at tt, 1.65 V, -30 C it had not converged after 1000.

The three benches now also guess each node that `ci_en` low holds at a rail, in the ring, the phase split, the bias chain and the gates of both drivers, 27 nodes in each copy of chirp_gen. The ten at ground take 0 V and the seventeen at vdd take 1.5 V, the middle of the supply range. A guess at vdd itself would be closer, but ngspice stops a run on a syntax error when a nodeset takes its value from a parameter and its node does not exist, as in the open chirp_gen of the unit tests. With the ten alone plain Newton took up to 95 iterations, and with all 27 it takes up to 44. At the true op each of these nodes lay within 0.7 mV of its rail in our runs at ff, 1.8 V and 1.2 V, 125 C, at ss, 1.2 V, -30 C and at tt, 1.5 V, 27 C. The benches keep `gminsteps=0`, so a point where plain Newton fails still goes on to source stepping and not to gmin stepping.

We tried other settings on the rn bench's op at nine of the points where plain Newton had failed. Dynamic gmin stepping ended on false ops at three of them, with `xin` between -0.87 V and -0.63 V and 9.3 to 18.2 mA flowing from vss into vdd. A limit of 400 iterations let plain Newton finish at three and left six to source stepping. Source stepping in 20 fixed steps failed at five, `noopiter` overflowed as before, and `rshunt=1e12` sent three to the transient op. A gmin of 1e-10 converged but moved the supply current by up to 0.04%. Node damping with a limit of 1000 iterations held all nine, but on the whole grid it fell through to the transient op at ff, 1.35 V, 0 C, which left the band bench drawing 580 uA against 345 uA.

We ran the op of each bench at the three corners, at 1.2 V to 1.8 V in steps of 0.15 V and at -30, 0, 21.67, 73.33, 85 and 125 C, which is 90 points, in 259 s of CPU. The reference holds the pins at mid-supply through `.ic`, which an op ignores, and releases them in a 20 us transient with the gear method, whose last 5 us move `xin` by under a microvolt. All 270 ops came from plain Newton within 44 iterations. They lay within 19 uV of the released state on every pin and within 0.0053% on the supply current, with the pins at 0.501 to 0.643 of the supply and every supply current returning through vss. Before the change the rn bench's op differed from the released state only at ss, 1.65 V, 85 C, where it came from the transient op. On the merged netlist the rn bench's op at ss, 1.65 V, 85 C and tt, 1.65 V, -30 C gave that of the reduced netlist within 14 uV and 0.006%.

`tests/test_op_grid.py` runs the band bench's op and the released reference at 75 points, which are the three corners at the five supplies and at -30, 8.75, 47.5, 86.25 and 125 C. It runs the rn bench's op at ss, 1.65 V, 85 C and the power bench's at tt, 1.65 V, -30 C in the same way. Each op must come from plain Newton without an ngspice error line, with the pins at 0.4 to 0.75 of the supply, the supply current inside a band around the grid's and returning through vss, and within 1 mV and 0.2% of the released state. The rn bench with its op lines as they stood before is a strict xfail at ss, 1.65 V, 85 C, where it still stops on the overflow. On two cores, with the machine's other six busy, the file took 88 s and 167 s of CPU.

The rn bench's figures at the twelve points of the limits, before and after the change, come from ngspice runs of the bench on our extraction through spawn_kick, not from signoff.

| point | allowance, before | after | allowance_supply, before | after | NRB-on \|R_N\| (Ohm), before | after |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 1.2 V, -30 C | 14.7781 | 14.7781 | 10.2753 | 10.2753 | 426.40 | 426.40 |
| tt, 1.2 V, 125 C | 16.8823 | 16.8823 | 11.9418 | 11.9418 | 419.27 | 419.27 |
| tt, 1.8 V, -30 C | 34.7906 | 34.7906 | 8.7470 | 8.7470 | 528.42 | 528.42 |
| tt, 1.8 V, 125 C | 26.6148 | 26.6147 | 6.6406 | 6.6406 | 461.34 | 461.35 |
| ss, 1.2 V, -30 C | 7.4010 | 7.4001 | 5.0930 | 5.0923 | 245.06 | 245.03 |
| ss, 1.2 V, 125 C | 13.4931 | 13.4931 | 9.4534 | 9.4534 | 384.15 | 384.15 |
| ss, 1.8 V, -30 C | 29.6030 | 29.6030 | 7.1180 | 7.1180 | 541.24 | 541.24 |
| ss, 1.8 V, 125 C | 23.4068 | 23.4067 | 5.6930 | 5.6930 | 481.29 | 481.29 |
| ff, 1.2 V, -30 C | 21.9539 | 21.9539 | 15.5145 | 15.5145 | 516.47 | 516.47 |
| ff, 1.2 V, 125 C | 18.8653 | 18.8653 | 13.6385 | 13.6385 | 380.44 | 380.44 |
| ff, 1.8 V, -30 C | 38.6537 | 38.6533 | 10.3295 | 10.3292 | 488.63 | 488.64 |
| ff, 1.8 V, 125 C | 28.2650 | 28.2650 | 7.5264 | 7.5264 | 401.09 | 401.09 |
| ss, 1.65 V, 85 C | none | 22.7162 | none | 5.3582 | none | 497.48 |

The largest change is 128 parts per million, at ss, 1.2 V, -30 C, and the others are under 35. With reltol at 1e-6 both settings give an allowance of 7.40009 there, so the new figure is the better converged one. The sign-off table's 7.401 and the band table's 5.093 at that point read 7.400 and 5.092 with the new setting. These runs used the build of commit 59830e8 and its benches, with this commit's changes to the three benches uncommitted.

## Sign-off

| check | result |
| --- | --- |
| drc | no violation in the kit's KLayout deck or in Magic's full rules |
| lvs | 61 devices and 13 ports match |
| pex | 1869 fF and 1337 resistors of wiring in our own extraction |
| lef | 13 pins, all metal under a PIN or OBS, 350.275 by 8.16 um |
| rebuilt | `lef/xo_core.lef` equals the built LEF |
| spec | allowance 7.542 at ss, 1.2 V, -30 C, allowance_supply 5.190 at ss, 1.2 V, -30 C, nrb_rn 266.6 Ohm at ss, 1.2 V, -30 C and trim_step 0.121 LSB at ff, 1.8 V, -30 C at worst, with chirp_gen's schematic on the pins, and the stretch rows power at 174.7 uW, startup at 194.1 to 240.5 us against 158 (missed), drive at 80.8 uW and spread at 8.15% |
| `make supply` | current density and IR drop pass at all 27 points |

These come from `signoff run` outside CI on eight cores, on the sizes of commit d4b268b, which ended in SIGNOFF OPEN with every row that holds chirp_gen's schematic met but window_kept, and from `make supply` on the same sizes. The CI run is in `doc/budget.md`.

## Faults

| fault | patch | must fail | result |
| --- | --- | --- | --- |
| Inv1 narrowed | `tests/faults/inv1_narrowed.patch` keeps 32 of the 64 fingers of segment 6 | spec:allowance | caught at 3.791 (ss, 1.2 V, -30 C) |
| Out shorted to X1 | `tests/faults/xin_short_xout.patch` adds a metal1 strap from R2's `xout` plate to the `xin` wire | lvs | caught, the ports xin and xout are shorted |
| a cut spacing in the bank | `tests/faults/bank_cut_spacing.patch` puts an extra mcon 0.03 um from a gate contact in segment 7 | drc | caught by ct.2 in the KLayout deck |
| segment 7 halved | `tests/faults/segment7_halved.patch` keeps 64 of the 128 fingers of segment 7 | spec:trim_step | caught at -84.47 LSB (ff, 1.8 V, -30 C), all twelve points under 0.1 |

The results are from signoff's run on the sizes of commit d4b268b, on eight cores, where all six faults were caught. The Inv1 and segment faults' builds remake every view. A seeded draw of six mutations on a copy of commit 2da0034, scored outside CI, left four that no row caught. Two halved the NRB bank, one segment 4 and one segment 7. The rows nrb_rn and trim_step now catch all four. The NRB bank at half gives 148.6 Ohm at ss, 1.2 V, -30 C against the nrb_rn row's 240 (NRB and the start-up budget), and segments 4 and 7 at half give least steps of -8.4 and -84.4 LSB against the trim_step row's 0.1 (Segments at half). The two layout faults' builds remake the netlists and the layout but not the extraction, because Magic's resistance extraction crashes on a layout whose ports are shorted, and drc and lvs read the GDS alone.

## Not yet done

- Resistor and capacitor corners are not crossed with the transistor corners. That study runs outside CI.
- The supply-rail check takes its currents from the bias point with an ideal supply. The power bench now gives the average current while the core oscillates, which at every point lies under the bias current at code 255 with the NRB on that the check uses. The startup bench does not yet print the supply current while the NRB is on.
- The NRB row holds the default code. On the hand sizes, at the 1.2 V band's code the NRB-on |R_N| was 225.4 Ohm at ss, 1.2 V, -30 C, under the row's 240, and we have not run that case on the new sizes. The startup bench runs at the band code and takes 208.5 us there on the new sizes, and no point that ran meets 158 us (NRB and the start-up budget).
- The trim row reads the major carries alone at most points. `spawn-kick trim --every-code` runs every code at tt, 1.5 V, 27 C only.
- The carry into bit 7 keeps 0.121 LSB at ff, 1.8 V, -30 C against the trim row's 0.1, because the 128-finger segment loses gm to the layout. We have not traced which wiring does it.
- The sizes of `make size` draw more power on the layout than the hand sizes (Sizing by spawn-kick size). The study's guard, its layout step and its objective are open in `signoff/pending`.
- `doc/startup.md`, the segment copies of Segments at half and the rn copies with other NRB counts hold the hand sizes and have not run on the new sizes.
