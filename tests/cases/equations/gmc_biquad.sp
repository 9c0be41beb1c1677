fully differential Gm-C lowpass biquad of ideal transconductors
* ------------------------------------------------------------------------------
* gmc_biquad.sp: f0, Q and DC gain of the loaded Gm-C biquad
* ------------------------------------------------------------------------------

* Every cell is one G element from its differential input to its differential
* output, and go is the differential output conductance of one cell. The load
* is given per side to ground.

.param gm1a  = 80u
.param gm1b  = 80u
.param gm2a  = 80u
.param gm2b  = 80u
.param go    = 0
.param c1    = 10p
.param c2    = 5p
.param cside = 0
.param gside = 0

vinp   inp   0     dc 0 ac 0.5
vinm   inm   0     dc 0 ac 0.5 180

* ------------------------------------------------------------------------------
* Integrator 1
* ------------------------------------------------------------------------------

g1a    n1m   n1p   inp   inm   {gm1a}
g1b    n1p   n1m   outp  outm  {gm1b}
go1    n1p   n1m   n1p   n1m   {2 * go}
c1     n1p   n1m   {c1}

* ------------------------------------------------------------------------------
* Integrator 2
* ------------------------------------------------------------------------------

g2a    outm  outp  n1p   n1m   {gm2a}
g2b    outp  outm  outp  outm  {gm2b}
go2    outp  outm  outp  outm  {2 * go}
c2     outp  outm  {c2}

* ------------------------------------------------------------------------------
* Load and common mode
* ------------------------------------------------------------------------------

clp    outp  0     {cside}
clm    outm  0     {cside}
glp    outp  0     outp  0     {gside}
glm    outm  0     outm  0     {gside}

* The G elements leave the common mode of both nodes without a DC path, so
* 1 Tohm per side is added. Its differential conductance, 0.5 pS, is below
* 1e-8 of Gm.
rcm1p  n1p   0     1e12
rcm1m  n1m   0     1e12
rcm2p  outp  0     1e12
rcm2m  outm  0     1e12

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
ac dec 2000 1 100meg
let h         = v(outp) - v(outm)
let h_mag     = mag(h)
let phase_deg = 180 / pi * cph(h)
meas ac f0_hz  when phase_deg = -90
meas ac h_f0   find h_mag when phase_deg = -90
meas ac h_1k   find h_mag at = 1k
let dc_gain = h_mag[0]
let q_ratio = h_f0 / h_1k
print dc_gain q_ratio
.endc

.end
