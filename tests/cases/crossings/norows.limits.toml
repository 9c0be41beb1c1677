# ------------------------------------------------------------------------------
# norows.limits.toml: no tune row held at every corner
# ------------------------------------------------------------------------------
kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[spec]]
name    = "tune_low"
figure  = "tune.f0_low_ratio"
max     = 0.769
corners = ["tt"]
reason  = "held at tt only"
