# gmc_biquad benches

## 1 Benches

The benches are plain ngspice decks in benches/ that instantiate gmc_biquad
by name. signoff runs them at the five locked corners and supplies the models,
the temperature and the cells, and orpine-sizer verify runs the same decks on
the written netlist through its own runner at every corner of the spec file.
Every deck loads each output with the nominal 0.5 pF to vss, holds the inputs
at vcm and sinks the 5 uA of ibias from a source of its own, so that the bias
input current is measured with the supply current. The decks carry no .temp
line, because signoff sets the temperature and refuses a deck that sets its
own; the project's runner adds the line.

The benches are listed below.

| Bench | Figures | Method |
|---|---|---|
| tune | f0_error_pct, q, gain_db, idd_ua, f0_low_ratio, f0_high_ratio, vtune_trim, trim_bracketed | AC at both vtune ends, then 16 bisection steps of vtune on the sign of Re H at 1.59 MHz (the -90 degree point), then AC at the trim |
| noise | vn_uv, dr_db, vtune_trim, trim_bracketed | the same trim, then .noise of the differential output from 100 Hz to 15.9 MHz, DR = 20 log(70.7 mV / vn) |
| offset | vos_mv | one operating point at vtune 0.35 V for one mismatch sample |
| cmfb | pm_deg, loop_gain_db (one of each for every loop), and per loop pm_deg_L, loop_gain_db_L, unity_hz_L, pole_hz_L, cm_error_mv_L | a command (benches/cmfb.tcl): the trim, then a copy of the netlist with the load gates of each loop behind a Tian probe, two ac runs per loop (doc/cmfb.md, section 9) |
| hd3 | hd3_dbc, hd2_dbc, hd3_phase_deg, h1_mv, periods, floor_dbc | the trim, then a transient with a 318 kHz tone (f0/5) of 200 mVpp differential at the input, 20 periods to settle and a record of 16 whole periods at 64 points a period, whose spectrum the post script takes |
| supply | diff_peak_mv, cm_settle_us | the trim, then a transient in which VDD steps up by 100 mV at 1 us and back at 11 us, each edge 10 ns long, with the inputs at vcm |
| cmrr | cmrr_db, add_mag, acd_mag | the trim, then ac at 100 kHz with a differential and then a common-mode input, cmrr = 20 log(Add/Acd) |
| psrr | psrr_db, add_mag, avd_mag | the trim, then ac at 100 kHz with a differential input and then with VDD alone, psrr = 20 log(Add/Avd) |

The hd3, supply, cmrr and psrr decks read the ends of the vtune range at
1.59 MHz alone, as noise does, and trim with the same bisection. hd3 and
supply write their records into the run folder, and the post scripts
benches/hd3_post.tcl and benches/supply_post.tcl print the figures.

The spectrum of hd3 is a DFT of the record at the harmonics of the tone
(lib/orpine/spectrum.tcl). The record must hold a whole number of periods
within 1e-4 of a period, at least 8 periods and at least 32 points a period,
on a grid uniform within 1e-3 of a step, and the largest bin that is not a
harmonic, up to six times the tone, must lie below -80 dBc. A record that
breaks one of these fails the run.

supply_post.tcl finds both edges in the VDD column. diff_peak_mv is the
largest excursion of vout = outp - outn from its value just before either
edge. cm_settle_us is the time from the start of an edge until the output
common mode stays within 1 mV of its final value, the worse of the two
edges. The band is 1 % of the 100 mV step, the stricter reading of the row,
since 1 % of the 0.7 V common mode would be 7 mV. The final value is the mean
over the last fifth of the 10 us window after the edge, and the run fails
when a point of that fifth lies outside the band or when the common mode does
not come back within the band of its level before the rising edge.

Where the trim cannot bracket -90 degrees inside the vtune range, the tune
and noise decks clamp vtune at the nearer end, print every figure there and
print trim_bracketed = 0, so that the f0_tuned row fails with its figure
(design review, finding 12). The offset deck does not trim. Against the
trimmed vtune a sample's offset moves by at most 6 uV at tt, 61 uV at ss_hot
and 72 uV at ff_cold (five seeds each), against the 5 mV of the row.

## 2 Figures on the schematic

The figures below come from `signoff sim signoff/gmc_biquad.toml BENCH
--schematic --corner CORNER` on the netlist of run S2 (doc/sizing.md), the
schematic that signoff judges until the block is laid out. Every binding row
is met on the schematic at every locked corner. tune_low and tune_high are
rows at tt only.

