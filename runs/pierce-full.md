# Plain Pierce start-up at tt

We ran the whole start-up of our core as a plain Pierce oscillator once, to give the chirp injector and the NRB a baseline of our own. The paper we follow (Variation-Tolerant Quick-Start-Up CMOS Crystal Oscillator With Chirp Injection and Negative Resistance Booster) measured 2.1 ms of start-up for its plain Pierce oscillator at 39.25 MHz.

## Circuit and start

The deck is `runs/pierce_full.sp`, which holds the circuit of the pierce bench.

- Our extraction of xo_core with C1, C2 and the stated crystal, at the default code 64 with nrb_en low.
- No chirp_gen, since a plain Pierce oscillator has no injector.
- tt, 1.5 V and 27 C, with 48 steps a cycle on one ngspice thread.
- i_M starts at the thermal noise of R_M and the core, as the start-up analysis gives it in its section on the plain Pierce start-up, with gamma = 1 and the rn bench's |R_N| at the default code. The rn bench runs with chirp_gen open, so that it sees the same circuit.
- Every node starts at the op that the pierce bench wrote with wrnodev. With only the pins at their op, the inner nodes charging from zero kicked i_M by 34 nA, twenty times the noise start. With every node at its op the kick is about 20 pA.
- The run ends two chunks of 2000 cycles after the envelope first reaches 90% of the steady current.

The steady current is that of the power bench with the default code in place of the band code. The power bench carries chirp_gen with ci_en low, which the full run does not. The power characterisation holds its steady currents at the band code, 22 at this point, and is not used here.

## Run

`.venv/bin/python runs/pierce_full.py` ran on commit c891e1f with uncommitted changes in the tree, among them the pierce files themselves and spawn_kick/wiring.py. The extraction it read was build/pex/xo_core.spice with md5 b8b1d14f6670c2105791294b84c87d8d. The script first runs the pierce, rn and power benches at the point, two at a time, and then the full deck. The waveform stays in build/pierce-full/. `.venv/bin/python runs/pierce_full.py --read` reads that run again without simulating and printed the local rates below. The script gained that option and the local rates after the run, and its simulation part is as it ran.

| figure | value |
| --- | --- |
| rn bench R_N at the default code | -262.58 Ohm |
| start from noise | 1.494 nA |
| steady i_M from the power bench | 3765.66 uA |
| 90% of the steady current | 3389.09 uA |
| equation (1)'s end current, 0.9 omega C_T V_DD | 2663.44 uA |
| CPU of the three benches | 115.3 s |
| CPU of the full run | 2200.1 s |
| simulated time | 713.4 us |

## Results

| figure | time |
| --- | --- |
| full run to 90% of the steady current, from the envelope | 571.02 us |
| full run, where i_M itself first reaches 90% | 571.34 us |
| pierce bench's growth extrapolated to 90% | 467.91 us |
| full run to equation (1)'s end current | 499.00 us |
| pierce bench's growth extrapolated to equation (1)'s end | 460.21 us |
| equation (1) with the rn bench's \|R_N\| | 456.85 us |
| the paper's plain Pierce oscillator | 2.1 ms |

The envelope is the RMS of i_M over blocks of 20 cycles. Between 20 and 200 us it grows at 31366 1/s, 0.3% above the pierce bench's 31277 1/s and 0.45% under the 31507 1/s that the rn bench's R_N gives. Fitted back to the start it gives 1.483 nA against the 1.494 nA set, so the start's own disturbances move the time by under 0.3 us.

## Why the full run takes longer

Equation (1) holds |R_N| at its small-signal value all the way to its end current. In the full run the envelope's own rate falls as the swing grows. The table gives |R_N| = R_M + 2 L_M times that rate where the envelope crosses each fraction of the steady current.

| fraction of the steady current | time | growth rate | \|R_N\| |
| --- | --- | --- | --- |
| 10% | 397.02 us | 31105 1/s | 259.4 Ohm |
| 50% | 462.38 us | 14342 1/s | 125.0 Ohm |
| 80% | 524.51 us | 4101 1/s | 42.9 Ohm |
| 90% | 571.02 us | 2041 1/s | 26.4 Ohm |

Up to 10% of the steady current the growth stays within 1.3% of the rn bench's rate. The climb from 50% to 90% of the steady current takes 109 us, a fifth of the whole. The full run therefore takes 8.4% longer than the extrapolation to equation (1)'s end current and 22% longer to 90% of the steady current. At 712.6 us the envelope stood at 3697.12 uA, 98.2% of the power bench's steady current, and was still rising.

## Against the paper

Our core starts in 0.571 ms, 3.7 times faster than the paper's 2.1 ms. The default code gives |R_N| = 262.6 Ohm at tt, an allowance of 26, while the start-up analysis finds that the paper's 2.1 ms matches an |R_N| near 65 Ohm under the same noise start. The paper's oscillator and ours share the crystal and loads but not the core, so the difference lies in the core's |R_N|.

## Step count

The pierce bench's growth rate depends weakly on the step. We ran `benches/pierce.sp` with its step of period / 48 changed, through `spawn_kick.pierce.deck` with the bench's windows of 3 and 10 us, on the same tree and extraction.

| steps a cycle | growth rate | against 48 |
| --- | --- | --- |
| 24 | 30756 1/s | -1.7% |
| 32 | 31613 1/s | +1.1% |
| 48 | 31277 1/s | |
| 96 | 31392 1/s | +0.4% |

We kept 48. At 24 the rate lies 2.0% under that at 96.

## Limits of this run

- It is one point. At the slow corner the smaller |R_N| would need several times the simulated time.
- The steady current comes from the power bench, which has chirp_gen on the pins, while the full run has none. With chirp_gen in place of the open one the rn bench gives -258.90 Ohm at this point, 1.4% less than with it open.
- The kicks of 34 nA and 20 pA come from the pierce bench started at 1e-18 A, read between windows ending at 5 and 10 us, as it stands and with every node's op in place of the pins' alone. They ran on the same tree and extraction.
- An earlier run of the same deck on the extraction before its last rebuild reached 90% of the steady current at 571.0 us as well. The runner refused its output, since the measure and the echo printed the same name. The deck now gives the measure a name of its own.
