power bench: xo_core and chirp_gen with ci_en low at the band code, NRB off, steady state by describing function

* TRIM CODE
.include ../build/spice/xo_core_code.spice

* CORE AND LOADS
* chirp_gen has its own supply source so that its standby current is read apart.
xcore xin xout trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 vss vdd vss xo_core
xchirp vss xout xin vdd_chirp vss chirp_gen
c1 xin vss {xtal_c1}
c2 xout vss {xtal_c2}
c3 xin xout {xtal_c3}

* MOTIONAL CURRENT
* At a Q near 98,800 the motional current is a pure sine, so a sine current stands in for the
* motional branch. It pushes i_M into xout and draws it from xin, as the rn bench's probe does.
* It starts at its peak, where the charge it puts on the pins has no mean, and is zero in the op.
* Its amplitude follows the control block's setting through a filter of three cycles, so that a
* new setting adds no step of charge to the pins.
vsetting setting 0 0
rsetting setting amplitude 1k
csetting amplitude 0 {3 / (xtal_fosc * 1k)}
bmotional xin xout i = v(amplitude) * cos(2 * pi * xtal_fosc * time) * (time > 0 ? 1 : 0)

* A guess at mid-supply keeps plain Newton near the self-biased point, as in the rn bench.
.nodeset v(xin)={vdd/2} v(xout)={vdd/2}
* The guess also puts each node that ci_en low holds at a rail in the stopped chirp_gen near that rail,
* as in the rn bench, without which plain Newton ran out of iterations at one point in six.
.nodeset v(xchirp.en_b)=1.5 v(xchirp.vcnt)=1.5 v(xchirp.rc1)=1.5 v(xchirp.rc2)=1.5 v(xchirp.rc3)=1.5
+ v(xchirp.rx)=1.5 v(xchirp.ry)=1.5 v(xchirp.n0)=1.5 v(xchirp.n1)=0 v(xchirp.n2)=1.5 v(xchirp.n3)=0
+ v(xchirp.n4)=1.5 v(xchirp.b1)=0 v(xchirp.dp)=1.5 v(xchirp.dn)=0 v(xchirp.xdp.pg1)=1.5 v(xchirp.xdp.pg2)=0
+ v(xchirp.xdp.pg)=1.5 v(xchirp.xdp.ng1)=0 v(xchirp.xdp.ng2)=1.5 v(xchirp.xdp.ng)=0 v(xchirp.xdn.pg1)=1.5
+ v(xchirp.xdn.pg2)=0 v(xchirp.xdn.pg)=1.5 v(xchirp.xdn.ng1)=0 v(xchirp.xdn.ng2)=1.5 v(xchirp.xdn.ng)=0
* Dynamic gmin stepping ended on a false op at tt, 1.65 V, -30 C on the extraction with its inner wiring
* nodes eliminated, with xin at -0.63 V, xout above the rail and milliamps of unbalanced current at
* the pins. Without it, a point where plain Newton fails goes on to source stepping.
.option gminsteps=0

* SUPPLY AND BAND CODE
* The band code of the supply. Inside a band trim_low is that band's code.
vdd vdd 0 {vdd}
vdd_chirp vdd_chirp 0 {vdd}
vss vss 0 0
vtrim0 trim0 0 {vdd*trim_low0}
vtrim1 trim1 0 {vdd*trim_low1}
vtrim2 trim2 0 {vdd*trim_low2}
vtrim3 trim3 0 {vdd*trim_low3}
vtrim4 trim4 0 {vdd*trim_low4}
vtrim5 trim5 0 {vdd*trim_low5}
vtrim6 trim6 0 {vdd*trim_low6}
vtrim7 trim7 0 {vdd*trim_low7}

.csparam rail={vdd}
.csparam xtal_rm={xtal_rm}
.csparam xtal_fosc={xtal_fosc}

* One transient runs throughout. The control block stops it after each level of i_M, reads the
* last whole cycles, sets the next level and resumes, so the self-bias of each level starts from
* that of the one before.
.control
save v(xin) v(xout) v(amplitude) i(vdd) i(vdd_chirp)
let period = 1 / xtal_fosc
let step = period / 48
let omega = 2 * pi * xtal_fosc
let first_cycles = 240
let cycles = 60
let window = 20

* SEARCH
* Bracket the root of R_N(I) + R_M by doubling or halving from 2 mA, then close in on it in ln(I)
* by Newton steps with the bracket's chord as the slope, a fixed number of levels in all. Each step
* starts from the level just read, so it follows the root while the self-bias still settles, which
* a bracket read before the bias settled does not.
let expand_most = 6
let close_count = 6
let level = 0
let next = 2m

* PROBES
* With probes set, four more levels read R_N at fractions of the steady current for the datasheet.
let probes = 0
let have_low = 0
let have_high = 0
let low_x = 0
let low_f = 0
let high_x = 0
let high_f = 0
let slope = 0
let stage = 0
let closing = 0
let probing = 0
let found = 0
let done = 0
let end_time = 0

