* replica pair, summer and copy pair, each alone, at one tail current a step
vdd VDD 0 {vdd}
vddb VDDB 0 {vdd}
xref IREF VDD 0 chip_ref
xdio IREF 0 iref_diode
xbias IREF VBNT VBNC VBPC VBP VDD 0 casc_bias
vcms CMS 0 0

* summer at the tail's gate voltage
xsv IREF FAV FBV GV MBV SLVV CMS VBNC VBPC VBP VDD 0 summer
iav FAV 0 0
ibv FBV 0 0
isv SLVV 0 0
vgv GV 0 0

* summer balanced: its output held at the mirror's input
xsm IREF FAM FBM GM MBM SLVM CMS VBNC VBPC VBP VDD 0 summer
iam FAM 0 0
ibm FBM 0 0
ism SLVM 0 0
vgm GM GMX 0
egm GMX 0 MBM 0 1

* summer 10 mV up, for its output conductance
xsu IREF FAU FBU GU MBU SLVU CMS VBNC VBPC VBP VDD 0 summer
iau FAU 0 0
ibu FBU 0 0
isu SLVU 0 0
vgu GU 0 0

* replica pair at Vd, drains where the summer holds them
era RA 0 FAV 0 1
erb RB 0 FBV 0 1
vra RA RDA 0
vrb RB RDB 0
vrg RGA 0 0
vrd RGB 0 0
irt RS 0 0
xrp RDA RDB RGA RGB RS 0 replica_pair

* the same with its drains where the summer 10 mV up holds them: the pair's own share of the
* output conductance
eua UA 0 FAU 0 1
eub UB 0 FBU 0 1
vua UA UDA 0
vub UB UDB 0
xup UDA UDB RGA RGB US 0 replica_pair
iut US 0 0

* and where the balanced summer holds them, the loop's reference
ema MA 0 FAM 0 1
emb MB 0 FBM 0 1
vma MA MDA 0
vmb MB MDB 0
xmp MDA MDB RGA RGB MS 0 replica_pair
imt MS 0 0

* replica pair at a small Vd about its own common mode, drains as the balanced summer holds them
esa SA 0 FAM 0 1
esb SB 0 FBM 0 1
vsa SA SDA 0
vsb SB SDB 0
vsc SCM 0 0
esga SGA SCM SVX 0 0.5
esgb SGB SCM SVX 0 -0.5
vsx SVX 0 0
ist SS 0 0
xsp SDA SDB SGA SGB SS 0 replica_pair

* copy pair with its load at VCM: at the replica's tail current, at the x1 output's, and 5 % up
vcc CCM 0 0
eca CGA CCM SVX 0 0.5
ecb CGB CCM SVX 0 -0.5
ict CT 0 0
xct CGA CGB CT VDDB 0 client1
ico CO 0 0
xco CGA CGB CO VDDB 0 client1
icu CU 0 0
xcu CGA CGB CU VDDB 0 client1

* the copy pair at the replica's tail current with its drains held: the short-circuit gm
vka KDA 0 0
vkb KDB 0 0
ikt KS 0 0
xkp KDA KDB CGA CGB KS 0 pair_unit

.control
* probes
.endc
.end
