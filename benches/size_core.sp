size bench: xo_core allowance, NRB-on R_N and least code for a batch of candidate sizes at one process and temperature

* CORE AND LOADS
xcore xin xout trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 nrb_en vdd vss xo_core
xchirp vss xout xin vdd vss chirp_gen
c1 xin vss {xtal_c1}
c2 xout vss {xtal_c2}
c3 xin xout {xtal_c3}
iprobe xin xout dc 0 ac 1
ez z 0 xout xin 1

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

* SUPPLY, TRIM AND NRB
* The control block sets every source for each supply and code.
vdd vdd 0 {vdd}
vss vss 0 0
vnrb nrb_en 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0
vtrim6 trim6 0 0
vtrim7 trim7 0 0

.csparam xtal_rm={xtal_rm}
.csparam xtal_fosc={xtal_fosc}

* spawn-kick puts in the candidates' sizes as vectors, one a size, with the supplies, the default code
* and the bound, and the lines that set one candidate's sizes from the vectors at index.
.control
* CANDIDATES

* Each vector that the loops carry from one analysis to the next is made here, before the first
* analysis, so that it lives in the constant plot. One made later belongs to the plot of the last
* analysis and is gone from sight once the next one runs.
let f_low = 0.999 * xtal_fosc
let f_high = 1.001 * xtal_fosc
let value = 0
let supply_index = 0
let rail = 0
let label = 0
let rest = 0
let allowance = 0
let rn_nrb = 0
let low = 0
let high = 0
let held = 0
let pass = 0
let code = 0
* Each analysis leaves a plot, and the loops destroy them as they go. With the plots kept, a batch of
* eight candidates took six times as long as eight decks of one, and memory grew by 400 MB a candidate.
let index = 0
while index < candidates
  * SET SIZES
  reset

  let supply_index = 0
  while supply_index < supply_count
    let rail = supplies[supply_index]
    let label = 100 * index + supply_index
    alter vdd dc = rail

    * DEFAULT CODE, NRB OFF AND ON
    let rest = default_code
    foreach source vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 vtrim5 vtrim6 vtrim7
      alter $source dc = rail * (rest - 2 * floor(rest / 2))
      let rest = floor(rest / 2)
    end
    alter vnrb dc = 0
    ac lin 3 $&f_low $&f_high
    let allowance = -real(v(z)[1]) / xtal_rm
    echo "allowance_$&label = $&allowance"
    alter vnrb dc = rail
    ac lin 3 $&f_low $&f_high
    let rn_nrb = real(v(z)[1])
    echo "rn_nrb_ohm_$&label = $&rn_nrb"
    alter vnrb dc = 0

    * LEAST CODE
    * Eight passes bisect between code 0, which has no gain, and 256, one past the full bank, so a
    * least code of 256 means that no code holds the bound.
    let low = 0
    let high = 256
    let held = 0
    let pass = 0
    while pass < 8
      let code = floor((low + high) / 2)
      let rest = code
      foreach source vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 vtrim5 vtrim6 vtrim7
        alter $source dc = rail * (rest - 2 * floor(rest / 2))
        let rest = floor(rest / 2)
      end
      ac lin 3 $&f_low $&f_high
      let allowance = -real(v(z)[1]) / xtal_rm
      if allowance >= bound
        let high = code
        let held = allowance
      else
        let low = code
      end
      destroy all
      let pass = pass + 1
    end
    echo "least_code_$&label = $&high"
    echo "least_code_allowance_$&label = $&held"
    destroy all
    let supply_index = supply_index + 1
  end
  let index = index + 1
end
.endc

.end
