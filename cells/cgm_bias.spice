* cgm_bias: top level, wiring only

* SUM is the summer output and VG0 the bank's gate net, kept apart for the loop bench
.subckt cgm_bias_split IREF VCM IOUT1 IOUT2 IOUT4 IOUT8 SUM VG0 VDD VSS
xcore IREF VCM SUM TAIL SLV CMS VBNC VBPC VBP VDD VSS cgm_core
xbias IREF VBNT VBNC VBPC VBP VDD VSS casc_bias
xcm CMS IREF VCM VDD VSS cm_bias
xbank VG0 VBNT TAIL IOUT1 IOUT2 IOUT4 IOUT8 SLV CMS VSS out_bank
.ends cgm_bias_split

.subckt cgm_bias IREF VCM IOUT1 IOUT2 IOUT4 IOUT8 VDD VSS
xsplit IREF VCM IOUT1 IOUT2 IOUT4 IOUT8 VG0 VG0 VDD VSS cgm_bias_split
.ends cgm_bias
