* cgm_bias supply: gm x R / N of each copy pair at 1.62 V and at 1.98 V
.param iref=2u
.param vblock={vdd}
.include cells/cgm_bias.spice
.include bench/fixtures.spice

* the block and its reference move; the client loads stay on {vdd}
vdd VDD 0 {vblock}
vddb VDDB 0 {vdd}
xref IREF VDD 0 chip_ref
xcode RSEL1 RSEL0 VDD 0 code_pins
xdut IREF VCM IOUT1 IOUT2 IOUT4 IOUT8 RSEL1 RSEL0 VDD 0 cgm_bias

vsa GA VCM 0
eb GB VCM VCM GA 1
xfix GA GB VCM IOUT1 IOUT2 IOUT4 IOUT8 VDDB 0 client_fixture

.control
save all

* low supply
alterparam vblock=1.62
reset
* A failed operating point falls back to a transient that stops at 10 us by default, before
* the loop has settled; 200 us lets it settle.
optran 1 1 1 100n 200u 0
op
let rlow = (v(xfix.RT) - v(xfix.RB)) / i(v.xfix.xm.vi)
dc vsa -0.5m 0.5m 1m
let lo1 = (i(v.xfix.xc1.va) - i(v.xfix.xc1.vb))[1] - (i(v.xfix.xc1.va) - i(v.xfix.xc1.vb))[0]
let lo2 = (i(v.xfix.xc2.va) - i(v.xfix.xc2.vb))[1] - (i(v.xfix.xc2.va) - i(v.xfix.xc2.vb))[0]
let lo4 = (i(v.xfix.xc4.va) - i(v.xfix.xc4.vb))[1] - (i(v.xfix.xc4.va) - i(v.xfix.xc4.vb))[0]
let lo8 = (i(v.xfix.xc8.va) - i(v.xfix.xc8.vb))[1] - (i(v.xfix.xc8.va) - i(v.xfix.xc8.vb))[0]

* high supply
alterparam vblock=1.98
reset
optran 1 1 1 100n 200u 0
op
let rhigh = (v(xfix.RT) - v(xfix.RB)) / i(v.xfix.xm.vi)
dc vsa -0.5m 0.5m 1m
let hi1 = (i(v.xfix.xc1.va) - i(v.xfix.xc1.vb))[1] - (i(v.xfix.xc1.va) - i(v.xfix.xc1.vb))[0]
let hi2 = (i(v.xfix.xc2.va) - i(v.xfix.xc2.vb))[1] - (i(v.xfix.xc2.va) - i(v.xfix.xc2.vb))[0]
let hi4 = (i(v.xfix.xc4.va) - i(v.xfix.xc4.vb))[1] - (i(v.xfix.xc4.va) - i(v.xfix.xc4.vb))[0]
let hi8 = (i(v.xfix.xc8.va) - i(v.xfix.xc8.vb))[1] - (i(v.xfix.xc8.va) - i(v.xfix.xc8.vb))[0]

let vdd_low = op1.v(VDD)
let vdd_high = op2.v(VDD)
let change_x1_pct = 100 * (dc2.hi1 * op2.rhigh / (dc1.lo1 * op1.rlow) - 1)
let change_x2_pct = 100 * (dc2.hi2 * op2.rhigh / (dc1.lo2 * op1.rlow) - 1)
let change_x4_pct = 100 * (dc2.hi4 * op2.rhigh / (dc1.lo4 * op1.rlow) - 1)
let change_x8_pct = 100 * (dc2.hi8 * op2.rhigh / (dc1.lo8 * op1.rlow) - 1)
print vdd_low vdd_high change_x1_pct change_x2_pct change_x4_pct change_x8_pct
.endc
.end
