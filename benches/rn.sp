rn bench: xo_core small-signal impedance across the crystal pins at xtal_fosc, default and band codes, chirp_gen stopped

* TRIM CODES
.include ../build/spice/xo_core_code.spice

* Each copy of the core carries chirp_gen with ci_en low, whose drivers load the pins and
* whose leakage moves their bias.

* NRB OFF
xoff xin_off xout_off trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 vss vdd vss xo_core
xchirp_off vss xout_off xin_off vdd vss chirp_gen
c1_off xin_off vss {xtal_c1}
c2_off xout_off vss {xtal_c2}
c3_off xin_off xout_off {xtal_c3}
iprobe_off xin_off xout_off dc 0 ac 1

* NRB ON
xon xin_on xout_on trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 vdd vdd vss xo_core
xchirp_on vss xout_on xin_on vdd vss chirp_gen
c1_on xin_on vss {xtal_c1}
c2_on xout_on vss {xtal_c2}
c3_on xin_on xout_on {xtal_c3}
iprobe_on xin_on xout_on dc 0 ac 1

* BAND CODES, NRB OFF
* Inside a band both copies run its code. On an edge between two bands the low copy runs the code of
* the band below and the high copy that of the band above, so both codes are held at the edge.
xlow xin_low xout_low ltrim0 ltrim1 ltrim2 ltrim3 ltrim4 ltrim5 ltrim6 ltrim7 vss vdd vss xo_core
xchirp_low vss xout_low xin_low vdd vss chirp_gen
c1_low xin_low vss {xtal_c1}
c2_low xout_low vss {xtal_c2}
c3_low xin_low xout_low {xtal_c3}
iprobe_low xin_low xout_low dc 0 ac 1

xhigh xin_high xout_high htrim0 htrim1 htrim2 htrim3 htrim4 htrim5 htrim6 htrim7 vss vdd vss xo_core
xchirp_high vss xout_high xin_high vdd vss chirp_gen
c1_high xin_high vss {xtal_c1}
c2_high xout_high vss {xtal_c2}
c3_high xin_high xout_high {xtal_c3}
iprobe_high xin_high xout_high dc 0 ac 1

