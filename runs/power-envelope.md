# Envelope runs against the power bench at tt

The power bench reads R_N at four fractions of the steady current. As a second method, the envelope bench (`benches/envelope.sp`) starts the stated crystal at 0.8 and 1.2 times the steady current on our extraction of xo_core, with chirp_gen stopped on the pins, and reads how fast the envelope grows or decays. Each rate must lie within a factor of 1.5 of (|R_N| - R_M) / 2 L_M with the power bench's R_N at that fraction. The two envelope runs cost about as much as the power bench itself, so they run once outside CI. `tests/test_power.py` runs the power bench with its probe levels and holds the recorded rates in `runs/power-envelope.csv` to its R_N.

## Run

`.venv/bin/python runs/power_envelope.py` ran on commit b1ab9b4 with uncommitted changes, which were the files that move the envelope runs out of the test, this script among them. It ran in a fresh clone of that commit, so that the record holds the committed benches and none of the edits then open in our shared work tree. The extraction came from `make build` in a clone of commit b4f054b, and no source of the build changed between the two commits. The point was tt, 1.5 V and 27 C at the band code. The power bench ran first, and then the two envelope runs one after the other, each with one ngspice thread on one core while other simulations filled the machine's seven other cores.

The script wrote `runs/power-envelope.csv`. Its first line names the script, the commit and a SHA-256 of `design/sizing.toml`, `cells/xo_core.spice.in`, `cells/chirp_gen.spice.in`, `layout/xo_core.tcl`, `layout/extract_xo_core.tcl`, `signoff/crystal.spice`, `benches/power.sp` and `benches/envelope.sp`, and of the runs' starting fractions and windows. The test fails with "runs/power-envelope.csv is stale: rerun runs/power_envelope.py" when the hash of the current files differs. The record also holds the steady current, and the test fails when the power bench's own lies more than 2% from it, since the runs started at fractions of the recorded one.

| figure | value |
| --- | --- |
| steady \|i_M\| | 3507.68 uA |
| R_N at 80% of it | -28.405 Ohm |
| R_N at 120% of it | 4.593 Ohm |
| CPU of the power bench with its probe levels | 300.9 s |
| CPU of the two envelope runs | 267.4 s |

The same script on commit b4f054b, before the power bench's guesses at the stopped chirp_gen's nodes, gave the same figures to six digits in 190.3 s and 132.2 s of CPU. Other simulations shared the machine in both runs, and the CPU time of the benches moves with them.

## Results

| start | envelope growth | from the power bench's R_N | ratio |
| --- | --- | --- | --- |
| 0.8 of the steady current | 1929.4 1/s | 2295.8 1/s | 0.840 |
| 1.2 of the steady current | -2000.1 1/s | -1820.3 1/s | 1.099 |

The envelope grows below the steady current and decays above it, and both rates lie well inside the factor of 1.5. It grows 16% slower than the power bench's R_N gives at 80% and decays 10% faster at 120%. Read back through R_N = -R_M - 2 L_M times the rate, the runs give -25.47 Ohm at 80% and 6.03 Ohm at 120%, so in both the core gives less than the power bench says, by 2.9 Ohm and 1.4 Ohm.
