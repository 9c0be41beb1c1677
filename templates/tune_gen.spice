* ------------------------------------------------------------------------------
* tune_gen.spice: vtune to tail-current generator of the Gm cells
* ------------------------------------------------------------------------------
* Hand-written template. orpine-sizer write replaces every token in angle
* brackets with a literal size from the sizes file, and the cell token with
* the subcircuit name.

.subckt <cell> vtune ibias nbias vdd vss

* bias input and tuning floor, 5:1
xn0a  ibias ibias vss  vss  sg13_lv_nmos w=<bias_w> l=<bias_l> ng=1
xn0b  ibias ibias vss  vss  sg13_lv_nmos w=<bias_w> l=<bias_l> ng=1
xn1   pv    ibias vss  vss  sg13_lv_nmos w=<bias_w> l=<bias_l> ng=1
xn0c  ibias ibias vss  vss  sg13_lv_nmos w=<bias_w> l=<bias_l> ng=1
xn0d  ibias ibias vss  vss  sg13_lv_nmos w=<bias_w> l=<bias_l> ng=1
xn0e  ibias ibias vss  vss  sg13_lv_nmos w=<bias_w> l=<bias_l> ng=1

* V-to-I stage with a triode degeneration
xmv   pv    vtune sv   vss  sg13_lv_nmos w=<vi_w> l=<vi_l> ng=1
xmr   sv    vdd   vss  vss  sg13_lv_nmos w=<degen_w> l=<degen_l> ng=1

* PMOS mirror, 1:1
xp1   pv    pv    vdd  vdd  sg13_lv_pmos w=<mirror_w> l=<mirror_l> ng=1
xp2   nbias pv    vdd  vdd  sg13_lv_pmos w=<mirror_w> l=<mirror_l> ng=1

* tail reference
xnb   nbias nbias vss  vss  sg13_lv_nmos w=<ref_w> l=<ref_l> ng=1

.ends <cell>
