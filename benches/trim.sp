trim bench: Inv1 bank transconductance at xtal_fosc over the trim codes, its DNL and least step at the carries, chirp_gen stopped

* CORE
xcore xin xout trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 vss vdd vss xo_core
xchirp vss xout xin vdd vss chirp_gen

* DRIVE AND SENSE
* xin takes 1 V of signal and xout is held at AC ground, each through 1 F, so that at DC both pins keep
* the bias that R1 sets. vsense carries the short-circuit current out of xout.
cdrive drive xin 1
vdrive drive 0 dc 0 ac 1
csense xout sense 1
vsense sense 0 dc 0 ac 0

* A guess at mid-supply keeps plain Newton near the self-biased point, as in the rn bench.
.nodeset v(xin)={vdd/2} v(xout)={vdd/2}
* This bench keeps ngspice's gmin stepping, which the other benches on the core turn off. Where plain
* Newton and source stepping fail, ngspice's last resort is a transient op, and through the 1 F
* capacitors that never settles. At tt, 1.8 V, -30 C it read gm at code 1 as 0.071 mS against 0.118.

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

* The supply is passed as trim_on, since after the first analysis the name vdd means the node's voltage.
.csparam trim_on={vdd}
.csparam xtal_fosc={xtal_fosc}

* The bank sinks current from xout as xin rises, so gm = -Re(i(vsense)) over the 1 V drive is positive
* for a working bank. The state vectors are made before the first analysis, in the const plot, so they
* outlive the plots that each pass destroys. A pass whose analysis fails leaves found at 0 for its code,
* and then neither DNL nor the least step is printed.
.control
compose codes values 0 1 2 3 4 7 8 15 16 31 32 63 64 127 128 255
let gm = vector(256) * 0
let found = vector(256) * 0
let reading = 0
let present = 0
let index = 0

* CODES
while index < length(codes)
  let code = codes[index]
  let rest = code
  foreach source vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 vtrim5 vtrim6 vtrim7
    alter $source dc = trim_on * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
  end

  destroy all
  let reading = 0
  let present = 0
  ac lin 1 $&xtal_fosc $&xtal_fosc
  let reading = -real(i(vsense))
  let present = length(frequency)
  if present > 0
    let gm[code] = reading
    let found[code] = 1
    let gm_ms = 1e3 * reading
    set word = "$&code"
    echo "gm_{$word}_ms = $&gm_ms"
  end
  let index = index + 1
end

* DNL AND LEAST STEP AT THE CARRIES
let complete = 1
let index = 0
while index < length(codes)
  let code = codes[index]
  if found[code] = 0
    let complete = 0
  end
  let index = index + 1
end

let lsb = (gm[255] - gm[0]) / 255
if complete = 0
  echo "trim bench: a code has no figure, so no DNL or least step is given"
else
  if lsb <= 0
    echo "trim bench: gm(255) does not exceed gm(0), so no DNL or least step is given"
  else
    let least = (gm[1] - gm[0]) / lsb
    let bit = 0
    while bit < 8
      let upper = 2 ^ bit
      let rise = (gm[upper] - gm[upper - 1]) / lsb
      let dnl = rise - 1
      set word = "$&bit"
      echo "dnl_{$word}_lsb = $&dnl"
      if rise < least
        let least = rise
      end
      let bit = bit + 1
    end
    echo "step_least_lsb = $&least"
  end
end
.endc

.end
