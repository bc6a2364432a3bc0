# cgm_bias datasheet

*This file is written by `bench/datasheet.py` from `doc/datasheet.in.md` and
the figures of one signoff run; edit the template, not this file. Figures
come from <!-- run -->. In that run the core and R_ref are extracted from
their layout (capacitance only), and the bank, bias blocks and client pairs
are schematic.*

<!-- key -->

cgm_bias is a constant-transconductance bias generator for SKY130 at 1.8 V.
It sets the tail currents of the CML and TIA differential pairs that it
feeds so that each pair's gm is N/R_ref over process, supply (1.62 to
1.98 V) and temperature (0 to 85 C). R_ref is an on-chip res_high_po
resistor of about 20 kOhm, so a client of one unit has gm near 50 uS and a
client of eight units near 400 uS. The block takes a 2 uA reference
current (1.6 to 2.4 uA), and its value cancels from gm. It has no trim.

## How it works

A replica nfet_01v8 pair sees Vd = Iref x R_ref between its gates. A
folded-cascode current summer compares the pair's output current iA - iB
with a second copy of Iref and integrates the difference onto VG0, the
gate of the pair's tail and of every output unit. At rest iA - iB = Iref,
so the replica's chord transconductance (iA - iB)/Vd is 1/R_ref. The output
bank copies the replica's tail current I_T to IOUT1, IOUT2, IOUT4 and
IOUT8 with cascoded units, so a client pair built of N replica units at
N x I_T has the replica's current density and therefore N times its gm.

## The client pair

The gm holds only for a client built from the replica's unit. The unit is
one nfet_01v8 pair with two 8/16 um fingers a side (W = 16 um, L = 16 um a
side), biased at I_T/2 a side. A client of N units is N such pairs in
parallel with its common source on IOUTN and its gates biased at VCM. At
typical conditions the unit has <!-- unit -->. Its long channel is what
keeps the curvature of the replica small at the largest Vd. A client that
needs another geometry (a short-channel CML pair, for example) does not
track this replica, because gm/ID follows the geometry. It needs its own
replica, that is its own cgm_bias core.

The gm figures in this datasheet are the copy pair's transconductance into
its real load: d(iA - iB)/d(vA - vB) of its drain currents, with resistor
loads of <!-- load --> and the gates of a next stage of N units on its
drains, so the drains move with the signal. The short-circuit gm, with the drains held, is higher by the
magnitude of the "real load" term in the error budget, 0.6 to 0.75 %,
because the output conductance no longer takes its share. A client with a
lower load resistance sees a figure between the two.

## Ports

<!-- ports -->

## R range

RSEL1 and RSEL0 choose each client unit's gm: 50, 25 or 12.5 uS for codes
01, 10 and 11, that is R_ref of 20, 40 and 80 kOhm. The block does not
switch R_ref: it runs the replica at one, two or four client units, so each
unit gets 1/(u R_ref) at its own current density, and a client of N units
still gets N times that. Code 00 (100 uS) is not built; the block runs as at
code 01 there. The clients' loads must scale with the unit current (3.2 and
8 times the code 01 load at codes 10 and 11) to keep the same swing. The
table gives each code from the same run; code 01 runs every row, and codes
10 and 11 run the gm, supply, loop, sigma and current rows at every corner
and the start-up rows at ss_cold and ff_hot, 1.6 uA.

<!-- codes -->

The code may change while the block runs, from kit inverters with 10 ns
edges (tt, ff_hot and ss_cold, 1.6 uA), and a pin may sit at VDD/2 from
power-up until its driver comes up (tt and ff_hot, 1.6 uA; the Schmitt
inputs read such a pin as a 1, so at code 01 a held RSEL1 runs the block at
code 11 until it is driven). The table gives the worst of those runs
against each new code's own power-up; the clamp sets when CLD rises to
about VDD/2.

<!-- transitions -->

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 85 | C |
| Iref into IREF | 1.6 | 2 | 2.4 | uA |
| Client pairs | | one of each size on IOUT1, IOUT2, IOUT4, IOUT8 | | |

The process corners run are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, res
and cap high), ff_hot (1.98 V, 85 C, res and cap low), and the crossings
ss_hot_low (ss, 1.62 V, 85 C, res low), tt_hot_low (tt, 1.62 V, 85 C, res
low), ss_cold_low (ss, 1.62 V, 0 C, res low), fs_hot_low (fs, 1.62 V, 85 C,
res low) and sf_hot_high (sf, 1.62 V, 85 C, res high), each at 1.6, 2 and
2.4 uA.

## Electrical characteristics

Each line comes from the rows of the run named at the top, judged at every
corner above and at 1.6, 2 and 2.4 uA unless it says otherwise. Typical is
tt at 2 uA.

<!-- characteristics -->

