========================
gmc_biquad design review
========================

1 Design under review
=====================

The block under review is gmc_biquad, a fully differential Gm-C lowpass
biquad at 1.2 V with f0 = 1.59 MHz and Q = 0.707, built from four identical
gm_cell transconductors, two common-mode feedback amplifiers and floating
cap_cmim arrays with C1 = 2 C2 (orpine-sizer architecture, section 1). Its
figures are held against the rows of the specification.

The project is in step 4 of the release plan (orpine-sizer architecture,
section 8). orpine-sizer now sizes the block from its own tables: it writes
the sizes file, the sized netlist of gm_cell, gm_cell_in (the input cell
Gm1a), tune_gen, cmfb and gmc_biquad, and the Magic script that draws
gm_cell, gm_cell_in and tune_gen (orpine-sizer command line and spec file,
section 3). The gm_cell loads are split into units that follow the tail
through pbias and loop units that the common-mode cell cmfb sets (cmfb
note). The ngspice tests of tests/gm_cell.test trim every locked corner to
the Gm that the sizer predicts. The characterisation of step 3 builds gm/ID
and noise tables, passives and mismatch coefficients from ngspice at every
corner of the spec file (Characterisation note). The prediction check and
the biquad benches are not built yet, and each row names the release step
that builds them.

2 First review
==============

