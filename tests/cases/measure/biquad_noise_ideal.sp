lowpass biquad of ideal transconductors with noisy input resistors
* ------------------------------------------------------------------------------
* biquad_noise_ideal.sp: biquad output noise of ideal noisy cells
* ------------------------------------------------------------------------------

* The deck is single-ended. Each grounded capacitor stands for a floating one
* of the differential biquad, and each resistor rn in a cell input lead gives
* that cell an input-referred noise of 4kT rn. The G inputs draw no current,
* so rn adds noise and nothing else.

.param c2 = 5p
.param c1 = {2 * c2}
.param f0 = 1.59meg
.param gm = {sqrt(2) * 2 * 3.141592653589793 * f0 * c2}
.param rn = 20k
.temp 27

vin  in  0  dc 0 ac 1

* integrator 1, outputs of Gm1a and Gm1b
rn1a in  x1a {rn}
rn1b out x1b {rn}
g1a  0   n1  x1a 0  {gm}
g1b  n1  0   x1b 0  {gm}
c1   n1  0   {c1}

* integrator 2, outputs of Gm2a and Gm2b
rn2a n1  x2a {rn}
rn2b out x2b {rn}
g2a  0   out x2a 0  {gm}
g2b  out 0   x2b 0  {gm}
c2   out 0   {c2}

.control
* Linear sweeps end exactly on the stop frequency, which a decade sweep does
* not, so the printed totals cover the whole band.
noise v(out) vin lin 15900 100 15.9meg
let full_band_noise_v = onoise_total
print full_band_noise_v

* second band, up to f0, where the node-2 term is small
noise v(out) vin lin 1590 100 1.59meg
let low_band_noise_v = onoise_total
print low_band_noise_v
.endc

.end
