[[ota_lin_corner]]
name = "tt"
gm_us = "23.5"
