# cgm_bias

cgm_bias is a constant-transconductance bias generator for SKY130 at 1.8 V,
made for the CML and TIA stages of an optical-link receiver. It holds the gm
of every client differential pair at N/R_ref over process, supply
(1.62 to 1.98 V) and temperature (0 to 85 C), from a 2 uA reference current,
for under 40 uA of its own.

A replica nfet_01v8 pair sees Vd = Iref x R_ref between its gates, across a
res_high_po resistor. A folded-cascode current summer integrates
iA - iB - Iref onto the tail gate VG0 until iA - iB = Iref, which is
gm x R_ref = 1 to within the pair's curvature. The value of Iref cancels
from that product. A cascoded mirror bank copies the tail current to
outputs of 1, 2, 4 and 8 units, and each output feeds a client pair made of
N replica units, so the client's gm is N/R_ref.

Two static inputs, RSEL1 and RSEL0, choose the gm of a client unit: 50, 25
or 12.5 uS at codes 01, 10 and 11, as if R_ref were 20, 40 or 80 kOhm. The
block does not switch R_ref; it makes the replica one, two or four client
units, with the tail and its slaves to match, so each unit gets
1/(u R_ref). Code 00 (100 uS) is not built and runs as code 01.

```
 IREF ──► Iref mirror ──► sinks: R_ref, FB, the diode's Iref share, clamp senses
                                  │
 VCM ─┬──────── gate A            │
      └─ R_ref ─ gate B = VCM - Iref x R_ref
                 replica pair, tail unit from out_bank
                  FA │       │ FB ◄── slaved folding units: I_T/2 + 1.5 Iref a side
                     │       │
                   PMOS cascodes (VBPC)
                     │       │
                     ▼       ▼
                    VG0 ◄── summer mirror (input on B); collapse clamp (latch); starve bleed
                     │
  out_bank: tail, IOUT1, IOUT2, IOUT4, IOUT8, quarter slaves for the folding
            diode and for cm_bias, which makes VCM and keeps it up at power-up
```

The blocks are hand-written SPICE subcircuits in `cells/`: `cgm_core`
(replica pair with the R range's extra fingers, R_ref, Iref mirror and
sinks, folding units, cascodes, summer mirror, collapse clamp, starve
bleed), `rref`,
`casc_bias`, `cm_bias`, `out_bank`, `cgm_range` (the R range's switches,
Iref split, VG0 capacitors and the clamp's and the bleed's legs),
`rsel_logic` (Schmitt inputs
and the code lines), and the wiring-only top levels `cgm_bias_split` and
`cgm_bias`. The core is drawn by `layout/cgm_core.py` and simulated
extracted; the other blocks stay schematic. The design is explained in `doc/design.md`, the reviews are in
`doc/design_review.rst`, the failures met on the way in `doc/notes.md`, and
the runs at every crossing of the ranges in `doc/crossings.md`.

## Results

Every figure below comes from the `.ci/run` on commit 5078576 (57 min 7 s on
8 cores, a clean clone with `../shared` beside it and an empty HOME).
The rows are judged on cgm_bias with its core and R_ref extracted from their
layout by Magic and the bank, bias blocks, the R range's switches and logic
and the client pairs as schematic. signoff labels these rows "met on the
schematic", because the top level has no layout of its own. The worst is
taken over tt, ss_cold and ff_hot, the project corners ss_hot_low,
tt_hot_low, ss_cold_low, fs_hot_low (fs, 85 C, 1.62 V, res low) and
sf_hot_high (sf, 85 C, 1.62 V, res high), and Iref of 1.6, 2 and 2.4 uA.
cgm_core ends `SIGNOFF PASS`. cgm_bias met 115 of its 116 rows and caught
its five planted faults; the one miss, an outlier of the x1 gm error under
mismatch at ss_cold_low, is below and on the pending list, so cgm_bias
ends `SIGNOFF OPEN`.

At code 01, the block as it was before the R range:

