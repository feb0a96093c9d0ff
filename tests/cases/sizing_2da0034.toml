# First sizing of xo_core from equation (2), before spawn-kick size exists.
# Widths and lengths in um. A finger count multiplies the finger width.

kit = "sky130A"

[xo_core]
default_code = 64
nrb_fingers = 128

# Codes of the 2da0034 sizes, which were published for 1.2, 1.5 and 1.8 V, as bands about those supplies.
[xo_core.bands]
edges = [1.2, 1.35, 1.65, 1.8]
codes = [41, 14, 11]

# INV1 BANK
# Segment k is enabled by trim bit k and has fingers[k] unit fingers of each device.
[xo_core.bank]
fingers = [1, 2, 4, 8, 16, 32, 64, 128]

[xo_core.inverter_n]
model = "nfet_01v8_lvt"
w = 0.42
l = 0.35

[xo_core.inverter_p]
model = "pfet_01v8_lvt"
w = 1.05
l = 0.35

[xo_core.switch_n]
model = "nfet_01v8_lvt"
w = 0.42
l = 0.15

[xo_core.switch_p]
model = "pfet_01v8_lvt"
w = 1.05
l = 0.35

# CONTROL COMPLEMENTS
[xo_core.logic_n]
model = "nfet_01v8"
w = 0.42
l = 0.15

[xo_core.logic_p]
model = "pfet_01v8"
w = 0.84
l = 0.15

# RESISTORS
# R1 is folded into equal segments in series, near 500 kOhm in all.
[xo_core.r1]
model = "res_xhigh_po_0p35"
w = 0.35
l = 11.3
segments = 6

# R2 is the paper's 10 Ohm series resistor at the bank output.
[xo_core.r2]
model = "res_generic_po"
w = 8.0
l = 1.65