The table below keeps the findings of the first review (Design review of the
orpine-sizer plan, section 2), each with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With I_tail = 2 Gm/(gm/ID) each pair gets half the current that
       Gm = gm/2 needs, so f0 lands near 0.8 MHz instead of 1.59 MHz.
     - high
     - I_tail = 4 Gm/(gm/ID), pairs near gm/ID = 18, C2 of 5 pF to 6.6 pF and
       the current budget redone.
     - Tests gm_cell-tt-trim, gm_cell-tt-gm-half-device and gm_cell-tt-gm-hand, gm_cell only. Unit test of the tail relation
       against a one-cell AC run and prediction check of f0 at nominal vtune,
       not built yet, step 4.
   * - 2
     - The load-gate net of each common-mode loop is internal to the flat
       extracted block and a 0 V source in the schematic fails LVS, so
       cmfb.pm_deg never prints and cmfb_phase_margin fails at every corner.
     - high
     - The cmfb bench is a command that copies the extracted netlist, moves
       the load gates of each loop onto a new node and inserts a Tian probe
       there.
     - The cmfb bench moves the gates on a copy of the netlist that signoff
       gives it (cmfb note, section 9). Test probe-gates-exact: each loop
       moves exactly the eight loop units of its two cells; tests
       probe-gates-missing, probe-gates-twice-* and probe-command-no-gates
       fail with a message. Test probe-hand-drawn holds the bench to the
       probe drawn by hand into a copy of the schematic (58.53 against
       58.52 deg, 35.820 against 35.820 dB on v1). Run on the extracted
       netlist, not built yet, step 6.
   * - 3
     - Halving C2 raises f0 by 1.38, and the trim pulls it back because the
       V-to-I stage reaches almost zero current at vtune = 0.2 V, so f0_tuned
       misses the fault while Q falls to about 0.52.
     - high
     - Fault cap_halved_q is caught by the q row. A designed tuning floor
       between the ff_cold need (0.66 of the tt current scale) and the
       halved-capacitor need at ff_cold (0.48) lets f0_tuned catch
       cap_halved_f0, or it stays listed as a miss.
     - The floor of tune_gen gives 0.838 of the ff_cold target at
       vtune = 0.2 V, above the 0.707 of a halved C2 (test
       gm_cell-ff_cold-tune-span prints it). Faults check of cap_halved_q
       and cap_halved_f0, not built yet, step 6.
   * - 4
     - At ss_hot cap_cmim is 10 % high, rppd 10 % and rhigh 25 %, which moves
       the V-to-I current by 9 % to 20 % and the needed span by 14 %, while
       characterisation read only the MOS corners and had no noise data.
     - medium
     - Characterisation measures one cap_cmim unit and squares of rppd and
       rhigh per corner, and runs .noise on the swept devices.
     - The passives deck measures cap_cmim per area and per perimeter, the
       10 um unit and the sheets of rppd and rhigh at every corner; tests
       nominal-* and ratio-* of tests/passives.test hold them against the
       kit's parameters, and span-ss_hot and span-ff_cold show that the
       cmim_unit ratio of the corner moves the Gm that the tuning must reach.
       The sizing report lists the passives of every corner (test
       report-markdown). The noise tables give gamma and the flicker corner
       from .noise runs at every corner; gamma agrees with a hand calculation
       from a separate .noise deck within 1.0 % (tests point-nmos and
       point-pmos) and with fnto n / 2 in weak inversion (tests weak-nmos and
       weak-pmos). Prediction check of the integrated noise, not built yet,
       step 4.
   * - 5
     - At equal currents the current-factor term is 1.6 % of the offset
       variance at gm/ID = 10 against a 14 % scatter of the variance over
       100 samples, so A_beta cannot be fitted from gate-voltage differences.
     - medium
     - Each sample also records the relative drain-current difference at
       VGS = 1.2 V and VDS = 50 mV.
     - Each Monte Carlo sample records the drain-current difference at
       VGS = 1.2 V and VDS = 50 mV (tests mismatch-run-linear-coupling and
       mismatch-solve-hand). The fitted A_beta is held against sqrt(2)
       factuo_mm of the kit (tests mismatch-kit-a_beta-nmos and
       mismatch-kit-a_beta-pmos). Both lie above their intervals and are
       listed misses, because the kit also draws W and L per device; with
       those draws the expected sigma of every area lies inside its interval
       (tests mismatch-kit-beta-geometry-*).
   * - 6
     - At sigma_out = 1.5 mV the mean +- 3 s of 30 samples passes 5 mV in
       29 % of draws, and in 61 % at 1.67 mV.
     - medium
     - Size for sigma_out <= 5 mV / 3.81 = 1.31 mV and print the factor in the
       report.
     - The sizing report prints k = 3.806 for 30 samples at 95 % and
       sigma_out <= 1.314 mV (tests report-biquad-k and
       report-biquad-sigma_out). The factor comes from a numerical integral
       over the chi distribution and agrees with 20000 fixed-seed draws
       (test offset-factor-monte-carlo). The offset row is met on the
       schematic at tt, ss_hot and ff_cold (sigma 0.916 mV, benches note,
       section 2). On the extracted layout, not built yet, step 6.
   * - 7
     - At vcm = 0.6 V and ss_hot the trim doubles the tail current, pair VGS
       reaches 0.55 V to 0.65 V and tail VDSsat 0.15 V to 0.22 V, so tail and
       pair leave saturation and the trim cannot reach its Gm. Slow and cold
       adds 50 mV to 70 mV of threshold.
     - high
     - vcm = 0.7 V, and the sizer checks tail VDS and load VSD against
       VDSsat + 50 mV at the trimmed current at every corner and crossing.
     - Tests gm_cell-tt-headroom and gm_cell-ss_hot-headroom (and the other
       three corners), gm_cell only. Sizer check with a case just past
       the margin, not built yet, step 4. The crossing run on the schematic
       (make crossings, run C1, benches note, section 4) gives ss_cold
       41 mV to spare; the misses at ff_hot, ss_bcs, ss_hot and sf_hot are
       listed.
   * - 8
     - A crossing miss found after its row has left signoff/pending can
       neither be listed again nor added as a corner without failing CI, and
       a spec corner list held equal to the locked one cannot carry a
       crossing into the sizing.
     - medium
     - Crossings run on the schematic before any row is dropped, the spec
       file's corners are a superset of the locked ones, and a crossing miss
       narrows the row orpine:study:crossings.
     - Tests spec-locked-biquad and spec-locked-oscillator hold every locked
       corner in the spec files unchanged, and spec-locked-dropped and
       spec-locked-changed show that a dropped or changed corner is reported.
       The spec files add the crossings ss_cold, ff_hot, ss_bcs and ff_wcs.
       The crossing run on the schematic is recorded in the benches note,
       section 4 (run C1): every crossing meets the tune rows, and the
       headroom misses at ff_hot and ss_bcs narrow orpine:study:crossings.
       Run on the extracted layout, not built yet, step 10.

3 Second review
===============

