# Contributions

Made by `etch-sigma regression --scope scopes/full.toml` on commit 5e58acb. For each arc, every transistor's Vth and Idsat and every loaded net's capacitance was stepped alone by plus and minus 1 and 2 sigma, and the standardised regression of the thesis "Relationship between manufacturing variation and error rate in a time-domain minimum-distance search associative memory", section 3.1.2, was fitted to the delay. The contribution ratio is a parameter's share of the sum of absolute standardised coefficients; the Vth share is the transistor's share of the arc's delay variance under the kit profile (sigma.json). Both are shown at the middle grid point. The slope gate ran at the scope's regression points (slew_max_load_max, middle). A parameter whose change at 2 sigma is under 60 times its noise floor is not judged and has no ratio; the floor is measured once for each parameter, cell and corner (noise_point in regression.json). The load sigma comes from sky130A continuous/parameters_cap_nom.spice, sw_fox_cap = 1 + AGAUSS(0, 0.0475, 1) under MC_PR_SWITCH: the kit's process spread of field-oxide capacitance, used for each node's extracted capacitance because the kit has no local wiring model.

## lpflow_isobufsrc_1 tt, A to X fall

Worst unseen-level slope error over the points (2) and both measures: 1.15% (load:X transition).

| Parameter | Delay ratio | Vth share of variance | Change at 2 sigma (ps) | Judged |
|---|---|---|---|---|
| vth:X1 | 0.261 | 0.55 | 8.14 | yes |
| idsat:X1 | 0.226 |  | 6.43 | yes |
| vth:X5 | 0.236 | 0.448 | 7.35 | yes |
| idsat:X5 | 0.107 |  | 3.39 | yes |
| vth:X0 | 0.0137 | 0.00152 | 0.427 | yes |
| idsat:X0 | 0.0495 |  | 1.54 | yes |
| vth:X4 | 0.00704 | 0.000363 | 0.181 | yes |
| idsat:X4 | 0.0331 |  | 1.04 | yes |
| vth:X2 |  | 9.93e-07 | 0.0109 | no |
| idsat:X2 |  |  | 0.0197 | no |
| idsat:X3 |  |  | 0.0689 | no |
| load:X | 0.00612 |  | 0.19 | yes |
| load:a_265_297 |  |  | 0.0001 | no |
| load:a_74_47 | 0.061 |  | 1.9 | yes |

No influence on the delay at the middle point: vth:X2 (0.0109 ps), idsat:X2 (0.0197 ps), idsat:X3 (0.0689 ps), load:a_265_297 (0.0001 ps).

Held off by the arc, so their Vth is not stepped here (the sensitivity stage checks it, held_off in sensitivity.json): vth:X3.

## lpflow_isobufsrc_1 tt, A to X rise

Worst unseen-level slope error over the points (2) and both measures: 2.03% (load:X transition).

| Parameter | Delay ratio | Vth share of variance | Change at 2 sigma (ps) | Judged |
|---|---|---|---|---|
| vth:X4 | 0.378 | 0.846 | 18.6 | yes |
| idsat:X4 | 0.141 |  | 5.7 | yes |
| vth:X0 | 0.142 | 0.12 | 6.99 | yes |
| idsat:X0 | 0.0744 |  | 3.45 | yes |
| vth:X2 | 0.0763 | 0.0346 | 3.76 | yes |
| idsat:X2 | 0.11 |  | 5.13 | yes |
| vth:X5 |  | 5.62e-06 | 0.0465 | no |
| idsat:X5 | 0.0352 |  | 1.73 | yes |
| vth:X1 |  | 3.56e-06 | 0.0382 | no |
| idsat:X1 |  |  | 0.162 | no |
| idsat:X3 | 0.00672 |  | 0.332 | yes |
| load:X | 0.0158 |  | 0.773 | yes |
| load:a_265_297 |  |  | 0.004 | no |
| load:a_74_47 | 0.0201 |  | 0.987 | yes |

No influence on the delay at the middle point: vth:X5 (0.0465 ps), vth:X1 (0.0382 ps), idsat:X1 (0.162 ps), load:a_265_297 (0.004 ps).

Held off by the arc, so their Vth is not stepped here (the sensitivity stage checks it, held_off in sensitivity.json): vth:X3.

## lpflow_isobufsrc_1 tt, SLEEP to X fall

