# Design notes

Failures met while building cgm_bias, each with its cause and fix. The
figures come from the named bench, run on the schematic of the design as it
stood at that point, at the corner given.

## Trapezoidal ringing in the start-up record

The reference run's output currents sat 9 % above the operating point for
100 us and then jumped to it at the 150 us step. Consecutive time points
alternated between 5.65 and 4.74 uA: trapezoidal integration was ringing on
the clients' drain nodes, and a breakpoint reset it. Every bench now runs
with `method=gear` (set once in `[spice]` of the configuration).

## nfet_01v8 at W = 0.42 um, L = 20 um fails at ss, 0 C

The start-up bench stopped at its first time point at ss_cold only. A single
device of that size stops converging above VGS = 1.2 V in a DC sweep at
ss, 0 C; 0.5 um wide works at every corner. The small Iref sinks are now
0.5/20. The power-up benches also start from zero with `uic`, since every
supply is at 0 V at t = 0.

## VCM charged only by the slaved feed

At ss_cold the feed into VCM appeared only once VG0 had lifted the bank,
so VG0 overshot to 0.97 V while VCM was still at 0.4 V, the tail then
outran the folding sources, and the start took 22 us. A kick in cm_bias
now pulls VCM up from power-up until the slaved feed is there.

A first kick sensed the stack current and regulated VCM. It turned on and
off with the stack and, together with the clamp, built a relaxation
oscillation of VG0 with a 20 us period. The kick now senses the slaved
feed itself (a small copy of the cm_bias PMOS diode), so it switches off
once for good when the loop is up.

## Collapse clamp tripping during a normal start

The first clamp pulled VG0 down whenever the B branch fell below Iref/4. In
a normal start the slave diode lags the tail by a few us, the tail's
common-mode current starves the B branch alone, and the clamp dumped VG0
again and again. A real collapse starves both branches, so the clamp now
needs both: each folding node has a sense PMOS with its cascode's VSG, and
the clamp acts only while neither branch carries more than about Iref/3.

## Slow loop at ff_hot with Iref = 1.6 uA

The start-up rows missed at ff_hot by settling with a 5 us tail. The loop
gain is about Iref times the tail's gm/ID, so at low Iref and strong
inversion the loop crossed over at 41 kHz on the 12 pF of bank gates. The
bank unit went from 15/6 to 12/4 um, which halves the VG0 capacitance. The
loop gain now shows a shelf near 1 MHz from the common-mode path through the
slave units, and the phase margin stays above 85 degrees.

## Bench slips

The gm bench first read -200 %: its differential source was placed with the
wrong polarity, so gm came out negative. The function bench first tried to
divide by the Iref parameter inside `.control`, which ngspice does not see;
the R_ref meter now carries its own 0 V source and R is read as V over I.

## The two-branch clamp still fired in a normal start

A review of the landed design found that the "both branches starved" clamp
fired ten times in a plain power-up at tt, 1.6 uA, once the forced run's
step limit was cut from 100 ns to 5 ns: start_x8 read 3.6 % (10.7 % at
ff_hot) where the 100 ns run read 0.19 %. Gear at a 100 ns limit had damped
the clamp's 100 ns events. In a normal start the slaved sources lag the tail
(SLV carries about 1000 um2 of gate), both branches run weak for a few us,
and the clamp dumped VG0. The clamp is now a latch that needs both branches
some 0.15 V under their cascodes' turn-on and the tail drawing current, and
resets only when both carry Iref/2 again (see the design); the step limits
come from sweeps (below).

## Slaved folding sources in triode at hot, low supply

At ss, 85 C, 1.62 V, res low, 1.6 uA the old 20/20 slaved sources had 0.37 V
of VSD against 0.46 V of VDSsat, gave 86 % of I_T/2, and the branches fell
to 0.2 Iref; gm_x1 read -5.65 % and the loop read -136 degrees with the
clamp engaged at the operating point (gm and loop benches, schematic). A
sweep of every device's VDS - VDSsat over 24 crossings and both Iref ends
then found eight more groups at or under zero margin there: the Iref sinks,
the bank's tail devices, the VCM feeds. The folding sources became five
equal 32/8 units (W/L 4, gm/ID near 9) at 0.21 V of degeneration, the bank
quarters 7/3.5 under 8/1 cascodes with their own cascode bias VBNT, the VCM
feeds wide and short, and VBPC moved FA and FB down by about 30 mV. Every
group now keeps at least 50 mV (gm bench, extracted core, six corners), and
own rows hold each group at 20 mV or more.

## Model bins broke every scaled ratio

With the folding sources fixed, the branches at res-low corners still ran
at 0.42 Iref instead of 0.8 Iref. The bank's 5/2.5 quarter for the slave
carried 8.5 % less than a quarter of the 20/2.5 unit beside it at ss, 0 C,
1.62 V, res low: the two widths sit in different model bins. A 1.75/14
sink against the 7/14 unit later moved VBNT by 50 mV the same way. Every
ratio that matters is now a count of equal devices: the bank unit is four
quarters, the folding sources and their diode are five equal units, and the
pair, the VCM stack and the copy pairs use the same 8/16 fingers.

## Bank cascode bias from the slave diode arrived late

A first VBNT came from a small PMOS copy of the folding diode, so it
tracked I_T. In a power-up it arrived with SLV, several us after VG0 had
started to rise: the bank could not conduct, VG0 wound up to 0.95 V, and
when VBNT arrived the tail outgrew the sources and collapsed (tt, 1.6 uA,
plain power-up, schematic). VBNT is now an NMOS diode at Iref/2.

## VG0 wound up while VCM was low

At ss, 85 C, 1.62 V, res low the plain power-up overshot to 2.8 times the
final tail current and took 20 us to come back. VG0 had risen while VCM was
still at 0.7 V: the tail node sat at 0.05 V, the pair's current was set by
VCM and not by VG0, and the loop wound up. The old kick on VCM let go as soon
as the slaved feed flowed. It became a keeper that sources current into VCM
whenever the VCM stack carries less than about Iref/2, which holds VCM near
its level before the tail starts and through the dip when the clients' tails
turn on.

## The release sense sat on one branch only

The first latch reset on the B branch alone, through a 2/1 copy that draws
Iref/10 from FB. That Iref/10 acts like a larger FB sink, and gm x R read
+6.8 to +10 % at every corner. The reset now takes a matched copy on each
branch, in series.

## Partial collapse at 0.45 of VDD

With VG0 held at 0.45 VDD through the ramp at ss, 85 C, 1.62 V, res low,
1.6 uA, the tail started at 2.2 times its working current. The slaved
sources hit their limit (SLV at 0.22 V, the cascoded slave quarter out of
headroom), FA and FB sat 0.2 V under their working level with both branches
weak but not dead, the clamp saw no collapse until 12 us, and IOUT8 was
still 2.1 % off at 21 us (start-up bench, 10 ns and 2.5 ns limits alike).
The slave quarter lost its cascode, so SLV can fall to about 0.15 V and the
sources follow a tail of about twice its working current; the same case now
settles to 0.003 %.