* With chirp_gen on the pins the op's first Newton pass can overflow, which ngspice prints as an
* error, and gmin stepping from the start found pins beyond the rails on signoff's extraction.
* A guess at mid-supply keeps plain Newton near the self-biased point.
.nodeset v(xin_off)={vdd/2} v(xout_off)={vdd/2} v(xin_on)={vdd/2} v(xout_on)={vdd/2}
+ v(xin_low)={vdd/2} v(xout_low)={vdd/2} v(xin_high)={vdd/2} v(xout_high)={vdd/2}
* The guess also puts each node that ci_en low holds at a rail in the stopped chirp_gen near that rail,
* at 0 V or at 1.5 V, the middle of the supply range. From the pins alone, plain Newton wandered in its
* drivers and bias chain and ran out of its 100 iterations at one point in six, and the source
* stepping after it overflowed in R1's model at ss, 1.65 V, 85 C. The guess is a number and not vdd,
* because ngspice stops the run on a nodeset taken from a parameter where a stub cell lacks the node.
.nodeset v(xchirp_off.en_b)=1.5 v(xchirp_off.vcnt)=1.5 v(xchirp_off.rc1)=1.5 v(xchirp_off.rc2)=1.5
+ v(xchirp_off.rc3)=1.5 v(xchirp_off.rx)=1.5 v(xchirp_off.ry)=1.5 v(xchirp_off.n0)=1.5 v(xchirp_off.n1)=0
+ v(xchirp_off.n2)=1.5 v(xchirp_off.n3)=0 v(xchirp_off.n4)=1.5 v(xchirp_off.b1)=0 v(xchirp_off.dp)=1.5
+ v(xchirp_off.dn)=0 v(xchirp_off.xdp.pg1)=1.5 v(xchirp_off.xdp.pg2)=0 v(xchirp_off.xdp.pg)=1.5
+ v(xchirp_off.xdp.ng1)=0 v(xchirp_off.xdp.ng2)=1.5 v(xchirp_off.xdp.ng)=0 v(xchirp_off.xdn.pg1)=1.5
+ v(xchirp_off.xdn.pg2)=0 v(xchirp_off.xdn.pg)=1.5 v(xchirp_off.xdn.ng1)=0 v(xchirp_off.xdn.ng2)=1.5
+ v(xchirp_off.xdn.ng)=0
.nodeset v(xchirp_on.en_b)=1.5 v(xchirp_on.vcnt)=1.5 v(xchirp_on.rc1)=1.5 v(xchirp_on.rc2)=1.5
+ v(xchirp_on.rc3)=1.5 v(xchirp_on.rx)=1.5 v(xchirp_on.ry)=1.5 v(xchirp_on.n0)=1.5 v(xchirp_on.n1)=0
+ v(xchirp_on.n2)=1.5 v(xchirp_on.n3)=0 v(xchirp_on.n4)=1.5 v(xchirp_on.b1)=0 v(xchirp_on.dp)=1.5
+ v(xchirp_on.dn)=0 v(xchirp_on.xdp.pg1)=1.5 v(xchirp_on.xdp.pg2)=0 v(xchirp_on.xdp.pg)=1.5
+ v(xchirp_on.xdp.ng1)=0 v(xchirp_on.xdp.ng2)=1.5 v(xchirp_on.xdp.ng)=0 v(xchirp_on.xdn.pg1)=1.5
+ v(xchirp_on.xdn.pg2)=0 v(xchirp_on.xdn.pg)=1.5 v(xchirp_on.xdn.ng1)=0 v(xchirp_on.xdn.ng2)=1.5
+ v(xchirp_on.xdn.ng)=0
.nodeset v(xchirp_low.en_b)=1.5 v(xchirp_low.vcnt)=1.5 v(xchirp_low.rc1)=1.5 v(xchirp_low.rc2)=1.5
+ v(xchirp_low.rc3)=1.5 v(xchirp_low.rx)=1.5 v(xchirp_low.ry)=1.5 v(xchirp_low.n0)=1.5 v(xchirp_low.n1)=0
+ v(xchirp_low.n2)=1.5 v(xchirp_low.n3)=0 v(xchirp_low.n4)=1.5 v(xchirp_low.b1)=0 v(xchirp_low.dp)=1.5
+ v(xchirp_low.dn)=0 v(xchirp_low.xdp.pg1)=1.5 v(xchirp_low.xdp.pg2)=0 v(xchirp_low.xdp.pg)=1.5
+ v(xchirp_low.xdp.ng1)=0 v(xchirp_low.xdp.ng2)=1.5 v(xchirp_low.xdp.ng)=0 v(xchirp_low.xdn.pg1)=1.5
+ v(xchirp_low.xdn.pg2)=0 v(xchirp_low.xdn.pg)=1.5 v(xchirp_low.xdn.ng1)=0 v(xchirp_low.xdn.ng2)=1.5
+ v(xchirp_low.xdn.ng)=0
.nodeset v(xchirp_high.en_b)=1.5 v(xchirp_high.vcnt)=1.5 v(xchirp_high.rc1)=1.5 v(xchirp_high.rc2)=1.5
+ v(xchirp_high.rc3)=1.5 v(xchirp_high.rx)=1.5 v(xchirp_high.ry)=1.5 v(xchirp_high.n0)=1.5 v(xchirp_high.n1)=0
+ v(xchirp_high.n2)=1.5 v(xchirp_high.n3)=0 v(xchirp_high.n4)=1.5 v(xchirp_high.b1)=0 v(xchirp_high.dp)=1.5
+ v(xchirp_high.dn)=0 v(xchirp_high.xdp.pg1)=1.5 v(xchirp_high.xdp.pg2)=0 v(xchirp_high.xdp.pg)=1.5
+ v(xchirp_high.xdp.ng1)=0 v(xchirp_high.xdp.ng2)=1.5 v(xchirp_high.xdp.ng)=0 v(xchirp_high.xdn.pg1)=1.5
+ v(xchirp_high.xdn.pg2)=0 v(xchirp_high.xdn.pg)=1.5 v(xchirp_high.xdn.ng1)=0 v(xchirp_high.xdn.ng2)=1.5
+ v(xchirp_high.xdn.ng)=0
* Dynamic gmin stepping ended on a false op at tt, 1.65 V, -30 C on the extraction with its inner wiring
* nodes eliminated, with xin at -0.63 V, xout above the rail and milliamps of unbalanced current at
* the pins. Without it, a point where plain Newton fails goes on to source stepping.
.option gminsteps=0

