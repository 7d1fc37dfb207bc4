* nokit card with a garbled wmin
.model nokit_model.1 nmos
+ level = 54 lmin = 1.5e-7 lmax = 1e-6 wmin = 3..6e-7 wmax = 1e-6
