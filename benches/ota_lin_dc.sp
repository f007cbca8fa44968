* ota_lin dc transfer, INN at VR and OUT held at VR
.include ota_lin_bias.spi

* supplies
vdd vdd 0 {vdd}
vbias vbias 0 {vdd}

* tail bias
* The diodes draw from their own supply so that i(vdd) is the cell's current alone.
xbias vbn vbias 0 ota_lin_bias

* inputs and output
vinp inp 0 {vr}
vinn inn 0 {vr}
vout out 0 {vr}

xdut inp inn out vbn vdd 0 ota_lin

.dc vinp {vr-dc_span} {vr+dc_span} {dc_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let vd = v(inp) - v(inn)
let iout = i(vout)
let idd = -i(vdd)
wrdata ota_lin_dc.txt vd iout idd
.endc
.end
