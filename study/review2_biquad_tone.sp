* review2_biquad_tone.sp: behavioural biquad at 200 mVpp differential
* ------------------------------------------------------------------------------

.param gm    = 160u
.param itail = 14.1u
.param scale = 1
.param ftone = 318e3
.param vpeak = 0.1

* tanh cell, scale moves tail and gm together as the tuning current does
.subckt gm_tanh inp inn outp outn
bout outn outp i = {scale*itail/2}*tanh(v(inp,inn)*{gm/itail})
.ends gm_tanh

* ideal common-mode hold, no differential current
.subckt cm_hold p n
bp p 0 i = 1m*(v(p)+v(n))/2
bn n 0 i = 1m*(v(p)+v(n))/2
.ends cm_hold

* input
vinp inp 0 dc 0 ac 0.5     sin(0 {vpeak/2}  {ftone})
vinn inn 0 dc 0 ac 0.5 180 sin(0 {-vpeak/2} {ftone})

* integrators
x1a inp  inn  v1p  v1n  gm_tanh
x1b outp outn v1n  v1p  gm_tanh
x2a v1p  v1n  outp outn gm_tanh
x2b outp outn outn outp gm_tanh
c1  v1p  v1n  10p
c2  outp outn 5p
xh1 v1p  v1n  cm_hold
xh2 outp outn cm_hold

eout vod 0 outp outn 1

* one cell alone into virtual ground
xone inp inn one_p one_n gm_tanh
vone_p one_p 0 0
vone_n one_n 0 0

.options method=trap reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
set fourgridsize=4096

* cells as stated
ac dec 1000 1e3 10e6
meas ac f90     when vp(vod)=-1.5707963
meas ac h_fifth find vm(vod) at=318e3
meas ac h_f0    find vm(vod) at=1.59e6
echo review2 stated f90     $&f90
echo review2 stated h_fifth $&h_fifth
echo review2 stated h_f0    $&h_f0
set trim = $&f90

alterparam ftone = 318e3
reset
tran 1.5n 50.314465u 0 1.5n
echo review2 fourier stated fifth
fourier 318e3 v(vod)
echo review2 fourier cell fifth
fourier 318e3 i(vone_p)

alterparam ftone = 1.59e6
reset
tran 0.3n 25.157233u 0 0.3n
echo review2 fourier stated f0
fourier 1.59e6 v(vod)

* trimmed to 1.59 MHz, gm/itail kept
let scale_trim = 1.59e6/$trim
set scale_value = $&scale_trim
alterparam scale = $scale_value
reset
ac dec 1000 1e3 10e6
meas ac f90_trimmed     when vp(vod)=-1.5707963
meas ac h_fifth_trimmed find vm(vod) at=318e3
meas ac h_f0_trimmed    find vm(vod) at=1.59e6
echo review2 trimmed scale   $scale_value
echo review2 trimmed f90     $&f90_trimmed
echo review2 trimmed h_fifth $&h_fifth_trimmed
echo review2 trimmed h_f0    $&h_f0_trimmed

alterparam ftone = 318e3
reset
tran 1.5n 50.314465u 0 1.5n
echo review2 fourier trimmed fifth
fourier 318e3 v(vod)

alterparam ftone = 1.59e6
reset
tran 0.3n 25.157233u 0 0.3n
echo review2 fourier trimmed f0
fourier 1.59e6 v(vod)
.endc

.end
