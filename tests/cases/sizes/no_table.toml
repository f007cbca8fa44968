[ota_lin]
pair_w = 7.0