## Gain margin with the smaller bank unit

With 5/2.5 bank quarters the loop's gain margin fell to 6.6 dB at
ss, 85 C, 1.98 V, res low, 2.4 uA (schematic). The common-mode shelf of the
loop gain rises to gm_T/(2 C_VG0) above SLV's and the mirror's poles, and
the shorter quarters had raised gm_T over C_VG0. The 7/3.5 quarters (same
W/L, twice the area) brought it to 12 dB. The extracted core then lost about
2 dB to the wiring on FA and FB (90 fF each against the 20 fF estimate), and
the dead-sense copies, 40/1 of gate on each folding node, were redrawn as
four 6.5/0.65 fingers, which gave back about 1 dB: at least 11.3 dB at the
six corners (loop bench, extracted core).

## Core current over 40 uA after the redesign

The redesigned circuit drew 41.3 uA at tt, 2.4 uA (idd bench, schematic).
The four bias branches of casc_bias now run at Iref/2 with their diodes
halved in width, which brought it to 36.4 uA (idd bench, schematic).

## Head resistance of the drawn resistors

The first layout drew each 232 um degeneration resistor as eight 29 um
segments. The kit's model adds its end resistance once a segment, so the
drawn units simulated 3.3 % high and the sources lost 7 mV of headroom.
The schematic now has the segments as drawn, eight of 27 um, which keeps
the units near 50 kOhm and the source margin at 53 mV.

## A probe subcircuit shorted onto the block

The first VDSsat probes in the gm bench named their inner nodes g and s
beside the ports G and S. ngspice folds case, so each controlled source
drove its own control net, and gm x R moved by up to 8 % at tt_hot_low.
The inner nodes are now gate, source and drain.

## Timestep too small at a breakpoint

A 1 ms ramp with a 40 ns step limit stopped at the ramp's end, and a 170 us
reference run with an 8 ns limit stopped at its last point, both with
"timestep too small". In a quiet stretch every step is the limit, and after
25 000 of them the run stood 3.8e-16 s short of the breakpoint; ngspice then
tried that step and failed to converge. A tighter reltol (1e-4, now set for
every bench) changed which runs failed but did not stop it. Every step limit
now leaves no event time of its deck a whole number of steps (18.5, 9.25,
92.5 and 46.25 ns).

## Step limits from sweeps

One halving of the step only catches a figure that still moves between h
and h/2: on the first design, settle_x1 read 0.19 % at every limit from
100 ns down to 20 ns and 2.6 to 4.8 % from 10 ns down. On the redesigned
circuit, sweeps at tt and ss, 85 C, 1.62 V, res low, 1.6 uA (start-up bench,
schematic) gave the same settle figures to within 1e-3 of the 1 % limit from
40 ns down to 2.5 ns for 1 us ramps with VG0 from 0, 0.45 and 1 of VDD, and
from 100 ns down to 20 ns for 1 ms ramps. The benches use 18.5 ns for 1 us
ramps and 92.5 ns for 1 ms ramps and the function and idd benches, each
with its rerun at half the step.

## Layout: DRC and LVS

Met while drawing the core (KLayout deck and Magic's full rules, netgen):
a 25 nm notch between separate implant boxes (nsdm.1, psdm.1), fixed with
one box over each group; the MB gate bar 190 nm from a dummy plate
(m1.3ab), moved to met2; the far edge of the 16 um folding fingers more
than 15 um from an n-tap (LU.3), fixed with a tap bar under the units; stray
via2 landings with no met3 (m3.6); a VSS bridge drawn inside its ring
(met1.2); an off-grid strap; and a source track that missed two FA strips,
which LVS reported as 18 PMOS against 16. On the test cell before it: corner
contacts of an n+ ring with only 60 nm of tap (licon.7), a poly contact
190 nm from p+ diffusion (licon.9, psdm.5a), a resistor row too near its
ring (psdm.1), and a met2 bus that missed a strip (LVS). Short gates
(0.15 um) with widened heads broke poly.2, so the script draws no gate
under 0.65 um.

## The core's sink row read its sources' leakage

The core's own row, the FB sink's current over the R_ref sink's, read
0.99596 at ff_hot with SLV held at VDD: about 8 nA of the folding sources'
leakage fed FA and FB. The bench now holds SLV 0.3 V above VDD.

## The crossings table named every run schematic

The first crossings table took its netlist column from signoff's
values.csv, which labels a row by its top cell. Every line read
"schematic", although each run's cells.spice held the core and R_ref as
extracted by Magic. The table now names the cells that every run of a line
took extracted, read from the runs' own netlists, and fails on a run
folder without one.

## Operating points that needed ngspice's transient fallback

In the `.ci/run` on commit 7f0ab55, 13 of the gm bench's runs (mismatch
samples at tt and one at ss_cold_low) and 3 of the supply bench's runs
found a DC point only after gmin and source stepping failed, by ngspice's
transient operating point, and signoff notes it. We reran three of them
(gm at tt, 1.6 uA, sample 4 and at ss_cold_low, sample 29; supply at
ss_hot_low, 2 uA) with the differential sweep in 0.1 mV steps, so each
point starts from its neighbour. The gm errors moved by at most 0.016 pp
and the supply changes not at all, so the fallback gives the same figures.
The latch and the integrating VG0 node probably make the Newton start hard.
We left the benches as they are.

## A schematic fault in the drawn core no longer reached the rows

The first planted fault swapped the replica pair's gates in the core's
schematic and was caught by gm_x1. Once every cgm_bias row simulated the
core extracted from its layout, the patch no longer changed what was
simulated: a run of the fault with fails = function_tt read -0.20 % at tt,
1.6 uA, the same as without it. The fault was first replaced by a missing
x8 bank unit, in a block that stays schematic. The pair fault is back, now
in the core's own configuration, where LVS finds the patched schematic and
the unchanged layout apart.

## The start-up bench's reference run at half its step

The reference power-up runs only at the bench's step limit, and the ripple
and startup_reference rows read it. We reran the start-up bench with the
step limit at 9.25 ns instead of 18.5 ns at ss_cold (rail 0) and ff_hot
(rail 1), 1.6 uA, 1 us ramp (`signoff sim ... --at step_limit=9.25n`,
extracted core). ref_gm_err_pct did not move (0.13366 % and -0.3779 %),
the ripple figures moved by at most 2.5e-8 % against a 0.1 % limit, and
settle_x8 at ff_hot moved from 0.023114 to 0.023137 %.

## The noise deck's input source had no AC value

ngspice's noise command needs an input source, and the noise deck first
named vdd, which had no AC value. ngspice warned that the source had no AC
value, aborted the first analysis with "Too many iterations without
convergence" and the second with "ac input not found", and every spectrum
was missing (tt, 2 uA, extracted core). The message reads like a
convergence failure, but the operating point was fine. vdd now carries
ac 1. We do not use the input-referred noise, so the choice of source does
not matter.

## Per-device noise from ngspice-45

