rc lowpass that prints magnitudes but no ratio
* ------------------------------------------------------------------------------
* magnitudes.sp: the magnitudes of a rejection bench without its ratio
* ------------------------------------------------------------------------------

vin in  0   dc 0 ac 1
r1  in  out 1k
c1  out 0   1n

.control
let add_mag = 0
let acd_mag = 0
ac lin 1 100k 100k
let add_mag = mag(v(out))
let acd_mag = mag(v(in) - v(out))
print add_mag acd_mag
.endc

.end
