* ------------------------------------------------------------------------------
* walk_ports.spice: an instance with one node too few
* ------------------------------------------------------------------------------

.subckt inner a b vdd vss
xm1   a   b    vss vss sg13_lv_nmos w=1u l=1u ng=1
.ends inner

.subckt top in out vdd vss
xi    in  out  vdd inner
.ends top
