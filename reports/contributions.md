# Contributions

Made by `etch-sigma regression --scope scopes/ci.toml` on commit 95f49dd. For each arc, every transistor's Vth and Idsat and every loaded net's capacitance was stepped alone by plus and minus 1 and 2 sigma, and the standardised regression of the thesis "Relationship between manufacturing variation and error rate in a time-domain minimum-distance search associative memory", section 3.1.2, was fitted to the delay. The contribution ratio is a parameter's share of the sum of absolute standardised coefficients; the Vth share is the transistor's share of the arc's delay variance under the kit profile (sigma.json). Both are shown at the middle grid point. A parameter whose change at 2 sigma is under 60 times its noise floor is not judged and has no ratio. The load sigma comes from sky130A continuous/parameters_cap_nom.spice, sw_fox_cap = 1 + AGAUSS(0, 0.0475, 1) under MC_PR_SWITCH: the kit's process spread of field-oxide capacitance, used for each node's extracted capacitance because the kit has no local wiring model.

## lpflow_isobufsrc_1 tt, A to X fall

Worst unseen-level slope error over the five points and both measures: 1.83% (vth:X4 delay).

| Parameter | Delay ratio | Vth share of variance | Change at 2 sigma (ps) | Judged |
|---|---|---|---|---|
| vth:X1 | 0.26 | 0.55 | 8.14 | yes |
| idsat:X1 | 0.225 |  | 6.43 | yes |
| vth:X5 | 0.235 | 0.448 | 7.35 | yes |
| idsat:X5 | 0.107 |  | 3.39 | yes |
| vth:X0 | 0.0137 | 0.00152 | 0.427 | yes |
| idsat:X0 | 0.0494 |  | 1.54 | yes |
| vth:X4 | 0.00703 | 0.000363 | 0.181 | yes |
| idsat:X4 | 0.033 |  | 1.04 | yes |
| vth:X2 |  | 9.93e-07 | 0.0109 | no |
| idsat:X2 |  |  | 0.0197 | no |
| vth:X3 |  | 0 | 5e-05 | no |
| idsat:X3 | 0.00221 |  | 0.0689 | yes |
| load:X | 0.00611 |  | 0.19 | yes |
| load:a_265_297 |  |  | 0.0001 | no |
| load:a_74_47 | 0.0609 |  | 1.9 | yes |

No influence on the delay at the middle point: vth:X2 (0.0109 ps), idsat:X2 (0.0197 ps), vth:X3 (5e-05 ps), load:a_265_297 (0.0001 ps).

## lpflow_isobufsrc_1 tt, A to X rise

Worst unseen-level slope error over the five points and both measures: 1.23% (idsat:X1 delay).

| Parameter | Delay ratio | Vth share of variance | Change at 2 sigma (ps) | Judged |
|---|---|---|---|---|
| vth:X4 | 0.377 | 0.846 | 18.6 | yes |
| idsat:X4 | 0.141 |  | 5.7 | yes |
| vth:X0 | 0.142 | 0.12 | 6.99 | yes |
| idsat:X0 | 0.0742 |  | 3.45 | yes |
| vth:X2 | 0.0761 | 0.0346 | 3.76 | yes |
| idsat:X2 | 0.109 |  | 5.13 | yes |
| vth:X5 |  | 5.62e-06 | 0.0465 | no |
| idsat:X5 | 0.0351 |  | 1.73 | yes |
| vth:X1 |  | 3.56e-06 | 0.0382 | no |
| idsat:X1 | 0.0033 |  | 0.162 | yes |
| vth:X3 |  | 6.12e-10 | 0.0007 | no |
| idsat:X3 | 0.0067 |  | 0.332 | yes |
| load:X | 0.0157 |  | 0.773 | yes |
| load:a_265_297 |  |  | 0.004 | no |
| load:a_74_47 | 0.02 |  | 0.987 | yes |

No influence on the delay at the middle point: vth:X5 (0.0465 ps), vth:X1 (0.0382 ps), vth:X3 (0.0007 ps), load:a_265_297 (0.004 ps).

## lpflow_isobufsrc_1 tt, SLEEP to X fall

Worst unseen-level slope error over the five points and both measures: 2.28% (idsat:X2 transition).

| Parameter | Delay ratio | Vth share of variance | Change at 2 sigma (ps) | Judged |
|---|---|---|---|---|
| vth:X3 | 0.615 | 1 | 10.7 | yes |
| idsat:X3 | 0.341 |  | 5.98 | yes |
| vth:X0 | 0.00812 | 0.000174 | 0.141 | yes |
| idsat:X0 | 0.0159 |  | 0.274 | yes |
| vth:X2 |  | 3.98e-06 | 0.0215 | no |
| idsat:X2 | 0.00439 |  | 0.0757 | yes |
| vth:X4 |  | 4.8e-07 | 0.00695 | no |
| idsat:X4 |  |  | 0.0076 | no |
| vth:X5 |  | 7.89e-10 | 5e-05 | no |
| idsat:X5 | 0.00403 |  | 0.0701 | yes |
| vth:X1 |  | 0 | 0 | no |
| idsat:X1 |  |  | 0.0001 | no |
| load:X | 0.0116 |  | 0.201 | yes |
| load:a_265_297 |  |  | 0.0054 | no |
| load:a_74_47 |  |  | 0.00015 | no |

