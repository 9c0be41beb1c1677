# gm_cell: transconductor of the Gm-C biquad

## 1 Circuit

gm_cell is the first-cut transconductor of gmc_biquad. An NMOS differential
pair drives PMOS current-source loads, and an NMOS tail sets the current. The
load gates are one port (cmfb), which the common-mode feedback of the node
drives, and the tail gate is the bias port (nbias) from the tuning generator.
The netlist is hand-written in templates/gm_cell.spice, and layout/gm_cell.tcl
draws the layout.

The ports are listed below.

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | differential input, common mode 0.7 V |
| outp, outn | output | differential output current, common mode 0.7 V |
| cmfb | input | gate of the PMOS loads |
| nbias | input | gate of the tail, 1:1 with a reference of two tail units |
| vdd, vss | supply | 1.2 V nominal |

Each side of the pair delivers gm vid/2, so against the floating integrating
capacitor the cell's Gm is half the gm of one pair side.

## 2 Sizing

The cell was sized by hand for the biquad at tt: Gm near 80 uS, so about
160 uS of gm per pair side, the pair near gm/ID = 18, and about 60 um2 per
pair device for offset. The table below comes from `tclsh
study/gm_cell_sizing.tcl`, which finds the current of one pair side (two units
in parallel, VDS = 0.4 V, source and bulk at vss) at gm = 160 uS. The 11/2.7
unit was chosen because it gives gm/ID = 18.0 at tt with 59.4 um2 per device.

| Corner | Unit W/L (um) | VGS (V) | ID (uA) | gm/ID (1/V) | VDSsat (V) |
|---|---|---|---|---|---|
| tt, 27 C | 15/2 | 0.203 | 7.10 | 22.6 | 0.118 |
| tt, 27 C | 12/2.5 | 0.232 | 8.30 | 19.3 | 0.126 |
| tt, 27 C | 11/2.7 | 0.245 | 8.89 | 18.0 | 0.130 |
| tt, 27 C | 10/3 | 0.262 | 9.74 | 16.4 | 0.137 |
| ss, 125 C | 11/2.7 | 0.259 | 13.91 | 11.5 | 0.185 |
| ff, -40 C | 11/2.7 | 0.230 | 6.33 | 25.3 | 0.099 |

The loads were given W/L = 8 per side at L = 3 um (72 um2 per device), which
keeps their gm at about 0.6 of the pair's and their VDSsat within the 0.38 V
that an output at 0.7 V leaves at 1.08 V. The tail has two units of 10/2.

The device sizes are listed below. Every device is a single finger.

| Devices | Type | Unit W/L (um) | Units | Nets (drain, gate, source) |
|---|---|---|---|---|
| xa1, xa2 | sg13_lv_nmos | 11/2.7 | 2 | outn, inp, tail |
| xb1, xb2 | sg13_lv_nmos | 11/2.7 | 2 | outp, inn, tail |
| xdn1, xdn2 | sg13_lv_nmos | 11/2.7 | 2 | dummies at vss |
| xc1, xc2 | sg13_lv_pmos | 12/3 | 2 | outn, cmfb, vdd |
| xd1, xd2 | sg13_lv_pmos | 12/3 | 2 | outp, cmfb, vdd |
| xdp1, xdp2 | sg13_lv_pmos | 12/3 | 2 | dummies at vdd |
| xt1, xt2 | sg13_lv_nmos | 10/2 | 2 | tail, nbias, vss |

## 3 Measured figures

The figures below come from `tclsh tests/all.tcl` (tests/gm_cell.test) on the
schematic, with benches/gm_cell_gm.sp. The bench holds the output common mode at
0.7 V with an ideal loop, loads the outputs with 10 pF floating and measures Gm
from the capacitor voltage at 1 MHz. At tt the tail reference is 17 uA. At
every other corner it is found by bisection until Gm equals its tt value within
1 %. Every device is judged, and the table gives the least margin of each group.

| Figure | tt | ss_hot | ff_cold | sf_hot | fs_cold |
|---|---|---|---|---|---|
| tail reference (uA) | 17.00 | 27.16 | 11.72 | 26.66 | 12.22 |
| reference over tt | 1 | 1.598 | 0.689 | 1.568 | 0.719 |
| Gm (uS) | 81.04 | 80.74 | 81.09 | 81.01 | 81.70 |
| VDS - VDSsat, pair (mV) | 162.7 | 123.1 | 178.9 | 106.3 | 195.1 |
| VDS - VDSsat, loads (mV) | 323.7 | 133.6 | 485.7 | 138.0 | 484.5 |
| VDS - VDSsat, tail (mV) | 263.8 | 183.5 | 315.1 | 202.0 | 297.5 |
| open-circuit differential gain (dB) | 28.92 | 27.12 | 30.24 | 27.03 | 30.32 |

At tt, Gm lies 1.3 % above the 80 uS target, half the gm of one pair side is
81.29 uS and the pair runs at gm/ID = 18.03. Every device keeps at least
VDSsat + 50 mV at every corner, with the least margin at the pair at sf_hot.
Note that the 17 uA reference gives 18.04 uA in the tail at tt, because the
tail runs at a higher VDS than the reference diode. The test also compares the
AC Gm with a hand calculation from the operating point (half the side gm, with
the output conductance and node capacitance), which agrees within 0.01 %.

## 4 Layout

The layout is placed symmetric about its vertical axis. The tail row, the pair
row and their metal2 tracks sit inside a p+ substrate ring tied to vss. The
pair is drawn as dummy, A, B, B, A, dummy, so both sides share one centroid.
The loads are drawn the same way inside an n-well with an n+ ring tied to vdd.
Gates rise to their tracks and drains and sources drop to theirs in metal1,
and metal3 straps join the tracks of tail, outp and outn across rows.

signoff reports zero DRC errors on the kit's deck, an LVS match of 14 devices
and 8 ports, an area of 1833.1 um2 and 79.3 fF of extracted wiring
capacitance (`signoff run signoff/gmc_biquad.toml`).

## 5 Open points

The two points below keep the cell open in signoff/pending.

The open-circuit gain is too low for the passband gain row. Each integrating
node carries the outputs of two cells, so the biquad's DC gain is
1/(1 + x + x^2) with x = 2/A, and the -0.5 dB end of the row needs
A = 31.04 dB. The cell gives 27.03 dB to 30.32 dB over the corners, which
would put the passband at -0.53 dB to -0.81 dB. The pair sets the output
conductance, because with equal input and output common mode its VDS equals
its VGS of about 0.29 V. The five cases stay in tests/known_misses.

The linear range is too small for the 200 mVpp swing that the dynamic range
row assumes. `tclsh study/gm_cell_large_signal.tcl` gives the results below,
for outputs held at 0.7 V and the tail current of the tt Gm.

| Corner | Tail | Secant Gm at +-100 mV | HD3 at 200 mVpp, 318 kHz |
|---|---|---|---|
| tt | 17.00 uA | 0.847 of small-signal | -27.4 dBc |
| ff_cold | 11.89 uA | 0.724 of small-signal | -21.6 dBc |

A behavioural biquad of such cells (Second review studies, section 1) loses 2.83 dB at
f0 and reaches -19.4 dBc of HD3 at f0/5. A linearised cell is needed before
the biquad is laid out.
