* cgm_bias mid-rail input: RSEL1 or RSEL0 held at VDD/2 for 50 us, then driven to its code's rail
.param iref=2u
.param rsel=3
* pin 1 is RSEL1, pin 0 is RSEL0
.param pin=1
.param held=0
.param step_limit=37n
.csparam release_at=51u
.csparam step_full={step_limit}
.csparam step_half={step_limit/2}
.include cells/cgm_bias.spice
.include bench/fixtures.spice

vdd VDD 0 pwl(0 0 1u {vdd})
vddb VDDB 0 pwl(0 0 1u {vdd})
xref IREF VDD 0 chip_ref
xdut IREF VCM IOUT1 IOUT2 IOUT4 IOUT8 RSEL1 RSEL0 VDD 0 cgm_bias

* a driver that is not yet up holds one pin at half the supply, then drives it in 10 ns;
* its output impedance is a 10 kOhm kit resistor
.param mid1={held*(pin == 1 ? 0.5 : rsel_1)+(1-held)*rsel_1}
.param mid0={held*(pin == 0 ? 0.5 : rsel_0)+(1-held)*rsel_0}
vl1 L1 0 pwl(0 {mid1} 51u {mid1} 51.01u {rsel_1})
vl0 L0 0 pwl(0 {mid0} 51u {mid0} 51.01u {rsel_0})
b1 Q1 0 v = v(VDD) * v(L1)
b0 Q0 0 v = v(VDD) * v(L0)
xr1 Q1 RSEL1 0 sky130_fd_pr__res_high_po_1p41 l=43
xr0 Q0 RSEL0 0 sky130_fd_pr__res_high_po_1p41 l=43

vsa GA VCM 0
vsb GB VCM 0
xfix GA GB VCM IOUT1 IOUT2 IOUT4 IOUT8 VDDB 0 client_fixture

.control
set wr_singlescale
set wr_vecnames
save v(xdut.xsplit.CLD) i(vdd) i(v.xfix.xc1.va) i(v.xfix.xc1.vb) i(v.xfix.xc2.va) i(v.xfix.xc2.vb) i(v.xfix.xc4.va) i(v.xfix.xc4.vb) i(v.xfix.xc8.va) i(v.xfix.xc8.vb)

* reference: both pins at their rails from power-up
tran 20n 130u 0 $&step_full uic
meas tran idd_ref avg i(vdd) from=30u to=50u
let i1 = i(v.xfix.xc1.va) + i(v.xfix.xc1.vb)
let i2 = i(v.xfix.xc2.va) + i(v.xfix.xc2.vb)
let i4 = i(v.xfix.xc4.va) + i(v.xfix.xc4.vb)
let i8 = i(v.xfix.xc8.va) + i(v.xfix.xc8.vb)
wrdata mid_ref.txt i1 i2 i4 i8

* the pin held, at the step limit, for the step check
alterparam held=1
reset
tran 20n 125u 0 $&step_full uic
let i1 = i(v.xfix.xc1.va) + i(v.xfix.xc1.vb)
let i2 = i(v.xfix.xc2.va) + i(v.xfix.xc2.vb)
let i4 = i(v.xfix.xc4.va) + i(v.xfix.xc4.vb)
let i8 = i(v.xfix.xc8.va) + i(v.xfix.xc8.vb)
wrdata mid_run.txt i1 i2 i4 i8

* the same at half the step; its figures are the bench's
reset
* the Schmitt inputs' device currents too, for their draw
save v(xdut.xsplit.CLD) i(vdd) i(v.xfix.xc1.va) i(v.xfix.xc1.vb) i(v.xfix.xc2.va) i(v.xfix.xc2.vb) i(v.xfix.xc4.va) i(v.xfix.xc4.vb) i(v.xfix.xc8.va) i(v.xfix.xc8.vb) @m.xdut.xsplit.xrange.xlogic.xsp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xsplit.xrange.xlogic.xsn3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsplit.xrange.xlogic.xtp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xsplit.xrange.xlogic.xtn3.msky130_fd_pr__nfet_01v8[id]
tran 20n 125u 0 $&step_half uic
meas tran idd_held avg i(vdd) from=30u to=50u
meas tran clamp_peak max v(xdut.xsplit.CLD) from=1u to=125u
* the Schmitt inputs' own draw from VDD: each input stack's top device and its feedback device
let crowbar = abs(@m.xdut.xsplit.xrange.xlogic.xsp1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xsplit.xrange.xlogic.xsn3.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xsplit.xrange.xlogic.xtp1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xsplit.xrange.xlogic.xtn3.msky130_fd_pr__nfet_01v8[id])
meas tran crowbar_held avg crowbar from=30u to=50u
* The block's supply current while held, against the reference at the code; negative when the
* held pin reads as the other level and the block runs at a code of less current.
let extra_ua = 1e6 * (tran1.idd_ref - idd_held)
let crowbar_ua = 1e6 * crowbar_held
let clamp_v = clamp_peak
print extra_ua crowbar_ua clamp_v
let i1 = i(v.xfix.xc1.va) + i(v.xfix.xc1.vb)
let i2 = i(v.xfix.xc2.va) + i(v.xfix.xc2.vb)
let i4 = i(v.xfix.xc4.va) + i(v.xfix.xc4.vb)
let i8 = i(v.xfix.xc8.va) + i(v.xfix.xc8.vb)
wrdata mid_half.txt i1 i2 i4 i8
.endc
.end
