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

```
 IREF ──► Iref mirror ──► sinks: R_ref, FB, bias copies
                                  │
 VCM ─┬──────── gate A            │
      └─ R_ref ─ gate B = VCM - Iref x R_ref
                 replica pair, tail unit from out_bank
                  FA │       │ FB ◄── folding sources: I_T/2 slaved + 1.5 Iref
                     │       │
                   PMOS cascodes (VBPC)
                     │       │
                     ▼       ▼
                    VG0 ◄── summer mirror (input on B); collapse clamp
                     │
  out_bank: tail, IOUT1, IOUT2, IOUT4, IOUT8, I_T/4 slaves for the folding
            sources and for cm_bias, which makes VCM
```

The blocks are hand-written SPICE subcircuits in `cells/`: `cgm_core`
(replica pair, R_ref, Iref mirror and sinks, folding sources, cascodes,
summer mirror, collapse clamp), `rref`, `casc_bias`, `cm_bias`, `out_bank`,
and the wiring-only top levels `cgm_bias_split` and `cgm_bias`. The design is explained in
`doc/`, with the review of the plan in `doc/design_review.rst` and the
failures met on the way in `doc/notes.md`.

## Results

Every figure below comes from the `signoff run signoff/cgm_bias.toml` inside
`.ci/run` on a clean clone of commit d29282d, on the schematic (no layout is
drawn yet), at the corners tt (27 C, 1.8 V),
ss_cold (ss, 0 C, 1.62 V, res and cap high) and ff_hot (ff, 85 C, 1.98 V, res
and cap low), for Iref of 1.6, 2 and 2.4 uA. Mismatch rows use 30 fixed-seed
samples at tt. The worst value over all those runs is given.

| Row | Limit | Worst (schematic) | Where |
|---|---|---|---|
| function_tt: total gm x R / 15 - 1, power-up transient | within 5 % | -0.32 % | tt, 1.6 uA |
| function: the same at every corner | within 5 % | -1.14 % | ff_hot, 1.6 uA |
| gm_x1 .. gm_x8: gm x R / N - 1 of each copy pair | within 5 % | -1.15 % | ff_hot, 1.6 uA, x8 |
| gm_sigma_x1 .. x8: sigma under mismatch | at most 2.5 % | 1.22 % | tt, 1.6 uA, x8 |
| stretch: the same | at most 1.5 % | 1.22 % | tt, 1.6 uA, x8 |
| supply_x1 .. x8: change from 1.62 to 1.98 V | within 1 % | -0.19 % | ff_hot, 2.4 uA |
| loop_pm: phase margin | at least 55 deg | 83.6 deg | ss_cold, 1.6 uA |
| start_x1 .. x8: error from 20 us after the ramp | at most 1 % | 0.21 % | ff_hot, 1.6 uA, 1 us ramp from 0 |
| idd_core: core supply current, typical | at most 40 uA | 37.1 uA | tt, 2.4 uA |
| model_agreement | within 1 pp | not built yet | |

Two rows of the project's own back the start-up rows: the start-up bench's
reference run must itself hold gm x R within 5 % (worst -1.14 %), and VG0
released from 0.45 or 0.55 of VDD must settle like the rails do (worst
0.20 %). Items not built yet, and every row still unmet, are listed in
`signoff/pending`, which CI prints.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IREF | in | 2 uA ±20 %, sourced into the pin by the chip's reference; the pin sits at 0.74 to 0.83 V (gm bench, schematic) |
| VCM | out | common-mode bias for the client pairs' gates, no DC load; up to 15 pair units (about 40 pF by hand) |
| IOUT1, IOUT2, IOUT4, IOUT8 | out | cascoded sinks of N x I_T into the client pairs' common sources |

I_T is 10.4 uA at tt and spreads from 7.6 uA (ss_cold) to 16.9 uA (ff_hot) in
the gm bench on the schematic, since gm, not current, is held. A client built from N replica units (16/16 um
nfet_01v8 a side) at N x I_T has gm = N/R_ref. A client that wants a short
channel needs its own replica.

## Use

The project needs ngspice, the sky130A kit under `$PDK_ROOT`, Python 3 with
NumPy, and `signoff`, the project's sign-off tool. Only a run whose last line
is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on
the pending list.

Run the function bench at typical and print each copy pair's gm x R / N:

    make function

Run the tests, the unit tests of the measurement code and `signoff run` on
every configuration in `signoff/`, then print `signoff/pending`:

    make test

Both targets install what they need first (`make setup`). `make tables`
remakes the gm/ID tables in `tables/gmid.md` that the devices were sized
from. The whole of `.ci/run` took 65 s on a clean clone on this machine (8 cores).
