* ------------------------------------------------------------------------------
* walk.spice: small hierarchy for the device walk of crossings
* ------------------------------------------------------------------------------

.subckt leaf a b c vdd vss

* dummies
xdn   vss vss  vss vss sg13_lv_nmos w=1u l=1u ng=1
xdp   vdd vdd  vdd vdd sg13_lv_pmos w=1u l=1u ng=1

* a diode where the parent ties a to b
xm1   a   b    vss vss sg13_lv_nmos w=1u l=1u ng=1
xm2   a   c    vdd vdd sg13_lv_pmos w=1u
+     l=1u ng=1

* diode within the cell
xm3   c   c    vss vss sg13_lv_nmos w=1u l=1u ng=1

* fully on, in triode
xr    c   vdd  vss vss sg13_lv_nmos w=1u l=1u ng=1
xrp   c   vss  vdd vdd sg13_lv_pmos w=1u l=1u ng=1

* drain and source on a rail, gate on a signal
xs    vss a    vss vss sg13_lv_nmos w=1u l=1u ng=1

.ends leaf

.subckt mid in out vdd vss
xl1   in  out  n1  vdd vss leaf
xl2   in  in   n2  vdd vss leaf
xcap  out vss  cap_cmim w=10u l=10u
.ends mid

.subckt top in out vdd vss
xa    in  out  vdd vss mid

* gate, drain and source on one net that is not a rail
xq    out out  out vss sg13_lv_nmos w=1u l=1u ng=1
.ends top
