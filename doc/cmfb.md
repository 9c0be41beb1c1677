# cmfb: common-mode feedback of the integrator node pairs

Each integrator node pair of gmc_biquad has a common-mode loop of its own. The
pair v1p and v1n is driven by Gm1a and Gm1b, and the pair outp and outn by
Gm2a and Gm2b. The loads of every gm_cell are split into a part that follows
the tail and a smaller part that the loop sets, so that a loop of small current
stays stable over every corner and over the whole vtune range (design review,
finding 11). The netlist is hand-written in templates/cmfb.spice, and
study/cmfb_loop.tcl checks each loop with a Tian probe against the hand model
in lib/orpine/cmfb.tcl.

## 1 Circuit

Per side, each gm_cell has two tracking units of width load_w with their gates
at pbias and two loop units of width trim_w with their gates at cmfb, all of
length load_l. By width the loop units carry the share
s = trim_w/(load_w + trim_w) = 0.3 of the load current.

The cmfb cell senses the node pair against vcm with two NMOS pairs, one for each
node, so the sense puts no resistive load on the integrating nodes. Their tails
are mirrored from nbias, so the sense current follows the cell tails over the
trim and the vtune range. The vcm-side drains of both pairs feed the PMOS diode
xm1 on net cmfb, which the eight loop units of the node pair mirror 9.6 to 1.
The other drains feed its twin xm2, which gives both devices of a pair the same
drain voltage. A replica branch sets pbias. The NMOS xr2, mirrored from nbias,
feeds the PMOS diode xr1, and the sixteen tracking units mirror xr1 11.2 to 1,
so they carry about (1 - s) of the tail current without the loop. The loop
then corrects only the mismatch between the tracking part and the tails.

A rise of the node common mode takes current from the vcm side of both sense
pairs. xm1 then carries less, net cmfb rises and the loop units deliver less
current, which pulls the nodes back. Each integrating capacitor keeps a part to
vss, which sets the dominant pole of the loop at the nodes.

The ports of the cell are listed below.

| Port | Direction | Function |
|---|---|---|
| outp, outn | input | node pair, sensed |
| vcm | input | common-mode reference, 0.7 V |
| cmfb | output | gates of the loop units of both cells on the node pair |
| pbias | output | gates of the tracking units of both cells on the node pair |
| nbias | input | tail gate from tune_gen |
| vdd, vss | supply | 1.2 V nominal |

## 2 Devices

The devices of the loop on the output pair are listed below. The currents are
those at the tt trim (vtune 0.326 V, cell tail 17.6 uA), and the margin is the
least VDS - VDSsat over every run of section 5.

| Device | Type | W/L (um) | Function | Current at tt (uA) | Least margin (mV) |
|---|---|---|---|---|---|
| xs1, xs3 | nmos | 1/2 | sense devices on outp and outn | 0.48 | 1 (out, ss_hot) |
| xs2, xs4 | nmos | 1/2 | sense devices on vcm | 0.46 | -11 (v1, ss_hot) |
| xts1, xts2 | nmos | 2.6/4 | sense tails from nbias | 0.95 | 39 (v1, tt_high) |
| xm1 | pmos | 3/3 | loop master on net cmfb | 0.93 | 235 (out, sf_hot) |
| xm2 | pmos | 3/3 | twin of xm1 on the other drains | 0.97 | 233 (out, sf_hot) |
| xr1 | pmos | 6/3 | replica diode on pbias | 2.40 | 245 (out, sf_hot) |
| xr2 | nmos | 5/4 | replica mirror from nbias | 2.40 | 255 (v1, tt_high) |

The ratios follow from the cell sizes. Each sense tail has about 1/16 of the
W/L of a cell tail (2 x 10/2), and half of both tails reaches xm1 at balance.
The loop units (8 x 3.6/3) then carry 9.6/16 = 0.6 of one tail, which is s
times the two tails of the node pair. xr2 has 1/8 of a cell tail, and the
tracking units (16 x 8.4/3) carry 11.2/8 = 1.4 tails, which is (1 - s) times
the two tails.

