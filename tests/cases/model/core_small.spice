* a hand-written cgm_core in the extracted style: drains and sources swapped on some devices,
* a dummy, a continuation line and parasitic capacitors
.subckt cgm_core IREF VCM VG0 TAIL SLV CMS VBNC VBPC VBP VDD VSS
X0 TAIL VCM fa VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=16
X1 fb gb TAIL VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=16
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=0 ps=0 w=8 l=16
X3 nr2 IREF nr1 VSS sky130_fd_pr__nfet_01v8 ad=2.03 pd=14.58 as=2.03 ps=14.58
+ w=7 l=14
X4 VSS IREF nr2 VSS sky130_fd_pr__nfet_01v8 ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=14
X5 fa SLV net_1 VDD sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.29 as=4.64 ps=32.58 w=16 l=8
X6 VDD net_2 VDD sky130_fd_pr__res_high_po_1p41 l=27
X7 VDD VDD VDD sky130_fd_pr__res_high_po_1p41 l=27
X8 net_3 gb VSS sky130_fd_pr__res_high_po_1p41 l=21
X9 fb VBPC mb fb sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
X10 nk3 cld VG0 VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
C0 fa VSS 1.2e-15
.ends cgm_core
