tune_gen operating point with one tail pair of gm_cell
* ------------------------------------------------------------------------------
* tune_op.sp: tune_gen current and the gm_cell tail that mirrors it
* ------------------------------------------------------------------------------

.param vdd   = 1.2
.param ibias = 5u
.param vtune = 0.2
.param vtail = 0.4

.lib cornerMOSlv.lib mos_tt
.temp 27
.include gmc_biquad.spice

vdd    vdd    0      {vdd}
vss    vss    0      0
vtune  vtune  0      {vtune}
iin    vdd    ibias  {ibias}
vtail  tail   0      {vtail}

xgen   vtune ibias nbias vdd vss tune_gen

* tail pair of gm_cell
* tail begin
* tail end

.control
save all @n.xgen.xnb.nsg13_lv_nmos[ids]
op
let igen  = @n.xgen.xnb.nsg13_lv_nmos[ids]
let itail = -i(vtail)
print igen itail
.endc

.end
