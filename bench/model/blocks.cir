* the block opened between the summer output SUM and the bank's gate net VG0, both held
vdd VDD 0 {vdd}
vddb VDDB 0 {vdd}
xref IREF VDD 0 chip_ref
xdut IREF VCM IOUT1 IOUT2 IOUT4 IOUT8 SUM VG0 VDD 0 cgm_bias_split
vsum SUM 0 {v_mb}
vg0 VG0 0 {v_vg0}
xfix VCM VCM VCM IOUT1 IOUT2 IOUT4 IOUT8 VDDB 0 client_fixture

* replica pair: the core's own pair devices, at the core's drain voltages and tail current
vra RDA 0 {v_fa}
vrb RDB 0 {v_fb}
vrg RGA 0 {v_vcm}
erg RGB RGA RVD 0 -1
vrd RVD 0 {vd}
irt RS 0 {i_tail}
xrp RDA RDB RGA RGB RS replica_pair

* replica pair at a small Vd about the same common mode
vsa SDA 0 {v_fa}
vsb SDB 0 {v_fb}
vsc SCM 0 {v_vcm - vd / 2}
esa SGA SCM SVX 0 0.5
esb SGB SCM SVX 0 -0.5
vsx SVX 0 0
ist SS 0 {i_tail}
xsp SDA SDB SGA SGB SS replica_pair

* copy pair with its real load, at VCM
vcc CCM 0 {v_vcm}
eca CGA CCM CVX 0 0.5
ecb CGB CCM CVX 0 -0.5
vcx CVX 0 0
ict CS 0 {i_tail}
xcp CGA CGB CS VDDB 0 client1

* the same copy pair with its drains held at their loaded voltages: the short-circuit gm
vka KDA 0 {v_copy_da}
vkb KDB 0 {v_copy_db}
ikt KS 0 {i_tail}
xkp KDA KDB CGA CGB KS 0 pair_unit

.control
* A failed operating point falls back to a transient that stops at 10 us by default, before
* the loop has settled; 200 us lets it settle.
optran 1 1 1 100n 200u 0
* probes
.endc
.end
