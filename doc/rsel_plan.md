# Programmable R range: the plan

This is the design that RSEL1 and RSEL0 were to add to cgm_bias, as it went to
its design review. Nothing of it is built. Code 01 is today's block, and every
figure there must stay as it is. The review's findings (R1 to R13) are in the
design review, and the direction they leave is at the end of this note.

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
unit alone (build/exp/rsel/op.py, schematic devices, R_ref at the corner's
resistor value).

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