The v1 pair carries Gm1a, whose tail is 1.08 times wider. Its loop therefore
scales both mirrors from nbias by 1.04, the mean of its two cells, to xts1 and
xts2 of 2.7/4 and xr2 of 5.2/4, on the 10 nm grid.

The mirrors from nbias are 4 um long, not the 2 um of the cell tails. In an
operating-point sweep made during this study, a 2.5/2 mirror at VDS = 0.3 V
carried only 0.55 to 0.78 of its W/L share of a 10/2 tail over the five corners
and the vtune ends, because VT rises at small width. A 5/4 mirror at 0.3 V and
a 2.5/4 mirror at VDD - 0.5 V came within 5 %. That sweep is not kept as a
study. Inside the loop the sense tails
sit at a lower drain voltage than the cell tails and the replica at a higher
one, so they carry the fractions of their share listed below (study, section
5). The sense tails are 2.6 um wide, 4 % above their share, which centres the
common-mode error over the corners.

| Pair | Point | Sense tails | Replica | Master over half the sense current |
|---|---|---|---|---|
| v1 | tt | 0.832 | 1.100 | 0.997 |
| v1 | ss_hot | 0.898 | 1.057 | 1.033 |
| v1 | ff_cold | 0.759 | 1.132 | 0.998 |
| v1 | sf_hot | 0.887 | 1.058 | 1.038 |
| v1 | fs_cold | 0.779 | 1.146 | 0.936 |
| v1 | tt_low | 0.796 | 1.127 | 0.973 |
| v1 | tt_high | 0.899 | 1.049 | 1.044 |
| out | tt | 0.825 | 1.087 | 0.978 |
| out | ss_hot | 0.895 | 1.051 | 1.018 |
| out | ff_cold | 0.752 | 1.115 | 0.969 |
| out | sf_hot | 0.884 | 1.052 | 1.022 |
| out | fs_cold | 0.769 | 1.126 | 0.916 |
| out | tt_low | 0.787 | 1.110 | 0.952 |
| out | tt_high | 0.898 | 1.045 | 1.028 |

The size tokens of templates/cmfb.spice are listed below with the values of
both loops, and the token cell takes the subcircuit name. load_l is the token
of gm_cell and takes the same value, so the master and the replica keep the
length of the units they mirror.

| Token | Devices | Output loop | v1 loop |
|---|---|---|---|
| sense_w, sense_l | xs1 to xs4 | 1u, 2u | 1u, 2u |
| sense_tail_w, sense_tail_l | xts1, xts2 | 2.6u, 4u | 2.7u, 4u |
| master_w | xm1, xm2 | 3u | 3u |
| load_l | xm1, xm2, xr1 | 3u | 3u |
| replica_w | xr1 | 6u | 6u |
| replica_tail_w, replica_tail_l | xr2 | 5u, 4u | 5.2u, 4u |

## 3 Capacitors

Each integrating capacitor is a floating part C_f between the nodes and a part
C_g from each node to vss, with C_diff = C_f + C_g/2. C_g is 0.35 of C_diff,
rounded to whole cap_cmim units of 10 um x 10 um (151.6 fF at tt). C1 has twice
the units of C2. The arrays are listed below.

| Array | C_diff at tt (pF) | Floating units | Units to vss per side | Units drawn | Units of a floating array |
|---|---|---|---|---|---|
| C2 | 6.22 | 34 | 14 | 62 | 41 |
| C1 | 12.43 | 68 | 28 | 124 | 82 |

The part to vss costs 63 units more than floating arrays of the same C_diff,
51 % more capacitor, 9.55 pF at tt and 6300 um2 of plate before spacing and
dummies. The split was chosen by the least margin of section 5, which is
54.1 deg with the driver's part_to_vss set to 0.25, 58.2 deg at 0.35 and
63.3 deg at 0.5.

## 4 Loop model

