* Linear xo_core with a weight of its own for each trim bit, for the trim bench's own test:
* 0.1 mS for each unit of weight that the code enables, from xin to xout. The weights are those of a
* correct bank, and a test writes a copy with others. The 1 GOhm resistors only give xin and xout a DC path.
.param bank_weight0=1 bank_weight1=2 bank_weight2=4 bank_weight3=8
+ bank_weight4=16 bank_weight5=32 bank_weight6=64 bank_weight7=128
.subckt xo_core xin xout trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 nrb_en vdd vss
bgm xout vss i = 1e-4 * v(xin, vss) * (bank_weight0*v(trim0) + bank_weight1*v(trim1) + bank_weight2*v(trim2)
+ + bank_weight3*v(trim3) + bank_weight4*v(trim4) + bank_weight5*v(trim5) + bank_weight6*v(trim6)
+ + bank_weight7*v(trim7)) / v(vdd)
rbias xin xout 1g
rout xout vss 1g
.ends xo_core
