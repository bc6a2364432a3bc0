# Programmable R range: the plan

This is the design that RSEL1 and RSEL0 were to add to cgm_bias, as it went to
its design review, and the emulation that followed. Code 01 is today's block,
and every figure there must stay as it is. The review's findings (R1 to R13)
are in the design review, and the direction they leave is at the end of this
note.

What was built differs from both: codes 01, 10 and 11 with the replica, the
tail and its slaves switched as planned, but every copy of IREF scaled by
switching part of the input diode onto IREF (0.75 and 0.6 Iref at codes 10
and 11) instead of splitting the sinks, no switched folding degeneration,
and switched capacitance on VG0 for the loop's gain margin. The design
document's section "Programmable R range" describes it, and the design
review's section "Review of the R range's design" holds its review
(R14 to R21). Code 00 is still not built.

## What the code does

| RSEL1 RSEL0 | R_ref seen by the client | gm of one client unit |
|---|---|---|
| 00 | 10 kOhm | 100 uS |
| 01 | 20 kOhm | 50 uS |
| 10 | 40 kOhm | 25 uS |
| 11 | 80 kOhm | 12.5 uS |

The inputs are static 1.8 V CMOS levels from a register elsewhere on the
chip. A client built from N replica units at N times the unit current has
gm = N/R_ref at every code.

## Operating points

The unit's current follows its gm. The table gives the replica unit's
tail current for the client's gm at each code, and the large-Vd curvature
of one unit at the Vd chosen below, from a DC sweep of the fixture's pair
unit alone (schematic devices, R_ref at the corner's resistor value, an
exploration deck run outside the tree on commit d7879e7's fixture and not
committed).

| Code | I_T a unit, tt 1.6 uA | ss, 0 C, 2.4 uA, res high | ff, 85 C, 1.6 uA, res low | gm/ID a side, tt |
|---|---|---|---|---|
| 00 | 45 uA | 30 uA | 81 uA | about 4.4 |
| 01 | 10.4 uA | 7.5 uA | 16.9 uA | 9.6 |
| 10 | 3.2 uA | 2.6 uA | 4.6 uA | about 15 |
| 11 | 1.27 uA | 1.02 uA | 1.70 uA | about 20 |

Curvature goes as (Vd gm/ID)^2, and the pair's offset as 1/Vd. With one
replica unit at every code, a tapped R_ref string (10 to 80 kOhm) and Vd
held where curvature stays near today's worst case (1.8 % at ss_cold,
2.4 uA), code 11 would need Vd of about 16 mV at tt, 1.6 uA, where the
offset alone is 1.82 % of sigma and the folding sources' share, weighed
against an FB sink current of Iref/8, several percent. At the other end,
one unit at code 00 needs 30 to 81 uA of tail current, which no budget
holds: about 100 uA of core current at tt against 80 uA, and 0.5 V across
the folding units' degeneration.

## The scheme: R_ref fixed, the replica's size switched

The loop holds the replica's large-signal transconductance at 1/R_ref. A
replica of u units at the client unit's current density therefore gives
each unit gm = 1/(u R_ref). R_ref stays today's 20.4 kOhm string of four
segments, with no switch in it, and the code sets u:

| Code | Replica fingers a side (u) | Bank tail quarters | Iref sinks (m Iref) | Vd at tt, 1.6 uA | Curvature tt 1.6 uA / ss_cold 2.4 uA | Offset sigma, tt 1.6 uA |
|---|---|---|---|---|---|---|
| 00 | 1 (u = 1/2) | 2 | 1.5 | 49 mV | 0.12 / 0.71 % | 0.86 % |
| 01 | 2 (u = 1) | 4 | 1 | 32.6 mV | 0.34 / 1.80 % | 0.91 % |
| 10 | 4 (u = 2) | 8 | 0.75 | 24.5 mV | 0.76 / 3.03 % | 0.86 % |
| 11 | 8 (u = 4) | 16 | 0.5 | 16.3 mV | 0.68 / 2.45 % | 0.91 % |

