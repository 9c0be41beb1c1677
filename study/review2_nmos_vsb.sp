* review2_nmos_vsb.sp: pair device at 9 uA with and without VSB
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.temp 27

* source at vss
vgs   g0 0  0.3
vd0   d0 0  0.3
x0    d0 g0 0  0 sg13_lv_nmos w=22u l=2.7u ng=1

* source 0.4 V above the bulk, same VGS and VDS
vsrc  s4 0  0.4
eg4   g4 s4 g0 0 1
vd4   d4 s4 0.3
x4    d4 g4 s4 0 sg13_lv_nmos w=22u l=2.7u ng=1

.control
set num_threads=1

dc vgs 0 0.8 0.1m
meas dc vgs_zero find v(g0) when i(vd0)=-9u
meas dc vgs_body find v(g0) when i(vd4)=-9u
set vgs_zero = $&vgs_zero
set vgs_body = $&vgs_body
echo review2 vsb0 vgs $vgs_zero
echo review2 vsb4 vgs $vgs_body

* operating points at 9 uA
alter vgs dc = $vgs_zero
op
echo review2 vsb0 ids  $&@n.x0.nsg13_lv_nmos[ids]
echo review2 vsb0 gm   $&@n.x0.nsg13_lv_nmos[gm]
echo review2 vsb0 vth  $&@n.x0.nsg13_lv_nmos[vth]
echo review2 vsb0 vdss $&@n.x0.nsg13_lv_nmos[vdss]
echo review2 vsb0 vds  $&@n.x0.nsg13_lv_nmos[vds]
echo review2 table_vgs_at_vsb4 ids $&@n.x4.nsg13_lv_nmos[ids]

alter vgs dc = $vgs_body
op
echo review2 vsb4 ids  $&@n.x4.nsg13_lv_nmos[ids]
echo review2 vsb4 gm   $&@n.x4.nsg13_lv_nmos[gm]
echo review2 vsb4 vth  $&@n.x4.nsg13_lv_nmos[vth]
echo review2 vsb4 vdss $&@n.x4.nsg13_lv_nmos[vdss]
echo review2 vsb4 vds  $&@n.x4.nsg13_lv_nmos[vds]
.endc

.end
