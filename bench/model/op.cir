* the block closed, as the gm bench runs it
vdd VDD 0 {vdd}
vddb VDDB 0 {vdd}
xref IREF VDD 0 chip_ref
xcode RSEL1 RSEL0 VDD 0 code_pins
xdut IREF VCM IOUT1 IOUT2 IOUT4 IOUT8 RSEL1 RSEL0 VDD 0 cgm_bias

* GA = VCM + vx, GB = VCM - vx
vsa GA VCM 0
eb GB VCM VCM GA 1
xfix GA GB VCM IOUT1 IOUT2 IOUT4 IOUT8 VDDB 0 client_fixture

.control
* A failed operating point falls back to a transient that stops at 10 us by default, before
* the loop has settled; 200 us lets it settle.
optran 1 1 1 100n 200u 0
op
let r_meter = (v(xfix.RT) - v(xfix.RB)) / i(v.xfix.xm.vi)
print r_meter
* probes
dc vsa -0.5m 0.5m 1m
let g1 = (i(v.xfix.xc1.va) - i(v.xfix.xc1.vb))[1] - (i(v.xfix.xc1.va) - i(v.xfix.xc1.vb))[0]
let gm_copy = g1 / 2m
let err_x1_pct = 100 * (gm_copy * op1.r_meter - 1)
print gm_copy err_x1_pct
.endc
.end
