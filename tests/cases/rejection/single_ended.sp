gmc_biquad responses to each input and to vdd alone at one vtune
* ------------------------------------------------------------------------------
* single_ended.sp: gmc_biquad single-ended drives at 100 kHz
* ------------------------------------------------------------------------------

.param vdd   = 1.2
.param vcm   = 0.7
.param ibias = 5u
.param cload = 0.5p
.param vtune = 0.35
.param ftest = 100k

.csparam ftest = {ftest}

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27

.include ../../../build/gmc_biquad/gmc_biquad.spice

vdd          vdd          0      dc {vdd} ac 0
vss          vss          0      0
vbias_supply bias_supply  0      {vdd}
ibias        bias_supply  ibias  {ibias}
vvcm         vcm          0      {vcm}
vvtune       vtune        0      {vtune}
vinp         inp          0      dc {vcm} ac 1
vinn         inn          0      dc {vcm} ac 0

xdut   inp inn outp outn vtune vcm ibias vdd vss gmc_biquad
cloadp outp vss {cload}
cloadn outn vss {cload}

.control
set numdgt = 12
let hp_real = 0
let hp_imag = 0
let hn_real = 0
let hn_imag = 0
let hs_real = 0
let hs_imag = 0

* inp alone
ac lin 1 $&ftest $&ftest
let hp_real = real(v(outp) - v(outn))
let hp_imag = imag(v(outp) - v(outn))

* inn alone
alter @vinp[acmag] = 0
alter @vinn[acmag] = 1
ac lin 1 $&ftest $&ftest
let hn_real = real(v(outp) - v(outn))
let hn_imag = imag(v(outp) - v(outn))

* vdd alone
alter @vinn[acmag] = 0
alter @vdd[acmag]  = 1
ac lin 1 $&ftest $&ftest
let hs_real = real(v(outp) - v(outn))
let hs_imag = imag(v(outp) - v(outn))

print hp_real hp_imag hn_real hn_imag hs_real hs_imag
.endc

.end
