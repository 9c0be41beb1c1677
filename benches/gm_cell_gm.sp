gm_cell transconductance into a floating 10 pF load
* ------------------------------------------------------------------------------
* gm_cell_gm.sp: gm_cell Gm, device gm and headroom
* ------------------------------------------------------------------------------

.param vdd   = 1.2
.param vtune = 0.35
.param ibias = 5u
.param vcm   = 0.7
.param cload = 10p
.param fmeas = 1meg

.csparam cload = {cload}
.csparam fmeas = {fmeas}
.csparam vcm   = {vcm}

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27

* ------------------------------------------------------------------------------
* Supplies and input
* ------------------------------------------------------------------------------

vdd    vdd   0     {vdd}
vss    vss   0     0

* unit differential input
vinp   inp   0     dc {vcm} ac 0.5
vinn   inn   0     dc {vcm} ac 0.5 180

* ------------------------------------------------------------------------------
* Cell and its tuning generator
* ------------------------------------------------------------------------------

* cell begin
.include ../build/gmc_biquad/gmc_biquad.spice

* pbias is tied to cmfb, so that the ideal loop below drives the tracking
* and the loop units of both sides alike
ibias  vdd   ibias {ibias}
vtune  vtune 0     {vtune}
xgen   vtune ibias nbias vdd vss tune_gen
xdut   inp inn outp outn cmfb cmfb nbias vdd vss gm_cell
* cell end

* ------------------------------------------------------------------------------
* Load and common-mode loop
* ------------------------------------------------------------------------------

cload  outp  outn  {cload}

* The loop output is clamped to the rails and the outputs are preset near vcm,
* because the unclamped loop also settles on a false point with cmfb far above
* vdd, held up by gate leakage of the loads.
bcm    cmdrive 0 v = min(max({vdd/2} + 200*((v(outp)+v(outn))/2 - {vcm}), 0), {vdd})
rcm    cmdrive cmfb 10k
ccm    cmfb  0     10p
.nodeset v(outp)={vcm} v(outn)={vcm} v(cmfb)={vdd/2}

* DC servo of the differential output. With the floating load alone the
* operating point is set only by the output conductance, and ngspice can settle
* on a latched point with one side in triode. The servo holds vod at zero at
* the operating point. Its 1e6 s time constant keeps it out of the gain read
* at 100 Hz, where a 1 s constant would still add 1.6 uS.
esrv   srvin 0     outp outn 1
rsrv   srvin srv   1meg
csrv   srv   0     1
gsrvp  outp  0     srv 0  1m
gsrvn  outn  0     srv 0 -1m

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------

.control
op
let vod_op_mv  = 1e3*(v(outp) - v(outn))
let vcm_out    = (v(outp) + v(outn))/2
print vod_op_mv vcm_out

* probes begin
* pair side A (xa1 xa2, drains on outn)
let gm_a       = @n.xdut.xa1.nsg13_lv_nmos[gm] + @n.xdut.xa2.nsg13_lv_nmos[gm]
let id_a       = @n.xdut.xa1.nsg13_lv_nmos[ids] + @n.xdut.xa2.nsg13_lv_nmos[ids]
let gm_device_us = 1e6*gm_a
let gmid_pair  = gm_a/id_a
let itail_ua   = 1e6*(@n.xdut.xt1.nsg13_lv_nmos[ids] + @n.xdut.xt2.nsg13_lv_nmos[ids])
let igen_ua    = 1e6*(@n.xgen.xp1.nsg13_lv_pmos[ids] + @n.xgen.xp2.nsg13_lv_pmos[ids])
print gm_device_us gmid_pair itail_ua igen_ua

* node outn, for the hand calculation
let gds_pair_us = 1e6*(@n.xdut.xa1.nsg13_lv_nmos[gds] + @n.xdut.xa2.nsg13_lv_nmos[gds])
let gds_load_us = 1e6*(@n.xdut.xc1.nsg13_lv_pmos[gds] + @n.xdut.xc2.nsg13_lv_pmos[gds]
+               + @n.xdut.xe1.nsg13_lv_pmos[gds] + @n.xdut.xe2.nsg13_lv_pmos[gds])
let cnode_pair = @n.xdut.xa1.nsg13_lv_nmos[cdd] + @n.xdut.xa1.nsg13_lv_nmos[cjd] + @n.xdut.xa1.nsg13_lv_nmos[cgdol]
+              + @n.xdut.xa2.nsg13_lv_nmos[cdd] + @n.xdut.xa2.nsg13_lv_nmos[cjd] + @n.xdut.xa2.nsg13_lv_nmos[cgdol]
let cnode_load = @n.xdut.xc1.nsg13_lv_pmos[cdd] + @n.xdut.xc1.nsg13_lv_pmos[cjd] + @n.xdut.xc1.nsg13_lv_pmos[cgdol]
+              + @n.xdut.xc2.nsg13_lv_pmos[cdd] + @n.xdut.xc2.nsg13_lv_pmos[cjd] + @n.xdut.xc2.nsg13_lv_pmos[cgdol]
+              + @n.xdut.xe1.nsg13_lv_pmos[cdd] + @n.xdut.xe1.nsg13_lv_pmos[cjd] + @n.xdut.xe1.nsg13_lv_pmos[cgdol]
+              + @n.xdut.xe2.nsg13_lv_pmos[cdd] + @n.xdut.xe2.nsg13_lv_pmos[cjd] + @n.xdut.xe2.nsg13_lv_pmos[cgdol]
let cnode_ff   = 1e15*(cnode_pair + cnode_load)
print gds_pair_us gds_load_us cnode_ff

