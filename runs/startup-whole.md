# Whole wake-up at tt

We ran the whole wake-up of both cells once at tt, 1.5 V, 27 C, to hold the startup bench's short form and its describing-function ladder to a resolved transient.

## Circuit and run

The deck is `runs/startup_whole.sp`, and `runs/startup_whole.py` runs it.

- Our extraction of xo_core (build/pex/xo_core.spice) with chirp_gen's schematic, C1, C2 and the stated crystal, at the band code 22 with the NRB at 160 fingers.
- The op is the settled state at the band code with `ci_en` and `nrb_en` low. `ci_en` and `nrb_en` rise at 1 us, `ci_en` falls 40 us after and `nrb_en` 230 us after, each a 1 ns edge.
- A 100 ps step limit to 43 us and 500 ps from there to 260 us, with trtol at its default, on the kit's combined models. ngspice keeps one step limit for a transient, so the run is two pieces. The second starts with uic from the node voltages that wrnodev wrote at the end of the first and from the motional current there, given to the crystal's inductor. Out and i_M run on across the seam without a visible step.

`.venv/bin/python runs/startup_whole.py` ran on commit 63869fb with the script and deck uncommitted and no other change to the tree. The first piece took 2449 s of CPU and the second 2216 s, one ngspice thread each, while other simulations shared the machine. `runs/startup_whole.py --read` read the run again with the script of this commit and wrote `runs/startup-whole.csv`.

## Results

Times are from the rise of `ci_en`, and the 90% marks are taken against the power bench's steady state at the same point, 801.4 mV and 3507.7 uA.

| figure | value |
| --- | --- |
| largest 1 us mean of \|i_M\| before t_CI, `im_cross_ua` | 161.9 uA, the mean ending at 23.46 us |
| \|i_M\| over the last 1 us before t_CI, `im_window_ua` | 158.0 uA |
| their ratio, `im_kept` | 0.976 |
| least \|i_M\| after t_CI | 148.1 uA, the mean ending at 45.52 us |
| \|i_M\| first at 1 mA | 82.67 us |
| 90% of the steady current, `t_start_im_us` | 188.07 us |
| 90% of the steady amplitude at Out, `t_start_us` | 197.62 us |
| Out 5 us after the `nrb_en` drop, against the steady amplitude | 0.990 |
| last 2 us, ending at 259 us | Out 793.2 mV, \|i_M\| 3464.3 uA |

During the chirp the sweep passes 19.6 MHz near 35.5 us, where its second harmonic crosses the crystal's frequency. In this run it raised i_M from 149.4 to 160.9 uA within about 2 us. After t_CI the drivers leave `xin` near the bottom rail, and R1 brings it back to the trip point in about 5 us, during which i_M falls from 158 to 148 uA. With the NRB on the growth then runs at a time constant near 19.5 us up to 1 mA and slows as the banks compress. The NRB's drop at 230 us takes Out from its NRB-on level to within 1% of the steady amplitude, with no collapse.

## Against the short form

The startup bench at the same point, with its resolved window, `signoff sim signoff/quickstart_xo.toml startup --corner tt` on the sources of this commit, gave `t_start_us` 197.91 us, `t_start_im_us` 188.98 us and `im_cross_ua` 160.87 uA, within 0.2%, 0.5% and 0.6% of the whole transient. `python3 runs/startup_whole.py --read --short FOLDER` compares the two part by part.

| \|i_M\| | short form | whole transient |
| --- | --- | --- |
| at 30 us, after the crossing | 150.5 uA | 152.1 uA |
| at 39 us, after the second harmonic's crossing | 128.6 uA | 159.4 uA |
| at the hand-over to the ladder, 51.72 us | 181.5 uA | 199.7 uA |
| first at 1 mA | 84.37 us | 82.67 us |
| first at 3 mA | 171.10 us | 172.53 us |
| first at 3198 uA, 90% of the ladder's steady current | 188.98 us | 192.25 us |

- The window agrees up to the second harmonic's crossing, which took current in the short form and gave it in the whole transient. Its phase follows the chirp's whole history, which the short form, starting a few us before the crossing, does not share.
- The re-bias after t_CI takes the same 5 us in both.
- From the hand-over the ladder starts 9% low, which costs it 1.7 us to 1 mA, and then grows about 4% faster than the transient between 2 and 3 mA. The two errors cancel at tt to within 0.2% of t_start, and nothing yet shows that they cancel elsewhere.

## On the sizes of make size

Commit d4b268b carries the sizes of `make size`. `.venv/bin/python runs/startup_whole.py` ran on it alone on a core, with the band code 23, 177 NRB fingers and the same pieces and step limits. The first piece took 1026 s of CPU and the second 905 s, and the script wrote `runs/startup-whole.csv`, which `tests/test_startup_bench.py` now holds the short form to.

| figure | value |
| --- | --- |
| `im_cross_ua`, the mean ending at 23.46 us | 161.6 uA |
| `im_window_ua` | 154.3 uA |
| `im_kept` | 0.955 |
| least \|i_M\| after t_CI | 144.7 uA, the mean ending at 45.55 us |
| \|i_M\| first at 1 mA | 82.57 us |
| `t_start_im_us` | 187.18 us |
| `t_start_us` | 197.78 us |
| Out 5 us after the `nrb_en` drop, against the steady amplitude | 0.993 |
| last 2 us, ending at 259 us | Out 783.2 mV, \|i_M\| 3476.7 uA |

signoff's own startup run at tt in its run of the same commit on eight cores gave `t_start_us` 194.08 us and `t_start_im_us` 184.88 us, 1.9% and 1.2% under the whole transient, and `im_cross_ua` 172.47 uA, 6.7% over it.
