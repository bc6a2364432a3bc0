# Crossings

Made by `make crossings` (bench/crossings.py) on commit 5e01bef. Each line is one crossing of
the specification's ranges (process, temperature, supply, and res and cap together) at one
Iref, with the worst figure over its runs: gm x R / N - 1 over the four copy pairs (gm bench),
the least VDS - VDSsat over the matched groups (gm bench), phase and gain margin (loop bench),
and the largest start-up error 20 us after a 1 us ramp with VG0 from 0, 0.45, 0.55 and 1 of VDD
(startup bench), with the largest step ratio of those runs. The last column names the cells
that every run of the line simulated extracted from their layout; the rest were schematic.
Nothing here is judged by CI.

| Crossing | Iref | gm error % | headroom V | PM deg | GM dB | settle % | step ratio | ripple % | extracted |
|---|---|---:|---:|---:|---:|---:|---:|---:|---|
| x_ss_0c_162_low | 1.6u | -0.37 | 0.079 | 99.7 | 13.3 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
| x_ss_0c_162_low | 2.4u | -0.10 | 0.086 | 104.1 | 12.5 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
| x_ss_0c_162_high | 1.6u | 0.15 | 0.079 | 99.8 | 13.4 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
| x_ss_0c_162_high | 2.4u | 1.04 | 0.098 | 100.8 | 13.7 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
| x_ss_0c_198_low | 1.6u | 0.05 | 0.087 | 100.2 | 13.0 | 0.001 | 0.000 | 0.0000 | cgm_core, rref |
| x_ss_0c_198_low | 2.4u | -0.12 | 0.118 | 103.8 | 12.3 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
| x_ss_0c_198_high | 1.6u | 0.17 | 0.097 | 99.9 | 13.3 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
| x_ss_0c_198_high | 2.4u | 1.06 | 0.118 | 101.0 | 13.6 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
| x_ss_85c_162_low | 1.6u | -0.37 | 0.053 | 101.5 | 13.9 | 0.005 | 0.000 | 0.0000 | cgm_core, rref |
| x_ss_85c_162_low | 2.4u | 0.12 | 0.057 | 133.7 | 12.3 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
| x_ss_85c_162_high | 1.6u | 0.03 | 0.093 | 102.7 | 12.4 | 0.001 | 0.000 | 0.0000 | cgm_core, rref |
| x_ss_85c_162_high | 2.4u | 0.51 | 0.059 | 105.4 | 13.1 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
| x_ss_85c_198_low | 1.6u | -0.42 | 0.054 | 102.4 | 13.3 | 0.025 | 0.003 | 0.0000 | cgm_core, rref |
| x_ss_85c_198_low | 2.4u | -0.36 | 0.116 | 137.4 | 11.3 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
| x_ss_85c_198_high | 1.6u | -0.13 | 0.112 | 102.3 | 12.2 | 0.005 | 0.000 | 0.0000 | cgm_core, rref |
| x_ss_85c_198_high | 2.4u | 0.39 | 0.070 | 104.7 | 12.5 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
| x_tt_0c_162_low | 1.6u | -0.34 | 0.073 | 100.0 | 13.2 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
| x_tt_0c_162_low | 2.4u | -0.06 | 0.089 | 104.4 | 12.4 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
| x_tt_0c_162_high | 1.6u | 0.20 | 0.073 | 100.3 | 13.4 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
| x_tt_0c_162_high | 2.4u | 1.14 | 0.089 | 101.6 | 13.6 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
| x_tt_0c_198_low | 1.6u | -0.33 | 0.082 | 100.3 | 13.0 | 0.001 | 0.000 | 0.0000 | cgm_core, rref |
| x_tt_0c_198_low | 2.4u | -0.08 | 0.108 | 104.1 | 12.3 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
| x_tt_0c_198_high | 1.6u | 0.21 | 0.089 | 100.4 | 13.3 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
| x_tt_0c_198_high | 2.4u | 1.15 | 0.108 | 101.7 | 13.6 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
| x_tt_85c_162_low | 1.6u | -0.34 | 0.053 | 101.9 | 13.7 | 0.012 | 0.000 | 0.0000 | cgm_core, rref |
| x_tt_85c_162_low | 2.4u | 0.10 | 0.064 | 133.2 | 12.1 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
| x_tt_85c_162_high | 1.6u | -0.08 | 0.085 | 102.9 | 12.4 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
| x_tt_85c_162_high | 2.4u | 0.56 | 0.067 | 105.7 | 13.0 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
| x_tt_85c_198_low | 1.6u | -0.40 | 0.054 | 102.5 | 13.2 | 0.016 | 0.000 | 0.0000 | cgm_core, rref |
| x_tt_85c_198_low | 2.4u | -0.33 | 0.112 | 135.5 | 11.3 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
| x_tt_85c_198_high | 1.6u | -0.10 | 0.103 | 102.5 | 12.3 | 0.003 | 0.000 | 0.0000 | cgm_core, rref |
| x_tt_85c_198_high | 2.4u | 0.45 | 0.067 | 105.1 | 12.6 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
| x_ff_0c_162_low | 1.6u | -0.32 | 0.067 | 100.3 | 13.0 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
| x_ff_0c_162_low | 2.4u | -0.02 | 0.081 | 105.0 | 12.4 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
| x_ff_0c_162_high | 1.6u | 0.24 | 0.067 | 101.0 | 13.3 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
| x_ff_0c_162_high | 2.4u | 1.23 | 0.081 | 102.7 | 13.6 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
| x_ff_0c_198_low | 1.6u | -0.32 | 0.074 | 100.5 | 12.8 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
| x_ff_0c_198_low | 2.4u | -0.04 | 0.099 | 104.6 | 12.3 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
| x_ff_0c_198_high | 1.6u | 0.26 | 0.083 | 101.0 | 13.2 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
| x_ff_0c_198_high | 2.4u | 1.25 | 0.099 | 102.8 | 13.6 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
| x_ff_85c_162_low | 1.6u | -0.32 | 0.058 | 102.0 | 13.4 | 0.013 | 0.001 | 0.0000 | cgm_core, rref |
| x_ff_85c_162_low | 2.4u | 0.13 | 0.062 | 131.0 | 12.0 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
| x_ff_85c_162_high | 1.6u | -0.04 | 0.080 | 103.2 | 12.3 | 0.001 | 0.000 | 0.0000 | cgm_core, rref |
| x_ff_85c_162_high | 2.4u | 0.63 | 0.061 | 106.3 | 13.0 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
| x_ff_85c_198_low | 1.6u | -0.39 | 0.059 | 141.7 | 12.9 | 0.024 | 0.001 | 0.0000 | cgm_core, rref |
| x_ff_85c_198_low | 2.4u | -0.30 | 0.104 | 132.7 | 11.3 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
| x_ff_85c_198_high | 1.6u | -0.06 | 0.097 | 102.9 | 12.2 | 0.001 | 0.000 | 0.0000 | cgm_core, rref |
| x_ff_85c_198_high | 2.4u | 0.52 | 0.061 | 105.7 | 12.6 | 0.000 | 0.000 | 0.0000 | cgm_core, rref |
