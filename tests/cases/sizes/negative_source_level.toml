[vr]
source_v = -0.30

[ota_lin]
pair_w = 7.0
pair_l = 2.0
pair_units = 2
tail_w = 4.0
tail_l = 4.0
tail_units = 2
tail_current_ua = 4.0