The noise1 plot holds a spectrum for every device only when the noise
command is given pts_per_summary, its last argument. Without it there is
only the total. Each device's vector is its density at the output in
V/sqrt(Hz), and their powers add up to onoise_spectrum to within the ten
printed digits. Resistors are named onoise_r.PATH with the parts _thermal
and _1overf, and BSIM4 devices onoise.m.PATH with the parts .id, .1overf,
.rd, .rs, .rg, the five body resistors and the three gate currents.
`bench/noise.py` therefore takes a vector as a part when its name without
the last piece is another vector. With option KLU this ngspice stops the
analysis with an error rather than giving wrong numbers. The deck asks for
Sparse, and its log names the solver.

## Poly resistors make noise in .noise

Each res_high_po_1p41 of the kit holds two plain r elements, the head and
the body, and both make thermal noise. We checked one R_ref segment (X15 of
the extracted core) and one folding-source segment (X9) at tt, 2 uA. A unit
AC current across the whole segment gave its transfer H to IOUT1 and IOUT8,
and R came from the segment's voltage over its current at the operating
point (5114 and 6496 Ohm). The head and body noise of the segment, summed as
powers, equals 4kT/R |H|^2 at every point from 100 Hz to 100 MHz to within
3.5e-7, which is the difference in Boltzmann's constant. The kit gives these
resistors no flicker noise.

## Operating points of the compliance search

The first compliance bench swept the forced output from its working voltage
to 0 V in 2 mV steps. Every point of the sweep needed gmin stepping, and a
run took 9 minutes at tt, 2 uA (extracted core). The bench now runs separate
operating points, 40 mV apart down to the first one outside 1 %, and then
halves that step nine times, which takes about 35 s a run.

With the output forced through 1 mOhm from an ideal source and its copy pair
still on it, every forced operating point at ss_cold, 2 uA fell back to
ngspice's transient one. That read the output current 0.05 % off even at the
working voltage, and IOUT1 and IOUT8 read compliances of 0.191 and 0.198 V
where a 2 mV sweep of IOUT1 gave 0.1943 V. The copy pair is now taken off
the output and held at its working voltage, and the links to ideal sources
close to 1 Ohm. Both outputs then read 0.1943 V, and no forced point falls
back in the 18 runs over the six corners and three currents.

The bench's working point itself still falls back at ss_hot_low, 2 uA. The fallback
stops after 10 us by default, before the loop has settled, and the working
current read 0.6 % high, so the compliance came out at 0.296 V instead of
0.256 V. The bench sets the fallback to 200 us (optran), which agrees with
50 us to six digits and did not move at half its 100 ns step.

## Mismatch samples on an unsettled transient operating point

Two trial resizings of the folding sources (next note) gave mismatch samples
at +7 to +12 % in the gm bench at tt, 1.6 uA (schematic core, 30 samples),
far outside the rest. Each of them was a sample whose operating point had
failed and fallen back to ngspice's transient one, which stops at 10 us by
default, before the loop has settled. With `optran 1 1 1 100n 200u 0` ahead
of the operating point the same samples landed among the others. The gm,
supply and model decks now set it. On the present design the x1 sigma at
tt, 1.6 uA (30 samples, extracted core, `signoff sim` of the gm bench on the
tree with this change) moved only from 1.557 % (the `.ci/run` on 7f0ab55) to
1.548 %, since its fallbacks had happened to settle.

## Attempts at the stretch sigma

The model bench at tt, 1.6 uA gives a sigma of 1.61 % for the x1 gm error,
led by the folding sources (1.15 %), then the pair's offset (0.92 %), the
bank (0.40 %) and R_ref against the client's resistor (0.30 %). The folding
sources are therefore the place to try. The attempts below were run on the
schematic core only, in a copy of the tree, and none was built.

1. Each folding unit as four 16/8 fingers instead of two, twice the area at
   twice the W/L. The model gave 1.46 %. The transistors gave 3.74 % over
   30 samples, with five samples on the unsettled fallback above; it was not
   rerun after that fix.
2. Each folding finger 22.6/11.3 instead of 16/8, twice the area at the same
   W/L. The model gave 1.42 %, and the transistors 1.13 % over 30 samples
   (fallback fixed) against 1.25 % for the present design on the same seeds.
   The loop gain margin at ff_hot, 2.4 uA fell from 12.84 to 11.58 dB on the
   schematic, because the larger drains load FA and FB. The extracted core
   now has 11.3 dB, so this would leave about 10 dB against the 10 dB row.
   The wider fingers also do not fit the 17.1 um pitch of the resistor
   columns under them.

