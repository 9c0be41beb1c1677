# Refused: the filter type notch is not supported yet.
# ------------------------------------------------------------------------------
# refused_filter_notch.tcl: gmc_biquad.tcl with one fault
# ------------------------------------------------------------------------------
# Numbers are in SI units without prefixes.

block gmc_biquad
kit   ihp-sg13g2

filter {
    type              notch
    f0                1.59e6
    q                 0.7071
    gain_db           0.0
    gain_tolerance_db 0.5
    offset_3sigma     5e-3
    offset_samples    30
    dr_db             60.0
    noise_margin_db   1.2
    swing_vpp         0.2
    noise_band        {100 15.9e6}
}

supply {
    vdd     1.2
    idd_max 200e-6
    vcm     0.7
    ibias   5e-6
    ibias_tolerance 0.10
}

ranges {
    vdd  {1.08 1.32}
    temp {-40 125}
}

tuning {
    spread 0.30
    vtune  {0.2 1.0}
}

# Output load per side to vss, nominal and permitted range, and the least
# resistance per side to the output common mode.
load {
    cap       0.5e-12
    cap_range {0.0 1.0e-12}
    res_min   1.0e6
}

# The locked corners of the specification, then the crossings of its ranges.
corners {
    tt      {process tt vdd 1.2  temp 27  res typ cap typ}
    ss_hot  {process ss vdd 1.08 temp 125 res wcs cap wcs}
    ff_cold {process ff vdd 1.32 temp -40 res bcs cap bcs}
    sf_hot  {process sf vdd 1.08 temp 125 res typ cap typ}
    fs_cold {process fs vdd 1.32 temp -40 res typ cap typ}
    ss_cold {process ss vdd 1.08 temp -40 res typ cap typ}
    ff_hot  {process ff vdd 1.08 temp 125 res typ cap typ}
    ss_bcs  {process ss vdd 1.08 temp 125 res wcs cap bcs}
    ff_wcs  {process ff vdd 1.32 temp -40 res bcs cap wcs}
}
