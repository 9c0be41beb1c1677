gmc_biquad device headroom at rest and at the signal peak
* ------------------------------------------------------------------------------
* headroom.sp: gmc_biquad VDS - VDSsat margins at one vtune
* ------------------------------------------------------------------------------

.param vdd       = 1.2
.param vcm       = 0.7
.param ibias     = 5u
.param cload     = 0.5p
.param vtune     = 0.35
.param swing_vpp = 0.2
.param headroom  = 0.05

.csparam vcm       = {vcm}
.csparam swing_vpp = {swing_vpp}
.csparam headroom  = {headroom}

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

* differential DC input, split about vcm
vinp         inp          0      dc {vcm}
vinn         inn          0      dc {vcm}

* ------------------------------------------------------------------------------
* Block and load
* ------------------------------------------------------------------------------

xdut   inp inn outp outn vtune vcm ibias vdd vss gmc_biquad
cloadp outp vss {cload}
cloadn outn vss {cload}

* ------------------------------------------------------------------------------
* Operating points and margins
* ------------------------------------------------------------------------------

* The probe sections are filled by orpine-sizer crossings with one line per
* device of the written netlist: 1e3*(vds - vdss - headroom), in mV. PSP
* prints vds and vdss of a PMOS positive, so one expression serves both types.
* The peak is found by secant steps on the DC input, from the rest point and a
* unit-gain guess. The steps stop within 10 uV, because the operating point
* itself repeats only to a few uV, and a step of zero would divide by zero.
* The vectors that the steps update are made before the first analysis,
* because a later let would put them in that analysis' plot.
.control
let target       = swing_vpp/2
let vid_a        = 0
let vod_a        = 0
let vid_b        = 0
let vod_b        = 0
let slope        = 0
let step         = 0
let vinp_dc      = vcm
let vinn_dc      = vcm
let vod_rest_mv  = 0
let vid_plus_mv  = 0
let vod_plus_mv  = 0
let vid_minus_mv = 0
let vod_minus_mv = 0

* rest
op
let vod_rest_mv = 1e3*(v(outp) - v(outn))
let vod_a       = v(outp) - v(outn)
* rest probes begin
* rest probes end
print vod_rest_mv

* positive peak
let vid_a = 0
let vid_b = target
let step  = 0
while step < 6
  let vinp_dc = vcm + vid_b/2
  let vinn_dc = vcm - vid_b/2
  alter vinp dc = $&vinp_dc
  alter vinn dc = $&vinn_dc
  op
  let vod_b = v(outp) - v(outn)
  if abs(vod_b - target) > 1e-5
    if abs(vid_b - vid_a) > 1e-9
      let slope = (vod_b - vod_a)/(vid_b - vid_a)
      let vid_a = vid_b
      let vod_a = vod_b
      let vid_b = vid_b + (target - vod_b)/slope
    end
  end
  let step = step + 1
end
let vinp_dc = vcm + vid_b/2
let vinn_dc = vcm - vid_b/2
alter vinp dc = $&vinp_dc
alter vinn dc = $&vinn_dc
op
let vid_plus_mv = 1e3*vid_b
let vod_plus_mv = 1e3*(v(outp) - v(outn))
* plus probes begin
* plus probes end
print vid_plus_mv
print vod_plus_mv

* negative peak, from the positive one through the rest point
let vid_a = 0
let vod_a = 1e-3*vod_rest_mv
let vid_b = -vid_b
let step  = 0
while step < 6
  let vinp_dc = vcm + vid_b/2
  let vinn_dc = vcm - vid_b/2
  alter vinp dc = $&vinp_dc
  alter vinn dc = $&vinn_dc
  op
  let vod_b = v(outp) - v(outn)
  if abs(vod_b + target) > 1e-5
    if abs(vid_b - vid_a) > 1e-9
      let slope = (vod_b - vod_a)/(vid_b - vid_a)
      let vid_a = vid_b
      let vod_a = vod_b
      let vid_b = vid_b - (target + vod_b)/slope
    end
  end
  let step = step + 1
end
let vinp_dc = vcm + vid_b/2
let vinn_dc = vcm - vid_b/2
alter vinp dc = $&vinp_dc
alter vinn dc = $&vinn_dc
op
let vid_minus_mv = 1e3*vid_b
let vod_minus_mv = 1e3*(v(outp) - v(outn))
* minus probes begin
* minus probes end
print vid_minus_mv
print vod_minus_mv
.endc

.end