3. A larger Vd from scaled sinks, taken from the model's budget after the
   folding units' degeneration was cut: at tt, 1.6 uA the folding units
   (1.36 %) and the pair's offset (0.92 %) both fall as 1/Vd. The R_ref
   sink and the FB sink each became three 7/14 units in parallel over one
   (1.5 Iref, Vd 32.3 to 48.0 mV at tt), their cascodes 4.5/1, and
   cm_bias's Iref feed 24/1 to replace the larger current that the R_ref
   sink draws from VCM. On the schematic core (`signoff sim` of each bench
   in a copy of the tree on commit d7879e7) the model's sigma fell from
   1.76 to 1.23 %, and the transistors' from 1.53 to 1.12 % over 100
   samples (1.25 to 0.75 % over 30 on the same draws, 1.11 % over 30 in
   the row's own netlist order). gm_x1 at ss_cold, 2.4 uA rose from +1.03
   to +2.86 %, the cascodes' currents fell from 0.86 to 1.04 Iref to 0.62
   to 0.81 Iref (the clamp's reset margin from about 2x to 1.5x), the core
   current at tt, 2.4 uA rose from 37.4 to 38.5 uA against 40, and the gain
   margin at ff_hot, 2.4 uA fell from 13.0 to 12.6 dB. The headroom and
   supply rows at fs_hot_low held (least 0.052 V, -0.69 %). The start-up,
   function and compliance benches and three project corners were not run.
   1.5 Iref with 2 Iref sinks (k = 2) read +5.56 % at ss_cold, 2.4 uA and
   fails gm_x1.

The third attempt meets the stretch row on the schematic, but it was not
built. It buys sigma at tt with the margin of the systematic error where
that is largest: at ss_cold, 2.4 uA the model's sigma of about 1.24 %
would become about 0.93 %, and the share of parts beyond +5 % there would
grow from about 3.2 sigma (under 0.1 %) to about 2.3 sigma (about 1 %).
The sinks will be reworked anyway for the programmable R_ref, where Vd
follows the code, and the right Vd is chosen there. The row stays a missed
stretch row. Two more findings from these runs:

- Adding devices moves every later device's mismatch draw, because ngspice
  draws in netlist order, so "the same seeds" gave uncorrelated samples
  (correlation 0.002) until the new units were put at the end of the
  subcircuit (0.85 to 0.89). Compare designs with the added devices last.
- 30 samples read the present design's sigma as 1.25 % where 100 read
  1.53 % (schematic core, tt, 1.6 uA); a 30-sample sigma is known to about
  13 %, so the stretch row is decided by its draw as much as by the design.

## The model's current balance at the hot, low-supply corners

The first model bench took the finite-gain term as the summer's small-signal
output conductance at VG0 times V_VG0 - V_MB. Its balance row
(kcl_residual_pct, limit 0.05 %) then read up to 0.29 % at ss_hot_low and
0.08 % at tt_hot_low (model bench, extracted core). Two causes showed up.
The operating point at the signoff's reltol of 1e-4 left VG0 up to 0.5 mV
off balance, worth 5 nA at the summer, and the summer's conductance bends
over the 0.12 V between V_MB and V_VG0 at those corners. The model's decks
now solve at reltol 1e-6, and the bench reads every group's current twice,
with the summer output at V_MB and at V_VG0, so the finite-gain term is the
difference of the two. The balance then read within 0.00023 % everywhere.

## The schematic core's R_ref instance

The model bench first read only kit devices from cgm_core, which is right
for the extracted core, where R_ref is flattened. On the schematic core it
stopped at the instance of rref. The reader now opens that instance into
its segments under the names ngspice gives them.

## The first FB sink fault shorted in the layout

The FB sink fault was first drawn 7.2 um wide instead of 7 um, with the
row's implant widened to match. LVS then found 37 nets in the layout
against 40 in the schematic (MB, NI1 and NR1 among the unmatched ones) and
extra gates and drains on VSS, so the wider diffusion had joined nets in
the tightly packed row, and the fault would have been caught by LVS for
the wrong reason. The fault now draws the two fingers 13.6 um long,
which moves nothing outside their own islands, and LVS matches.

## A negative headroom read as a margin

The gm bench gathered each group's VDS - VDSsat with ngspice's
`compose NAME values $&a $&b`. The value list is parsed as an expression, so
a negative entry is subtracted from the one before it: cascodes of 0.130 and
-0.012 V read 0.118 V. At fs, 85 C, 1.62 V, res low, 2.4 uA the B cascode
had -0.012 V and the row printed 0.117 V (gm bench, extracted core). Each
group is now a vector filled by index, whose entries start at -1 V so that a
member that fails to evaluate fails its row, and tests/test_gm_deck.py runs
the deck's own lines on values with a known least one.

## The drawn pair's stress and well context

The first layout put the pair's four fingers on one diffusion, A at its ends
(SA/SB 0.29/49.16 um) and B inside (16.58/32.87 um). With those SA/SB on the
schematic devices, the kit's stress terms move gm_x1 by +1.42 to +2.51 pp
(gm bench, tt, ss_cold and ff_hot). One A finger also sat 3.4 um from the
folding sources' n-well and the other fingers 8.8 to 20.8 um, which no model
shows. The pair is now two islands, A|B and B|A, with every finger at
0.29/16.58 um, 12 um from every well, and every other matched group has
equal ends, well distances and metal on its two sides. The schematic carries
the drawn sa/sb, and the matching bench reads both from the GDS. Magic's
extraction writes no SA/SB, so the extracted runs still carry no stress;
signoff/pending keeps that as a 'tool:' row.

## The core's sink bench held its neighbours with ideal sources

bench/cgm_core_sinks.spice held TAIL, VCM, SLV, VBPC, VBP, CMS, VG0 and the
bias nets with voltage sources. The bench is now written by bench/sinks.py
around the real casc_bias, cm_bias and out_bank, and reads each sink on its
own cascode's drain current.

## The start-up record at t = 0

The start-up plot showed IOUT1 near 18 uA at t = 0, before the supply rose.
The forcing switch's gate drives stepped to their levels at t = 0 and kicked
VG0 through the gates' capacitance for about 1 ps. They now ramp with the
supply, as a driver's would.

## The supply row and the B cascode at fs, 85 C, 1.62 V

At fs, 85 C, 1.62 V, res and cap low, 2.4 uA the supply row read -1.48 %
(limit 1 %) and the B cascode -0.012 V of VDS - VDSsat (supply and gm
benches, extracted core). The pair had 0.107 V of margin, so its gm moved
with VDD. VBPC's lvt diode runs at Iref/2 in strong inversion, so FA fell
0.1 V from 1.6 to 2.4 uA, while the folding sources, fed by I_T and a little
Iref, needed only about 0.05 V more. The sources at 1.6 uA and the B cascode
at 2.4 uA (drain on the summer mirror's diode at 2 Iref) left no level of
VBPC that served both.

Three changes to VBPC's diode were tried before the fix.

- VBPC tied to SLV. The gm bench's operating point at tt, 85 C, 1.62 V,
  1.6 uA then found a second state, I_T 42.8 uA with the pair in triode.
- A standard-Vt pfet_01v8 diode (6/1) for a flatter Iref slope. Its
  threshold does not track the lvt cascodes, and the folding sources fell
  to -0.067 V at ss, 85 C, 1.62 V, 2.4 uA.
- Part of the diode's current from a slave of the tail (VG0). With half
  the current from the tail, fs read -0.79 % and the B cascode +0.045 V,
  but at fs, 1.6 uA the operating point landed at I_T 42 uA. With a third
  from the tail, VG0 released from VDD at ff_hot, 1.6 uA settled 85.9 %
  off 20 us after the ramp (start-up bench, against 0.02 % before). The
  share lowers VBPC as I_T rises, which feeds the high-current state.

The fix takes room from the folding units' degeneration instead. Each
unit's eight segments are 20 um instead of 27 um (37 instead of
50 kOhm, 0.15 instead of 0.21 V), and VBPC's diode is 0.5/4 instead of
0.5/5. At fs, 85 C, 1.62 V the supply row reads -0.58 % at 2.4 uA, the B
cascode 0.058 V, the pair 0.182 V and the sources 0.051 V at 1.6 uA (gm
and supply benches, extracted core); the schematic, which carries the drawn
SA/SB, reads -0.78 %, 0.044 V, 0.153 V and 0.078 V (commit e798945). The x1 gm sigma at tt, 1.6 uA went
from 1.17 to 1.24 % on the schematic (30 samples, same seeds) for the
smaller degeneration.

## The VCM feeds at fs

headroom_feeds read 0.0187 V at fs, 85 C, 1.62 V, res low, 1.6 uA against
its 0.02 V (gm bench, extracted core), with VDD - VCM at 0.157 V: the fs
NMOS puts VCM highest and its PMOS the feeds' VDSsat too. The slaved feed is
now 32/1 and 64/1 instead of 16/1 and 32/1, and the Iref feed, a 16/1
copy of a local 4/1 diode at Iref/4 instead of an 8/1 copy of VBP, has half
the density. The feeds keep 0.046 V there.

## R_ref's segments told apart by length

The model and sink benches sorted the core's resistors by length, R_ref's
21 um segments under 24 um and the folding units' 27 um ones over it. The
20 um folding segments then read as R_ref, and the sink bench stopped with
"the core lacks source_segment". The benches now sort them by their body,
R_ref's p+ ring on VSS and the folding units' n+ ring on VDD, and fail on
any other.

## Documents that drifted from the circuit

The datasheet gave 67 kOhm/N for the client loads, where the fixture's are
48 kOhm (0.2488 V at 5.188 uA a side); it now takes the value from the gm
bench's run. The VBPC comment put FA 0.55 to 0.6 V under VDD, where the gm
bench read 0.463 to 0.655 V (0.689 V at fs); it now quotes the gm bench.
The layout script's docstrings gave the dead-sense fingers as 5/0.5, where
the netlist has 6.5/0.65, and placed the IREF trunk at a fixed offset from
the slave's gate, 1.06 um from xf3's gate; the trunk now takes the next
column of the clamp's trunk pitch. Metal over the matched gates also
differed between the sides (A 5 crossings against B 6, the R_ref sink 6
against the FB sink 7); the matching bench now reads no difference.

## The model restated the closed loop

The first model bench took its curvature, copy and load terms from pairs
biased at the closed loop's own operating point, so the three telescoped to
the copy pair's gm as the closed loop measured it. No slip in them could
show in model_agreement: with g_small taken 10 % high, curvature read
+10.4 %, copy -9.05 %, and the agreement still +0.94 pp (tt, 1.6 uA). The
model now solves its own balance from block runs that take nothing from the
closed loop (see the error model in the design notes), and a planted slip
in the chord (taken over Vd/2) reads -50.2 pp at tt, 1.6 uA. The same
g_small-high case on the new model reads curvature +10.38 %, copy -9.06 %
and an agreement of +0.94 pp (`signoff sim` of the model bench at tt,
1.6 uA, extracted core, in a copy with the slip): g_small still only
divides the curvature term from the copy term, and no agreement row can
see it.

## The model's loop gain without the pair's drains

The first block version drove the summer's inputs from ideal current sinks
and took its output conductance from them alone. It put the loop's DC gain
at 65.6 dB at tt, 1.6 uA, where the Tian probe reads 63.1 dB. The
folding sources are degenerated, so the pair's own drain conductance is
most of what loads FA, and with ideal sinks in its place FA followed VG0
more than it does in the loop. A copy of the pair with its drains where the
summer holds them 10 mV up now adds its share, and the model reads 63.2 dB.
The same share joins the loop term, which grew from 0.174 to 0.206 % at
fs_hot_low, 1.6 uA, while curvature fell by as much.

## A model slip that the balance cannot solve

The first planted slip drove the model's replica at half of Vd. Its pair
then cannot give I_FB anywhere in the bank's sweep (up to about 40 uA of
tail current at tt), so the bench stopped with an unbracketed balance. That
fails the row too, but by a crash rather than a figure, so the planted
slip is the chord taken over half of Vd instead, which gives a number.

## The R range plan's folding slave

The plan for RSEL switched the replica from half a unit to four units and
the bank's tail with it, but kept the folding diode's slave at one quarter
of a bank unit. The folding sources then follow one unit's current while
the pair takes u units' worth, so in the review's schematic emulation the
branches starved at code 11 (0.16 uA at tt, 1.6 uA, the clamp set, gm
-10.7 %) and code 00 read +29 % at 137 uA. The slave must switch with the
tail's quarters. Nothing was built.

## Code 00 at 100 uS a unit

With the slave repaired, the review's emulation of code 00 still read
+10.5 % at ff_hot, 1.6 uA (105 uA a unit, the folding sources and the VCM
feed out of saturation), moved 6.1 pp over the supply range at fs_hot_low,
and settled into a second state at about twice the unit current in 2 of
30 mismatch samples at tt. A 16/16 unit at 100 uS runs at gm/ID 4.4, so
the core needs four times today's current within the same 1.62 V. Code 00
stays open; this is its first attempt.

## The R range's next design in emulation

Four failures came up while the next R range design was emulated for codes
10 and 11 (schematic copies, nothing built):

- A pfet_01v8 1/0.5 drain switch with its body at VDD had too little gate
  drive with FA 1.1 V above ground, and starved its finger (+52 % at
  ss_cold, 2.4 uA, -87 % at fs_hot_low). A pfet_01v8_lvt 4/0.35 fixed it.
- Code 11 took 22.9 us to settle after a start from VDD, because VCM
  overshot to 1.7 V and discharged through a stack sized for one unit, and
  the clamp's pull-down was sized for one unit too. Both following the tail
  brought it to 15.8 us.
- Iref/4 sink stacks of 1.75/14 ran 15 % short of a quarter of the 7/14
  unit (narrow-width effect), which lowered Vd and raised sigma at code 01
  from 1.31 to 1.50 % on the same draws. 2.0/14 lands within 1 %.
- A 0.5/26.67 nfet has no model: the kit's nfet bins end at L = 20 um, so
  long devices are built as series stacks.

## The R range as built

Five failures came up while the R range was built (signoff sim runs on
the extracted core with the other blocks schematic, commits between
f5b40a5 and 25e554d):

- Gain margin at codes 10 and 11: 8.4 and 7.2 dB at fs_hot_low, 1.6 uA,
  against 10 dB. The loop gain's common-mode shelf goes as gm_T/(2 C_VG0);
  the tail's gm grew with u but VG0's capacitance hardly did. Switched
  plates on VG0 (about 6 pF at codes 10 and 11, 4 pF more at code 11) give
  12.2 and 11.7 dB.
- Headroom and curvature at code 11 with every Iref copy at 0.75 Iref: the
  tail's and the summer's NMOS cascodes kept 0.0137 and 0.0116 V at
  sf_hot_high, 2.4 uA, and gm read +3.64 % at ss_cold, 2.4 uA. A second
  third of the input diode at code 11 (0.6 Iref) lowers VBNT, VBNC and Vd
  together: 0.048 V, 0.049 V and +2.0 %.
- The gm bench's VDSsat probes named FA, FB and GB inside the core
  (xdut.xsplit.xcore.FA). Once they became the core's ports those names
  were new, unconnected nodes, and the operating point failed with a
  singular matrix at GB. The probes now name the nets one level up.
- The model bench sorts every noise source by its instance path and failed
  on the range's devices ("no noise source holds xdut.xsplit.xrange.xca1").
  They are now their own source, "range".
- The pins' 0.42/20 pull-downs fall in an nfet_01v8 bin whose Pclm is
  negative at ss, 0 C; ngspice stops at the first time point (timestep too
  small). 0.5/20, as the clamp's senses already use, runs.

## Code 01 slower with the R range

With the R range in, the whole run's code 01 figures stay inside their
limits but two move the wrong way against commit 479a9bb: the least phase
margin from 96.8 to 92.5 deg (ss_cold, 2.4 uA) and the worst start-up
error from 0.028 to 0.37 % (ss_hot_low, 1.6 uA, VG0 released from VDD).
A startup run at that corner with the VG0 capacitors taken out reads
0.057 % (settled in 17.1 us against 18.6 us): the capacitors' channel side
is held at VG0 while off, which still leaves their depletion capacitance on
VG0, and VG0 takes longer to come down from the supply. Left floating
instead, the plates load VG0 only through a junction in series; that was
dropped while a fatal model bin elsewhere stopped ngspice at ss_cold. The
plates now switch at their gates (see "Start from VDD under mismatch").

## Start from VDD under mismatch

The start-up rows under mismatch started VG0 from 0 only, where every
sample settles. From VDD, with 30 samples a corner at 1.6 uA and a 1 us
ramp, 9 of 60 samples at code 01 (ff_hot and ss_hot_low) were still more
than 1 % off 20 us after the ramp, the worst by 4.17 % (ss_hot_low, seed
18), and 14 of 30 at code 11 (sf_hot_high), the worst by 1.77 % (startup
bench on commit 3342a1c with the rows start_vdd_mismatch and
range_start_vdd_mismatch added, extracted core). The same seeds failed at
both code 01 corners.

Cause: without mismatch the start from VDD already took 18.5 us at ff_hot.
It waits for the bias nets and VCM, then for the collapse clamp's latch,
whose 1/2.5 feed set it with Iref/20 about 3 us after FA and FB fell
under 0.9 V, and last for the loop to creep back from the clamp's release, where
its restoring current is only 0.1 to 0.2 uA. Mismatch moved the latch's
set time (the feed runs in weak inversion) and the creep (a few percent of
difference between the A and B folding units' response to the tail eats
the restoring current). At code 01 the five VG0 plates of the R range,
held off with their gates on VG0, added their depletion capacitance to
VG0.

Three attempts, each on the failing seeds (copies of the bench's deck
with the same draws):

1. The plates' gates on the bank's switched gate nets VG2 and VG3 alone:
   seed 18 at ff_hot read 0.61 % instead of 3.03 %, and settled 1.8 us
   sooner. Not enough alone.
2. The plates on their own switched gate nets and the latch's feed at
   4/2.5 (Iref/5): every sample of the three rows within 1 %, the worst
   0.23 % (ss_hot_low, seed 14, 17.6 us) at code 01 and 0.21 % (seed 12,
   18.0 us) at code 11 (startup bench, extracted core). Built.
3. On top of 2, the bank cascodes' bias VBNT fed at twice the current, so
   that the tail turns on sooner: at ss_hot_low, seed 20 (schematic core)
   FA and FB stopped between 0.94 and 1.0 V with both branches under
   0.5 uA, which the dead senses do not read as dead, and VG0 crept down
   for 53 us with the latch never set. Dropped. This is the small pull-back
   that signoff/pending lists.

A faster latch does not set in a normal power-up: CL peaked at 0.033 to
0.11 V in the reference runs at all eight corners, 1.6 and 2.4 uA, codes
01 and 11 (schematic core). The larger feed adds Iref/5 - Iref/20 to the
core current, since it flows through the dead senses' pull-downs in
operation: idd_core reads 37.63 uA at tt, 2.4 uA against 37.5 uA. The gain
margin at code 01, which the plates' depletion capacitance had raised,
falls to 11.07 dB (fs_hot_low, 2 uA) from 12.4 dB.

The `.ci/run` on commit c786ab0 reads the same worst figures on the three
rows, 0.23 % (ss_hot_low, sample 14) and 0.21 % (sf_hot_high, sample 12),
with step checks at or under 0.005, and 0.0097 % at worst for the start
from VDD without mismatch (fs_hot_low, 2.4 uA).
The output noise of IOUT1 from 1 kHz to 10 MHz is back at its figures
before the R range, 0.18 % typical and 0.197 % at most (model bench, same
run), against 0.17 and 0.186 % with the plates on VG0 (commit cd6b23f).
Its spot noise at 1 kHz is unchanged (60.4 pA/rtHz at tt, 2 uA) and at
1 MHz rises from 4.96 to 5.39 pA/rtHz, so the plates had filtered only the
high end, which we read as their capacitance on VG0.

The rows' corners were the slowest of the sign-off corners before the fix;
at the crossings other corners are slower. A start from VDD at 1.6 uA with
a 1 us ramp at all 40 crossings, codes 01 and 11 (startup bench on commit
c786ab0 with the crossings as corners, extracted core, no mismatch), holds
everywhere: at worst 0.012 % at code 01 (ss, 85 C, 1.98 V, res low, 15.7
us to 1 %) and 0.074 % at code 11 (sf, 0 C, 1.62 V, res high, 16.7 us).
Thirty mismatch samples at each of those two crossings read 0.58 % at
worst at code 01 (sample 14, back within 1 % 19.1 us after the ramp) and
0.39 % at code 11 (sample 12, 18.4 us), with step checks at or under 0.02.
Both hold, but with less margin than the rows in CI show (0.23 and 0.21 %),
and CI runs neither crossing: `signoff/pending` lists it.

## Start from VDD resting on the clamp's latch

A start from VDD at fs_hot_low, 1.6 uA, code 01, finished in time only if
the collapse clamp's latch set on the way down. In a mismatch sample whose
latch sets late, FA and FB passed under its set level for less time than
the set takes, and IOUT1 was still 165 % off 20 us after a 1 us ramp. Our
own samples never drew such a latch. With the clamp held off (a bench
switch, `clamp=0`, ties CLD to VSS) the same start read 185 % at 20 us and
took 30.6 us (startup bench, schematic, commit 61cafb0).

Cause: past about 2.5 times its working current the tail outruns the
folding sources. The slave SLV collapses, both branches starve, both
cascodes all but cut off, and the summer's own restoring current is only
the difference of two nearly dead branches. A DC sweep of VG0 with the
summer output tied to it and the latch held reset (fs_hot_low, 1.6 uA,
schematic) reads 0.09 uA at VG0 = 0.85 V and under 0.3 uA from 0.72 to
0.92 V. From VDD, VG0 falls fast to about 1 V (through xca, backwards) and
then creeps through that range unless the latch sets.

Three attempts (schematic unless said; each design was reviewed by a helper
first, and the first review's findings led to the third):

1. A constant bleed of Iref/4 from VG0, with a twin sink on FB so that the
   balance iA - iB = Iref holds. The B cascode then carries Iref/4 less than
   A, FB sits 5 mV off FA and gm x R moved by -0.4 to -1 %; with xcb
   narrowed to 7.5/1 the error came back within 0.3 pp, but the start with
   the clamp held off still read 2.08 % (fs_hot_low) and 2.78 %
   (tt_hot_low) at 20 us. The review found the quarter-width sinks in
   another model bin, at 0.21 Iref.
2. The same at Iref/2, built from four 7/14 units in series, with the twin
   on FB (cascodes as 2 x 5/1 and 5/1) or on MB (cascodes unchanged): the
   start with the clamp held off read 0.10 and 0.52 % at fs_hot_low. But the
   mirror then carries nothing in the zero state, so every normal start
   overshot by 40 % and took 15.4 to 18.6 us instead of 10.5 to 10.8 us,
   and the code 01 gain margin fell by 0.4 to 0.7 dB. Dropped.
3. A bleed that acts only once SLV has collapsed (commit a68e91f, since
   reverted). xbs, a 16/1 lvt PMOS from VG0 with its gate on SLV, passes
   about 1.5 Iref from a sink (2 x 5.25/7 on IREF) out of VG0. At rest it is held off by its
   threshold, since VG0 sits at most 0.08 V over SLV (ss, 0 C, 1.62 V). A
   4/1 with its body on its source turned on 20 mV sooner but leaked up to
   1.04 nA at rest (fs_hot_low, 2.4 uA, where the lvt threshold is 0.16 V),
   worth about 0.04 pp of gm x R; 2/2 leaked 0.24 nA. With the body on VDD
   the threshold rises by about 0.23 V, and 16/1 buys back the turn-on:
   the leakage at rest is under 10 pA at every project corner tried
   (closed-loop operating point, fs_hot_low, tt_hot_low, ss_hot_low and
   ss_cold_low, 2.4 uA), and the DC sweep above now reads 0.63 uA at
   0.76 V and at least 2.37 uA from 0.78 to 0.92 V, with its zero crossing
   where it was. A body on VDD also keeps the switch's drain junction
   reverse biased; on its source, the floating
   sink node coupled up to 0.55 V during the ramp and forward biased it
   onto VG0 (second review).

On the extracted core of commit a68e91f (startup bench, 1.6 uA, 1 us
ramp, code 01) the start from VDD with the clamp held off read 0.0063 % at
20 us at fs_hot_low (within 1 % at 13.2 us), 0.010 % at tt_hot_low (15.4
us) and 0.020 % at ss_hot_low (16.2 us), and 30 mismatch samples of it at
fs_hot_low 0.0091 % at worst. Its gain margin (11.08 dB) and core current
(37.63 uA) stayed as they were (loop and idd benches in its `.ci/run`). But
the bleed does not cover the hot, high-supply corner. At ff_hot (1.98 V)
SLV recovers once VG0 is under about 0.78 V, with the tail still at three
times its working current, and the summer alone brings the rest in over
about 14 us. In that `.ci/run`, sample 11 of start_vdd_mismatch at ff_hot
read 2.85 % at 20 us (step check inf) and sample 16 read 0.39 %, where the
design without the bleed holds all 30 (0.23 % at worst over its rows). A
rerun of sample 11 at the full step set the latch briefly near 7 us and
settled by 18 us, and with the clamp held off it read 9.8 % at 20 us: the
outcome is again a race with the latch, which the bleed, pulling VG0 down
early, may make shorter. At
codes 10 and 11 the bleed also let go too soon (with the clamp held off
0.047 and 8.29 % at code 10, 247 and 413 % at code 11, fs_hot_low and
tt_hot_low). We stopped that `.ci/run` once the failing row was read and
reverted the circuit, keeping the bench switch and the rows. The `.ci/run`
on commit c9dff46, the reverted circuit with those rows, ends SIGNOFF OPEN:
start_vdd_unclamped misses at 209 and 217 %, on the pending list, and the
start from VDD under mismatch holds at all four corners, 0.26 % at worst
(fs_hot_low, sample 14), step check 0.0045 at worst.

What the fix needs: a restoring force over the whole range from about 1.1
to 3 times the working tail at every corner and code, with no threshold
that moves with the supply. At ff_hot, 1.6 uA, the DC sweep above (latch
held reset, schematic, commit b51e024) reads at most 0.32 uA, at VG0 = 0.70 V
with the tail at 2.1 times its working current, 0.13 uA at 0.80 V and under
0.03 uA from 0.86 V (4.2 times), while FA and FB stay within 0.35 V of
their working level up to 0.90 V and SLV collapses only from about 0.8 V.
The summer's own pull-back there is weak even with healthy branches at
ff_hot (FA and FB within 0.1 V of their working level from 10 us on in the
rerun above), so the next place to look is the large-signal gain of the
summer itself, as the second review's alternatives (a code-scaled slave as
the sense, legs on VG2 and VG3) cover only part of it.

A fourth attempt looked at where the pull-back goes. DC sweeps of VG0 with
0 V sources at xca and xcb (latch held reset, schematic, commit cc84a46,
1.6 uA, code 01) show that both cascode currents fall together from about
1.6 times the working tail on, as the slaved sources run out of headroom.
The A cascode drops under half its working current at VG0 = 0.76 V
(ff_hot), 0.78 V (tt_hot_low), 0.80 V (ss_hot_low) and 0.82 V
(fs_hot_low), which is where the pull-back falls under 0.2 uA. Past about
0.86 to 1.04 V xca conducts backwards and pulls VG0 down hard again, so
the band that crept is the one between.

4. The starve bleed (built): A's healthy sense RA, already there for the
   latch's reset, gates a second pull-down leg like the clamp's (xsn and
   xsp make STARVE, xk5 over xk6, one more leg for each added tail unit in
   cgm_range). With the latch held off (startup bench, 1.6 uA, 1 us ramp,
   schematic) the start from VDD read 0.0028 % at 20 us at fs_hot_low,
   0.00075 % at tt_hot_low and 0.00093 % at ff_hot at code 01, within
   0.0038 % at code 10, and at code 11 0.26 % (fs_hot_low, 18.4 us to 1 %)
   with the core's leg alone, against 0.0077 % (14.4 us) with the range's
   legs. Raising the sense's trip instead (xra and xrb 2/1.2) read 0.23 %
   at code 11 and was dropped. On the extracted core the rows
   start_vdd_unclamped read 0.0078 % (fs_hot_low) and 0.011 % (tt_hot_low)
   at code 01 and 0.017 and 0.0014 % at code 11, within 1 % by 13.4 to
   15.1 us, and 30 mismatch samples of the start from VDD with the latch
   working at ff_hot read 0.017 % at worst (step check 0.0014), where the
   design before read 0.23 % and attempt 3 read 2.85 %.

A fresh helper reviewed the bleed on the schematic before it was drawn.
It found no sample or corner with STARVE high at rest (48 sweeps over
eight corners, 1.6 and 2.4 uA, all codes, and ten mismatch samples), and
a leakage under 13 pA. The sense trips with the A cascode at 0.16 to 0.39
Iref, not the Iref/2 that its sizes suggest, and at rest the cascode
carries at least 2.0 times that (sf_hot_high, 2.4 uA). The row
starve_at_rest now reads STARVE there under mismatch at codes 01 and 10
(30 samples each, extracted core, 4.2 mV at worst). STARVE goes high for
about 0.2 us during a start from 0 while the sources catch up, once with
VG0 below its working point, which cost nothing in the runs (starts from
0 within 0.04 us of the design before). The loop margins moved by at most
0.04 dB, and idd at tt, 2.4 uA read 37.87 uA against 40. A PMOS from VG0
with its gate on RA would draw nothing at rest, but it would need VG0 well
over its threshold, which moves with the supply and the body, and was not
tried.

Drawing it met two failures. The clamp's p+ ring, longer by the three
NMOS, overlapped the folding units' n+ ring, so the clamp moved 7.8 um to
the left and the core is 362.11 um wide instead of 354.31 um. And the
first draw shorted VBP to STARVE, because xsp's drain dropped to its
track across the met1 that joins its gate to xkp1's; xsp now has its
source on the left.

The `.ci/run` on commit 5078576 (57 min 7 s, clean clone, empty HOME)
reads start_vdd_unclamped at 0.017 % at worst (fs_hot_low, code 11), the
start from VDD under mismatch at 0.046 % at code 01 (ss_hot_low, sample 18;
0.26 % before) and 0.089 % at code 11 (sf_hot_high; 0.21 % before), and
starve_at_rest at 4.2 mV, and it catches the planted fault
starve_leg_on_cld. The least gain margin moved from 11.07 to 11.05 dB and
idd at tt, 2.4 uA from 37.63 to 37.77 uA.

At all 40 crossings, codes 01 and 11, the start from VDD with the latch
held off (startup bench with the crossings as corners, commit 47aa015,
extracted core, 1.6 uA, 1 us ramp, no mismatch) reads 0.013 % at worst at
code 01 (ff, 85 C, 1.62 V, res low) and 0.062 % at code 11 (sf, 0 C,
1.62 V, res high). Every start is within 1 % by 15.2 us (code 11, sf,
85 C, 1.62 V, res high), and the step checks are at or under 0.0019.
Mismatch at the crossings was not run on this design.

## An outlier of the x1 gm error at ss_cold_low

The same `.ci/run` failed one row, our own gm_x1_ss_cold_low_samples, which
holds every one of 30 samples at ss_cold_low, 1.6 uA within ±5 %: samples
13 and 5 read -6.57 and -5.19 %. The bleed's devices changed the netlist,
and with it every sample's draw (sample 13 read -2.87 % before, and reads
-5.57 % at tt, 1.6 uA now). The nominal error is -0.334 % before and after,
the sigma 1.96 and 1.99 %, and both samples have every headroom positive,
so no device left its region; a sample 2.5 sigma out is the spread that
stretch_sigma already carries. The row stays, and `signoff/pending` lists
it.

