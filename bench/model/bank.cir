* the bank and the blocks it feeds, swept in the tail's gate voltage
vdd VDD 0 {vdd}
vddb VDDB 0 {vdd}
xref IREF VDD 0 chip_ref
xdio IREF 0 iref_diode
xbias IREF VBNT VBNC VBPC VBP VDD 0 casc_bias

* bank
vg0 VG0 0 0.8
* code 01: the range's switched quarters and stack units off
xbank VG0 0 0 VBNT BT B1 B2 B4 B8 BS CMS 0 out_bank
vo1 IOUT1 B1 0
vo2 IOUT2 B2 0
vo4 IOUT4 B4 0
vo8 IOUT8 B8 0

* The replica's common source sits half of Vd under the x1 client's, whose gates are both at VCM.
vtl BT BTX 0
btail BTX 0 v = v(IOUT1) - 0.5 * (v(VCM) - v(GB))

* folding sources' diode on the first slave, cm_bias on the second
vslv SLV BS 0
xslv SLV IREF VDD 0 slave_diode
xcm CMS IREF VCM 0 0 VDD 0 cm_bias

* R_ref and its sink from VCM
xrr VCM GB 0 rref_block
vrs GB GS 0
xrs GS IREF VBNC 0 rref_sink

* clients with both gates at VCM
xfix VCM VCM VCM IOUT1 IOUT2 IOUT4 IOUT8 VDDB 0 client_fixture

.control
* probes
.endc
.end
