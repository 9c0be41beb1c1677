thermal noise of an RC lowpass
* ------------------------------------------------------------------------------
* rc_noise.sp: resistor noise density and kT/C of an RC
* ------------------------------------------------------------------------------

.param r = 1k
.param c = 1p
.temp 27

.csparam r = {r}

vin    in    0     dc 0 ac 1
r1     in    out   {r}
c1     out   0     {c}

.control
* The corner is 159 MHz, and the sweep runs to 1e14 Hz so that the band left
* out holds about 1e-6 of kT/C.
noise v(out) vin dec 100 1 1e14
let ktc_v2 = onoise_total ^ 2
print ktc_v2
setplot noise1
let kt_j = onoise_spectrum[0] ^ 2 / (4 * r)
print kt_j
.endc

.end
