* gm_cell pair candidate: current and VGS at the target device gm
* ------------------------------------------------------------------------------
* gm_cell_pair_sweep.sp: one pair side at its target gm
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.temp 27
.param unit_w = 11u
.param unit_l = 2.7u
.param vds    = 0.4

vd  d 0 {vds}
vg  g 0 0.4
x1  d g 0 0 sg13_lv_nmos w={unit_w} l={unit_l} ng=1
x2  d g 0 0 sg13_lv_nmos w={unit_w} l={unit_l} ng=1

.control
save @n.x1.nsg13_lv_nmos[gm] @n.x1.nsg13_lv_nmos[ids] @n.x1.nsg13_lv_nmos[vdss]
dc vg 0.05 0.8 0.002
let gm_side = 2 * @n.x1.nsg13_lv_nmos[gm]
let id_side = 2 * @n.x1.nsg13_lv_nmos[ids]
meas dc at_vgs   when gm_side = 160e-6
meas dc at_id    find id_side when gm_side = 160e-6
meas dc at_vdsat find @n.x1.nsg13_lv_nmos[vdss] when gm_side = 160e-6
let id_ua = at_id * 1e6
let gm_id = 160e-6 / at_id
echo "vgs_v = $&at_vgs"
echo "id_ua = $&id_ua"
echo "gm_id = $&gm_id"
echo "vdsat_v = $&at_vdsat"
.endc
.end
