* cgm_bias compliance: lowest voltage that keeps IOUT1 and IOUT8 within 1 % of their working current
.param iref=2u
.include cells/cgm_bias.spice
.include bench/fixtures.spice

vdd VDD 0 {vdd}
vddb VDDB 0 {vdd}
xref IREF VDD 0 chip_ref
xcode RSEL1 RSEL0 VDD 0 code_pins
xdut IREF VCM IOUT1 IOUT2 IOUT4 IOUT8 RSEL1 RSEL0 VDD 0 cgm_bias

* GA = VCM + vx, GB = VCM - vx, as in the gm bench
vsa GA VCM 0
eb GB VCM VCM GA 1
xfix GA GB VCM C1 IOUT2 IOUT4 C8 VDDB 0 client_fixture

* output links
* vm reads the output. For the search the control block opens rc, holds the copy pair's source
* at its working voltage through rh and forces the output through rf. Open links are 1 TOhm.
* rh and rf close to 1 Ohm, not less: with 1 mOhm to an ideal source on the node, every
* operating point at ss_cold fell back to ngspice's transient one, which read the output
* current 0.05 % off.
vm1 IOUT1 M1 0
rc1 M1 C1 1m
rf1 M1 F1 1T
vf1 F1 0 0
rh1 C1 H1 1T
vh1 H1 0 0
vm8 IOUT8 M8 0
rc8 M8 C8 1m
rf8 M8 F8 1T
vf8 F8 0 0
rh8 C8 H8 1T
vh8 H8 0 0

.control
save v(IOUT1) v(IOUT8) i(vm1) i(vm8)

* ngspice's transient fallback for a failed operating point stops at 10 us by default, before
* the loop has settled: at ss_hot_low, 2 uA the working current read 0.6 % high and the
* compliance 40 mV high. 200 us agrees with 50 us to six digits.
optran 1 1 1 100n 200u 0

* working point
op

* search on each output
* A DC sweep needs gmin stepping at every point in this circuit (about 1 s each), so the search
* runs plain operating points: down in 40 mV steps to the first one outside 1 %, then nine
* halvings of that step, to 0.08 mV. The output's own voltage at the lowest point found inside
* is the compliance.
foreach n 1 8
  setplot op1
  let work = v(IOUT$n)
  let current = i(vm$n)
  set work$n = "$&work"
  set knee$n = "$&work"
  set current = "$&current"
  set inside = "$&work"
  alter rc$n 1T
  alter vh$n dc = $inside
  alter rh$n 1
  alter rf$n 1

  let more = 1
  while more
    let probe = $inside - 40m
    set outside = "$&probe"
    alter vf$n dc = $outside
    op
    let more = abs(i(vm$n) / ($current) - 1) lt 0.01
    if more
      set inside = "$outside"
      let at = v(IOUT$n)
      set knee$n = "$&at"
    end
    * An output at 0 V carries no current, so the scan ends there at the latest.
    if more and ($outside lt 0)
      echo "Error: IOUT$n stays within 1 % down to $outside V"
      let more = 0
    end
  end

  repeat 9
    let probe = ($inside + $outside) / 2
    set middle = "$&probe"
    alter vf$n dc = $middle
    op
    if abs(i(vm$n) / ($current) - 1) lt 0.01
      set inside = "$middle"
      let at = v(IOUT$n)
      set knee$n = "$&at"
    else
      set outside = "$middle"
    end
  end

  alter rf$n 1T
  alter rh$n 1T
  alter rc$n 1m
end

let work_x1_v = $work1
let work_x8_v = $work8
let compliance_x1_v = $knee1
let compliance_x8_v = $knee8
let margin_x1_v = work_x1_v - compliance_x1_v
let margin_x8_v = work_x8_v - compliance_x8_v
print work_x1_v work_x8_v compliance_x1_v compliance_x8_v margin_x1_v margin_x8_v
.endc
.end
