# orpine-sizer: characterisation

The sizer takes every device figure from the kit's models.
`bin/orpine-sizer characterise SPEC` (and `make char`) runs ngspice at every
corner of the spec file, crossings included, and writes gm/ID and noise
tables of sg13_lv_nmos and sg13_lv_pmos, the passives of each corner and the
mismatch coefficients. Each kind of figure is compared once with a second
simulation or a hand calculation. This is step 3 of the release plan
(orpine-sizer architecture, section 2.3).

The figures below come from three runs, all made on 2026-12-24 on a machine
of 8 cores. They are listed in the table below.

| Run | Command | Output |
|---|---|---|
| C40 | `make char`, 40 Monte Carlo samples | build/char |
| C200 | `bin/orpine-sizer --char build/char_mc --samples 200 characterise spec/gmc_biquad.tcl`, the command of `make char-mc` | build/char_mc |
| T | `tclsh tests/all.tcl` on the tables of run C40, whose tests print the second-source figures | build/tests |

## 1 Outputs

Each corner gets a folder build/char/CORNER with the files below. The
mismatch coefficients hold for the tt models and go to build/char once.

| File | Contents |
|---|---|
| gmid_nmos.csv, gmid_pmos.csv | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos |
| noise_nmos.csv, noise_pmos.csv | gamma and flicker corner over L, VDS, VSB and VGS |
| passives.tcl | cap_cmim per area, per perimeter and per unit, rppd and rhigh sheets, end resistances and width offsets |
| build/char/mismatch.tcl | A_VT and A_beta of both types, with intervals and the sigma of every pair |
| NAME.parsed beside each table | the table as its reader returns it, for later loads |

Every table starts with a header that names its kind, its corner and a
content hash. The hash is taken over the deck text after the corner
settings, the sources of the Tcl packages that build and fit the table, the
kit's model and OSDI files and the ngspice release. characterise reuses a
table only when its header names the same kind, corner and hash, and
rebuilds it otherwise, so a changed kit file, deck, fit or corner rebuilds
exactly the tables it touches (tests char-hash-*, char-reuse-other-corner).
The last line of every table counts its lines, so a truncated file fails the
reader, as do a garbled line, a hash that does not match, a table of another
corner, a missing corner, a noise table with a missing row or curve, and a
passives table with a value that cannot be positive or measured at another
temperature (tests char-garbled, char-wrong-corner, char-missing-corner,
char-other-temperature and the file-* and read-* tests of each table type).
Every run's log must show each analysis at the corner temperature. The runs
share the cores: one ngspice thread per run, one run folder per worker, and
`--jobs` sets the number of runs at once (the core count by default). Tables
are built output and are not committed.

Each run works in build/char/runs/CORNER/KIND, or runs/mismatch/sample_NNNN
for a Monte Carlo sample. Once the table or sample is written and its reader
has checked it, the run folder is deleted. A run that fails keeps its folder
with the deck, the log and the raw ngspice outputs, and the message names
that folder; an output that its reader refuses is deleted, so that no later
characterise reuses it. characterise also deletes the run folders of the
tables it reuses, which clears the raw outputs of older runs (about 720 MB
for the nine corners). Tests char-pool-no-run-folder, char-failed-run-kept
and char-refused-output cover this.

### 1.1 Loading

The later stages read a table through `orpine::char::load_table` (and the
mismatch coefficients through `load_mismatch`). Every call checks the
header's kind, corner and hash against the deck, the sources and the kit.
The table itself is read, checked and parsed once per process, and serves
again while the file keeps its size, modification time and header line. The
worker that builds a table also writes its parsed form, the reader's result
as one Tcl value, under a header with the CRC-32 of the table file and of
the value. A load takes the parsed form when both match, and otherwise
parses the table and writes the parsed form again, so a stale, garbled or
missing parsed form costs one parse (tests char-cache-*). A table that is
not there stops the load with a message that names the command that builds
it, `bin/orpine-sizer characterise SPEC` or `make char` (tests
char-missing-corner, char-load-names-characterise and
char-report-fresh-clone).

## 2 gm/ID tables

One deck per corner and device type loads cornerMOSlv once and sweeps inside
one control block, with alterparam and reset per length.

