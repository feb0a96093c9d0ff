chirp bench: chirp_gen frequency and sweep rate from short transients started at a set V_CNT

* Each transient starts with ci_en high, V_CNT held at vstart by .ic and the ring kicked out of its
* balance point, so the first edge comes at once. One period gives the frequency and the change of
* V_CNT over it gives dV/dt at that voltage.
.param vstart = {vdd}
.ic v(xdut.vcnt)={vstart} v(xdut.n0)=0 v(xdut.n1)={vdd} v(xdut.n2)=0 v(xdut.n3)={vdd} v(xdut.n4)=0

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
ven ci_en 0 {vdd}

.control
set target = 39.25
set window = 40

* STANDBY
* alter takes ci_en low in the circuit as loaded, and the grid's first reset restores it.
alter ven dc = 0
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
let done = 0
let i2 = 0
let xa = 0
let xb = 0
let xc = 0
let ya = 0
let yb = 0
let yc = 0
let d1 = 0
let d2 = 0
let dlnf = 0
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
let t_gate = 0
let t_last = 0
let fpred = 0

* EARLY HALT
* Each run halts at the first rising edge after t_gate, which lies past the last falling edge that its
* measures need, so the run ends a period or so after its last edge and not at tstop. Up to the halt
* the run has taken the same steps as the whole one. A run that halts short of its edges runs again
* whole after a reset, and a run that never halts is the whole one.
* A halted run is never resumed. resume writes the .ic values back into the ring nodes' starting
* guess, and in a copy of this bench that alone moved f_start by up to 3.6% and dfdt by up to 5.6%.
* A halt after an op that needed gmin stepping prints "doAnalyses: Too many iterations without
* convergence", left from the op's plain Newton try, and the run itself has converged.

* GRID
* V_CNT from vdd downwards. Each point prints its frequency (0 where the ring gave no whole period
* in 2 us) and -dV/dt in V/us. The grid stops once the ring has crossed the target and the swept
* time has passed the window, or once V_CNT has all but stopped.
let fractions = vector(15)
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
let fractions[10] = 0.24
let fractions[11] = 0.215
let fractions[12] = 0.19
let fractions[13] = 0.17
let fractions[14] = 0.15
let gv = fractions*0
let gf = fractions*0
let gs = fractions*0
let gt = fractions*0
let gb = fractions*0
let points = 0
let fguess = 80
let done = 0
let k = 0
while k < 15
  if done = 0
    let vk = supply*fractions[k]
    let tstop = 10e-9 + 3.5/(0.6*fguess*1e6)
    if tstop > 2e-6
      let tstop = 2e-6
    end
    alterparam vstart = $&vk
    reset

    * ln f extrapolated from the two points above reads high, by up to 78% at the signoff points, since
    * it bends down towards the ring's stop. The gate lies two periods at 80% of that frequency after
    * the start, which is past the second falling edge unless the extrapolation is some 67% high.
    let fpred = fguess
    if k > 1
      if gf[k-1] > 0
        if gf[k-2] > 0
          let fpred = exp(ln(gf[k-1]) + (vk - gv[k-1])*ln(gf[k-1]/gf[k-2])/(gv[k-1] - gv[k-2]))
        end
      end
    end
    let t_gate = 2/(0.8*fpred*1e6)
    stop when v(inj_p) ge $&half when time gt $&t_gate
    tran 0.5n $&tstop
    delete all
    let ta = -1
    let tb = -1
    meas tran ta when v(inj_p)=$&half rise=2
    meas tran tb when v(inj_p)=$&half rise=3
    let t_last = time[length(time) - 1]
    if tb < 0
      if t_last < tstop*(1 - 1e-9)
        reset
        tran 0.5n $&tstop
        meas tran ta when v(inj_p)=$&half rise=2
        meas tran tb when v(inj_p)=$&half rise=3
      end
    end
    if tb < 0
      if tstop < 2e-6
        let tstop = 2e-6
        tran 0.5n $&tstop
        let ta = -1
        let tb = -1
        meas tran ta when v(inj_p)=$&half rise=2
        meas tran tb when v(inj_p)=$&half rise=3
      end
    end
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

    * A point below the first whose V_CNT stands or rises after the kick ends the grid and is left
    * out, so the sweep time never takes the log of a slope of zero or less.
    if k > 0
      if gs[k] < 1e-6
        let done = 1
      end
    end

    * Between grid points the slope is taken as linear in V_CNT, as for C_CNT discharging through
    * R_CNT into a fixed diode voltage, and the time integrates dt = dV / (dV/dt) from vdd down.
    if done = 0
      if k > 0
        let s1 = gs[k-1]
        let s2 = gs[k]
        let dv = gv[k-1] - gv[k]
        let g = (s1 - s2)/dv
        let gb[k] = g
        if abs(g*dv) < 1e-6*s1
          let gt[k] = gt[k-1] + dv/s1
        else
          let gt[k] = gt[k-1] + ln(s1/s2)/g
        end
      end
      let points = k + 1
      if gs[k] < 1e-3
        let done = 1
      end
    end
    if gt[k] >= $window
      if gf[k] < $target
        let done = 1
      end
    end
  end
  let k = k + 1
end

