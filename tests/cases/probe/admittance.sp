gmc_biquad common-mode admittance of the v1 node pair with its loop opened
* ------------------------------------------------------------------------------
* admittance.sp: common-mode admittance of v1 at a fixed vtune
* ------------------------------------------------------------------------------

.param vdd   = 1.2
.param vcm   = 0.7
.param ibias = 5u
.param cload = 0.5p
.param vtune = 0.336

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

* The test writes the netlist with the loops to open broken by a large
* inductor to their gates and a large capacitor from the gates to ground,
* which keeps the closed-loop operating point and opens the loop in ac.
.include opened.spice

vdd          vdd          0      {vdd}
vss          vss          0      0
vbias_supply bias_supply  0      {vdd}
ibias        bias_supply  ibias  {ibias}
vvcm         vcm          0      {vcm}
vvtune       vtune        0      {vtune}
vinp         inp          0      {vcm}
vinn         inn          0      {vcm}

xdut   inp inn outp outn vtune vcm ibias vdd vss gmc_biquad
cloadp outp vss {cload}
cloadn outn vss {cload}

* 1 A into each node of the pair, so the common-mode admittance of the pair
* is 2/v
iinjp  0 xdut.v1p dc 0 ac 1
iinjn  0 xdut.v1n dc 0 ac 1

.control
op
ac dec 10 100 1meg
let admittance = 2/((v(xdut.v1p) + v(xdut.v1n))/2)
let g_us = 1e6*real(admittance[0])
let c_pf = 1e12*imag(admittance[0])/(2*pi*real(frequency[0]))
print g_us c_pf
.endc

.end
