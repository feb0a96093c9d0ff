sleep bench: xo_core supply current with every trim bit and nrb_en low

xdut xin xout vss vss vss vss vss vss vss vss vss vdd vss xo_core
c1 xin vss {xtal_c1}
c2 xout vss {xtal_c2}
c3 xin xout {xtal_c3}

vdd vdd 0 {vdd}
vss vss 0 0

.control
op
let i_sleep_ua = -i(vdd)*1e6
print i_sleep_ua
.endc

.end
