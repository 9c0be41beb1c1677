cmfb loop of one integrator node pair with a Tian probe on net cmfb
* ------------------------------------------------------------------------------
* cmfb_loop.sp: common-mode loop gain, margin and error of one node pair
* ------------------------------------------------------------------------------

.param vdd   = 1.2
.param vtune = 0.326
.param ibias = 5u
.param vcm   = 0.7
.param cload = 0

.csparam vcm = {vcm}

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vdd    vdd   0     {vdd}
vss    vss   0     0
vcm    vcm   0     {vcm}
ibias  vdd   ibias {ibias}
vtune  vtune 0     {vtune}

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------

* The driver fills this section with the subcircuits cell_a, cell_b, loop and
* tune_gen from the templates.
* cells begin
* cells end

* Cell B drives the pair with its outputs crossed.
xcella ap    an    np    nn     cmfb_l pbias nbias vdd vss cell_a
xcellb bp    bn    nn    np     cmfb_l pbias nbias vdd vss cell_b
xloop  np    nn    vcm   cmfb_m pbias  nbias vdd   vss loop
xgen   vtune ibias nbias vdd    vss    tune_gen

* Both cells take their inputs at vcm on the v1 pair. For the output pair the
* driver ties the inputs of cell B to the pair.
* inputs begin
vap    ap    0     {vcm}
van    an    0     {vcm}
vbp    bp    0     {vcm}
vbn    bn    0     {vcm}
* inputs end

* ------------------------------------------------------------------------------
* Capacitors and load
* ------------------------------------------------------------------------------

* The driver fills this section with the cap_cmim units: the floating part
* between np and nn, its plates alternating, and the part to vss of each side.
* capacitors begin
* capacitors end

cloadp np    0     {cload}
cloadn nn    0     {cload}

* DC servo of the differential voltage, for the v1 pair, whose cells alone
* leave it unset. It pushes equal and opposite currents, so it adds nothing to
* the common-mode loop, and its 1e6 s time constant keeps it out of the ac run.
esrv   srvin 0     np    nn    1
rsrv   srvin srv   1meg
csrv   srv   0     1
gsrvp  np    0     srv   0     1m
gsrvn  nn    0     srv   0     -1m

* ------------------------------------------------------------------------------
* Tian probe
* ------------------------------------------------------------------------------

* The probe breaks net cmfb between the master side (cmfb_m: xm1 gate and
* drain, the sense drains) and the gates of the eight loop units (cmfb_l).
vprobe cmfb_m cmfb_l dc 0 ac 1
iprobe 0      cmfb_l dc 0 ac 0

.nodeset v(np)={vcm} v(nn)={vcm}

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------

.control
op

* common mode
let cm_error_mv = 1e3*((v(np) + v(nn))/2 - vcm)
let vod_mv      = 1e3*(v(np) - v(nn))
print cm_error_mv vod_mv

* load currents, node conductance and capacitance, loop-unit gates
let i_loop   = 0
let i_track  = 0
let gm_loop  = 0
let g_load   = 0
let c_gates  = 0
let c_drain  = 0
let c_input  = 0
foreach cell xcella xcellb
  foreach unit xe1 xe2 xf1 xf2
    let i_loop  = i_loop  + @n.{$cell}.{$unit}.nsg13_lv_pmos[ids]
    let gm_loop = gm_loop + @n.{$cell}.{$unit}.nsg13_lv_pmos[gm]
    let g_load  = g_load  + @n.{$cell}.{$unit}.nsg13_lv_pmos[gds]
    let c_gates = c_gates + @n.{$cell}.{$unit}.nsg13_lv_pmos[cgg]
+                + @n.{$cell}.{$unit}.nsg13_lv_pmos[cgsol] + @n.{$cell}.{$unit}.nsg13_lv_pmos[cgdol]
    let c_drain = c_drain + @n.{$cell}.{$unit}.nsg13_lv_pmos[cdd]