* SUPPLY AND TRIM
vdd vdd 0 {vdd}
vss vss 0 0
vtrim0 trim0 0 {vdd*trim_default0}
vtrim1 trim1 0 {vdd*trim_default1}
vtrim2 trim2 0 {vdd*trim_default2}
vtrim3 trim3 0 {vdd*trim_default3}
vtrim4 trim4 0 {vdd*trim_default4}
vtrim5 trim5 0 {vdd*trim_default5}
vtrim6 trim6 0 {vdd*trim_default6}
vtrim7 trim7 0 {vdd*trim_default7}
vltrim0 ltrim0 0 {vdd*trim_low0}
vltrim1 ltrim1 0 {vdd*trim_low1}
vltrim2 ltrim2 0 {vdd*trim_low2}
vltrim3 ltrim3 0 {vdd*trim_low3}
vltrim4 ltrim4 0 {vdd*trim_low4}
vltrim5 ltrim5 0 {vdd*trim_low5}
vltrim6 ltrim6 0 {vdd*trim_low6}
vltrim7 ltrim7 0 {vdd*trim_low7}
vhtrim0 htrim0 0 {vdd*trim_high0}
vhtrim1 htrim1 0 {vdd*trim_high1}
vhtrim2 htrim2 0 {vdd*trim_high2}
vhtrim3 htrim3 0 {vdd*trim_high3}
vhtrim4 htrim4 0 {vdd*trim_high4}
vhtrim5 htrim5 0 {vdd*trim_high5}
vhtrim6 htrim6 0 {vdd*trim_high6}
vhtrim7 htrim7 0 {vdd*trim_high7}

* The probe pushes 1 A into xout and draws it from xin, so v(xout) - v(xin) is the impedance.
ez_off z_off 0 xout_off xin_off 1
ez_on z_on 0 xout_on xin_on 1
ez_low z_low 0 xout_low xin_low 1
ez_high z_high 0 xout_high xin_high 1
* Three points, since a measure at the only point of a sweep is out of its interval.
.ac lin 3 {0.999*xtal_fosc} {1.001*xtal_fosc}
.save all
.meas ac rn_ohm find vr(z_off) at={xtal_fosc}
.meas ac rn_nrb_ohm find vr(z_on) at={xtal_fosc}
.meas ac xn_ohm find vi(z_off) at={xtal_fosc}
.meas ac rn_low_ohm find vr(z_low) at={xtal_fosc}
.meas ac rn_high_ohm find vr(z_high) at={xtal_fosc}
.meas ac allowance param='-rn_ohm/xtal_rm'
.meas ac allowance_low param='-rn_low_ohm/xtal_rm'
.meas ac allowance_high param='-rn_high_ohm/xtal_rm'
.meas ac allowance_supply param='min(allowance_low, allowance_high)'
* |R_N| with the NRB on, positive where the core gives energy, for the NRB row's min.
.meas ac rn_nrb_abs_ohm param='-rn_nrb_ohm'

.end
