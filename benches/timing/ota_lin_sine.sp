* ota_lin, 200 periods of a 2 MHz sine through the extracted cell, for the CI time budget
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../../build/signoff/chaos_core/netlists/ota_lin.spice
.include ../ota_lin_bias.spi
.temp 27
.param vdd=1.2
.option reltol=1e-4

vdd vdd 0 {vdd}
vbias vb 0 {vdd}
xb vbn vb 0 ota_lin_bias
xvr vr vb 0 ota_lin_vr
vinn inn vr 0
vinp inp vr sin(0 0.1 2meg)
vout out vr 0
xdut inp inn out vbn vdd 0 ota_lin

.control
set num_threads=1
tran 1n 100u 0 3n
meas tran iout_pp pp i(vout)
print iout_pp
.endc
.end
