[system]
"h+" = 2.0
"h-" = 0.5
xl = -0.475
xu = -0.025
