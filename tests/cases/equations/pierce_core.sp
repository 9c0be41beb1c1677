Pierce core impedance with an ideal transconductor
* ------------------------------------------------------------------------------
* pierce_core.sp: impedance the Pierce core shows the crystal
* ------------------------------------------------------------------------------

.param gm    = 100u
.param c0    = 3p
.param c1    = 10p
.param c2    = 10p
.param fxtal = 16meg

.csparam fxtal = {fxtal}

* amplifier, gate xin and drain xout
gamp   xout  0     xin   0     {gm}

c1     xin   0     {c1}
c2     xout  0     {c2}
c0     xin   xout  {c0}

* Unit test current into xin and out of xout, where the motional arm of the
* crystal would be placed.
itest  xout  xin   dc 0 ac 1

* Both nodes are otherwise without a DC path. At 16 MHz 1 Tohm beside 10 pF
* adds about 1e-6 ohm to the real part.
rdc1   xin   0     1e12
rdc2   xout  0     1e12

.control
ac lin 1 $&fxtal $&fxtal
let z_real_ohm = real(v(xin) - v(xout))
let z_imag_ohm = imag(v(xin) - v(xout))
print z_real_ohm z_imag_ohm
.endc

.end
