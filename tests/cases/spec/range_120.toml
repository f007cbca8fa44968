include = "tests/cases/spec/corners_cold_last.toml"

[[spec]]
name = "ota_lin_linear_range"
figure = "ota.range_mv"
min = 120
unit = "mV"
