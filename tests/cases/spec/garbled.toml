[[spec]
name = "ota_lin_linear_range"
