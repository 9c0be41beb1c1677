cap_cmim unit at one capacitor corner
* ------------------------------------------------------------------------------
* cap_unit.sp: capacitance of one 10 um cap_cmim unit
* ------------------------------------------------------------------------------

.lib cornerCAP.lib cap_typ

vac    top   0     dc 0 ac 1
xc     top   0     cap_cmim w=10u l=10u

.control
ac lin 1 1meg 1meg
let c_ff = 1e15*mag(i(vac))/(2*pi*1e6)
print c_ff
.endc

.end
