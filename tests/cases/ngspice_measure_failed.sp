resistive divider with a measure outside its sweep
* ------------------------------------------------------------------------------
* ngspice_measure_failed.sp: deck whose measure fails
* ------------------------------------------------------------------------------

vin    in   0   1.2
rtop   in   out 10k
rbot   out  0   10k

.control
dc vin 0 1.2 0.1
meas dc vout_v find v(out) at=5
print vout_v
.endc

.end
