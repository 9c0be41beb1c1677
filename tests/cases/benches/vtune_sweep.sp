gmc_biquad response at 1.59 MHz over vtune
* ------------------------------------------------------------------------------
* vtune_sweep.sp: gmc_biquad H(1.59 MHz) on a vtune grid
* ------------------------------------------------------------------------------

.param vdd        = 1.2
.param vcm        = 0.7
.param ibias      = 5u
.param cload      = 0.5p
.param vtune      = 0.2
.param vtune_low  = 0.2
.param vtune_step = 0.01
.param points     = 81
.param fref       = 1.59meg

.csparam vtune_low  = {vtune_low}
.csparam vtune_step = {vtune_step}
.csparam points     = {points}
.csparam fref       = {fref}

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27

.include ../../../build/gmc_biquad/gmc_biquad.spice

vdd          vdd          0      {vdd}
vss          vss          0      0
vbias_supply bias_supply  0      {vdd}
ibias        bias_supply  ibias  {ibias}
vvcm         vcm          0      {vcm}
vvtune       vtune        0      {vtune}
vinp         inp          0      dc {vcm} ac 0.5
vinn         inn          0      dc {vcm} ac 0.5 180

xdut   inp inn outp outn vtune vcm ibias vdd vss gmc_biquad
cloadp outp vss {cload}
cloadn outn vss {cload}

* The source is stepped with alter, not the bench's alterparam and reset, so
* the grid is a second path to the same response. Each point is echoed as a
* sweep line, because wrdata cannot write vectors of the constant plot.
.control
let step  = 0
let value = vtune_low
while step < points
  let value = vtune_low + step*vtune_step
  alter vvtune dc = $&value
  ac lin 1 $&fref $&fref
  let response_real = real(v(outp) - v(outn))
  let response_imag = imag(v(outp) - v(outn))
  echo sweep $&value $&response_real $&response_imag
  let step = step + 1
end
let sweep_points = step
print sweep_points
.endc

.end
