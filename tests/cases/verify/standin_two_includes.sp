stand-in of the tune bench that includes the netlist twice
* ------------------------------------------------------------------------------
* standin_two_includes.sp: the netlist included twice
* ------------------------------------------------------------------------------

.param vdd   = 1.2
.param vtune = 0.35

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27

.include ../../../build/gmc_biquad/gmc_biquad.spice
.include gmc_biquad.spice

vdd  vdd  0  {vdd}
rdd  vdd  0  10k

.control
op
let q              = 0.7
let vtune_trim     = 0.35
let trim_bracketed = 1
print q vtune_trim trim_bracketed
.endc

.end