The start-up figure is the largest error of any output from 20 us after
the end of a supply ramp of 1 us or 1 ms, with VG0 held at 0, VDD or
between them until the ramp ends. The start from VDD is the slowest and
the one that mismatch moves most, so it is also run under mismatch at
<!-- vdd corners -->, with a 1 us ramp, and also with the collapse clamp's
latch held off, to show that it does not rest on the latch. The output
compliance is the lowest
voltage on IOUTN that keeps its current within 1 % of its value at the
client's working point, found by the compliance bench. The supply current
counts what the block draws from VDD, without the output currents and the
reference current.

## Error budget

The budget below is a prediction from block runs, set beside the
closed-loop figure. The model (`model/cgm_model.py`) and its bench
(`bench/model.py`) run the replica pair, the summer, the bank with the
blocks it feeds, and the copy pair each alone, at the same corner and Iref
on the extracted core, and solve the tail current at which the pair's
iA - iB meets what the summer needs. The copy pair's gm is then read from
its own run at the bank's current for that tail current, and the terms
below split the error by cause. The transistors' figure comes from a
separate closed-loop run, and rows hold the two within 1 percentage point
and the two tail currents within 0.5 % at every corner.

At 2 uA:

<!-- budget 2u -->

At 2.4 uA, where Vd and with it the curvature is largest:

<!-- budget 2.4u -->

The large-Vd curvature and the real load are the two terms that matter,
and they nearly cancel at tt. The curvature grows with Iref and is largest
at ss_cold, where the pair's gm/ID is highest. At the hot, low-supply
corners the copy pair also differs from the replica by a few tenths of a
percent, because its drains sit higher than the replica's folding nodes.
Finite loop gain, with the pair's own output conductance counted in it,
costs under 0.25 % at any corner, the loop's DC gain being the one in the
characteristics above. The Iref term is the systematic
ratio of the two Iref sinks, which are drawn alike in one row, and an own
row holds it within 0.5 %. The summer's and the clamp's systematic terms
are zero to the third decimal, because their two sides are drawn alike and
the loop holds their drains together.

Under mismatch the model's sigma is the root sum of squares of each matched
group's current sigma, from its gm/ID at the model's working point and the
kit's matching constants (SKY130 device models, global matching
parameters), times the group's share of the loop current. It sits beside
the transistors' sigma from 30 mismatch samples at tt and at ss_cold_low,
the skewed crossing that has its own 30-sample rows:

<!-- mismatch -->

The folding sources lead the sigma budget, then the pair's offset against
Vd, and both fall as Iref grows. Thirty samples give the transistors' sigma
to about 13 %, so the two columns agree within that.

## Noise

Output-current noise comes from an ngspice noise analysis on the whole
block with the core extracted, each output loaded by its copy pair, at tt
and 2 uA. Every device's contribution is integrated from 1 kHz to 10 MHz
and summed by source:

<!-- noise -->

The core's noise moves VG0 and so every output by the same fraction, while
each output's own bank units add noise of their own, which is why IOUT8
shows less in relative terms. The spectrum rises as flicker noise below
about 10 kHz, is flat up to the loop's crossover, and falls above it, where
the bank's gate capacitance filters the core's noise. The gm noise in the
characteristics is the current noise times d ln(gm)/d ln(I_T) of the copy
pair, which the model bench measures (about 0.5). The poly resistors make
thermal noise in this run and no flicker noise, as the kit models them.

![output current noise](plots/noise.png)

## Layout

The core (replica pair with the R range's extra fingers, R_ref, Iref
mirror and sinks, folding sources, cascodes, summer mirror, collapse
clamp and starve bleed) is drawn by `layout/cgm_core.py`. It measures <!-- area -->, from
the bounding box of its GDS. The replica row is eight A|B and B|A islands
with dummies at its ends, the code 01 pair in the middle and each code's
extra fingers common-centroid about it; the Iref sinks share one row with
the input diode in the middle, and R_ref is straight segments joined in
metal. The R range's switches and logic, the output bank and the bias
blocks are not drawn yet.

![cgm_core layout](cgm_core_layout.png)

## Curves

The plots are made by `make plots` from the runs that `make records`
leaves in `build/records`, each with the core schematic on the left and
extracted on the right, all at code 01. The gm and loop plots were last
made on commit e798945, before the R range; the start-up and noise plots
on commit c786ab0, from the same runs at ff_hot and tt only. The two sides agree to
within the line width, except for the loop's phase above about 50 MHz,
where the extracted wiring adds its capacitance to FA, FB and VG0, and for
the hot, low-supply corners at 2 to 2.4 uA in the gm plot. There the
extracted core, whose devices carry no SA/SB, puts FA 28 mV higher than the
schematic at fs_hot_low, 2.4 uA (1.007 against 0.979 V), and the x1 error
reads 0.20 pp lower. The sign-off judges the extracted core; the schematic
with the drawn SA/SB holds the same rows there too (supply -0.78 %, least
cascode margin 0.044 V, gm and supply benches at fs_hot_low on commit
e798945).

![gm error against Iref](plots/gm_vs_iref.png)

![loop gain and phase](plots/loop_gain.png)

![start-up from both rails](plots/startup.png)
