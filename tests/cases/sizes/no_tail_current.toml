[design_point]
vr_v = 0.6

[ota_lin]
tail_w = 4.0
tail_l = 4.0
tail_units = 2
