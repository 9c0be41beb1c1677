* ------------------------------------------------------------------------------
* walk_resistor.spice: an element that is no subcircuit instance
* ------------------------------------------------------------------------------

.subckt top in out vdd vss
xm1   out in   vss vss sg13_lv_nmos w=1u l=1u ng=1
r1    out vdd  10k
.ends top
