gmc_biquad common-mode rejection at 100 kHz, vtune trimmed
* ------------------------------------------------------------------------------
* cmrr.sp: gmc_biquad differential and common-mode gain at 100 kHz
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

vdd          vdd          0      {vdd}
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
let acd_mag        = 0
let cmrr_db        = 0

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

* common-mode gain, both inputs ac 1 in phase
alter @vinp[acmag]   = 1
alter @vinn[acmag]   = 1
alter @vinn[acphase] = 0
ac lin 1 $&ftest $&ftest
let acd_mag = mag(v(outp) - v(outn))

let cmrr_db = db(add_mag/acd_mag)

print cmrr_db add_mag acd_mag vtune_trim trim_bracketed
.endc

.end
