* cgm_bias function: power-up, then a 2 mV differential step on all copy pairs
.param iref=2u
* 92.5 ns: no event time of the deck is a whole number of steps, which once left ngspice a
* 4e-16 s step before a breakpoint and stopped the run (timestep too small)
.param step_limit=92.5n
.csparam step_full={step_limit}
.csparam step_half={step_limit/2}
.include cells/cgm_bias.spice
.include bench/fixtures.spice

* supplies ramp in 1 us; VDDB feeds the client loads
vdd VDD 0 pwl(0 0 1u {vdd})
vddb VDDB 0 pwl(0 0 1u {vdd})
xref IREF VDD 0 chip_ref

xcode RSEL1 RSEL0 VDD 0 code_pins
xdut IREF VCM IOUT1 IOUT2 IOUT4 IOUT8 RSEL1 RSEL0 VDD 0 cgm_bias

* differential step of 2 mV at 80 us, split about VCM
vsa VCM GA pwl(0 0 80u 0 80.1u -1m)
vsb GB VCM pwl(0 0 80u 0 80.1u -1m)
xfix GA GB VCM IOUT1 IOUT2 IOUT4 IOUT8 VDDB 0 client_fixture

.control
save v(VCM) v(IREF) v(xdut.VG0) v(xdut.xsplit.TAIL) i(vdd) v(xfix.RT) v(xfix.RB) i(v.xfix.xm.vi) i(v.xfix.xc1.va) i(v.xfix.xc1.vb) i(v.xfix.xc2.va) i(v.xfix.xc2.vb) i(v.xfix.xc4.va) i(v.xfix.xc4.vb) i(v.xfix.xc8.va) i(v.xfix.xc8.vb)

* full step, for the step check only
tran 20n 100u 0 $&step_full uic
let dsum = i(v.xfix.xc1.va) - i(v.xfix.xc1.vb) + i(v.xfix.xc2.va) - i(v.xfix.xc2.vb) + i(v.xfix.xc4.va) - i(v.xfix.xc4.vb) + i(v.xfix.xc8.va) - i(v.xfix.xc8.vb)
let rr = (v(xfix.RT) - v(xfix.RB)) / i(v.xfix.xm.vi)
meas tran dpre avg dsum from=75u to=80u
meas tran dpost avg dsum from=95u to=100u
meas tran rmeas avg rr from=95u to=100u
let full_step_gm_err_pct = 100 * ((dpost - dpre) / 2m * rmeas / 15 - 1)
print full_step_gm_err_pct

* half step: the bench's figures
reset
tran 20n 100u 0 $&step_half uic
let d1 = i(v.xfix.xc1.va) - i(v.xfix.xc1.vb)
let d2 = i(v.xfix.xc2.va) - i(v.xfix.xc2.vb)
let d4 = i(v.xfix.xc4.va) - i(v.xfix.xc4.vb)
let d8 = i(v.xfix.xc8.va) - i(v.xfix.xc8.vb)
let dsum = d1 + d2 + d4 + d8
let rr = (v(xfix.RT) - v(xfix.RB)) / i(v.xfix.xm.vi)
meas tran dpre avg dsum from=75u to=80u
meas tran dpost avg dsum from=95u to=100u
meas tran rmeas avg rr from=95u to=100u
let gmsum = (dpost - dpre) / 2m
let gm_err_pct = 100 * (gmsum * rmeas / 15 - 1)
print gm_err_pct

* each copy pair's gm x R / N
meas tran pre1 avg d1 from=75u to=80u
meas tran post1 avg d1 from=95u to=100u
meas tran pre2 avg d2 from=75u to=80u
meas tran post2 avg d2 from=95u to=100u
meas tran pre4 avg d4 from=75u to=80u
meas tran post4 avg d4 from=95u to=100u
meas tran pre8 avg d8 from=75u to=80u
meas tran post8 avg d8 from=95u to=100u
let gmr_x1 = (post1 - pre1) / 2m * rmeas / 1
let gmr_x2 = (post2 - pre2) / 2m * rmeas / 2
let gmr_x4 = (post4 - pre4) / 2m * rmeas / 4
let gmr_x8 = (post8 - pre8) / 2m * rmeas / 8
print gmr_x1 gmr_x2 gmr_x4 gmr_x8
.endc
.end
