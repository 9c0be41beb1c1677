drain current noise of one sg13_lv_nmos point
* ------------------------------------------------------------------------------
* point_nmos.sp: one bias point, operating point and noise
* ------------------------------------------------------------------------------

.param vgs  = 0.3
.param vds  = 0.3
.param lval = 2.7u
.param fc   = 1e4
.csparam fc = {fc}

.lib cornerMOSlv.lib mos_tt
.temp 27

* ------------------------------------------------------------------------------
* Device
* ------------------------------------------------------------------------------

vgate  g      0      dc {vgs} ac 1
vdrain d      0      dc {vds}
vsense d      dm     0
xm     dm     g      0      0      sg13_lv_nmos w=10u l={lval} ng=1

* drain current noise times 1 kohm
hout   out    0      vsense 1k

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------

.control
op
let gm_op = @n.xm.nsg13_lv_nmos[gm]
let id_op = @n.xm.nsg13_lv_nmos[ids]
print gm_op
print id_op
noise v(out) vgate dec 1 1e5 1e8
setplot previous
let point_frequency = frequency[2]
let density = onoise_spectrum[2]
print point_frequency
print density

* density at fc, the flicker corner that the table gives for this point
* A one-point noise run makes only the spectrum plot, noise1 after destroy.
destroy all
noise v(out) vgate lin 1 $&fc $&fc
setplot noise1
let corner_density = onoise_spectrum
print corner_density
.endc

.end
