# Chirp bench at the crossings

We ran the chirp bench once on the schematic of chirp_gen at crossings of the specification's ranges that the signoff corners do not reach. The kit's combined library pairs ss and ff with typical passives, and its passive corners with tt, so `runs/crossings_chirp.py` builds a library section for each pairing from the same kit files and runs `benches/chirp.sp` against it. Low passives are the least R_CNT and MIM capacitance, the shortest tau, and high passives the longest.

The table below was printed by `python3 runs/crossings_chirp.py` on the sizes of this commit, one ngspice run a crossing on one core. Figures in MHz, us and MHz/us.

| corner | res, cap | temp | vdd | f_start | t_cross | dfdt | f_end | i_off (uA) | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss | low | -30 | 1.2 | 121.6 | 14.72 | 3.308 | 9.795 | 0.0001692 | 12.4 |
| ss | low | -30 | 1.8 | 204.4 | 19.51 | 3.3 | 11.6 | 0.0002626 | 14.5 |
| ff | low | -30 | 1.8 | 225.1 | 17.52 | 3.676 | 9.385 | 0.0004857 | 28.2 |
| ss | low | 125 | 1.8 | 173.6 | 19.74 | 2.477 | 14.48 | 0.01071 | 13.6 |
| ff | high | 125 | 1.2 | 110.1 | 21.39 | 1.824 | 18.02 | 0.3495 | 7.0 |
| ff | high | 125 | 1.8 | 158.3 | 25.2 | 2.001 | 19.03 | 0.3892 | 12.0 |
| ff | high | -30 | 1.8 | 185.1 | 25.6 | 2.125 | 18.43 | 0.0004857 | 25.4 |
| ss | high | 125 | 1.8 | 151.5 | 28.62 | 1.876 | 24.83 | 0.01071 | 11.1 |
| ss | high | -30 | 1.2 | 108.2 | 20.67 | 2.121 | 17.05 | 0.0001692 | 7.4 |

## What misses

- With low passives and a cold ring the sweep rate at 39.25 MHz is 3.31 MHz/us (ss, 1.2 V), 3.30 MHz/us (ss, 1.8 V) and 3.68 MHz/us (ff, 1.8 V), over the chirp_rate bound of 2.88.
- With high passives, ss, 1.8 V and 125 C the sweep ends at 24.8 MHz, over the chirp_end bound of 19.6. With ff at the same point it ends at 19.0 MHz.

The passive corners alone move tau by about 26% either way. At the signoff corners the rate keeps 2.9% in hand, and chirp_end already fails at one point (`doc/chirp_gen.md`, Open points). No single C_CNT or starve ratio closes both, because a shorter tau raises the rate and a longer one raises the end. The mend is a trim of R_CNT or C_CNT set once per part, which is not built. Both misses are listed in `signoff/pending` as `chirp_gen:crossings`, and no crossing is kept as a corner of our own yet.
