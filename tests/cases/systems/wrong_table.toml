[parameters]
sigma = -0.2