| Row | Limit | Worst | Where |
|---|---|---|---|
| gm x R / N - 1, x1 .. x8 (gm bench) | ±5 % | +1.04 % | ss_cold, 2.4 uA |
| total gm x R / 15 - 1 after power-up (function bench) | ±5 % | +1.02 % | ss_cold, 2.4 uA |
| sigma of the gm error, x1 .. x8, 30 samples | at most 2.5 % | 1.69 % (x1) | tt, 1.6 uA |
| sigma of the x1 gm error, stretch | at most 1.5 % | 1.69 %, missed | tt, 1.6 uA |
| x1 gm error of each of 30 samples at ss_cold_low | ±5 % | -6.57 %, missed | 1.6 uA, sample 13 |
| supply change 1.62 to 1.98 V, x1 .. x8 | ±1 % | -0.58 % | fs_hot_low, 2.4 uA |
| loop phase margin | at least 55 deg | 95.1 deg | ss_cold, 2.4 uA |
| loop phase margin, 10 mismatch samples | at least 55 deg | 101.0 deg | ff_hot, 1.6 uA |
| loop gain margin | at least 10 dB | 11.1 dB | fs_hot_low, 2 uA |
| start-up error from 20 us after the ramp, VG0 from 0 or VDD | at most 1 % | 0.013 % | ff_hot, 1.6 uA, 1 us ramp, from VDD |
| the same, VG0 from 0.45 or 0.55 of VDD | at most 1 % | 0.0049 % | ff_hot, 1.6 uA |
| the same from 0, 10 mismatch samples | at most 1 % | 0.0011 % | ff_hot, 1.6 uA |
| the same from VDD, 30 mismatch samples (ff_hot, ss_hot_low, tt_hot_low and fs_hot_low, 1.6 uA) | at most 1 % | 0.046 % | ss_hot_low, sample 18 |
| the same from VDD with the clamp's latch held off (fs_hot_low and tt_hot_low, 1.6 uA, codes 01 and 11) | at most 1 % | 0.017 % | fs_hot_low, code 11 |
| the starve bleed's gate at rest, 30 mismatch samples (sf_hot_high, 2.4 uA, codes 01 and 10) | at most 0.1 V | 4.2 mV | code 01, sample 4 |
| ripple of each output at rest | at most 0.1 % | 4.2e-5 % | sf_hot_high, 1.6 uA |
| step check (change at half the step over a tenth of the margin) | at most 1 | 0.0015 | tt_hot_low, 1.6 uA, from VDD, sample 18 |
| core supply current, typical | at most 40 uA | 37.8 uA | tt, 2.4 uA |
| least VDS - VDSsat of any matched group | at least 0.02 V | 0.041 V (bank) | sf_hot_high, 2.4 uA |
| output working voltage above its compliance, x1 and x8 | at least 0.02 V | 0.202 V | sf_hot_high, 2.4 uA |
| model against transistors, x1 gm error | ±1 pp | +0.010 pp | ss_cold, 2.4 uA |
| model's tail current against the transistors' | ±0.5 % | -0.023 % | fs_hot_low, 1.6 uA |
| model's current accounting at the summer | ±0.05 % | +0.0001 % | ff_hot, 1.6 uA |
| model's Iref term (FB sink against R_ref sink) | ±0.5 % | -0.009 % | fs_hot_low, 1.6 uA |

At codes 10 and 11 (25 and 12.5 uS a unit), the R range's own rows:

| Row | Limit | Worst | Where |
|---|---|---|---|
| gm x R / N - 1, x1 .. x8, with R the code's R_ref | ±5 % | +2.00 % | code 11, ss_cold, 2.4 uA |
| sigma of the gm error, x1 .. x8, 30 samples | at most 2.5 % | 1.91 % (x1) | code 11, tt, 1.6 uA |
| supply change 1.62 to 1.98 V | ±1 % | +0.32 % | code 11, ss_cold, 2.4 uA |
| loop phase margin | at least 55 deg | 85.5 deg | code 11, ss_cold, 2.4 uA |
| loop gain margin | at least 10 dB | 11.5 dB | code 10, fs_hot_low, 1.6 uA |
| least VDS - VDSsat of any matched group | at least 0.02 V | 0.048 V (bank) | code 11, sf_hot_high, 2.4 uA |
| core supply current, typical | at most 40 uA | 26.4 uA | code 10, tt, 2.4 uA |
| start-up error 20 us after a 1 us ramp, VG0 from 0 or VDD (code 11, ss_cold and ff_hot, 1.6 uA) | at most 1 % | 0.0043 % | ss_cold, from 0 |
| the same from VDD, 30 mismatch samples (code 11, sf_hot_high, 1.6 uA) | at most 1 % | 0.089 % | sample 15 |
| error 20 us after a code change, 00 to 11 and 11 to 01 (tt, ff_hot, ss_cold, 1.6 uA) | at most 1 % | 0.069 % | ss_cold, 11 to 01 |
| the collapse clamp's CLD during a code change | at most 0.5 V | 0.25 mV | ff_hot, 11 to 01 |
| error 20 us after an RSEL pin held at VDD/2 for 50 us is driven (codes 01 and 11, tt and ff_hot, 1.6 uA) | at most 1 % | 0.053 % | tt, code 01, RSEL1 held |
| the Schmitt inputs' draw with a pin at VDD/2 | at most 10 uA | 0.28 uA | ff_hot, code 01, RSEL0 held |
| step checks of the transients above | at most 1 | 0.0071 | code change 00 to 11, ss_cold |

