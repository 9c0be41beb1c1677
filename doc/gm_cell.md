# gm_cell: transconductor of the Gm-C biquad

## 1 Circuit

gm_cell is the transconductor of gmc_biquad. An NMOS differential pair in weak
inversion drives PMOS current-source loads, and an NMOS tail sets the current.
The tail gate (nbias) comes from tune_gen, which turns vtune into the tail
current, so Gm rises with vtune. Each load side is split into two tracking
units (C and D), whose gates (pbias) follow the tail through a replica in the
common-mode cell, and two loop units (E and F), whose gates (cmfb) the
common-mode loop of the node sets (cmfb note). The netlists are hand-written
templates (templates/gm_cell.spice and templates/tune_gen.spice) whose sizes
orpine-sizer fills in, and the procedures of layout/gm_cell.tcl and
layout/tune_gen.tcl draw the layouts at those sizes. The input cell Gm1a of
the biquad is the same template with every width scaled by the gain
correction (gm_cell_in).

Each side of the pair delivers gm vid/2, so against the floating integrating
capacitor the cell's Gm is half the gm of one pair side.

The ports of gm_cell are listed below.

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | differential input, common mode 0.7 V |
| outp, outn | output | differential output current, common mode 0.7 V |
| cmfb | input | gate of the loop units E and F |
| pbias | input | gate of the tracking units C and D |
| nbias | input | gate of the tail, from tune_gen |
| vdd, vss | supply | 1.2 V nominal |

The ports of tune_gen are listed below. They are the block's own vtune and
ibias ports, so the block's port table is unchanged.

| Port | Direction | Function |
|---|---|---|
| vtune | input | tuning voltage, 0.2 V to 1.0 V, set for the present temperature and supply |
| ibias | input | bias current, 5 uA nominal, sunk by the cell |
| nbias | output | tail gate of every gm_cell |
| vdd, vss | supply | 1.2 V nominal |

## 2 Cell study

The first cut of gm_cell met the current budget but not the linear range or
the gain that the biquad needs. Before the rest of the tool is built around
the cell, five candidates were
run at every locked corner. Each candidate was trimmed at every corner until
its small-signal Gm equalled its tt value times the cap_cmim corner
(1.1 at ss_hot, 0.9 at ff_cold), as the filter trims f0, and then measured
with the benches of section 5. The candidates are listed below.

| Candidate | Cell | Trim |
|---|---|---|
| plain | the first cut (templates/gm_cell.spice), pair 2 x 11/2.7 a side | tail current |
| triode | pair 3 x 10/4 a side, split tails at a fixed 18.5 uA, a 6/4 triode NMOS between the sources with its gate at vtune, loads 2 x 6/6 a side | vtune on the triode gate |
| rdeg_3, rdeg_6, rdeg_10 | pair 4 x 10/3 a side, split tails, an rppd of 1 um width and 3, 6 or 10 um length between the sources (N = 0.2 to 0.6), loads 4 x 8/4 a side | tail current |

The block estimate scales each cell by the least factor k that holds the
dynamic range row with 0.5 dB of margin at every corner, from the cell's own
input-referred noise spectrum. The biquad output noise density is
2 S_v |H|^2 (1 + 2 (f/f0)^2), integrated from 100 Hz to 15.9 MHz. Four cells
at k times their current are added to 27 uA for the common-mode loops (two of
6 uA), the 5 uA bias input and 10 uA for the tuning stage, which are not
drawn yet. The table gives the figures at tt, ss_hot and ff_cold. They come
from `tclsh study/gm_cell_repair.tcl NAME` for each candidate and
`tclsh study/gm_cell_repair.tcl report`, which writes
build/study/gm_cell_repair/results.txt and also holds sf_hot and fs_cold.

