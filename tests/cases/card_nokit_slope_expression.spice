* nokit card whose vth0 slope is an expression
.param nokit_vth0_slope = {2*1.5e-03}
.subckt nokit_fet d g s b
.param l = 1 w = 1 mult = 1
Mnokit_fet d g s b nokit_model l = {l} w = {w}
.model nokit_model.1 nmos
+ lmin = 1.5e-07 lmax = 1.0e-06 wmin = 3.6e-07 wmax = 4.2e-07
+ vth0 = {-3.0e-01+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(nokit_vth0_slope/sqrt(l*w*mult))}
.ends nokit_fet
