divider that prints nothing
* ------------------------------------------------------------------------------
* no_figures.sp: a run that ends without a figure
* ------------------------------------------------------------------------------

vin    in     0      dc 1.2
r1     in     mid    1k
r2     mid    0      1k

.control
op
.endc

.end
