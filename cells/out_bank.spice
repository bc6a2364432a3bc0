* out_bank: cascoded NMOS units on VG0 and VBNT

.subckt bank_quarter D G C S
* 7/3.5: four make a unit of W/L 8, gm/ID 16 at 10 uA, VDSsat 0.1 V; 98 um2 a unit
* puts about 13 pF on VG0, which keeps the common-mode shelf of the loop gain under 0 dB
xm1 n1 G S S sky130_fd_pr__nfet_01v8 w=7 l=3.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
* cascode 8/1 at the Iref cascodes' density at ss_cold, 2.5 times it at ff_hot
xm2 D C n1 S sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends bank_quarter

* Every ratio in the bank is a count of equal quarters, because a narrower device lands in
* another model bin (a 5/2.5 quarter once ran 8.5 % short of a 20/2.5 unit).
.subckt bank_unit D G C S
xq1 D G C S bank_quarter
xq2 D G C S bank_quarter
xq3 D G C S bank_quarter
xq4 D G C S bank_quarter
.ends bank_unit

.subckt out_bank VG0 VG2 VG3 VBNT TAIL IOUT1 IOUT2 IOUT4 IOUT8 SLV CMS VSS
* replica tail
xt TAIL VG0 VBNT VSS bank_unit

* outputs 1, 2, 4, 8
xo1 IOUT1 VG0 VBNT VSS bank_unit
xo2a IOUT2 VG0 VBNT VSS bank_unit
xo2b IOUT2 VG0 VBNT VSS bank_unit
xo4a IOUT4 VG0 VBNT VSS bank_unit
xo4b IOUT4 VG0 VBNT VSS bank_unit
xo4c IOUT4 VG0 VBNT VSS bank_unit
xo4d IOUT4 VG0 VBNT VSS bank_unit
xo8a IOUT8 VG0 VBNT VSS bank_unit
xo8b IOUT8 VG0 VBNT VSS bank_unit
xo8c IOUT8 VG0 VBNT VSS bank_unit
xo8d IOUT8 VG0 VBNT VSS bank_unit
xo8e IOUT8 VG0 VBNT VSS bank_unit
xo8f IOUT8 VG0 VBNT VSS bank_unit
xo8g IOUT8 VG0 VBNT VSS bank_unit
xo8h IOUT8 VG0 VBNT VSS bank_unit

* slaves: the folding sources' diode and the cm_bias feed, one quarter each
* The diode's slave has no cascode, so SLV can fall to about 0.15 V and the folding
* sources follow a tail of twice its working current; it runs 2 to 4 % long, which
* only adds to both branches.
xs1 SLV VG0 VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=3.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xs2 CMS VG0 VBNT VSS bank_quarter

* the range's extra units, on the switched gates VG2 (codes 10, 11) and VG3 (code 11)
* The tail grows to u units; both slaves grow with it, so that the folding sources and
* cm_bias's stack keep one unit's share of the tail at every code.
xt2 TAIL VG2 VBNT VSS bank_unit
xt3a TAIL VG3 VBNT VSS bank_unit
xt3b TAIL VG3 VBNT VSS bank_unit
xs1b SLV VG2 VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=3.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xs1c SLV VG3 VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=3.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xs1d SLV VG3 VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=3.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xs2b CMS VG2 VBNT VSS bank_quarter
xs2c CMS VG3 VBNT VSS bank_quarter
xs2d CMS VG3 VBNT VSS bank_quarter

* wire loads (estimated)
cw1 VG0 VSS 60f
cw2 VBNT VSS 40f
.ends out_bank
