cap_cmim unit without a length
* ------------------------------------------------------------------------------
* unit_no_l.sp: unit with its width only
* ------------------------------------------------------------------------------

.lib cornerCAP.lib cap_typ

vac    top   0     dc 0 ac 1
xc     top   0     cap_cmim w=10u

.end
