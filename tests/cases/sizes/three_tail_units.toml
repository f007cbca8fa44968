[design_point]
vr_v = 0.55

[ota_lin]
tail_w = 3.5
tail_l = 5.0
tail_units = 3
tail_current_ua = 6.0
