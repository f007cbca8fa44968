[[ota_lin_corner]]
name = "ss_hot"
gm_us = 21.0

[[ota_lin_corner]]
name = "tt"
gm_us = 23.5

[[ota_lin_corner]]
name = "ff_cold"
gm_us = 26.0
