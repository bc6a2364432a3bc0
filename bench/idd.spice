* cgm_bias idd: block supply current at idle, less the outputs
.param iref=2u
* 92.5 ns: no event time of the deck is a whole number of steps, as in the start-up bench
.param step_limit=92.5n
.csparam step_full={step_limit}
.csparam step_half={step_limit/2}
.include cells/cgm_bias.spice
.include bench/fixtures.spice

* the reference and the client loads have supplies of their own
vdd VDD 0 pwl(0 0 1u {vdd})
vddr VDDR 0 pwl(0 0 1u {vdd})
vddb VDDB 0 pwl(0 0 1u {vdd})
xref IREF VDDR 0 chip_ref
xcode RSEL1 RSEL0 VDD 0 code_pins
xdut IREF VCM IOUT1 IOUT2 IOUT4 IOUT8 RSEL1 RSEL0 VDD 0 cgm_bias

xfix VCM VCM VCM IOUT1 IOUT2 IOUT4 IOUT8 VDDB 0 client_fixture

.control
save i(vdd) i(vddr) v(VCM)

* full step, for the step check only
tran 20n 80u 0 $&step_full uic
meas tran idd_avg avg i(vdd) from=70u to=80u
let full_step_core_ua = -1e6 * idd_avg
print full_step_core_ua

* half step: the bench's figures
reset
tran 20n 80u 0 $&step_half uic
meas tran idd_avg avg i(vdd) from=70u to=80u
meas tran iref_avg avg i(vddr) from=70u to=80u
let core_ua = -1e6 * idd_avg
let iref_ua = -1e6 * iref_avg
print core_ua iref_ua
.endc
.end
