# Profile with a bare word for a value
correlated_ratio = 0
load_sigma_rel = high
load_sigma_source = "none"
