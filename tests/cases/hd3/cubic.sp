Cubic tone of known HD3 through the sampling of hd3.sp
* ------------------------------------------------------------------------------
* cubic.sp: behavioural v = a1 x + a3 x^3 on the hd3.sp tone
* ------------------------------------------------------------------------------

.param vcm            = 0.7
.param a1             = 1
.param a3             = -4
.param ftone          = 318k
.param vpeak          = 50m
.param settle_periods = 20
.param record_periods = 16
.param period_points  = 64
.param point_steps    = 8
.param tran_reltol    = 1e-5
.param tstep          = {1/(ftone*period_points)}
.param tstart         = {settle_periods/ftone}
.param tstop          = {(settle_periods + record_periods)/ftone}

.csparam a1          = {a1}
.csparam a3          = {a3}
.csparam ftone       = {ftone}
.csparam tran_reltol = {tran_reltol}

* ------------------------------------------------------------------------------
* Tone and cubic element
* ------------------------------------------------------------------------------

vinp   inp  0  dc {vcm} sin({vcm} {vpeak} {ftone} 0 0 0)
vinn   inn  0  dc {vcm} sin({vcm} {vpeak} {ftone} 0 0 180)

* A first-order lowpass at 100 MHz ahead of the cubic term gives the time
* step control a state to follow. It moves the tone by 0.18 degrees and its
* amplitude by 5e-6, which the analytic HD3 does not need.
bdiff  diff 0  v = v(inp, inn)
rlow   diff x  1k
clow   x    0  1.59155p
bcubic out  0  v = {a1}*v(x) + {a3}*v(x)*v(x)*v(x)
rout   out  0  1k

* ------------------------------------------------------------------------------
* Record
* ------------------------------------------------------------------------------

.tran {tstep} {tstop} {tstart} {tstep/point_steps}

.control
option reltol = $&tran_reltol
run
linearize v(out)
let vod  = v(out)
let tone = 0*vod + ftone
set wr_singlescale
wrdata hd3.data vod tone

print a1 a3
.endc

.end
