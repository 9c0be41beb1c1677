threshold voltage of sg13_lv_nmos and sg13_lv_pmos by linear extrapolation
* ------------------------------------------------------------------------------
* vth_elr.sp: VTH by the extrapolation of ID at the gm peak, VDS 0.1 V
* ------------------------------------------------------------------------------
* A second source for the VTH column of the gm/ID tables. ID is swept over
* VGS at VDS 0.1 V, gm is its numerical derivative, and the tangent at the
* gm peak meets ID = 0 at VTH + VDS/2. The nmos runs at VSB 0 and 0.4 V with
* its source lifted above ground, the pmos at VSB 0 with its well on the
* source.

.param vsb  = 0
.param lval = 2.7u

.lib cornerMOSlv.lib mos_tt
.temp 27

* ------------------------------------------------------------------------------
* Devices
* ------------------------------------------------------------------------------

vns    ns     0      {vsb}
vng    ng     0      0.5
vnd    nd     0      {vsb + 0.1}
xn     nd     ng     ns     0      sg13_lv_nmos w=10u l={lval} ng=1

vps    ps     0      1.0
vpg    pg     0      0.5
vpd    pd     0      0.9
xp     pd     pg     ps     ps     sg13_lv_pmos w=10u l={lval} ng=1

* ------------------------------------------------------------------------------
* Sweeps
* ------------------------------------------------------------------------------

.control
dc vng 0 1.6 0.002
let id = -i(vnd)
let gm = deriv(id)
let peak = vecmax(gm)
let index = 0
let count = length(gm)
let at = 0
while index < count
  if gm[index] = peak
    let at = index
  end
  let index = index + 1
end
let vth_nmos = v(ng)[at] - v(ns)[at] - id[at] / gm[at] - 0.05
print vth_nmos

* The pmos gate falls from the source, so VSG rises along the sweep.
dc vpg 1.0 -0.6 -0.002
let id = i(vpd)
let vsg = 1.0 - v(pg)
let gm = deriv(id) / deriv(vsg)
let peak = vecmax(gm)
let index = 0
let count = length(gm)
let at = 0
while index < count
  if gm[index] = peak
    let at = index
  end
  let index = index + 1
end
let vth_pmos = vsg[at] - id[at] / gm[at] - 0.05
print vth_pmos
.endc

.end
