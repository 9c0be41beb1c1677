# orpine-sizer: command line and spec file

## 1 Command line

orpine-sizer reads one spec file, checks it and runs the stages of the sizer
on it. The outputs of a block go to build/NAME, where NAME is the spec's
block key. Every output is written to a temporary file and renamed, so a run
that stops leaves the previous outputs intact, and nothing is written before
the spec is accepted.

The commands are listed below. The verification stage will be added to the
same command.

| Command | Writes |
|---|---|
| `bin/orpine-sizer check SPEC` | build/NAME/NAME_spec.tcl, the checked spec dict |
| `bin/orpine-sizer characterise SPEC` | build/char/CORNER/ for every corner of the spec (gm/ID and noise tables of sg13_lv_nmos and sg13_lv_pmos, passives) and build/char/mismatch.tcl; the characterisation note (doc/characterisation.md) describes them |
| `bin/orpine-sizer size SPEC` | build/NAME/sizes.tcl and build/NAME/NAME_report.md, sized from the tables in build/char (filter specs only) |
| `bin/orpine-sizer write SPEC` | build/NAME/NAME.spice and build/NAME/NAME_layout.tcl from build/NAME/sizes.tcl |
| `bin/orpine-sizer verify SPEC` | the prediction check: runs the benches on build/NAME/NAME.spice, compares every prediction of sizes.tcl with its simulated figure and writes the table into the report; exit 1 on a figure outside its tolerance, a missing or garbled figure, a trim that did not bracket, or a prediction without a figure that is not on its list of later benches |
| `bin/orpine-sizer report SPEC` | build/NAME/NAME_report.md, the sizing report with the characterisation section read from build/char, sized where the spec is a filter |
| `bin/orpine-sizer --help` | the usage text |

The options are listed below.

| Option | Effect |
|---|---|
| `--build FOLDER` | writes the outputs to FOLDER instead of build |
| `--char FOLDER` | reads and writes the characterisation in FOLDER instead of char under the build folder |
| `--jobs N` | runs at most N ngspice runs at once, one thread each; the core count by default |
| `--only LIST` | verify checks only the predictions NAME@CORNER of the comma-separated list (glob patterns, for example q@tt), and leaves the report's table as it was |
| `--mc FOLDER` | verify holds the offset sigma to the samples of `make mc` in FOLDER (one values file of signoff sim per corner) with the prediction's own 25 % tolerance, in place of the chi-square interval of signoff's 30 samples |
| `--samples N` | takes N Monte Carlo samples per mismatch point, at least 2; 200 by default, 40 in `make char` |

characterise rebuilds a table only when the content hash in its header (kit
files, deck and corner settings) differs from the one it would write now, and
reuses it otherwise. size and report stop with a message naming the file when
a table they need is missing, garbled or of another corner, and name the
characterise command when there are no tables at all. A step of the sizing
that the spec makes impossible (an offset that needs a larger pair than the
cell allows, a block current above the supply row, a tuning span that the
ibias tolerance leaves too short) stops size with exit 1 and the step's name,
writes no sizes file, and states the stop in the report. Each stage prints progress
lines on stderr, characterise one per corner. The exit status is 0 when the stage is
done, 1 when the spec is refused or a stage fails, and 2 on a usage error. A
refused spec gives one line of the form `orpine-sizer: PATH: KEY: reason`,
where KEY is the dotted key that was refused (for example `filter.f0`).

## 2 Spec file

A spec file is a Tcl dict, read as data and never evaluated. Lines that start
with # are comments. Numbers are in SI units without prefixes, so 1.59 MHz is
written 1.59e6, and a value outside the range of its key is refused. Every key
below is required, and a key that is not listed is refused.

The top-level keys are listed below. A filter spec holds filter, tuning and
load, an oscillator spec holds oscillator and crystal.

| Key | Value |
|---|---|
| block | block name, lower case, letters, digits and underscores |
| kit | ihp-sg13g2, the only kit accepted |
| supply | supply and bias, table 2.2 |
| ranges | `vdd {low high}` in V (0.9 to 1.5) and `temp {low high}` in C (-55 to 150) |
| corners | corner name to `{process P vdd V temp T res R cap C}` |
| filter, tuning, load | filter figures, table 2.3 |
| oscillator, crystal | oscillator figures, table 2.4 |

The supply keys are listed below. vcm is a filter key only.

| Key | Unit | Range |
|---|---|---|
| vdd | V | 0.9 to 1.5, inside ranges vdd |
| idd_max | A | above 0, at most 10 mA |
| vcm | V | above 0, below vdd |
| ibias | A | above 0, at most 1 mA |
| ibias_tolerance | | relative tolerance of ibias, at least 0 and below 0.5; a filter key only |

The filter keys are listed below. Only the lowpass type is accepted in this
release.

