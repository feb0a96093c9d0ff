chirp bench: chirp_gen frequency and sweep rate from short transients started at a set V_CNT

* Each transient starts with ci_en high, V_CNT held at vstart by .ic and the ring kicked out of its
* balance point, so the first edge comes at once. One period gives the frequency and the change of
* V_CNT over it gives dV/dt at that voltage.
.param vstart = {vdd}
.param enable = {vdd}
.ic v(xdut.vcnt)={vstart} v(xdut.n0)=0 v(xdut.n1)={vdd} v(xdut.n2)=0

xdut ci_en inj_p inj_n vdd vss chirp_gen

* CRYSTAL PINS
* C1, C2 and C3 load the drivers as the crystal pins do. R1's 500 kOhm holds each pin at the
* core's bias, so the standby current includes the drivers' leakage into the pins.
c1 inj_n vss {xtal_c1}
c2 inj_p vss {xtal_c2}
c3 inj_n inj_p {xtal_c3}
rbias_n inj_n mid 500k
rbias_p inj_p mid 500k
vmid mid 0 {vdd/2}

vdd vdd 0 {vdd}
vss vss 0 0
ven ci_en 0 {enable}

.control
set target = 39.25
set window = 40

* STANDBY
alterparam enable = 0
reset
op
let i_off_ua = -i(vdd)*1e6
print i_off_ua

* Vectors that outlive each run's plot live in the const plot.
let supply_op = v(vdd)
set supply_value = "$&supply_op"
setplot const
let supply = $supply_value
let half = supply/2
let ta = -1
let tb = -1
let va = 0
let vb = 0
let ts = 0
let vk = 0
let tstop = 0
let fk = 0
let sk = 0
let found = 0
let hi = 0
let lo = 0
let fhi = 0
let flo = 0
let shi = 0
let slo = 0
let step = 0
let v_cross_v = 0
let s_cross = 0
let dfdt_mhz_us = 0
let t_cross_us = 0
let g = 0
let u = 0
let dv = 0
let s1 = 0
let s2 = 0
let end_k = 0
let dt = 0
let v_cnt_40_v = 0
let fguess = 0
let f_end_mhz = 0
let tries = 0
let f_start_mhz = 0
let points = 0
let k = 0
alterparam enable = $&supply

* GRID
* V_CNT from vdd downwards. Each point prints its frequency (0 where the ring gave no whole period
* in the run) and -dV/dt in V/us.
let fractions = vector(10)
let fractions[0] = 1
let fractions[1] = 0.8
let fractions[2] = 0.65
let fractions[3] = 0.54
let fractions[4] = 0.46
let fractions[5] = 0.4
let fractions[6] = 0.355
let fractions[7] = 0.32
let fractions[8] = 0.29
let fractions[9] = 0.265
let gv = fractions*0
let gf = fractions*0
let gs = fractions*0
let gt = fractions*0
let gg = fractions*0
let points = 0
let fguess = 80
let k = 0
while k < 10
  let vk = supply*fractions[k]
  let tstop = 10e-9 + 3.5/(0.6*fguess*1e6)
  if tstop > 2e-6
    let tstop = 2e-6
  end
  alterparam vstart = $&vk
  reset
  tran 0.5n $&tstop
  let ta = -1
  let tb = -1
  meas tran ta when v(inj_p)=$&half rise=2
  meas tran tb when v(inj_p)=$&half rise=3
  let gv[k] = vk
  if tb > 0
    meas tran va find v(xdut.vcnt) at=$&ta
    meas tran vb find v(xdut.vcnt) at=$&tb
    let gf[k] = 1e-6/(tb - ta)
    let gs[k] = (va - vb)/(tb - ta)*1e-6
    let fguess = gf[k]
  else
    let ts = tstop - 5e-9
    meas tran va find v(xdut.vcnt) at=5e-9
    meas tran vb find v(xdut.vcnt) at=$&ts
    let gs[k] = (va - vb)/(ts - 5e-9)*1e-6
  end
  let fk = gf[k]
  let sk = gs[k]
  echo "grid $&k vcnt = $&vk f_mhz = $&fk slope_v_us = $&sk"
  let points = k + 1
  if gs[k] < 1e-3
    let k = 10
  end
  let k = k + 1
end

* SWEEP TIME
* Between grid points the slope is taken as exponential in V_CNT, which the RC discharge into the
* mirror diode follows, and the time integrates dt = dV / (dV/dt) from vdd down.
let k = 1
while k < points
  let s1 = gs[k-1]
  let s2 = gs[k]
  let dv = gv[k-1] - gv[k]
  let g = 0
  if s2 > 0
    let g = ln(s1/s2)/dv
  end
  if abs(g) < 1e-6
    let gt[k] = gt[k-1] + dv/s1
  else
    let gt[k] = gt[k-1] + (exp(g*dv) - 1)/(g*s1)
  end
  let gg[k] = g
  let k = k + 1
end

