kit = "sky130A"

[xo_core
default_code = 64
