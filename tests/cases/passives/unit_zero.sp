cap_cmim unit of zero width
* ------------------------------------------------------------------------------
* unit_zero.sp: unit with w = 0
* ------------------------------------------------------------------------------

.lib cornerCAP.lib cap_typ

vac    top   0     dc 0 ac 1
xc     top   0     cap_cmim w=0 l=10u

.end