A second review of the plan was made by reading only and raised five cases.
Cases 1, 3 and 4 were run as short ngspice studies outside CI (Second review
studies, sections 1 to 3). Cases 2 and 5 rest on analysis, because the spec
reader and the sizer are not built yet (Second review studies, section 4). All
five cases hold, and the table below lists them in the form of section 2.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A cell at 100 mV peak differential needs 8 uA for its small-signal Gm
       but can steer only its 7.05 uA half tail. With tanh cells the trimmed
       biquad at 200 mVpp loses 2.83 dB at f0 and reaches HD3 of -19.4 dBc at
       f0/5, while every binding row, dynamic range included, is measured
       small-signal.
     - high
     - A linearised cell (Integrated Analog Filters, slides Source-degenerated
       transconductor and Transconductance linearization techniques) with the
       current budget redone against the supply_current row, and a project
       check of the gain at f0 and of HD3 at 200 mVpp at every corner.
     - Second review studies, section 1 (behavioural). The gm_cell study
       (gm_cell note, section 5) gives a secant Gm at +-100 mV of 0.847 of
       small-signal at tt and 0.724 at ff_cold. Listed as
       orpine:cell:gm_cell:linear_range. The hd3 bench gives the sized
       biquad -16.3 dBc (ff_cold) to -35.4 dBc (ss_hot) at 200 mVpp (benches
       note, section 2), held against a behavioural cubic tone within 1 dB
       (tests/hd3.test). The cell study of gm_cell_v2 (gm_cell note,
       section 8, run G1) gives cell HD3 of -37.0 dBc to -53.9 dBc against
       -20.6 dBc to -36.0 dBc of the plain pair; the block with it is not
       built yet.
   * - 2
     - A spec with gain_db = 6 is accepted, the four identical cells give
       H(0) = Gm1a/Gm1b = 1, and the prediction check passes because it
       compares the 0 dB prediction with a 0 dB simulation, not with the
       request.
     - medium
     - Size Gm1a = 10^(gain_db/20) Gm1b, which leaves the loop, f0 and Q
       unchanged, and compare every simulated figure with the requested value
       as well as with the prediction.
     - The sizer takes Gm1a/Gm1b = 10^(gain_db/20) (test gain-ratio-hand,
       1.995 for 6 dB, and gain-ratio-biquad through the ideal biquad). The
       spec tests/cases/spec/gain_6db.tcl gives 1.995 in the report with C2
       and Gm unchanged (tests report-gain-6db and sizer-report-gain-6db).
       Comparison of the simulated gain with the requested one, not built
       yet, step 4.
   * - 3
     - No output load is stated, yet after the trim 3 pF from each output to
       ground raises Q to 0.806 and 100 kohm across the outputs lowers it to
       0.619, both outside the q row of 0.6363 to 0.7777.
     - high
     - State the nominal load and its range in the port table and the
       datasheet, include the nominal load in C2 with the parasitics, and
       carry the load in every bench.
     - Second review studies, section 2. The spec file states the load
       (0.5 pF nominal, 0 to 1 pF per side, at least 1 Mohm per side), the
       report subtracts the nominal load from C2 and gives Q at both ends of
       the range and at the least resistance (0.6926, 0.7213 and 0.7031 with
       ideal cells, tests report-biquad-Q_at_C_load_min and the two after
       it). The load relation agrees with an ngspice run of ideal cells
       (tests biquad-loaded-ngspice-q and biquad-loaded-ngspice-unequal).
       Tune bench at both ends of the load range, not built yet. Port
       table and datasheet, not built yet, step 8.
   * - 4
     - The prediction check runs at tt only and covers neither the trimmed
       tail current, the tuning margins nor the headroom, and the NMOS tables
       have no VSB axis, although a pair device at 9 uA with its source 0.4 V
       above vss needs 42.7 mV more VGS than at VSB = 0.
     - medium
     - Extend the prediction check to the trimmed current, the tuning floor
       and ceiling margins, tail VDS and load VSD at every corner and
       crossing, and add VSB to the NMOS tables so that the pair is looked up
       at its source voltage.
     - Second review studies, section 3. Test gm_cell-ss_hot-headroom
       measures the headroom of gm_cell itself at ss_hot. The NMOS gm/ID
       tables carry VSB = 0, 0.2 and 0.4 V, and the check point at L 2.7 um,
       VDS 0.3 V and VSB 0.4 V agrees with a single device in a deck of its
       own within 0.08 % in ID, gm, gds and cgg at every corner (tests
       char-check-*); a table whose VSB labels are swapped fails (test
       check-vsb-swapped), and the body-effect shift agrees with a linear
       extrapolation within 3.6 % (test vth-elr-body). The noise tables
       carry the same VSB axis, and the report reads the pair at VSB 0.4 V.
       The prediction check holds the trimmed current, the tuning ends and
       the loop figures at every corner and crossing. The headroom margins
       are measured by make crossings (run C1) and not held by the
       prediction check yet (orpine:study:predictions).
   * - 5
     - The spec file example of the plan sets vcm to 0.6 V, while the port
       table and the headroom design use 0.7 V.
     - low
     - vcm = 0.7 V in the spec file, and the sizer, the benches and the
       datasheet take vcm from there.
     - spec/gmc_biquad.tcl sets vcm 0.7. The gm_cell tests and the cell
       study read vcm, the corners and the bias current from the spec file,
       and tests gm_cell-gm_cell_transfer-vcm, gm_cell-gm_cell_gm-vcm and
       gm_cell-gm_cell_hd3-vcm show that each bench follows a change of it.
       Test that the sized netlist carries it, not built yet, step 4.

