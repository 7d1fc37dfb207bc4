* nokit cards whose width bins overlap from 0.40 um to 0.42 um
.model nokit_model.1 nmos
+ level = 54 lmin = 1.5e-7 lmax = 1e-6 wmin = 3.6e-7 wmax = 4.2e-7
.model nokit_model.2 nmos
+ level = 54 lmin = 1.5e-7 lmax = 1e-6 wmin = 4.0e-7 wmax = 1e-6