| Figure | tt | ss_hot | ff_cold | sf_hot | fs_cold | Limit |
|---|---|---|---|---|---|---|
| f0_error_pct | 0.0038 | 0.0034 | 0.0067 | 0.0028 | 0.0053 | -2 to 2 |
| q | 0.7194 | 0.7096 | 0.7272 | 0.7115 | 0.7248 | 0.6363 to 0.7777 |
| gain_db | +0.090 | -0.113 | +0.252 | -0.119 | +0.240 | -0.5 to 0.5 |
| idd_ua | 108.9 | 188.0 | 70.1 | 162.6 | 80.8 | at most 200 |
| dr_db | 62.98 | 61.85 | 63.82 | 61.51 | 64.21 | at least 60 |
| vn_uv | 50.18 | 57.16 | 45.56 | 59.44 | 43.57 | |
| vtune_trim (V) | 0.336 | 0.643 | 0.238 | 0.499 | 0.289 | |
| f0_low_ratio | 0.566 | | | | | at most 0.769 |
| f0_high_ratio | 2.640 | | | | | at least 1.429 |

The offset row of `signoff run signoff/gmc_biquad.toml` on the same netlist
gives a sigma of 0.916 mV at tt and ss_hot and 0.912 mV at ff_cold over 30
samples, and mean +- 3 sigma within -3.04 mV and +2.46 mV, against the 5 mV
of the row.

The benches of the other rows were judged in run SO1, `signoff run
signoff/gmc_biquad.toml` on the same netlist, and are listed below. pm_deg
and loop_gain_db give the least of the two loops at each corner, and
doc/cmfb.md (section 9) gives both. The binding cmfb_phase_margin row is met
at every corner. Of the stretch rows, hd3 and cmfb_loop_gain are missed and
the others are met.

| Figure | tt | ss_hot | ff_cold | sf_hot | fs_cold | Limit |
|---|---|---|---|---|---|---|
| pm_deg, least loop | 58.15 | 66.62 | 56.21 | 60.99 | 56.62 | at least 45 |
| loop_gain_db, least loop | 21.35 | 17.86 | 22.40 | 19.47 | 22.29 | at least 30 (stretch) |
| hd3_dbc | -24.12 | -35.41 | -16.29 | -34.07 | -17.09 | at most -40 (stretch) |
| diff_peak_mv | 1.0e-6 | 7.8e-7 | 8.0e-8 | 5.1e-7 | 1.5e-6 | at most 10 (stretch) |
| cm_settle_us | 0.279 | 0.339 | 0.266 | 0.292 | 0.260 | at most 2 (stretch) |

The schematic is symmetric and the supply row has no mismatch samples, so
diff_peak_mv is numerical residue. The differential glitch of a real block
comes from mismatch and from the layout, which this row does not hold yet.
The output common mode moves by 6.9 mV at tt and by 17.0 mV at ss_hot after
the step and settles within 0.34 us everywhere.

HD3 is worst at the cold corners, where the trimmed tail current is least
and the pairs run deepest in weak inversion. At a tenth of the amplitude HD3
at tt falls by 43 dB, not the 20 dB of a cubic term. The small-signal cubic
terms of Gm1a and Gm1b nearly cancel in the loop, and a fifth-order term
remains (hd3 runs at 50 mV, 10 mV, 5 mV and 0.5 mV a side gave -24.1, -55.0,
-67.1 and -106.9 dBc).

cmrr and psrr run at tt with the 20 mismatch samples of their rows. Every
sample meets both rows.

| Figure | Least | Mean | Sigma | Limit |
|---|---|---|---|---|
| cmrr_db | 70.38 (sample 15) | 79.73 | 6.19 | at least 60 (stretch) |
| psrr_db | 76.14 (sample 3) | 88.84 | 8.13 | at least 50 (stretch) |

Without mismatch the schematic gives 260 dB and 243 dB, the numerical floor
of a symmetric circuit.

## 3 Second sources

The tests hold each bench figure to a second measurement on the written
netlist at tt, as listed below (tests/benches.test, probe.test, hd3.test,
supply.test and rejection.test).

