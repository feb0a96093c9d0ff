* 39.25 MHz crystal and its board, from Table I of the chirp-injection paper

* MOTIONAL MODEL AND LOADS
.param xtal_fosc = 39.25meg
.param xtal_lm = 4.0084m
.param xtal_cm = 4.1039f
.param xtal_rm = 10
.param xtal_c3 = 2p
.param xtal_c1 = 12p
.param xtal_c2 = 12p

* Table I prints C_M as 4.1039 nF; with 4.0084 mH only 4.1039 fF resonates near 39.25 MHz.
* vim carries the motional current i_M, and im0 starts it at a chosen amplitude (needs uic).
.subckt crystal_39m25 a b im0=0
lm a m1 {xtal_lm} ic={im0}
cm m1 m2 {xtal_cm}
rm m2 m3 {xtal_rm}
vim m3 b 0
c3 a b {xtal_c3}
.ends crystal_39m25
