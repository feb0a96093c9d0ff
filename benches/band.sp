band bench: xo_core allowance with the NRB off at two trim codes, and the least code that holds the bound, chirp_gen stopped

* CORE AND LOADS
xcore xin xout trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 vss vdd vss xo_core
xchirp vss xout xin vdd vss chirp_gen
c1 xin vss {xtal_c1}
c2 xout vss {xtal_c2}
c3 xin xout {xtal_c3}
iprobe xin xout dc 0 ac 1
ez z 0 xout xin 1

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

* SUPPLY AND TRIM
* The control block sets the trim sources for each code.
vdd vdd 0 {vdd}
vss vss 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0
vtrim6 trim6 0 0
vtrim7 trim7 0 0

* CODES AND BOUND
* spawn-kick puts code_first, code_second, bound and search in after the title line. The supply is
* passed as trim_on, since after the first analysis the name vdd means the node's voltage.
.csparam trim_on={vdd}
.csparam xtal_rm={xtal_rm}
.csparam xtal_fosc={xtal_fosc}
.csparam code_first={code_first}
.csparam code_second={code_second}
.csparam bound={bound}
.csparam search={search}


* The first two passes read the given codes. With search set, eight more bisect between code 0,
* which has no gain, and 256, one past the full bank, so a least code of 256 means none holds.
.control
compose given values $&code_first $&code_second
let f_low = 0.999 * xtal_fosc
let f_high = 1.001 * xtal_fosc
let low = 0
let high = 256
let held = 0
let pass = 0
let passes = 2 + 8 * search
while pass < passes
  if pass < 2
    let code = given[pass]
  else
    let code = floor((low + high) / 2)
  end

  let rest = code
  foreach source vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 vtrim5 vtrim6 vtrim7
    alter $source dc = trim_on * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
  end
  ac lin 3 $&f_low $&f_high
  let allowance = -real(v(z)[1]) / xtal_rm

  if pass = 0
    echo "allowance_first = $&allowance"
  end
  if pass = 1
    echo "allowance_second = $&allowance"
  end
  if pass > 1
    if allowance >= bound
      let high = code
      let held = allowance
    else
      let low = code
    end
  end
  let pass = pass + 1
end

if search
  if high < 256
    echo "least_code = $&high"
    echo "least_code_allowance = $&held"
  end
end
.endc

.end
