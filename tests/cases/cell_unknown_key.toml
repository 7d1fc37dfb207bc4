# Cell axes with a key the flow does not know
slew_ns = [0.01, 0.02, 0.04]
load_pf = [0.0005, 0.0012, 0.0027]
max_load = 0.5
