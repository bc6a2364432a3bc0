* a cgm_core line whose width is no number
.subckt cgm_core IREF VCM VG0 TAIL SLV CMS VBNC VBPC VBP VDD VSS
X0 TAIL VCM fa VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8u7 l=16
.ends cgm_core