| Key | Unit | Range |
|---|---|---|
| filter type | | lowpass |
| filter f0 | Hz | 1e3 to 100e6 |
| filter q | | 0.1 to 20 |
| filter gain_db | dB | -20 to 20 |
| filter gain_tolerance_db | dB | above 0, at most 3 |
| filter offset_3sigma | V | above 0, at most 0.1 |
| filter offset_samples | | whole number, 2 to 1000 |
| filter dr_db | dB | 20 to 120 |
| filter noise_margin_db | dB | 0 to 6 |
| filter swing_vpp | V | above 0, at most vdd |
| filter noise_band | Hz | `{fmin fmax}` with 0 < fmin < f0 < fmax |
| tuning spread | | above 0, below 1 |
| tuning vtune | V | `{low high}` with 0 <= low < high <= vdd |
| load cap | F | nominal capacitance per side to vss, 0 to 20e-12 |
| load cap_range | F | `{min max}` around cap, at most 20e-12 |
| load res_min | ohm | least resistance per side, 1e3 to 1e12 |

The oscillator keys are listed below. The crystal is the Butterworth-Van Dyke
model of the testbench, and f must lie within 0.5 % of 1/(2 pi sqrt(lm cm)).

| Key | Unit | Range |
|---|---|---|
| oscillator type | | pierce |
| oscillator c1, c2 | F | above 0, at most 100e-12 |
| oscillator gm_margin | | 1 to 20 |
| crystal f | Hz | 1e5 to 100e6 |
| crystal rm | ohm | above 0, at most 1e4 |
| crystal lm | H | above 0, at most 1 |
| crystal cm | F | above 0, at most 1e-12 |
| crystal c0 | F | 0 to 100e-12 |

Each corner names a MOS process corner (tt, ss, ff, sf or fs), a supply
inside ranges vdd, a temperature inside ranges temp, and the resistor and
capacitor corners (typ, bcs or wcs). A corner named tt with the tt process is
required. The corner list of each spec file in spec/ holds every corner of
the locked specification of its block and the crossings of its ranges, and a
test fails when a locked corner is missing or differs.

The crossings of spec/gmc_biquad.tcl and spec/pierce_xo.tcl are listed below.

| Corner | MOS | VDD | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| ss_cold | ss | 1.08 V | -40 C | typ | typ |
| ff_hot | ff | 1.08 V | 125 C | typ | typ |
| ss_bcs | ss | 1.08 V | 125 C | wcs | bcs |
| ff_wcs | ff | 1.32 V | -40 C | bcs | wcs |

vcm, the output load and the corners are read from the spec file by the
sizer, the tests and the benches' drivers. The benches keep a default on
their .param lines so that they run alone, and every driver overrides it.

The biquad spec states ibias_tolerance as 0.10, because ibias is taken from
the platform's reference within +-10 % over process and temperature. The
tuning floor of tune_gen scales with ibias, so the tuning span is held at
both ends of that range.

## 3 Sizes file and outputs

size writes build/NAME/sizes.tcl, a Tcl dict that is read as data. Its first
line names the generator, the spec and the tool version. Widths and lengths
are in um on the 5 nm grid, and the capacitor arrays are counted in cap_cmim
units. The keys are listed below.

| Key | Value |
|---|---|
| block, spec, version | block name, spec file relative to the project, git describe |
| cells | gm_cell, gm_cell_in, tune_gen and cmfb, each with its template, its sizes by template token and its widths (single instances whose width differs from their token's) |
| capacitors | unit_w and unit_l of the cap_cmim unit, and for c1 and c2 the floating units between the node pair and the units from each node to vss |
| figures | every predicted figure by NAME@CORNER, with its value, unit, tolerance and the bench that re-simulates it |

size runs ngspice besides the tables for the dc sweeps of tune_gen and the
operating points of the common-mode mirrors, each in its own folder under
build/NAME/runs. A run is taken again from its folder when its deck text and
the kit files are unchanged, so report after size does not repeat it. On 2
pinned cores a warm size, write and report take 7.6 s together against 0.74 s
for a warm characterise (farm-bench median of 5 runs, ratio 10.8), and a cold
size about 13 s, of which 9.4 s are the 49 ngspice runs.

write refuses a sizes file with a missing or unknown key, a value that is
not a plain number, a size off the grid or below the kit's least W and L, a
template token without a size, or an odd floating count, and names the file
and the key. It writes build/NAME/NAME.spice, the hand-style netlist of the
four cell subcircuits and the block, and build/NAME/NAME_layout.tcl, which
sets the sizes and calls the drawing procedures of layout/ for gm_cell,
gm_cell_in and tune_gen. `make layout` runs that script in Magic.

## 4 Sizing report

The report starts with the spec values and the corners. The first estimates
of the equations alone follow, with the noise factor xi at its estimate of
2.0, and then the sizing from the tables, one section per step: noise factor
and capacitors, parasitics and drawn capacitors, transconductance with the
gain correction and Q, offset, tail currents and widths, headroom, tuning
span, supply current, common-mode loops and the predicted figures with their
tolerances. Every step gives its relation, inputs and value, and the corner
tables show every corner and crossing of the spec. The report
names the spec file and the tool version (git describe) that made it. `make`
writes build/gmc_biquad/gmc_biquad_report.md and
build/pierce_xo/pierce_xo_report.md.
