gmc_biquad output response to a 100 mV supply step at the 1.59 MHz trim
* ------------------------------------------------------------------------------
* supply.sp: gmc_biquad outputs through a VDD step up and back down
* ------------------------------------------------------------------------------

.param vdd        = 1.2
.param vcm        = 0.7
.param ibias      = 5u
.param cload      = 0.5p
.param vtune      = 0.35
.param vtune_low  = 0.2
.param vtune_high = 1.0
.param fref       = 1.59meg
.param vstep      = 0.1
.param t_edge     = 10n
.param t_rise     = 1u
.param window     = 10u
.param t_fall     = {t_rise + window}
.param t_stop     = {t_fall + window}

.csparam vtune_low  = {vtune_low}
.csparam vtune_high = {vtune_high}
.csparam fref       = {fref}
.csparam t_stop     = {t_stop}

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

.include ../build/gmc_biquad/gmc_biquad.spice

* ------------------------------------------------------------------------------
* Supplies, bias and input
* ------------------------------------------------------------------------------

* The step source is in series with the supply and holds 0 V at DC, so the
* operating points of the trim's AC runs are those of tune.sp. The bias
* supply stays flat.
vdd          vdd_dc       0      {vdd}
vstep        vdd          vdd_dc dc 0 pwl(0 0 {t_rise} 0 {t_rise + t_edge} {vstep}
+                                         {t_fall} {vstep} {t_fall + t_edge} 0)
vss          vss          0      0
vbias_supply bias_supply  0      {vdd}
ibias        bias_supply  ibias  {ibias}
vvcm         vcm          0      {vcm}
vvtune       vtune        0      {vtune}

vinp         inp          0      dc {vcm} ac 0.5
vinn         inn          0      dc {vcm} ac 0.5 180

* ------------------------------------------------------------------------------
* Block and load
* ------------------------------------------------------------------------------

xdut   inp inn outp outn vtune vcm ibias vdd vss gmc_biquad
cloadp outp vss {cload}
cloadn outn vss {cload}

* ------------------------------------------------------------------------------
* Trim and step
* ------------------------------------------------------------------------------

* The trim is the bisection of tune.sp on the sign of Re H(fref), with the
* range ends read at fref alone as in noise.sp.
.control
let low            = vtune_low
let high           = vtune_high
let middle         = vtune_low
let step           = 0
let end_low        = 0
let end_high       = 0
let vtune_trim     = vtune_low
let trim_bracketed = 0

* tuning range ends
alterparam vtune = $&vtune_low
reset
ac lin 1 $&fref $&fref
let end_low = real(v(outp) - v(outn))

alterparam vtune = $&vtune_high
reset
ac lin 1 $&fref $&fref
let end_high = real(v(outp) - v(outn))

* Outside the range the deck clamps vtune at the nearer end and still
* steps the supply there.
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

* step up and back down at the trim
alterparam vtune = $&vtune_trim
reset
tran 1n $&t_stop 0 2n
set wr_singlescale
wrdata supply.data v(outp) v(outn) v(vdd)

print vtune_trim trim_bracketed
.endc

.end
