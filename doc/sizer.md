# orpine-sizer: command line and spec file

## 1 Command line

orpine-sizer reads one spec file, checks it and runs the stages of the sizer
on it. The outputs of a block go to build/NAME, where NAME is the spec's
block key. Every output is written to a temporary file and renamed, so a run
that stops leaves the previous outputs intact, and nothing is written before
the spec is accepted.

The commands are listed below. The sizing, netlist and verification stages
will be added to the same command.

| Command | Writes |
|---|---|
| `bin/orpine-sizer check SPEC` | build/NAME/NAME_spec.tcl, the checked spec dict |
| `bin/orpine-sizer characterise SPEC` | build/char/CORNER/ for every corner of the spec (gm/ID and noise tables of sg13_lv_nmos and sg13_lv_pmos, passives) and build/char/mismatch.tcl; the characterisation note (doc/characterisation.md) describes them |
| `bin/orpine-sizer report SPEC` | build/NAME/NAME_report.md, the sizing report with the characterisation section read from build/char |
| `bin/orpine-sizer --help` | the usage text |

The options are listed below.

| Option | Effect |
|---|---|
| `--build FOLDER` | writes the outputs to FOLDER instead of build |
| `--char FOLDER` | reads and writes the characterisation in FOLDER instead of char under the build folder |
| `--jobs N` | runs at most N ngspice runs at once, one thread each; the core count by default |
| `--samples N` | takes N Monte Carlo samples per mismatch point, at least 2; 200 by default, 40 in `make char` |

characterise rebuilds a table only when the content hash in its header (kit
files, deck and corner settings) differs from the one it would write now, and
reuses it otherwise. report stops with a message naming the file when a table
it needs is missing, garbled or of another corner. Each stage prints progress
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

## 3 Sizing report

The report starts with the spec values and the corners, and then gives one
table per sizing step with the relation, its inputs, its value and its
source. A figure that needs the device tables or the mismatch coefficients
says so in its value column until the characterisation stage supplies them.
The noise factor xi of the cell is an estimate (2.0) until then. The report
names the spec file and the tool version (git describe) that made it. `make`
writes build/gmc_biquad/gmc_biquad_report.md and
build/pierce_xo/pierce_xo_report.md.
