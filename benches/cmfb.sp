gmc_biquad common-mode loops by Tian probe at the vtune trim
* ------------------------------------------------------------------------------
* cmfb.sp: common-mode loop gain and phase margin at the trim
* ------------------------------------------------------------------------------

.param vdd        = 1.2
.param vcm        = 0.7
.param ibias      = 5u
.param cload      = 0.5p
.param vtune      = 0.35
.param vtune_low  = 0.2
.param vtune_high = 1.0
.param fref       = 1.59meg

.csparam vcm        = {vcm}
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

* unit differential input, for the trim only
vinp         inp          0      dc {vcm} ac 0.5
vinn         inn          0      dc {vcm} ac 0.5 180

* ------------------------------------------------------------------------------
* Block and load
* ------------------------------------------------------------------------------

* The bench command replaces the include above with a copy of the netlist in
* which the load gates of each loop sit on a net of their own behind a probe.
xdut   inp inn outp outn vtune vcm ibias vdd vss gmc_biquad
cloadp outp vss {cload}
cloadn outn vss {cload}

* ------------------------------------------------------------------------------
* Trim and probe
* ------------------------------------------------------------------------------

* The trim is the one of the tune bench, on the sign of Re H(fref).
.control
let low            = vtune_low
let high           = vtune_high
let middle         = vtune_low
let step           = 0
let vtune_trim     = vtune_low
let trim_bracketed = 0
let f0_low_ratio   = 0
let f0_high_ratio  = 0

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
print vtune_trim trim_bracketed

* operating point and probes at the trim, the input sources silent
alterparam vtune = $&vtune_trim
reset
op
alter vinp acmag = 0
alter vinn acmag = 0

* probe begin
* probe end
.endc

.end
