* a hand-written cgm_core in the schematic's style, with R_ref as an instance of rref
.subckt rref P N B
xr1 P n1 B sky130_fd_pr__res_high_po_1p41 l=21
xr2 n1 N B sky130_fd_pr__res_high_po_1p41 l=21
.ends rref
.subckt cgm_core IREF VCM VG0 TAIL SLV CMS VBNC VBPC VBP VDD VSS
xpa1 FA VCM TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrref VCM GB VSS rref
.ends cgm_core