No influence on the delay at the middle point: vth:X2 (0.0215 ps), vth:X4 (0.00695 ps), idsat:X4 (0.0076 ps), vth:X5 (5e-05 ps), vth:X1 (0 ps), idsat:X1 (0.0001 ps), load:a_265_297 (0.0054 ps), load:a_74_47 (0.00015 ps).

## lpflow_isobufsrc_1 tt, SLEEP to X rise

Worst unseen-level slope error over the five points and both measures: 1.36% (idsat:X4 delay).

| Parameter | Delay ratio | Vth share of variance | Change at 2 sigma (ps) | Judged |
|---|---|---|---|---|
| vth:X2 | 0.269 | 0.535 | 6.51 | yes |
| idsat:X2 | 0.247 |  | 5.68 | yes |
| vth:X0 | 0.25 | 0.464 | 6.05 | yes |
| idsat:X0 | 0.145 |  | 3.32 | yes |
| vth:X3 | 0.00906 | 0.000621 | 0.22 | yes |
| idsat:X3 | 0.0251 |  | 0.607 | yes |
| vth:X4 |  | 0.000257 | 0.142 | no |
| idsat:X4 | 0.00799 |  | 0.158 | yes |
| vth:X5 |  | 4.55e-09 | 0.00025 | no |
| idsat:X5 | 0.0148 |  | 0.357 | yes |
| vth:X1 |  | 0 | 0 | no |
| idsat:X1 |  |  | 0.0001 | no |
| load:X | 0.0318 |  | 0.768 | yes |
| load:a_265_297 |  |  | 0.0301 | no |
| load:a_74_47 |  |  | 0.00085 | no |

No influence on the delay at the middle point: vth:X4 (0.142 ps), vth:X5 (0.00025 ps), vth:X1 (0 ps), idsat:X1 (0.0001 ps), load:a_265_297 (0.0301 ps), load:a_74_47 (0.00085 ps).

## lpflow_inputiso1n_1 tt, A to X fall

Worst unseen-level slope error over the five points and both measures: 1.33% (vth:X7 delay).

| Parameter | Delay ratio | Vth share of variance | Change at 2 sigma (ps) | Judged |
|---|---|---|---|---|
| vth:X3 | 0.205 | 0.49 | 11.7 | yes |
| idsat:X3 | 0.0547 |  | 3.17 | yes |
| vth:X2 | 0.157 | 0.287 | 8.95 | yes |
| idsat:X2 | 0.153 |  | 7.98 | yes |
| vth:X4 | 0.136 | 0.216 | 7.78 | yes |
| idsat:X4 | 0.0967 |  | 4.91 | yes |
| vth:X7 | 0.0203 | 0.0048 | 1.16 | yes |
| idsat:X7 | 0.0337 |  | 1.95 | yes |
| vth:X5 | 0.0131 | 0.00197 | 0.741 | yes |
| idsat:X5 | 0.0495 |  | 2.81 | yes |
| vth:X1 |  | 2.74e-05 | 0.087 | no |
| idsat:X1 |  |  | 0.0986 | no |
| vth:X0 |  | 8.64e-08 | 0.00275 | no |
| idsat:X0 | 0.0222 |  | 1.26 | yes |
| vth:X6 |  | 2.3e-09 | 0.0001 | no |
| idsat:X6 |  |  | 0.0003 | no |
| load:X |  |  | 0.151 | no |
| load:a_219_297 | 0.0579 |  | 3.29 | yes |
| load:a_27_53 |  |  | 0.0001 | no |
| load:a_301_297 |  |  | 0.0242 | no |

No influence on the delay at the middle point: vth:X1 (0.087 ps), idsat:X1 (0.0986 ps), vth:X0 (0.00275 ps), vth:X6 (0.0001 ps), idsat:X6 (0.0003 ps), load:X (0.151 ps), load:a_27_53 (0.0001 ps), load:a_301_297 (0.0242 ps).

## lpflow_inputiso1n_1 tt, A to X rise

Worst unseen-level slope error over the five points and both measures: 3.74% (idsat:X2 delay).

