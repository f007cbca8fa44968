[[ota_lin_corner]]
name = "tt"
gm_us = 23.5

[[ota_lin_corner]]
name = "tt"
gm_us = 24.0
