* cgm_bias startup: VG0 held at a rail through the supply ramp, then released
.param iref=2u
.param ramp=1u
.param rail=0
.param forced=0
.param clamp=1
* Step limits: the figures come from the run at half of these, 18.5 and 92.5 ns, which
* halving down to 2.5 ns showed converged. No event time of the deck is a whole number of
* steps: a 40 ns limit once landed 4e-16 s short of the 1 ms ramp's end, and ngspice stopped
* on the step that was left (timestep too small).
.param step_limit={ramp < 10u ? 37n : 185n}
.param tramp={forced*ramp+(1-forced)*1u}
.csparam tstop={ramp+120u}
.csparam ramp_end={ramp}
.csparam rail_volts={rail*vdd}
.csparam step_full={step_limit}
.csparam step_half={step_limit/2}
.include cells/cgm_bias.spice
.include bench/fixtures.spice

vdd VDD 0 pwl(0 0 {tramp} {vdd})
vddb VDDB 0 pwl(0 0 {tramp} {vdd})
xref IREF VDD 0 chip_ref
xcode RSEL1 RSEL0 VDD 0 code_pins
xdut IREF VCM IOUT1 IOUT2 IOUT4 IOUT8 RSEL1 RSEL0 VDD 0 cgm_bias

* clamp=0 holds the collapse clamp's latch output CLD at VSS, so that the start shows what
* the summer and the starve bleed do without the latch
rclamp xdut.xsplit.CLD 0 {clamp > 0.5 ? 1e15 : 1}

* kit transmission gate holds VG0 at rail x VDD until the ramp ends, with 10 ns edges,
* and stays open in the reference run
* While open, its gates sit 0.3 V beyond the rails and its channels are 1 um long. A
* 0.15 um switch with its PMOS gate at 2 V leaked 25 nA into VG0 at ff_hot with VF at VDD.
* The gate drives rise with the supply, as a driver's would. Stepped to their levels at
* t = 0, they kicked VG0 through the gates' capacitance and drew a 1 ps spike of IOUT1.
.param gate_low=-0.3
.param gate_high={vdd+0.3}
.param gate_n={forced*gate_high+(1-forced)*gate_low}
.param gate_p={forced*gate_low+(1-forced)*gate_high}
vforce VF 0 pwl(0 0 {tramp} {rail*vdd})
vgn GN 0 pwl(0 0 {tramp} {gate_n} {tramp+10n} {gate_low})
vgp GP 0 pwl(0 0 {tramp} {gate_p} {tramp+10n} {gate_high})
* vsw reads what the switch draws from VG0
vsw xdut.VG0 SW 0
xsn SW GN VF 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsp SW GP VF VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* every client gate on VCM; the reference run steps them by 2 mV at 150 us
vsa VCM GA pwl(0 0 150u 0 150.1u -1m)
vsb GB VCM pwl(0 0 150u 0 150.1u -1m)
xfix GA GB VCM IOUT1 IOUT2 IOUT4 IOUT8 VDDB 0 client_fixture

.control
set wr_singlescale
set wr_vecnames
save v(VCM) v(xdut.VG0) i(vsw) v(xfix.RT) v(xfix.RB) i(v.xfix.xm.vi) i(v.xfix.xc1.va) i(v.xfix.xc1.vb) i(v.xfix.xc2.va) i(v.xfix.xc2.vb) i(v.xfix.xc4.va) i(v.xfix.xc4.vb) i(v.xfix.xc8.va) i(v.xfix.xc8.vb)

* reference: plain power-up in 1 us, gm checked at the end
tran 20n 170u 0 $&step_full uic
let i1 = i(v.xfix.xc1.va) + i(v.xfix.xc1.vb)
let i2 = i(v.xfix.xc2.va) + i(v.xfix.xc2.vb)
let i4 = i(v.xfix.xc4.va) + i(v.xfix.xc4.vb)
let i8 = i(v.xfix.xc8.va) + i(v.xfix.xc8.vb)
let dsum = i(v.xfix.xc1.va) - i(v.xfix.xc1.vb) + i(v.xfix.xc2.va) - i(v.xfix.xc2.vb) + i(v.xfix.xc4.va) - i(v.xfix.xc4.vb) + i(v.xfix.xc8.va) - i(v.xfix.xc8.vb)
let rr = (v(xfix.RT) - v(xfix.RB)) / i(v.xfix.xm.vi)
meas tran dpre avg dsum from=140u to=150u
meas tran dpost avg dsum from=160u to=170u
meas tran rref avg rr from=160u to=170u
let ref_gm_err_pct = 100 * ((dpost - dpre) / 2m * rref / 15 - 1)
meas tran switch_leak avg i(vsw) from=100u to=150u
let switch_leak_pa = 1e12 * abs(switch_leak)
print ref_gm_err_pct switch_leak_pa
wrdata startup_ref.txt i1 i2 i4 i8

* forced: the row's ramp and rail, at the step limit for the step check
alterparam forced=1
reset
tran 20n $&tstop 0 $&step_full uic
let i1 = i(v.xfix.xc1.va) + i(v.xfix.xc1.vb)
let i2 = i(v.xfix.xc2.va) + i(v.xfix.xc2.vb)
let i4 = i(v.xfix.xc4.va) + i(v.xfix.xc4.vb)
let i8 = i(v.xfix.xc8.va) + i(v.xfix.xc8.vb)
wrdata startup_run.txt i1 i2 i4 i8

* the same at half the step; its settle figures are the bench's
reset
tran 20n $&tstop 0 $&step_half uic
meas tran held find v(xdut.VG0) at=$&ramp_end
let hold_error_mv = 1000 * (held - rail_volts)
print hold_error_mv
let i1 = i(v.xfix.xc1.va) + i(v.xfix.xc1.vb)
let i2 = i(v.xfix.xc2.va) + i(v.xfix.xc2.vb)
let i4 = i(v.xfix.xc4.va) + i(v.xfix.xc4.vb)
let i8 = i(v.xfix.xc8.va) + i(v.xfix.xc8.vb)
wrdata startup_half.txt i1 i2 i4 i8
.endc
.end
