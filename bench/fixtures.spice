* bench fixtures: clients, the chip's reference, the R_ref meter, the code pins

* RSEL code 0 to 3 (01 is 1). rsel_u is the replica's size in client units, so a client unit's
* gm is 1/(rsel_u R_ref); rsel_load scales the client loads by the unit's current at tt, so
* that their swing stays 0.25 V. Code 00 is not built: the block runs as at code 01 there, and
* a bench at rsel=0 reads the 10 kOhm target that it misses. Any other value gives a negative
* R, so that every gm row fails.
.param rsel=1
.param rsel_u={rsel == 3 ? 4 : rsel == 2 ? 2 : rsel == 1 ? 1 : rsel == 0 ? 0.5 : -1}
.param rsel_load={rsel == 3 ? 8 : rsel == 2 ? 3.25 : 1}
.param rsel_1={floor(rsel / 2)}
.param rsel_0={rsel - 2 * floor(rsel / 2)}

* static code from a register on the same supply: a kit inverter drives each pin
.subckt code_pins RSEL1 RSEL0 VDD VSS
e1 D1 VSS VDD VSS {1 - rsel_1}
e0 D0 VSS VDD VSS {1 - rsel_0}
xp1 RSEL1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 RSEL1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp0 RSEL0 D0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0 RSEL0 D0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends code_pins

* one replica unit a side, fingered as the replica is drawn
.subckt pair_unit DA DB GA GB S VSS
xa1 DA GA S VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=0.29 sb=16.58
xa2 DA GA S VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=0.29 sb=16.58
xb1 DB GB S VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=0.29 sb=16.58
xb2 DB GB S VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=0.29 sb=16.58
.ends pair_unit

* loads: 0.25 V of swing at N x 5.2 uA a side; the next stage is a pair of N units
.subckt client_load DA DB VDDB VSS n=1
xra VDDB DA VSS sky130_fd_pr__res_high_po_1p41 l={207*rsel_load/n}
xrb VDDB DB VSS sky130_fd_pr__res_high_po_1p41 l={207*rsel_load/n}
xga VSS DA VSS VSS sky130_fd_pr__nfet_01v8 w={16*n} l=16 ad={4.64*n} as={4.64*n} pd={32.58*n} ps={32.58*n}
xgb VSS DB VSS VSS sky130_fd_pr__nfet_01v8 w={16*n} l=16 ad={4.64*n} as={4.64*n} pd={32.58*n} ps={32.58*n}
.ends client_load

* copy pairs of 1, 2, 4 and 8 units; drain currents are read on va and vb
.subckt client1 GA GB S VDDB VSS
va DA XA 0
vb DB XB 0
xu1 XA XB GA GB S VSS pair_unit
xl DA DB VDDB VSS client_load n=1
.ends client1

.subckt client2 GA GB S VDDB VSS
va DA XA 0
vb DB XB 0
xu1 XA XB GA GB S VSS pair_unit
xu2 XA XB GA GB S VSS pair_unit
xl DA DB VDDB VSS client_load n=2
.ends client2

.subckt client4 GA GB S VDDB VSS
va DA XA 0
vb DB XB 0
xu1 XA XB GA GB S VSS pair_unit
xu2 XA XB GA GB S VSS pair_unit
xu3 XA XB GA GB S VSS pair_unit
xu4 XA XB GA GB S VSS pair_unit
xl DA DB VDDB VSS client_load n=4
.ends client4

.subckt client8 GA GB S VDDB VSS
va DA XA 0
vb DB XB 0
xu1 XA XB GA GB S VSS pair_unit
xu2 XA XB GA GB S VSS pair_unit
xu3 XA XB GA GB S VSS pair_unit
xu4 XA XB GA GB S VSS pair_unit
xu5 XA XB GA GB S VSS pair_unit
xu6 XA XB GA GB S VSS pair_unit
xu7 XA XB GA GB S VSS pair_unit
xu8 XA XB GA GB S VSS pair_unit
xl DA DB VDDB VSS client_load n=8
.ends client8

* chip reference: kit PMOS mirror from the same supply. Its input current is
* a behavioural sink that stops conducting near 0 V, as a transistor would,
* so the pin current ramps with VDD and is flat once the mirror has headroom.
.subckt chip_ref OUT VDD VSS
xp1 RG RG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 OUT RG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
bs RG VSS i={iref}*(1-exp(-max(v(RG,VSS),0)/0.05))
.ends chip_ref

* R_ref meter: a bench rref at VCM's common mode and Iref; TOP reads rsel_u times its drop,
* so that every bench's R is the code's R_ref
.subckt rref_meter VCM TOP BOT VSS
ebuf RTOP VSS VCM VSS 1
xr RTOP BOT VSS rref
etop TOP BOT RTOP BOT {rsel_u}
vi BOT BI 0
is BI VSS {iref}
.ends rref_meter

* the four copy pairs and the R_ref meter, as every bench loads the block
.subckt client_fixture GA GB VCM IOUT1 IOUT2 IOUT4 IOUT8 VDDB VSS
xc1 GA GB IOUT1 VDDB VSS client1
xc2 GA GB IOUT2 VDDB VSS client2
xc4 GA GB IOUT4 VDDB VSS client4
xc8 GA GB IOUT8 VDDB VSS client8
xm VCM RT RB VSS rref_meter
.ends client_fixture

* VDSsat probes: a kit device with the gate and source voltages of a device in the block,
* copied through controlled sources so the block sees no load, its body on the same net (a
* junction's leakage only) and its drain 1 V into saturation; the bench reads the model's
* VDSAT from it
.subckt vdsat_n G S B w=1 l=1
eg gate 0 G 0 1
es source 0 S 0 1
vd drain source 1
xm drain gate source B sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends vdsat_n

.subckt vdsat_p G S B w=1 l=1
eg gate 0 G 0 1
es source 0 S 0 1
vd source drain 1
xm drain gate source B sky130_fd_pr__pfet_01v8_lvt w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends vdsat_p
