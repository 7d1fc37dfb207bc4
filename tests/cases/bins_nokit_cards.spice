* nokit cards: two width bins at L from 0.15 um to 1 um
.model nokit_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 3.6E-7
+ wmax = 4.2E-7 version = 4.5
* a comment line between continuation lines
+ vth0 = 0.45 rdswmin = 0.0

.MODEL NOKIT_MODEL.2 NMOS
+ level = 54 lmin=1.5e-7 lmax=1e-6 wmin=0.42u wmax=1e-6 version = 4.5
+ vth0 = 0.5 rdswmin = 0.0 rdwmin = 0.0

* a model whose name begins like nokit_model, which the bins of nokit_model do not include
.model nokit_model_hv.1 nmos
+ level = 54 lmin = 1.5e-7 lmax = 1e-6 wmin = 3.6e-7 wmax = 1e-6
