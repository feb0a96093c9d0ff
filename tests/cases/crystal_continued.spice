* The 39.25 MHz crystal written with continuation lines, upper case and trailing comments

.PARAM xtal_fosc=39.25MEG xtal_lm = 4.0084m $ motional inductance
+ xtal_cm=4.1039F
* the loads follow the motional arm
+ xtal_rm = 10 ; motional resistance
.Param xtal_c1 = 12p xtal_c2 = 12p
+ XTAL_C3 = 2p

.subckt crystal_39m25 a b im0=0
c3 a b {xtal_c3}
.ends crystal_39m25
