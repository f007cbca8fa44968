[ota_g6_dc]
span_v = 0.089
step_v = 0.001
