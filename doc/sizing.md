# gmc_biquad sizing

## 1 Design

orpine-sizer sizes gmc_biquad from the gm/ID, noise and passives tables of
every corner and crossing of spec/gmc_biquad.tcl and from the fitted Pelgrom
coefficients (Characterisation note). The steps follow the plan (orpine-sizer
architecture, section 2.4) and the report prints each with its relation,
inputs and value. C2 is sized for the dynamic range at the corner that needs
the most, with the margin of the spec, and C1 follows from the Q relation
pre-distorted for the cell gain. The parasitics of each node are taken from
the tables and subtracted, and the arrays are rounded to whole cap_cmim
units. Gm follows from w0 and the drawn capacitors, the pair from gm/ID at
tt, the loads and tails from the headroom at the worst corner, and every
corner is trimmed to its own Gm. The tuning span, the headroom, the block
current and the common-mode loops are then checked at every corner and
crossing. The sizing repeats until C2 moves by less than 0.01 %.

Two parts of the sizing run ngspice besides the tables. The floor and the
ceiling of tune_gen come from a dc sweep of the filled template at every
corner. The mirrors of nbias and pbias are set from operating points of the
devices as drawn: the sense and replica tails of cmfb, the tail of Gm1a and
the tracking units of both cells. The tables hold one 10 um finger, and the
drain current per width moves with the width in weak inversion, by up to 42 %
for a 2.5 um mirror and by 4 % between the 12.85 um and 14.05 um tails of
gm_cell and Gm1a (cmfb note, section 8). The gain correction is centred again
on the drift of Gm1a's tail ratio over the corners that these runs give.

## 2 Design choices

The choices below are the sizer's own and are not carried by the spec file.

| Choice | Value | Reason |
|---|---|---|
| pair L, gm/ID at tt | 2.7 um, 18 | the cell study; lower gm/ID raises the ss_hot current past the supply row |
| load L | 3 um | low load noise and offset at gm/ID near 11 |
| loop share of the loads | 0.30 | the loop corrects only the mismatch (design review, finding 11) |
| tail L | 2 um | tail headroom at 1.08 V |
| headroom and reserve | 50 mV and 30 mV | the check asks VDSsat + 50 mV, and widths keep 30 mV more at the worst corner |
| wiring allowance | 60 fF per node side | until extraction gives it |
| ground share of the arrays | 0.175 | C_g per side of 0.35 C_diff, for the loop margin (cmfb note, section 3) |
| sense and replica tails | 0.0625 and 0.125 of a cell tail, L 4 um, at least 2.5 um wide | narrow-width error and the block current |
| sense devices | 2/2 um | loop gain against phase margin and sense headroom |
| tuning margin | 1.10 in generator current at both ends | trims inside the span with margin |

## 3 Sizes

The sizes below are those of run S2 (`make write` at the commit of this note on
2026-12-24), in um. Every cell has two units a side for the pair and for each
kind of load, and two tail units. gm_cell_in is Gm1a, with every width scaled
by the gain correction.

| Cell | Device | W | L |
|---|---|---|---|
| gm_cell | pair (xa, xb, dummies) | 13.65 | 2.70 |
| gm_cell | tracking loads (xc, xd, dummies) | 11.65 | 3.00 |
| gm_cell | loop loads (xe, xf) | 5.00 | 3.00 |
| gm_cell | tail (xt) | 12.85 | 2.00 |
| gm_cell_in | pair | 14.90 | 2.70 |
| gm_cell_in | tracking loads | 12.70 | 3.00 |
| gm_cell_in | loop loads | 5.45 | 3.00 |
| gm_cell_in | tail | 13.65 | 2.00 |
| tune_gen | xn0a to xn0e, xn1 | 2 | 4 |
| tune_gen | xmv | 4 | 2 |
| tune_gen | xmr | 1 | 10 |
| tune_gen | xp1, xp2 | 10 | 2 |
| tune_gen | xnb | 11.65 | 8 |
| cmfb | sense xs1 to xs4 | 2.00 | 2.00 |
| cmfb | sense tails xts1, xts2 | 3.90 | 4.00 |
| cmfb | master xm1, twin xm2 | 4.15 | 3.00 |
| cmfb | replica xr1 | 8.30 | 3.00 |
| cmfb | replica tail xr2 | 6.15 | 4.00 |

The capacitors of the same run are listed below, in cap_cmim units of
10 um by 10 um (151.6 fF at tt). The totals include the node parasitics and,
on C2, half of the 0.5 pF output load.

| Array | Floating units | Units per side to vss | Drawn | Parasitic | Total |
|---|---|---|---|---|---|
| C1 | 70 | 31 | 12.96 pF | 298.2 fF | 13.26 pF |
| C2 | 38 | 16 | 6.974 pF | 499.8 fF | 7.723 pF |

## 4 Figures at the trim

The figures below are the sizer's predictions of run S2 at the trim of every
corner and crossing. The tail is that of gm_cell in uA, Gm in uS, and the
block current includes both common-mode cells, tune_gen and the ibias input.

