* ------------------------------------------------------------------------------
* walk_names.spice: two device paths of one figure name
* ------------------------------------------------------------------------------

.subckt inner_c a b vdd vss
xm    a   b    vss vss sg13_lv_nmos w=1u l=1u ng=1
.ends inner_c

.subckt inner a b vdd vss
xb_xm a   b    vss vss sg13_lv_nmos w=1u l=1u ng=1
.ends inner

.subckt top in out vdd vss
xa    in  out  vdd vss inner
xa_xb in  out  vdd vss inner_c
.ends top
