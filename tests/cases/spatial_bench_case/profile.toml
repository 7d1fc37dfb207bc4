correlated_ratio = 1
lambda_um = 1
