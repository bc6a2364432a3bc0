* cgm_bias gm: operating point, gm x R / N of each copy pair, headroom nodes
.param iref=2u
.include cells/cgm_bias.spice
.include bench/fixtures.spice

vdd VDD 0 {vdd}
vddb VDDB 0 {vdd}
xref IREF VDD 0 chip_ref
xcode RSEL1 RSEL0 VDD 0 code_pins
xdut IREF VCM IOUT1 IOUT2 IOUT4 IOUT8 RSEL1 RSEL0 VDD 0 cgm_bias

* GA = VCM + vx, GB = VCM - vx
vsa GA VCM 0
eb GB VCM VCM GA 1
xfix GA GB VCM IOUT1 IOUT2 IOUT4 IOUT8 VDDB 0 client_fixture

* VDSsat of each matched group in the core, read on probes because the drawn core's devices
* lose their names in extraction; the folding units are probed at the diode's source node,
* since every unit carries the same current
xhpa VCM xdut.xsplit.TAIL 0 vdsat_n w=8 l=16
xhpb xdut.xsplit.GB xdut.xsplit.TAIL 0 vdsat_n w=8 l=16
xhsu xdut.xsplit.SLV xdut.xsplit.xcore.psd VDD vdsat_p w=16 l=8
xhca xdut.xsplit.VBPC xdut.xsplit.FA xdut.xsplit.FA vdsat_p w=10 l=1
xhcb xdut.xsplit.VBPC xdut.xsplit.FB xdut.xsplit.FB vdsat_p w=10 l=1
xhsr IREF xdut.xsplit.xcore.nr2 0 vdsat_n w=7 l=14
xhsf IREF xdut.xsplit.xcore.nf2 0 vdsat_n w=7 l=14
xhmi xdut.xsplit.xcore.MB xdut.xsplit.xcore.nm2 0 vdsat_n w=7 l=14
xhmo xdut.xsplit.xcore.MB xdut.xsplit.xcore.nm5 0 vdsat_n w=7 l=14
xhsq IREF xdut.xsplit.xcore.nq1 0 vdsat_n w=5.25 l=14
xhkr xdut.xsplit.VBNC xdut.xsplit.xcore.nr1 0 vdsat_n w=3 l=1
xhkf xdut.xsplit.VBNC xdut.xsplit.xcore.nf1 0 vdsat_n w=3 l=1
xhki xdut.xsplit.VBNC xdut.xsplit.xcore.nm1 0 vdsat_n w=3 l=1
xhko xdut.xsplit.VBNC xdut.xsplit.xcore.nm4 0 vdsat_n w=3 l=1

.control
save all
* A failed operating point falls back to a transient that stops at 10 us by default, before
* the loop has settled; 200 us lets it settle.
optran 1 1 1 100n 200u 0
op
let r = (v(xfix.RT) - v(xfix.RB)) / i(v.xfix.xm.vi)
let vdd_vcm = v(VDD) - v(VCM)
let fa = v(xdut.xsplit.FA)
let fb = v(xdut.xsplit.FB)
let tail = v(xdut.xsplit.TAIL)
let slv = v(xdut.xsplit.SLV)
let vg0_margin = v(xdut.xsplit.FA) - v(xdut.VG0)
let vbpc = v(xdut.xsplit.VBPC)
let vbnc = v(xdut.xsplit.VBNC)
let viref = v(IREF)
let it_ua = 1e6 * (i(v.xfix.xc1.va) + i(v.xfix.xc1.vb))
print r vdd_vcm fa fb tail slv vg0_margin vbpc vbnc viref it_ua

* the starve bleed's gate, low at rest
let starve_v = v(xdut.xsplit.STARVE)
print starve_v

* the x1 copy pair's load: its resistance and the drop across it at rest
let load_drop_v = v(VDDB) - v(xfix.xc1.DA)
let load_kohm = 1e-3 * load_drop_v / i(v.xfix.xc1.va)
print load_drop_v load_kohm