- Replica: today's two 8/16 fingers a side become eight, drawn as eight
  A|B and B|A islands in one row with the same diffusion context, so that
  each code's set is centred on the row: the code 00 island in the middle,
  its mirror next to it, the code 10 pair of islands on either side, and
  the code 11 four at the ends. A finger that is off has both gates pulled
  to VSS and its gates' transmission gates open, and the drains of the
  code 10 and code 11 fingers reach FA and FB through series NMOS switches,
  so that at code 01 their junctions do not load FA and FB. No switch is in
  the path that sets gm (R_ref and the gates carry no DC current).
- Bank: the replica tail grows from one unit (four quarters) to sixteen
  quarters, each extra quarter's gate switched between VG0 and VSS. The
  outputs keep their units, so each output unit carries I_T/u of the tail.
  The two slaves stay one quarter each and so follow the unit's current, as
  the folding sources and cm_bias expect.
- Iref sinks: the R_ref sink and the FB sink become six equal stacks of
  Iref/4 each under the existing cascodes, gate-switched between IREF and
  VSS, two to six of them on (m = 0.5 to 1.5). Their ratio, which sets
  gm x R, stays a ratio of equal devices at every code. cm_bias's Iref
  feed, which replaces what the R_ref sink takes from VCM, is switched the
  same way.
- Folding sources: each source unit carries I_T/4 of one unit plus
  0.75 Iref. At code 00 that is 6.9 to 11.9 uA, 0.26 to 0.44 V across
  37 kOhm; a PMOS switch across four of each unit's eight segments halves
  the degeneration at code 00 only. The share (0.75 Iref) is not scaled:
  the cascodes carry 0.75 Iref at code 00 and 1.25 Iref at code 11, above
  the clamp's Iref/2.
- Logic: RSEL1 and RSEL0 each pass two inverters at the block's edge, and
  static NAND/NOR gates of kit devices make the one-hot and thermometer
  controls. An input held at VDD/2 draws the inverters' crowbar current,
  about 10 to 20 uA a gate, and sets no state, because the controls are
  static levels.
- Fixture: the client loads scale with the unit current so that the swing
  stays 0.25 V, and the R_ref meter reads 2, 4, 8 or 16 segments.

## Risks for the review

1. Code 00 headroom: the client unit at 30 to 81 uA puts the bank's
   output units near 0.3 V of VDSsat and VCM near VDD - 0.3 V at 1.62 V.
   The compliance and headroom rows may not hold at 1.62 V, 85 C, ff.
2. Core current at code 00: folding sources I_T + 4 x 0.75 Iref, the
   folding diode I_T/4, cm_bias's stack and slave 3 I_unit/4, about 75 uA
   at tt against 80 uA.
3. Code 11 speed: every current is 8 times smaller than at code 01, but the
   replica and tail grow by 4, so the loop's transconductance is about
   today's; the 20 us start-up row rests on the share's 0.75 Iref charging
   VG0's 13 pF.
4. Code changes while running: the tail quarters and replica fingers switch
   together, so the loop's state jumps by the ratio of the new u to the old;
   the collapse clamp must not set on the 11 to 01 change, where the tail
   briefly carries four times its new current.
5. Area: the replica grows from 512 to 2048 um2 of gate, the sinks from one
   to six stacks each, plus about 40 switch devices.

## After the review

The review emulated the plan in schematic copies and found it unbuildable
as written (design review, "Review of the programmable R range plan"). The
folding diode's slave has to follow the tail, not one unit (R1). Code 00
fails at ff_hot and fs_hot_low on headroom and supply and has a second
stable state at about twice the unit current (R2, R3), so it stays open.
Adding tail quarters while running sets the clamp at ff_hot (R4), and the
unscaled share takes sigma at code 11 to about 3 % (R5). The next design
builds codes 01, 10 and 11 first, with these changes:

