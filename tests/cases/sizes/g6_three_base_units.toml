[vr]
source_v = 0.25

[ota_lin]
pair_w = 5.0
pair_l = 1.5
pair_units = 4
tail_w = 3.5
tail_l = 5.0
tail_units = 3
tail_current_ua = 6.0

[ota_g6]
tail_w = 2.5
tail_l = 8.0
switch_w = 2.5
switch_l = 0.4
base_units = 3
unit_current_ua = 0.25

[ota_g6_target]
gm_code8_us = 6.5