* OP
* The pins' self-biased op, where the envelope bench starts the crystal. The op's vectors are gone
* once the transient runs, so they are printed here.
op
let xin_op_v = v(xin)
let xout_op_v = v(xout)
echo "xin_op_v = $&xin_op_v"
echo "xout_op_v = $&xout_op_v"

alter vsetting dc = next
let stop_time = first_cycles * period
set stop_at = "$&stop_time"
stop when time > $stop_at
let tran_stop = 4000 * period
tran $&step $&tran_stop

while done = 0
  * READ THE LAST WHOLE CYCLES
  let end_time = time[length(time) - 1]
  let start_time = end_time - window * period
  set from = "$&start_time"
  set to = "$&end_time"
  * ngspice's average of a sine over whole cycles is off by a few parts in 10^4, which on the pins'
  * DC moved R_N by volts' worth, so the window's mean is taken off each voltage first.
  let across = v(xout) - v(xin)
  meas tran across_mean avg across from=$from to=$to
  meas tran xin_mean avg v(xin) from=$from to=$to
  let source = v(amplitude) * cos(omega * time)
  let delivered = (across - across_mean) * source
  let in_cos = (v(xin) - xin_mean) * cos(omega * time)
  let in_sin = (v(xin) - xin_mean) * sin(omega * time)
  let supply = i(vdd) + i(vdd_chirp)
  meas tran amplitude_now avg v(amplitude) from=$from to=$to
  meas tran power_in avg delivered from=$from to=$to
  meas tran fundamental_cos avg in_cos from=$from to=$to
  meas tran fundamental_sin avg in_sin from=$from to=$to
  meas tran supply_now avg supply from=$from to=$to
  meas tran chirp_now avg i(vdd_chirp) from=$from to=$to
  let rn_now = 2 * power_in / amplitude_now ^ 2
  let miss = rn_now + xtal_rm
  let x = ln(amplitude_now)
  echo "level $&level: i_M $&amplitude_now A, R_N $&rn_now Ohm"

  * NEXT LEVEL
  if stage = 0
    if miss < 0
      let low_x = x
      let low_f = miss
      let have_low = 1
      let next = amplitude_now * 2
    else
      let high_x = x
      let high_f = miss
      let have_high = 1
      let next = amplitude_now / 2
    end
    if have_low * have_high
      let slope = (high_f - low_f) / (high_x - low_x)
      let stage = 1
      let closing = 1
      let next = exp(low_x - low_f / slope)
      if slope <= 0
        let done = 1
      end
    else
      if level >= expand_most
        let done = 1
      end
    end
  else
    if stage = 1
      if closing < close_count
        let closing = closing + 1
        let next = exp(x - miss / slope)
      else
        * the last level read is the steady state
        let im_ss = amplitude_now
        let rn_ss = rn_now
        let p_ss = -rail * supply_now
        let a_ss = 2 * sqrt(fundamental_cos ^ 2 + fundamental_sin ^ 2)
        let chirp_ss = -chirp_now
        let found = 1
        let stage = 2
        let next = 0.5 * im_ss
        if probes = 0
          let done = 1
        end
      end
    else
      if probing = 0
        let rn_at_50pct = rn_now
        let next = 0.8 * im_ss
      end
      if probing = 1
        let rn_at_80pct = rn_now
        let next = 1.2 * im_ss
      end
      if probing = 2
        let rn_at_120pct = rn_now
        let next = 1.5 * im_ss
      end
      if probing = 3
        let rn_at_150pct = rn_now
        let done = 1
      end
      let probing = probing + 1
    end
  end

  if done = 0
    let level = level + 1
    alter vsetting dc = next
    let stop_time = end_time + cycles * period
    delete all
    set stop_at = "$&stop_time"
    stop when time > $stop_at
    resume
  end
end

* FIGURES
* A search that found no bracket, or whose last level is off the root by 10% of R_M, prints nothing.
* The self-bias still settles while the search runs, which moved R_N by up to 2% of R_M a level at
* ff, 1.2 V, 125 C. An error of 1 Ohm at the root is about 1.5% of i_M and 0.5% of the power.
if found
  if abs(rn_ss + xtal_rm) < 0.1 * xtal_rm
    let p_steady_uw = p_ss * 1e6
    let im_ss_ua = im_ss * 1e6
    let a_ss_v = a_ss
    let drive_ss_uw = im_ss ^ 2 * xtal_rm / 2 * 1e6
    let i_chirp_off_ua = chirp_ss * 1e6
    echo "p_steady_uw = $&p_steady_uw"
    echo "im_ss_ua = $&im_ss_ua"
    echo "a_ss_v = $&a_ss_v"
    echo "drive_ss_uw = $&drive_ss_uw"
    echo "i_chirp_off_ua = $&i_chirp_off_ua"
    echo "rn_ss_ohm = $&rn_ss"
    if probes
      echo "rn_at_50pct_ohm = $&rn_at_50pct"
      echo "rn_at_80pct_ohm = $&rn_at_80pct"
      echo "rn_at_120pct_ohm = $&rn_at_120pct"
      echo "rn_at_150pct_ohm = $&rn_at_150pct"
    end
  end
end
.endc

.end
