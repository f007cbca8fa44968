[system]
sigma = 0.2