| Axis | Points |
|---|---|
| L | 0.13, 0.3, 0.5, 1, 2, 2.7, 3, 4, 6, 8 and 10 um |
| VDS | 0.1, 0.2, 0.3, 0.45, 0.6 and 0.9 V |
| VSB | 0, 0.2 and 0.4 V for sg13_lv_nmos, 0 for sg13_lv_pmos (well tied to its source, as in the cells) |
| VGS | from -0.3 V in 5 mV steps to VDD of the corner |

The device is one finger of 10 um. The columns are ID/W, gm/ID, gds/ID,
VDSsat, VTH, cgg/W and fT = gm / (2 pi cgg), from the PSP operating-point
values. PSP's cgg is the intrinsic part only, and the table adds the gate
overlaps to source and drain (cgsol and cgdol), because that sum is what an
ac run sees (section 2.1). Below threshold the kit's leakage takes over at
some corners, so each table starts at the first VGS above which every slice
has positive ID, gm and cgg and a rising ID. A table that would lose more
than half of its points stops the run instead. The starts of run C40 are
-0.175 V (tt nmos), -0.05 V (tt pmos), 0.035 V (ff_cold pmos) and -0.3 V
(ff_hot nmos, whose gm/ID peak of 23.6 lies inside).

The lookup finds the point of each slice by VGS or ID/W along the sweep, or
by gm/ID on the falling branch above the gm/ID peak. It then interpolates
linearly in VDS and VSB, and in L along its logarithm. ID/W, gds/ID, cgg/W
and fT go about as 1/L, 1/L, L and 1/L^2, so they are interpolated in their
logarithms; VGS, VTH, VDSsat and gm/ID stay linear (section 2.3). The lookup
refuses a point outside the table rather than extrapolating (tests lookup-*
of tests/gmid.test, with a case just outside each edge of L, VDS, VSB and
the key). The tables hold positive gds/ID and fT, and a row without them
fails the reader (test file-negative-gds).

### 2.1 Second source

At every corner of the spec file each type is checked at one point against
a single device in a deck of its own, whose terminals sit elsewhere (the
source lifted to VSB, the pmos source at 1 V): ID and gm from its operating
point, cgg from the gate current of an ac run at 1 MHz and gds from the drain
current of an ac run at 1 kHz. The nmos point is the pair device, L 2.7 um,
VDS 0.3 V, VSB 0.4 V, gm/ID 18. The pmos point is L 3 um, VDS 0.45 V, gm/ID
10. The limit is 1 %. In run T every corner agrees within the figures below
(tests char-check-CORNER-TYPE).

| Figure | Least | Greatest |
|---|---|---|
| ID | +0.003 % | +0.079 % |
| gm | +0.004 % | +0.081 % |
| gds | +0.003 % | +0.079 % |
| cgg | -0.031 % | +0.001 % |

Before the overlaps were added, the ac check found the table's cgg 8.2 % low
for the nmos and 4.4 % low for the pmos at tt. A central difference of the
PSP ids over VDS +-1 mV lies 1.8 % below the ac gds of the sf_hot pmos at
its point, so the ac conductance, which the cells see, is the second source
for gds. Tests check-gds-doubled, check-gds-just-past, check-cgg-halved and
check-cgg-just-past show that a column 2 % off fails, and check-vsb-swapped
that a table with its VSB labels swapped fails.

VTH and VDSsat are the PSP values. VTH is compared with a linear
extrapolation at the gm peak of an ID sweep at VDS 0.1 V in a deck of its
own (tests/cases/gmid/vth_elr.sp), at tt and L 2.7 um. The extrapolation takes
in the mobility fall-off above threshold, so the limit is 50 mV, and the
body-effect shift must agree within 10 %. VDSsat is compared with the square
law 2 / (gm/ID) at gm/ID 10 and 15, where the loads and the tail sit, within
15 %. From run T (tests vth-elr-* and vdsat-hand-*):

| Check | nmos | pmos |
|---|---|---|
| VTH at VSB 0, table and extrapolated | 0.1904 V, 0.2295 V | 0.3466 V, 0.3606 V |
| VTH at VSB 0.4 V, table and extrapolated | 0.2313 V, 0.2720 V | |
| VTH shift from VSB 0 to 0.4 V, table and extrapolated | 40.9 mV, 42.4 mV (-3.6 %) | |
| VDSsat at gm/ID 10, table and 2 / (gm/ID) | 0.1916 V (-4.2 %) | 0.1848 V (-7.6 %) |
| VDSsat at gm/ID 15, table and 2 / (gm/ID) | 0.1451 V (+8.8 %) | 0.1408 V (+5.6 %) |

