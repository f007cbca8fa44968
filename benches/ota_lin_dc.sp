* ota_lin dc transfer, INN at VR and OUT held at VR
.param vr=0.6

* supplies
vdd vdd 0 {vdd}
vbias vbias 0 {vdd}

* tail bias
* The diodes draw from their own supply so that i(vdd) is the cell's current alone.
ibias vbias vbn 4u
xbias1 vbn vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=1
xbias2 vbn vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=1

* inputs and output
vinp inp 0 {vr}
vinn inn 0 {vr}
vout out 0 {vr}

xdut inp inn out vbn vdd 0 ota_lin

.dc vinp {vr-0.25} {vr+0.25} 1m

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
