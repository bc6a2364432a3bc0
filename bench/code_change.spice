* cgm_bias code change: RSEL moves from one code to another while running
.param iref=2u
* change 0, 1, 2: code 01 to 00, 00 to 11, 11 to 01
.param change=2
.param from={change == 0 ? 1 : change == 1 ? 0 : 3}
.param to={change == 0 ? 0 : change == 1 ? 3 : 1}
.param moved=0
* step limits as in the start-up bench; no event time is a whole number of steps
.param step_limit=37n
.csparam change_at=80u
.csparam tstop=160u
.csparam step_full={step_limit}
.csparam step_half={step_limit/2}
.include cells/cgm_bias.spice
.include bench/fixtures.spice
* The fixture's loads are sized for the code with the larger unit current, whose drop
* stays within 0.25 V at either code; the meter then reads that code's R, so the
* reference's gm is scaled to the new code's.
.param rsel={max(1, min(from, to))}
.param u_to={to == 3 ? 4 : to == 2 ? 2 : to == 1 ? 1 : 0.5}
.csparam u_ratio={u_to / rsel_u}

vdd VDD 0 pwl(0 0 1u {vdd})
vddb VDDB 0 pwl(0 0 1u {vdd})
xref IREF VDD 0 chip_ref
xdut IREF VCM IOUT1 IOUT2 IOUT4 IOUT8 RSEL1 RSEL0 VDD 0 cgm_bias

* register outputs: kit inverter pairs on the block's supply, fed by 10 ns edges
* The reference run holds the new code from power-up; the change run starts at the old one
* and moves at 80 us.
.param bit1_old={moved*floor(from/2)+(1-moved)*floor(to/2)}
.param bit0_old={moved*(from-2*floor(from/2))+(1-moved)*(to-2*floor(to/2))}
.param bit1_new={floor(to/2)}
.param bit0_new={to-2*floor(to/2)}
vl1 L1 0 pwl(0 {1-bit1_old} 80u {1-bit1_old} 80.01u {1-bit1_new})
bd1 D1 0 v = v(VDD) * v(L1)
vl0 L0 0 pwl(0 {1-bit0_old} 80u {1-bit0_old} 80.01u {1-bit0_new})
bd0 D0 0 v = v(VDD) * v(L0)
xd1p RSEL1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1n RSEL1 D1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd0p RSEL0 D0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd0n RSEL0 D0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* every client gate on VCM; the reference run steps them by 2 mV at 140 us for its gm
vsa VCM GA pwl(0 0 140u 0 140.1u -1m)
vsb GB VCM pwl(0 0 140u 0 140.1u -1m)
xfix GA GB VCM IOUT1 IOUT2 IOUT4 IOUT8 VDDB 0 client_fixture

.control
set wr_singlescale
set wr_vecnames
save v(xdut.xsplit.CLD) i(vdd) v(xfix.RT) v(xfix.RB) i(v.xfix.xm.vi) i(v.xfix.xc1.va) i(v.xfix.xc1.vb) i(v.xfix.xc2.va) i(v.xfix.xc2.vb) i(v.xfix.xc4.va) i(v.xfix.xc4.vb) i(v.xfix.xc8.va) i(v.xfix.xc8.vb)

* reference: the new code from power-up, gm checked at the end
tran 20n $&tstop 0 $&step_full uic
let i1 = i(v.xfix.xc1.va) + i(v.xfix.xc1.vb)
let i2 = i(v.xfix.xc2.va) + i(v.xfix.xc2.vb)
let i4 = i(v.xfix.xc4.va) + i(v.xfix.xc4.vb)
let i8 = i(v.xfix.xc8.va) + i(v.xfix.xc8.vb)
let dsum = i(v.xfix.xc1.va) - i(v.xfix.xc1.vb) + i(v.xfix.xc2.va) - i(v.xfix.xc2.vb) + i(v.xfix.xc4.va) - i(v.xfix.xc4.vb) + i(v.xfix.xc8.va) - i(v.xfix.xc8.vb)
let rr = (v(xfix.RT) - v(xfix.RB)) / i(v.xfix.xm.vi)
meas tran dpre avg dsum from=130u to=140u
meas tran dpost avg dsum from=150u to=160u
meas tran rref avg rr from=150u to=160u
let ref_gm_err_pct = 100 * ((dpost - dpre) / 2m * rref * $&u_ratio / 15 - 1)
print ref_gm_err_pct
wrdata change_ref.txt i1 i2 i4 i8

* change run at the step limit, for the step check
alterparam moved=1
reset
tran 20n 150u 0 $&step_full uic
let i1 = i(v.xfix.xc1.va) + i(v.xfix.xc1.vb)
let i2 = i(v.xfix.xc2.va) + i(v.xfix.xc2.vb)
let i4 = i(v.xfix.xc4.va) + i(v.xfix.xc4.vb)
let i8 = i(v.xfix.xc8.va) + i(v.xfix.xc8.vb)
wrdata change_run.txt i1 i2 i4 i8

* the same at half the step; its figures are the bench's
reset
tran 20n 150u 0 $&step_half uic
meas tran clamp_peak max v(xdut.xsplit.CLD) from=$&change_at to=150u
let clamp_v = clamp_peak
print clamp_v
let i1 = i(v.xfix.xc1.va) + i(v.xfix.xc1.vb)
let i2 = i(v.xfix.xc2.va) + i(v.xfix.xc2.vb)
let i4 = i(v.xfix.xc4.va) + i(v.xfix.xc4.vb)
let i8 = i(v.xfix.xc8.va) + i(v.xfix.xc8.vb)
wrdata change_half.txt i1 i2 i4 i8
.endc
.end
