# Chirp bench at the crossings

We ran the chirp bench once on the schematic of chirp_gen at crossings of the specification's ranges that the signoff corners do not reach. The kit's combined library pairs ss and ff with typical passives, and its passive corners with tt, so `runs/crossings_chirp.py` builds a library section for each pairing from the same kit files and runs `benches/chirp.sp` against it. Low passives are the least R_CNT and MIM capacitance, the shortest tau, and high passives the longest.

The table below was printed by `python3 runs/crossings_chirp.py` on the sizes of this commit, one ngspice run a crossing on one core. Figures in MHz, us and MHz/us.

| corner | res, cap | temp | vdd | f_start | t_cross | dfdt | f_end | i_off (uA) | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss | low | -30 | 1.2 | 121.3 | 14.97 | 2.054 | 9.952 | 0.0001709 | 11.9 |
| ss | low | -30 | 1.8 | 204.2 | 19.58 | 3.296 | 11.82 | 0.0002644 | 13.4 |
| ff | low | -30 | 1.8 | 202.4 | 17.67 | 3.645 | 9.566 | 0.0006352 | 30.5 |
| ss | low | 125 | 1.8 | 175.3 | 19.93 | 2.699 | 14.75 | 0.01108 | 12.8 |
| ff | high | 125 | 1.2 | 111 | 21.62 | 1.851 | 18.34 | 0.3502 | 9.0 |
| ff | high | 125 | 1.8 | 166.6 | 25.43 | 1.856 | 19.5 | 0.3902 | 12.4 |
| ff | high | -30 | 1.8 | 184.4 | 25.88 | 2.239 | 18.7 | 0.0006352 | 23.3 |
| ss | high | 125 | 1.8 | 153.8 | 28.91 | 1.821 | 25.08 | 0.01108 | 11.5 |
| ss | high | -30 | 1.2 | 109.3 | 20.91 | 2.118 | 17.33 | 0.0001709 | 8.1 |

## What misses

- With low passives and a cold ring at 1.8 V the sweep rate at 39.25 MHz is 3.30 MHz/us (ss) and 3.65 MHz/us (ff), over the chirp_rate bound of 2.88.
- With high passives, ss, 1.8 V and 125 C the sweep ends at 25.1 MHz, over the chirp_end bound of 19.6. With ff at the same point it ends at 19.5 MHz.

The passive corners alone move tau by about 26% either way, while the design meets both bounds at the signoff corners with margins of 2.8% on the rate and 1.8% on the end. No single C_CNT or starve ratio closes both, because a shorter tau raises the rate and a longer one raises the end. The mend is a trim of R_CNT or C_CNT set once per part, which is not built. Both misses are listed in `signoff/pending` as `chirp_gen:crossings`, and no crossing is kept as a corner of our own yet.
