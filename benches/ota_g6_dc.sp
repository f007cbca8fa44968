* ota_g6 dc transfer and output conductance at the trim codes of the include
.include ota_g6_bias.spi

* supplies
vdd vdd 0 {vdd}
vbias vbias 0 {vdd}

* tail bias and VR
* Both stand-ins draw from their own supply so that i(vdd) is the cell's current alone.
xbias vbn vbias 0 ota_g6_bias
xvr vr vbias 0 ota_lin_vr

* inputs and output
vinp inp vr 0
vinn inn vr 0
vout out vr 0

* trim pins
vtrim3 g6trim3 0 {g6trim3 * vdd}
vtrim2 g6trim2 0 {g6trim2 * vdd}
vtrim1 g6trim1 0 {g6trim1 * vdd}
vtrim0 g6trim0 0 {g6trim0 * vdd}

xdut inp inn out vbn g6trim3 g6trim2 g6trim1 g6trim0 vdd 0 ota_g6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let low = -dc_span
let index = 0
while index < case_count
  * trim pins at the levels of this case's code
  foreach pin g6trim3 g6trim2 g6trim1 g6trim0
    let level = {$pin}_case{$&index}
    alterparam $pin = $&level
  end
  reset
  let code = code_case{$&index}

  * INP swept, INN and OUT at VR
  dc vinp $&low $&dc_span $&dc_step
  let vd = v(inp) - v(inn)
  let iout = i(vout)
  let idd = -i(vdd)
  wrdata ota_g6_dc_inp_{$&code}.txt vd iout idd v(vr) v(inn) v(vdd) v(g6trim3) v(g6trim2) v(g6trim1) v(g6trim0)

  * OUT swept, both inputs at VR
  dc vout $&low $&dc_span $&dc_step
  let vo = v(out) - v(vr)
  let iout = i(vout)
  let vd = v(inp) - v(inn)
  wrdata ota_g6_dc_out_{$&code}.txt vo iout vd v(vr) v(inn)
  let index = index + 1
end
.endc
.end
