* Linear xo_core whose transconductance follows the trim code, for the band bench's own test:
* 0.1 mS for each unit of the code, from xin to xout. The 1 GOhm bias resistor only gives xin a DC path.
.subckt xo_core xin xout trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 nrb_en vdd vss
bgm xout vss i = 1e-4 * v(xin, vss) * (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4) + 32*v(trim5) + 64*v(trim6) + 128*v(trim7)) / v(vdd)
rbias xin xout 1g
.ends xo_core