The one miss is our own row that holds every sample of the x1 gm error
within ±5 % at ss_cold_low, 1.6 uA. Two of its 30 samples read -6.57 and
-5.19 %, with every headroom of those samples positive. The sigma there is
1.99 %, so ±5 % is about 2.5 sigma, and by a normal distribution a fresh
draw of 30 samples puts a sample outside it about one time in three. The
starve bleed's devices entered the netlist and moved every sample's draw,
while the nominal error stayed at -0.334 %; the draw before, on the
circuit without the bleed, read -3.76 to +4.06 %. `signoff/pending` lists
it.

Code 00 is not built, and the range's start-up rows for code 10 and at the
other corners, like its code changes and held pins at the other corners,
run only in `make crossings`, which has not been run on this design. Only
the start from VDD at 1.6 uA with a 1 us ramp has run at all 40 crossings,
at codes 01 and 11 (startup bench, extracted core, no mismatch). On this
design with the clamp's latch held off it reads 0.013 % at worst at code
01 (ff, 85 C, 1.62 V, res low) and 0.062 % at code 11 (sf, 0 C, 1.62 V,
res high), and every start is within 1 % by 15.2 us (commit 47aa015). On
the design before the starve bleed (commit c786ab0), 30 mismatch samples
at the slowest crossing of each code read 0.58 % (code 01, ss, 85 C,
1.98 V, res low) and 0.39 % (code 11), within 1 % but nearer to it than
the rows in CI, which do not run those crossings.

The core's own configuration checks its sink ratio, which sets gm x R, on
the extracted core alone: 0.99995 at its worst corner (limit 0.995 to
1.005). Its matching bench reads no difference of diffusion ends, well
distance or metal between the sides of any matched group, the pair and the
range's two sets of fingers among them, the replica row 14 um from the
nearest well, and no difference between the drawn SA/SB and the
schematic's. It has no DRC error in the kit's KLayout deck or in Magic's
full rules, and its LVS matches. cgm_bias catches its five planted faults:
a missing x8 unit, on gm_x8, an FB sink drawn 13.6 um long instead of
14 um, on the model's Iref term, a slip in the error model that takes the
replica's chord over half of Vd, on model_agreement, the folding diode's
slave left at one quarter at every code, on range_gm_x1, and the bleed's
leg in the core wired to the latch's output instead of STARVE, on
start_vdd_unclamped_x1. cgm_core catches its own three: a shorted R_ref
segment and the replica pair's gates swapped in the core's schematic by
LVS, and a pair finger moved to a diffusion end by the matching row. The
runs at every crossing of the ranges, fs and sf among them, are recorded
for code 01 in `doc/crossings.md`. `signoff/pending` lists what is still
open: the stretch row above, the sample outlier at ss_cold_low, the
extraction's missing SA/SB (a 'tool:' row), code 00, the R range's undrawn
switches, the model at codes 10 and 11, and the crossings at every code.

Against the run before the R range (commit 479a9bb), two code 01 figures
moved the wrong way while staying inside their limits, where the R range
was to leave code 01 as it was: the least phase margin fell from 96.8 to
95.1 deg, and the least gain margin from 12.0 to 11.1 dB. Both stand in
`signoff/pending`.

