* cgm_core sinks: FB sink current over R_ref sink current, Iref at 2 uA
.param iref=2u
.include cells/cgm_core.spice
.include cells/rref.spice

vdd VDD 0 {vdd}
iin 0 IREF {iref}

* VBNC as casc_bias makes it: a 0.5/12 diode at Iref/2
ibn 0 VBNC {iref/2}
xbn VBNC VBNC 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Only the sinks conduct. VBPC, CMS and VBP at the supply hold the cascodes and the clamp off.
* SLV sits 0.3 V above the supply, because at ff_hot the folding sources' leakage at zero gate
* drive feeds some 8 nA into FA and FB and reads as -0.4 % of sink error. VCM at the supply turns
* xpb fully on, so the TAIL source feeds the FB sink and the VCM source the R_ref sink.
vcm VCM 0 {vdd}
vtail TAIL 0 1.0
vslv SLV 0 {vdd+0.3}
vbpc VBPC 0 {vdd}
vbp VBP 0 {vdd}
vcms CMS 0 {vdd}
vvg0 VG0 0 0.75
xdut IREF VCM VG0 TAIL SLV CMS VBNC VBPC VBP VDD 0 cgm_core

.control
op
let fb_ua = -i(vtail) * 1e6
let rref_ua = -i(vcm) * 1e6
let sink_ratio = fb_ua / rref_ua
print fb_ua rref_ua sink_ratio
.endc
.end
