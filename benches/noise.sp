gmc_biquad output noise at the 1.59 MHz trim
* ------------------------------------------------------------------------------
* noise.sp: gmc_biquad integrated output noise and dynamic range
* ------------------------------------------------------------------------------

.param vdd        = 1.2
.param vcm        = 0.7
.param ibias      = 5u
.param cload      = 0.5p
.param vtune      = 0.35
.param vtune_low  = 0.2
.param vtune_high = 1.0
.param fref       = 1.59meg
.param swing_vpp  = 0.2
.param band_low   = 100
.param band_high  = 15.9meg

.csparam vtune_low  = {vtune_low}
.csparam vtune_high = {vtune_high}
.csparam fref       = {fref}
.csparam swing_vpp  = {swing_vpp}
.csparam band_low   = {band_low}
.csparam band_high  = {band_high}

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

vinp         inp          0      dc {vcm} ac 0.5
vinn         inn          0      dc {vcm} ac 0.5 180

* ------------------------------------------------------------------------------
* Block and load
* ------------------------------------------------------------------------------

xdut   inp inn outp outn vtune vcm ibias vdd vss gmc_biquad
cloadp outp vss {cload}
cloadn outn vss {cload}

* ------------------------------------------------------------------------------
* Trim and noise
* ------------------------------------------------------------------------------

* The trim is the bisection of tune.sp on the sign of Re H(fref). The range
* ends are read at fref alone, which is all that the clamp needs.
.control
let low            = vtune_low
let high           = vtune_high
let middle         = vtune_low
let step           = 0
let end_low        = 0
let end_high       = 0
let vtune_trim     = vtune_low
let trim_bracketed = 0
let vn_squared     = 0
let vn_uv          = 0
let dr_db          = 0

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

* output noise over the band
alterparam vtune = $&vtune_trim
reset
noise v(outp, outn) vinp dec 50 $&band_low $&band_high
let vn_squared = onoise_total^2

* ngspice leaves the integrated plot current, and its decade grid ends at the
* last point below band_high (15.85 MHz at 50 points a decade). The spectrum
* plot is taken up again, and the rest of the band is added at the density
* of that last point.
setplot previous
let top = length(frequency) - 1
let vn_squared = vn_squared + onoise_spectrum[top]^2*(band_high - frequency[top])
let vn_uv = 1e6*sqrt(vn_squared)
let dr_db = 20*log10(swing_vpp/(2*sqrt(2))/sqrt(vn_squared))
wrdata noise_density.data onoise_spectrum

print vn_uv dr_db vtune_trim trim_bracketed
.endc

.end
