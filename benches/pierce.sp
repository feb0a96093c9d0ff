pierce bench: xo_core alone with the stated crystal at the default code, NRB off, started at a small motional current

* TRIM CODE
.include ../build/spice/xo_core_code.spice

* CORE AND CRYSTAL
* A plain Pierce oscillator has no injector, so chirp_gen is left out and nothing else loads the pins.
* The crystal model holds C3. spawn-kick puts im_start, first_end and last_end in after the title line.
xcore xin xout trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 vss vdd vss xo_core
c1 xin vss {xtal_c1}
c2 xout vss {xtal_c2}
xcrystal xout xin crystal_39m25 im0={im_start}

* The inductor's current needs uic, which starts every other node at zero. The pins start at the op
* that the control block finds first and writes back through alterparam. The core's inner nodes
* then charge within a few ns and kick i_M by some tens of nA, which moves its amplitude but not its rate.
.param xin_start=0 xout_start=0
.ic v(xin)={xin_start} v(xout)={xout_start}

* As in the rn bench, a guess at mid-supply keeps plain Newton near the self-biased point, and without
* gmin stepping ngspice goes on to source stepping, which finds the self-bias where gmin stepping
* once ended on a false op.
.nodeset v(xin)={vdd/2} v(xout)={vdd/2}
.option gminsteps=0

* SUPPLY AND DEFAULT CODE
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

.csparam xtal_fosc={xtal_fosc}
.csparam first_end={first_end}
.csparam last_end={last_end}

.control
* The cycle's vectors go in the constant plot, which every later analysis still sees.
let period = 1 / xtal_fosc
let step = period / 48

* OP
op
let xin_op_v = v(xin)
let xout_op_v = v(xout)
echo "xin_op_v = $&xin_op_v"
echo "xout_op_v = $&xout_op_v"
* The op of every node goes to pierce_op.ic, from which the full run starts.
wrnodev pierce_op.ic
alterparam xin_start = $&xin_op_v
alterparam xout_start = $&xout_op_v
reset

* ENVELOPE
* The amplitude of i_M over 20 whole cycles ending at first_end and at last_end, from its RMS.
save i(v.xcrystal.vim)
tran $&step $&last_end uic
let square = i(v.xcrystal.vim) ^ 2
let first_start = first_end - 20 * period
let last_start = last_end - 20 * period
* A measure that fails leaves its square at zero, and then the bench prints no envelope figure.
let first_square = 0
let last_square = 0
set from = "$&first_start"
set to = "$&first_end"
meas tran first_square avg square from=$from to=$to
set from = "$&last_start"
set to = "$&last_end"
meas tran last_square avg square from=$from to=$to

* FIGURES
if first_square > 0
  if last_square > 0
    let im_first_ua = sqrt(2 * first_square) * 1e6
    let im_last_ua = sqrt(2 * last_square) * 1e6
    let growth_per_s = ln(im_last_ua / im_first_ua) / (last_end - first_end)
    echo "im_first_ua = $&im_first_ua"
    echo "im_last_ua = $&im_last_ua"
    echo "growth_per_s = $&growth_per_s"
  end
end
.endc

.end