* CROSSING
* The bisection runs over two periods, since one period after the kick scatters by a few percent.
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
  while step < 2
    let vk = (hi + lo)/2
    let tstop = 10e-9 + 5/(0.6*$target*1e6)
    alterparam vstart = $&vk
    reset

    * The chord of ln f between the bracketing points reads low, so 2.9 of its periods lie past the
    * third falling edge.
    let t_gate = tstop
    if flo > 0
      let fpred = exp(ln(flo) + (vk - lo)*ln(fhi/flo)/(hi - lo))
      let t_gate = 2.9/(fpred*1e6)
    end
    stop when v(inj_p) ge $&half when time gt $&t_gate
    tran 0.25n $&tstop
    delete all
    let ta = -1
    let tb = -1
    meas tran ta when v(inj_p)=$&half rise=2
    meas tran tb when v(inj_p)=$&half rise=4
    let t_last = time[length(time) - 1]
    if tb < 0
      if t_last < tstop*(1 - 1e-9)
        reset
        tran 0.25n $&tstop
        meas tran ta when v(inj_p)=$&half rise=2
        meas tran tb when v(inj_p)=$&half rise=4
      end
    end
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
  let s_cross = slo + (shi - slo)*(v_cross_v - lo)/(hi - lo)

  * The slope of ln f against V_CNT at the crossing comes from a parabola through three grid points
  * around it, because ln f bends sharply near the ring's stop and one grid interval misreads it.
  let i2 = found + 1
  if i2 >= points
    let i2 = found - 2
  else
    if gf[i2] = 0
      let i2 = found - 2
    end
  end
  if gf[found] > 0
    if i2 >= 0
      let xa = gv[found-1]
      let xb = gv[found]
      let xc = gv[i2]
      let ya = ln(gf[found-1])
      let yb = ln(gf[found])
      let yc = ln(gf[i2])
      let d1 = (yb - ya)/(xb - xa)
      let d2 = (yc - yb)/(xc - xb)
      let dlnf = d1 + (d2 - d1)/(xc - xa)*(2*v_cross_v - xa - xb)
    else
      let dlnf = ln(gf[found-1]/gf[found])/(gv[found-1] - gv[found])
    end
    let dfdt_mhz_us = $target*dlnf*s_cross
  else
    let dfdt_mhz_us = (gf[found-1] - $target)/(gv[found-1] - v_cross_v)*s_cross
  end

  let g = gb[found]
  let u = gv[found-1] - v_cross_v
  if abs(g*u) < 1e-6*gs[found-1]
    let t_cross_us = gt[found-1] + u/gs[found-1]
  else
    let t_cross_us = gt[found-1] + ln(gs[found-1]/(gs[found-1] - g*u))/g
  end
  print v_cross_v t_cross_us dfdt_mhz_us
end

* END OF THE WINDOW
* V_CNT at 40 us, then the frequency there over at most a 2 us run. Where no whole period fits in
* 2 us, the lowest V_CNT at which one does is bisected between V_CNT(40 us) and the lowest grid point
* that ran, and its frequency is an upper bound.
if points = 1
  let v_cnt_40_v = gv[0] - gs[0]*$window
  let fguess = 0.5
  print v_cnt_40_v
end
if points > 1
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
  let g = gb[end_k]
  let dt = $window - gt[end_k-1]
  if abs(g*dt) < 1e-6
    let u = s1*dt
  else
    let u = s1*(1 - exp(-g*dt))/g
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
end
if points > 0
  let tstop = 10e-9 + 3.5/(0.6*fguess*1e6)
  if tstop > 2e-6
    let tstop = 2e-6
  end
  let f_end_mhz = 0
  alterparam vstart = $&v_cnt_40_v
  reset

  * The same chord between the grid points around V_CNT(40 us), here for the second falling edge.
  let t_gate = tstop
  if points > 1
    if gf[end_k] > 0
      if gf[end_k-1] > 0
        if v_cnt_40_v >= gv[end_k]
          let fpred = exp(ln(gf[end_k]) + (v_cnt_40_v - gv[end_k])*ln(gf[end_k-1]/gf[end_k])/(gv[end_k-1] - gv[end_k]))
          let t_gate = 2/(fpred*1e6)
        end
      end
    end
  end
  stop when v(inj_p) ge $&half when time gt $&t_gate
  tran 0.5n $&tstop
  delete all
  let ta = -1
  let tb = -1
  meas tran ta when v(inj_p)=$&half rise=2
  meas tran tb when v(inj_p)=$&half rise=3
  let t_last = time[length(time) - 1]
  if tb < 0
    if t_last < tstop*(1 - 1e-9)
      reset
      tran 0.5n $&tstop
      meas tran ta when v(inj_p)=$&half rise=2
      meas tran tb when v(inj_p)=$&half rise=3
    end
  end
  if tb < 0
    if tstop < 2e-6
      tran 0.5n 2u
      let ta = -1
      let tb = -1
      meas tran ta when v(inj_p)=$&half rise=2
      meas tran tb when v(inj_p)=$&half rise=3
    end
  end
  if tb > 0
    let f_end_mhz = 1e-6/(tb - ta)
  end
  if f_end_mhz = 0
    let lo = v_cnt_40_v
    let hi = 0
    let fhi = 0
    let k = 0
    while k < points
      if gf[k] > 0
        if gv[k] > lo
          let hi = gv[k]
          let fhi = gf[k]
        end
      end
      let k = k + 1
    end
    if hi > 0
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
  end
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
