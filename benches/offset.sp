gmc_biquad differential output offset, one mismatch sample
* ------------------------------------------------------------------------------
* offset.sp: gmc_biquad output offset at a coarse vtune
* ------------------------------------------------------------------------------

.param vdd   = 1.2
.param vcm   = 0.7
.param ibias = 5u
.param cload = 0.5p
.param vtune = 0.35

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

.include ../build/gmc_biquad/gmc_biquad.spice

* ------------------------------------------------------------------------------
* Supplies, bias and input
* ------------------------------------------------------------------------------

vdd          vdd          0      {vdd}
vss          vss          0      0
vbias_supply bias_supply  0      {vdd}
ibias        bias_supply  ibias  {ibias}
vvcm         vcm          0      {vcm}
vvtune       vtune        0      {vtune}

vinp         inp          0      {vcm}
vinn         inn          0      {vcm}

* ------------------------------------------------------------------------------
* Block and load
* ------------------------------------------------------------------------------

xdut   inp inn outp outn vtune vcm ibias vdd vss gmc_biquad
cloadp outp vss {cload}
cloadn outn vss {cload}

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

* vtune is held at 0.35 V, near the tt trim, and no sample is trimmed. At the
* ss_hot and ff_cold trims a sample's offset moves by less than 0.1 mV, and a
* trim would cost about 15 operating points.
.control
op
let vos_mv = 1e3*(v(outp) - v(outn))
print vos_mv
.endc

.end
