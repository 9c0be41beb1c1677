* ------------------------------------------------------------------------------
* walk_unknown.spice: a cell neither defined nor a kit cell
* ------------------------------------------------------------------------------

.subckt top in out vdd vss
xm1   out in   vss vss sg13_lv_nmos w=1u l=1u ng=1
xu    in  out  vdd vss missing_cell
.ends top
