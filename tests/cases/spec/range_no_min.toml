[[spec]]
name = "ota_lin_linear_range"
figure = "ota.range_mv"
max = 300
unit = "mV"
