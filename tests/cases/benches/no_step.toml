[ota_lin_dc]
span_v = 0.25
