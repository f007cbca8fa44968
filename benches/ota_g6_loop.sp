* loop admittances: ota_lin, and ota_g6 at three trim codes, over the band about f0
.include ota_lin_bias.spi
.include ota_g6_loop.spi

* supplies
vdd vdd 0 {vdd}
vbias vbias 0 {vdd}

* tail bias and VR
xbias vbn vbias 0 ota_lin_bias
xvr vr vbias 0 ota_lin_vr
xg6bias vbn6 vbias 0 ota_g6_bias

* ota_lin, every pin held relative to VR
vinp inp vr 0 ac 0
vinn inn vr 0 ac 0
vout out vr 0 ac 0
xlin inp inn out vbn vdd 0 ota_lin

* ota_g6 likewise; the control block sets the trim pins to VDD or 0 through the gains
vg6inp g6inp vr 0 ac 0
vg6inn g6inn vr 0 ac 0
vg6out g6out vr 0 ac 0
etrim3 g6trim3 0 vdd 0 0
etrim2 g6trim2 0 vdd 0 0
etrim1 g6trim1 0 vdd 0 0
etrim0 g6trim0 0 vdd 0 0
xg6 g6inp g6inn g6out vbn6 g6trim3 g6trim2 g6trim1 g6trim0 vdd 0 ota_g6

.control
set num_threads=1
set wr_singlescale
set appendwrite

foreach role low centre high
  let code = g6_code_{$role}
  let bit3 = g6_trim3_{$role}
  let bit2 = g6_trim2_{$role}
  let bit1 = g6_trim1_{$role}
  let bit0 = g6_trim0_{$role}
  alter etrim3 gain = $&bit3
  alter etrim2 gain = $&bit2
  alter etrim1 gain = $&bit1
  alter etrim0 gain = $&bit0
  op
  let trim3 = v(g6trim3)
  let trim2 = v(g6trim2)
  let trim1 = v(g6trim1)
  let trim0 = v(g6trim0)
  let supply = v(vdd)
  let held = v(g6out) - v(vr)
  let lin_held = v(out) - v(vr)
  let iout = i(vg6out)
  wrdata ota_g6_loop_op.txt code trim3 trim2 trim1 trim0 supply held lin_held iout

  * one pin driven at a time, all three currents read
  foreach drive vg6inp vg6inn vg6out
    alter $drive ac = 1
    ac lin $&ac_points $&ac_fstart $&ac_fstop
    let run_code = real(frequency) * 0 + code
    wrdata ota_g6_loop_{$drive}.txt run_code i(vg6inp) i(vg6inn) i(vg6out)
    alter $drive ac = 0
  end
end

* ota_lin does not see the trim
foreach drive vinp vinn vout
  alter $drive ac = 1
  ac lin $&ac_points $&ac_fstart $&ac_fstop
  wrdata ota_g6_loop_{$drive}.txt i(vinp) i(vinn) i(vout)
  alter $drive ac = 0
end
.endc
.end