| Figure | Bench | Second source |
|---|---|---|
| q | 0.7194 | 0.7197 from the -3 dB point of a plain AC sweep at the trim |
| vn_uv | 50.177 uV | 50.183 uV from the test's own integration of the bench's noise density |
| vn_uv | 50.18 uV | 49.03 uV from the sizer's relation vn^2 = n_band xi kT/C2, 0.20 dB apart |
| vtune_trim | 0.33613 V | 0.33617 V at the -90 degree crossing of a plain AC sweep over vtune |
| pm_deg, v1 and output loop | 58.53 deg, 58.15 deg | 58.52 deg and 58.11 deg from the same probe drawn by hand into a copy of the netlist, worked out in the control language, at vtune 0.336 V |
| loop_gain_db, v1 and output loop | 35.820 dB, 21.346 dB | 35.820 dB and 21.346 dB from the hand-drawn probe |
| hd3_dbc | -39.736 dBc | -39.735 dBc by hand for a behavioural source v = x - 4x^3 at the bench's sampling, through the same spectrum code |
| hd3_dbc | -24.119 dBc | -24.119 dBc from a record of 10 periods in place of 16 |
| cm_settle_us | 0.279 us | 0.196 us from one pole at the probed unity-gain frequency of the slower loop (1.573 MHz, v1) and the 6.95 mV excursion, ratio 1.42 (held within 1.5) |
| cmrr_db, one sample | 85.677 dB | 85.677 dB by hand from the responses to inp alone and inn alone, Add = (Hp - Hn)/2 and Acd = Hp + Hn |
| psrr_db, one sample | 94.102 dB | 94.101 dB by hand from the same responses and the VDD response |

The output common mode settles with the v1 common mode that Gm2a passes on,
so the estimate takes the slower loop. Against the sizer's unity-gain
frequency of the output loop alone (2.87 MHz) the estimate is 0.107 us, 2.6
times short, and that case stays in tests/known_misses. The hand checks of
cmrr and psrr fail on a common-mode drive of the wrong sign, on half the
common-mode drive and on twice the VDD drive.

With the drawn units of C2 halved at ff_cold, the tune deck clamps vtune at
0.2 V, prints trim_bracketed = 0 and an f0 error of +9.7 %, so f0_tuned
fails. The design review expected about +15 % for a halved total C2. Halving
the drawn units leaves 0.75 pF of parasitics and load in place, so the case
that held the deck to +15 % stays in tests/known_misses.

## 4 Crossings

The crossings of the specification's ranges were run once on the schematic
with `make crossings` (run C1), which runs the tune deck at each crossing of
the spec file and then benches/headroom.sp at its trim. The headroom deck
reads VDS - VDSsat - 50 mV of every MOSFET of the block at rest and at the
200 mVpp peak of either sign, and names the least. Dummies and diodes are
left out, and so is xmr of tune_gen, which runs in triode by design. The
table below holds the crossings, then the locked corners and the ends of the
vtune range at tt.

| Case | vtune (V) | f0_error_pct | q | gain_db | idd_ua | Least margin (mV) | Device, point |
|---|---|---|---|---|---|---|---|
| ss_cold | 0.4106 | 0.0041 | 0.7237 | +0.227 | 84.1 | +41.2 | xcm1.xs1, peak |
| ff_hot | 0.3437 | 0.0027 | 0.7087 | -0.210 | 155.9 | -111.0 | xgm1a.xa1, peak |
| ss_bcs | 0.4969 | 0.0030 | 0.7143 | -0.112 | 142.8 | -89.9 | xcm1.xs1, peak |
| ff_wcs | 0.2697 | 0.0048 | 0.7226 | +0.231 | 89.7 | +32.4 | xgm1a.xa1, peak |
| tt | 0.3361 | 0.0038 | 0.7194 | +0.090 | 108.9 | +19.7 | xgm1a.xa1, peak |
| ss_hot | 0.6430 | 0.0034 | 0.7096 | -0.113 | 188.0 | -116.4 | xcm1.xs1, peak |
| ff_cold | 0.2381 | 0.0067 | 0.7272 | +0.252 | 70.1 | +24.5 | xgm1a.xa1, peak |
| sf_hot | 0.4995 | 0.0028 | 0.7115 | -0.119 | 162.6 | -42.2 | xcm1.xs1, peak |
| fs_cold | 0.2891 | 0.0053 | 0.7248 | +0.240 | 80.8 | +51.4 | xgm1a.xa1, peak |
| tt, vtune 0.2 V | 0.2000 | | | | | -3.4 | xgm1a.xb1, peak |
| tt, vtune 1.0 V | 1.0000 | | | | | -171.6 | xtune.xmv, rest |

Every crossing meets f0_tuned, q, gain and supply_current with the trim
bracketed, so no crossing is kept as a corner. The headroom rule is missed at
two crossings. At ff_hot the input pair of Gm1a has VDS equal to its VGS of
about 0.24 V, 24 mV short at rest and 111 mV at the peak. At ss_bcs, as at
ss_hot and sf_hot, the cmfb sense devices sit between net cmfb, one load VSG
below VDD, and the sense source, one VGS below vcm. Both stay listed under
orpine:study:crossings of signoff/pending, and the locked corners under the
sizer's known headroom misses. The pair at the peak keeps 14 mV to 40 mV less
than the sizer predicts, and at vtune 0.2 V it falls 3.4 mV short where the
sizer predicts 11.6 mV to spare.
