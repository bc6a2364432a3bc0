* cm_bias: VCM from a pair-unit diode over a headroom diode, with a keeper for power-up
.subckt cm_bias CMS IREF VCM VC2 VC3 VDD VSS

* slaved feed
* 32/1 lvt diode on the bank's I_T/4 slave, copied twice, so the stack runs at I_T/2;
* wide and short for a low VDSsat (32/1 and 64/1 keep 0.04 V at fs, 85 C, 1.62 V, where
* 16/1 and 32/1 kept 0.019 V), since only VCM's level depends on its ratio
xm1 CMS CMS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm2 VCM CMS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58

* Iref feed
* replaces what the R_ref sink draws from VCM; a local 4/1 diode at Iref/4 gives the 16/1 feed
* half the density of a VBP copy and 0.02 V more room under VCM at fs, 85 C, 1.62 V
xm6 FP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.875 l=14 ad=0.25375 as=0.25375 pd=2.33 ps=2.33
xm7 FP FP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 VCM FP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* stack
* one pair unit at I_T/2, fingered as the pair, so VCM follows the pair's VGS
xm4a VCM VCM CMT VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4b VCM VCM CMT VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
* one more unit at codes 10 and 11, two more at code 11, on the switched VCM: the stack stays
* at the replica's density and its current, u times the unit's, recharges the clients' gates
xm4c VCM VC2 CMT VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4d VCM VC2 CMT VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4e VCM VC3 CMT VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4f VCM VC3 CMT VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4g VCM VC3 CMT VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4h VCM VC3 CMT VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 40/1 in weak inversion: the tail node sits near 0.5 V, above the bank's two VDSsat
xm5 CMT CMT VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* keeper
* The clients' gates load VCM with about 40 pF. xk3 sources current into VCM while the
* stack carries less than about Iref/2, which holds VCM near its level before the tail
* starts and through the dip when the clients' tails turn on. In operation the stack
* carries I_T/2 and xk3 is off.
* 4/1 copy of the 40/1 diode: a tenth of the stack current, against Iref/20
xs1 KP CMT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2 KP KP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1 KB KP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk2 KB IREF nk2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xk2b nk2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 4/1 lvt: about 1 V/us into the clients' gates at ss_cold
xk3 VCM KB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads (estimated)
cw1 VCM VSS 80f
.ends cm_bias
