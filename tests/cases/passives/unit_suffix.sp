cap_cmim unit given in mixed scales
* ------------------------------------------------------------------------------
* unit_suffix.sp: unit of 12.5 um by 0.02 mm
* ------------------------------------------------------------------------------

.lib cornerCAP.lib cap_typ

vac    top   0     dc 0 ac 1
xc     top   0     cap_cmim W=12.5u l=0.02m

.end
