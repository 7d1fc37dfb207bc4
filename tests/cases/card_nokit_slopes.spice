* nokit mismatch slopes
.param nokit_toxe_slope=4.0e-03
.param nokit_vth0_slope = 3.0e-03 nokit_voff_slope=0.006