orpine::cmfb::loop predicts the loop from small-signal values that the sizer
takes from its gm/ID tables. A common-mode step v at the nodes moves the master
current by gm_sense v, half of it from each sense pair, the gate of xm1 by that
over g_master, and the loop units by gm_loop times that. The node pair with its
conductance and capacitance gives the dominant pole, net cmfb the second, and
the sense-tail nodes the third.

    G   = gm_sense gm_loop / g_master
    T0  = G / g_out
    f1  = g_out / (2 pi c_node)
    f2  = g_master / (2 pi c_cmfb)
    f3  = 2 gm_sense / (2 pi c_tail)
    T(f) = T0 / ((1 + j f/f1) (1 + j f/f2) (1 + j f/f3))
    PM  = 180 deg - atan(fu/f1) - atan(fu/f2) - atan(fu/f3),  with |T(fu)| = 1

The inputs are listed below, in SI units. Every key is required, and a
missing, unknown, garbled or non-positive value fails.

| Key | Unit | Meaning | Taken in the study from |
|---|---|---|---|
| gm_sense | S | gm of one sense device | mean gm of xs1 to xs4 |
| g_master | S | conductance of net cmfb | gm of xm1 with the gds of xm1, xs2 and xs4 |
| gm_loop | S | gm of all loop units on the node pair | sum over the eight units |
| g_out | S | conductance of the node pair to common mode | gds of the sixteen load units and the pairs of both cells |
| c_node | F | capacitance of both nodes to vss | units to vss, load, drains, sense gates, bulk of Gm2b's gates |
| c_cmfb | F | capacitance of net cmfb | gates of the loop units and of xm1, drains of xm1, xs2 and xs4 |
| c_tail | F | capacitance of one sense-tail node | sources of two sense devices, drain of one tail |

A pair stands on its tail as a cascode and adds g_t gds/(gm + gmb + gds + g_t)
to g_out, with the sums over its four devices. Where its gates sit on the same
node pair, as those of Gm2b on the output pair, the pair follows as a source
follower and adds g_t (gm + gds)/(gm + gmb + gds + g_t), nearly the whole tail
conductance. On the output pair this term is 4.0 uS to 25 uS, two to six
times the gds of the loads, and sets the loop gain.

The outputs are listed below.

| Key | Unit | Meaning |
|---|---|---|
| loop_gain_db | dB | 20 log10 T0 |
| loop_gm | S | G, the change of load current per volt of common mode |
| unity_hz | Hz | fu, bisected in log f |
| dominant_hz, second_hz, tail_hz | Hz | f1, f2, f3 |
| pm_deg | deg | phase margin |

A loop gain of one or less has no unity crossing and fails.

orpine::cmfb::correction gives the common-mode error and the share that a
relative error m of the tracking current leaves. The loop removes the excess
through G and the nodes through g_out.

    e     = (1 - s) I_load m / (G + g_out)
    share = 1 - (1 - s) (I_load (1 + m) - g_out e) / I_load

orpine::cmfb::check holds a set of points to the limits below and names the
worst point of each figure. The phase margin, the common-mode error and the
share decide pass, and the loop gain decides only stretch.

| Figure | Limit | Reason |
|---|---|---|
| phase margin | at least 45 deg | row cmfb_phase_margin |
| loop gain | at least 30 dB, stretch | stretch row of the specification |
| common-mode error | at most 20 mV either way | the cells hold VDSsat + 50 mV at vcm, and the error moves the pair and the loads one for one, so 30 mV remain |
| loop share | 0.5 to 1.5 times the design share | the master then carries half to one and a half of its balanced current, the sense pairs run at most 3 to 1 and keep 0.75 of their gm, and the loop keeps room in both directions |

## 5 Probe study

study/cmfb_loop.sp holds one node pair with its two cells and its cmfb cell,
filled from the templates, one tune_gen, the cap_cmim units and the load. A
Tian probe breaks net cmfb between the master side (cmfb_m, with xm1 and the
sense drains) and the gates of the eight loop units (cmfb_l). One ac run
injects a voltage and one a current, and the return ratios combine as 1/(1 + T)
= 1/(1 + Tv) + 1/(1 + Ti). On a loop of ideal sources with a known T, made
during this study and not kept, the probe agreed to six digits. The inputs of
Gm1b sit at vcm on the v1 pair, and a DC servo of 1e6 s holds the differential
voltage there, which the cells alone leave unset. The inputs of Gm2b are tied
to the output pair, as in the biquad. At each corner vtune is set to the trim
of the gm_cell note (section 4), and at tt also to both ends of its range
(tt_low at 0.2 V, tt_high at 1.0 V). The output pair runs at 0.5 pF per side
and at 0 pF, the least load of the spec's range.

