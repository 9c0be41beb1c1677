rc lowpass that prints an expression instead of a name
* ------------------------------------------------------------------------------
* unnamed.sp: a magnitude printed under an expression
* ------------------------------------------------------------------------------

vin in  0   dc 0 ac 1
r1  in  out 1k
c1  out 0   1n

.control
ac lin 1 100k 100k
print mag(v(out))
.endc

.end
