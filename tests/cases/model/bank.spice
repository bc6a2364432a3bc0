* a hand-written bank: four quarters a unit, each a 7/3.5 device under an 8/1 cascode
.subckt bank_quarter D G C S
xm1 n1 G S S sky130_fd_pr__nfet_01v8 w=7 l=3.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm2 D C n1 S sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends bank_quarter
.subckt bank_unit D G C S
xq1 D G C S bank_quarter
xq2 D G C S bank_quarter
xq3 D G C S bank_quarter
xq4 D G C S bank_quarter
.ends bank_unit