The figures below come from `tclsh study/cmfb_loop.tcl ?FOLDER?`, which writes
results.txt into FOLDER (build/study/cmfb_loop by default) with the model
inputs and operating figures of every run. The model columns are the
predictions of orpine::cmfb::loop from the operating point of the same run.

| Pair | Load (pF) | Point | vtune (V) | Loop gain, probe (dB) | Loop gain, model (dB) | PM, probe (deg) | PM, model (deg) | Unity, probe (MHz) | Unity, model (MHz) | CM error (mV) | Loop share | Loop current (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| v1 | 0.0 | tt | 0.326 | 31.5 | 31.7 | 66.2 | 64.2 | 1.25 | 1.32 | +0.3 | 0.252 | 4.50 |
| v1 | 0.0 | ss_hot | 0.613 | 24.1 | 24.2 | 73.0 | 71.8 | 1.26 | 1.34 | -6.8 | 0.282 | 8.16 |
| v1 | 0.0 | ff_cold | 0.231 | 34.3 | 34.5 | 63.3 | 61.1 | 1.16 | 1.22 | +0.2 | 0.230 | 2.72 |
| v1 | 0.0 | sf_hot | 0.475 | 25.8 | 26.0 | 69.4 | 67.3 | 1.30 | 1.39 | -6.9 | 0.280 | 6.97 |
| v1 | 0.0 | fs_cold | 0.283 | 34.2 | 34.3 | 64.5 | 62.6 | 1.19 | 1.26 | +5.3 | 0.221 | 3.23 |
| v1 | 0.0 | tt_low | 0.200 | 32.4 | 32.6 | 69.0 | 67.2 | 0.72 | 0.77 | +2.5 | 0.235 | 2.12 |
| v1 | 0.0 | tt_high | 1.000 | 26.5 | 26.7 | 64.0 | 61.8 | 3.36 | 3.59 | -9.4 | 0.285 | 22.27 |
| out | 0.5 | tt | 0.326 | 18.8 | 18.9 | 64.5 | 61.5 | 1.68 | 1.82 | +2.5 | 0.249 | 4.29 |
| out | 0.5 | ss_hot | 0.613 | 15.7 | 15.8 | 72.4 | 69.6 | 1.75 | 1.93 | -3.6 | 0.279 | 7.81 |
| out | 0.5 | ff_cold | 0.231 | 20.0 | 20.2 | 61.5 | 58.3 | 1.51 | 1.63 | +2.4 | 0.226 | 2.59 |
| out | 0.5 | sf_hot | 0.475 | 16.8 | 17.0 | 68.6 | 65.1 | 1.75 | 1.92 | -3.9 | 0.277 | 6.67 |
| out | 0.5 | fs_cold | 0.283 | 19.8 | 20.0 | 62.4 | 59.4 | 1.59 | 1.72 | +7.0 | 0.219 | 3.08 |
| out | 0.5 | tt_low | 0.200 | 19.0 | 19.2 | 67.5 | 64.5 | 0.98 | 1.07 | +4.5 | 0.232 | 2.02 |
| out | 0.5 | tt_high | 1.000 | 16.1 | 16.3 | 64.5 | 60.9 | 4.44 | 4.88 | -5.9 | 0.283 | 21.34 |
| out | 0.0 | tt | 0.326 | 18.8 | 18.9 | 61.5 | 57.8 | 1.93 | 2.11 | +2.5 | 0.249 | 4.29 |
| out | 0.0 | ss_hot | 0.613 | 15.7 | 15.8 | 69.8 | 66.2 | 2.00 | 2.22 | -3.6 | 0.279 | 7.81 |
| out | 0.0 | ff_cold | 0.231 | 20.0 | 20.2 | 58.2 | 54.4 | 1.75 | 1.91 | +2.4 | 0.226 | 2.59 |
| out | 0.0 | sf_hot | 0.475 | 16.8 | 17.0 | 65.7 | 61.5 | 2.01 | 2.23 | -3.9 | 0.277 | 6.67 |
| out | 0.0 | fs_cold | 0.283 | 19.8 | 20.0 | 59.3 | 55.8 | 1.83 | 1.99 | +7.0 | 0.219 | 3.08 |
| out | 0.0 | tt_low | 0.200 | 19.0 | 19.2 | 64.4 | 60.7 | 1.13 | 1.24 | +4.5 | 0.232 | 2.02 |
| out | 0.0 | tt_high | 1.000 | 16.1 | 16.3 | 61.9 | 57.7 | 5.05 | 5.60 | -5.9 | 0.283 | 21.34 |

Every run passes the limits of section 4. The least phase margin is 58.2 deg,
on the output pair at 0 pF and ff_cold. The largest common-mode error is
-9.4 mV, on the v1 pair at tt_high. The share lies between 0.219 and 0.285,
below the design share of 0.3 because the replica carries 4 % to 15 % more
than its share of the tail (section 2). The stretch loop gain of 30 dB is not
reached. The least is 15.7 dB, on the output pair at ss_hot, and the v1 pair
reaches 24.1 dB to 34.5 dB.

The model's loop gain lies 0.07 dB to 0.23 dB above the probe and its phase
margin 1.2 deg to 4.3 deg below it. The margin error comes from the node
capacitance. The tracking units couple the nodes into pbias through their
gate-drain capacitance, and their mirror ratio of 11.2 multiplies that back
into the nodes below the pole of pbias, near 1 MHz. A check of the node
admittance with the loop held open, made during this study on the output pair
at ff_cold with the units to vss removed and the inputs of Gm2b at vcm, found
0.28 pF per node at low frequency, falling to 0.10 pF at 10 MHz, against the
0.09 pF that the model counts for the same devices. The model leaves this term
out, which keeps its margin on the safe side. tests/cmfb.test holds the model
within 1 dB and 5 deg of the probe on the output pair at 0 pF at tt and
ff_cold.

## 6 Current

The supply current of one loop (xm1, xm2 and xr1) at each corner is listed
below, from the table of section 5.

| Point | vtune (V) | v1 loop (uA) | Output loop (uA) | Both loops (uA) |
|---|---|---|---|---|
| tt | 0.326 | 4.50 | 4.29 | 8.79 |
| ss_hot | 0.613 | 8.16 | 7.81 | 15.97 |
| ff_cold | 0.231 | 2.72 | 2.59 | 5.31 |
| sf_hot | 0.475 | 6.97 | 6.67 | 13.64 |
| fs_cold | 0.283 | 3.23 | 3.08 | 6.31 |
| tt_low | 0.200 | 2.12 | 2.02 | 4.14 |
| tt_high | 1.000 | 22.27 | 21.34 | 43.61 |

Both loops take 16.0 uA at ss_hot, within the 20 uA left beside the four cells
in the 200 uA row.

## 7 Open points

The sense devices run at the edge of saturation at ss_hot. Net cmfb sits one
VSG of the loop units below vdd, 0.51 V at 1.08 V, and the sense sources one
VGS below vcm, so xs2 and xs4 keep -11 mV over VDSsat on the v1 pair and -5 mV
on the output pair, against the 50 mV that the cells keep. A sense device of
higher gm/ID sinks deeper (4/1 kept -75 mV in an earlier run of the study) and
one of lower gm/ID raises the common-mode error. Wider loop units in gm_cell
would lower that VSG. The sense tails keep 39 mV at tt_high.

The stretch loop gain of 30 dB is reached only on the v1 pair at tt, ff_cold,
fs_cold and tt_low. On the output pair the tail conductance of Gm2b, whose
inputs sit on the pair, is most of g_out, and a longer cell tail would lower
it.

Mismatch was not run. By hand, the offset of the two sense pairs gives a
common-mode error of about 2.6 mV (1 sigma) with the kit's A_VT of 5.2 mV um,
and orpine::cmfb::correction gives 4 mV to 11 mV for a 2 % error of the
tracking current over the runs of section 5.

The study did not run the probe on the extracted netlist (design review,
finding 2), the wiring capacitance of net cmfb, or the nodes with the input
gates that the biquad adds (Gm2a on v1, Gm1b on the output pair). On the v1
pair the inputs of Gm1b sit at ideal vcm rather than on the output pair and
its loop. The probe of the whole block in section 9 takes these in, except
for the extraction.

## 8 Sizes in the block

The study above ran at the sizes of its own tables. orpine-sizer sizes the
cell for the block from the same relations (sizing report, sections 13 and
17): each sense tail carries 0.0625 and the replica 0.125 of a cell tail,
the master and the replica diode are set by the width ratios of the loop and
tracking units, and the sense devices are 2 um wide at 2 um. In the whole
biquad a loop that is too weak does not only leave a common-mode error. At
tt with sense tails of 2.55/4 the v1 pair settled at 0.19 V and the output
pair at 0.75 V, a latched point where Gm2a, driven by v1, starves its own
tail. The mirrors of 2.5 um to 3.4 um carried 21 % to 42 % less than the
10 um tables give, because narrow devices in weak inversion have a higher
VT. The sizer therefore sets the widths of the sense and replica tails, of
Gm1a's tail and of the tracking units from operating points of the devices
as drawn, and widens the cell tail until no mirror is narrower than 2.5 um.
An operating point of the written block at the tt trim (size-parasitic-out in
tests/size.test) then puts the output common mode at 0.7002 V and v1 at
0.6997 V.

The loop model gives the sizer's prediction of both loops at every corner
and crossing and at both vtune ends at tt, with the tracking error from the
mirror runs. tests/cm_pole.test holds its dominant pole at tt to a hand sum
of the conductances and capacitances of an operating point of the block,
which takes the terms of the loop alone. In the block the two loops are
coupled, as section 9 shows, and the sizer takes the coupling off g_out.

## 9 Probe bench in the block

The cmfb bench (benches/cmfb.tcl with the deck benches/cmfb.sp) measures
both loops of the block as signoff gives it, at the trim of the tune bench.
It copies the netlist, finds each instance of cmfb in gmc_biquad and its net
on port cmfb, and moves every connection of that net that reaches a load
gate onto a new net NET_gates. A connection to a subcircuit is moved only
when the port reaches nothing but PMOS gates inside, and a PMOS drawn flat in
the block only when its gate, and not its drain, is on the net, so the master
diode of the cmfb cell stays behind. A voltage probe from the net to the
gates and a current probe into the gates are added at ac 0. The bench fails
with a message when a loop has no gates to move, when two cmfb instances
drive one net, when the block is defined twice, when the net reaches a
drain, a source or another device, or when the new net exists already. In
the written block each loop moves the port cmfb of its two cells, the eight
loop units xe1, xe2, xf1 and xf2 of each cell, and nothing else
(tests/probe.test).

The deck then runs one ac sweep per injection and loop, from 1 Hz to 1 GHz
at 20 points a decade, with the inputs silent. With Tv = -v(net)/v(gates)
under voltage injection and Ti = -i/(i + 1) under current injection,
T = (Tv Ti - 1)/(Tv + Ti + 2). The loop gain is |T| at 1 Hz, the pole is the
-3 dB point of |T| and the margin is 180 deg plus the phase of T at the unity
crossing, both interpolated in log f. A loop whose |T| at 1 Hz is one or
less, whose phase there is more than 45 deg from zero, or which does not
cross one below 1 GHz fails. The bench prints pm_deg and loop_gain_db once
for each loop, so that signoff judges both, and the figures of each loop
under names of their own. It runs in about 7 s a corner on one core.

The same probe was drawn by hand into a copy of the netlist at vtune
0.336 V at tt and worked out in the control language. It gave 58.52 deg and
35.820 dB on v1 and 58.11 deg and 21.346 dB on the output loop, against
58.53 deg and 35.820 dB, 58.15 deg and 21.346 dB from the bench.

The bench at the trims of run SO1 and the sizer's prediction (run S3, the
model below) are listed below for both loops. The prediction check
(bin/orpine-sizer verify) runs the same deck at every corner of the spec
file, with both ends of its range at the vtune that the tune bench trimmed
there, and at both vtune ends at tt, and holds the loop gain to 3 dB, the
margin to 10 deg, the pole to 25 % and the common-mode error to 15 mV.

