[vr]
source_v = 0.3

[ota_lin]
tail_w = 4.0
tail_l = 4.0
tail_units = 2