| Candidate | Corner | Trim | Cell current (uA) | Secant at +-100 mV | HD3 at 200 mVpp (dBc) | Gain (dB) | xi at 1 MHz | Least margin (mV) | Block (uA) | Block DR (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| plain | tt | 16.9 uA | 18.0 | 0.846 | -27.4 | 28.92 | 1.62 | 163 | 108 | 62.1 |
| plain | ss_hot | 31.9 uA | 32.3 | 0.944 | -36.6 | 27.09 | 1.77 | 122 | 173 | 60.9 |
| plain | ff_cold | 10.1 uA | 11.2 | 0.702 | -20.8 | 30.26 | 1.54 | 176 | 78 | 63.1 |
| triode | tt | 0.850 V | 20.2 | 0.968 | -41.6 | 29.57 | 2.18 | 162 | none | none |
| triode | ss_hot | not reached | | | | | | | | |
| triode | ff_cold | 0.748 V | 20.5 | 0.974 | -43.6 | 30.86 | 2.98 | 187 | none | none |
| rdeg_3 | tt | 30.1 uA | 32.1 | 0.895 | -30.9 | 29.22 | 1.61 | 165 | 121 | 62.1 |
| rdeg_3 | ss_hot | 59.2 uA | 60.0 | 0.968 | -41.9 | 25.87 | 1.79 | 60 | 203 | 60.8 |
| rdeg_3 | ff_cold | 17.0 uA | 19.1 | 0.758 | -22.9 | 30.55 | 1.51 | 177 | 83 | 63.1 |
| rdeg_6 | tt | 30.1 uA | 32.1 | 0.920 | -33.5 | 29.16 | 1.76 | 165 | 140 | 62.1 |
| rdeg_6 | ss_hot | 62.8 uA | 63.5 | 0.979 | -45.9 | 25.18 | 2.01 | 53 | 251 | 60.7 |
| rdeg_6 | ff_cold | 16.3 uA | 18.4 | 0.790 | -24.2 | 30.52 | 1.62 | 176 | 92 | 63.2 |
| rdeg_10 | tt | 30.1 uA | 32.1 | 0.944 | -36.6 | 29.08 | 1.97 | 165 | 171 | 62.2 |
| rdeg_10 | ss_hot | 66.5 uA | 67.0 | 0.988 | -50.7 | 24.27 | 2.33 | 46 | 328 | 60.5 |
| rdeg_10 | ff_cold | 15.6 uA | 17.6 | 0.826 | -26.0 | 30.48 | 1.76 | 175 | 106 | 63.3 |

The triode cell reaches no trim at ss_hot or sf_hot. With vtune at 1.0 V its
Gm is 39.7 uS at ss_hot against the 50.8 uS needed, and at tt the highest
vtune gives 58.4 uS against the 66.1 uS of the tune_high row. Its triode
device sits at the pair's source, about 0.4 V above vss, so at 1.08 V a gate
of at most 1.0 V leaves too little overdrive once the mobility has fallen at
125 C. Holding the tail fixed therefore does not work, because the degeneration
cannot then make up the 25 % loss of pair gm/ID at 125 C.

The resistor-degenerated cells show the other side of the same problem. The
cell's linear range grows with (1 + N) over gm/ID, but a trimmed tail falls to
0.55 of its tt value at ff_cold and rises to about 2 at ss_hot. The cold corners
are therefore the least linear, while ss_hot sets the current. Degeneration
raises the noise per unit of Gm through the resistor and through the loads,
whose noise counts (1 + N) times against the lower Gm. The least degenerated
cell, rdeg_3, already needs 203 uA at ss_hot and gains 3.5 dB of HD3 at tt and
2 dB at ff_cold over the plain pair. HD3 reaches -40 dBc only where the side
current is about three times Gm vpeak, as in rdeg_10 at ss_hot (33.5 uA a side
for 10.9 uA of signal, -50.7 dBc), and holding that ratio at the cold corners
as well would take the block far past the 328 uA of that candidate.

## 3 Choice

The binding rows win over linearity, so the plain pair is kept and its tail is
tuned. It is the only candidate whose block estimate holds the supply_current
row, at 173 uA, with the dynamic_range row met at every corner. The linearity
target (secant ratio 0.95 and HD3 of -40 dBc at 200 mVpp) stays listed as
orpine:cell:gm_cell:linear_range with its best figures, which are those of
section 4.

The open-circuit gain of 27.0 dB to 30.3 dB stays below the 34 dB target,
because the pair's gds at VDS = VGS sets it, and the pair has no room for a
cascode under the 0.7 V common mode. The passband gain row is held instead by
a gain correction that the sizer predicts. The input cell Gm1a is made larger
than Gm1b, and its passband gain 1/(1 + 2/A + 4/A^2) is corrected by 0.674 dB
(a factor of 1.0807), centred between the least and the greatest gain of the
locked corners. The gain spread then leaves -0.13 dB at sf_hot and +0.13 dB
at fs_cold. Gm1a takes the correction as a larger tail current, because in
weak inversion Gm follows the current. Finite gain also lowers the pole Q, to
0.7071 sqrt(1 + 2/A + 4/A^2)/(1 + 3/A), so the sizer must pre-distort C1/C2
by the same relation (gmc_biquad design review, section 4, finding 2). Both
corrections are the sizer's job and wait for it, so the row
orpine:cell:gm_cell:output_gain is narrowed to them.

## 4 Tuning generator

tune_gen is a V-to-I stage. The NMOS xmv (4/2) takes vtune on its gate, and a
long NMOS in triode (xmr, 1/10, gate at vdd) degenerates its source. The
current is mirrored 1:1 by xp1 and xp2 into the tail reference xnb (10/8),
whose gate is nbias. A floor current of ibias/5 from xn1 flows in parallel
with xmv. The triode degeneration replaces the planned resistor, because
Magic writes rppd and rhigh without the EXTBlock layer that the kit's deck
needs. Its resistance rises at ss_hot, which lowers the current there, and the
slope was chosen with that margin. The tail over xnb current ratio is 5 to 7
over the corners against a W/L ratio of 8, and the trims below include it.

The sizer sets the width of xnb, and with it the tail over generator ratio,
so that the least ratios at the floor and at the ceiling of the span are equal
over every corner and crossing and both ends of the ibias tolerance (sizing
note, section 5). The floor scales with ibias, whose tolerance the spec
states as +-10 %.

The trim points at every locked corner are listed below, from run T1
(`tclsh tests/all.tcl` at commit a339033, sizes of run S1). The target is the
Gm that the sizer predicts for the corner, reached within 0.1 %. The span
columns give the Gm that the ends of the vtune range reach, as a fraction of
the target.

| Corner | Target (uS) | vtune (V) | Tail (uA) | tune_gen (uA) | Gm at 0.2 V | Gm at 1.0 V |
|---|---|---|---|---|---|---|
| tt | 97.42 | 0.337 | 21.24 | 6.64 | 0.560 | 2.676 |
| ss_hot | 105.27 | 0.638 | 36.98 | 11.13 | 0.420 | 1.229 |
| ff_cold | 88.82 | 0.239 | 13.41 | 4.12 | 0.808 | 5.121 |
| sf_hot | 96.33 | 0.495 | 31.97 | 9.22 | 0.527 | 1.468 |
| fs_cold | 97.95 | 0.290 | 15.46 | 5.15 | 0.607 | 4.349 |

Every trim lies at least 10 % in Gm inside the ends of the vtune range. The
least margins are at ff_cold near the floor (19 %) and at ss_hot near the
ceiling (23 %). At tt the highest vtune gives a tail of 97.0 uA, where xmv
is 122 mV into triode and its current has saturated.

## 5 Benches

The cell benches are in benches/ and hold a marked cell section, which the
study swaps for each candidate. gm_cell_transfer.sp holds the outputs at vcm
with voltage sources and gives the small-signal Gm, the DC transfer (for the
secant ratio at +-100 mV) and the input-referred noise from 100 Hz to
20 MHz. gm_cell_hd3.sp drives a 100 mV peak cosine at 318 kHz (f0/5) into a
floating capacitor sized so that the output swing equals the input swing,
with a tenth of it from each output to vss, and takes HD3 of the capacitor
current over four whole periods. gm_cell_gm.sp gives the Gm into 10 pF at
1 MHz, the open-circuit gain at 100 Hz, the device margins and the values for
the hand calculation. A DC servo with a 1 s time constant holds the
differential output at zero in the two benches with a floating load, because
ngspice otherwise settles on a latched point with one side in triode.

## 6 Measured figures

The figures at each trim point are listed below, from run T1. Every device of
both cells is judged for headroom except xmr, which works in triode by design.

| Figure | tt | ss_hot | ff_cold | sf_hot | fs_cold |
|---|---|---|---|---|---|
| Gm (uS) | 97.50 | 105.29 | 88.85 | 96.24 | 97.94 |
| secant at +-100 mV | 0.841 | 0.940 | 0.696 | 0.932 | 0.719 |
| HD3 at 200 mVpp (dBc) | -27.0 | -36.0 | -20.6 | -34.9 | -21.4 |
| open-circuit gain (dB) | 28.94 | 27.20 | 30.30 | 27.07 | 30.35 |
| xi at 1 MHz | 1.65 | 1.80 | 1.57 | 1.80 | 1.57 |
| least margin (mV) | 121 at xnb | 86 at xnb | 134 at xnb | 61 at xnb | 154 at xnb |

The trimmed tail lies within 0.6 % of the tail current that the sizer
predicts at every locked corner. The test's own block estimate, which scales
the cell for 0.5 dB of DR margin, gives 111.5 uA at tt and 178.1 uA at
ss_hot; the sizer's block current of the sizing note counts the drawn
common-mode cells instead. At tt the AC Gm agrees with a hand calculation
from the operating point (half the side gm, with the output conductance and
the node capacitance) within 1 %. The crossing ff, 125 C, 1.08 V is not in
this table (sizing note, section 5, and signoff/pending,
orpine:study:crossings).

## 7 Layout

layout/gm_cell.tcl and layout/tune_gen.tcl hold drawing procedures, and the
script that orpine-sizer writes calls them with the sized values, so the
floor plan follows the sizes. In gm_cell the pair is dummy, A, B, B, A, dummy
in a p+ substrate ring tied to vss, with a p+ bar across the ring between the
tail and the pair, so that every N+ area lies within reach of a substrate
tie. The loads are dummy, C, E, D, F, F, D, E, C, dummy in an n-well with an
n+ ring tied to vdd. gm_cell_in is drawn by the same procedure.

tune_gen holds two NMOS rows in one substrate ring and the PMOS mirror in an
n-well ring above them. The lower row holds the six 2/4 units in the
schematic's order (n0a, n0b, n1, n0c, n0d, n0e), so xn1 sits off the centroid
of the five diode units, and the ratio error that a gradient gives moves only
the floor. The upper row holds xnb, xmv and xmr, and xp1 and xp2 sit side by
side.

The signoff figures of the three drawn cells are listed below, from
`signoff run signoff/gmc_biquad.toml --only drc,lvs,pex` at the sizes of
run S1.

| Cell | DRC | LVS | Area (um2) | Wiring (fF) |
|---|---|---|---|---|
| gm_cell | no violation | 18 devices, 9 ports | 3202.4 | 101.0 |
| gm_cell_in | no violation | 18 devices, 9 ports | 3382.4 | 106.3 |
| tune_gen | no violation | 11 devices, 5 ports | 1552.5 | 45.5 |

## 8 gm_cell_v2

gm_cell_v2 (templates/gm_cell_v2.spice) runs its tails at a fixed current
at every corner and lowers Gm to its target with a degeneration between the
split sources of the pair. The degeneration is an NMOS in triode, whose gate
vdeg the tuning voltage drives, beside an rppd that sets the floor of Gm at
the low end of vdeg. The cold corners, where the plain pair's trimmed tail is
least, then run at the tail that ss_hot needs, and that current buys
linearity. Each side's loads have their sources at vdd through an rppd, which
lowers their noise. The tails are mirrored from ibias by bias_v2, a diode of
the tails' length, so the tail current moves over the corners only with the
mirror. The common-mode loop keeps its tracking and loop units.

The sizes of the study are listed below.

| Device | W/L (um) | Function |
|---|---|---|
| xa1, xa2, xb1, xb2 | 20/2.7 | input pair, two units a side, sources sa and sb |
| xdeg | 60/1 | triode degeneration, gate at vdeg |
| xrdeg | rppd 1/50 | degeneration floor, 12.9 kohm at tt |
| xta1, xta2, xtb1, xtb2 | 10/8 | tails, two a side |
| xc1, xc2, xd1, xd2 | 16.8/4 | tracking loads at pbias |
| xe1, xe2, xf1, xf2 | 7.2/4 | loop loads at cmfb |
| xrla, xrlb | rppd 1/3 | load source resistors |
| xnb (bias_v2) | 5.4/8 | tail reference, fed by ibias |

`tclsh study/gm_cell_v2.tcl` (run G1) trims vdeg by bisection onto the Gm
that the sizer gives the plain pair at each corner, with the ideal
common-mode loop and the floating 10 pF load of gm_cell_gm.sp, and then
measures the gain, the headroom at rest and HD3 at 200 mVpp with the tone
and load of gm_cell_hd3.sp. The figures are listed below beside those of
the plain pair (section 6, run T1). Both HD3 rows are the cell's own.

| Figure | tt | ss_hot | ff_cold | sf_hot | fs_cold |
|---|---|---|---|---|---|
| vdeg at the trim (V) | 0.588 | 0.648 | 0.579 | 0.607 | 0.592 |
| tail, v2 (uA) | 42.4 | 41.1 | 43.6 | 41.2 | 43.5 |
| HD3, v2 (dBc) | -39.7 | -37.0 | -53.9 | -38.1 | -50.8 |
| HD3, plain pair (dBc) | -27.0 | -36.0 | -20.6 | -34.9 | -21.4 |
| gain, v2 (dB) | 28.87 | 27.01 | 29.86 | 26.81 | 30.05 |
| gain, plain pair (dB) | 28.94 | 27.20 | 30.30 | 27.07 | 30.35 |
| least margin at rest, v2 (mV above VDSsat + 50 mV) | 104 | 48 | 128 | 32 | 143 |
| Gm at vdeg 0.2 V and 1.0 V over the target | 0.514, 1.764 | 0.394, 1.180 | 0.661, 2.501 | 0.459, 1.300 | 0.554, 2.248 |

At tt both ends of vdeg reach the tune rows (0.514 against at most 0.769,
1.764 against at least 1.429), and every corner trims inside the range with
at least 18 % of ceiling (ss_hot) and 34 % of floor (ff_cold). At the
crossings the trims also lie inside, and the least margin at rest is
+119 mV at ss_cold, -15.7 mV at ff_hot (the pair, which the plain pair
misses by 24 mV there), +48 mV at ss_bcs and +128 mV at ff_wcs.

The degenerated Gm at tt agrees with the operating point when the body
effect of the moving sources is kept: gm/(2 (1 + (gm + gmb)/(2 g_deg)))
gives 98.90 uS against 97.42 uS in the ac run. Without gmb the relation
gives 102.92 uS, 5.6 % high, so the sizer's relation for this cell must
carry gmb.

The cell HD3 improves by 1 dB to 33 dB over the plain pair and is least at
the hot corners, where the tail leaves the least degeneration at the trim.
It still misses -40 dBc by 0.3 dB at tt, 3.0 dB at ss_hot and 1.9 dB at
sf_hot. The current does not follow the trim, so the block draws about the
same at every corner. Four cells take 164 uA to 174 uA, and two common-mode
loops with their sense tails at a sixteenth and their replicas at an eighth
of a cell tail add about 21 uA, so with ibias the block comes to about
190 uA at ss_hot and 201 uA at ff_cold, against the 200 uA row. This is an
estimate from the cell runs. The block with gm_cell_v2 has not been sized,
written or simulated.

A first block with gm_cell_v2 was put together by hand from the written
netlist (`tclsh study/gmc_biquad_v2.tcl FOLDER tt`, run B1): the four cells
replaced by gm_cell_v2, Gm1a scaled by the 1.0909 of the written block,
tune_gen replaced by bias_v2, vtune on every degeneration gate, and a
cmfb_v2 whose master and replica have source resistors of the loads' drop.
At tt the tune bench trims at vtune 0.506 V with f0 on target, but the
passband gain is -3.97 dB and Q 0.769, and the supply current is 195.0 uA.
The noise bench gives a DR of 61.33 dB and the hd3 bench -46.5 dBc, the
first biquad HD3 below -40 dBc. The operating point shows why the gain
fails. The hand-sized loops leave v1 at 0.607 V and the output at
0.624 V, and the degeneration of each cell sits near its threshold, so its
conductance follows the common mode of the cell's inputs: 16.9 uS in Gm1a,
whose inputs are at vcm, against 143 uS in Gm1b, whose inputs sit on the
output 76 mV lower. gm_cell_v2 therefore needs its input common mode held
within a few mV at every corner, or a gate drive referenced to the source of
each cell, before its Gm ratios can hold the gain and Q rows.

The study drives vdeg straight from vtune, which the gates allow because
they draw no current. A generator that references vdeg to the pair's source,
the sizer's cell type, the block flow with the benches at every corner and
crossing, and the choice between the two cells are not built yet and are
listed as orpine:cell:gm_cell:v2 in signoff/pending. The plain pair stays in
the block until then.

## 9 Open points

The linear range is listed as orpine:cell:gm_cell:linear_range with the
figures of section 6, and the gain and Q corrections as
orpine:cell:gm_cell:output_gain. The test cases of the secant ratio, HD3 and the 34 dB
gain at every corner and the headroom of xmv at the highest vtune stay in
tests/known_misses, and so do the HD3 and gain cases of gm_cell_v2 and its
hand Gm without the body effect.
