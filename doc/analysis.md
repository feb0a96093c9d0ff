# Start-up analysis

## What it computes

`spawn-kick analyse` evaluates the start-up analysis of the chirp-injection paper (Variation-Tolerant Quick-Start-Up CMOS Crystal Oscillator With Chirp Injection and Negative Resistance Booster, section II, and section III-B for the chirp and the NRB) for one crystal and its loads. The equations are sympy expressions in `spawn_kick/analysis.py`, which numpy evaluates. `spawn_kick/spec.py` reads the crystal model and loads from the crystal file of the specification, and the corners and rows from its limits file. It refuses a missing or unreadable parameter, a value that is not above zero, and a motional arm that does not resonate within 1% of xtal_fosc, and names the file and line.

A product team runs `spawn-kick analyse --crystal FILE` with its own crystal and loads, in a file of the same form. `make analyse` runs the analysis of the stated crystal and then the equation (2) check below. Until the optimiser exists, this is the tool's main job.

| option | meaning |
| --- | --- |
| `--crystal FILE` | crystal model and loads (default: the specification's) |
| `--corner NAME` | the corner of the limits whose supply and temperature are used (default tt) |
| `--vdd V` | another supply |
| `--rn OHM` | an \|R_N\| for the plain Pierce start-up of equation (1) (repeatable) |
| `--im0 A` | an initial motional current for equation (1), beside the one from noise (repeatable) |
| `--gamma G` | the channel noise factor of the core (default 1) |

## The stated crystal

`spawn-kick analyse` on commit be7b511 printed these figures at 1.5 V. The chirp figures take the sweep that the chirp rows allow, from the least start frequency of chirp_start to the greatest end frequency of chirp_end within the latest crossing time of chirp_cross.

| eq. | figure | value |
| --- | --- | --- |
| | series resonance f_0 | 39.24 MHz |
| | quality factor Q | 98,830 |
| (3) | C_T | 8 pF |
| (2) | \|R_N\| at g_m = 1 mS | 64.11 Ohm |
| (2) | g_m at the peak of \|R_N\| | 23.68 mS |
| (2) | \|R_N\| at its peak | 760.3 Ohm |
| (6) | \|i_M\|_STARTUP | 2.663 mA |
| (8) | t_STARTUP_MIN | 11.15 us |
| (7) | t_STARTUP_MIN, (7) solved | 11.26 us |
| (13) | \|R_N\|_MAX | 1014 Ohm |
| (15) | t_CI_OPT | 3.993 us |
| (11) | S of the chirp rows | 1.522e-4 |
| (11) | \|i_M\|_CI of the chirp rows | 196.3 uA |
| (16) | S at t_CI_OPT | 1.525e-3 |
| (11) | \|i_M\|_CI at t_CI_OPT | 62.03 uA |
| (17) | t_STARTUP_OPT | 34.01 us |

The paper prints 11.1 us for equation (8). The tool prints that figure beside its own, and no test uses it as a pass mark. Each equation is held at one point against a hand calculation in `tests/test_analysis.py`.

## Where we depart from the printed equations

- Equations (6) to (8) assume C1 = C2. For unequal loads we use i_M = 0.45 omega V_DD (C1 + C3 (1 + C1/C2)), because the drain swings C1/C2 times the gate in antiphase. It reduces to (6) when C1 = C2.
- Equation (8) rounds 0.45 pi / 4 = 0.353 to 0.35. The tool evaluates (8) as printed and also solves (7) with sympy, which gives 11.26 us.
- Equation (13) is the limit of (12) for a large r_o. It drops the C3 terms from the capacitive sum of (2), so it stands 33% above the peak of (2) itself, 760 Ohm. The NRB can never reach more than the peak of (2).
- The printed (17) has S under the fraction. Appendix D derives it with S in the numerator, and only that form makes the start-up time grow with the sweep range, as the text says. We use Appendix D's form, with its constant ln(0.9^2 2 pi e / 16) = -0.145 unrounded. A test holds (17) against (1) started from Appendix D's |i_M(0)|.
- The approximate forms of (14) and (15) carry a factor 1 - 2/Q. Worked through, the factor is 1 - 2 C3 / (Q C_M), which is 0.990 here. We evaluate the exact first forms.

## Equation (2) against the rn bench

`spawn-kick twoport` holds equation (2) against the rn bench on the schematic netlist of xo_core at the default code with the NRB off. The two-port bench (`benches/twoport.sp.in`) has three copies of the core. One sets the self-bias. The other two hold their ports at that bias through followers and drive one port each with 1 V AC at xtal_fosc, which gives Y11, Y21, Y12 and Y22. The core's capacitances follow from the pi model, (Im Y11 + Im Y12)/omega on `xin`, (Im Y22 + Im Y12)/omega on `xout` and -Im Y12/omega across. They are added to C1, C2 and C3. Equation (2) then takes g_m = Re(Y21).

The full two-port expression solves the Y matrix with the external C1, C2 and C3 for the impedance that the rn bench probes. It keeps the output conductance and the phase of Y21. Because it shares the operating point and the linear network with the rn bench, it agrees to the solver's precision. The 2% bound catches a wrong bias, frequency or port sign. The op-point figure is equation (2) with the sum of the inverter transistors' gm from the operating point, with the same capacitances.

| limit | bound |
| --- | --- |
| equation (2) with Re(Y21), against the rn bench | 10% |
| full two-port expression, against the rn bench | 2% |

`make analyse` on commit be7b511 gave these figures. The error is the figure over the rn bench's, less one, so a positive error reads |R_N| high.

| point | Re(Y21) | op gm | rn bench | (2) | error | full | error | op gm figure | error |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 1.5 V, 27 C | 5.555 mS | 6.999 mS | -296.81 Ohm | -324.30 Ohm | +9.26% | -296.81 Ohm | 0.000% | -396.86 Ohm | +33.71% |
| ss, 1.2 V, -30 C | 1.393 mS | 1.511 mS | -81.41 Ohm | -85.50 Ohm | +5.02% | -81.41 Ohm | 0.000% | -92.70 Ohm | +13.87% |

Both points hold. The op-point gm reads 26% above Re(Y21) at tt and 8.5% at ss, since the switches degenerate each segment, and (2) also lacks the output conductance. At tt, Re(Y22) is 265 uS. The full expression evaluated on that run's Y parameters with Re(Y22) set to zero gives -324.5 Ohm, the figure of (2), so the output conductance accounts for the 9.26% left in (2). `tests/test_twoport.py` runs the same check in pytest. Its other tests cover an error just past 10% and just past 2%, the worst of unequal errors in both orders, and a missing, garbled or non-numeric figure, each of which must fail.

### Away from the check's points

The plot below comes from `make plot-rn` on commit be7b511, which wrote `doc/analysis_rn.png` and its figures, `doc/analysis_rn.csv`. It runs the same benches at tt for codes 4, 8, 16, 32, 64, 128 and 255 and at each corner's own point for the default code. The curves are (2) with the stated loads and with the core's capacitances at tt, code 64. Filled marks sit at Re(Y21), open ones at the op-point gm.

![|R_N| against gm](analysis_rn.png)

Equation (2) holds within 10% up to code 64 at tt, but reads 19.3% high at code 128, 42.5% at code 255 and 24.5% at ff, 1.8 V, 125 C. The output conductance grows with the bank and with the fast corner, and the bank never reaches the peak of (2). At code 255 the bench gives 517 Ohm where (2) gives 737 Ohm. Sizing the NRB bank therefore needs the full two-port expression or the rn bench, never (2) alone.

## Plain Pierce start-up

Equation (1) needs the amplitude of i_M that the growth starts from. We take it from thermal noise. The noise voltage 4 k T (R_M + gamma |R_N|) of the crystal's loss and of the core, amplified at the growth rate (|R_N| - R_M) / 2 L_M, leaves an envelope of mean square 2 k T (R_M + gamma |R_N|) / (L_M (|R_N| - R_M)). With the loop at rest this is equipartition, 2 k T / L_M. We take gamma = 1 for the short-channel core. R_M alone would give a start 5.5 times smaller at tt.

`make analyse` on commit be7b511 gave the start-up at the default code, with the rn bench's |R_N| on the schematic.

| point | \|R_N\| | \|i_M(0)\| | t_STARTUP from (1) |
| --- | --- | --- | --- |
| tt, 1.5 V, 27 C | 296.81 Ohm | 1.487 nA | 402.5 us |
| ss, 1.2 V, -30 C | 81.41 Ohm | 1.627 nA | 1593 us |

The start-up depends on the initial current only through its logarithm. `spawn-kick analyse --rn 296.81 --im0 1e-10 --im0 1e-9 --im0 1e-8 --im0 1e-7` on commit be7b511 gave 477.9, 413.5, 349.2 and 284.8 us at tt, 64.4 us for each decade.

The paper measured 2.1 ms for its plain Pierce oscillator. With the same noise start, (1) gives 2081 us at |R_N| = 65 Ohm (`spawn-kick analyse --rn 65`, same commit), so under this noise start the paper's figure matches an |R_N| near 65 Ohm, an allowance of 6.5. Our default code is sized for an allowance of 5 at ss, 1.2 V, -30 C with margin in hand. At tt it therefore starts about five times faster than the paper's oscillator, and at ss it comes to 1.59 ms.

## What is not done

- The check runs on the schematic netlist. The op-point figure needs the schematic's device names, and the allowance rows judge the extracted core in `signoff run`.
- Equation (12) is not yet evaluated with the NRB's own r_o. The NRB figures of (13) to (17) use the long-channel limit.
- The start-up from (1) is an estimate for comparison. The startup bench will measure it.
