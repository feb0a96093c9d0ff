precharge bench: chirp_gen with ci_en low recharging C_CNT from a discharged V_CNT

* C_CNT starts empty, as at power-up, which is deeper than the V_CNT that any chirp leaves at 40 us.
.ic v(xdut.vcnt)=0

xdut vss inj_p inj_n vdd vss chirp_gen

* CRYSTAL PINS
c1 inj_n vss {xtal_c1}
c2 inj_p vss {xtal_c2}
c3 inj_n inj_p {xtal_c3}
rbias_n inj_n mid 500k
rbias_p inj_p mid 500k
vmid mid 0 {vdd/2}

vdd vdd 0 {vdd}
vss vss 0 0

* PRECHARGE TIME
* V_CNT within 1% of the rail starts the sweep within about 0.2 us of where a full precharge does.
.csparam rail={vdd}
.control
tran 1n 20u
let mark = 0.99 * rail
meas tran t_precharge when v(xdut.vcnt)=$&mark rise=1
let t_precharge_us = t_precharge * 1e6
print t_precharge_us
.endc

.end
