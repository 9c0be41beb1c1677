rc lowpass that prints no figure
* ------------------------------------------------------------------------------
* silent.sp: a run that ends without a figure
* ------------------------------------------------------------------------------

vin in  0   dc 0 ac 1
r1  in  out 1k
c1  out 0   1n

.control
ac lin 1 100k 100k
let gain = mag(v(out))
.endc

.end
