[vr]
source_v = 0.3

[ota_lin]
tail_w = 4.0
tail_l = 4.0
tail_units = 1.5
tail_current_ua = 4.0
