* held-low loop: G1 and G2 (ota_lin) and G6 (ota_g6) on ideal Cx1 and Cx2, no hysteresis
.include ota_lin_bias.spi
.include ota_g6_loop.spi
.include g6_held_low_run.spi

* supplies
vdd vdd 0 {vdd}
vbias vbias 0 {vdd}

* tail bias and VR
xbias vbn vbias 0 ota_lin_bias
xvr vr vbias 0 ota_lin_vr
xg6bias vbn6 vbias 0 ota_g6_bias

* G1 senses V1 on INN and drives V2, G2 senses V2 on INP and drives V1, G6 loads V2
xg1 vr v1 v2 vbn vdd 0 ota_lin
xg2 v2 vr v1 vbn vdd 0 ota_lin
etrim3 g6trim3 0 vdd 0 {g6_trim3}
etrim2 g6trim2 0 vdd 0 {g6_trim2}
etrim1 g6trim1 0 vdd 0 {g6_trim1}
etrim0 g6trim0 0 vdd 0 {g6_trim0}
xg6 v2 vr v2 vbn6 g6trim3 g6trim2 g6trim1 g6trim0 vdd 0 ota_g6

cx1 v1 vr {cx1}
cx2 v2 vr {cx2}

.control
set num_threads=1
set wr_singlescale
if held_stop > 0
  * the run include's .ic starts the spiral off the equilibrium
  tran $&held_step $&held_stop 0 $&held_step
  wrdata g6_held_low_tran.txt v(v1) v(v2) v(vr)
else
  op
  let code = held_code
  wrdata g6_held_low_op.txt code v(v1) v(v2) v(vr)
end
.endc
.end