| Point | Loop | Loop gain, bench (dB) | Loop gain, sizer (dB) | PM, bench (deg) | PM, sizer (deg) | Pole, bench (kHz) | Pole, sizer (kHz) | CM error, bench (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | v1 | 35.82 | 35.9 | 58.53 | 54.5 | 29.72 | 34.42 | -0.39 |
| tt | out | 21.35 | 21.4 | 58.15 | 54.6 | 218.5 | 243.9 | +0.19 |
| ss_hot | v1 | 27.36 | 25.6 | 66.62 | 60.9 | 71.64 | 111.2 | +4.99 |
| ss_hot | out | 17.86 | 17.7 | 67.24 | 61.2 | 302.5 | 375.3 | +2.78 |
| ff_cold | v1 | 38.83 | 39.3 | 56.87 | 50.3 | 19.49 | 23.08 | -6.34 |
| ff_cold | out | 22.40 | 22.9 | 56.21 | 50.6 | 176.7 | 199.2 | -4.20 |
| sf_hot | v1 | 29.60 | 27.3 | 60.99 | 58.2 | 62.66 | 91.51 | +2.06 |
| sf_hot | out | 19.47 | 18.5 | 61.37 | 59.0 | 277.0 | 335.0 | +0.64 |
| fs_cold | v1 | 38.84 | 39.3 | 57.64 | 52.7 | 20.19 | 23.29 | -1.36 |
| fs_cold | out | 22.29 | 22.7 | 56.62 | 52.4 | 189.2 | 211.7 | +0.26 |
| tt, vtune 0.2 V | v1 | 36.99 | 37.5 | 62.95 | 59.1 | 13.79 | 14.78 | -2.14 |
| tt, vtune 0.2 V | out | 21.46 | 21.9 | 62.07 | 58.2 | 115.1 | 122.3 | -0.50 |
| tt, vtune 1.0 V | v1 | 31.56 | 30.9 | 53.97 | 50.0 | 135.8 | 167.7 | +3.88 |
| tt, vtune 1.0 V | out | 19.56 | 19.3 | 55.57 | 52.5 | 735.8 | 822.0 | +1.45 |

The least margin over the tuning range is 53.97 deg, on v1 at vtune 1.0 V,
against the 45 deg of the row, so the loop holds over the whole range
(design review, finding 11). The output loop misses the 30 dB stretch row at
every corner, because the tail conductance of Gm2b, whose inputs sit on the
output pair, is most of its g_out.

Before the coupling was modelled, the sizer predicted the v1 pole at 43.4 kHz
at tt and at 1.4 to 1.7 times the bench everywhere. An ac run of the block
with the v1 loop opened by a large inductor to the gates and a large
capacitor from the gates to ground, which keeps the closed-loop operating
point, gives the common-mode admittance of the v1 pair as 2.006 uS and
10.525 pF at tt, a pole of 30.3 kHz. The operating point sums the
conductances of the loads and pairs on v1 to 2.54 uS. The difference returns
through the other loop. A common-mode step on v1 moves the tail current of
Gm2a by g_cm, which moves the output common mode against its own loop, and
Gm1b, whose inputs sit on the output, returns g_cm of that to v1 in the
direction of the step. With the output loop opened as well the v1
conductance turns negative (-3.88 uS), which shows the sign of the path. The
sizer now takes

    g_out' = g_out - g_cm,a g_cm,b / (g_out,other + G_other)

off each node pair, with g_cm = g_t gm/(gm + gmb + gds + g_t) of a cell whose
drains are held and G_other the loop transconductance of the other pair.
At tt this gives 2.088 uS on v1 against the 2.006 uS of the ac run, and
takes 0.547 uS off where the ac run shows 0.53 uS.

At the four points at 125 C the v1 pole still simulates at 0.63 to 0.70 of
the prediction. At ss_hot the gds of the loads from the tables sums to
7.31 uS against 5.30 uS in the operating point. The loads sit at VSD 0.38 V
between the table points of 0.30 V and 0.45 V, and gds, interpolated linearly
across the knee, comes out high. This stays listed under
orpine:study:predictions:cm_pole_v1 of signoff/pending. The other figures of
both loops hold their tolerances at every point.
