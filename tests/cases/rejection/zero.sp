rc lowpass whose common-mode gain is zero
* ------------------------------------------------------------------------------
* zero.sp: a rejection ratio over a zero gain
* ------------------------------------------------------------------------------

vin in  0   dc 0 ac 1
r1  in  out 1k
c1  out 0   1n

.control
let add_mag = 0
let acd_mag = 0
let cmrr_db = 0
ac lin 1 100k 100k
let add_mag = mag(v(out))
let acd_mag = mag(v(out) - v(out))
let cmrr_db = db(add_mag/acd_mag)
print cmrr_db add_mag acd_mag
.endc

.end
