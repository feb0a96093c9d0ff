* Linear xo_core of 0.1 mS a code unit whose operating point has no solution at code 128 alone, for
* the trim bench's test of a missing figure. The root's argument is negative only with trim7 high and
* trim0 to trim6 low, so the analysis of every other code runs.
.subckt xo_core xin xout trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 nrb_en vdd vss
bgm xout vss i = 1e-4 * v(xin, vss) * (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4) + 32*v(trim5)
+ + 64*v(trim6) + 128*v(trim7)) / v(vdd)
bfail fail vss v = sqrt(1 + v(trim0) + v(trim1) + v(trim2) + v(trim3) + v(trim4) + v(trim5) + v(trim6) - v(trim7))
rfail fail vss 1k
rbias xin xout 1g
rout xout vss 1g
.ends xo_core
