cap_cmim unit with a garbled width
* ------------------------------------------------------------------------------
* unit_bad_value.sp: unit width with a stray letter
* ------------------------------------------------------------------------------

.lib cornerCAP.lib cap_typ

vac    top   0     dc 0 ac 1
xc     top   0     cap_cmim w=10x l=10u

.end
