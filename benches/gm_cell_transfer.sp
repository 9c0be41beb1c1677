gm_cell transfer, small-signal Gm and input noise with the outputs held at vcm
* ------------------------------------------------------------------------------
* gm_cell_transfer.sp: gm_cell large-signal transfer and input noise
* ------------------------------------------------------------------------------

.param vdd   = 1.2
.param vcm   = 0.7
.param vtune = 0.35
.param ibias = 5u

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27

* ------------------------------------------------------------------------------
* Supplies and input
* ------------------------------------------------------------------------------

vdd    vdd   0     {vdd}
vss    vss   0     0

* differential input vid split about vcm
vid    vid   0     dc 0 ac 1
vicm   icm   0     {vcm}
einp   inp   icm   vid 0  0.5
einn   inn   icm   vid 0 -0.5

* ------------------------------------------------------------------------------
* Cell and its tuning generator
* ------------------------------------------------------------------------------

* cell begin
.include ../build/gmc_biquad/gmc_biquad.spice

* pbias is tied to cmfb, so that the ideal loop below drives the tracking
* and the loop units of both sides alike
ibias  vdd   ibias {ibias}
vtune  vtune 0     {vtune}
xgen   vtune ibias nbias vdd vss tune_gen
xdut   inp inn outp outn cmfb cmfb nbias vdd vss gm_cell
* cell end

* ------------------------------------------------------------------------------
* Output sources and common-mode loop
* ------------------------------------------------------------------------------

voutp  outp  0     {vcm}
voutn  outn  0     {vcm}
bout   iod   0     v = (i(voutp) - i(voutn))/2

* The load gates follow the common-mode current into the output sources
* through 10 Mohm, so the residual common-mode error stays below 0.1 uA. The
* clamp keeps the solver off the false point above vdd.
bcm    cmfb  0     v = min(max({vdd/2} + 1e7*(i(voutp) + i(voutn)), 0), {vdd})

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------

.control
op
* probes begin
let i_cell_ua = 1e6*(@n.xdut.xt1.nsg13_lv_nmos[ids] + @n.xdut.xt2.nsg13_lv_nmos[ids])
let i_gen_ua  = 1e6*(@n.xgen.xp1.nsg13_lv_pmos[ids] + @n.xgen.xp2.nsg13_lv_pmos[ids])
print i_cell_ua i_gen_ua
* probes end

* small-signal Gm of iod = (i(voutp) - i(voutn))/2
ac lin 1 1k 1k
let gm_small_us = 1e6*mag(v(iod))
print gm_small_us

* DC transfer in 1 mV steps
dc vid -0.15 0.15 0.001
wrdata transfer.txt v(iod)

* input-referred noise density of vid, 20 points per decade past the noise band
noise v(iod) vid dec 20 100 20meg
setplot previous
wrdata noise.txt inoise_spectrum
.endc

.end
