startup, whole transient: xo_core and chirp_gen with the stated crystal from the settled op through the chirp to past the nrb_en drop

* TRIM CODE
.include ../build/spice/xo_core_code.spice

* CORE, INJECTOR AND CRYSTAL
xcore xin xout trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 nrb_en vdd vss xo_core
xchirp ci_en xout xin vdd vss chirp_gen
c1 xin vss {xtal_c1}
c2 xout vss {xtal_c2}
xcrystal xout xin crystal_39m25 im0={im_start}

* WAKE-UP SEQUENCE
* The band code is set from the op on. ci_en and nrb_en rise together at rise_at, ci_en falls at t_CI
* after that and nrb_en after the datasheet's delay, each a 1 ns edge. A piece that continues an
* earlier one begins at time_begin on the same clock, from the node voltages and the motional current
* that the earlier piece left.
.include wake.cir
* runs/startup_whole.py puts time_begin, piece_end, max_step and im_start in after the title line.
.param rise_at = 1u
vdd vdd 0 {vdd}
vss vss 0 0
vci ci_en 0 pwl(0 0 {rise_at - time_begin} 0 {rise_at - time_begin + 1n} {vdd}
+ {rise_at + t_ci - time_begin} {vdd} {rise_at + t_ci - time_begin + 1n} 0)
vnrb nrb_en 0 pwl(0 0 {rise_at - time_begin} 0 {rise_at - time_begin + 1n} {vdd}
+ {rise_at + nrb_delay - time_begin} {vdd} {rise_at + nrb_delay - time_begin + 1n} 0)
vtrim0 trim0 0 {vdd*trim_low0}
vtrim1 trim1 0 {vdd*trim_low1}
vtrim2 trim2 0 {vdd*trim_low2}
vtrim3 trim3 0 {vdd*trim_low3}
vtrim4 trim4 0 {vdd*trim_low4}
vtrim5 trim5 0 {vdd*trim_low5}
vtrim6 trim6 0 {vdd*trim_low6}
vtrim7 trim7 0 {vdd*trim_low7}

.nodeset v(xin)={vdd/2} v(xout)={vdd/2}
.option gminsteps=0

* CONTINUATION
* The second piece starts with uic from the node voltages that the first one left, as wrnodev wrote
* them, and from its motional current in im_start. runs/startup_whole.py writes piece_start.ic into
* each run folder, with no line for the first piece.
.include piece_start.ic

.csparam xtal_fosc={xtal_fosc}
.csparam t_ci={t_ci}
.csparam nrb_delay={nrb_delay}
.csparam rise_at={rise_at}
.csparam time_begin={time_begin}
.csparam piece_end={piece_end}
.csparam max_step={max_step}

* PIECE
* A 100 ps step limit through the chirp window and 500 ps after it. ngspice keeps one step limit for a
* whole transient, so the run is cut in two where the drivers have let go.
.control
save v(xin) i(v.xcrystal.vim)
let length_now = piece_end - time_begin
if time_begin > 0
  tran $&max_step $&length_now 0 $&max_step uic
else
  tran $&max_step $&length_now 0 $&max_step
end
wrnodev piece.ic
let last = length(time) - 1
let figure = i(v.xcrystal.vim)[last]
echo "im_last_a = $&figure"
let figure = time[last] + time_begin
echo "t_last_s = $&figure"
let figure = t_ci * 1e6
echo "t_ci_us = $&figure"
let figure = nrb_delay * 1e6
echo "nrb_delay_us = $&figure"
set wr_singlescale
set wr_vecnames
wrdata piece.txt v(xin) i(v.xcrystal.vim)
.endc

.end