A doubled table VTH, a VSB axis of the wrong sense and a halved VDSsat each
fail (tests vth-elr-doubled, vth-elr-body-swapped and vdsat-hand-halved).

### 2.2 Cell devices

The pair device at gm/ID 18 (L 2.7 um, VDS 0.3 V, VSB 0.4 V), from the
tables that tests/gmid.test builds in run T (tests pair-tt, pair-ss_hot and
pair-ff_cold print it):

| Corner | ID/W at gm/ID 18 | VGS | gm/ID at the tt density of 0.4 A/m |
|---|---|---|---|
| tt | 0.4109 A/m | 0.2960 V | 18.15 |
| ss_hot | 0.1335 A/m | 0.2077 V | 13.49 |
| ff_cold | 0.8263 A/m | 0.3264 V | 22.94 |

The peak gm/ID at L 2.7 um and VDS 0.3 V is 31.80 for the nmos and 31.89 for
the pmos at tt. The sizing report lists the pair, load and tail devices at
every corner in its characterisation section.

### 2.3 Between grid lengths

A length between two grid lengths is checked against a gate sweep of one
device at that length, in 0.2 mV steps over 30 mV either side of the
table's VGS, with the terminals placed as in section 2.1. The sweep is
interpolated to the table's gm/ID, and ID/W and gm must agree within 0.5 %
and VGS within 1 mV. The figures below are from tests/gmid.test at tt
(tests length-nmos-5um, length-nmos-2.35um and length-pmos-5um), the last
column being the ID/W that a straight line in log(L) gives.

| Point | ID/W | gm | VGS | ID/W, straight line |
|---|---|---|---|---|
| nmos, L 5 um, VDS 0.3 V, VSB 0.4 V, gm/ID 18 | +0.053 % | +0.053 % | +0.10 mV | +2.02 % |
| nmos, L 2.35 um, VDS 0.3 V, VSB 0.4 V, gm/ID 18 | +0.043 % | +0.043 % | +0.11 mV | +1.08 % |
| pmos, L 5 um, VDS 0.45 V, gm/ID 10 | +0.021 % | +0.021 % | +0.06 mV | +2.11 % |

An ID/W column 0.6 % high at 4 and 6 um and a VGS column 1.2 mV high fail
at 5 um, and 0.4 % and 0.8 mV pass (tests length-id-just-past,
length-id-just-inside, length-vgs-just-past and length-vgs-just-inside).
The columns were also compared by leaving out each grid length from 2 to
8 um in turn and taking it from its two neighbours, at tt, gm/ID 6 to 22 and
VDS 0.2, 0.3 and 0.6 V. For the nmos the logarithm cuts the mean error of
ID/W from 4.6 % to 0.13 %, of cgg/W from 4.5 % to 0.18 %, of fT from 20 % to
0.30 % and of gds/ID from 0.42 % to 0.08 % (1.7 % to 0.20 % for the pmos).
For VGS, VTH and VDSsat the two ways differ by less than 0.15 mV on average,
so those stay linear.

## 3 Noise tables

One deck per corner and type runs .noise from 1 mHz to 100 GHz, five points
a decade, at every point of the grid below, and takes the drain current
noise as the output of a 1 ohm transresistance. L, VDS and VSB are the axes
of the gm/ID tables, so every slice of those has its noise. The nmos table
holds 3960 points and the pmos table 1320.

| Axis | Points |
|---|---|
| L, VDS, VSB | as the gm/ID tables (section 2) |
| VGS | 20 points from 0.2 V below VTH (from an operating point at VGS 0.6 V) to VDD |

The gate grid starts relative to VTH so that every curve starts near the
gm/ID peak at every corner. A fixed start at 0.1 V left gm/ID 18 of the pair
above the hot tables. The sweep reaches 100 GHz because a 0.13 um pmos at
VSG 1.32 V and VSD 0.9 V (ff_cold) has its flicker corner at 706 MHz. The
reader indexes the falling branch of every curve, and the lookup
interpolates in gm/ID on the falling branch, then in VSB, VDS and log(L),
with the flicker corner and ID/W in their logarithms. Against the gate sweep
of section 2.3 at L 5 um (nmos, VDS 0.3 V, VSB 0.4 V, gm/ID 18) the noise
table's ID/W lies 0.97 % high and its VGS 2.9 mV, about as much as at the
grid length of 4 um, because the gate rows lie about 50 mV apart; a
straight line in log(L) would put ID/W 2.95 % high (test
noise-lookup-length-id-w). ID/W and VGS are therefore taken from the gm/ID
tables.
At tt the pair's gamma at gm/ID 18 is 0.7115, 0.7070 and 0.7042 at VSB 0,
0.2 and 0.4 V (test noise-lookup-vsb-gamma), and the report reads it at the
pair's VSB of 0.4 V.