| Part | Change |
|---|---|
| folding diode's slave | switched with the tail, one to four quarters |
| share | scaled with the Iref sinks, or more degeneration switched in at codes 10 and 11 |
| switched tail, slave and VCM feed | in the drawn core, not in out_bank and cm_bias |
| RSEL inputs | Schmitt triggers of kit devices, non-overlapping enables for each gate's switch and pull-down |
| code change | checked for 01 to 11 and 10 to 11; a restart from the zero state if the clamp sets |
| error model | a code input, with share and unit-count terms |
| planted fault | the slave left unswitched, which only codes 10 and 11 catch |

## The next design, emulated

The changes above were emulated for codes 01, 10 and 11 in schematic
ngspice copies of the cells of commit b49005b (scripts in a scratch clone,
not committed; ideal code
drivers with 10 ns edges and a 20 ns gap between each gate's switch and its
pull-down; nothing drawn). Three ways of holding sigma at codes 10 and 11
were compared on the same mismatch draws (30 samples, tt, 1.6 uA): the
share unscaled (a), the share and the clamp's sense sinks scaled with m
(b), and (b) with more folding degeneration switched in at codes 10 and 11
(c, 12 and 16 segments a unit).

| Option | sigma x1, code 10 | sigma x1, code 11 |
|---|---|---|
| a | 2.04 % | 2.52 % |
| b | 1.99 % | 2.34 % |
| c | 1.77 % | 1.80 % |

Option (c), with the fixes that the runs asked for, gives:

| Code | gm x1, worst of six corners | supply change, fs_hot_low 2.4 uA | sigma, tt 1.6 uA | sigma, ss_cold_low 1.6 uA (worst sample) | core current, tt 2.4 uA | power-up, worst | least headroom, fs_hot_low 1.6 uA |
|---|---|---|---|---|---|---|---|
| 01 | +0.96 % | -0.83 % | 1.31 % | 1.62 % (-3.98 %) | 37.4 uA | 15.5 us | 0.074 V |
| 10 | +1.47 % | -0.09 % | 1.57 % | 1.88 % (-4.63 %) | 26.9 uA | 14.1 us | 0.110 V |
| 11 | -1.00 % | +0.13 % | 1.60 % | 1.91 % (-6.06 %) | 21.4 uA | 15.8 us | 0.070 V |

The code changes 01 to 11, 11 to 01 and 10 to 11 settle within 7.5 us at tt
and ff_hot, and the clamp's latch never rises above 0.013 V. One row
fails: a code 11 sample at ss_cold_low reads -6.06 % against the 5 % of
gm_x1_ss_cold_low_samples, on top of a systematic -0.9 % at code 11. A
larger m at code 11 (0.75, Vd 1.5 times larger) is the next thing to try,
since curvature there reads only +0.43 % at ss_cold, 2.4 uA. The loop
margins, the mid-rail input and the layout were not run.

| Part | Size in the emulation | Reason |
|---|---|---|
| replica fingers 3 to 8 | 8/16 nfet_01v8, as fingers 1 and 2 | each code keeps the client unit's density |
| drain switches | pfet_01v8_lvt 4/0.35, body VDD | FA sits only 1.1 V above the grounded gate at ss_cold, 1.62 V |
| gate switches | nfet 1/0.5 with pfet 2/0.5, pull-down nfet 0.42/0.5 | no DC current; an open gate leaks about 5 pA into GB |
| Iref sinks | four stacks of two 2.0/14 a sink, two switched | 2.0 um carries Iref/4 within 1 %; 1.75 um ran 15 % short |
| share and clamp senses | extra series lengths shorted by nfet 1/0.5 | they scale with m; the kit's nfet stops at L = 20 um |
| folding degeneration | 4 or 8 more 20 um segments a unit, shorted by pfet 10/0.15 | about 0.14 V across at every code |
| tail and folding slave | 12 more bank quarters, 3 more slave quarters | the slave follows the tail (R1) |
| cm_bias stack and CMS slave | u units, gates switched | VCM recovers at u times the current after a start from VDD |
| clamp pull-down | one leg a tail unit | a sixteenth of the tail at every code |

The stack and pull-down fixes put switched parts into cm_bias and out_bank,
which review finding R7 wants in the drawn core.
