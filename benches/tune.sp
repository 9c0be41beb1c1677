gmc_biquad trimmed to 1.59 MHz, response and supply current
* ------------------------------------------------------------------------------
* tune.sp: gmc_biquad vtune trim, f0, Q, gain and current
* ------------------------------------------------------------------------------

.param vdd        = 1.2
.param vcm        = 0.7
.param ibias      = 5u
.param cload      = 0.5p
.param vtune      = 0.35
.param vtune_low  = 0.2
.param vtune_high = 1.0
.param fref       = 1.59meg

.csparam vtune_low  = {vtune_low}
.csparam vtune_high = {vtune_high}
.csparam fref       = {fref}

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
* Trim and figures
* ------------------------------------------------------------------------------

* The trim runs on the sign of Re H(fref), which turns positive as the -90
* degree point passes fref, and needs no measure. The vectors that the loop
* updates are made before the first analysis, because a later let would put
* them in that analysis' plot.
.control
let low            = vtune_low
let high           = vtune_high
let middle         = vtune_low
let step           = 0
let vtune_trim     = vtune_low
let trim_bracketed = 0
let f0_low_ratio   = 0
let f0_high_ratio  = 0
let f0_error_pct   = 0
let q              = 0
let gain_db        = 0
let idd_ua         = 0

* tuning range ends
alterparam vtune = $&vtune_low
reset
ac dec 100 1k 100meg
let phase = 180/pi*cph(v(outp) - v(outn))
meas ac f0_low_hz when phase=-90
let f0_low_ratio = f0_low_hz/fref

alterparam vtune = $&vtune_high
reset
ac dec 100 1k 100meg
let phase = 180/pi*cph(v(outp) - v(outn))
meas ac f0_high_hz when phase=-90
let f0_high_ratio = f0_high_hz/fref

* Outside the range the deck clamps vtune at the nearer end and still prints
* every figure, so that the row fails with its figure.
if f0_low_ratio > 1
  let vtune_trim = vtune_low
else
  if f0_high_ratio < 1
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

* response at the trim
alterparam vtune = $&vtune_trim
reset
ac dec 100 1k 100meg
let response  = v(outp) - v(outn)
let magnitude = mag(response)
let phase     = 180/pi*cph(response)
meas ac f0_hz when phase=-90
meas ac gain_f0 find magnitude at=f0_hz
let f0_error_pct = 100*(f0_hz/fref - 1)
let q            = gain_f0/magnitude[0]
let gain_db      = db(magnitude[0])

* supply current at the trim
op
let idd_ua = -1e6*(i(vdd) + i(vbias_supply))

print f0_error_pct q gain_db idd_ua f0_low_ratio f0_high_ratio vtune_trim trim_bracketed
.endc

.end
