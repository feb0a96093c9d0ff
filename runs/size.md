# Sizing of xo_core

Written by `spawn-kick size --trials 224 --storage sqlite:///runs/size.db --rank 6 --out build/size/sizing.toml` from the study xo_core in `sqlite:///runs/size.db`. Do not edit; run it again.

## Trials

| trials | feasible | failed | feasible share | CPU of the evaluations |
| --- | --- | --- | --- | --- |
| 224 | 120 | 0 | 54% | 3786 s |

The margins below are against each row's limit raised by the guard that the schematic keeps for the extraction: 1.1 on allowance and allowance_supply, 1.08 on nrb_rn.

## Chosen candidate

Trial 217, rank 6 of the feasible trials by power, with a steady power of 170.2 uW at tt, 1.5 V, 27 C from the short describing-function ladder on the schematic.

| size | trial 0, where the study started | chosen |
| --- | --- | --- |
| xo_core.inverter_n.w | 0.42 | 0.5 |
| xo_core.inverter_n.l | 0.35 | 0.39 |
| xo_core.inverter_p.w | 1.05 | 1.14 |
| xo_core.inverter_p.l | 0.35 | 0.35 |
| xo_core.switch_n.w | 0.42 | 0.46 |
| xo_core.switch_n.l | 0.15 | 0.27 |
| xo_core.switch_p.w | 1.05 | 0.7 |
| xo_core.switch_p.l | 0.35 | 0.38 |
| xo_core.nrb_fingers | 160 | 177 |
| xo_core.r1.body | 67.8 | 68.1 |

Band codes on the schematic, held to the guarded bound: 43, 22, 15.

| row | least margin | at |
| --- | --- | --- |
| allowance | +0.490 | ss, 1.2 V, -30 C |
| allowance_supply | +0.002 | ss, 1.2 V, -30 C |
| nrb_rn | +0.109 | ss, 1.2 V, -30 C |

## Margins at every point

| point | allowance at the default code | NRB-on R_N (Ohm) | least code | allowance at the least code |
| --- | --- | --- | --- | --- |
| tt, 1.2 V, -30 C | 15.897 | -468.7 | 22 | 5.551 |
| tt, 1.35 V, -30 C | 23.654 | -549.3 | 15 | 5.791 |
| tt, 1.5 V, -30 C | 29.948 | -551.8 | 11 | 5.569 |
| tt, 1.65 V, -30 C | 34.754 | -526.0 | 10 | 6.105 |
| tt, 1.8 V, -30 C | 38.319 | -494.8 | 8 | 5.593 |
| tt, 1.2 V, 125 C | 17.536 | -444.6 | 20 | 5.731 |
| tt, 1.35 V, 125 C | 20.927 | -466.4 | 16 | 5.568 |
| tt, 1.5 V, 125 C | 23.877 | -470.8 | 14 | 5.661 |
| tt, 1.65 V, 125 C | 26.424 | -465.8 | 13 | 5.926 |
| tt, 1.8 V, 125 C | 28.607 | -456.5 | 11 | 5.543 |
| ss, 1.2 V, -30 C | 8.195 | -287.4 | 43 | 5.512 |
| ss, 1.35 V, -30 C | 15.996 | -474.2 | 22 | 5.582 |
| ss, 1.5 V, -30 C | 23.177 | -553.2 | 15 | 5.653 |
| ss, 1.65 V, -30 C | 28.765 | -561.7 | 12 | 5.778 |
| ss, 1.8 V, -30 C | 32.921 | -544.8 | 10 | 5.675 |
| ss, 1.2 V, 125 C | 14.163 | -423.4 | 25 | 5.647 |
| ss, 1.35 V, 125 C | 17.627 | -472.5 | 20 | 5.698 |
| ss, 1.5 V, 125 C | 20.621 | -495.9 | 17 | 5.747 |
| ss, 1.65 V, 125 C | 23.183 | -503.3 | 15 | 5.784 |
| ss, 1.8 V, 125 C | 25.366 | -501.9 | 13 | 5.566 |
| ff, 1.2 V, -30 C | 23.354 | -537.2 | 15 | 5.736 |
| ff, 1.35 V, -30 C | 30.157 | -537.8 | 11 | 5.655 |
| ff, 1.5 V, -30 C | 35.483 | -506.4 | 9 | 5.701 |
| ff, 1.65 V, -30 C | 39.481 | -468.8 | 8 | 5.920 |
| ff, 1.8 V, -30 C | 42.380 | -434.5 | 7 | 5.834 |
| ff, 1.2 V, 125 C | 19.689 | -391.9 | 17 | 5.714 |
| ff, 1.35 V, 125 C | 22.980 | -400.2 | 14 | 5.632 |
| ff, 1.5 V, 125 C | 25.855 | -398.2 | 12 | 5.583 |
| ff, 1.65 V, 125 C | 28.349 | -391.0 | 11 | 5.771 |
| ff, 1.8 V, 125 C | 30.486 | -381.8 | 10 | 5.804 |
| tt, 1.5 V, 27 C | 27.870 | -533.0 | 12 | 5.642 |
