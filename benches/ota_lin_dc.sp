* ota_lin dc transfer with INN and OUT held at VR, and OUT swept with both inputs at VR
.include ota_lin_bias.spi

* supplies
vdd vdd 0 {vdd}
vbias vbias 0 {vdd}

* tail bias and VR
* Both stand-ins draw from their own supply so that i(vdd) is the cell's current alone.
xbias vbn vbias 0 ota_lin_bias
xvr vr vbias 0 ota_lin_vr

* inputs and output
vinp inp vr 0
vinn inn vr 0
vout out vr 0

xdut inp inn out vbn vdd 0 ota_lin

.dc vinp {-dc_span} {dc_span} {dc_step}
.csparam dc_span={dc_span}
.csparam dc_step={dc_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let vd = v(inp) - v(inn)
let iout = i(vout)
let idd = -i(vdd)
wrdata ota_lin_dc.txt vd iout idd v(vr) v(inn)

* OUT over the same grid, both inputs at VR
let low = -dc_span
dc vout $&low $&dc_span $&dc_step
let vo = v(out) - v(vr)
let iout = i(vout)
let vd = v(inp) - v(inn)
wrdata ota_lin_dc_out.txt vo iout vd v(vr) v(inn)
.endc
.end
