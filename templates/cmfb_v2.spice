* ------------------------------------------------------------------------------
* cmfb_v2.spice: common-mode feedback for gm_cell_v2 loads
* ------------------------------------------------------------------------------
* Hand-written template. Every token in angle brackets takes a literal size,
* and the cell token the subcircuit name.

.subckt <cell> outp outn vcm cmfb pbias nbias vdd vss

* sense pairs against vcm
xs1   dump  outp  sa   vss  sg13_lv_nmos w=<sense_w> l=<sense_l> ng=1
xs2   cmfb  vcm   sa   vss  sg13_lv_nmos w=<sense_w> l=<sense_l> ng=1
xs3   dump  outn  sb   vss  sg13_lv_nmos w=<sense_w> l=<sense_l> ng=1
xs4   cmfb  vcm   sb   vss  sg13_lv_nmos w=<sense_w> l=<sense_l> ng=1

* mirrors from nbias, at the length of the cell tails
xts1  sa    nbias vss  vss  sg13_lv_nmos w=<sense_tail_w> l=<tail_l> ng=1
xts2  sb    nbias vss  vss  sg13_lv_nmos w=<sense_tail_w> l=<tail_l> ng=1

* Loop master, its twin and the replica have source resistors that drop what
* the load resistors of the cells drop, so the mirror ratios hold.
xm1   cmfb  cmfb  ma   vdd  sg13_lv_pmos w=<master_w> l=<load_l> ng=1
xm2   dump  dump  mb   vdd  sg13_lv_pmos w=<master_w> l=<load_l> ng=1
xrm1  vdd   ma    vss  rppd w=<rload_w> l=<rmaster_l>
xrm2  vdd   mb    vss  rppd w=<rload_w> l=<rmaster_l>

* replica of the tracking units, which sets pbias from nbias
xr1   pbias pbias ra   vdd  sg13_lv_pmos w=<replica_w> l=<load_l> ng=1
xrr   vdd   ra    vss  rppd w=<rload_w> l=<rreplica_l>
xr2   pbias nbias vss  vss  sg13_lv_nmos w=<replica_tail_w> l=<tail_l> ng=1

.ends <cell>
