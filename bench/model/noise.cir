* output-current noise of IOUT1 and IOUT8 into their copy pairs
* KLU refuses .noise in this ngspice, so we ask for Sparse here in case a header selects KLU.
.options sparse

vdd VDD 0 {vdd} ac 1
vddb VDDB 0 {vdd}
xref IREF VDD 0 chip_ref
xcode RSEL1 RSEL0 VDD 0 code_pins
xdut IREF VCM IOUT1 IOUT2 IOUT4 IOUT8 RSEL1 RSEL0 VDD 0 cgm_bias

* current sense
* .noise wants a voltage, so a noiseless 1 ohm CCVS turns the current in each 0 V source into
* a voltage whose noise in V/sqrt(Hz) is the output's in A/sqrt(Hz)
vs1 S1 IOUT1 0
vs8 S8 IOUT8 0
h1 N1 0 vs1 1
h8 N8 0 vs8 1

* copy pairs with both gates at VCM
xfix VCM VCM VCM S1 IOUT2 IOUT4 S8 VDDB 0 client_fixture

.control
* A failed operating point falls back to a transient that stops at 10 us by default, before
* the loop has settled; 200 us lets it settle.
optran 1 1 1 100n 200u 0
op
let i_x1 = i(vs1)
let i_x8 = i(vs8)
print i_x1 i_x8
* probes

set wr_singlescale
set wr_vecnames

* 20 points a decade from 100 Hz. The last argument, pts_per_summary, makes ngspice keep every
* device's spectrum in the plot (onoise_<resistor>, onoise.<mosfet> and their generators).
noise v(N1) vdd dec 20 100 100meg 1
setplot previous
wrdata noise_x1.txt onoise_spectrum
wrdata noise_x1_devices.txt all

noise v(N8) vdd dec 20 100 100meg 1
setplot previous
wrdata noise_x8.txt onoise_spectrum
wrdata noise_x8_devices.txt all
.endc
.end
