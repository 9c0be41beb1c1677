# ------------------------------------------------------------------------------
# garbled_corner.limits.toml: a corner line that cannot be read
# ------------------------------------------------------------------------------
kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.08
temp    = 125 C
res     = "wcs"
cap     = "wcs"

[[spec]]
name   = "q"
figure = "tune.q"
min    = 0.6363
max    = 0.7777

[[spec]]
name   = "supply_current"
figure = "tune.idd_ua"
max    = 200.0
unit   = "uA"

[[spec]]
name    = "tune_low"
figure  = "tune.f0_low_ratio"
max     = 0.769
corners = ["tt"]
reason  = "held at tt only"

[[spec]]
name      = "offset"
figure    = "offset.vos_mv"
min       = -5.0
max       = 5.0
samples   = 30
statistic = "3sigma"

[[spec]]
name    = "hd3"
figure  = "hd3.hd3_dbc"
max     = -40.0
stretch = true
