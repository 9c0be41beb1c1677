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

## 3 Second sources

tests/benches.test holds each bench figure to a second measurement on the
written netlist at tt.

| Figure | Bench | Second source |
|---|---|---|
| q | 0.7194 | 0.7197 from the -3 dB point of a plain AC sweep at the trim |
| vn_uv | 50.177 uV | 50.183 uV from the test's own integration of the bench's noise density |
| vn_uv | 50.18 uV | 49.03 uV from the sizer's relation vn^2 = n_band xi kT/C2, 0.20 dB apart |
| vtune_trim | 0.33613 V | 0.33617 V at the -90 degree crossing of a plain AC sweep over vtune |

With the drawn units of C2 halved at ff_cold, the tune deck clamps vtune at
0.2 V, prints trim_bracketed = 0 and an f0 error of +9.7 %, so f0_tuned
fails. The design review expected about +15 % for a halved total C2. Halving
the drawn units leaves 0.75 pF of parasitics and load in place, so the case
that held the deck to +15 % stays in tests/known_misses.
