gmc_biquad operating point for the common-mode poles, with one cap_cmim unit
* ------------------------------------------------------------------------------
* block_op.sp: common-mode loop devices and one cap_cmim unit at tt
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

* one array unit, driven alone
vunit  unit   0      dc 0 ac 1
xunit  unit   0      cap_cmim w=10u l=10u

.control
save all
* probes begin
* probes end
op
let vout_cm = (v(outp) + v(outn)) / 2
let v1_cm   = (v(xdut.v1p) + v(xdut.v1n)) / 2
print vout_cm v1_cm
* figures begin
* figures end
ac lin 1 1meg 1meg
let c_unit = abs(imag(i(vunit))) / (2 * pi * real(frequency))
print c_unit
.endc

.end
