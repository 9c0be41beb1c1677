gm_cell transconductance into a floating 10 pF load
* ------------------------------------------------------------------------------
* gm_cell_gm.sp: gm_cell Gm, device gm and headroom
* ------------------------------------------------------------------------------

.param vdd   = 1.2
.param itail = 17u
.param vcm   = 0.7
.param cload = 10p
.param fmeas = 1meg

.csparam cload = {cload}
.csparam fmeas = {fmeas}

.lib cornerMOSlv.lib mos_tt
.include ../templates/gm_cell.spice
.temp 27

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vdd    vdd   0     {vdd}
vss    vss   0     0

* tail reference, 1:1 with the two tail units of the cell
iref   vdd   nbias {itail}
xr1    nbias nbias vss vss sg13_lv_nmos w=10u l=2u ng=1
xr2    nbias nbias vss vss sg13_lv_nmos w=10u l=2u ng=1

* unit differential input
vinp   inp   0     dc {vcm} ac 0.5
vinn   inn   0     dc {vcm} ac 0.5 180

* ------------------------------------------------------------------------------
* Cell, load and common-mode loop
* ------------------------------------------------------------------------------

xdut   inp inn outp outn cmfb nbias vdd vss gm_cell
cload  outp  outn  {cload}

* The loop output is clamped to the rails and the outputs are preset near vcm,
* because the unclamped loop also settles on a false point with cmfb far above
* vdd, held up by gate leakage of the loads.
bcm    cmdrive 0 v = min(max({vdd/2} + 200*((v(outp)+v(outn))/2 - {vcm}), 0), {vdd})
rcm    cmdrive cmfb 10k
ccm    cmfb  0     10p
.nodeset v(outp)={vcm} v(outn)={vcm} v(cmfb)={vdd/2}

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------

.control
op

* pair side A (xa1 xa2, drains on outn)
let gm_a       = @n.xdut.xa1.nsg13_lv_nmos[gm] + @n.xdut.xa2.nsg13_lv_nmos[gm]
let id_a       = @n.xdut.xa1.nsg13_lv_nmos[ids] + @n.xdut.xa2.nsg13_lv_nmos[ids]
let gm_device_us = 1e6*gm_a
let gmid_pair  = gm_a/id_a
let itail_ua   = 1e6*(@n.xdut.xt1.nsg13_lv_nmos[ids] + @n.xdut.xt2.nsg13_lv_nmos[ids])
let vcm_out    = (v(outp) + v(outn))/2
print gm_device_us gmid_pair itail_ua vcm_out

* node outn, for the hand calculation
let gds_pair_us = 1e6*(@n.xdut.xa1.nsg13_lv_nmos[gds] + @n.xdut.xa2.nsg13_lv_nmos[gds])
let gds_load_us = 1e6*(@n.xdut.xc1.nsg13_lv_pmos[gds] + @n.xdut.xc2.nsg13_lv_pmos[gds])
let cnode_pair = @n.xdut.xa1.nsg13_lv_nmos[cdd] + @n.xdut.xa1.nsg13_lv_nmos[cjd] + @n.xdut.xa1.nsg13_lv_nmos[cgdol]
+              + @n.xdut.xa2.nsg13_lv_nmos[cdd] + @n.xdut.xa2.nsg13_lv_nmos[cjd] + @n.xdut.xa2.nsg13_lv_nmos[cgdol]
let cnode_load = @n.xdut.xc1.nsg13_lv_pmos[cdd] + @n.xdut.xc1.nsg13_lv_pmos[cjd] + @n.xdut.xc1.nsg13_lv_pmos[cgdol]
+              + @n.xdut.xc2.nsg13_lv_pmos[cdd] + @n.xdut.xc2.nsg13_lv_pmos[cjd] + @n.xdut.xc2.nsg13_lv_pmos[cgdol]
let cnode_ff   = 1e15*(cnode_pair + cnode_load)
print gds_pair_us gds_load_us cnode_ff

* headroom, VDS - VDSsat (the PMOS values print positive)
let margin_xa1_mv = 1e3*(@n.xdut.xa1.nsg13_lv_nmos[vds] - @n.xdut.xa1.nsg13_lv_nmos[vdss])
let margin_xa2_mv = 1e3*(@n.xdut.xa2.nsg13_lv_nmos[vds] - @n.xdut.xa2.nsg13_lv_nmos[vdss])
let margin_xb1_mv = 1e3*(@n.xdut.xb1.nsg13_lv_nmos[vds] - @n.xdut.xb1.nsg13_lv_nmos[vdss])
let margin_xb2_mv = 1e3*(@n.xdut.xb2.nsg13_lv_nmos[vds] - @n.xdut.xb2.nsg13_lv_nmos[vdss])
let margin_xc1_mv = 1e3*(@n.xdut.xc1.nsg13_lv_pmos[vds] - @n.xdut.xc1.nsg13_lv_pmos[vdss])
let margin_xc2_mv = 1e3*(@n.xdut.xc2.nsg13_lv_pmos[vds] - @n.xdut.xc2.nsg13_lv_pmos[vdss])
let margin_xd1_mv = 1e3*(@n.xdut.xd1.nsg13_lv_pmos[vds] - @n.xdut.xd1.nsg13_lv_pmos[vdss])
let margin_xd2_mv = 1e3*(@n.xdut.xd2.nsg13_lv_pmos[vds] - @n.xdut.xd2.nsg13_lv_pmos[vdss])
let margin_xt1_mv = 1e3*(@n.xdut.xt1.nsg13_lv_nmos[vds] - @n.xdut.xt1.nsg13_lv_nmos[vdss])
let margin_xt2_mv = 1e3*(@n.xdut.xt2.nsg13_lv_nmos[vds] - @n.xdut.xt2.nsg13_lv_nmos[vdss])
print margin_xa1_mv margin_xa2_mv margin_xb1_mv margin_xb2_mv
print margin_xc1_mv margin_xc2_mv margin_xd1_mv margin_xd2_mv
print margin_xt1_mv margin_xt2_mv

* open-circuit differential gain, far below the pole of the floating load
ac lin 1 1 1
let gain_db = db(mag(v(outp) - v(outn)))
print gain_db

* Gm from the capacitor voltage at one frequency
ac lin 1 $&fmeas $&fmeas
let gm_us = 1e6*mag(v(outp) - v(outn))*2*pi*fmeas*cload
print gm_us
.endc

.end
