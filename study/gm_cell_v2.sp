gm_cell_v2 trimmed to its Gm target by the degeneration gate
* ------------------------------------------------------------------------------
* gm_cell_v2.sp: gm_cell_v2 trim, Gm, gain, current and headroom
* ------------------------------------------------------------------------------

.param vdd    = 1.2
.param vcm    = 0.7
.param ibias  = 5u
.param cload  = 10p
.param fmeas  = 1meg
.param vdeg   = 0.6
.param gm_target = 97u
.param vdeg_low  = 0.2
.param vdeg_high = 1.0

.csparam cload     = {cload}
.csparam fmeas     = {fmeas}
.csparam gm_target = {gm_target}
.csparam vdeg_low  = {vdeg_low}
.csparam vdeg_high = {vdeg_high}

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27

vdd    vdd   0     {vdd}
vss    vss   0     0
vinp   inp   0     dc {vcm} ac 0.5
vinn   inn   0     dc {vcm} ac 0.5 180
vvdeg  vdeg  0     {vdeg}
ibias  vdd   nbias {ibias}

* The study fills this section with gm_cell_v2 and bias_v2.
* cells begin
* cells end

xbias  nbias vss bias
xdut   inp inn outp outn cmfb cmfb nbias vdeg vdd vss cell

cload  outp  outn  {cload}
bcm    cmdrive 0 v = min(max({vdd/2} + 200*((v(outp)+v(outn))/2 - {vcm}), 0), {vdd})
rcm    cmdrive cmfb 10k
ccm    cmfb  0     10p
.nodeset v(outp)={vcm} v(outn)={vcm} v(cmfb)={vdd/2}
esrv   srvin 0     outp outn 1
rsrv   srvin srv   1meg
csrv   srv   0     1
gsrvp  outp  0     srv 0  1m
gsrvn  outn  0     srv 0 -1m

.control
let low   = vdeg_low
let high  = vdeg_high
let step  = 0
let middle = 0
let gm_low_us  = 0
let gm_high_us = 0
let gm_now     = 0
let vdeg_trim  = 0
let trim_bracketed = 0

* Gm at both ends of the gate range
alterparam vdeg = $&vdeg_low
reset
ac lin 1 $&fmeas $&fmeas
let gm_low_us = 1e6*mag(v(outp) - v(outn))*2*pi*fmeas*cload
alterparam vdeg = $&vdeg_high
reset
ac lin 1 $&fmeas $&fmeas
let gm_high_us = 1e6*mag(v(outp) - v(outn))*2*pi*fmeas*cload
print gm_low_us gm_high_us

* bisection of the gate onto the target
if gm_low_us < 1e6*gm_target
  if gm_high_us > 1e6*gm_target
    let trim_bracketed = 1
  end
end
while step < 18
  let middle = (low + high)/2
  alterparam vdeg = $&middle
  reset
  ac lin 1 $&fmeas $&fmeas
  let gm_now = mag(v(outp) - v(outn))*2*pi*fmeas*cload
  if gm_now > gm_target
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let vdeg_trim = (low + high)/2
print vdeg_trim trim_bracketed
alterparam vdeg = $&vdeg_trim
reset
op
let cell_ua = -1e6*i(vdd)
let tail_ua = 1e6*(@n.xdut.xta1.nsg13_lv_nmos[ids] + @n.xdut.xta2.nsg13_lv_nmos[ids]
+          + @n.xdut.xtb1.nsg13_lv_nmos[ids] + @n.xdut.xtb2.nsg13_lv_nmos[ids])
let gm_pair_us = 1e6*(@n.xdut.xa1.nsg13_lv_nmos[gm] + @n.xdut.xa2.nsg13_lv_nmos[gm])
let gmb_pair_us = 1e6*(@n.xdut.xa1.nsg13_lv_nmos[gmb] + @n.xdut.xa2.nsg13_lv_nmos[gmb])
let gds_deg_us = 1e6*@n.xdut.xdeg.nsg13_lv_nmos[gds]
let v_sa = v(xdut.sa)
let v_sb = v(xdut.sb)
print cell_ua tail_ua gm_pair_us gmb_pair_us gds_deg_us v_sa v_sb
* margins begin
* margins end
ac lin 1 100 100
let gain_db = db(mag(v(outp) - v(outn)))
print gain_db
ac lin 1 $&fmeas $&fmeas
let gm_us = 1e6*mag(v(outp) - v(outn))*2*pi*fmeas*cload
print gm_us
.endc
.end
