gmc_biquad common-mode loops through the hand-drawn probes at a fixed vtune
* ------------------------------------------------------------------------------
* hand_probe.sp: loop gain and margin of both loops, probes drawn by hand
* ------------------------------------------------------------------------------

.param vdd   = 1.2
.param vcm   = 0.7
.param ibias = 5u
.param cload = 0.5p
.param vtune = 0.336

.csparam vcm = {vcm}

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

.include gmc_biquad_hand_probe.spice

vdd          vdd          0      {vdd}
vss          vss          0      0
vbias_supply bias_supply  0      {vdd}
ibias        bias_supply  ibias  {ibias}
vvcm         vcm          0      {vcm}
vvtune       vtune        0      {vtune}
vinp         inp          0      {vcm}
vinn         inn          0      {vcm}

xdut   inp inn outp outn vtune vcm ibias vdd vss gmc_biquad
cloadp outp vss {cload}
cloadn outn vss {cload}

* The loop gain is worked out here in the control language, apart from the
* project's own arithmetic: ac1 and ac2 are the voltage and current
* injections of the v1 loop, ac3 and ac4 those of the output loop.
.control
op
alter v.xdut.vtian1 acmag = 1
ac dec 20 1 1g
alter v.xdut.vtian1 acmag = 0
alter i.xdut.itian1 acmag = 1
ac dec 20 1 1g
alter i.xdut.itian1 acmag = 0
alter v.xdut.vtian2 acmag = 1
ac dec 20 1 1g
alter v.xdut.vtian2 acmag = 0
alter i.xdut.itian2 acmag = 1
ac dec 20 1 1g

let tv1 = -ac1.v(xdut.cm1)/ac1.v(xdut.cm1_gates)
let ti1 = -ac2.i(v.xdut.vtian1)/(ac2.i(v.xdut.vtian1) + 1)
let t1  = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tv2 = -ac3.v(xdut.cm2)/ac3.v(xdut.cm2_gates)
let ti2 = -ac4.i(v.xdut.vtian2)/(ac4.i(v.xdut.vtian2) + 1)
let t2  = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let gain1 = mag(t1)
let gain2 = mag(t2)
let phase1 = 180/pi*cph(t1)
let phase2 = 180/pi*cph(t2)
meas ac unity1 when gain1=1 fall=1
meas ac unity2 when gain2=1 fall=1
meas ac phase_unity1 find phase1 at=unity1
meas ac phase_unity2 find phase2 at=unity2
let loop_gain_db_v1  = db(gain1[0])
let loop_gain_db_out = db(gain2[0])
let pm_deg_v1  = 180 + phase_unity1
let pm_deg_out = 180 + phase_unity2
print loop_gain_db_v1 pm_deg_v1 loop_gain_db_out pm_deg_out
.endc

.end
