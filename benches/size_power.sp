size power bench: steady power of a batch of candidate sizes at their band codes, NRB off, by a short describing-function ladder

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

* A guess at mid-supply keeps plain Newton near the self-biased point.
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

* SUPPLY AND TRIM
* The control block sets the trim sources to each candidate's code.
vdd vdd 0 {vdd}
vdd_chirp vdd_chirp 0 {vdd}
vss vss 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0
vtrim6 trim6 0 0
vtrim7 trim7 0 0

.csparam rail={vdd}
.csparam xtal_rm={xtal_rm}
.csparam xtal_fosc={xtal_fosc}

* The power bench's search, cut short. Each level is read over fewer cycles at a coarser step, and the
* levels climb from a fixed start by a fixed ratio until R_N passes -R_M, then one more is taken at the
* chord's root. spawn-kick finds the root among the levels that each candidate prints.
* spawn-kick puts in the candidates' sizes and codes as vectors, and the lines that set one
* candidate's sizes from the vectors at index.
.control
* CANDIDATES

save v(xin) v(xout) v(amplitude) i(vdd) i(vdd_chirp)
let period = 1 / xtal_fosc
let step = period / 24
let omega = 2 * pi * xtal_fosc
let first_cycles = 80
let cycles = 30
let window = 12
let start = 2m
let ratio = 1.5
let levels_most = 8

* Each vector that the loops carry from one analysis to the next is made here, before the first
* analysis, so that it lives in the constant plot, as in the size bench.
let value = 0
let rest = 0
let level = 0
let next = 0
let passed = 0
let done = 0
let last_x = 0
let last_f = 0
let x = 0
let miss = 0
let rn_now = 0
let p_now = 0
let im_now = 0
let end_time = 0
let start_time = 0
let stop_time = 0
let tran_stop = 0
let label = 0
let count = 0

* Each candidate's plots are destroyed once its levels are out, as in the size bench.
let index = 0
while index < candidates
  * SET SIZES
  reset

  let rest = codes[index]
  foreach source vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 vtrim5 vtrim6 vtrim7
    alter $source dc = rail * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
  end

  let level = 0
  let next = start
  let passed = 0
  let done = 0
  let last_x = 0
  let last_f = 0
  delete all
  alter vsetting dc = next
  let stop_time = first_cycles * period
  set stop_at = "$&stop_time"
  stop when time > $stop_at
  let tran_stop = 4000 * period
  tran $&step $&tran_stop

  while done = 0
    * READ THE LAST WHOLE CYCLES
    * The window's mean comes off each voltage first, as in the power bench.
    let end_time = time[length(time) - 1]
    let start_time = end_time - window * period
    set from = "$&start_time"
    set to = "$&end_time"
    let across = v(xout) - v(xin)
    meas tran across_mean avg across from=$from to=$to
    let source = v(amplitude) * cos(omega * time)
    let delivered = (across - across_mean) * source
    let supply = i(vdd) + i(vdd_chirp)
    meas tran amplitude_now avg v(amplitude) from=$from to=$to
    meas tran power_in avg delivered from=$from to=$to
    meas tran supply_now avg supply from=$from to=$to
    let rn_now = 2 * power_in / amplitude_now ^ 2
    let miss = rn_now + xtal_rm
    let x = ln(amplitude_now)
    let p_now = -rail * supply_now * 1e6
    let im_now = amplitude_now * 1e6
    let label = 100 * index + level
    echo "im_ua_$&label = $&im_now"
    echo "rn_ohm_$&label = $&rn_now"
    echo "p_uw_$&label = $&p_now"

    * NEXT LEVEL
    if passed
      let done = 1
    else
      if miss > 0
        let passed = 1
        if level > 0
          let next = exp(x - miss * (x - last_x) / (miss - last_f))
        else
          let done = 1
        end
      else
        let next = amplitude_now * ratio
      end
    end
    let last_x = x
    let last_f = miss
    if level + 1 >= levels_most
      let done = 1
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
  let label = index
  let count = level + 1
  echo "levels_$&label = $&count"
  destroy all
  let index = index + 1
end
.endc

.end
