envelope bench: xo_core with the stated crystal started at a set motional current, band code, NRB off, chirp_gen stopped

* TRIM CODE
.include ../build/spice/xo_core_code.spice

* CORE AND CRYSTAL
* The crystal model holds C3. spawn-kick puts im_start, xin_start and xout_start in after the title
* line: the motional current's starting amplitude and the pins' op voltages.
xcore xin xout trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 vss vdd vss xo_core
xchirp vss xout xin vdd vss chirp_gen
c1 xin vss {xtal_c1}
c2 xout vss {xtal_c2}
xcrystal xout xin crystal_39m25 im0={im_start}

* The inductor's current needs uic, which starts every other node at zero. The pins start at their
* op voltages and the inner nodes charge within a few ns, against an envelope time constant of ms.
.ic v(xin)={xin_start} v(xout)={xout_start}

* SUPPLY AND BAND CODE
vdd vdd 0 {vdd}
vss vss 0 0
vtrim0 trim0 0 {vdd*trim_low0}
vtrim1 trim1 0 {vdd*trim_low1}
vtrim2 trim2 0 {vdd*trim_low2}
vtrim3 trim3 0 {vdd*trim_low3}
vtrim4 trim4 0 {vdd*trim_low4}
vtrim5 trim5 0 {vdd*trim_low5}
vtrim6 trim6 0 {vdd*trim_low6}
vtrim7 trim7 0 {vdd*trim_low7}

.csparam xtal_fosc={xtal_fosc}
.csparam first_end={first_end}
.csparam last_end={last_end}

* ENVELOPE
* The amplitude of i_M over 20 whole cycles ending at first_end and at last_end, from its RMS, which
* does not need the oscillation's own frequency.
.control
save i(v.xcrystal.vim)
let period = 1 / xtal_fosc
let step = period / 48
tran $&step $&last_end uic
let square = i(v.xcrystal.vim) ^ 2
let first_start = first_end - 20 * period
let last_start = last_end - 20 * period
set from = "$&first_start"
set to = "$&first_end"
meas tran first_square avg square from=$from to=$to
set from = "$&last_start"
set to = "$&last_end"
meas tran last_square avg square from=$from to=$to
let im_first_ua = sqrt(2 * first_square) * 1e6
let im_last_ua = sqrt(2 * last_square) * 1e6
let growth_per_s = ln(im_last_ua / im_first_ua) / (last_end - first_end)
echo "im_first_ua = $&im_first_ua"
echo "im_last_ua = $&im_last_ua"
echo "growth_per_s = $&growth_per_s"
.endc

.end
