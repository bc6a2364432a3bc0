# cgm_bias design

## Operation

The reference current Iref enters IREF and is mirrored by NMOS sinks of one
unit (two 7/14 um devices in series). One sink pulls Iref through R_ref from
VCM, so the replica pair sees gate A at VCM and gate B at VCM - Vd, with
Vd = Iref x R_ref (41 mV at tt and 2 uA, R_ref = 20.46 kOhm). A second sink
pulls Iref from folding node FB. The pair's drains fold at FA and FB into
PMOS cascodes. The B branch feeds an NMOS cascode mirror whose output meets
the A branch on VG0, so the current into VG0 is Iref - (iA - iB). When gm is
low, iA - iB falls short of Iref, VG0 rises and the tail grows, until
iA - iB = Iref, that is gm x R_ref = 1 for a pair whose chord
transconductance equals its small-signal one. The ratio of the two sinks
sets the target, and Iref itself cancels.

VG0 drives a bank of cascoded units: the replica's tail, outputs of 1, 2, 4
and 8 units, and two quarter-unit slaves. Every ratio in the bank is a count
of equal 7/3.5 quarters, since a device of another width falls in another
model bin (a 5/2.5 quarter once ran 8.5 % short of a 20/2.5 unit). The
bank's gates, about 13 pF, are the loop's dominant pole.

### Folding sources

Each folding node needs the pair's common-mode current, I_T/2, plus a
standing current that keeps its branch alive. Both come from one slaved
source a side. The sources and their diode are five equal units, each a
32/8 pfet_01v8_lvt (two 16/8 fingers) over its own 37 kOhm of res_high_po,
drawn as eight straight 20 um segments, which drop about 0.15 V. A is two units, B two, and the
diode SLV one. The diode is fed by a bank quarter (I_T/4) and by a 0.75 Iref
sink, so each source gives I_T/2 + 1.5 Iref and both branches carry Iref at
balance, less the clamp's two Iref/10 sense currents.

Because the Iref share flows with no tail current at all, SLV sits near its
working point before VG0 starts to rise, and the sources give 1.5 Iref from
the start. In the zero state the A branch then pushes 1.5 Iref into VG0
while the mirror takes back 0.5 Iref, so VG0 leaves ground at Iref/C.

The diode's bank quarter has no cascode. SLV can then fall to about 0.15 V,
which lets the sources follow a tail of about twice its working current
before they run out of headroom. The quarter runs 2 to 4 % long, which only
adds to both branches.

### Bias

| Net | Made by | Sets |
|---|---|---|
| VBP | 4/1 lvt diode at Iref/2 | the gates of the other bias branches and the clamp's set current |
| VBNC | 0.5/12 NMOS diode at Iref/2 | the Iref sinks' cascodes |
| VBNT | 1/13 NMOS diode at Iref/2 | the bank's cascodes |
| VBPC | 0.5/4 lvt diode at Iref/2 from VDD | the PMOS cascodes, and with them FA at 0.41 to 0.61 V under VDD |

VBNT is kept apart from VBNC because the bank runs at I_T, which spreads
2.5 to 1 over the corners, while the sinks run at Iref. A first VBNT taken
from a copy of the folding diode tracked I_T well, but it arrived with SLV,
several us after VG0 had started to rise, and the start-up overshot into a
collapse (see the notes).

VBPC is the tightest of these levels. The diode's VSG grows by 0.09 to
0.12 V from 1.6 to 2.4 uA, because it runs at Iref/2 in strong inversion,
while the folding sources' need barely moves, because they carry mostly
I_T. So the folding sources at 1.6 uA bound FA from above, and the B
cascode, whose drain is the summer mirror's diode at 2 Iref, and the pair
bound it from below at 2.4 uA. The range of FA quoted above is from the gm
bench on the extracted core at nine corners, with fs and sf at 85 C and
1.62 V among them. Taking part of the diode's current from the tail would
flatten the slope, but it lowers VBPC as I_T rises and so feeds a state
with the pair in triode (see the notes).

### VCM

