* nokit cards with a 1.5 nm card above the shared edge at 0.42 um, defined first
.option scale=1e-6
.subckt nokit_fet d g s b w=1 l=1
Mnokit_fet d g s b nokit_model w={w} l={l}
.model nokit_model.2 nmos
+ level = 54 version = 4.5 lmin = 1.5e-7 lmax = 1e-6 wmin = 4.2e-7 wmax = 4.215e-7
+ vth0 = 0.6
.model nokit_model.1 nmos
+ level = 54 version = 4.5 lmin = 1.5e-7 lmax = 1e-6 wmin = 3.6e-7 wmax = 4.2e-7
+ vth0 = 0.3
.model nokit_model.3 nmos
+ level = 54 version = 4.5 lmin = 1.5e-7 lmax = 1e-6 wmin = 4.215e-7 wmax = 1e-6
+ vth0 = 0.45
.ends nokit_fet
