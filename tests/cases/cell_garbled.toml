# Cell axes with an unclosed load list
slew_ns = [0.01, 0.02, 0.04]
load_pf = [0.0005, 0.0012
