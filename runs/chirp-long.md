# Chirp bench's long form at tt

The chirp bench's long form is a 40.5 us transient of chirp_gen's schematic with the ring running from ci_en rising at t = 0, into the stated loads with 500 kOhm to mid-supply on each pin. It costs about ten times the short form (`benches/chirp.sp`), so it runs once outside CI and `tests/test_chirp_bench.py` holds the short form to its record in `runs/chirp-long.csv`. The deck and the readers of the ring, `LONG_FORM`, `crossing_time` and `sweep_rate`, are in `spawn_kick/chirp.py`, and the script and the test share them.

## Run

`.venv/bin/python runs/chirp_long.py` ran on commit b4f054b with uncommitted changes, which were the files that move the long form out of the test, this script among them. It ran in a fresh clone of that commit, so that the record holds the committed sources and none of the edits then open in our shared work tree. The point was tt, 1.5 V and 27 C, with one ngspice thread on one core while other simulations shared the machine.

The script wrote `runs/chirp-long.csv`. Its first line names the script, the commit and a SHA-256 of the sources that the long form reads, which are the kit and chirp_gen's entries in `design/sizing.toml`, `cells/chirp_gen.spice.in`, `signoff/crystal.spice` and the deck text. The test recomputes the hash and fails with "runs/chirp-long.csv is stale: rerun runs/chirp_long.py" when it differs. A change to xo_core's sizes leaves the record current.

| figure | long form | short form |
| --- | --- | --- |
| t_cross | 22.069 us | 21.175 us |
| V_CNT at 40 us | 0.4777 V | 0.4736 V |
| dfdt at the crossing | 2.363 MHz/us | 2.255 MHz/us |
| CPU | 196.1 s | 19.3 s |

The short form's figures are those that the test printed on commit b4f054b, before the change, with the long form inline. That long form gave the same three figures in 190.6 s of CPU.

## Against the short form

The short form's V_CNT at 40 us lies 0.9% under the long form's, inside the test's 3%. Its rate lies 4.6% under, inside the 10% that the rate test allows. Its crossing comes 4.1% early, over the 3% that the plan sets, and `test_long_form_crossing` stays a strict xfail with that reason. The figures agree with those that `doc/chirp_gen.md` gives for the long form at tt.