## CI time near its 30 minutes

With the model rebuilt on block runs, `.ci/run` takes 29 min 7 s,
29 min 18 s and 29 min 54 s on 8 cores (commits 479a9bb, aa86949 and
7d09745, the same values each time), against 24 min 54 s before. The faults take 284 to 305 s instead of 127 s, because two planted
faults now rerun the model bench at all 24 points. Within the model bench
the noise run is the slowest part at sf_hot_high and at ss_cold, 1.6 uA
(about 31 s against 2 to 7 s elsewhere): its operating point fails Newton,
gmin and source stepping and falls back to a 200 us transient, once for the
op and again inside each of the two noise analyses. A nodeset at the
model's own VG0 and VCM did not help. The R range will add benches, so the
next change to CI has to win this time back first.

## The R range's fingers drawn in the core

Moving the range's twelve replica fingers from cgm_range into the core's
replica row met these failures, each fixed before the commit:

- The model bench stopped with "the block summer touches tail": the new
  fingers belong to no group, so they fell into the summer block, which may
  not touch TAIL. They are now the group range_fingers, which no block holds,
  since they are off at code 01 where the blocks run.
- DRC found the VCM line along the A heads 80 nm from the TAIL lane in met3
  (0.3 um). The lanes under the row moved 300 nm down.
