* ------------------------------------------------------------------------------
* gmc_biquad.spice: stand-in netlist of the verify cases
* ------------------------------------------------------------------------------

.subckt gmc_biquad inp inn outp outn vtune vcm ibias vdd vss
rin  inp  outp  1k
rin2 inn  outn  1k
.ends gmc_biquad
