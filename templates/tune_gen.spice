* ------------------------------------------------------------------------------
* tune_gen.spice: vtune to tail-current generator of the Gm cells
* ------------------------------------------------------------------------------
* Hand-written. Literal sizes, no m= on own subcircuits.

.subckt tune_gen vtune ibias nbias vdd vss

* bias input and tuning floor, 5:1
xn0a  ibias ibias vss  vss  sg13_lv_nmos w=2u l=4u ng=1
xn0b  ibias ibias vss  vss  sg13_lv_nmos w=2u l=4u ng=1
xn1   pv    ibias vss  vss  sg13_lv_nmos w=2u l=4u ng=1
xn0c  ibias ibias vss  vss  sg13_lv_nmos w=2u l=4u ng=1
xn0d  ibias ibias vss  vss  sg13_lv_nmos w=2u l=4u ng=1
xn0e  ibias ibias vss  vss  sg13_lv_nmos w=2u l=4u ng=1

* V-to-I stage with a triode degeneration
xmv   pv    vtune sv   vss  sg13_lv_nmos w=4u l=2u ng=1
xmr   sv    vdd   vss  vss  sg13_lv_nmos w=1u l=10u ng=1

* PMOS mirror, 1:1
xp1   pv    pv    vdd  vdd  sg13_lv_pmos w=10u l=2u ng=1
xp2   nbias pv    vdd  vdd  sg13_lv_pmos w=10u l=2u ng=1

* tail reference
xnb   nbias nbias vss  vss  sg13_lv_nmos w=10u l=8u ng=1

.ends tune_gen