cm_bias builds VCM from a pair unit at I_T/2 (the pair's own density) over a
40/1 headroom diode, so the tail node sits near 0.5 V at every corner. The
stack is fed by a copy of the bank's second quarter and by an Iref source
that replaces what the R_ref sink draws from VCM. Both feeds are wide and
short, and the Iref feed copies its own 4/1 diode at Iref/4 rather than VBP,
because at fs, 85 C, 1.62 V VCM sits only 0.15 V under VDD.

The clients' gates load VCM with about 40 pF. A keeper (xs1, xs2, xk1, xk2,
xk3) senses the stack current through a 4/1 copy of the 40/1 diode and
sources current into VCM while the stack carries less than about Iref/2.
Before the tail starts it holds VCM near its level, and it catches VCM when
the clients' tails turn on and pull it down through their gate capacitance.
In operation the stack carries I_T/2 and the keeper is off.

## Start-up and collapse

A normal power-up runs in three steps. The Iref mirror and the bias nets
settle first, and the keeper brings VCM up. SLV falls from the supply to its
Iref level. The 0.75 Iref share has to pull down the gates of all five
units, roughly 7 pF by their area, so this takes a few microseconds. VG0
then rises at about Iref/C, the tail turns on and the slaved sources follow
it. In the reference power-ups of the crossings run (the Crossings table,
commit 5e01bef, extracted core), every output stays within 0.1 % of its
final value from 8.2 to 14.7 us after the start of a 1 us ramp. The slowest
is ss, 85 C, 1.62 V, res low, at 1.6 uA.

The loop can collapse. If VG0 is high, the tail outgrows what the slaved
sources can give, both folding nodes fall, both cascodes cut off, and VG0
floats where it is. The collapse clamp is a latch on node CL:

- It is set when both branches read dead while the tail draws current. Each
  dead sense (xda, xdb) is a copy of four times a cascode's W/L, held to
  Iref/10 by its sink, so a branch reads dead only some 0.15 V under its
  cascode's turn-on. In a normal power-up the branches run weak for a few us
  while the sources catch up with the tail, but never that far down. The set
  current is Iref/5 through xkp2, whose gate is the cm_bias feed diode, so
  it is zero until the tail draws current. It charges about 0.5 pF to the
  inverter's threshold, in about 1.4 us at Iref = 1.6 uA. In operation the
  same Iref/5 flows to ground through the dead senses' pull-downs, which
  hold CL low.
- Once set, xkf holds it against the deliberately weak dead-sense NOR.
- It is reset only when both healthy senses read high (xra and xrb, a fifth
  of a cascode against Iref/10, through the series pair xkr1, xkr2). They
  trip with their cascode at 0.16 to 0.39 Iref.
- While set, it sinks a copy of a sixteenth of the tail's unit from VG0, so
  the pull fades as VG0 comes down.

The start-up bench checks this with VG0 held at 0, 0.45, 0.55 and 1 of VDD
until the ramp ends, and the outputs settle from each of them at every
corner and crossing. The bench does not print the latch. Probed in the
review of the changed scheme (12 corners, schematic), it stayed reset in
every plain power-up once VDD was above 0.4 V. Below about 0.3 V of supply
its inverters have no defined state, and in a slow ramp it can sit set
there. That is harmless, because the pull-down draws nothing from VG0 at
such a supply, and the latch resets by 0.35 V.

The latch alone does not make the start from VDD safe. Above its working
point the summer pulls VG0 back with at most about 0.3 uA. From about two
to three times the working tail the slaved folding sources run out of
headroom, both branches starve while neither yet reads dead, and the pull
falls under 0.1 uA between VG0 = 0.82 and 0.88 V (fs_hot_low, 1.6 uA, DC
sweep with the latch held reset, schematic). A start from VDD then crept
through that band unless the latch set, and a chip whose latch set late
was 165 % off 20 us after the ramp.

The starve bleed covers that band. Above the working point the pair hands
the A branch more of the tail as it grows, so A is the first branch to
lose current, and below it A carries more than Iref. While the A
cascode's healthy sense (xra against Iref/10) reads low, xsn lets xsp pull
STARVE up, and a leg like the clamp's, xk5 over xk6 with a sixteenth of a
tail unit, pulls VG0 down. cgm_range adds one such leg for each added tail
unit, as for the clamp. The bleed has no state and no threshold of its
own on VG0 or the supply. It sets in with the A cascode at 0.16 to 0.39
Iref, where the tail is 2.9 to 4.7 times its working current, and at rest
the A cascode carries at least twice that (DC sweeps of the design review
over eight corners, 1.6 and 2.4 uA and all codes, schematic). The least
ratio, 2.0, is at sf_hot_high, 2.4 uA, and the row starve_at_rest reads
STARVE there under mismatch. While the sources catch up with a rising
tail in a start from 0, RA can read low for about 0.2 us (the design
review's own deck, fs_hot_low, 1.6 uA, schematic, not rerun at half its
step). The start-up bench's starts from 0 there settled within 0.04 us of
the design without the bleed (schematic, step check in the bench).

