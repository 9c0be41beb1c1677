* ------------------------------------------------------------------------------
* gm_cell.spice: transconductor cell of the Gm-C biquad
* ------------------------------------------------------------------------------
* Hand-written template. orpine-sizer write replaces every token in angle
* brackets with a literal size from the sizes file, and the cell token with
* the subcircuit name.

.subckt <cell> inp inn outp outn cmfb pbias nbias vdd vss

* input pair, ABBA with a dummy at each end
xdn1  vss  vss   vss   vss  sg13_lv_nmos w=<pair_w> l=<pair_l> ng=1
xa1   outn inp   tail  vss  sg13_lv_nmos w=<pair_w> l=<pair_l> ng=1
xb1   outp inn   tail  vss  sg13_lv_nmos w=<pair_w> l=<pair_l> ng=1
xb2   outp inn   tail  vss  sg13_lv_nmos w=<pair_w> l=<pair_l> ng=1
xa2   outn inp   tail  vss  sg13_lv_nmos w=<pair_w> l=<pair_l> ng=1
xdn2  vss  vss   vss   vss  sg13_lv_nmos w=<pair_w> l=<pair_l> ng=1

* loads: C and D follow the tail through pbias, E and F are set by the
* common-mode loop through cmfb; C E D F F D E C with a dummy at each end
xdp1  vdd  vdd   vdd   vdd  sg13_lv_pmos w=<load_w> l=<load_l> ng=1
xc1   outn pbias vdd   vdd  sg13_lv_pmos w=<load_w> l=<load_l> ng=1
xe1   outn cmfb  vdd   vdd  sg13_lv_pmos w=<trim_w> l=<load_l> ng=1
xd1   outp pbias vdd   vdd  sg13_lv_pmos w=<load_w> l=<load_l> ng=1
xf1   outp cmfb  vdd   vdd  sg13_lv_pmos w=<trim_w> l=<load_l> ng=1
xf2   outp cmfb  vdd   vdd  sg13_lv_pmos w=<trim_w> l=<load_l> ng=1
xd2   outp pbias vdd   vdd  sg13_lv_pmos w=<load_w> l=<load_l> ng=1
xe2   outn cmfb  vdd   vdd  sg13_lv_pmos w=<trim_w> l=<load_l> ng=1
xc2   outn pbias vdd   vdd  sg13_lv_pmos w=<load_w> l=<load_l> ng=1
xdp2  vdd  vdd   vdd   vdd  sg13_lv_pmos w=<load_w> l=<load_l> ng=1

* tail
xt1   tail nbias vss   vss  sg13_lv_nmos w=<tail_w> l=<tail_l> ng=1
xt2   tail nbias vss   vss  sg13_lv_nmos w=<tail_w> l=<tail_l> ng=1

.ends <cell>
