* cgm_range: the R range's switched parts beside the core

* gate switch: OUT follows IN while EN is high, and is held at VSS otherwise
.subckt gate_switch IN OUT EN ENB VDD VSS
* 1/0.5 and 2/0.5: no DC current flows, so only the off-state leakage into IN matters (pA)
xn IN EN OUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp IN ENB OUT VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends gate_switch

* plate switch: the same at four times the width, for the VG0 plates
* 4/0.5 and 8/0.5: at most 2.2 kOhm with VG0 at 0.46 to 0.62 V, so 6 pF behind it act up to 12 MHz
.subckt plate_switch IN OUT EN ENB VDD VSS
xn IN EN OUT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp IN ENB OUT VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends plate_switch

.subckt cgm_range RSEL1 RSEL0 IREF VCM GB FA FB VG0 CLD STARVE VC2 VC3 GB2 GB3 dA2 dB2 dA3 dB3 VG2 VG3 VDD VSS
xlogic RSEL1 RSEL0 T2 T2B T3 T3B IREF VDD VSS rsel_logic

* switched gate nets
* VCk and GBk feed the replica's extra fingers and cm_bias's stack, VGk the bank's extra units
xsc2 VCM VC2 T2 T2B VDD VSS gate_switch
xsc3 VCM VC3 T3 T3B VDD VSS gate_switch
xsb2 GB GB2 T2 T2B VDD VSS gate_switch
xsb3 GB GB3 T3 T3B VDD VSS gate_switch
xsg2 VG0 VG2 T2 T2B VDD VSS gate_switch
xsg3 VG0 VG3 T3 T3B VDD VSS gate_switch

* drain switches of the core's range fingers: two a side at codes 10 and 11, four more at code 11
* The replica holds its chord at 1/R_ref, so u units of it give each client unit 1/(u R_ref)
* at the unit's own density. The PMOS drain switches keep an off finger's drain junction off
* FA and FB; 4/0.35 lvt, since FA sits only 1.1 V over VSS at ss_cold, 1.62 V.
xwa2 FA T2B dA2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwb2 FB T2B dB2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwa3 FA T3B dA3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwb3 FB T3B dB3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Iref split
* A third of the input diode beside it at codes 10 and 11, and another at code 11, so every
* copy of IREF (both sinks, the share, the clamp's senses, cm_bias's feed, casc_bias) runs at
* 0.75 and 0.6 Iref: Vd falls to hold curvature as the unit current falls, casc_bias's
* cascode gates fall with the tail's VG0, and the sinks' ratio, which sets gm x R, is
* untouched. The split's own size only sets how far Vd falls.
xe1 ne1 IREF ne2 VSS sky130_fd_pr__nfet_01v8 w=2.33 l=14 ad=0.6757 as=0.6757 pd=6.24 ps=6.24
xe2 ne2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2.33 l=14 ad=0.6757 as=0.6757 pd=6.24 ps=6.24
xes IREF T2 ne1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xe3 ne3 IREF ne4 VSS sky130_fd_pr__nfet_01v8 w=2.33 l=14 ad=0.6757 as=0.6757 pd=6.24 ps=6.24
xe4 ne4 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2.33 l=14 ad=0.6757 as=0.6757 pd=6.24 ps=6.24
xet IREF T3 ne3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VG0 capacitance, switched at its gate side
* The loop gain's common-mode shelf falls with VG0's capacitance and rises with the tail, so
* the bigger tail at codes 10 and 11 needs more of it: without, the gain margin read 8.4 and
* 7.2 dB at fs_hot_low. About 6 pF at codes 10 and 11 and 4 pF more at code 11. The plates'
* gates reach VG0 only through their switches and are held at VSS while off, because an off
* plate with its gate on VG0 still loaded VG0 with its depletion capacitance and slowed the
* start from VDD at code 01.
xsp2 VG0 PC2 T2 T2B VDD VSS plate_switch
xsp3 VG0 PC3 T3 T3B VDD VSS plate_switch
xca1 VSS PC2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58
xca2 VSS PC2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58
xca3 VSS PC2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcb1 VSS PC3 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcb2 VSS PC3 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58

* collapse clamp: one more pull-down leg for each added tail unit
xk3a VG0 CLD nk3a VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk4a nk3a VG2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=2.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xk3b VG0 CLD nk3b VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk4b nk3b VG3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=2.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xk3c VG0 CLD nk3c VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk4c nk3c VG3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=2.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* starve bleed: one more leg for each added tail unit
xk5a VG0 STARVE nk5a VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk6a nk5a VG2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=2.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xk5b VG0 STARVE nk5b VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk6b nk5b VG3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=2.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xk5c VG0 STARVE nk5c VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk6c nk5c VG3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=2.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
.ends cgm_range
