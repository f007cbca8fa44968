[system]
xl = 0.3
xu = 0.3
