* ------------------------------------------------------------------------------
* gm_cell.spice: transconductor cell of the Gm-C biquad
* ------------------------------------------------------------------------------
* Hand-written. Literal sizes, no m= on own subcircuits.

.subckt gm_cell inp inn outp outn cmfb nbias vdd vss

* input pair, ABBA with a dummy at each end
xdn1  vss  vss  vss   vss  sg13_lv_nmos w=11u l=2.7u ng=1
xa1   outn inp  tail  vss  sg13_lv_nmos w=11u l=2.7u ng=1
xb1   outp inn  tail  vss  sg13_lv_nmos w=11u l=2.7u ng=1
xb2   outp inn  tail  vss  sg13_lv_nmos w=11u l=2.7u ng=1
xa2   outn inp  tail  vss  sg13_lv_nmos w=11u l=2.7u ng=1
xdn2  vss  vss  vss   vss  sg13_lv_nmos w=11u l=2.7u ng=1

* current-source loads, CDDC with a dummy at each end
xdp1  vdd  vdd  vdd   vdd  sg13_lv_pmos w=12u l=3u ng=1
xc1   outn cmfb vdd   vdd  sg13_lv_pmos w=12u l=3u ng=1
xd1   outp cmfb vdd   vdd  sg13_lv_pmos w=12u l=3u ng=1
xd2   outp cmfb vdd   vdd  sg13_lv_pmos w=12u l=3u ng=1
xc2   outn cmfb vdd   vdd  sg13_lv_pmos w=12u l=3u ng=1
xdp2  vdd  vdd  vdd   vdd  sg13_lv_pmos w=12u l=3u ng=1

* tail
xt1   tail nbias vss  vss  sg13_lv_nmos w=10u l=2u ng=1
xt2   tail nbias vss  vss  sg13_lv_nmos w=10u l=2u ng=1

.ends gm_cell
