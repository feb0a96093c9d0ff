rn bench: xo_core small-signal impedance across the crystal pins at xtal_fosc, default and per-supply codes, chirp_gen stopped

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

* PER-SUPPLY CODE, NRB OFF
xsupply xin_supply xout_supply strim0 strim1 strim2 strim3 strim4 strim5 strim6 strim7 vss vdd vss xo_core
xchirp_supply vss xout_supply xin_supply vdd vss chirp_gen
c1_supply xin_supply vss {xtal_c1}
c2_supply xout_supply vss {xtal_c2}
c3_supply xin_supply xout_supply {xtal_c3}
iprobe_supply xin_supply xout_supply dc 0 ac 1

* With chirp_gen on the pins the op's first Newton pass can overflow, which ngspice prints as an
* error, and gmin stepping from the start found pins beyond the rails on signoff's extraction.
* A guess at mid-supply keeps plain Newton near the self-biased point.
.nodeset v(xin_off)={vdd/2} v(xout_off)={vdd/2} v(xin_on)={vdd/2} v(xout_on)={vdd/2} v(xin_supply)={vdd/2} v(xout_supply)={vdd/2}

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
vstrim0 strim0 0 {vdd*trim_supply0}
vstrim1 strim1 0 {vdd*trim_supply1}
vstrim2 strim2 0 {vdd*trim_supply2}
vstrim3 strim3 0 {vdd*trim_supply3}
vstrim4 strim4 0 {vdd*trim_supply4}
vstrim5 strim5 0 {vdd*trim_supply5}
vstrim6 strim6 0 {vdd*trim_supply6}
vstrim7 strim7 0 {vdd*trim_supply7}

* The probe pushes 1 A into xout and draws it from xin, so v(xout) - v(xin) is the impedance.
ez_off z_off 0 xout_off xin_off 1
ez_on z_on 0 xout_on xin_on 1
ez_supply z_supply 0 xout_supply xin_supply 1
* Three points, since a measure at the only point of a sweep is out of its interval.
.ac lin 3 {0.999*xtal_fosc} {1.001*xtal_fosc}
.save all
.meas ac rn_ohm find vr(z_off) at={xtal_fosc}
.meas ac rn_nrb_ohm find vr(z_on) at={xtal_fosc}
.meas ac xn_ohm find vi(z_off) at={xtal_fosc}
.meas ac rn_supply_ohm find vr(z_supply) at={xtal_fosc}
.meas ac allowance param='-rn_ohm/xtal_rm'
.meas ac allowance_supply param='-rn_supply_ohm/xtal_rm'

.end