Worst unseen-level slope error over the points (2) and both measures: 1.03% (vth:X3 transition).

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
| idsat:X1 |  |  | 0.0001 | no |
| idsat:X5 | 0.00403 |  | 0.0701 | yes |
| load:X | 0.0116 |  | 0.201 | yes |
| load:a_265_297 |  |  | 0.0054 | no |
| load:a_74_47 |  |  | 0.00015 | no |

No influence on the delay at the middle point: vth:X2 (0.0215 ps), vth:X4 (0.00695 ps), idsat:X4 (0.0076 ps), idsat:X1 (0.0001 ps), load:a_265_297 (0.0054 ps), load:a_74_47 (0.00015 ps).

Held off by the arc, so their Vth is not stepped here (the sensitivity stage checks it, held_off in sensitivity.json): vth:X1, vth:X5.

## lpflow_isobufsrc_1 tt, SLEEP to X rise

Worst unseen-level slope error over the points (2) and both measures: 1.85% (load:X transition).

| Parameter | Delay ratio | Vth share of variance | Change at 2 sigma (ps) | Judged |
|---|---|---|---|---|
| vth:X2 | 0.271 | 0.535 | 6.51 | yes |
| idsat:X2 | 0.249 |  | 5.68 | yes |
| vth:X0 | 0.252 | 0.464 | 6.05 | yes |
| idsat:X0 | 0.146 |  | 3.32 | yes |
| vth:X3 | 0.00913 | 0.000621 | 0.22 | yes |
| idsat:X3 | 0.0253 |  | 0.607 | yes |
| vth:X4 |  | 0.000257 | 0.142 | no |
| idsat:X4 |  |  | 0.158 | no |
| idsat:X1 |  |  | 0.0001 | no |
| idsat:X5 | 0.0149 |  | 0.357 | yes |
| load:X | 0.032 |  | 0.768 | yes |
| load:a_265_297 |  |  | 0.0301 | no |
| load:a_74_47 |  |  | 0.00085 | no |

No influence on the delay at the middle point: vth:X4 (0.142 ps), idsat:X4 (0.158 ps), idsat:X1 (0.0001 ps), load:a_265_297 (0.0301 ps), load:a_74_47 (0.00085 ps).

Held off by the arc, so their Vth is not stepped here (the sensitivity stage checks it, held_off in sensitivity.json): vth:X1, vth:X5.

## lpflow_inputiso1n_1 tt, A to X fall

Worst unseen-level slope error over the points (2) and both measures: 1.33% (vth:X7 transition).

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
| idsat:X0 | 0.0222 |  | 1.26 | yes |
| idsat:X6 |  |  | 0.0003 | no |
| load:X |  |  | 0.151 | no |
| load:a_219_297 | 0.0579 |  | 3.29 | yes |
| load:a_27_53 |  |  | 0.0001 | no |
| load:a_301_297 |  |  | 0.0242 | no |

No influence on the delay at the middle point: vth:X1 (0.087 ps), idsat:X1 (0.0986 ps), idsat:X6 (0.0003 ps), load:X (0.151 ps), load:a_27_53 (0.0001 ps), load:a_301_297 (0.0242 ps).

Held off by the arc, so their Vth is not stepped here (the sensitivity stage checks it, held_off in sensitivity.json): vth:X0, vth:X6.

## lpflow_inputiso1n_1 tt, A to X rise

Worst unseen-level slope error over the points (2) and both measures: 3.74% (idsat:X2 delay).

| Parameter | Delay ratio | Vth share of variance | Change at 2 sigma (ps) | Judged |
|---|---|---|---|---|
| vth:X7 | 0.484 | 0.94 | 19 | yes |
| idsat:X7 | 0.204 |  | 6.63 | yes |
| vth:X5 | 0.122 | 0.0597 | 4.78 | yes |
| idsat:X5 | 0.1 |  | 3.73 | yes |
| vth:X4 | 0.00627 | 0.000164 | 0.248 | yes |
| idsat:X4 | 0.0119 |  | 0.457 | yes |
| vth:X3 | 0.00249 | 2.23e-05 | 0.0986 | yes |
| idsat:X3 | 0.0335 |  | 1.31 | yes |
| vth:X2 |  | 1.13e-06 | 0.0148 | no |
| idsat:X2 |  |  | 0.0985 | no |
| vth:X1 |  | 1.04e-10 | 0.00135 | no |
| idsat:X1 |  |  | 0.0003 | no |
| idsat:X0 | 0.00768 |  | 0.299 | yes |
| idsat:X6 |  |  | 0 | no |
| load:X | 0.00588 |  | 0.232 | yes |
| load:a_219_297 | 0.0223 |  | 0.875 | yes |
| load:a_27_53 |  |  | 0.0006 | no |
| load:a_301_297 |  |  | 0.00365 | no |

