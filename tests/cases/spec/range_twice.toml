[[spec]]
name = "ota_lin_linear_range"
figure = "ota.range_mv"
min = 110
unit = "mV"

[[spec]]
name = "ota_lin_linear_range"
figure = "ota.range_mv"
min = 120
unit = "mV"