Each spectrum is fitted to S(f) = S_white + K / f^af. K and af come from the
lowest frequency and the one a decade above, where the flicker part must
reach a tenth of the white part. S_white is the least of S - K / f^af in the
band from 10 kHz to 100 GHz where the flicker part is at most half of S, and
the next such point must lie within 3 % (tests noise-fit-*). gamma =
S_white / (4 k T gm) at the corner temperature, and the deck's log must show
every analysis at that temperature. The fit refuses a spectrum it cannot
read, and a table fails as a whole.

### 3.1 Second source

The gamma column is compared with a hand calculation at one point and with
the weak-inversion limit, as listed below.

| Check | nmos | pmos | Limit |
|---|---|---|---|
| gamma by hand from a separate .noise deck at 10 MHz, tt, L 2.7 um, VDS 0.3 V | 0.7490 by hand, 0.7414 by table (-1.0 %), VGS 0.3087 V | 1.3729 by hand, 1.3609 by table (-0.9 %), VGS 0.4242 V | 2 % |
| gamma 0.2 V below VTH against fnto n / 2, n from the table's gm/ID | 0.5963 against 0.6087 (-2.0 %) | 1.1647 against 1.1230 (+3.7 %) | 5 % |

Both from run T (tests noise-point-nmos, noise-point-pmos, noise-weak-nmos
and noise-weak-pmos). fnto is read from every sg13g2_lv_*_psp card of the
kit's parameter file: 1.0 for the nmos and 1.85 for the pmos, which is why
the pmos gamma sits near 1.1 in weak inversion and near 1.4 at the load's
gm/ID of 11. A gamma doubled or halved fails the hand comparison
(noise-point-factor-two, noise-point-factor-half), and the nmos gamma against
the pmos fnto fails the weak-inversion one (noise-weak-swapped).

The flicker corner is checked with the same decks: at the table's flicker
corner of the row the flicker part equals the white part, so the power
density there must be twice the white power density at 10 MHz. In run T it
is 1.9799 times for the nmos (corner 99.2 kHz) and 1.9826 times for the pmos
(corner 23.2 kHz), against a limit of 5 % (tests noise-corner-nmos and
noise-corner-pmos). The same deck at twice and at half the table's corner
fails the check (noise-corner-doubled, noise-corner-halved).

## 4 Passives

One small deck per corner measures three cap_cmim sizes and the 10 um unit of
benches/cap_unit.sp, and two lengths at two widths of rppd and rhigh. The
fits give C per area and per perimeter, and the sheet resistance, width
offset and end resistance. From run C40:

| Corner | Capacitors | Resistors | C per area | cap_cmim unit | Unit ratio to tt | rppd sheet | rhigh sheet |
|---|---|---|---|---|---|---|---|
| tt | typ | typ | 1.5000 fF/um2 | 151.6 fF | 1.0000 | 260.0 ohm | 1360 ohm |
| ss_hot | wcs | wcs | 1.6506 fF/um2 | 166.7 fF | 1.0994 | 291.9 ohm | 1351 ohm |
| ff_cold | bcs | bcs | 1.3497 fF/um2 | 136.6 fF | 0.9008 | 231.8 ohm | 1187 ohm |

C per perimeter is 40.0 aF/um at every corner. The second source is the kit's
own parameters: at tt the area, perimeter and unit capacitance, the sheets,
end resistances and width offsets agree with the kit's values within
0.001 %. The wcs and bcs ratios are 1.1 and 0.9 for cap_cmim area and rppd
and 1.25 and 0.75 for rhigh, and the temperature ratios follow the kit's tc1 and
tc2 (tests nominal-*, ratio-* and temp-* of tests/passives.test). Tests
span-ss_hot and span-ff_cold show that the unit ratio of the corner, 1.0994
and 0.9008, scales the Gm that the tuning must reach (design review,
finding 4). rhigh at ss_hot (wcs, 125 C) lies below tt, because its
temperature coefficient outweighs the wcs factor.

## 5 Mismatch

