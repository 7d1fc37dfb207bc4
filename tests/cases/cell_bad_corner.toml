# Cell axes whose greatest load is set at a corner the kit lacks
slew_ns = [0.01, 0.02, 0.04]
load_pf = [0.0005, 0.0012, 0.0027]
max_load_corner = "nokit"
