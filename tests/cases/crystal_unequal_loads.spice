* The stated crystal's motional arm with unequal loads and a smaller shunt capacitance

* MOTIONAL MODEL AND LOADS
.param xtal_fosc = 39.25meg
.param xtal_lm = 4.0084m
.param xtal_cm = 4.1039f
.param xtal_rm = 10
.param xtal_c3 = 1.5p
.param xtal_c1 = 10p
.param xtal_c2 = 20p

.subckt crystal_39m25 a b im0=0
lm a m1 {xtal_lm} ic={im0}
cm m1 m2 {xtal_cm}
rm m2 m3 {xtal_rm}
vim m3 b 0
c3 a b {xtal_c3}
.ends crystal_39m25