A Monte Carlo of one NMOS pair and one PMOS pair, each at two areas and the
current density of the gm_cell devices, runs one ngspice run per sample,
because the kit draws mismatch once per run. Sample i runs with the fixed
seed 1000 + i through `.option seed`. Each run diode-connects each device on
its current source to record the gate-voltage difference at equal currents
in saturation, then ties gate and drain to 1.2 V and 50 mV to record the
relative drain-current difference (design review, finding 5). Both
measurements of a device see the same draw. The pair figures are solved for
the VT and beta terms, and A_VT and A_beta are fitted over both areas with
chi-square 95 % intervals. The pairs are listed below.

| Point | W/L | Current |
|---|---|---|
| nmos_large, nmos_small | 11/2.7 um, 2.75/2.7 um | 4.4 uA, 1.1 uA |
| pmos_large, pmos_small | 12/3 um, 3/3 um | 4.4 uA, 1.1 uA |

The fitted coefficients are given below with their 95 % intervals, next to
the values implied by the kit.

| Type | Run | Samples | A_VT (mV um) | A_beta (% um) | Kit A_VT | Kit A_beta |
|---|---|---|---|---|---|---|
| nmos | C200 | 200 | 5.196 (4.859 to 5.584) | 0.943 (0.881 to 1.013) | 5.515 | 0.707 |
| pmos | C200 | 200 | 3.205 (2.997 to 3.444) | 0.775 (0.725 to 0.833) | 3.111 | 0.467 |
| nmos | C40 | 40 | 5.861 (5.068 to 6.950) | 0.993 (0.859 to 1.178) | 5.515 | 0.707 |
| pmos | C40 | 40 | 2.907 (2.513 to 3.447) | 0.656 (0.568 to 0.778) | 3.111 | 0.467 |

The kit values are read from sg13g2_moslv_mismatch.lib under $PDK_ROOT and
taken as sqrt(2) times the per-device sigma at 1 um2. A_VT of both types
lies inside the interval of both runs (tests mismatch-kit-a_vt-*). A_beta
lies above the interval for both types, and tests mismatch-kit-a_beta-nmos
and mismatch-kit-a_beta-pmos are listed misses: the kit also draws W and L
per device, which add about as much to the current difference at these sizes
as factuo does. With those draws the expected sigma of every area lies inside
its interval (tests mismatch-kit-beta-geometry-*). At 40 samples the nmos
kit A_beta lies inside the pmos interval, so a swap of the two A_beta values
is not caught (listed miss mismatch-kit-swapped-beta). A Monte Carlo that
returns fewer samples than asked fails (test mismatch-fit-fewer-than-asked).

## 6 Run time

Measured on 2026-12-24 as whole-process times, medians:

| Case | Cores | Wall | CPU |
|---|---|---|---|
| cold, 40 samples, `--jobs 2`, a fresh folder, one run | 2 (pinned) | 113.6 s | 223 s |
| warm, every table reused (10 runs) | 2 (pinned) | 0.45 s | 0.45 s |
| `report spec/gmc_biquad.tcl` on warm tables (10 runs) | 2 (pinned) | 1.05 s | 1.05 s |
| cold, `make char` (run C40), one run | 8 | 30.2 s | 198 s |
| cold, 200 samples (run C200), one run | 8 | 26.0 s | 189 s |

The cold run is on the present grid, with the nmos VSB point of 0.6 V. The
warm and report rows were taken on the grid before it, and the report
without the sizing stage. Before the tables were parsed once per process,
the report took 24.3 s, 34 times a warm characterise of 0.72 s; it now takes
2.4 times a warm characterise. On that grid the cold run took 85.2 s before
and 92.8 s after (185 s of CPU time), the difference being each worker
reading its table back and writing the parsed form. The nmos noise table
takes about 11 s of one core per corner and is the longest single run. The
largest process of characterise peaks at 151 MiB; the report, which holds
the parsed tables of every corner, at 161 MiB. The tables and their parsed
forms take 164 MB. In CI (2 cores) the characterisation costs about 114 s,
and its tests (char, gmid, noise, mismatch and passives, which build their
own tables of two or three corners) about 59 s more, measured one file at a
time on cores 0 and 1.

## 7 Not covered

- VTH, VDSsat, gamma and the flicker corner are compared at tt only, and
  ID, gm, gds and cgg at every corner.
- The mismatch coefficients are fitted at tt only and at the current density
  of the gm_cell devices.
- A_beta misses the kit value for both types (section 5).
