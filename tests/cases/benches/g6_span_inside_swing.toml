[ota_g6_dc]
span_v = 0.088
step_v = 0.001