With the bleed the start from VDD no longer waits for the latch: at
fs_hot_low, ff_hot and ss_cold_low it settles at the same time to four
digits with the latch working or held off (design review runs, schematic).
The rows start_vdd_unclamped hold the latch off at fs_hot_low and
tt_hot_low, codes 01 and 11, and the README gives their figures.

## Sizing

Devices were sized from the gm/ID tables in `tables/gmid.md`, and the
reasons are next to each device in `cells/`. The main choices:

| Device | Size (um) | Why |
|---|---|---|
| replica pair | 16/16 nfet_01v8 a side, two 8/16 fingers | gm/ID near 11.5 at ss_cold keeps curvature under 2 % at Vd = 55 mV; 256 um2 for 0.9 % offset |
| R_ref | 4 x 21 x 1.41 res_high_po | 20.4 kOhm at tt, straight segments |
| Iref sinks, summer mirror | 2 x 7/14 nfet_01v8 in series | W/L 0.25, 196 um2: 0.25 % matching |
| folding units | 32/8 pfet_01v8_lvt over 37 kOhm | 0.15 V of drop and 256 um2 hold A against B to 0.2 %; gm/ID near 9 leaves VSD margin at hot, low supply |
| PMOS cascodes | 10/1 pfet_01v8_lvt | weak inversion at Iref |
| bank quarter | 7/3.5 under an 8/1 cascode | W/L 8 a unit keeps VDSsat near 0.1 V at 18 uA; 98 um2 a unit puts the VG0 load where the common-mode shelf stays under 0 dB |

Every signal-path device keeps at least 41 mV of VDS over the model's VDSsat
at the eight corners of the configuration (0.041 V for the bank at
sf_hot_high, 2.4 uA, and 0.051 V for the folding sources at fs_hot_low,
1.6 uA, in the `.ci/run` on commit e798945, extracted core).
The gm bench prints the least margin of each matched group as headroom_pair ..
headroom_feeds.

Curvature is the largest systematic term. In weak inversion the error is
about (Vd gm/ID)^2/12, so it grows with Iref and with cold. The gm bench
reads +1.04 % at ss_cold, 2.4 uA in the same run.

The mismatch budget at tt and 1.6 uA, as the model bench predicts it from
each group's gm/ID and the kit's matching constants, is 1.35 % for the
folding units and their resistors, 0.92 % for the pair's offset, 0.40 % for
the bank's tail against an output unit, 0.30 % for R_ref, and under 0.3 %
for each of the sinks, the mirror and the clamp's senses. The folding units
lead because their degeneration was cut to 37 kOhm for headroom at fs. The
gm bench reads a sigma of 1.68 % for x1 over 30 samples (`.ci/run` on
commit e798945, extracted core).

## Loop

The main loop is an integrator on VG0. Above its crossover, the tail's
common-mode current reaches VG0 through the A branch at once but through
the B branch only behind the mirror's pole, and the slaved sources cancel
it only below SLV's pole. The loop gain therefore shows a shelf near
1 MHz, whose height is set by gm_T/(2 C_VG0). The bank's 98 um2 units keep
that shelf near 0 dB, where the phase is benign, and the dead-sense copies
were drawn short (6.5/0.65) to keep their load off FA and FB.

In the `.ci/run` on commit e798945 (extracted core), the loop bench puts
the last 0 dB crossing at 0.10 to 0.37 MHz where the shelf stays under
0 dB, with a phase margin of 96.8 to 105.5 degrees. At fs_hot_low with 2
and 2.4 uA the shelf rises just above 0 dB and the last crossing moves to
1.06 to 1.16 MHz, with 135 to 138 degrees. The gain margin is at least
12.0 dB (ff_hot, 2.4 uA).

## Programmable R range

