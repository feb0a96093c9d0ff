* TRIM CODE
.include ../build/spice/xo_core_code.spice

* CORE, INJECTOR AND CRYSTAL
xcore xin xout trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 nrb_en vdd vss xo_core
xchirp ci_en xout xin vdd vss chirp_gen
c1 xin vss {xtal_c1}
c2 xout vss {xtal_c2}
xcrystal xout xin crystal_39m25

* SWEEP START
* The transient begins time_begin after ci_en rose, with V_CNT held at vforce through the op and the
* ring kicked out of its balance point by .ic. The hold switch opens 1 ps into the run, and while
* hold_set is high it stays closed, as the control block needs for its probes of the sweep.
.param time_begin = 0
.ic v(xchirp.n0)=0 v(xchirp.n1)={vdd} v(xchirp.n2)=0 v(xchirp.n3)={vdd} v(xchirp.n4)=0
vforce force 0 dc {vdd}
iprobe 0 xchirp.vcnt dc 0 ac 1
shold force xchirp.vcnt hold 0 hold_switch
vhold_set hold hold_release dc 0
vhold_release hold_release 0 pwl(0 1 1p 0)
* Open, the switch passes about 1 fA, under a millionth of the current that R_CNT draws.
.model hold_switch sw vt=0.5 vh=0.1 ron=1m roff=1e15

* WAKE-UP SEQUENCE
* ci_en and nrb_en rose together at time zero of the wake-up, and fall as 1 ns edges. With chirp at 0
* ci_en stays low, and with booster at 0 nrb_en follows nrb_set alone, which the control block sets
* while the ladder runs.
.include wake.cir
.param settle = 8u
.param chirp = 1
.param booster = 1
vdd vdd 0 {vdd}
vss vss 0 0
vci ci_en 0 pwl(0 {vdd*chirp} {t_ci - time_begin} {vdd*chirp} {t_ci - time_begin + 1n} 0)
vnrb nrb_en nrb_set pwl(0 {vdd*booster} {nrb_delay - time_begin} {vdd*booster} {nrb_delay - time_begin + 1n} 0)
vnrb_set nrb_set 0 dc 0

* MOTIONAL CURRENT FOR THE LADDER
* For the describing-function ladder the crystal's motional branch is cut by the control block and a
* sine current stands in for it, as in the power bench. Its amplitude follows the setting through a
* filter of three cycles, and it carries nothing while the setting is zero.
vsetting setting 0 0
rsetting setting amplitude 1k
csetting amplitude 0 {3 / (xtal_fosc * 1k)}
bmotional xin xout i = v(amplitude) * cos(2 * pi * xtal_fosc * time) * (time > 0 ? 1 : 0)

* BAND CODE
vtrim0 trim0 0 {vdd*trim_low0}
vtrim1 trim1 0 {vdd*trim_low1}
vtrim2 trim2 0 {vdd*trim_low2}
vtrim3 trim3 0 {vdd*trim_low3}
vtrim4 trim4 0 {vdd*trim_low4}
vtrim5 trim5 0 {vdd*trim_low5}
vtrim6 trim6 0 {vdd*trim_low6}
vtrim7 trim7 0 {vdd*trim_low7}

.nodeset v(xin)={vdd/2} v(xout)={vdd/2}
* Dynamic gmin stepping ended on a false op at tt, 1.65 V, -30 C on the extraction with its inner wiring
* nodes eliminated. Without it ngspice goes from plain Newton to source stepping.
.option gminsteps=0

.csparam xtal_fosc={xtal_fosc}
.csparam xtal_rm={xtal_rm}
.csparam t_ci={t_ci}
.csparam nrb_delay={nrb_delay}
.csparam settle={settle}
