gm_cell large-signal transfer into outputs held at vcm
* ------------------------------------------------------------------------------
* gm_cell_large_signal.sp: gm_cell Gm compression and HD3
* ------------------------------------------------------------------------------

.param vdd   = 1.2
.param itail = 17u
.param vcm   = 0.7
.param vpeak = 0.1
.param ftone = 318k

.csparam vpeak = {vpeak}
.csparam ftone = {ftone}

.lib cornerMOSlv.lib mos_tt
.include ../templates/gm_cell.spice
.temp 27

* ------------------------------------------------------------------------------
* Supplies, bias and input
* ------------------------------------------------------------------------------

vdd    vdd   0     {vdd}
vss    vss   0     0

* tail reference, 1:1 with the two tail units of the cell
iref   vdd   nbias {itail}
xr1    nbias nbias vss vss sg13_lv_nmos w=10u l=2u ng=1
xr2    nbias nbias vss vss sg13_lv_nmos w=10u l=2u ng=1

* differential input vid split about vcm
vid    vid   0     dc 0 ac 1 sin(0 {vpeak} {ftone})
vicm   icm   0     {vcm}
einp   inp   icm   vid 0  0.5
einn   inn   icm   vid 0 -0.5

* ------------------------------------------------------------------------------
* Cell, output sources and common-mode loop
* ------------------------------------------------------------------------------

xdut   inp inn outp outn cmfb nbias vdd vss gm_cell
voutp  outp  0     {vcm}
voutn  outn  0     {vcm}

* The load gates follow the common-mode current into the output sources
* through 10 Mohm, so the residual common-mode error stays below 0.1 uA. The
* clamp keeps the solver off the false point above vdd.
bcm    cmfb  0     v = min(max({vdd/2} + 1e7*(i(voutp) + i(voutn)), 0), {vdd})

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------

.control

* small-signal Gm of iod = (i(voutp) - i(voutn))/2
ac lin 1 1k 1k
let gm_small_us = 1e6*mag((i(voutp) - i(voutn))/2)
print gm_small_us

* DC transfer in 1 mV steps, secant Gm from index 50 to 250 (+-100 mV)
dc vid -0.15 0.15 0.001
let iod = (i(voutp) - i(voutn))/2
let icm = i(voutp) + i(voutn)
let gm_eff_us = 1e6*(iod[250] - iod[50])/0.2
let gm_ratio = gm_eff_us/ac1.gm_small_us
let icm_max_na = 1e9*vecmax(abs(icm))
print gm_eff_us gm_ratio icm_max_na
wrdata transfer.txt iod

* tone, two periods to settle and four whole periods kept
let period = 1/ftone
let tstep  = period/256
let tstart = 2*period
let tstop  = 6*period
tran $&tstep $&tstop $&tstart $&tstep
linearize i(voutp) i(voutn)
let iod = (i(voutp)[0,1023] - i(voutn)[0,1023])/2
let t   = time[0,1023]
let w   = 2*pi*ftone
let a1  = 2*mean(iod*cos(w*t))
let b1  = 2*mean(iod*sin(w*t))
let a3  = 2*mean(iod*cos(3*w*t))
let b3  = 2*mean(iod*sin(3*w*t))
let h1_ua   = 1e6*sqrt(a1*a1 + b1*b1)
let hd3_dbc = db(sqrt(a3*a3 + b3*b3)/sqrt(a1*a1 + b1*b1))
print h1_ua hd3_dbc
.endc

.end
