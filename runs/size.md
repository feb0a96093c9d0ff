# Sizing of xo_core

Written by `spawn-kick size --trials 224 --storage sqlite:///runs/size.db` from the study xo_core in `sqlite:///runs/size.db`. Do not edit; run it again.

## Trials

| trials | feasible | failed | feasible share | CPU of the evaluations |
| --- | --- | --- | --- | --- |
| 224 | 120 | 0 | 54% | 3786 s |

The margins below are against each row's limit raised by the guard that the schematic keeps for the extraction: 1.1 on allowance and allowance_supply, 1.08 on nrb_rn.

## Best candidate

Trial 190, with a steady power of 167.3 uW at tt, 1.5 V, 27 C from the short describing-function ladder on the schematic.

| size | hand | best |
| --- | --- | --- |
| xo_core.inverter_n.w | 0.42 | 0.54 |
| xo_core.inverter_n.l | 0.35 | 0.41 |
| xo_core.inverter_p.w | 1.05 | 1.13 |
| xo_core.inverter_p.l | 0.35 | 0.35 |
| xo_core.switch_n.w | 0.42 | 0.43 |
| xo_core.switch_n.l | 0.15 | 0.24 |
| xo_core.switch_p.w | 1.05 | 0.61 |
| xo_core.switch_p.l | 0.35 | 0.4 |
| xo_core.nrb_fingers | 160 | 160 |
| xo_core.r1.body | 67.8 | 67.75 |

Band codes 44, 22, 15.

| row | least margin | at |
| --- | --- | --- |
| allowance | +0.484 | ss, 1.2 V, -30 C |
| allowance_supply | +0.000 | ss, 1.35 V, -30 C |
| nrb_rn | +0.037 | ss, 1.2 V, -30 C |

## Margins at every point

| point | allowance at the default code | NRB-on R_N (Ohm) | least code | allowance at the least code |
| --- | --- | --- | --- | --- |
| tt, 1.2 V, -30 C | 15.614 | -445.8 | 23 | 5.695 |
| tt, 1.35 V, -30 C | 23.251 | -541.2 | 15 | 5.677 |
| tt, 1.5 V, -30 C | 29.516 | -560.0 | 12 | 5.960 |
| tt, 1.65 V, -30 C | 34.344 | -545.4 | 10 | 5.991 |
| tt, 1.8 V, -30 C | 37.958 | -521.2 | 9 | 6.175 |
| tt, 1.2 V, 125 C | 17.249 | -435.6 | 20 | 5.602 |
| tt, 1.35 V, 125 C | 20.663 | -466.4 | 17 | 5.796 |
| tt, 1.5 V, 125 C | 23.632 | -478.7 | 14 | 5.560 |
| tt, 1.65 V, 125 C | 26.191 | -480.1 | 13 | 5.824 |
| tt, 1.8 V, 125 C | 28.379 | -475.7 | 12 | 5.930 |
| ss, 1.2 V, -30 C | 8.162 | -268.9 | 44 | 5.618 |
| ss, 1.35 V, -30 C | 15.778 | -451.9 | 22 | 5.502 |
| ss, 1.5 V, -30 C | 22.816 | -543.6 | 15 | 5.552 |
| ss, 1.65 V, -30 C | 28.343 | -566.8 | 12 | 5.669 |
| ss, 1.8 V, -30 C | 32.485 | -560.8 | 10 | 5.565 |
| ss, 1.2 V, 125 C | 13.890 | -402.4 | 25 | 5.519 |
| ss, 1.35 V, 125 C | 17.342 | -458.0 | 20 | 5.584 |
| ss, 1.5 V, 125 C | 20.332 | -489.2 | 17 | 5.642 |
| ss, 1.65 V, 125 C | 22.887 | -503.9 | 15 | 5.682 |
| ss, 1.8 V, 125 C | 25.053 | -508.7 | 14 | 5.883 |
| ff, 1.2 V, -30 C | 22.902 | -529.8 | 15 | 5.603 |
| ff, 1.35 V, -30 C | 29.707 | -548.0 | 11 | 5.535 |
| ff, 1.5 V, -30 C | 35.097 | -528.1 | 9 | 5.588 |
| ff, 1.65 V, -30 C | 39.190 | -496.9 | 8 | 5.807 |
| ff, 1.8 V, -30 C | 42.198 | -466.0 | 7 | 5.724 |
| ff, 1.2 V, 125 C | 19.536 | -400.7 | 17 | 5.649 |
| ff, 1.35 V, 125 C | 22.877 | -416.0 | 14 | 5.575 |
| ff, 1.5 V, 125 C | 25.796 | -419.3 | 12 | 5.527 |
| ff, 1.65 V, 125 C | 28.323 | -416.0 | 11 | 5.707 |
| ff, 1.8 V, 125 C | 30.491 | -409.4 | 10 | 5.731 |
| tt, 1.5 V, 27 C | 27.473 | -539.8 | 12 | 5.526 |
