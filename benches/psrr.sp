gmc_biquad supply rejection at 100 kHz, vtune trimmed
* ------------------------------------------------------------------------------
* psrr.sp: gmc_biquad differential and supply gain at 100 kHz
* ------------------------------------------------------------------------------

.param vdd        = 1.2
.param vcm        = 0.7
.param ibias      = 5u
.param cload      = 0.5p
.param vtune      = 0.35
.param vtune_low  = 0.2
.param vtune_high = 1.0
.param fref       = 1.59meg
.param ftest      = 100k

.csparam vtune_low  = {vtune_low}
.csparam vtune_high = {vtune_high}
.csparam fref       = {fref}
.csparam ftest      = {ftest}

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

.include ../build/gmc_biquad/gmc_biquad.spice

* ------------------------------------------------------------------------------
* Supplies, bias and input
* ------------------------------------------------------------------------------

vdd          vdd          0      dc {vdd} ac 0
vss          vss          0      0
vbias_supply bias_supply  0      {vdd}
ibias        bias_supply  ibias  {ibias}
vvcm         vcm          0      {vcm}
vvtune       vtune        0      {vtune}

* unit differential input
vinp         inp          0      dc {vcm} ac 0.5
vinn         inn          0      dc {vcm} ac 0.5 180

* ------------------------------------------------------------------------------
* Block and load
* ------------------------------------------------------------------------------

xdut   inp inn outp outn vtune vcm ibias vdd vss gmc_biquad
cloadp outp vss {cload}
cloadn outn vss {cload}

* ------------------------------------------------------------------------------
* Trim and rejection
* ------------------------------------------------------------------------------

* The trim is the bisection of tune.sp on the sign of Re H(fref), with the
* range ends read at fref alone as in noise.sp. A mismatch sample moves it.
.control
let low            = vtune_low
let high           = vtune_high
let middle         = vtune_low
let step           = 0
let end_low        = 0
let end_high       = 0
let vtune_trim     = vtune_low
let trim_bracketed = 0
let add_mag        = 0
let avd_mag        = 0
let psrr_db        = 0

* tuning range ends
alterparam vtune = $&vtune_low
reset
ac lin 1 $&fref $&fref
let end_low = real(v(outp) - v(outn))

alterparam vtune = $&vtune_high
reset
ac lin 1 $&fref $&fref
let end_high = real(v(outp) - v(outn))

if end_low > 0
  let vtune_trim = vtune_low
else
  if end_high < 0
    let vtune_trim = vtune_high
  else
    let trim_bracketed = 1
  end
end

* bisection
if trim_bracketed > 0
  while step < 16
    let middle = (low + high)/2
    alterparam vtune = $&middle
    reset
    ac lin 1 $&fref $&fref
    let response = real(v(outp) - v(outn))
    if response > 0
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let vtune_trim = (low + high)/2
end

* differential gain at the trim
alterparam vtune = $&vtune_trim
reset
ac lin 1 $&ftest $&ftest
let add_mag = mag(v(outp) - v(outn))

* supply gain, vdd ac 1 and the inputs ac 0
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vdd[acmag]  = 1
ac lin 1 $&ftest $&ftest
let avd_mag = mag(v(outp) - v(outn))

let psrr_db = db(add_mag/avd_mag)

print psrr_db add_mag avd_mag vtune_trim trim_bracketed
.endc

.end
