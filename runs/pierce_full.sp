pierce full run: xo_core alone with the stated crystal at the default code, NRB off, from the noise start to 90% of the steady current

* TRIM CODE
.include ../build/spice/xo_core_code.spice

* CORE AND CRYSTAL
* The circuit of the pierce bench, without chirp_gen. runs/pierce_full.py puts im_start, im_target and
* stop_most in after the title line.
xcore xin xout trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 vss vdd vss xo_core
c1 xin vss {xtal_c1}
c2 xout vss {xtal_c2}
xcrystal xout xin crystal_39m25 im0={im_start}

* OP OF EVERY NODE
* uic starts every node that has no .ic at zero, and the core's inner nodes charging from zero left
* 34 nA of motional current, twenty times the noise start. The pierce bench's op of every node, as
* wrnodev wrote it, cuts that to about 20 pA.
.include pierce_op.ic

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
.csparam im_target={im_target}
.csparam stop_most={stop_most}

.control
save i(v.xcrystal.vim)
let period = 1 / xtal_fosc
let step = period / 48
let chunk = 2000 * period
let chunks_past = 2
let past = 0
let done = 0

* CHUNKS
* The transient stops every 2000 cycles and reads the amplitude of the last 20. It runs two chunks
* past the first one at im_target, or to stop_most.
let stop_time = chunk
set stop_at = "$&stop_time"
stop when time > $stop_at
tran $&step $&stop_most uic
while done = 0
  let end_time = time[length(time) - 1]
  let start_time = end_time - 20 * period
  set from = "$&start_time"
  set to = "$&end_time"
  let square = i(v.xcrystal.vim) ^ 2
  meas tran last_square avg square from=$from to=$to
  let amplitude = sqrt(2 * last_square)
  echo "chunk at $&end_time s: i_M $&amplitude A"
  if amplitude >= im_target
    let past = past + 1
  end
  if past > chunks_past
    let done = 1
  end
  if end_time >= stop_most - chunk
    let done = 1
  end
  if done = 0
    let stop_time = end_time + chunk
    delete all
    set stop_at = "$&stop_time"
    stop when time > $stop_at
    resume
  end
end

* FIGURES
* The first time i_M itself reaches im_target is the envelope's crossing, to within a cycle. The
* measure prints its own line, so its vector takes another name than the figure.
meas tran target_time when i(v.xcrystal.vim)=im_target rise=1
echo "t_target_s = $&target_time"
echo "t_end_s = $&end_time"
echo "im_end_a = $&amplitude"
set filetype = binary
write pierce_full.raw i(v.xcrystal.vim)
.endc

.end
