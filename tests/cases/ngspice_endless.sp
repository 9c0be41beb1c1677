RC transient that runs far past any limit
* ------------------------------------------------------------------------------
* ngspice_endless.sp: deck that only a run limit stops
* ------------------------------------------------------------------------------

vin    in   0   pulse(0 1.2 0 1n 1n 1u 2u)
r1     in   out 10k
c1     out  0   1p
.save v(out)

.control
tran 1n 10 0 1n
let vout_v = v(out)[0]
print vout_v
.endc

.end
