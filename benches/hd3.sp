gmc_biquad third harmonic of a 200 mVpp tone at f0/5, trimmed to 1.59 MHz
* ------------------------------------------------------------------------------
* hd3.sp: gmc_biquad coherent tone record for the HD3 spectrum
* ------------------------------------------------------------------------------

.param vdd            = 1.2
.param vcm            = 0.7
.param ibias          = 5u
.param cload          = 0.5p
.param vtune          = 0.35
.param vtune_low      = 0.2
.param vtune_high     = 1.0
.param fref           = 1.59meg
.param ftone          = 318k
.param vpeak          = 50m
.param settle_periods = 20
.param record_periods = 16
.param period_points  = 64
.param point_steps    = 8
.param tran_reltol    = 1e-5
.param tstep          = {1/(ftone*period_points)}
.param tstart         = {settle_periods/ftone}
.param tstop          = {(settle_periods + record_periods)/ftone}

.csparam vtune_low      = {vtune_low}
.csparam vtune_high     = {vtune_high}
.csparam fref           = {fref}
.csparam ftone          = {ftone}
.csparam tran_reltol    = {tran_reltol}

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

* The tone is a sine in antiphase on the two inputs from t = 0, so the
* transient starts at the operating point with zero differential input.
vinp         inp          0      dc {vcm} ac 0.5     sin({vcm} {vpeak} {ftone} 0 0 0)
vinn         inn          0      dc {vcm} ac 0.5 180 sin({vcm} {vpeak} {ftone} 0 0 180)

* ------------------------------------------------------------------------------
* Block and load
* ------------------------------------------------------------------------------

xdut   inp inn outp outn vtune vcm ibias vdd vss gmc_biquad
cloadp outp vss {cload}
cloadn outn vss {cload}

* ------------------------------------------------------------------------------
* Trim and tone record
* ------------------------------------------------------------------------------

* The trim is the bisection of tune.sp on the sign of Re H(fref), with the
* range ends read at fref alone as in noise.sp.
*
* The record starts settle_periods (62.9 us) after the tone. The differential
* start-up decays with 2Q/w0 = 0.14 us, and the slowest common-mode loop of
* the block, with its pole at 30 kHz to 45 kHz, with at most 5.3 us. After
* 444 and 11.9 of these time constants the common-mode step that the tone
* sets up through even-order terms is below 1e-5 of its size.
*
* The .tran card is run by the run command after the trim. Its times are
* parameters because $& hands a vector to a command with six digits, and a
* span off whole periods by that rounding left a skirt at -104 dBc beside the
* fundamental. With reltol 1e-5 and a time step of an eighth of the record
* grid, HD3 at tt lies within 0.001 dB of a run at 1e-6 and a 32nd.
.tran {tstep} {tstop} {tstart} {tstep/point_steps}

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

* tone at the trim
alterparam vtune = $&vtune_trim
reset
option reltol = $&tran_reltol
run
linearize v(outp) v(outn)
let vod  = v(outp) - v(outn)
let tone = 0*vod + ftone
set wr_singlescale
wrdata hd3.data vod tone

print vtune_trim trim_bracketed
.endc

.end
