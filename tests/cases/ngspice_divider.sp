resistive divider for the ngspice runner
* ------------------------------------------------------------------------------
* ngspice_divider.sp: smallest deck that prints one figure
* ------------------------------------------------------------------------------

vin    in   0   1.2
rtop   in   out 10k
rbot   out  0   10k

.control
op
let vout_v = v(out)
print vout_v
.endc

.end