| Parameter | Delay ratio | Vth share of variance | Change at 2 sigma (ps) | Judged |
|---|---|---|---|---|
| vth:X7 | 0.484 | 0.94 | 19 | yes |
| idsat:X7 | 0.204 |  | 6.63 | yes |
| vth:X5 | 0.122 | 0.0597 | 4.78 | yes |
| idsat:X5 | 0.1 |  | 3.73 | yes |
| vth:X4 | 0.00627 | 0.000164 | 0.248 | yes |
| idsat:X4 | 0.0119 |  | 0.457 | yes |
| vth:X3 |  | 2.23e-05 | 0.0986 | no |
| idsat:X3 | 0.0335 |  | 1.31 | yes |
| vth:X2 |  | 1.13e-06 | 0.0148 | no |
| idsat:X2 | 0.00256 |  | 0.0985 | yes |
| vth:X6 |  | 3.77e-08 | 0.00025 | no |
| idsat:X6 |  |  | 0 | no |
| vth:X0 |  | 3.76e-09 | 0.0001 | no |
| idsat:X0 | 0.00768 |  | 0.299 | yes |
| vth:X1 |  | 1.04e-10 | 0.00135 | no |
| idsat:X1 |  |  | 0.0003 | no |
| load:X | 0.00588 |  | 0.232 | yes |
| load:a_219_297 | 0.0223 |  | 0.875 | yes |
| load:a_27_53 |  |  | 0.0006 | no |
| load:a_301_297 |  |  | 0.00365 | no |

No influence on the delay at the middle point: vth:X3 (0.0986 ps), vth:X2 (0.0148 ps), vth:X6 (0.00025 ps), idsat:X6 (0 ps), vth:X0 (0.0001 ps), vth:X1 (0.00135 ps), idsat:X1 (0.0003 ps), load:a_27_53 (0.0006 ps), load:a_301_297 (0.00365 ps).

## lpflow_inputiso1n_1 tt, SLEEP_B to X fall

Worst unseen-level slope error over the five points and both measures: 2% (idsat:X2 transition).

| Parameter | Delay ratio | Vth share of variance | Change at 2 sigma (ps) | Judged |
|---|---|---|---|---|
| vth:X1 | 0.228 | 0.579 | 18.2 | yes |
| idsat:X1 | 0.0746 |  | 4.84 | yes |
| vth:X3 | 0.146 | 0.237 | 11.7 | yes |
| idsat:X3 | 0.0385 |  | 3.14 | yes |
| vth:X4 | 0.113 | 0.143 | 9.1 | yes |
| idsat:X4 | 0.0777 |  | 5.57 | yes |
| vth:X2 | 0.0589 | 0.0388 | 4.74 | yes |
| idsat:X2 | 0.0889 |  | 6.58 | yes |
| vth:X0 | 0.0101 | 0.00113 | 0.796 | yes |
| idsat:X0 | 0.0447 |  | 3.59 | yes |
| vth:X5 | 0.00926 | 0.000957 | 0.741 | yes |
| idsat:X5 | 0.0355 |  | 2.84 | yes |
| vth:X6 |  | 5.26e-06 | 0.0536 | no |
| idsat:X6 | 0.00228 |  | 0.182 | yes |
| vth:X7 |  | 4.35e-08 | 0.00295 | no |
| idsat:X7 | 0.0155 |  | 1.24 | yes |
| load:X | 0.0019 |  | 0.151 | yes |
| load:a_219_297 | 0.0415 |  | 3.33 | yes |
| load:a_27_53 | 0.0136 |  | 1.09 | yes |
| load:a_301_297 |  |  | 0.0027 | no |

No influence on the delay at the middle point: vth:X6 (0.0536 ps), vth:X7 (0.00295 ps), load:a_301_297 (0.0027 ps).

## lpflow_inputiso1n_1 tt, SLEEP_B to X rise

Worst unseen-level slope error over the five points and both measures: 4.52% (idsat:X0 delay).

| Parameter | Delay ratio | Vth share of variance | Change at 2 sigma (ps) | Judged |
|---|---|---|---|---|
| vth:X0 | 0.244 | 0.602 | 10 | yes |
| idsat:X0 | 0.0852 |  | 2.57 | yes |
| vth:X6 | 0.16 | 0.26 | 6.56 | yes |
| idsat:X6 | 0.129 |  | 4.83 | yes |
| vth:X5 | 0.117 | 0.138 | 4.76 | yes |
| idsat:X5 | 0.0996 |  | 3.85 | yes |
| vth:X4 | 0.00677 | 0.000462 | 0.276 | yes |
| idsat:X4 | 0.0292 |  | 1.18 | yes |
| vth:X1 |  | 8.48e-05 | 0.0895 | no |
| idsat:X1 | 0.0257 |  | 1.05 | yes |
| vth:X3 | 0.00168 | 2.76e-05 | 0.0692 | yes |
| idsat:X3 | 0.0285 |  | 1.16 | yes |
| vth:X2 |  | 7.08e-07 | 0.0112 | no |
| idsat:X2 |  |  | 0.0208 | no |
| vth:X7 |  | 0 | 0 | no |
| idsat:X7 | 0.00605 |  | 0.247 | yes |
| load:X | 0.00569 |  | 0.232 | yes |
| load:a_219_297 | 0.0175 |  | 0.713 | yes |
| load:a_27_53 | 0.0446 |  | 1.82 | yes |
| load:a_301_297 |  |  | 0.0004 | no |

No influence on the delay at the middle point: vth:X1 (0.0895 ps), vth:X2 (0.0112 ps), idsat:X2 (0.0208 ps), vth:X7 (0 ps), load:a_301_297 (0.0004 ps).