* headroom: VDS - VDSsat of the tightest device in each matched group, in V
let pair_a = v(xdut.xsplit.FA) - v(xdut.xsplit.TAIL) - abs(@m.xhpa.xm.msky130_fd_pr__nfet_01v8[vdsat])
let pair_b = v(xdut.xsplit.FB) - v(xdut.xsplit.TAIL) - abs(@m.xhpb.xm.msky130_fd_pr__nfet_01v8[vdsat])
let source_a = v(xdut.xsplit.xcore.psd) - v(xdut.xsplit.FA) - abs(@m.xhsu.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let source_b = v(xdut.xsplit.xcore.psd) - v(xdut.xsplit.FB) - abs(@m.xhsu.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let cascode_a = v(xdut.xsplit.FA) - v(xdut.VG0) - abs(@m.xhca.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let cascode_b = v(xdut.xsplit.FB) - v(xdut.xsplit.xcore.MB) - abs(@m.xhcb.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sink_r = v(xdut.xsplit.xcore.nr1) - v(xdut.xsplit.xcore.nr2) - abs(@m.xhsr.xm.msky130_fd_pr__nfet_01v8[vdsat])
let sink_f = v(xdut.xsplit.xcore.nf1) - v(xdut.xsplit.xcore.nf2) - abs(@m.xhsf.xm.msky130_fd_pr__nfet_01v8[vdsat])
let sink_q = v(xdut.xsplit.SLV) - v(xdut.xsplit.xcore.nq1) - abs(@m.xhsq.xm.msky130_fd_pr__nfet_01v8[vdsat])
let mirror_in = v(xdut.xsplit.xcore.nm1) - v(xdut.xsplit.xcore.nm2) - abs(@m.xhmi.xm.msky130_fd_pr__nfet_01v8[vdsat])
let mirror_out = v(xdut.xsplit.xcore.nm4) - v(xdut.xsplit.xcore.nm5) - abs(@m.xhmo.xm.msky130_fd_pr__nfet_01v8[vdsat])
let ncas_r = v(xdut.xsplit.GB) - v(xdut.xsplit.xcore.nr1) - abs(@m.xhkr.xm.msky130_fd_pr__nfet_01v8[vdsat])
let ncas_f = v(xdut.xsplit.FB) - v(xdut.xsplit.xcore.nf1) - abs(@m.xhkf.xm.msky130_fd_pr__nfet_01v8[vdsat])
let ncas_i = v(xdut.xsplit.xcore.MB) - v(xdut.xsplit.xcore.nm1) - abs(@m.xhki.xm.msky130_fd_pr__nfet_01v8[vdsat])
let ncas_o = v(xdut.VG0) - v(xdut.xsplit.xcore.nm4) - abs(@m.xhko.xm.msky130_fd_pr__nfet_01v8[vdsat])
let bank_tail = @m.xdut.xsplit.xbank.xt.xq1.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xsplit.xbank.xt.xq1.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let bank_tail_c = @m.xdut.xsplit.xbank.xt.xq1.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xsplit.xbank.xt.xq1.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let bank_out = @m.xdut.xsplit.xbank.xo1.xq1.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xsplit.xbank.xo1.xq1.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let bank_out_c = @m.xdut.xsplit.xbank.xo1.xq1.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xsplit.xbank.xo1.xq1.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let slave_fold = @m.xdut.xsplit.xbank.xs1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xsplit.xbank.xs1.msky130_fd_pr__nfet_01v8[vdsat]
let slave_cm = @m.xdut.xsplit.xbank.xs2.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xsplit.xbank.xs2.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let feed_slaved = abs(@m.xdut.xsplit.xcm.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xsplit.xcm.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let feed_iref = abs(@m.xdut.xsplit.xcm.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xsplit.xcm.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
* one vector a group, filled by index: compose's value list would read a negative entry
* as a subtraction from the one before it ('0.13 -0.011' gives 0.119). Each entry starts
* at -1 V, so a member that fails to evaluate fails its row.
let h_pair = vector(2) * 0 - 1
let h_pair[0] = pair_a
let h_pair[1] = pair_b
let h_sources = vector(2) * 0 - 1
let h_sources[0] = source_a
let h_sources[1] = source_b
let h_cascodes = vector(2) * 0 - 1
let h_cascodes[0] = cascode_a
let h_cascodes[1] = cascode_b
let h_sinks = vector(3) * 0 - 1
let h_sinks[0] = sink_r
let h_sinks[1] = sink_f
let h_sinks[2] = sink_q
let h_mirror = vector(2) * 0 - 1
let h_mirror[0] = mirror_in
let h_mirror[1] = mirror_out
let h_ncascodes = vector(4) * 0 - 1
let h_ncascodes[0] = ncas_r
let h_ncascodes[1] = ncas_f
let h_ncascodes[2] = ncas_i
let h_ncascodes[3] = ncas_o
let h_bank = vector(4) * 0 - 1
let h_bank[0] = bank_tail
let h_bank[1] = bank_tail_c
let h_bank[2] = bank_out
let h_bank[3] = bank_out_c
let h_slaves = vector(2) * 0 - 1
let h_slaves[0] = slave_fold
let h_slaves[1] = slave_cm
let h_feeds = vector(2) * 0 - 1
let h_feeds[0] = feed_slaved
let h_feeds[1] = feed_iref
let headroom_pair = vecmin(h_pair)
let headroom_sources = vecmin(h_sources)
let headroom_cascodes = vecmin(h_cascodes)
let headroom_sinks = vecmin(h_sinks)
let headroom_mirror = vecmin(h_mirror)
let headroom_ncascodes = vecmin(h_ncascodes)
let headroom_bank = vecmin(h_bank)
let headroom_slaves = vecmin(h_slaves)
let headroom_feeds = vecmin(h_feeds)
print headroom_pair headroom_sources headroom_cascodes headroom_sinks headroom_mirror headroom_ncascodes headroom_bank headroom_slaves headroom_feeds

* copy pair unit: gate capacitance, gm and fT of one side (xa1, xa2 of the x1 pair)
* The model's cgg leaves out the overlap capacitances, about 4 fF a finger, so they are added.
let cgg_a1 = @m.xfix.xc1.xu1.xa1.msky130_fd_pr__nfet_01v8[cgg] + @m.xfix.xc1.xu1.xa1.msky130_fd_pr__nfet_01v8[cgso] + @m.xfix.xc1.xu1.xa1.msky130_fd_pr__nfet_01v8[cgdo] + @m.xfix.xc1.xu1.xa1.msky130_fd_pr__nfet_01v8[cgbo]
let cgg_a2 = @m.xfix.xc1.xu1.xa2.msky130_fd_pr__nfet_01v8[cgg] + @m.xfix.xc1.xu1.xa2.msky130_fd_pr__nfet_01v8[cgso] + @m.xfix.xc1.xu1.xa2.msky130_fd_pr__nfet_01v8[cgdo] + @m.xfix.xc1.xu1.xa2.msky130_fd_pr__nfet_01v8[cgbo]
let unit_cgg_ff = 1e15 * (cgg_a1 + cgg_a2)
let unit_gm_us = 1e6 * (@m.xfix.xc1.xu1.xa1.msky130_fd_pr__nfet_01v8[gm] + @m.xfix.xc1.xu1.xa2.msky130_fd_pr__nfet_01v8[gm])
let unit_ft_mhz = 1e3 * unit_gm_us / (2 * pi * unit_cgg_ff)
print unit_cgg_ff unit_gm_us unit_ft_mhz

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
