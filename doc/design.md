# cgm_bias design

## Operation

The reference current Iref enters IREF and is mirrored by NMOS sinks of one
unit size (2 x 7/14 um in series). One sink pulls Iref through R_ref from
VCM, so the replica pair sees gate A at VCM and gate B at VCM - Vd with
Vd = Iref x R_ref (41 mV at tt and 2 uA, with R_ref = 20.46 kOhm read by
the gm bench). A second sink pulls Iref
from folding node FB.

Each folding node gets I_T/2 from a slaved PMOS source plus 1.5 Iref from an
Iref source. The slaved part follows the tail through an I_T/4 slave unit in
the bank, so the pair's common-mode current is cancelled at FA and FB and
both cascode branches carry Iref whatever I_T is. The B branch feeds the
NMOS summer mirror, whose output meets the A branch on VG0. The current into
VG0 is Iref - (iA - iB). When gm is low, iA - iB falls short of Iref, VG0
rises and the tail grows, until iA - iB = Iref, that is gm x R_ref = 1 for a
pair whose chord transconductance equals its small-signal one. The ratio of
the two Iref sinks sets the target, and Iref itself cancels.

VG0 drives a bank of identical cascoded units: the replica's tail, outputs
of 1, 2, 4 and 8 units, and the two I_T/4 slaves. The bank's gates form the
loop's dominant pole. cm_bias builds VCM from a full pair unit at I_T/2 (the
pair's own current density) over a wide headroom diode, so the tail node
sits at 0.49 to 0.53 V at every corner (gm bench, schematic).

## Sizing

Devices were sized from the gm/ID tables in `tables/gmid.md`; the reasons
are next to each device in `cells/`. The main choices:

| Device | Size (um) | Why |
|---|---|---|
| replica pair | 16/16 nfet_01v8 | gm/ID near 11.5 at ss_cold limits curvature under 2 % at Vd = 55 mV; 256 um2 for offset |
| R_ref | 4 x 21 x 1.41 res_high_po | 20.4 kOhm at tt, straight segments |
| Iref sinks, summer mirror | 2 x 7/14 nfet in series | W/L 0.25, 196 um2: 0.25 % matching |
| folding sources | 20/20 and 12/20 pfet_01v8_lvt, 0.2 V degeneration | A against B about 0.2 % of the source current, by hand |
| PMOS cascodes | 10/1 pfet_01v8_lvt | low VSG keeps VBPC at 0.48 V or more at ss_cold (gm bench) |
| bank unit | 12/4 over 12/1 nfet_01v8 | gm/ID near 12; about 5 pF on VG0 (by hand) for loop speed |

Curvature is the largest systematic term. In weak inversion the error is
about (Vd gm/ID)^2/12, so it grows with Iref and with cold. A DC sweep of
the pair alone at ss_cold, res high and 2.4 uA, run once while sizing and not
kept as a bench, gave +1.7 % at gm/ID 11.5. The gm bench on the whole
schematic reads +1.04 % there.

## Start-up and collapse

With VG0 at ground the A branch gives 1.5 Iref and the mirror takes back
0.5 Iref, so VG0 slews up at Iref over the bank's capacitance. The clients'
gates load VCM with about 40 pF, so a kick in cm_bias pulls VCM up from
power-up and releases once the slaved feed flows.

If the tail ever draws more than the folding sources give, both folding
nodes fall, both cascodes cut off and nothing would drive VG0. A sense PMOS
on each folding node copies its cascode's VSG; when neither branch carries
more than about Iref/3, the clamp pulls VG0 down. One starving branch is not
enough, since the B branch alone starves for a few us in every normal start
while the slave diode catches up.

## Benches

Each bench is a plain ngspice deck in `bench/`. The fixtures are in
`bench/fixtures.spice`. Every bench loads the block with `client_fixture`,
which holds the four copy pairs (their gates GA and GB are ports) and the
R_ref meter. The chip's reference is a kit PMOS mirror on the same supply,
fed by a behavioural sink. The decks include `cells/cgm_bias.spice`, whose
`cgm_bias_split` carries the summer output (SUM) and the VG0 net on separate
ports. `cgm_bias` ties them together, and the loop bench opens them with
its Tian probe.

| Bench | Analysis | Figures |
|---|---|---|
| function | power-up transient, then a 2 mV differential step on all four copy pairs | gm_err_pct, gmr_x1 .. gmr_x8 |
| gm | operating point, then +-0.5 mV about VCM | err_x1_pct .. err_x8_pct, headroom nodes |
| supply | the same at 1.62 and 1.98 V | change_x1_pct .. change_x8_pct |
| loop | AC with a Tian probe between SUM and the whole VG0 net | pm_deg, crossover_hz, gain_margin_db |
| startup | a reference power-up, then VG0 held at rail x VDD through the ramp | settle_x1_pct .. settle_x8_pct, overshoot_pct, ref_gm_err_pct, switch_leak_pa, hold_error_mv |
| idd | power-up transient to idle, with the reference and the loads on supplies of their own | core_ua |

R_ref is read on a bench copy of `rref` at VCM's common mode and Iref, with
its own mismatch draw, as a client's load resistor would have. The loop and
start-up figures are computed by `bench/measure.py`, which has its own tests
in `tests/test_measure.py`.

### Start-up bench

The reference run is a plain power-up in 1 us. Its final currents are the
average of the last 17 us, and its gm x R is read from a 2 mV step at
150 us.

The forced run holds VG0 at rail x VDD through the row's ramp with a kit
transmission gate (8/1 nfet_01v8 and 16/1 pfet_01v8) and releases it with
10 ns edges. The switch stays open for the whole reference run, with its
far side at rail x VDD. While open, its gates sit 0.3 V beyond the rails.
We need both the overdrive and the long channels because the first switch
(0.15 um, PMOS gate at 2 V) leaked 25 nA into VG0 at ff_hot with its far
side at VDD, and the reference run's gm error then read -1.14 % for rail 0
and +1.34 % for rail 1. The bench prints the current the switch draws from
VG0 between 100 and 150 us (switch_leak_pa, at most 1.6 pA, at ff_hot)
and how far VG0 sits from its forced value at the end of the ramp
(hold_error_mv, down to -63 mV at VDD after a 1 ms ramp, where the first
switch gave -67 mV).
