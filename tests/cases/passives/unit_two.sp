two cap_cmim units
* ------------------------------------------------------------------------------
* unit_two.sp: bench with two units
* ------------------------------------------------------------------------------

.lib cornerCAP.lib cap_typ

vac    top   0     dc 0 ac 1
xc1    top   0     cap_cmim w=10u l=10u
xc2    top   0     cap_cmim w=20u l=20u

.end