The error model predicts the x1 copy pair's gm from the blocks, each run
alone (the replica pair, the summer, the bank with the blocks it feeds, and
the copy pair), and solves the loop's balance itself, so its agreement with
the transistors is a prediction and not a restatement. The datasheet,
`doc/datasheet.md`, gives the characteristics, that error budget term by
term at each corner beside the transistors, the sigma budget, the output
noise by source and the curves, all from the same run.

## Layout

![cgm_core layout](doc/cgm_core_layout.png)

The core takes 362.11 x 99.48 um (36 023 um2, of which R_ref is 367 um2).
`layout/cgm_core.py` draws it and writes `build/gds/cgm_core.gds`, which is
not committed. The replica row holds the pair and the R range's twelve
extra fingers as eight A|B and B|A islands, the code 01 pair in the middle
and each code's set common-centroid about it; the row is about 300 um long
and sets the core's width, and the space under it right of the folding
units is free for the range's switches, which are not drawn yet. Every
matched group is drawn with the same diffusion ends, well distances and
metal on its two sides, and the replica row 14 um from every well; the
core's matching bench reads these from the GDS, and the schematic carries
each matched device's drawn SA and SB.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IREF | in | 2 uA ±20 %, sourced into the pin by the chip's reference; the pin sits at 0.72 to 0.84 V |
| VCM | out | common-mode bias for the client pairs' gates, no DC load; up to 15 pair units (about 40 pF) |
| IOUT1, IOUT2, IOUT4, IOUT8 | out | cascoded sinks of N x I_T into the client pairs' common sources |
| RSEL1, RSEL0 | in | R range code, static CMOS levels from a register on VDD; Schmitt inputs, each pulled low by about Iref/10; 01 is 50 uS a unit, 10 is 25 uS, 11 is 12.5 uS; 00 is not built and runs as 01 |

I_T is 10.4 uA at tt and spreads from 7.6 uA (ss_cold) to 18.2 uA (ss, 85 C,
1.62 V, res low) in the gm bench of the same run, since gm, not current, is held. A client
built from N replica units (16/16 um nfet_01v8 a side, as two 8/16 fingers)
at N x I_T has gm = N/R_ref. A client that wants a short channel needs its
own replica.

## Use

The project needs ngspice, the sky130A kit under `$PDK_ROOT`, Magic, Netgen
and KLayout, Python 3 with NumPy, gdstk and Matplotlib, and `signoff`, the project's
sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means every failure is on the pending list.

Run the function bench at typical and print each copy pair's gm x R / N:

    make function

Run the tests, the unit tests of the measurement code and `signoff run` on
every configuration in `signoff/`, then print `signoff/pending`:

    make test

Both targets install what they need first (`make setup`) and draw the core
(`make layout`). `make crossings` runs the shortest benches at every
crossing of the ranges and rewrites `doc/crossings.md`; it is not part of
CI. `make tables` remakes the gm/ID tables in `tables/gmid.md` that the
devices were sized from, and `make layout-png` the picture above. The
datasheet's curves come from `make records`, which runs the benches behind
them on the schematic and on the extracted core into `build/records`, and
`make plots`, which draws them into `doc/plots`; neither is part of CI.
After `make test`, `make datasheet RUN="..."` writes `doc/datasheet.md`
from its template and the run just made, named by RUN.

`.ci/run` installs the Python packages, checks that the machine's tools
are on PATH and runs `make test`. On a clean clone of commit 5078576, with
`../shared` beside it and an empty HOME, it took 57 min 7 s on 8 cores and
gave every figure above; cgm_bias ended `SIGNOFF FAIL` there, on the
outlier above, which the next commit, 47aa015, put on the pending list.
The `.ci/run` on 47aa015 took 55 min 21 s, gave the same figures and ends
`SIGNOFF OPEN` for cgm_bias and `SIGNOFF PASS` for cgm_core. That is
still far over the 30 minutes that CI aims at: the start-up bench takes
most of it, and the model and compliance benches lose time to operating
points that converge only by ngspice's transient fallback (see the notes
on CI time with the R range). The time stands in `signoff/pending`.

Every bench takes the R range's code as `rsel` (0 to 3, 1 by default), for
example `signoff sim signoff/cgm_bias.toml gm --corner tt --at iref=2u
--at rsel=3`; the client loads and the R_ref meter follow the code.
`make crossings` runs the shortest benches at every crossing at codes 01,
10 and 11, with the code changes and the held pins.
