[ota_lin_dc]
span_v = "0.25"
step_v = 0.001