| Corner | Tail | Gm | Cell gain (dB) | Q | Passband (dB) | DR (dB) | Block (uA) |
|---|---|---|---|---|---|---|---|
| tt | 21.31 | 97.42 | 28.87 | 0.7111 | +0.086 | 63.18 | 109.8 |
| ss_hot | 37.12 | 105.27 | 26.66 | 0.6962 | -0.175 | 62.00 | 186.6 |
| ff_cold | 13.46 | 88.82 | 30.24 | 0.7206 | +0.252 | 64.06 | 71.3 |
| sf_hot | 32.17 | 96.33 | 26.55 | 0.6976 | -0.182 | 61.60 | 161.9 |
| fs_cold | 15.54 | 97.95 | 30.29 | 0.7181 | +0.249 | 64.48 | 82.0 |
| ss_cold | 15.86 | 97.88 | 30.10 | 0.7172 | +0.251 | 64.43 | 85.1 |
| ff_hot | 31.00 | 95.62 | 25.53 | 0.6909 | -0.298 | 61.63 | 155.0 |
| ss_bcs | 28.08 | 87.48 | 26.80 | 0.7018 | -0.149 | 61.23 | 142.5 |
| ff_wcs | 17.45 | 107.03 | 30.21 | 0.7154 | +0.230 | 64.85 | 90.8 |

tests/gm_cell.test trims the written gm_cell at the five locked corners to
the Gm of this table and lands within 0.6 % of the predicted tail current
(21.24 uA against 21.31 uA at tt, 31.97 uA against 32.17 uA at sf_hot). A
plain operating point and ac run at the predicted tail current gives Gm
0.3 % to 0.4 % above the prediction. The cell's noise factor at 1 MHz in the
same runs is 1.65 at tt and 1.80 at ss_hot and sf_hot, 4 % to 5 % above the
1.589 to 1.726 of the noise tables, which the 1.2 dB margin of the spec
covers.

The gain correction is 0.755 dB (Gm1a/Gm1b 1.0909 by design, 1.0880 in the
mirror run of the drawn tails at tt) and C1/C2 is 1.7084. The offset budget gives sigma_out
1.027 mV against the 1.314 mV that the offset row allows over 30 samples.
The supply row keeps 13.4 uA of margin at ss_hot.

## 5 Tuning and headroom

xnb is 11.65 um wide, so the least ratio of need to floor is 1.296 (ff_cold)
and of ceiling to need 1.294 (ss_hot), both at the ends of the ibias
tolerance. At tt the vtune ends give 0.527 and 2.669 of the trimmed Gm
against the 0.769 and 1.429 of the tune rows, and the trim lies at
vtune 0.346 V. With C2 halved, ff_cold would need 0.741 of its Gm, and the
floor stops at 0.810.

The headroom check misses at the hot corners and at the highest vtune. The
misses of run S2 are listed below, in mV below VDSsat + 50 mV.

| Case | Device | Margin (mV) |
|---|---|---|
| ss_hot | cmfb sense | -110 |
| sf_hot | pair at the signal peak | -21 |
| sf_hot | cmfb sense | -41 |
| ff_hot | pair at the signal peak | -71 |
| ff_hot | cmfb sense | -60 |
| ff_hot | xnb, xn0a of tune_gen | -40, -22 |
| ss_bcs | pair at the signal peak, cmfb sense | -9, -85 |
| tt, vtune 1.0 V | xmv of tune_gen, cmfb sense | -172, -22 |

The pair's VDS equals its VGS, and the peak case takes a gate up and its
drain down by 50 mV at once, which the biquad does not do at every cell. The
sense devices of cmfb sit between net cmfb, one loop-unit VSG below vdd, and
one sense VGS below vcm, which leaves them about 0.2 V at 1.08 V.

## 6 Common-mode loops

The loop model (cmfb note, section 4) predicted a least phase margin of
50.4 degrees (tt at vtune 1.0 V, v1 loop) and a loop gain of 17.4 dB to
37.0 dB against the 30 dB stretch row in run S2. With the mirror runs the
tracking units stay within -7.3 % and +4.6 % of their share of the tails,
and the predicted common-mode error stays within 8 mV everywhere except at
the crossing ff_hot, where it is -23.5 mV.

Run S3 (`make write` with the coupling of the two loops in the model, cmfb
note, section 9) leaves every size as it was and moves only the loop
figures. It predicts a least margin of 50.0 degrees at the same point, a
loop gain of 17.7 dB to 39.3 dB, and a v1 pole of 34.4 kHz at tt in place
of 43.4 kHz.

## 7 Open points

The headroom misses and the ff_hot common-mode error are listed in
tests/known_misses. The prediction check re-simulates every figure of
sections 4 to 6 with the tolerances of the report, except the headroom
margins, which make crossings measures (benches, section 4). The trim and the vtune ends take the
mirror from xnb to the tails from the 10 um tables, and the noise integral
takes C1/C2 as 2 and leaves out the flicker noise of the cells. The parasitic estimate counts the
gate-drain overlap of Gm2b's pair twice, because its gates and drains sit on
the same node, which overstates the output node by about 33 fF a side.
