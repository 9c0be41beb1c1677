* ------------------------------------------------------------------------------
* cmfb.spice: common-mode feedback of one integrator node pair
* ------------------------------------------------------------------------------
* Hand-written template. orpine-sizer write replaces every token in angle
* brackets with a literal size from the sizes file, and the cell token with
* the subcircuit name.

.subckt <cell> outp outn vcm cmfb pbias nbias vdd vss

* sense pairs against vcm
xs1   dump  outp  sa   vss  sg13_lv_nmos w=<sense_w> l=<sense_l> ng=1
xs2   cmfb  vcm   sa   vss  sg13_lv_nmos w=<sense_w> l=<sense_l> ng=1
xs3   dump  outn  sb   vss  sg13_lv_nmos w=<sense_w> l=<sense_l> ng=1
xs4   cmfb  vcm   sb   vss  sg13_lv_nmos w=<sense_w> l=<sense_l> ng=1

* Mirrors from nbias. They are longer than the cell tail, because VT rises at
* small width and a narrow mirror of the cell's length carries too little.
xts1  sa    nbias vss  vss  sg13_lv_nmos w=<sense_tail_w> l=<sense_tail_l> ng=1
xts2  sb    nbias vss  vss  sg13_lv_nmos w=<sense_tail_w> l=<sense_tail_l> ng=1

* loop master of the E and F units, and its twin on the dump side
xm1   cmfb  cmfb  vdd  vdd  sg13_lv_pmos w=<master_w> l=<load_l> ng=1
xm2   dump  dump  vdd  vdd  sg13_lv_pmos w=<master_w> l=<load_l> ng=1

* replica of the C and D units, which sets pbias from nbias
xr1   pbias pbias vdd  vdd  sg13_lv_pmos w=<replica_w> l=<load_l> ng=1
xr2   pbias nbias vss  vss  sg13_lv_nmos w=<replica_tail_w> l=<replica_tail_l> ng=1

.ends <cell>
