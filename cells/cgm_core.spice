* cgm_core: replica pair, R_ref, folded-cascode summer, slaved folding sources, collapse clamp,
* starve bleed


.subckt cgm_core IREF VCM VG0 TAIL SLV CMS VBNC VBPC VBP FA FB GB CLD STARVE dA2 dB2 dA3 dB3 VC2 VC3 GB2 GB3 VDD VSS

* Iref input diode
* 2 x 7/14 in series, the unit of every Iref sink; W/L 0.25 puts gm/ID near 10
xi1 IREF IREF ni1 VSS sky130_fd_pr__nfet_01v8 w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58 sa=0.29 sb=0.29
xi2 ni1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58 sa=0.29 sb=0.29

* R_ref sink
* the unit; 196 um2 holds it to 0.25 % against the FB sink, whose ratio to it sets gm x R
xr2 nr1 IREF nr2 VSS sky130_fd_pr__nfet_01v8 w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58 sa=0.29 sb=0.29
xr3 nr2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58 sa=0.29 sb=0.29
* 3/1 at about 0.6 uA/um, the density of the other Iref cascodes
xr1 GB VBNC nr1 VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 sa=0.29 sb=0.29

* FB sink
xf2 nf1 IREF nf2 VSS sky130_fd_pr__nfet_01v8 w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58 sa=0.29 sb=0.29
xf3 nf2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58 sa=0.29 sb=0.29
xf1 FB VBNC nf1 VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 sa=0.29 sb=0.29

* R_ref between the pair's gates
xrref VCM GB VSS rref

* replica pair
* 16/16 a side as two 8/16 fingers, the client unit: gm/ID 11.5 at ss_cold keeps curvature
* under 2 % at Vd = 55 mV, and 256 um2 gives 0.9 % offset at Vd = 33 mV
xpa1 FA VCM TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=0.29 sb=16.58
xpa2 FA VCM TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=0.29 sb=16.58
xpb1 FB GB TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=0.29 sb=16.58
xpb2 FB GB TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=0.29 sb=16.58

* R range fingers, the pair's unit in the same row, gated off at code 01
* two more a side at codes 10 and 11, their drains switched onto FA and FB in cgm_range
xp2a1 dA2 VC2 TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=0.29 sb=16.58
xp2a2 dA2 VC2 TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=0.29 sb=16.58
xp2b1 dB2 GB2 TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=0.29 sb=16.58
xp2b2 dB2 GB2 TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=0.29 sb=16.58
* four more a side at code 11
xp3a1 dA3 VC3 TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=0.29 sb=16.58
xp3a2 dA3 VC3 TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=0.29 sb=16.58
xp3a3 dA3 VC3 TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=0.29 sb=16.58
xp3a4 dA3 VC3 TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=0.29 sb=16.58
xp3b1 dB3 GB3 TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=0.29 sb=16.58
xp3b2 dB3 GB3 TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=0.29 sb=16.58
xp3b3 dB3 GB3 TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=0.29 sb=16.58
xp3b4 dB3 GB3 TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=0.29 sb=16.58

* folding sources and their diode
* Five equal units: the diode sd, A as sa1 and sa2, B as sb1 and sb2, so each source gives
* 2 x (I_T/4 + 0.75 Iref). A unit is 32/8 lvt as two 16/8 fingers over 37 kOhm, drawn as
* eight straight 20 um segments. 256 um2 a unit and 0.15 V of drop hold A against B to 0.2 %
* of their current; gm/ID near 9 leaves 0.05 V of VSD margin at tt, 85 C, 1.62 V, res low.
xrsd1 VDD sd_1 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsd2 sd_1 sd_2 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsd3 sd_2 sd_3 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsd4 sd_3 sd_4 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsd5 sd_4 sd_5 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsd6 sd_5 sd_6 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsd7 sd_6 sd_7 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsd8 sd_7 psd VDD sky130_fd_pr__res_high_po_1p41 l=20
xsdm1 SLV SLV psd VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 sa=0.29 sb=8.58
xsdm2 SLV SLV psd VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 sa=0.29 sb=8.58