* headroom, VDS - VDSsat (the PMOS values print positive); xmr is the
* triode degeneration of the V-to-I stage and is left out
let margin_xa1_mv = 1e3*(@n.xdut.xa1.nsg13_lv_nmos[vds] - @n.xdut.xa1.nsg13_lv_nmos[vdss])
let margin_xa2_mv = 1e3*(@n.xdut.xa2.nsg13_lv_nmos[vds] - @n.xdut.xa2.nsg13_lv_nmos[vdss])
let margin_xb1_mv = 1e3*(@n.xdut.xb1.nsg13_lv_nmos[vds] - @n.xdut.xb1.nsg13_lv_nmos[vdss])
let margin_xb2_mv = 1e3*(@n.xdut.xb2.nsg13_lv_nmos[vds] - @n.xdut.xb2.nsg13_lv_nmos[vdss])
let margin_xc1_mv = 1e3*(@n.xdut.xc1.nsg13_lv_pmos[vds] - @n.xdut.xc1.nsg13_lv_pmos[vdss])
let margin_xc2_mv = 1e3*(@n.xdut.xc2.nsg13_lv_pmos[vds] - @n.xdut.xc2.nsg13_lv_pmos[vdss])
let margin_xd1_mv = 1e3*(@n.xdut.xd1.nsg13_lv_pmos[vds] - @n.xdut.xd1.nsg13_lv_pmos[vdss])
let margin_xd2_mv = 1e3*(@n.xdut.xd2.nsg13_lv_pmos[vds] - @n.xdut.xd2.nsg13_lv_pmos[vdss])
let margin_xe1_mv = 1e3*(@n.xdut.xe1.nsg13_lv_pmos[vds] - @n.xdut.xe1.nsg13_lv_pmos[vdss])
let margin_xe2_mv = 1e3*(@n.xdut.xe2.nsg13_lv_pmos[vds] - @n.xdut.xe2.nsg13_lv_pmos[vdss])
let margin_xf1_mv = 1e3*(@n.xdut.xf1.nsg13_lv_pmos[vds] - @n.xdut.xf1.nsg13_lv_pmos[vdss])
let margin_xf2_mv = 1e3*(@n.xdut.xf2.nsg13_lv_pmos[vds] - @n.xdut.xf2.nsg13_lv_pmos[vdss])
let margin_xt1_mv = 1e3*(@n.xdut.xt1.nsg13_lv_nmos[vds] - @n.xdut.xt1.nsg13_lv_nmos[vdss])
let margin_xt2_mv = 1e3*(@n.xdut.xt2.nsg13_lv_nmos[vds] - @n.xdut.xt2.nsg13_lv_nmos[vdss])
let margin_xn0a_mv = 1e3*(@n.xgen.xn0a.nsg13_lv_nmos[vds] - @n.xgen.xn0a.nsg13_lv_nmos[vdss])
let margin_xn1_mv = 1e3*(@n.xgen.xn1.nsg13_lv_nmos[vds] - @n.xgen.xn1.nsg13_lv_nmos[vdss])
let margin_xmv_mv = 1e3*(@n.xgen.xmv.nsg13_lv_nmos[vds] - @n.xgen.xmv.nsg13_lv_nmos[vdss])
let margin_xp1_mv = 1e3*(@n.xgen.xp1.nsg13_lv_pmos[vds] - @n.xgen.xp1.nsg13_lv_pmos[vdss])
let margin_xp2_mv = 1e3*(@n.xgen.xp2.nsg13_lv_pmos[vds] - @n.xgen.xp2.nsg13_lv_pmos[vdss])
let margin_xnb_mv = 1e3*(@n.xgen.xnb.nsg13_lv_nmos[vds] - @n.xgen.xnb.nsg13_lv_nmos[vdss])
print margin_xa1_mv margin_xa2_mv margin_xb1_mv margin_xb2_mv margin_xc1_mv
print margin_xc2_mv margin_xd1_mv margin_xd2_mv margin_xe1_mv margin_xe2_mv
print margin_xf1_mv margin_xf2_mv margin_xt1_mv margin_xt2_mv
print margin_xn0a_mv margin_xn1_mv margin_xmv_mv margin_xp1_mv margin_xp2_mv margin_xnb_mv
* probes end

* open-circuit differential gain, far below the pole of the floating load
ac lin 1 100 100
let gain_db = db(mag(v(outp) - v(outn)))
print gain_db

* Gm from the capacitor voltage at one frequency
ac lin 1 $&fmeas $&fmeas
let gm_us = 1e6*mag(v(outp) - v(outn))*2*pi*fmeas*cload
print gm_us
.endc

.end
