# xo_core

## Design

xo_core is the Pierce amplifier of the quick-start oscillator. It sits between the crystal pins Out (`xin`, gate side) and X1 (`xout`, drain side). The crystal, C1, C2 and C3 are off chip.

- **Inv1** is a bank of eight gated inverter segments. Segment k has 2^k unit fingers and is enabled by `trimk`. Each segment is an lvt inverter with a series switch on each side, so a disabled segment still loads `xin` with its gates but draws no current.
- **Inv3**, the NRB bank, is the same gated inverter with 128 fingers in parallel with Inv1, enabled by `nrb_en`.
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

All sizes are in `design/sizing.toml`, which is the only place they are written. The unit keeps L = 0.35 um and the kit's narrowest lvt width of 0.42 um, so the full bank puts little gate on `xin` and the top codes are headroom.

| device | model | finger W (um) | L (um) | fingers |
| --- | --- | --- | --- | --- |
| inverter nfet | nfet_01v8_lvt | 0.42 | 0.35 | 2^k in segment k, 128 in Inv3 |
| inverter pfet | pfet_01v8_lvt | 1.05 | 0.35 | as above |
| switch nfet | nfet_01v8_lvt | 0.42 | 0.15 | as above |
| switch pfet | pfet_01v8_lvt | 1.05 | 0.35 | as above |
| control nfet | nfet_01v8 | 0.42 | 0.15 | 1 |
| control pfet | pfet_01v8 | 0.84 | 0.15 | 1 |
| R1 | res_xhigh_po_0p35 | 0.35 | 6 segments of 11.3 | |
| R2 | res_generic_po | 8.0 | 1.65 | |

R1 comes to about 499 kOhm at 27 C from the kit model's figures (7.38 kOhm/um of body at w = 0.35 um and 112 Ohm a head), which is a hand calculation, not a run.

## Trim codes

The default code is 64. It selects segment 6 alone, 26.9 um of nfet and 67.2 um of pfet. The hand sizing put a gated segment of 49 units near an allowance of 7 at ss, 1.2 V, -30 C, which is the weakest of the twelve points. We take 64 units instead, because the chirp injector's drivers will load both pins once they join the rn bench, and extraction already costs some of the margin. At 64 the worst point has 56% in hand on the extracted core.

A product runs from one known supply, so it uses the smallest code that holds an allowance of 5 over process and temperature at that supply. We chose these codes on the extracted core by stepping the code in the rn bench with `signoff sim signoff/quickstart_xo.toml rn --at vdd=V` and taking the first that held. Our own row allowance_supply holds each one at its supply, so a change that takes away the margin fails CI.

| supply | code | worst allowance | at |
| --- | --- | --- | --- |
| 1.2 V | 41 | 5.005 | ss, -30 C |
| 1.5 V | 14 | 5.024 | ss, 125 C |
| 1.8 V | 11 | 5.018 | ss, 125 C |

