# Refused: the fs_cold corner has no temp.
# ------------------------------------------------------------------------------
# locked_corner_without_temp.toml: gmc_biquad.limits.toml with one fault
# ------------------------------------------------------------------------------
kind = "analog"
kit  = "ihp-sg13g2"

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.08
temp    = 125
res     = "wcs"
cap     = "wcs"

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.32
temp    = -40
res     = "bcs"
cap     = "bcs"

[[corner]]
name    = "sf_hot"
process = "sf"
vdd     = 1.08
temp    = 125

[[corner]]
name    = "fs_cold"
process = "fs"
vdd     = 1.32

# ------------------------------------------------------------------------------
# Binding rows
# ------------------------------------------------------------------------------
[[spec]]
name   = "f0_tuned"
figure = "tune.f0_error_pct"
cell   = "gmc_biquad"
min    = -2.0
max    = 2.0
unit   = "%"
about  = "f0 error from 1.59 MHz with Vtune trimmed"

[[spec]]
name   = "q"
figure = "tune.q"
cell   = "gmc_biquad"
min    = 0.6363
max    = 0.7777
about  = "pole Q, 0.707 within 10 %, Vtune trimmed"

[[spec]]
name   = "gain"
figure = "tune.gain_db"
cell   = "gmc_biquad"
min    = -0.5
max    = 0.5
unit   = "dB"
about  = "passband gain, differential"

[[spec]]
name      = "offset"
figure    = "offset.vos_mv"
cell      = "gmc_biquad"
min       = -5.0
max       = 5.0
unit      = "mV"
samples   = 30
statistic = "3sigma"
corners   = ["tt", "ss_hot", "ff_cold"]
reason    = "mismatch samples at the typical and the two aligned extreme corners"
about     = "differential output offset, mean and 3 sigma"

[[spec]]
name   = "dynamic_range"
figure = "noise.dr_db"
cell   = "gmc_biquad"
min    = 60.0
unit   = "dB"
about  = "200 mVpp differential over output noise from 100 Hz to 15.9 MHz"

[[spec]]
name   = "supply_current"
figure = "tune.idd_ua"
cell   = "gmc_biquad"
max    = 200.0
unit   = "uA"
about  = "current from VDD and the bias input, Vtune trimmed"

[[spec]]
name    = "tune_low"
figure  = "tune.f0_low_ratio"
cell    = "gmc_biquad"
max     = 0.769
corners = ["tt"]
reason  = "the 30 % spread that Vtune must cover is defined around the typical corner"
about   = "f0 at the lowest Vtune over 1.59 MHz"

[[spec]]
name    = "tune_high"
figure  = "tune.f0_high_ratio"
cell    = "gmc_biquad"
min     = 1.429
corners = ["tt"]
reason  = "the 30 % spread that Vtune must cover is defined around the typical corner"
about   = "f0 at the highest Vtune over 1.59 MHz"

[[spec]]
name   = "cmfb_phase_margin"
figure = "cmfb.pm_deg"
cell   = "gmc_biquad"
min    = 45.0
unit   = "deg"
about  = "phase margin of every common-mode loop"

# ------------------------------------------------------------------------------
# Stretch rows
# ------------------------------------------------------------------------------
[[spec]]
name    = "hd3"
figure  = "hd3.hd3_dbc"
cell    = "gmc_biquad"
max     = -40.0
unit    = "dB"
stretch = true
about   = "third harmonic at 200 mVpp differential, tone at f0/5"

[[spec]]
name    = "cmrr"
figure  = "cmrr.cmrr_db"
cell    = "gmc_biquad"
min     = 60.0
unit    = "dB"
samples = 20
stretch = true
about   = "common-mode rejection at 100 kHz"

[[spec]]
name    = "psrr"
figure  = "psrr.psrr_db"
cell    = "gmc_biquad"
min     = 50.0
unit    = "dB"
samples = 20
stretch = true
about   = "supply rejection at 100 kHz"

[[spec]]
name    = "area"
figure  = "gmc_biquad.area_um2"
max     = 60000.0
unit    = "um2"
stretch = true
about   = "bounding box of the block"

[[spec]]
name    = "supply_step_glitch"
figure  = "supply.diff_peak_mv"
cell    = "gmc_biquad"
max     = 10.0
unit    = "mV"
stretch = true
about   = "differential output excursion after a 100 mV VDD step"

[[spec]]
name    = "supply_step_settle"
figure  = "supply.cm_settle_us"
cell    = "gmc_biquad"
max     = 2.0
unit    = "us"
stretch = true
about   = "output common mode back within 1 % after the step"

[[spec]]
name    = "cmfb_loop_gain"
figure  = "cmfb.loop_gain_db"
cell    = "gmc_biquad"
min     = 30.0
unit    = "dB"
stretch = true
about   = "low-frequency common-mode loop gain"
