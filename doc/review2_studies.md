# Second review studies

The studies run the biquad of the plan and its input-pair device in ngspice
to test the cases of the second review (gmc_biquad design review, section 3).
They are outside CI and gate nothing. Each study is one small deck in study/,
and `tclsh study/review2.tcl` from the repository root runs all three and
prints the figures below. The driver needs PDK_ROOT, sets PDK=ihp-sg13g2,
copies each deck with the kit's .spiceinit into build/study/NAME and runs
`ngspice -b` there with one thread. The figures were taken with ngspice-45.

## 1 Biquad at 200 mVpp (case 1)

Deck review2_biquad_tone.sp is a behavioural model of the plan's biquad. Its
four transconductors are B-sources with the large-signal characteristic of a
pair in weak inversion, i = (Itail/2) tanh(vid gm/Itail), with gm = 160 uS and
Itail = 14.1 uA, so the small-signal Gm of each cell is gm/2 = 80 uS. C1 = 10 pF
and C2 = 5 pF are floating. Gm1a is driven by vin and Gm1b by vout, Gm2a by v1
and Gm2b by vout. An ideal common-mode hold on each node pair carries no
differential current.

With these values the -90 degree point lies at 1.8006 MHz, because 80 uS over
sqrt(C1 C2) = 7.07 pF is 1.13e7 rad/s. The deck therefore runs the cells twice.
The stated cells use the values above. The trimmed cells scale Itail and gm
together by 0.8830, as tail-current tuning does at fixed gm/ID, which puts the
-90 degree point at 1.5900 MHz (Gm = 70.6 uS). The tanh argument depends only
on gm/Itail, so the trim leaves the compression per volt of input unchanged.

The input is a 200 mVpp differential sine (100 mV peak) at 318 kHz and at
1.59 MHz. Each transient uses trapezoidal integration with a fixed maximum step
of 1.5 ns over 16 periods at 318 kHz and 0.3 ns over 40 periods at 1.59 MHz,
with the stop time on a whole period. The fourier command takes the last whole
period on a grid of 4096 points. The small-signal gain is the AC analysis of
the same deck. The results are listed below.

| Cells | f0 (-90 deg) | Tone | Small-signal gain | Gain at 200 mVpp | Difference | HD3 |
|---|---|---|---|---|---|---|
| stated | 1.8006 MHz | 318 kHz | -0.004 dB | -0.181 dB | -0.176 dB | -19.9 dBc |
| stated | 1.8006 MHz | 1.59 MHz | -2.063 dB | -4.709 dB | -2.647 dB | -26.7 dBc |
| trimmed | 1.5900 MHz | 318 kHz (f0/5) | -0.007 dB | -0.232 dB | -0.225 dB | -19.4 dBc |
| trimmed | 1.5900 MHz | 1.59 MHz (f0) | -3.010 dB | -5.836 dB | -2.826 dB | -29.1 dBc |

The trimmed filter loses 2.83 dB at f0 at this level, where |H| falls from
0.707 to 0.511. HD3 at f0/5 is -19.4 dBc, 20.6 dB short of the stretch row hd3.
A cell driven alone by the same 100 mV peak into a virtual ground delivers a
fundamental of 6.19 uA, which is a large-signal Gm of 61.86 uS against 80 uS
(22.7 % lower), with HD3 of -21.8 dBc. The loop does not cancel the distortion
at f0/5, where the biquad is 2.4 dB worse than one cell alone. Note that a
small-signal Gm of 80 uS at 100 mV asks for 8.0 uA, which is more than the
7.05 uA half tail that the cell can steer.

A copy of the deck with a third of the step, twice the periods and a grid of
16384 points gave the same trimmed figures within 0.001 dB.

## 2 Q against the output load (case 3)

Deck review2_biquad_load.sp holds three copies of the biquad with linear
transconductors of 80 uS (G elements) and the capacitors of section 1. The
copies carry no load, 3 pF from each of outp and outn to ground, and 100 kohm
between outp and outn. Each copy is trimmed by scaling its four Gm until the
phase of vout/vin is -90 degrees at 1.59 MHz, as vtune would, and
Q = |H(f0)|/|H(1 kHz)| is read there from an AC run with 2000 points per
decade. The results are listed below against the q row (0.6363 to 0.7777).

| Load | f0 before trim | Gm scale | f0 after trim | Q | Change | q row |
|---|---|---|---|---|---|---|
| none | 1.8006 MHz | 0.8830 | 1.5900 MHz | 0.7071 | 0.0 % | inside |
| 3 pF per side to ground | 1.5793 MHz | 1.0068 | 1.5900 MHz | 0.8062 | +14.0 % | outside |
| 100 kohm differential | 1.8006 MHz | 0.8830 | 1.5900 MHz | 0.6194 | -12.4 % | outside |

The capacitive load adds 1.5 pF to the 5 pF of C2, and Q = sqrt(6.5/10) = 0.806.
The resistor adds 10 uS to Gm2b against a trimmed Gm of 70.6 uS, which is 14 %
and lowers Q by 12.4 %. It leaves the -90 degree point where it was. From the
same relations, and with no other Q error, the q row alone allows at most
2.1 pF per side or at least 127 kohm across the outputs. These two limits were
computed, not simulated.

## 3 Pair device with its source above the bulk (case 4)

Deck review2_nmos_vsb.sp biases two sg13_lv_nmos devices (w=22u l=2.7u ng=1)
at tt and 27 C with VDS = 0.3 V. The first has its source at vss, and the
second has its bulk at 0 V and its source at 0.4 V. A DC sweep of VGS in 0.1 mV
steps finds the gate voltage for ID = 9 uA in each, and an operating point
there gives the PSP values. The results are listed below.

| VSB | ID | VGS | gm/ID | vth | vdss |
|---|---|---|---|---|---|
| 0 V | 9.000 uA | 230.2 mV | 18.02 | 168.2 mV | 131.7 mV |
| 0.4 V | 9.000 uA | 272.9 mV | 18.17 | 206.7 mV | 131.7 mV |

A table without VSB gives a VGS 42.7 mV too low for the pair, which is most of
the 50 mV headroom margin. At the VSB = 0 gate voltage the device with VSB =
0.4 V carries 3.75 uA instead of 9 uA. gm/ID rises by only 0.8 %, so the error
falls on the headroom and bias voltages and hardly on the tail current.

## 4 Cases decided by analysis (cases 2 and 5)

The spec reader and the sizer are not built yet, so cases 2 and 5 rest on
reading the plan (orpine-sizer architecture). No simulation was run for them.

Case 2 holds. Section 2.2 lists gain_db in the spec file, but no relation of
section 2.4 reads it, and section 1.1 makes all four cells identical, so
H(0) = Gm1a/Gm1b = 1 for every spec. The prediction check of section 2.6
compares the predicted DC gain with the simulated one, and both are 0 dB for a
spec with gain_db = 6.

Case 5 holds. The spec file example of section 2.2 sets vcm 0.6, while the port
table and the headroom paragraph of section 1.3 use 0.7 V.