RSEL1 and RSEL0 choose each client unit's gm: 50, 25 and 12.5 uS at codes
01, 10 and 11, as if R_ref were 20, 40 and 80 kOhm. We do not switch
R_ref. A switch in series with it would add its own process- and
temperature-dependent resistance to the target, and a tapped string would
move Vd, and with it curvature and the pair's offset, by a factor of eight.
Instead the code sets how many client units the replica is. The loop holds
the replica's chord at 1/R_ref whatever its size, so a replica of u units
gives each unit 1/(u R_ref) at the unit's own current density, and a client
of N units still gets N times that.

| Code | u | Replica fingers a side | Tail units | Iref copies | Unit current, tt, 2 uA |
|---|---|---|---|---|---|
| 01 | 1 | 2 | 1 | Iref | 10.4 uA |
| 10 | 2 | 4 | 2 | 0.75 Iref | 3.25 uA |
| 11 | 4 | 8 | 4 | 0.6 Iref | 1.30 uA |

The unit currents are from the gm bench at tt, 2 uA (signoff sim on commit
25e554d's cells, extracted core, the other blocks schematic). The unit
current falls faster than gm because the unit moves toward weak inversion,
where gm/ID is higher.

What switches with the code, all from two thermometer lines T2 (codes 10
and 11) and T3 (code 11):

- Replica: two more 8/16 fingers a side on T2 and four more on T3, drawn in
  the core's pair row. Their gates take VCM and GB through transmission
  gates and are held at VSS when off; their drains reach FA and FB through
  pfet_01v8_lvt 4/0.35 switches, so an off finger's junction stays off FA
  and FB. FA sits only 1.1 V above ground at ss_cold, 1.62 V, which is why
  the switches are low-Vt PMOS with their gates at VSS when on.
- Bank: one more tail unit on T2 and two more on T3, and the folding
  diode's slave and cm_bias's slave grow by a quarter each with every tail
  unit. The slaves must follow the tail: left at one quarter, the folding
  sources follow one unit while the pair takes u units' worth, and the
  branches starve (the planted fault ``range_slave_unswitched`` reads down
  to -59.4 % at code 11, ss_hot_low, 1.6 uA, in the `.ci/run` on commit
  1445ad0, with 45 of its 48 points outside 5 %).
- cm_bias's stack grows by a unit with every tail unit, on switched copies
  of VCM, so that VCM recharges the clients' gates at u times the unit's
  current after a start from VDD.
- Iref split: a third of the input diode (two 2.33/14 in series) joins
  IREF at codes 10 and 11, and another third at code 11. Every copy of
  IREF then runs at 0.75 or 0.6 Iref: both sinks, so Vd falls and holds
  curvature as the unit moves toward weak inversion; the folding diode's
  share and the clamp's senses, so their weight against the FB sink stays;
  cm_bias's feed, which replaces what the R_ref sink draws; and casc_bias,
  whose cascode gates then fall with VG0 and TAIL. The sinks' ratio, which
  sets gm x R, stays a ratio of equal devices; the split's own size only
  sets how far Vd falls. At 0.75 Iref at code 11 the tail's and the
  summer's cascodes kept only 0.012 to 0.014 V at sf_hot_high, 2.4 uA, and
  gm read +3.6 % at ss_cold, 2.4 uA; 0.6 Iref gives 0.048 V and +2.0 %.
- VG0 capacitance: the loop gain's shelf goes as gm_T/(2 C_VG0), and the
  tail's gm grows with u while the added quarters add little capacitance.
  Codes 10 and 11 read 8.4 and 7.2 dB of gain margin at fs_hot_low until
  about 6 pF (three 20/12 NMOS plates) joined VG0 on T2 and 4 pF more on
  T3. The plates' gates reach VG0 through their own transmission gates
  (4/0.5 and 8/0.5, at most 2.2 kOhm at the codes' VG0 of 0.46 to 0.62 V)
  and are held at VSS while off. The first plates were switched on their
  channel side, which left their gates and their depletion capacitance on
  VG0 at code 01, and the start from VDD took 1.5 us longer at ff_hot, 1.6 uA.
- Clamp: one more pull-down leg for each added tail unit, so the clamp
  pulls a sixteenth of the tail at every code.

The inputs are 6-transistor Schmitt triggers (NMOS legs 0.42/4, PMOS legs
0.42/2), so a pin held near VDD/2 by a driver that is not up yet leaves
every switch fully on or fully off; their thresholds are 1.20 and 0.47 V at
tt. A 0.5/20 NMOS on IREF pulls each pin low with about Iref/10, so an open
pin reads 0. Code 00 is decoded as 01: it is not built (see the pending
list), because a half-unit replica needs four times the core current within
the same 1.62 V.

The replica's added fingers are drawn in the core's pair row (see Layout).
The rest of the range, the switches, the Iref split, the VG0 plates, the
clamp's legs and the logic, lives in cells/cgm_range.spice and
cells/rsel_logic.spice, and the added tail, slave and stack units in
out_bank and cm_bias; none of these is drawn yet.

## Error model

`model/cgm_model.py` predicts the x1 copy pair's gm x R error from the
blocks, each run alone, and `bench/model.py` makes those runs on the
extracted core at the corner and Iref in question. It reads the core's
devices from the netlist that signoff hands it, sorts them into matched
groups by their nets (extraction renames them), and cuts the core into
blocks from its own device lines: the replica pair, R_ref, the R_ref sink,
the input diode, the folding sources' diode with its share, and the summer
(everything else, the FB sink and the clamp included). No block run takes
a node voltage or a current from the closed loop.

| Parameter | Block run | Biased from |
|---|---|---|
| V_VG0, VCM, Vd, I_R, R_meter, I_out1 and the slaves' currents, each against I_T | the bank with casc_bias, cm_bias on its CMS slave, the folding diode on its SLV slave, R_ref and its sink hung from VCM, and the client fixture; VG0 swept from 0.3 to 1.3 V | IREF from the bench reference through the core's input diode; TAIL held at the x1 client's common source less Vd/2 |
| D = iA - iB, at Vd and at the summer's drain voltages | the replica pair alone | tail I_T, gates at VCM and VCM - Vd, drains copied from the summer runs |
| g_small | the replica pair at +-0.5 mV about VCM - Vd/2 | the same |
| i_sum, I_FB, the group currents, V_MB, g_out | the summer, three copies | inputs (I_T +- I_R)/2, slave current and CMS voltage from the bank run, VG0 at V_VG0, at V_MB and 10 mV above V_VG0 |
| gm_short, gm_copy | the fixture's x1 copy pair with its load | gates at VCM, tail at I_T, I_out1 and 1.05 I_out1 |

The summer puts no current into VG0 when its input difference is
D_in + i_sum, where i_sum is its output current at the input difference
D_in = I_R that its run is given. The model therefore solves

    D(I_T) = D_in + i_sum(I_T)

for I_T, on a grid of nine tail currents from 1.5 to 40 times I_R and then
by Newton steps of two points each, until the two sides agree to 1 ppm of
D_in. At that I_T, with e = i_sum + D_in - I_FB the summer's error current
beside the FB sink, read with VG0 at V_VG0 (e_V) and at V_MB (e_M):

| Term | Equation |
|---|---|
| finite loop gain | (e_V - e_M - (D_V - D_M)) / I_FB |
| Iref mismatch | I_FB / I_R - 1 |
| folding sources | (I_SA - I_SB) / I_FB, at V_MB |
| summer mirror | -(I_mout - I_min) / I_FB, at V_MB |
| collapse clamp | -(s_A - s_B + i_pd) / I_FB, at V_MB |
| large-Vd curvature | g_small / G - 1, with G = D_M / Vd |
| copy pair against replica | gm_short(I_T) / g_small - 1 |
| real load | gm_copy(I_T) / gm_short(I_T) - 1 |
| output unit against tail | gm_copy(I_out1) / gm_copy(I_T) - 1 |
| R_ref against the client's resistor | R_meter / (Vd / I_R) - 1 |

D_V and D_M are the pair's difference with its drains where the summer holds
them at V_VG0 and at V_MB, so the pair's own output conductance counts in
the loop term. The product of one plus each term is exactly
gm_copy(I_out1) x R_meter, so the sum misses the prediction only by the
cross terms, about 0.01 pp where curvature and load are largest (ss_cold,
2.4 uA). The loop's DC gain follows from the
same runs: dD/dI_T from the Newton step times dI_T/dV_VG0 from the bank
run, over g_out with the pair's share. It reads 63.3 dB at tt, 1.6 uA
(`.ci/run` on commit 479a9bb, extracted core), where the Tian probe of the
loop bench reads 63.1 dB at 1 Hz (`signoff sim` of the loop bench on the
same circuit).

Only the transistors' figure comes from a closed-loop run, with the same
fixture as the gm bench. model_agreement holds the predicted sum against it
within 1 pp, model_tail holds the predicted I_T within 0.5 %, and
model_accounting holds e_M against the group currents that make it up
within 0.05 % of I_FB, which would show a current into FA, FB or VG0 that
the summer's terms leave out. In the `.ci/run` on commit 479a9bb (extracted
core, eight corners, 1.6 to 2.4 uA) the sum lies within 0.011 pp of the
transistors and I_T within 0.028 %.

Two planted faults check that the model predicts. The FB sink fault moves
the Iref term to 2.87 to 2.90 %, and the model slip (the replica's chord
taken over half of Vd) moves the curvature term by about -50 %, which
model_agreement reads as -50.05 to -50.79 pp at every corner and Iref (the
same run).
One slip stays out of sight. g_small is the boundary between the curvature
and copy terms and enters the prediction nowhere else, so taking it 10 %
high moves curvature to +10.4 % and copy to -9.06 %, and the sum by only
their cross term (+0.94 pp at tt, 1.6 uA).

The sigma side is a prediction. Each matched group's current sigma is its
gm/ID at the working point times the kit's VT matching constant over the
root of its gate area (a series stack counts as one long device, with the
stack's gm), and the poly resistors add their body and head terms from the
kit. Each is weighted by its group's share of the loop current and summed
as squares, at the model's own working point. At tt it reads 1.76, 1.47
and 1.28 % at 1.6, 2 and 2.4 uA against 1.68, 1.42 and 1.24 % from 30
mismatch samples, and at ss_cold_low, 1.6 uA 2.09 % against 1.96 %
(`.ci/run` on commit 479a9bb, extracted core).

## Layout

The core is drawn by `layout/cgm_core.py` with gdstk and takes
362.11 x 99.48 um (36 023 um2). The folding units form one row at the
bottom, A B D B A with a dummy finger at each end, over their resistor
columns with the same heads and straps and a dummy segment at each side.
The top of their n-well is the edge that every NMOS row sees, and a well
shelf carries it on to the right under the whole replica row.

The replica row starts at the units' left, 14 um above that edge, and holds
the pair and the R range's twelve extra fingers as eight islands, each A|B
or B|A on a shared TAIL strip, so that every finger has one diffusion end
0.29 um from its gate and the other 16.58 um. From the left the islands are
set 3, set 3, set 2, the pair, the pair, set 2, set 3 and set 3, so the
code 01 pair sits in the middle and each code's fingers are common-centroid
about the row's centre, with a dummy on its own diffusion at each end. The
row is about 300 um long and sets the core's width. Every net of the row
rises in met1 to a met3 lane of its own, so no metal crosses a gate: TAIL,
FA, FB and the A gates below the row, the range's drains and the B gates
above it. The range's drain and gate switches stay in
`cells/cgm_range.spice`, which is not drawn.

The summer mirror and the Iref sinks are rows of 7/14 fingers, one finger an
island, between dummies, so that the R_ref sink, the FB sink and the input
diode share their row's centre. The cascode wells sit on FA and FB, with
their sense copies, and R_ref is its own cell of four straight segments
with dummy ends.

Every matched group has the same diffusion ends, the same distance to each
well edge and the same metal over its gates on both sides. The matching
bench (bench/matching.py, in the core's configuration) reads these from the
GDS and compares the drawn ends with the sa/sb that cells/cgm_core.spice
gives each matched device, so that the schematic runs carry the kit's stress
terms. The R range's two sets are matched groups of their own (pair2 and
pair3, A fingers against B fingers) with rows like the pair's. Magic's
extraction writes no SA/SB, so the extracted runs do not, and
signoff/pending says so.

![cgm_core layout](cgm_core_layout.png)

## Benches

Each bench is a plain ngspice deck in `bench/`. The fixtures are in
`bench/fixtures.spice`. Every bench loads the block with `client_fixture`,
which holds the four copy pairs (drawn like the replica, two fingers a side)
and the R_ref meter. The chip's reference is a kit PMOS mirror on the same
supply, fed by a behavioural sink. The decks include `cells/cgm_bias.spice`,
whose `cgm_bias_split` carries the summer output (SUM) and the VG0 net on
separate ports. `cgm_bias` ties them together, and the loop bench opens them
with its Tian probe. Every deck takes the R range's code as `rsel` (0 to 3,
01 by default): kit inverters drive RSEL1 and RSEL0 to that code, the
client loads grow with it (3.25 and 8 times at codes 10 and 11, the unit
current's fall at tt) so that their drop stays 0.25 V, and the R_ref meter
reads u times the drawn R_ref, so that every gm x R / N figure is against
the code's own R.

| Bench | Analysis | Figures |
|---|---|---|
| function | power-up transient, then a 2 mV differential step on all four copy pairs | gm_err_pct, gmr_x1 .. gmr_x8, step_ratio |
| gm | operating point, then +-0.5 mV about VCM | err_x1_pct .. err_x8_pct, node voltages, headroom_pair .. headroom_feeds, unit_cgg_ff, unit_gm_us, unit_ft_mhz |
| supply | the same at 1.62 and 1.98 V | change_x1_pct .. change_x8_pct |
| loop | AC with a Tian probe between SUM and the whole VG0 net | pm_deg, crossover_hz, gain_margin_db |
| startup | a reference power-up, then VG0 held at rail x VDD through the ramp; clamp=0 ties the collapse clamp's latch output CLD to VSS | settle_x1_pct .. settle_x8_pct, settle_time_us, overshoot_pct, step_ratio, ref_gm_err_pct, ripple_x1_pct .. ripple_x8_pct, switch_leak_pa, hold_error_mv |
| code_change | a reference power-up at the new code, then a power-up at the old one with the code changed at 80 us by kit inverters with 10 ns edges | settle_x1_pct .. settle_x8_pct, settle_time_us, step_ratio, clamp_v, ref_gm_err_pct |
| mid_rail | a reference power-up at the code, then one pin held at VDD/2 through 10 kOhm until 51 us, then driven | settle_x1_pct .. settle_x8_pct, settle_time_us, step_ratio, clamp_v, crowbar_ua, extra_ua |
| idd | power-up transient to idle, with the reference and the loads on supplies of their own | core_ua, step_ratio |
| compliance | operating points with IOUT1, then IOUT8, forced below the working voltage | work_x1_v, work_x8_v, compliance_x1_v, compliance_x8_v, margin_x1_v, margin_x8_v |
| model | command bench: the bank and the blocks it feeds swept in VG0, the replica pair, the summer and the copy pair alone at the model's own balance, the closed loop for the transistors' figure, and .noise | diff_x1_pp, tail_diff_pct, term_*_pct, sigma_*_pct, kcl_residual_pct, loop_dc_gain_db, noise_x1_*, noise_x8_* |
| sinks (cgm_core) | operating point of the core alone | sink_ratio |

R_ref is read on a bench copy of `rref` at VCM's common mode and Iref, with
its own mismatch draw, as a client's load resistor would have. The loop,
start-up, ripple and step figures are computed by `bench/measure.py`, which
has its own tests in `tests/test_measure.py`.

### Headroom

The drawn core's devices lose their names in extraction, so the gm bench
reads each matched group's VDSsat on a probe: a kit device of the same size
whose gate and source follow the block's nets through controlled sources,
with its drain 1 V into saturation. The margin is the block's own VDS less
that VDSsat. The folding units are probed at the diode's source node, since
every unit carries the same current. The bank, the slaves and the VCM feeds
stay schematic and are read directly.

### Output compliance

The compliance of an output is the lowest voltage at which it still carries
its working current to within 1 %. The working voltage is the common source
of the copy pair on that output, as it sits in the gm bench. The compliance
bench solves the gm bench's operating point first. It then takes IOUT1 off
its copy pair, holds the pair's source at the working voltage and forces the
output from a source through 1 Ohm, while the other outputs keep their copy
pairs. The output is stepped down by 40 mV to the first point outside 1 %,
and that step is halved nine times, so the compliance is known to 0.08 mV.
IOUT8 follows in the same way. The rows margin_x1 and margin_x8 require the
working voltage to lie at least 20 mV above the compliance.

Each point is a separate operating point, because a DC sweep of the forced
output needed gmin stepping at every point and took 9 minutes a run. At tt
and 2 uA the outputs work at 0.531 V and hold their current down to 0.211 V,
a margin of 0.320 V. The least margin over the eight corners and three
currents is 0.202 V, at sf_hot_high and 2.4 uA (compliance bench, extracted
core, `.ci/run` on commit e798945). IOUT1 and IOUT8 agree to 0.1 mV, since their units are the same
devices at the same current a unit.

### Copy pair unit

The gm bench also prints the gate capacitance of one side of a pair unit
(two 8/16 fingers), its gm and its fT = gm / (2 pi Cgg), read from the x1
copy pair at its working point. The model's cgg is the intrinsic part only,
so the bench adds the overlap capacitances (cgso, cgdo and cgbo, about 4 fF a
finger). An AC run of a single finger at the same bias (tt, 2 uA) gave
684.5 fF of gate capacitance against 684.6 fF from these values.

| Corner, Iref | unit_cgg_ff | unit_gm_us | unit_ft_mhz |
|---|---|---|---|
| tt, 2 uA | 1369 | 49.2 | 5.72 |
| sf_hot_high, 1.6 uA | 1348 | 41.9 | 4.94 |
| ss_cold_low, 2.4 uA | 1394 | 58.8 | 6.71 |

The first line is typical and the others are the two ends of the range over
the eight corners and three currents (gm bench, extracted core, `.ci/run` on
commit e798945). As a check,
the kit's nfet_01v8 has toxe = 4.148 nm, so Cox = 3.9 x 8.854e-3 fF/um
over 4.148e-3 um = 8.33 fF/um2, and Cox W L = 2131 fF for the 256 um2 of a
side. The unit reads 0.64 of that, a little under the 2/3 of strong
inversion in saturation, which fits a device at gm/ID near 9.5 (5.2 uA a
side at tt). unit_gm_us reads 0.7 % above 1/R_ref, because the pair's
drains swing on their loads and gds takes that much back from the current
that the gm bench reads. Fifteen units put 41 pF on VCM.

### Start-up bench

The reference run is a plain power-up in 1 us. Its final currents are the
average of the last 17 us, and its gm x R is read from a 2 mV step at
150 us. The ripple figures are the peak-to-peak of each output over the
20 us before that step, in percent of the output's mean.

The forced run holds VG0 at rail x VDD through the row's ramp with a kit
transmission gate (8/1 nfet_01v8 and 16/1 pfet_01v8) and releases it with
10 ns edges. While open, its gates sit 0.3 V beyond the rails, so it draws
at most 1.7 pA from VG0 (startup_switch row).

### Step check

A coarse step limit hides fast events: with gear and a 100 ns limit, the
first design's clamp events of about 100 ns were damped and a start-up
figure read far better than it was. Every transient bench therefore runs
its checked figure at the step limit h and again at h/2, and
`measure.py` prints

    step_ratio = max |f(h) - f(h/2)| / (0.1 x margin of f(h/2) to its limit)

so a ratio of at most 1 means that halving the step moved the figure by
less than a tenth of its margin. A figure at or beyond its limit prints inf,
which fails its row. One halving only catches a figure that still moves
between h and h/2, so the limits were chosen from sweeps down to 2.5 ns
(see the notes): 18.5 ns for the 1 us ramps and 92.5 ns for the 1 ms ramps
and the function and idd benches.

### Mismatch through the transients

The rows start_mismatch_x1 .. x8, start_mismatch_step and loop_pm_mismatch
draw 10 mismatch samples at ff_hot and 1.6 uA (1 us ramp from 0 for the
start-up). A start from 0 hardly depends on mismatch, so the start from VDD
has rows of its own with 30 samples: start_vdd_mismatch_x1 .. x8 and
start_vdd_mismatch_step at code 01 (ff_hot, ss_hot_low, fs_hot_low and
tt_hot_low), and range_start_vdd_mismatch_x1 .. x8 and
range_start_vdd_mismatch_step at code 11 (sf_hot_high), all at 1.6 uA with
a 1 us ramp. The rows start_vdd_unclamped_x1 .. x8 and
start_vdd_unclamped_step run the start from VDD at codes 01 and 11 with
the clamp's latch held off (fs_hot_low and tt_hot_low, 1.6 uA, no
samples), so that it cannot rest on the latch. For a row whose corners
name non-typical corners, signoff draws the samples at each of them, with
seeds 1 to N. Every sample must hold.