Two figures quoted in the cases are not borne out by the studies, although
both cases hold:

* Case 1 quotes HD3 of about -26 dBc for one cell. A tanh cell alone at
  100 mV peak gives -21.8 dBc, and the biquad gives -19.4 dBc at f0/5, so the
  loop does not cancel the distortion there. The quoted Gm loss of about 23 %
  holds (22.7 %).
* Case 3 quotes a Q drop of about 11 % for 100 kohm. The drop is 12.4 %,
  because the trimmed Gm is 70.6 uS rather than 80 uS.

Case 4 holds for the headroom. The missing VSB axis moves gm/ID by only
+0.8 % (18.02 to 18.17), so the tail current taken from the tables is hardly
affected.

4 Review of the gm_cell repair
==============================

The gm_cell repair changed the tuning mechanism and the budgets, so the
requirements, the plan and the gm_cell note were given to a reviewer with no
part in the change. The reviewer ran the cells and a biquad of four real
cells with tune_gen and ideal common-mode loops in ngspice. The table below
lists the six findings in the form of section 2.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The DC servo of gm_cell_gm.sp, with its 1 s time constant, still added
       1.6 uS at 100 Hz against the cell's 2.9 uS, so the bench read the gain
       0.7 dB to 1.8 dB low (27.77 dB at tt against 28.92 dB). A correction
       sized from it left fs_cold at +0.19 dB, or +0.47 dB with 3 sigma of
       mismatch.
     - medium
     - Servo time constant raised to 1e6 s. The correction is centred on the
       gains of every corner (0.674 dB) and leaves -0.13 dB to +0.13 dB.
     - Tests gm_cell-CORNER-gain-corrected at the five locked corners, and
       the centring cases in tests/checks.test. The biquad gain with the
       correction is -0.119 dB to +0.252 dB on the schematic (benches note,
       section 2).
   * - 2
     - Finite cell gain lowers the pole Q to 0.7071 sqrt(1 + 2/A + 4/A^2) /
       (1 + 3/A). With exact capacitors the biquad gives Q = 0.6645 at tt and
       0.6558 at ff, 125 C, 1.08 V, which leaves 3 % above the 0.6363 end of
       the q row before mismatch and extraction.
     - medium
     - The sizer pre-distorts C1/C2 by the same relation, about 1.76 at the
       tt gain. Listed in orpine:cell:gm_cell:output_gain.
     - Equation with its worked number, step 2. Prediction check of Q, step
       4. The q row is met on the schematic, 0.7096 to 0.7272 (benches note,
       section 2).
   * - 3
     - At the crossing ff, 125 C, 1.08 V the trimmed cell leaves xnb 10 mV
       and the pair 50 mV above VDSsat at DC, and at the 200 mVpp peak the
       pair is 27 mV into triode, with an intrinsic gain of 8.7.
     - medium
     - Listed in orpine:study:crossings. The crossing run of step 5 decides
       between keeping the corner with a mended pair or tail reference and
       narrowing the row.
     - Crossing run on the schematic (run C1): at ff_hot the Gm1a pair keeps
       24 mV less than the rule at rest and 111 mV less at the peak, while
       every tune row is met. The row is narrowed to it.
   * - 4
     - At ss_hot the trim stopped 0.4 % short of its target, where xmv of
       tune_gen kept 53 mV. At the target it kept 49 mV.
     - low
     - Trim tolerance tightened to 0.1 %, and the triode degeneration xmr
       shortened from 12 um to 10 um. xmv now keeps more than 96 mV at the
       ss_hot trim.
     - Tests gm_cell-ss_hot-trim and gm_cell-ss_hot-headroom.
   * - 5
     - The block estimate counted 12 uA for the common-mode loops against the
       plan's 16 uA and left out the larger tail of Gm1a, 3.2 uA at ss_hot.
     - low
     - Both added. The ss_hot estimate is 181.0 uA.
     - Tests gm_cell-CORNER-block.
   * - 6
     - The note gave C2 = 6.6 pF, while 80 uS times 1.147 over
       (sqrt(2) 2 pi 1.59 MHz) is 6.49 pF, parasitics included.
     - low
     - The note states the total C2 from the scale of the test run.
     - None, a figure of the gm_cell note.

