* casc_bias: cascode and source gate voltages from Iref
.subckt casc_bias NREF VBNT VBNC VBPC VBP VDD VSS

* VBP, the lvt diode that sourcing copies mirror
* 4/1 at Iref/2, fed by a 1.75/14 copy of the Iref unit's density
xm1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 VBP NREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.75 l=14 ad=0.5075 as=0.5075 pd=4.08 ps=4.08

* VBNC, the Iref cascodes' gate
* 0.5/12 diode at Iref/2, strongly inverted: the sinks get about 0.26 V and follow their VDSsat with Iref
xm3 VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58

* VBNT, the bank cascodes' gate
* 1/13 diode at Iref/2: the bank's 7/3.5 devices get 0.2 to 0.3 V at every corner
xm8 VBNT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm7 VBNT VBNT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=13 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBPC, the PMOS cascodes' gate
* 0.5/4 lvt diode at Iref/2 puts FA 0.41 to 0.61 V under VDD (gm bench, extracted core, nine
* corners with fs and sf at 85 C, 1.62 V, 1.6 to 2.4 uA). Its VSG grows 0.09 to 0.12 V from 1.6
* to 2.4 uA, while I_T and the folding sources' need barely move, so the sources set the length
* at 1.6 uA and the B cascode and the pair limit it at 2.4 uA.
xm5 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm6 VBPC NREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.75 l=14 ad=0.5075 as=0.5075 pd=4.08 ps=4.08

* wire loads (estimated)
cw1 VBPC VSS 20f
cw2 VBNT VSS 20f
.ends casc_bias
