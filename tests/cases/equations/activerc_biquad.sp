fully differential active-RC lowpass biquad with ideal op-amps
* ------------------------------------------------------------------------------
* activerc_biquad.sp: f0 and Q of the active-RC lowpass biquad
* ------------------------------------------------------------------------------

* The chapter text holds the design equations of the active-RC biquad but not
* its drawing. The connections below are taken from those equations with
* CI1 = CI2 = 0: integrator 1 sums vin through RI1, its own output through RF1
* and the output through RF2, and integrator 2 takes v1 through RI2.

.param ri1 = 10k
.param rf1 = 7.07k
.param rf2 = 10k
.param ri2 = 10k
.param cf1 = 10p
.param cf2 = 10p
.param aol = 1e6

vinp   inp   0     dc 0 ac 0.5
vinm   inm   0     dc 0 ac 0.5 180

* ------------------------------------------------------------------------------
* Op-amps
* ------------------------------------------------------------------------------

* Each output is driven against ground, so the output common mode is zero and
* the differential gain is aol.
e1p    o1p   0     i1p   i1m   {aol / 2}
e1m    o1m   0     i1m   i1p   {aol / 2}
e2p    o2p   0     i2p   i2m   {aol / 2}
e2m    o2m   0     i2m   i2p   {aol / 2}

* ------------------------------------------------------------------------------
* Integrator 1
* ------------------------------------------------------------------------------

ri1m   inm   i1m   {ri1}
ri1p   inp   i1p   {ri1}
rf1m   o1p   i1m   {rf1}
rf1p   o1m   i1p   {rf1}
rf2m   o2p   i1m   {rf2}
rf2p   o2m   i1p   {rf2}
cf1m   o1p   i1m   {cf1}
cf1p   o1m   i1p   {cf1}

* ------------------------------------------------------------------------------
* Integrator 2
* ------------------------------------------------------------------------------

ri2m   o1m   i2m   {ri2}
ri2p   o1p   i2p   {ri2}
cf2m   o2p   i2m   {cf2}
cf2p   o2m   i2p   {cf2}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
ac dec 2000 1 100meg
let h         = v(o2p) - v(o2m)
let h_mag     = mag(h)
let phase_deg = 180 / pi * cph(h)
meas ac f0_hz  when phase_deg = -90
meas ac h_f0   find h_mag when phase_deg = -90
let h_dc = h_mag[0]
let q_ratio = h_f0 / h_dc
print h_dc q_ratio
.endc

.end
