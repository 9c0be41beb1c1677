no cap_cmim unit
* ------------------------------------------------------------------------------
* unit_none.sp: bench without a unit
* ------------------------------------------------------------------------------

.lib cornerCAP.lib cap_typ

vac    top   0     dc 0 ac 1
c1     top   0     150f

.end
