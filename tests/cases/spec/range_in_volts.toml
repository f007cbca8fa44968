[[spec]]
name = "ota_lin_linear_range"
figure = "ota.range_mv"
min = 0.11
unit = "V"
