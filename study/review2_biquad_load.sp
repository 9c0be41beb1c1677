* review2_biquad_load.sp: small-signal biquad Q against output load
* ------------------------------------------------------------------------------

.param gm          = 80u
.param scale_open  = 1
.param scale_cap   = 1
.param scale_res   = 1

* linear biquad, scale moves all four Gm as vtune does
.subckt biquad inp inn outp outn scale=1
g1a v1n  v1p  inp  inn  {scale*gm}
g1b v1p  v1n  outp outn {scale*gm}
g2a outn outp v1p  v1n  {scale*gm}
g2b outp outn outp outn {scale*gm}
c1  v1p  v1n  10p
c2  outp outn 5p
bh1 v1p  0    i = 1m*(v(v1p)+v(v1n))/2
bh2 v1n  0    i = 1m*(v(v1p)+v(v1n))/2
bh3 outp 0    i = 1m*(v(outp)+v(outn))/2
bh4 outn 0    i = 1m*(v(outp)+v(outn))/2
.ends biquad

vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac 0.5 180

* no load
xopen inp inn open_p open_n biquad scale={scale_open}
eopen vopen 0 open_p open_n 1

* 3 pF per side to ground
xcap  inp inn cap_p  cap_n  biquad scale={scale_cap}
clp   cap_p  0     3p
cln   cap_n  0     3p
ecap  vcap  0 cap_p  cap_n  1

* 100 kohm differential
xres  inp inn res_p  res_n  biquad scale={scale_res}
rl    res_p  res_n 100k
eres  vres  0 res_p  res_n  1

.control
set num_threads=1

* untrimmed
ac dec 2000 1e3 10e6
meas ac f_open when vp(vopen)=-1.5707963
meas ac f_cap  when vp(vcap)=-1.5707963
meas ac f_res  when vp(vres)=-1.5707963
echo review2 untrimmed f_open $&f_open
echo review2 untrimmed f_cap  $&f_cap
echo review2 untrimmed f_res  $&f_res

* trim every copy to a -90 degree point at 1.59 MHz
let trim_open = 1.59e6/f_open
let trim_cap  = 1.59e6/f_cap
let trim_res  = 1.59e6/f_res
set trim_open = $&trim_open
set trim_cap  = $&trim_cap
set trim_res  = $&trim_res
alterparam scale_open = $trim_open
alterparam scale_cap  = $trim_cap
alterparam scale_res  = $trim_res
reset

* trimmed
ac dec 2000 1e3 10e6
meas ac f_open_trimmed when vp(vopen)=-1.5707963
meas ac f_cap_trimmed  when vp(vcap)=-1.5707963
meas ac f_res_trimmed  when vp(vres)=-1.5707963
meas ac h1k_open find vm(vopen) at=1e3
meas ac h1k_cap  find vm(vcap)  at=1e3
meas ac h1k_res  find vm(vres)  at=1e3
meas ac h0_open  find vm(vopen) at=$&f_open_trimmed
meas ac h0_cap   find vm(vcap)  at=$&f_cap_trimmed
meas ac h0_res   find vm(vres)  at=$&f_res_trimmed
echo review2 trimmed scale_open $trim_open
echo review2 trimmed scale_cap  $trim_cap
echo review2 trimmed scale_res  $trim_res
echo review2 trimmed f_open   $&f_open_trimmed
echo review2 trimmed f_cap    $&f_cap_trimmed
echo review2 trimmed f_res    $&f_res_trimmed
echo review2 trimmed h1k_open $&h1k_open
echo review2 trimmed h1k_cap  $&h1k_cap
echo review2 trimmed h1k_res  $&h1k_res
echo review2 trimmed h0_open  $&h0_open
echo review2 trimmed h0_cap   $&h0_cap
echo review2 trimmed h0_res   $&h0_res
.endc

.end
