* cgm_bias: top level, wiring only

* SUM is the summer output and VG0 the bank's gate net, kept apart for the loop bench
.subckt cgm_bias_split IREF VCM IOUT1 IOUT2 IOUT4 IOUT8 RSEL1 RSEL0 SUM VG0 VDD VSS
xcore IREF VCM SUM TAIL SLV CMS VBNC VBPC VBP FA FB GB CLD STARVE dA2 dB2 dA3 dB3 VC2 VC3 GB2 GB3 VDD VSS cgm_core
xrange RSEL1 RSEL0 IREF VCM GB FA FB VG0 CLD STARVE VC2 VC3 GB2 GB3 dA2 dB2 dA3 dB3 VG2 VG3 VDD VSS cgm_range
xbias IREF VBNT VBNC VBPC VBP VDD VSS casc_bias
xcm CMS IREF VCM VC2 VC3 VDD VSS cm_bias
xbank VG0 VG2 VG3 VBNT TAIL IOUT1 IOUT2 IOUT4 IOUT8 SLV CMS VSS out_bank
.ends cgm_bias_split

.subckt cgm_bias IREF VCM IOUT1 IOUT2 IOUT4 IOUT8 RSEL1 RSEL0 VDD VSS
xsplit IREF VCM IOUT1 IOUT2 IOUT4 IOUT8 RSEL1 RSEL0 VG0 VG0 VDD VSS cgm_bias_split
.ends cgm_bias