+                + @n.{$cell}.{$unit}.nsg13_lv_pmos[cjd] + @n.{$cell}.{$unit}.nsg13_lv_pmos[cgdol]
  end
  foreach unit xc1 xc2 xd1 xd2
    let i_track = i_track + @n.{$cell}.{$unit}.nsg13_lv_pmos[ids]
    let g_load  = g_load  + @n.{$cell}.{$unit}.nsg13_lv_pmos[gds]
    let c_drain = c_drain + @n.{$cell}.{$unit}.nsg13_lv_pmos[cdd]
+                + @n.{$cell}.{$unit}.nsg13_lv_pmos[cjd] + @n.{$cell}.{$unit}.nsg13_lv_pmos[cgdol]
  end
  foreach unit xa1 xa2 xb1 xb2
    let c_drain = c_drain + @n.{$cell}.{$unit}.nsg13_lv_nmos[cdd]
+                + @n.{$cell}.{$unit}.nsg13_lv_nmos[cjd] + @n.{$cell}.{$unit}.nsg13_lv_nmos[cgdol]
  end
end
foreach unit xa1 xa2 xb1 xb2
  let c_input = c_input + @n.xcellb.{$unit}.nsg13_lv_nmos[cgb]
end
let share      = i_loop/(i_loop + i_track)
let i_load_ua  = 1e6*(i_loop + i_track)
let gm_loop_us = 1e6*gm_loop
let g_load_us  = 1e6*g_load
print share i_load_ua gm_loop_us g_load_us

* pairs and tails of both cells, for their conductance to common mode
foreach cell xcella xcellb
  let gm_{$cell}_us  = 0
  let gmb_{$cell}_us = 0
  let gds_{$cell}_us = 0
  foreach unit xa1 xa2 xb1 xb2
    let gm_{$cell}_us  = gm_{$cell}_us  + 1e6*@n.{$cell}.{$unit}.nsg13_lv_nmos[gm]
    let gmb_{$cell}_us = gmb_{$cell}_us + 1e6*@n.{$cell}.{$unit}.nsg13_lv_nmos[gmb]
    let gds_{$cell}_us = gds_{$cell}_us + 1e6*@n.{$cell}.{$unit}.nsg13_lv_nmos[gds]
  end
  let g_tail_{$cell}_us = 1e6*(@n.{$cell}.xt1.nsg13_lv_nmos[gds] + @n.{$cell}.xt2.nsg13_lv_nmos[gds])
  print gm_{$cell}_us gmb_{$cell}_us gds_{$cell}_us g_tail_{$cell}_us
end

* tails and supply of the loop
let i_tail_a_ua = 1e6*(@n.xcella.xt1.nsg13_lv_nmos[ids] + @n.xcella.xt2.nsg13_lv_nmos[ids])
let i_tail_b_ua = 1e6*(@n.xcellb.xt1.nsg13_lv_nmos[ids] + @n.xcellb.xt2.nsg13_lv_nmos[ids])
let i_gen_ua    = 1e6*(@n.xgen.xp1.nsg13_lv_pmos[ids] + @n.xgen.xp2.nsg13_lv_pmos[ids])
let i_cmfb_ua   = 1e6*(@n.xloop.xm1.nsg13_lv_pmos[ids] + @n.xloop.xm2.nsg13_lv_pmos[ids]
+                    + @n.xloop.xr1.nsg13_lv_pmos[ids])
let i_master_ua  = 1e6*@n.xloop.xm1.nsg13_lv_pmos[ids]
let i_replica_ua = 1e6*@n.xloop.xr1.nsg13_lv_pmos[ids]
let i_sense_ua   = 1e6*(@n.xloop.xts1.nsg13_lv_nmos[ids] + @n.xloop.xts2.nsg13_lv_nmos[ids])
let i_track_ua   = 1e6*i_track
print i_tail_a_ua i_tail_b_ua i_gen_ua i_cmfb_ua i_master_ua i_replica_ua i_sense_ua i_track_ua

* sense devices and master
let gm_sense = 0
foreach unit xs1 xs2 xs3 xs4
  let gm_sense = gm_sense + @n.xloop.{$unit}.nsg13_lv_nmos[gm]/4