No influence on the delay at the middle point: vth:X2 (0.0148 ps), idsat:X2 (0.0985 ps), vth:X1 (0.00135 ps), idsat:X1 (0.0003 ps), idsat:X6 (0 ps), load:a_27_53 (0.0006 ps), load:a_301_297 (0.00365 ps).

Held off by the arc, so their Vth is not stepped here (the sensitivity stage checks it, held_off in sensitivity.json): vth:X0, vth:X6.

## lpflow_inputiso1n_1 tt, SLEEP_B to X fall

Worst unseen-level slope error over the points (2) and both measures: 2.62% (idsat:X4 transition).

| Parameter | Delay ratio | Vth share of variance | Change at 2 sigma (ps) | Judged |
|---|---|---|---|---|
| vth:X1 | 0.228 | 0.579 | 18.2 | yes |
| idsat:X1 | 0.0748 |  | 4.84 | yes |
| vth:X3 | 0.146 | 0.237 | 11.7 | yes |
| idsat:X3 | 0.0386 |  | 3.14 | yes |
| vth:X4 | 0.114 | 0.143 | 9.1 | yes |
| idsat:X4 | 0.0778 |  | 5.57 | yes |
| vth:X2 | 0.0591 | 0.0388 | 4.74 | yes |
| idsat:X2 | 0.0891 |  | 6.58 | yes |
| vth:X0 | 0.0101 | 0.00113 | 0.796 | yes |
| idsat:X0 | 0.0448 |  | 3.59 | yes |
| vth:X5 | 0.00927 | 0.000957 | 0.741 | yes |
| idsat:X5 | 0.0356 |  | 2.84 | yes |
| vth:X6 |  | 5.26e-06 | 0.0536 | no |
| idsat:X6 | 0.00229 |  | 0.182 | yes |
| idsat:X7 | 0.0155 |  | 1.24 | yes |
| load:X |  |  | 0.151 | no |
| load:a_219_297 | 0.0416 |  | 3.33 | yes |
| load:a_27_53 | 0.0136 |  | 1.09 | yes |
| load:a_301_297 |  |  | 0.0027 | no |

No influence on the delay at the middle point: vth:X6 (0.0536 ps), load:X (0.151 ps), load:a_301_297 (0.0027 ps).

Held off by the arc, so their Vth is not stepped here (the sensitivity stage checks it, held_off in sensitivity.json): vth:X7.

## lpflow_inputiso1n_1 tt, SLEEP_B to X rise

Worst unseen-level slope error over the points (2) and both measures: 3.66% (idsat:X3 delay).

| Parameter | Delay ratio | Vth share of variance | Change at 2 sigma (ps) | Judged |
|---|---|---|---|---|
| vth:X0 | 0.246 | 0.602 | 10 | yes |
| idsat:X0 | 0.0859 |  | 2.57 | yes |
| vth:X6 | 0.162 | 0.26 | 6.56 | yes |
| idsat:X6 | 0.13 |  | 4.83 | yes |
| vth:X5 | 0.118 | 0.138 | 4.76 | yes |
| idsat:X5 | 0.1 |  | 3.85 | yes |
| vth:X4 | 0.00683 | 0.000462 | 0.276 | yes |
| idsat:X4 | 0.0294 |  | 1.18 | yes |
| vth:X1 |  | 8.48e-05 | 0.0895 | no |
| idsat:X1 | 0.0259 |  | 1.05 | yes |
| vth:X3 |  | 2.76e-05 | 0.0692 | no |
| idsat:X3 | 0.0287 |  | 1.16 | yes |
| vth:X2 |  | 7.08e-07 | 0.0112 | no |
| idsat:X2 |  |  | 0.0208 | no |
| idsat:X7 |  |  | 0.247 | no |
| load:X | 0.00574 |  | 0.232 | yes |
| load:a_219_297 | 0.0176 |  | 0.713 | yes |
| load:a_27_53 | 0.0449 |  | 1.82 | yes |
| load:a_301_297 |  |  | 0.0004 | no |

No influence on the delay at the middle point: vth:X1 (0.0895 ps), vth:X3 (0.0692 ps), vth:X2 (0.0112 ps), idsat:X2 (0.0208 ps), idsat:X7 (0.247 ps), load:a_301_297 (0.0004 ps).

Held off by the arc, so their Vth is not stepped here (the sensitivity stage checks it, held_off in sensitivity.json): vth:X7.
