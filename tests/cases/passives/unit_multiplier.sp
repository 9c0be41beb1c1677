cap_cmim unit with a multiplier
* ------------------------------------------------------------------------------
* unit_multiplier.sp: unit of 10 um with a multiplier
* ------------------------------------------------------------------------------

.lib cornerCAP.lib cap_typ

vac    top   0     dc 0 ac 1
xc     top   0     cap_cmim w=10u l=10u m=4

.end