* CROSSING
* The bisection runs over two periods, since one period after the kick scatters by a few percent.
* The slope of ln f against V_CNT comes from the grid interval around the crossing.
let found = 0
let k = 1
while k < points
  if found = 0
    if gf[k] < $target
      if gf[k-1] >= $target
        let found = k
      end
    end
  end
  let k = k + 1
end
if found > 0
  let hi = gv[found-1]
  let lo = gv[found]
  let fhi = gf[found-1]
  let flo = gf[found]
  let shi = gs[found-1]
  let slo = gs[found]
  let step = 0
  while step < 3
    let vk = (hi + lo)/2
    let tstop = 10e-9 + 5/(0.6*$target*1e6)
    alterparam vstart = $&vk
    reset
    tran 0.25n $&tstop
    let ta = -1
    let tb = -1
    meas tran ta when v(inj_p)=$&half rise=2
    meas tran tb when v(inj_p)=$&half rise=4
    let fk = 0
    if tb > 0
      meas tran va find v(xdut.vcnt) at=$&ta
      meas tran vb find v(xdut.vcnt) at=$&tb
      let fk = 2e-6/(tb - ta)
      let sk = (va - vb)/(tb - ta)*1e-6
    end
    if fk >= $target
      let hi = vk
      let fhi = fk
      let shi = sk
    else
      let lo = vk
      let flo = fk
      if fk > 0
        let slo = sk
      end
    end
    echo "bisect $&step vcnt = $&vk f_mhz = $&fk"
    let step = step + 1
  end
  if flo > 0
    let v_cross_v = lo + (hi - lo)*ln($target/flo)/ln(fhi/flo)
  else
    let v_cross_v = lo + (hi - lo)*($target - flo)/(fhi - flo)
  end
  let s_cross = shi*exp(ln(slo/shi)*(hi - v_cross_v)/(hi - lo))
  let dfdt_mhz_us = $target*ln(gf[found-1]/gf[found])/(gv[found-1] - gv[found])*s_cross
  if gf[found] = 0
    let dfdt_mhz_us = (gf[found-1] - $target)/(gv[found-1] - v_cross_v)*s_cross
  end
  let g = gg[found]
  let u = gv[found-1] - v_cross_v
  if abs(g) < 1e-6
    let t_cross_us = gt[found-1] + u/gs[found-1]
  else
    let t_cross_us = gt[found-1] + (exp(g*u) - 1)/(g*gs[found-1])
  end
  print v_cross_v t_cross_us dfdt_mhz_us
end

* END OF THE WINDOW
* V_CNT at 40 us, then the frequency there over at most a 2 us run. Where no whole period fits in
* 2 us, the lowest V_CNT at which one does is bisected, and its frequency is an upper bound.
let end_k = 0
let k = 1
while k < points
  if end_k = 0
    if gt[k] >= $window
      let end_k = k
    end
  end
  let k = k + 1
end
if end_k = 0
  let end_k = points - 1
end
let s1 = gs[end_k-1]
let g = gg[end_k]
let dt = $window - gt[end_k-1]
if abs(g) < 1e-6
  let u = s1*dt
else
  let u = ln(1 + g*s1*dt)/g
end
let v_cnt_40_v = gv[end_k-1] - u
print v_cnt_40_v
let fguess = 0.5
if gf[end_k-1] > 0
  let fguess = gf[end_k-1]*0.5
end
if gf[end_k] > 0
  let fguess = gf[end_k]
end
let tstop = 10e-9 + 3.5/(0.6*fguess*1e6)
if tstop > 2e-6
  let tstop = 2e-6
end
let f_end_mhz = 0
let tries = 0
while tries < 2
  alterparam vstart = $&v_cnt_40_v
  reset
  tran 0.5n $&tstop
  let ta = -1
  let tb = -1
  meas tran ta when v(inj_p)=$&half rise=2
  meas tran tb when v(inj_p)=$&half rise=3
  if tb > 0
    let f_end_mhz = 1e-6/(tb - ta)
    let tries = 2
  else
    let tstop = 2e-6
  end
  let tries = tries + 1
end
if f_end_mhz = 0
  let lo = v_cnt_40_v
  let hi = supply
  let fhi = gf[0]
  let step = 0
  while step < 3
    let vk = (hi + lo)/2
    alterparam vstart = $&vk
    reset
    tran 0.5n 2u
    let ta = -1
    let tb = -1
    meas tran ta when v(inj_p)=$&half rise=2
    meas tran tb when v(inj_p)=$&half rise=3
    if tb > 0
      let hi = vk
      let fhi = 1e-6/(tb - ta)
    else
      let lo = vk
    end
    let step = step + 1
  end
  let f_end_mhz = fhi
  echo "f_end is the bound at $&hi V, the lowest V_CNT with a whole period in 2 us"
end

* FIGURES
if gf[0] > 0
  let f_start_mhz = gf[0]
  print f_start_mhz
end
if f_end_mhz > 0
  print f_end_mhz
end
.endc

.end
