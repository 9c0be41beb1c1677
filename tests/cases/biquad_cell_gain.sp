lowpass biquad of ideal transconductors with finite output conductance
* ------------------------------------------------------------------------------
* biquad_cell_gain.sp: biquad DC gain against the cell gain
* ------------------------------------------------------------------------------

.param gm          = 80u
.param cellgain_db = 28.9
.param gcell       = {gm / pow(10, cellgain_db / 20)}

vin  in  0  dc 0 ac 1

* integrator 1, outputs of Gm1a and Gm1b
g1a  0   n1  in  0  {gm}
g1b  n1  0   out 0  {gm}
r1   n1  0   {1 / (2 * gcell)}
c1   n1  0   10p

* integrator 2, outputs of Gm2a and Gm2b
g2a  0   out n1  0  {gm}
g2b  out 0   out 0  {gm}
r2   out 0   {1 / (2 * gcell)}
c2   out 0   5p

.control
ac lin 1 1 1
let gain_db = db(mag(v(out)))
print gain_db
.endc

.end
