[system]
sigma = -0.2
beta = 1.0
