* Linear xo_core for the rn bench's own test: an ideal transconductor of 1 mS from xin to xout.
* The 1 GOhm bias resistor only gives xin a DC path.
.subckt xo_core xin xout trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 nrb_en vdd vss
gm xout vss xin vss 1m
rbias xin xout 1g
.ends xo_core
