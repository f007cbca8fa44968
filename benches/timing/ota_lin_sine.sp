* ota_lin, 200 periods of a 2 MHz sine through the extracted cell, for the CI time budget
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../../build/signoff/chaos_core/netlists/ota_lin.spice
.temp 27
.option reltol=1e-4

vdd vdd 0 1.2
vbias vb 0 1.2
ib vb vbn 4u
xb1 vbn vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=1
xb2 vbn vbn 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=1
vinn inn 0 0.6
vinp inp 0 sin(0.6 0.1 2meg)
vout out 0 0.6
xdut inp inn out vbn vdd 0 ota_lin

.control
set num_threads=1
tran 1n 100u 0 3n
meas tran iout_pp pp i(vout)
print iout_pp
.endc
.end
