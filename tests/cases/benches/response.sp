gmc_biquad AC response at one vtune
* ------------------------------------------------------------------------------
* response.sp: plain AC sweep of gmc_biquad at a set vtune
* ------------------------------------------------------------------------------

.param vdd   = 1.2
.param vcm   = 0.7
.param ibias = 5u
.param cload = 0.5p
.param vtune = 0.35

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27

.include ../../../build/gmc_biquad/gmc_biquad.spice

vdd          vdd          0      {vdd}
vss          vss          0      0
vbias_supply bias_supply  0      {vdd}
ibias        bias_supply  ibias  {ibias}
vvcm         vcm          0      {vcm}
vvtune       vtune        0      {vtune}
vinp         inp          0      dc {vcm} ac 0.5
vinn         inn          0      dc {vcm} ac 0.5 180

xdut   inp inn outp outn vtune vcm ibias vdd vss gmc_biquad
cloadp outp vss {cload}
cloadn outn vss {cload}

.control
set wr_singlescale
ac dec 400 1k 100meg
let response_real = real(v(outp) - v(outn))
let response_imag = imag(v(outp) - v(outn))
wrdata response.data response_real response_imag
let points = length(response_real)
print points
.endc

.end