The reviewer also checked, and found to hold, the trims inside 0.2 V to
1.0 V at every locked corner and at the crossings ss at -40 C, ff at 125 C and
1.08 V, ss with bcs capacitors and ff with wcs capacitors, the floor and
ceiling under 40 mismatch samples, the halved C2 at ff_cold (f0 15 % high), the
DR estimate against a biquad .noise run (the estimate is 0.6 dB to 0.8 dB
pessimistic), the block current at ss_hot (138.9 uA simulated against 141.3 uA
estimated at unit scale) and the offset sigma of 0.92 mV at tt in 60 samples.
The floor scales with ibias, whose tolerance the spec now states as +-10 %
(supply.ibias_tolerance), and the sizer holds the tuning span at both ends of
it.

5 Review of steps 4 and 5
=========================

Before the sizing, prediction-check and schematic-bench steps were started,
a reviewer with no part in them worked cases through the plan with a
schematic biquad of four real cells, tune_gen and ideal common-mode loops
(Design review of the orpine-sizer plan, section 3). The table below lists
the five findings in the form of section 2. Findings 9 and 11 are covered by
the sizing, and 10, 12 and 13 by the prediction check.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 9
     - The landed fault halved xa1 and xa2 of the one gm_cell subcircuit that
       all four cells share. With the feedback cells crossed at their
       outputs, an offset common to all cells cancels, so the output offset
       was 0.014 mV at tt and the offset row never saw it.
     - high
     - Gm1a has its own subcircuit gm_cell_in, and the fault halves xa1 of it
       alone, in the sizes, the netlist and the layout, by a patch of the
       sizer. The written netlist states that the feedback cells are crossed
       at their outputs.
     - Tests faults-pair-width-halved-netlist and -layout (the patched
       netlist differs from the clean one only at xa1 inside gm_cell_in).
       An operating point of a block written from the test's own sizes,
       with xa1 of gm_cell_in at half width, gives -21.3 mV at the output
       (netlist-ngspice-half). Fault run at tt,
       ss_hot and ff_cold, with the offset bench of the prediction check.
   * - 10
     - A verify that fails on every prediction without a simulated figure
       fails CI between the two halves of the bench work, and the
       q_caps_swapped fault is never caught.
     - high
     - verify keeps an explicit list of predictions whose bench comes later,
       printed as not simulated and tied to orpine:study:predictions. The
       fault q_caps_swapped runs verify for Q at tt alone.
     - Tests verify-listed-gap and verify-unlisted-gap: a listed prediction is
       printed and passes, an unlisted gap exits 1. The fault run of
       q_caps_swapped in signoff.
   * - 11
     - A common-mode loop whose error current sets the whole load current
       cannot follow the tail (10.9 uA to 31.5 uA over the corners, 8.35 uA
       to 86.4 uA over vtune at tt) with 45 degrees of margin.
     - high
     - The loads are split: tracking units at pbias, set by a replica
       mirrored from nbias, and loop units at a share of 0.30 that the loop
       sets through a master diode. The sense tails are mirrored from nbias
       as well, so the loop corrects only the mismatch.
     - The report prints the loop gain and phase margin of both loops at
       every corner and crossing and at both vtune ends at tt (section 17),
       and the loop model has a case just past each limit (tests/cmfb.test).
       The probe study of the cmfb note ran both loops at the five corners
       and the vtune ends. The cmfb bench of the block gives a least margin
       of 56.2 deg at the locked corners and 53.97 deg at vtune 1.0 V at tt,
       and the prediction check holds both loops at every corner, crossing
       and vtune end (cmfb note, section 9).
   * - 12
     - A trim that cannot bracket -90 degrees voids its run, so the halved
       C2 at ff_cold is never caught.
     - medium
     - The tune and noise decks clamp vtune at the nearer end, print every
       figure there and trim_bracketed = 0, and verify names the corner.
     - Test bench-c2-halved-ff_cold-caught: with the drawn units of C2
       halved the tune deck clamps at 0.2 V and prints +9.7 %, so f0_tuned
       fails. The +15 % of a halved total C2 is not reached
       (bench-c2-halved-ff_cold-fifteen, a listed miss). Tests
       verify-trim-not-bracketed and verify-trim-noise name the corner.
   * - 13
     - A trimmed offset sample costs 15 operating points, so 100 samples at
       five corners in verify take 33 to 47 minutes on 2 cores.
     - medium
     - The offset deck takes no trim (a sample moves by at most 72 uV).
       verify reads the offset sigma of signoff's run at its three corners
       and holds the prediction to the chi-square interval for 30 samples;
       make mc runs more samples through signoff sim.
     - Tests verify-sigma-* just past the interval on both sides. The CI
       time on 2 cores is in the closing note of this step.