xrsa11 VDD sa1_1 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsa12 sa1_1 sa1_2 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsa13 sa1_2 sa1_3 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsa14 sa1_3 sa1_4 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsa15 sa1_4 sa1_5 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsa16 sa1_5 sa1_6 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsa17 sa1_6 sa1_7 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsa18 sa1_7 psa1 VDD sky130_fd_pr__res_high_po_1p41 l=20
xsa1m1 FA SLV psa1 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 sa=0.29 sb=8.58
xsa1m2 FA SLV psa1 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 sa=0.29 sb=8.58

xrsa21 VDD sa2_1 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsa22 sa2_1 sa2_2 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsa23 sa2_2 sa2_3 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsa24 sa2_3 sa2_4 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsa25 sa2_4 sa2_5 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsa26 sa2_5 sa2_6 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsa27 sa2_6 sa2_7 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsa28 sa2_7 psa2 VDD sky130_fd_pr__res_high_po_1p41 l=20
xsa2m1 FA SLV psa2 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 sa=0.29 sb=8.58
xsa2m2 FA SLV psa2 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 sa=0.29 sb=8.58

xrsb11 VDD sb1_1 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsb12 sb1_1 sb1_2 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsb13 sb1_2 sb1_3 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsb14 sb1_3 sb1_4 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsb15 sb1_4 sb1_5 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsb16 sb1_5 sb1_6 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsb17 sb1_6 sb1_7 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsb18 sb1_7 psb1 VDD sky130_fd_pr__res_high_po_1p41 l=20
xsb1m1 FB SLV psb1 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 sa=0.29 sb=8.58
xsb1m2 FB SLV psb1 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 sa=0.29 sb=8.58

xrsb21 VDD sb2_1 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsb22 sb2_1 sb2_2 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsb23 sb2_2 sb2_3 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsb24 sb2_3 sb2_4 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsb25 sb2_4 sb2_5 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsb26 sb2_5 sb2_6 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsb27 sb2_6 sb2_7 VDD sky130_fd_pr__res_high_po_1p41 l=20
xrsb28 sb2_7 psb2 VDD sky130_fd_pr__res_high_po_1p41 l=20
xsb2m1 FB SLV psb2 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 sa=0.29 sb=8.58
xsb2m2 FB SLV psb2 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 sa=0.29 sb=8.58

* diode's Iref share
* 0.75 Iref from 2 x 5.25/14: the sources then carry k = 1.5 Iref each with no tail current,
* so the zero state cannot hold and SLV sits near its working point before VG0 rises
xq2 nq1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5.25 l=14 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 sa=0.29 sb=14.58
xq1 SLV IREF nq1 VSS sky130_fd_pr__nfet_01v8 w=5.25 l=14 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 sa=0.29 sb=14.58

* PMOS cascodes
* 10/1 lvt, wells on their sources, in weak inversion at Iref: VSD margin 0.4 V at tt
xca VG0 VBPC FA FA sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 sa=0.29 sb=0.29
xcb MB VBPC FB FB sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 sa=0.29 sb=0.29

* summer mirror, input on B, output on VG0
* the sink unit again: its mismatch of about 0.25 % of Iref adds straight to the error
xm2 nm1 MB nm2 VSS sky130_fd_pr__nfet_01v8 w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58 sa=0.29 sb=0.29
xm3 nm2 MB VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58 sa=0.29 sb=0.29
xm1 MB VBNC nm1 VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 sa=0.29 sb=0.29
xm5 nm4 MB nm5 VSS sky130_fd_pr__nfet_01v8 w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58 sa=0.29 sb=0.29
xm6 nm5 MB VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=14 ad=2.03 as=2.03 pd=14.58 ps=14.58 sa=0.29 sb=0.29
xm4 VG0 VBNC nm4 VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 sa=0.29 sb=0.29

