* ------------------------------------------------------------------------------
* bias_v2.spice: fixed tail reference of gm_cell_v2
* ------------------------------------------------------------------------------
* Hand-written template. Every token in angle brackets takes a literal size,
* and the cell token the subcircuit name.

* ibias flows into nbias, a diode of the tails' length, so the four tails of
* a cell carry 4 tail_w/bias_w of it at every corner.
.subckt <cell> nbias vss
xnb   nbias nbias vss  vss  sg13_lv_nmos w=<bias_w> l=<tail_l> ng=1
.ends <cell>
