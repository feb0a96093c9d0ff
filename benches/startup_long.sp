startup bench, long form: xo_core and chirp_gen with the stated crystal woken from sleep, the whole chirp simulated

* TRIM CODE
.include ../build/spice/xo_core_code.spice

* CORE, INJECTOR AND CRYSTAL
xcore xin xout trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 nrb_en vdd vss xo_core
xchirp ci_en xout xin vdd vss chirp_gen
c1 xin vss {xtal_c1}
c2 xout vss {xtal_c2}
xcrystal xout xin crystal_39m25

* WAKE-UP FROM SLEEP
* The op is the sleep state, with every trim bit, nrb_en and ci_en low and V_CNT wherever the
* precharge holds it. The band code is applied at 1 ns, and ci_en and nrb_en rise together once the
* precharge time of chirp_gen's datasheet has passed.
.param precharge = 15u
.include wake.cir
.param after_drop = 5u
* The run stops once i_M passes stop_current, which the test sets a little over 90% of the steady
* current, or at after_drop past the nrb_en drop.
.param stop_current = 1
vdd vdd 0 {vdd}
vss vss 0 0
vci ci_en 0 pwl(0 0 {precharge} 0 {precharge + 1n} {vdd} {precharge + t_ci} {vdd} {precharge + t_ci + 1n} 0)
vnrb nrb_en 0 pwl(0 0 {precharge} 0 {precharge + 1n} {vdd} {precharge + nrb_delay} {vdd} {precharge + nrb_delay + 1n} 0)
vtrim0 trim0 0 pwl(0 0 1n {vdd*trim_low0})
vtrim1 trim1 0 pwl(0 0 1n {vdd*trim_low1})
vtrim2 trim2 0 pwl(0 0 1n {vdd*trim_low2})
vtrim3 trim3 0 pwl(0 0 1n {vdd*trim_low3})
vtrim4 trim4 0 pwl(0 0 1n {vdd*trim_low4})
vtrim5 trim5 0 pwl(0 0 1n {vdd*trim_low5})
vtrim6 trim6 0 pwl(0 0 1n {vdd*trim_low6})
vtrim7 trim7 0 pwl(0 0 1n {vdd*trim_low7})

.nodeset v(xin)={vdd/2} v(xout)={vdd/2}
.option gminsteps=0

.csparam xtal_fosc={xtal_fosc}
.csparam precharge={precharge}
.csparam t_ci={t_ci}
.csparam nrb_delay={nrb_delay}
.csparam after_drop={after_drop}
.csparam stop_current={stop_current}
.csparam rail={vdd}

.control
let period = 1 / xtal_fosc
let max_step = period / 48
let stop_time = precharge + nrb_delay + after_drop
save v(xin) i(v.xcrystal.vim)
set stop_level = "$&stop_current"
stop when i(v.xcrystal.vim) > $stop_level

* At a 24th of the period as its step limit the transient left Out 0.68 V above the rail once ci_en
* fell, in a false state of the kit's R1 model, and i_M then decayed. A 48th carried it through t_CI.
* Should the run land there, it stops and prints the time, since nothing after it is a start-up.
let over_rail = 1.3 * rail
set over_text = "$&over_rail"
stop when v(xin) > $over_text
tran $&max_step $&stop_time 0 $&max_step
let last = length(time) - 1
if v(xin)[last] > over_rail
  let figure = (time[last] - precharge) * 1e6
  echo "out_over_rail_us = $&figure"
end
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(xin) i(v.xcrystal.vim)
let figure = -precharge * 1e6
echo "time_begin_us = $&figure"
let figure = t_ci * 1e6
echo "t_ci_us = $&figure"
let figure = nrb_delay * 1e6
echo "nrb_delay_us = $&figure"
echo "rail_v = $&rail"
.endc

.end
