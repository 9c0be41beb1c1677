gmc_biquad operating point with the devices of its integrating nodes
* ------------------------------------------------------------------------------
* biquad_op.sp: operating point of the written gmc_biquad at tt
* ------------------------------------------------------------------------------

.param vdd   = 1.2
.param vcm   = 0.7
.param ibias = 5u
.param vtune = 0.35

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include gmc_biquad.spice

vdd    vdd    0      {vdd}
vss    vss    0      0
vcm    vcm    0      {vcm}
vtune  vtune  0      {vtune}
iin    vdd    ibias  {ibias}
vinp   inp    0      {vcm}
vinn   inn    0      {vcm}

xdut   inp inn outp outn vtune vcm ibias vdd vss gmc_biquad

.control
save all
* probes begin
* probes end
op
let vout_cm  = (v(outp) + v(outn)) / 2
let v1_cm    = (v(xdut.v1p) + v(xdut.v1n)) / 2
print vout_cm v1_cm
* figures begin
* figures end
.endc

.end
