# Refused: crystal f 16.5 MHz is 3 % off the resonance of lm and cm.
# ------------------------------------------------------------------------------
# refused_crystal_f.tcl: pierce_xo.tcl with one fault
# ------------------------------------------------------------------------------
# Numbers are in SI units without prefixes. The crystal is a 16 MHz
# fundamental in its Butterworth-Van Dyke form, part of the testbench only.

block pierce_xo
kit   ihp-sg13g2

crystal {
    f  16.5e6
    rm 50.0
    lm 9.8946e-3
    cm 10e-15
    c0 3e-12
}

oscillator {
    type      pierce
    c1        10e-12
    c2        10e-12
    gm_margin 3.0
}

supply {
    vdd     1.2
    idd_max 150e-6
    ibias   5e-6
}

ranges {
    vdd  {1.08 1.32}
    temp {-40 125}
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