One code step is worth about 0.34 in allowance at 1.5 V (codes 13 and 14 gave 4.685 and 5.028 in those steps, on Magic's netlist before the fingers were merged), so the margin at each supply is under a step. The table above and the figures below come from the signoff run in `.ci/run` on commit eb4182b on two cores, on the extracted netlist.

## Allowance at the twelve points

The rn bench (`benches/rn.sp`) drives a 1 A AC current across `xout` and `xin` at xtal_fosc with C1, C2 and C3 in place, and reads -Re(Z)/R_M. It runs the default code with NRB off (allowance, rn_ohm) and on (rn_nrb_ohm), and the per-supply code with NRB off (allowance_supply).

| corner | vdd | temp | allowance | rn_ohm | rn_nrb_ohm |
| --- | --- | --- | --- | --- | --- |
| tt | 1.2 V | -30 C | 15.95 | -159.5 | -404.9 |
| tt | 1.2 V | 125 C | 18.48 | -184.8 | -407.9 |
| tt | 1.8 V | -30 C | 38.54 | -385.4 | -496.6 |
| tt | 1.8 V | 125 C | 29.55 | -295.5 | -445.5 |
| ss | 1.2 V | -30 C | 7.81 | -78.1 | -224.5 |
| ss | 1.2 V | 125 C | 14.54 | -145.4 | -365.6 |
| ss | 1.8 V | -30 C | 32.70 | -327.0 | -518.9 |
| ss | 1.8 V | 125 C | 25.76 | -257.6 | -467.3 |
| ff | 1.2 V | -30 C | 24.15 | -241.5 | -500.5 |
| ff | 1.2 V | 125 C | 21.03 | -210.3 | -377.0 |
| ff | 1.8 V | -30 C | 42.64 | -426.4 | -445.5 |
| ff | 1.8 V | 125 C | 31.57 | -315.7 | -381.9 |

We sized the NRB bank for the largest |R_N| at tt, 1.5 V on the schematic. In the signoff run named above, its 128 fingers give 529 Ohm at tt, 1.5 V, -30 C, against the peak of 760 Ohm that equation (2) allows with the stated loads. At ff, 1.8 V the NRB adds little, because the combined gm is already past the peak of equation (2).

## Sleep

The cell has no enable of its own. It sleeps with every trim bit and `nrb_en` low, where every segment's switches are open and only leakage flows. The sleep bench (`benches/sleep.sp`) prints that current as the stretch row sleep_current. It lies between 0.6 nA (ss, 1.2 V, -30 C) and 134 nA (ff, 1.8 V, 125 C) on the extracted core. Asleep, `xin` and `xout` drift to vdd, so on waking R1 must first pull `xin` back to the trip point. The precharge of the chirp injector before `ci_en` rises, and the wake-up time from sleep, belong to chirp_gen.

## Layout

`layout/xo_core.tcl` draws the cell in Magic from the kit's device generators and writes `build/gds/xo_core.gds` and `build/lef/xo_core.lef`. It reads every size and finger count from `build/tcl/xo_core_sizes.tcl`, which `spawn-kick netlist` writes.

- The segments stand in one row, largest first, then the NRB bank. Each segment is a column with, from bottom to top, the vss rail and its substrate taps, the nfet switch, the nfet inverter, a metal1 `xin` bus, the pfet inverter, the pfet switch, and the vdd rail with its n-well taps.
- Each control inverter sits in the gap to the left of its column. `trimk` runs up on metal3 to its pin on the top edge.
- `drv` runs on two metal2 buses, one over the nfet drains and one over the pfet drains, strapped in each gap.
- R1 is six bars folded in series inside a substrate guard ring tied to vss. R2 and the `xin` and `xout` pins are at the left end.

| figure | value |
| --- | --- |
| size | 303.3 um by 8.2 um |
| area (xo_core.area_um2) | 2512.3 um² |
| wiring capacitance (xo_core.wiring_fF) | 824.4 fF |
| wiring on `xin` | 192.5 fF |
| wiring on `xout` | 4.3 fF |
| wiring on `drv` | 213.8 fF |

The per-net figures are sums of the capacitors on each net in the extracted netlist of the same run. The gate capacitance that the bank puts on `xin` is not given yet; it comes with the two-port check of equation (2).

## Extracted netlist

The benches run on our own extraction, which signoff takes in place of its own through the cell's `extracted` key. `layout/extract_xo_core.tcl` has Magic extract the GDS flat with every coupling capacitance, as signoff does, and `spawn-kick merge` joins each set of parallel fingers into one device with m, keeping the total diffusion area and perimeter. signoff still checks that this netlist matches the schematic and holds Magic's wiring capacitance. Magic's flat netlist holds 1557 transistors, one a finger, which made an rn run cost about 20 s of CPU. The merged one holds 54.

`tests/test_rn_bench.py` runs the rn bench at ss, 1.5 V, -30 C on both netlists and requires rn_ohm, rn_nrb_ohm and rn_supply_ohm to agree within 1%. In the signoff runs the worst allowance moved from 7.844 on the flat netlist to 7.809 on the merged one.

## Sign-off

| check | result |
| --- | --- |
| drc | no violation in the kit's KLayout deck or in Magic's full rules |
| lvs | 61 devices and 13 ports match |
| pex | 824.4 fF of wiring, capacitance only, in our own extraction |
| lef | 13 pins, all metal under a PIN or OBS |
| rebuilt | `lef/xo_core.lef` equals the built LEF |

## Faults

| fault | patch | must fail | result |
| --- | --- | --- | --- |
| Inv1 narrowed | `tests/faults/inv1_narrowed.patch` keeps 32 of the 64 fingers of segment 6 | spec:allowance | caught at 3.93 (ss, 1.2 V, -30 C) |
| Out shorted to X1 | `tests/faults/xin_short_xout.patch` adds a metal1 strap from R2's `xout` plate to the `xin` wire | lvs | caught, the ports xin and xout are shorted |
| a cut spacing in the bank | `tests/faults/bank_cut_spacing.patch` puts an extra mcon 0.03 um from a gate contact in segment 7 | drc | caught by ct.2 in the KLayout deck |

## Not yet done

- The power bench is not built, so the steady-state power at the 1.5 V code is not measured.
- Resistor and capacitor corners are not crossed with the transistor corners. That study runs outside CI.
