* cgm_bias startup: VG0 held at a rail through the supply ramp, then released
.param iref=2u
.param ramp=1u
.param rail=0
.param forced=0
.param tramp={forced*ramp+(1-forced)*1u}
.csparam tstop={ramp+120u}
.include cells/cgm_bias.spice
.include bench/fixtures.spice

vdd VDD 0 pwl(0 0 {tramp} {vdd})
vddb VDDB 0 pwl(0 0 {tramp} {vdd})
xref IREF VDD 0 chip_ref
xdut IREF VCM IOUT1 IOUT2 IOUT4 IOUT8 VDD 0 cgm_bias

* kit transmission gate holds VG0 at rail x VDD until the ramp ends, with 10 ns edges;
* it stays open in the reference run
vforce VF 0 pwl(0 0 {tramp} {rail*vdd})
vgn GN 0 pwl(0 {2*forced} {tramp} {2*forced} {tramp+10n} 0)
vgp GP 0 pwl(0 {2-2*forced} {tramp} {2-2*forced} {tramp+10n} 2)
xsn xdut.VG0 GN VF 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp xdut.VG0 GP VF VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* every client gate on VCM; the reference run steps them by 2 mV at 150 us
vsa VCM GA pwl(0 0 150u 0 150.1u -1m)
vsb GB VCM pwl(0 0 150u 0 150.1u -1m)
xfix GA GB VCM IOUT1 IOUT2 IOUT4 IOUT8 VDDB 0 client_fixture

.control
set wr_singlescale
set wr_vecnames
save v(VCM) v(xdut.VG0) v(xfix.RT) v(xfix.RB) i(v.xfix.xm.vi) i(v.xfix.xc1.va) i(v.xfix.xc1.vb) i(v.xfix.xc2.va) i(v.xfix.xc2.vb) i(v.xfix.xc4.va) i(v.xfix.xc4.vb) i(v.xfix.xc8.va) i(v.xfix.xc8.vb)

* reference: plain power-up in 1 us, gm checked at the end
tran 20n 170u 0 100n uic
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
print ref_gm_err_pct
wrdata startup_ref.txt i1 i2 i4 i8

* forced: the row's ramp and rail
alterparam forced=1
reset
tran 20n $&tstop 0 100n uic
let i1 = i(v.xfix.xc1.va) + i(v.xfix.xc1.vb)
let i2 = i(v.xfix.xc2.va) + i(v.xfix.xc2.vb)
let i4 = i(v.xfix.xc4.va) + i(v.xfix.xc4.vb)
let i8 = i(v.xfix.xc8.va) + i(v.xfix.xc8.vb)
wrdata startup_run.txt i1 i2 i4 i8
.endc
.end
