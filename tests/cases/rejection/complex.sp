rc lowpass that prints a complex ratio
* ------------------------------------------------------------------------------
* complex.sp: a figure printed as a complex pair
* ------------------------------------------------------------------------------

vin in  0   dc 0 ac 1
r1  in  out 1k
c1  out 0   1n

.control
let cmrr_db = 0
ac lin 1 100k 100k
let cmrr_db = v(out)
print cmrr_db
.endc

.end
