# orpine-sizer

orpine-sizer is a Tcl tool that sizes Gm-C filter IP on IHP SG13G2. It reads a
specification in Tcl dict form, characterises the kit's devices with ngspice,
sizes the block, and writes a sized ngspice netlist, a Magic Tcl script that
draws the layout and a sizing report. Every figure that it predicts is
re-simulated in ngspice.

The tool is proved by the lowpass biquad gmc_biquad, which is taken through
layout and sign-off, and by the Pierce crystal-oscillator core pierce_xo at
schematic level.

## 1 Status

orpine-sizer sizes gmc_biquad from its own tables. The command line
bin/orpine-sizer checks a spec file, characterises the kit's devices at every
corner of it with ngspice (gm/ID and noise tables, passives and mismatch
coefficients, doc/characterisation.md), sizes the block from those tables and
writes the sizes file, the sized netlist, the Magic script and the sizing
report (doc/sizer.md describes the command, the spec file and the outputs).
The cells gm_cell, its input variant gm_cell_in, tune_gen and the common-mode
cell cmfb are hand-written templates in templates/ whose sizes the sizer fills
in. gm_cell was chosen by the study in study/gm_cell_repair.tcl (gm_cell note
in doc/gm_cell.md) and cmfb by the probe study of doc/cmfb.md. The templates
gm_cell_v2, bias_v2 and cmfb_v2 hold a candidate cell with tuned
degeneration (gm_cell note, section 8), which the block does not use yet. The layouts of
gm_cell, gm_cell_in and tune_gen are drawn at the sized values; cmfb, the
capacitor arrays and the block are not drawn yet. The benches
(doc/benches.md) judge every binding and stretch row on the schematic at the
five locked corners, the common-mode loops by a Tian probe that the cmfb
bench inserts into a copy of the netlist (doc/cmfb.md), and the prediction
check `bin/orpine-sizer verify` re-simulates the sizer's figures. Everything that is not met or not
built yet is listed in signoff/pending, which `make test` prints.

This release has no tuning loop, so vtune must follow temperature and supply:
at a fixed vtune f0 moves with both, with the supply through xmr of tune_gen,
whose gate is at vdd.

## 2 Tools

The tools below must be on PATH. They come with the machine image, and
.ci/run stops with a message when one is missing.

| Tool | Used for |
|---|---|
| ngspice | testbenches, with the kit's .spiceinit |
| Magic | layout drawing in batch, and extraction inside signoff |
| Netgen | LVS inside signoff |
| KLayout | the kit's DRC deck inside signoff |
| tclsh 8.6 with tcllib | the tool and its tests |
| signoff | the project's sign-off |

`signoff` is the project's sign-off command. It runs the kit's DRC and LVS,
extracts parasitics, simulates the benches on the extracted netlists and
holds every figure against the specification table in
signoff/gmc_biquad.limits.toml and signoff/pierce_xo.limits.toml. A block is
signed off only when the last line of `signoff run` is SIGNOFF PASS. SIGNOFF
OPEN means that everything that failed stands in signoff/pending.

PDK_ROOT must point at the kit installation, and PDK must be ihp-sg13g2 (the
Makefile sets it).

## 3 Commands

Two commands do all the set-up on a fresh machine, and five more run parts of
it.

| Command | Does |
|---|---|
| `make` | characterises the kit into build/char, sizes spec/gmc_biquad.tcl into build/gmc_biquad (sizes.tcl, gmc_biquad.spice, gmc_biquad_layout.tcl and the report), writes the report of spec/pierce_xo.tcl and draws the gm_cell, gm_cell_in and tune_gen layouts into build/layout |
| `make test` | characterises the kit, sizes and writes the biquad, runs the Tcl tests, writes the reports, builds every layout from source, runs `signoff run` on both configurations, runs the prediction check and prints signoff/pending |
| `make char` | builds or reuses the characterisation tables of every corner, with 40 Monte Carlo samples of the mismatch fit |
| `make char-mc` | the same with the full 200 Monte Carlo samples |
| `make write` | sizes the biquad and writes its netlist and Magic script (`make size` sizes only) |
| `make verify` | the prediction check: re-simulates the sizer's predictions with the benches and holds each to its tolerance |
| `make mc SAMPLES=N` | the offset bench with N mismatch samples (100 by default) at tt, ss_hot and ff_cold through `signoff sim` and the prediction check of the offset sigma against them, then the cmrr and psrr benches with N samples at tt and their least sample, outside CI |
| `make crossings` | the tune bench and the headroom deck at the spec file's crossings, the locked corners and both vtune ends at tt, on the written netlist, outside CI |

`make test` fails when a test outside tests/known_misses fails or when a
signoff run ends in SIGNOFF FAIL or SIGNOFF ERROR. CI calls .ci/run, which
installs the Debian packages it needs and then calls `make test`.

## 4 Repository

The folders are listed below.

| Path | Contents |
|---|---|
| bin/ | the command line orpine-sizer, and least-sample, which prints the least sample of a row for make mc |
| spec/ | spec files of gmc_biquad and pierce_xo |
| templates/ | hand-written netlist templates of the cells |
| layout/ | Magic Tcl drawing procedures of the cells |
| benches/ | ngspice decks |
| study/ | studies outside CI, each a deck and a Tcl driver |
| lib/orpine/ | Tcl packages |
| signoff/ | signoff configurations, the locked limits and the pending list |
| doc/ | design notes and the design review table |
| tests/ | all.tcl, cases/ (own inputs), fixtures/ (files taken from elsewhere), faults/, known_misses |