* collapse clamp
* The latch CL is set only when both branches are dead, FA and FB well under their
* cascodes' turn-on, while the tail draws current; it is reset only when both branches
* carry more than about Iref/2. While set it sinks a copy of I_T/16 from VG0.

* dead sense: copies of four times a cascode's W/L, each held to Iref/10 by its sink, so a
* branch reads dead only some 0.15 V under the cascode's turn-on; 6.5/0.65 fingers keep their
* load on FA and FB to 0.42 of 10/1 ones, which is worth about 1 dB of gain margin
xda1 DA VBPC FA FA sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.65 ad=1.885 as=1.885 pd=13.58 ps=13.58 sa=0.29 sb=3.11
xda2 DA VBPC FA FA sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.65 ad=1.885 as=1.885 pd=13.58 ps=13.58 sa=1.23 sb=2.17
xda3 DA VBPC FA FA sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.65 ad=1.885 as=1.885 pd=13.58 ps=13.58 sa=1.23 sb=2.17
xda4 DA VBPC FA FA sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.65 ad=1.885 as=1.885 pd=13.58 ps=13.58 sa=0.29 sb=3.11
xdb1 DB VBPC FB FB sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.65 ad=1.885 as=1.885 pd=13.58 ps=13.58 sa=0.29 sb=3.11
xdb2 DB VBPC FB FB sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.65 ad=1.885 as=1.885 pd=13.58 ps=13.58 sa=1.23 sb=2.17
xdb3 DB VBPC FB FB sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.65 ad=1.885 as=1.885 pd=13.58 ps=13.58 sa=1.23 sb=2.17
xdb4 DB VBPC FB FB sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.65 ad=1.885 as=1.885 pd=13.58 ps=13.58 sa=0.29 sb=3.11
* 0.5/20: Iref/10; 0.42 um does not converge at ss, 0 C
xna DA IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb DB IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.42/4: weaker than the latch's own pull-up, so a live branch cannot reset it
xka CL DA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkb CL DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* healthy sense: 2/1 copies, a fifth of a cascode, against Iref/10
xra RA VBPC FA FA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0.29 sb=0.29
xrb RB VBPC FB FB sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0.29 sb=0.29
xma RA IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb RB IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* reset: both healthy
xkr1 CL RA nkr VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkr2 nkr RB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* set: Iref/5 into 2 x 4/8 of gate, about 0.5 pF, only while the tail draws current
* 4/2.5 copies the 4/1 VBP diode at Iref/2; 4/1 on CMS is off in the zero state
xkp1 nkp VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkp2 CL CMS nkp VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcd1 VSS CL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcd2 VSS CL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* latch
xh1 CLB CL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh2 CLB CL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh3 CLD CLB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh4 CLD CLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkf CL CLB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-down
* 1.25/2.5 is a sixteenth of the tail, so the pull fades as VG0 nears its working point
xk3 VG0 CLD nk3 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk4 nk3 VG0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=2.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* starve bleed
* Past two to three times its working current the tail outruns the folding sources, both
* branches starve, and the summer's own pull-back falls under 0.1 uA. So while A's healthy
* sense reads low (RA, which trips with the cascode at 0.16 to 0.39 Iref) a second leg like
* the clamp's pulls VG0 down, whether the latch has set or not. A starves first above the
* working point, and below it A carries more than Iref.
* 1/2.5 copies the 4/1 VBP diode at Iref/20, since STARVE only drives the legs' gates
xsp STARVE VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.42/1, the latch's inverter size: RA already drives xkr1, and Iref/20 needs no more
xsn STARVE RA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* xk5 and xk6 as xk3 and xk4, so the bleed pulls as hard as the latch's leg
xk5 VG0 STARVE nk5 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk6 nk5 VG0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=2.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
.ends cgm_core
