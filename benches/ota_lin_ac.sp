* ota_lin admittances at f0, OUT held at VR - swing, VR and VR + swing
.include ota_lin_bias.spi
.include ota_lin_ac.spi

* supplies
vdd vdd 0 {vdd}
vbias vbias 0 {vdd}

* tail bias and VR
xbias vbn vbias 0 ota_lin_bias
xvr vr vbias 0 ota_lin_vr

* every pin held relative to VR, so each source's current is the current out of its pin
vinp inp vr 0 ac 0
vinn inn vr 0 ac 0
vout out vr 0 ac 0

xdut inp inn out vbn vdd 0 ota_lin

.control
set num_threads=1
set wr_singlescale
set appendwrite
foreach side -1 0 1
  let level = $side * ac_swing
  alter vout dc = $&level
  op
  let level = $side * ac_swing
  let held = v(out) - v(vr)
  let iout = i(vout)
  wrdata ota_lin_ac_op.txt level held iout

  * one pin driven at a time, all three currents read
  foreach drive vinp vinn vout
    alter $drive ac = 1
    ac lin $&ac_points $&ac_fstart $&ac_fstop
    let out_level = real(frequency) * 0 + $side * ac_swing
    wrdata ota_lin_ac_{$drive}.txt out_level i(vinp) i(vinn) i(vout)
    alter $drive ac = 0
  end
end
.endc
.end
