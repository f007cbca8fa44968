[ota_lin_dc]
span_v = 0.3
step_v = 0.005
