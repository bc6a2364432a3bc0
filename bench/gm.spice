* cgm_bias gm: operating point, gm x R / N of each copy pair, headroom nodes
.param iref=2u
.include cells/cgm_bias.spice
.include bench/fixtures.spice

vdd VDD 0 {vdd}
vddb VDDB 0 {vdd}
xref IREF VDD 0 chip_ref
xdut IREF VCM IOUT1 IOUT2 IOUT4 IOUT8 VDD 0 cgm_bias

* GA = VCM + vx, GB = VCM - vx
vsa GA VCM 0
eb GB VCM VCM GA 1
xfix GA GB VCM IOUT1 IOUT2 IOUT4 IOUT8 VDDB 0 client_fixture

.control
save all
op
let r = (v(xfix.RT) - v(xfix.RB)) / i(v.xfix.xm.vi)
let vdd_vcm = v(VDD) - v(VCM)
let fa = v(xdut.xsplit.xcore.FA)
let fb = v(xdut.xsplit.xcore.FB)
let tail = v(xdut.xsplit.TAIL)
let slv = v(xdut.xsplit.SLV)
let vg0_margin = v(xdut.xsplit.xcore.FA) - v(xdut.VG0)
let vbpc = v(xdut.xsplit.VBPC)
let vbnc = v(xdut.xsplit.VBNC)
let viref = v(IREF)
let it_ua = 1e6 * (i(v.xfix.xc1.va) + i(v.xfix.xc1.vb))
print r vdd_vcm fa fb tail slv vg0_margin vbpc vbnc viref it_ua

* +-0.5 mV about VCM; even-order terms cancel
dc vsa -0.5m 0.5m 1m
let g1 = (i(v.xfix.xc1.va) - i(v.xfix.xc1.vb))[1] - (i(v.xfix.xc1.va) - i(v.xfix.xc1.vb))[0]
let g2 = (i(v.xfix.xc2.va) - i(v.xfix.xc2.vb))[1] - (i(v.xfix.xc2.va) - i(v.xfix.xc2.vb))[0]
let g4 = (i(v.xfix.xc4.va) - i(v.xfix.xc4.vb))[1] - (i(v.xfix.xc4.va) - i(v.xfix.xc4.vb))[0]
let g8 = (i(v.xfix.xc8.va) - i(v.xfix.xc8.vb))[1] - (i(v.xfix.xc8.va) - i(v.xfix.xc8.vb))[0]
let rm = op1.r
let err_x1_pct = 100 * (g1 / 2m * rm / 1 - 1)
let err_x2_pct = 100 * (g2 / 2m * rm / 2 - 1)
let err_x4_pct = 100 * (g4 / 2m * rm / 4 - 1)
let err_x8_pct = 100 * (g8 / 2m * rm / 8 - 1)
print err_x1_pct err_x2_pct err_x4_pct err_x8_pct
.endc
.end
