# ------------------------------------------------------------------------------
# good.tcl: hand-made sizes file of gmc_biquad
# ------------------------------------------------------------------------------
# Widths and lengths in um, capacitors in cap_cmim units. The cmfb sizes fit
# the draft template; the tests refill them from its tokens.

block    gmc_biquad
spec     spec/gmc_biquad.tcl
version  test-case
cells {
    gm_cell    {template gm_cell  sizes {pair_w 11 pair_l 2.7 load_w 8.4 load_l 3 trim_w 3.6 tail_w 10 tail_l 2} widths {}}
    gm_cell_in {template gm_cell  sizes {pair_w 11.5 pair_l 2.7 load_w 8.4 load_l 3 trim_w 3.6 tail_w 10.5 tail_l 2} widths {}}
    tune_gen   {template tune_gen sizes {bias_w 2 bias_l 4 vi_w 4 vi_l 2 degen_w 1 degen_l 10 mirror_w 10 mirror_l 2 ref_w 10 ref_l 8}}
    cmfb       {template cmfb     sizes {sense_w 4 sense_l 2 sense_tail_w 2.5 tail_l 2 master_w 3 load_l 3 replica_w 3 replica_tail_w 1.25}}
}
capacitors {
    unit_w 10
    unit_l 10
    c1     {floating 40 ground 20}
    c2     {floating 20 ground 10}
}
figures {
    tt {f0 1.59e6 q 0.7071}
}
