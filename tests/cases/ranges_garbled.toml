nrb_fingers = [64, 480

[xo_core.inverter_n]
w = [0.42, 2.0]
