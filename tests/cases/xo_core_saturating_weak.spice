* The core of xo_core_saturating.spice at 0.1 mS, whose |R_N| of about 6.4 Ohm at small
* amplitude never reaches R_M = 10 Ohm, so the power bench finds no steady state.
.subckt xo_core xin xout trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 nrb_en vdd vss
bcore xout vss i = 6u * tanh(v(xin, vss) / 60m)
rsupply vdd vss 10k
rbias xin xout 1g
.ends xo_core