- VC3's via stack then sat 100 nm from the share's IREF line in met1, so the
  row now stands 14 um over the well edge instead of 13.6 um.
- The via stacks on the row's two end strips came 185 nm from the dummies'
  plates, which are wide metal and need 0.28 um. Those two stacks now start
  at the strip's inner edge.
- Magic's nwell.4 check flagged the 200 um of well shelf right of the units
  as holding no tap, although it abuts the units' well. An li-only n-tap bar
  now runs along it, started at the units' ring tap, because a gap of 0.23 um
  between the two nsdm layers broke nsdm.1 (0.38 um).
- The planted fault pair_finger_at_end no longer applied, since the row is
  drawn by a new function, and pair_gates_swapped applied only with fuzz.
  Both were regenerated with their first comment lines; the first still
  reads 16.29 um on pair_sa_sb with LVS matching.

## CI time with the R range

The R range adds 48 gm, supply and loop runs, 180 mismatch samples, six
idd runs, four start-ups, six code changes and eight held pins to CI, and
about 130 devices to every run, most of them off at code 01. Before adding
them we doubled the start-up bench's step limits (37 and 185 ns, the
figures now from the runs at 18.5 and 92.5 ns, the old full step); the
step ratios stay at or under 0.091, and a start-up run there takes half
the time points (14 900 against 29 100 at tt, 2 uA, 1 us ramp). The added
devices cost about 38 % more time per Newton iteration, so a start-up run
takes about 20 % less than before, not half.