end
let gm_sense_us  = 1e6*gm_sense
let gm_master_us = 1e6*@n.xloop.xm1.nsg13_lv_pmos[gm]
let gds_master_us = 1e6*(@n.xloop.xm1.nsg13_lv_pmos[gds] + @n.xloop.xs2.nsg13_lv_nmos[gds]
+                      + @n.xloop.xs4.nsg13_lv_nmos[gds])
print gm_sense_us gm_master_us gds_master_us

* node capacitances in fF
let c_gate_sense = 0
foreach unit xs1 xs3
  let c_gate_sense = c_gate_sense + @n.xloop.{$unit}.nsg13_lv_nmos[cgg]
+                  + @n.xloop.{$unit}.nsg13_lv_nmos[cgsol] + @n.xloop.{$unit}.nsg13_lv_nmos[cgdol]
end
let c_master = @n.xloop.xm1.nsg13_lv_pmos[cgg] + @n.xloop.xm1.nsg13_lv_pmos[cgsol]
+            + @n.xloop.xm1.nsg13_lv_pmos[cjd]
+            + @n.xloop.xs2.nsg13_lv_nmos[cdd] + @n.xloop.xs2.nsg13_lv_nmos[cjd]
+            + @n.xloop.xs2.nsg13_lv_nmos[cgdol]
+            + @n.xloop.xs4.nsg13_lv_nmos[cdd] + @n.xloop.xs4.nsg13_lv_nmos[cjd]
+            + @n.xloop.xs4.nsg13_lv_nmos[cgdol]
let c_tail = @n.xloop.xts1.nsg13_lv_nmos[cdd] + @n.xloop.xts1.nsg13_lv_nmos[cjd]
+          + @n.xloop.xts1.nsg13_lv_nmos[cgdol]
foreach unit xs1 xs2
  let c_tail = c_tail + @n.xloop.{$unit}.nsg13_lv_nmos[css] + @n.xloop.{$unit}.nsg13_lv_nmos[cjs]
+            + @n.xloop.{$unit}.nsg13_lv_nmos[cgsol]
end
let c_drain_ff      = 1e15*c_drain
let c_gate_sense_ff = 1e15*c_gate_sense
let c_input_b_ff    = 1e15*c_input
let c_gates_ff      = 1e15*c_gates
let c_master_ff     = 1e15*c_master
let c_tail_ff       = 1e15*c_tail
print c_drain_ff c_gate_sense_ff c_input_b_ff c_gates_ff c_master_ff c_tail_ff

* one cap_cmim unit at the corner
let c_unit_ff = 1e15*@c.xcf1.c1[capacitance]
print c_unit_ff

* headroom of the loop devices, VDS - VDSsat (the PMOS values print positive)
foreach unit xs1 xs2 xs3 xs4 xts1 xts2 xr2
  let margin_{$unit}_mv = 1e3*(@n.xloop.{$unit}.nsg13_lv_nmos[vds] - @n.xloop.{$unit}.nsg13_lv_nmos[vdss])
  print margin_{$unit}_mv
end
foreach unit xm1 xm2 xr1
  let margin_{$unit}_mv = 1e3*(@n.xloop.{$unit}.nsg13_lv_pmos[vds] - @n.xloop.{$unit}.nsg13_lv_pmos[vdss])
  print margin_{$unit}_mv
end
foreach unit xc1 xe1 xd1 xf1
  let margin_a{$unit}_mv = 1e3*(@n.xcella.{$unit}.nsg13_lv_pmos[vds] - @n.xcella.{$unit}.nsg13_lv_pmos[vdss])
  print margin_a{$unit}_mv
end

* Tian probe: voltage injection, then current injection into cmfb_l. The
* voltage and current return ratios combine as 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti),
* which holds however the two sides of the break load each other.
ac dec 20 1 1g
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1 1g

let return_voltage = -ac1.v(cmfb_m)/ac1.v(cmfb_l)
let return_current = -ac2.i(vprobe)/(ac2.i(vprobe) + 1)
let tloop = (return_voltage*return_current - 1)/(return_voltage + return_current + 2)
let tloop_re = real(tloop)
let tloop_im = imag(tloop)
set wr_singlescale
wrdata loop.txt tloop_re tloop_im
.endc

.end
