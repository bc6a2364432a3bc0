* cgm_bias loop: Tian probe between the summer output and the whole VG0 net
.param iref=2u
.include cells/cgm_bias.spice
.include bench/fixtures.spice

vdd VDD 0 {vdd}
vddb VDDB 0 {vdd}
xref IREF VDD 0 chip_ref

* the block with its VG0 net opened at the summer output
xcode RSEL1 RSEL0 VDD 0 code_pins
xdut IREF VCM IOUT1 IOUT2 IOUT4 IOUT8 RSEL1 RSEL0 SUM VG0 VDD 0 cgm_bias_split
xtian SUM VG0 tian_probe

xfix VCM VCM VCM IOUT1 IOUT2 IOUT4 IOUT8 VDDB 0 client_fixture

.control
op
let it_ua = 1e6 * (i(v.xfix.xc1.va) + i(v.xfix.xc1.vb))
let vg0_op = v(VG0)
print it_ua vg0_op
destroy all
.endc

.include bench/tian_probe.spice
.end
