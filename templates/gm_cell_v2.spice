* ------------------------------------------------------------------------------
* gm_cell_v2.spice: constant-current transconductor with tuned degeneration
* ------------------------------------------------------------------------------
* Hand-written template. Every token in angle brackets takes a literal size,
* and the cell token the subcircuit name.

.subckt <cell> inp inn outp outn cmfb pbias nbias vdeg vdd vss

* input pair, ABBA with a dummy at each end, the sources of the two sides split
xdn1  vss  vss   vss   vss  sg13_lv_nmos w=<pair_w> l=<pair_l> ng=1
xa1   outn inp   sa    vss  sg13_lv_nmos w=<pair_w> l=<pair_l> ng=1
xb1   outp inn   sb    vss  sg13_lv_nmos w=<pair_w> l=<pair_l> ng=1
xb2   outp inn   sb    vss  sg13_lv_nmos w=<pair_w> l=<pair_l> ng=1
xa2   outn inp   sa    vss  sg13_lv_nmos w=<pair_w> l=<pair_l> ng=1
xdn2  vss  vss   vss   vss  sg13_lv_nmos w=<pair_w> l=<pair_l> ng=1

* Degeneration between the sources: a triode device whose gate vtune sets,
* beside an rppd that sets the floor of Gm at the low end of vtune.
xdeg  sa   vdeg  sb    vss  sg13_lv_nmos w=<deg_w> l=<deg_l> ng=1
xrdeg sa   sb    vss   rppd w=<rdeg_w> l=<rdeg_l>

* tails, two a side, at a fixed current from nbias
xta1  sa   nbias vss   vss  sg13_lv_nmos w=<tail_w> l=<tail_l> ng=1
xtb1  sb   nbias vss   vss  sg13_lv_nmos w=<tail_w> l=<tail_l> ng=1
xtb2  sb   nbias vss   vss  sg13_lv_nmos w=<tail_w> l=<tail_l> ng=1
xta2  sa   nbias vss   vss  sg13_lv_nmos w=<tail_w> l=<tail_l> ng=1

* loads: C and D follow the tail through pbias, E and F are set by the
* common-mode loop through cmfb, each side's sources to vdd through an rppd
xdp1  vdd  vdd   vdd   vdd  sg13_lv_pmos w=<load_w> l=<load_l> ng=1
xc1   outn pbias la    vdd  sg13_lv_pmos w=<load_w> l=<load_l> ng=1
xe1   outn cmfb  la    vdd  sg13_lv_pmos w=<trim_w> l=<load_l> ng=1
xd1   outp pbias lb    vdd  sg13_lv_pmos w=<load_w> l=<load_l> ng=1
xf1   outp cmfb  lb    vdd  sg13_lv_pmos w=<trim_w> l=<load_l> ng=1
xf2   outp cmfb  lb    vdd  sg13_lv_pmos w=<trim_w> l=<load_l> ng=1
xd2   outp pbias lb    vdd  sg13_lv_pmos w=<load_w> l=<load_l> ng=1
xe2   outn cmfb  la    vdd  sg13_lv_pmos w=<trim_w> l=<load_l> ng=1
xc2   outn pbias la    vdd  sg13_lv_pmos w=<load_w> l=<load_l> ng=1
xdp2  vdd  vdd   vdd   vdd  sg13_lv_pmos w=<load_w> l=<load_l> ng=1
xrla  vdd  la    vss   rppd w=<rload_w> l=<rload_l>
xrlb  vdd  lb    vss   rppd w=<rload_w> l=<rload_l>

.ends <cell>
