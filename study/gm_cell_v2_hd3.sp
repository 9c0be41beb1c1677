gm_cell_v2 tone into the floating integrating capacitor
* ------------------------------------------------------------------------------
* gm_cell_v2_hd3.sp: gm_cell_v2 distortion with its outputs swinging
* ------------------------------------------------------------------------------

.param vdd   = 1.2
.param vcm   = 0.7
.param vdeg  = 0.6
.param ibias = 5u
.param vpeak = 0.1
.param ftone = 318k
.param cload = 40p

.csparam ftone = {ftone}

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27

* ------------------------------------------------------------------------------
* Supplies and input
* ------------------------------------------------------------------------------

vdd    vdd   0     {vdd}
vss    vss   0     0

* The tone is a cosine that starts at t = 0+, so the operating point is taken
* at zero input and the integrated output carries no DC term.
bvid   vid   0     v = time > 0 ? {vpeak}*cos(2*pi*{ftone}*time) : 0
vicm   icm   0     {vcm}
einp   inp   icm   vid 0  0.5
einn   inn   icm   vid 0 -0.5

* ------------------------------------------------------------------------------
* Cell and its bias
* ------------------------------------------------------------------------------

vvdeg  vdeg  0     {vdeg}
ibias  vdd   nbias {ibias}

* The study fills this section with gm_cell_v2 and bias_v2.
* cells begin
* cells end

xbias  nbias vss bias
xdut   inp inn outp outn cmfb cmfb nbias vdeg vdd vss cell

* ------------------------------------------------------------------------------
* Floating load and common-mode loop
* ------------------------------------------------------------------------------

* cload is chosen so that the output swing equals the input swing at ftone. A
* tenth of it goes from each output to vss, as the common-mode part of the
* biquad's capacitor arrays does.
vsense outp  capp  0
cload  capp  outn  {cload}
ccmp   outp  vss   {cload/10}
ccmn   outn  vss   {cload/10}

* Single-pole common-mode loop: the ideal source drives the load gates
* directly, so the only pole is that of the output nodes. The clamp keeps the
* solver off the false point with cmfb above vdd.
bcm    cmfb  0     v = min(max({vdd/2} + 5*((v(outp)+v(outn))/2 - {vcm}), 0), {vdd})
.nodeset v(outp)={vcm} v(outn)={vcm} v(cmfb)={vdd/2}

* DC servo of the differential output. With the floating load alone the
* operating point is set only by the output conductance, and ngspice can settle
* on a latched point with one side in triode. The servo pulls vod to zero at
* the operating point and is frozen by its time constant during the tone.
esrv   srvin 0     outp outn 1
rsrv   srvin srv   1meg
csrv   srv   0     1
gsrvp  outp  0     srv 0  1m
gsrvn  outn  0     srv 0 -1m

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------

.control
* two periods to settle and four whole periods kept, 256 points a period
let period = 1/ftone
let tstep  = period/256
let tstop  = 6*period
let tstart = 2*period
tran $&tstep $&tstop $&tstart $&tstep
let vod_peak_mv = 1e3*vecmax(abs(v(outp) - v(outn)))
print vod_peak_mv
linearize i(vsense)
wrdata capacitor.txt i(vsense)
.endc

.end