On this machine the whole `.ci/run` took 80 min 44 s (commit 1445ad0,
which failed only on the model bench, whose noise run did not know the
benches' new pin drivers) and commit cd6b23f took 81 min 32 s. The 154 start-up runs take
about 40 minutes of that on 8 cores, the gm bench's 342 runs about 10, the
faults 7. This is far over the 30 minutes that CI aims at. We did not run
the whole CI of the commit before the R range on this machine, so how much
of the gap is the machine is not known: one start-up run of commit f5b40a5
(tt, 2 uA, 1 us ramp, one thread) took 87 s beside two other jobs and
194 s beside a running CI, and 144 such runs on 8 cores at the second rate
would take 58 minutes alone. Either way the start-up bench is the place to
win time: its three transients a run share nothing between the six rail
and ramp cases of a corner, and the VG0 capacitors' fix (float them while
off) should give back some of the per-iteration cost.

The `.ci/run` on commit c786ab0, with the starts from VDD under mismatch
and the plates switched at their gates, took 134 min 3 s on this machine.
Its start-up bench ran 248 runs in about 503 run-minutes (63 minutes on 8
cores), 175 of them in the 90 starts from VDD under mismatch. The faults
took 23 minutes against 7, and the compliance bench 106 run-minutes: with
the plate switches and the latch's larger feed, the closed loop's
operating point fails gmin and source stepping at more points and falls
back to the 200 us transient. At tt_hot_low, 2 uA (copies of the model
bench's closed-loop deck, extracted core, one thread each beside other
jobs) the closed-loop run took 36 s with two transient fallbacks; with the
five plates and their switches removed it took 11 s, and with the feed back
at 1/2.5 11 s, neither with a fallback. The whole model bench there took
36 s on commit 3342a1c and 4 min 48 s on commit c786ab0, beside other
jobs. The compliance bench at ff_hot, 2 uA fell back 32 times in the CI
run (1039 s) and not at all on commit 3342a1c. The three copies read the
same x1 gm error to within 0.002 pp, so the time goes to the solver, and a start that helps it
(a nodeset on the latch, or fewer fallbacks) is the next step for CI time.
