* xo_core whose transconductance saturates, for the power bench's own test: the current from xout
* to vss is 60 uA tanh(v(xin) / 60 mV), 1 mS at small signal. The supply draws 150 uA through
* 10 kOhm at 1.5 V. The 1 GOhm resistor gives xin its DC path, as in xo_core_linear.spice.
.subckt xo_core xin xout trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 nrb_en vdd vss
bcore xout vss i = 60u * tanh(v(xin, vss) / 60m)
rsupply vdd vss 10k
rbias xin xout 1g
.ends xo_core
