* rsel_logic: RSEL1 and RSEL0 to the range's thermometer controls
* T2 is high at codes 10 and 11, T3 at code 11 only; T2B and T3B are their complements.

.subckt rsel_logic RSEL1 RSEL0 T2 T2B T3 T3B IREF VDD VSS

* Schmitt inputs
* An input held near VDD/2 by a driver not yet up must still leave every switch fully on or
* fully off; the hysteresis holds the output at a rail. 0.42/4 input legs bound the crowbar
* current there to a few uA.
xsp1 sp1 RSEL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp2 S1B RSEL1 sp1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp3 sp1 S1B VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn1 sn1 RSEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn2 S1B RSEL1 sn1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn3 sn1 S1B VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xtp1 tp1 RSEL0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp2 S0B RSEL0 tp1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp3 tp1 S0B VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn1 tn1 RSEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn2 S0B RSEL0 tn1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn3 tn1 S0B VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pin pull-downs
* 0.5/20 on IREF sinks about a tenth of Iref, so an open pin reads 0 and a driver hardly sees
* it; 0.42 um lands in a bin that ngspice rejects at ss, 0 C
xpd1 RSEL1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd0 RSEL0 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* T2 = RSEL1
xi1p T2 S1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xi1n T2 S1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p T2B T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xi2n T2B T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* T3 = RSEL1 and RSEL0
xi3p R0 S0B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xi3n R0 S0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1p T3B T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xa2p T3B R0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xa1n T3B T2 na1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xa2n na1 R0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xi4p T3 T3B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xi4n T3 T3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rsel_logic
