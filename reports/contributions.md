# Contributions

Made by `etch-sigma regression --scope scopes/ci.toml` on commit 01d66b5. For each arc, every transistor's Vth and Idsat and every loaded net's capacitance was stepped alone by plus and minus 1 and 2 sigma, and the standardised regression of the thesis "Relationship between manufacturing variation and error rate in a time-domain minimum-distance search associative memory", section 3.1.2, was fitted to the delay. The contribution ratio is a parameter's share of the sum of absolute standardised coefficients; the Vth share is the transistor's share of the arc's delay variance under the kit profile (sigma.json). Both are shown at the middle grid point. A parameter whose change at 2 sigma is under 60 times its noise floor is not judged and has no ratio. The load sigma comes from sky130A continuous/parameters_cap_nom.spice, sw_fox_cap = 1 + AGAUSS(0, 0.0475, 1) under MC_PR_SWITCH: the kit's process spread of field-oxide capacitance, used for each node's extracted capacitance because the kit has no local wiring model.

## lpflow_isobufsrc_1 tt, A to X fall

Worst unseen-level slope error over the five points and both measures: 2.41% (idsat:X0 transition).

| Parameter | Delay ratio | Vth share of variance | Change at 2 sigma (ps) | Judged |
|---|---|---|---|---|
| vth:X1 | 0.261 | 0.55 | 8.13 | yes |
| idsat:X1 | 0.225 |  | 6.43 | yes |
| vth:X5 | 0.235 | 0.448 | 7.34 | yes |
| idsat:X5 | 0.107 |  | 3.39 | yes |
| vth:X0 | 0.0137 | 0.00152 | 0.426 | yes |
| idsat:X0 | 0.0484 |  | 1.51 | yes |
| vth:X4 | 0.00704 | 0.000363 | 0.18 | yes |
| idsat:X4 | 0.0331 |  | 1.04 | yes |
| vth:X2 |  | 9.93e-07 | 0.0109 | no |
| idsat:X2 |  |  | 0.0197 | no |
| vth:X3 |  | 0 | 5e-05 | no |
| idsat:X3 | 0.00221 |  | 0.069 | yes |
| load:X | 0.00612 |  | 0.19 | yes |
| load:a_265_297 |  |  | 0.00015 | no |
| load:a_74_47 | 0.061 |  | 1.9 | yes |

No influence on the delay at the middle point: vth:X2 (0.0109 ps), idsat:X2 (0.0197 ps), vth:X3 (5e-05 ps), load:a_265_297 (0.00015 ps).

## lpflow_isobufsrc_1 tt, A to X rise

Worst unseen-level slope error over the five points and both measures: 2.39% (idsat:X5 transition).

| Parameter | Delay ratio | Vth share of variance | Change at 2 sigma (ps) | Judged |
|---|---|---|---|---|
| vth:X4 | 0.383 | 0.846 | 18.6 | yes |
| idsat:X4 | 0.143 |  | 5.69 | yes |
| vth:X0 | 0.144 | 0.12 | 7 | yes |
| idsat:X0 | 0.0668 |  | 3.45 | yes |
| vth:X2 | 0.0773 | 0.0346 | 3.76 | yes |
| idsat:X2 | 0.104 |  | 5.33 | yes |
| vth:X5 |  | 5.62e-06 | 0.0473 | no |
| idsat:X5 | 0.0356 |  | 1.73 | yes |
| vth:X1 |  | 3.56e-06 | 0.0382 | no |
| idsat:X1 | 0.00341 |  | 0.163 | yes |
| vth:X3 |  | 6.12e-10 | 0.0007 | no |
| idsat:X3 | 0.00684 |  | 0.332 | yes |
| load:X | 0.0159 |  | 0.775 | yes |
| load:a_265_297 |  |  | 0.0042 | no |
| load:a_74_47 | 0.0203 |  | 0.987 | yes |

No influence on the delay at the middle point: vth:X5 (0.0473 ps), vth:X1 (0.0382 ps), vth:X3 (0.0007 ps), load:a_265_297 (0.0042 ps).

## lpflow_isobufsrc_1 tt, SLEEP to X fall

Worst unseen-level slope error over the five points and both measures: 1.43% (load:X transition).

| Parameter | Delay ratio | Vth share of variance | Change at 2 sigma (ps) | Judged |
|---|---|---|---|---|
| vth:X3 | 0.618 | 1 | 10.7 | yes |
| idsat:X3 | 0.343 |  | 5.98 | yes |
| vth:X0 | 0.00815 | 0.000174 | 0.141 | yes |
| idsat:X0 | 0.0153 |  | 0.266 | yes |
| vth:X2 |  | 3.98e-06 | 0.0214 | no |
| idsat:X2 | 0.00426 |  | 0.0743 | yes |
| vth:X4 |  | 4.8e-07 | 0.00675 | no |
| idsat:X4 |  |  | 0.0077 | no |
| vth:X5 |  | 7.89e-10 | 0 | no |
| idsat:X5 |  |  | 0.0702 | no |
| vth:X1 |  | 0 | 0 | no |
| idsat:X1 |  |  | 0.0001 | no |
| load:X | 0.0116 |  | 0.201 | yes |
| load:a_265_297 |  |  | 0.0054 | no |
| load:a_74_47 |  |  | 0.0001 | no |

No influence on the delay at the middle point: vth:X2 (0.0214 ps), vth:X4 (0.00675 ps), idsat:X4 (0.0077 ps), vth:X5 (0 ps), idsat:X5 (0.0702 ps), vth:X1 (0 ps), idsat:X1 (0.0001 ps), load:a_265_297 (0.0054 ps), load:a_74_47 (0.0001 ps).

## lpflow_isobufsrc_1 tt, SLEEP to X rise

Worst unseen-level slope error over the five points and both measures: 2.82% (idsat:X0 transition).

| Parameter | Delay ratio | Vth share of variance | Change at 2 sigma (ps) | Judged |
|---|---|---|---|---|
| vth:X2 | 0.281 | 0.535 | 6.51 | yes |
| idsat:X2 | 0.238 |  | 5.78 | yes |
| vth:X0 | 0.262 | 0.464 | 6.07 | yes |
| idsat:X0 | 0.135 |  | 3.32 | yes |
| vth:X3 |  | 0.000621 | 0.221 | no |
| idsat:X3 | 0.0263 |  | 0.608 | yes |
| vth:X4 |  | 0.000257 | 0.141 | no |
| idsat:X4 | 0.00803 |  | 0.159 | yes |
| vth:X5 |  | 4.55e-09 | 0.0008 | no |
| idsat:X5 | 0.0155 |  | 0.358 | yes |
| vth:X1 |  | 0 | 0 | no |
| idsat:X1 |  |  | 0.0003 | no |
| load:X | 0.0333 |  | 0.77 | yes |
| load:a_265_297 |  |  | 0.0304 | no |
| load:a_74_47 |  |  | 0.0013 | no |

No influence on the delay at the middle point: vth:X3 (0.221 ps), vth:X4 (0.141 ps), vth:X5 (0.0008 ps), vth:X1 (0 ps), idsat:X1 (0.0003 ps), load:a_265_297 (0.0304 ps), load:a_74_47 (0.0013 ps).

## lpflow_inputiso1n_1 tt, A to X fall

Worst unseen-level slope error over the five points and both measures: 1.6% (idsat:X1 delay).

| Parameter | Delay ratio | Vth share of variance | Change at 2 sigma (ps) | Judged |
|---|---|---|---|---|
| vth:X3 | 0.205 | 0.49 | 11.7 | yes |
| idsat:X3 | 0.0545 |  | 3.17 | yes |
| vth:X2 | 0.157 | 0.287 | 8.95 | yes |
| idsat:X2 | 0.152 |  | 7.98 | yes |
| vth:X4 | 0.136 | 0.216 | 7.77 | yes |
| idsat:X4 | 0.0963 |  | 4.9 | yes |
| vth:X7 | 0.0203 | 0.0048 | 1.16 | yes |
| idsat:X7 | 0.0335 |  | 1.95 | yes |
| vth:X5 | 0.013 | 0.00197 | 0.74 | yes |
| idsat:X5 | 0.0483 |  | 2.76 | yes |
| vth:X1 |  | 2.74e-05 | 0.0866 | no |
| idsat:X1 | 0.00205 |  | 0.0981 | yes |
| vth:X0 |  | 8.64e-08 | 0.0022 | no |
| idsat:X0 | 0.0221 |  | 1.26 | yes |
| vth:X6 |  | 2.3e-09 | 0 | no |
| idsat:X6 |  |  | 0.0005 | no |
| load:X | 0.00266 |  | 0.151 | yes |
| load:a_219_297 | 0.0577 |  | 3.29 | yes |
| load:a_27_53 |  |  | 0.00025 | no |
| load:a_301_297 |  |  | 0.0243 | no |

No influence on the delay at the middle point: vth:X1 (0.0866 ps), vth:X0 (0.0022 ps), vth:X6 (0 ps), idsat:X6 (0.0005 ps), load:a_27_53 (0.00025 ps), load:a_301_297 (0.0243 ps).

## lpflow_inputiso1n_1 tt, A to X rise

Worst unseen-level slope error over the five points and both measures: 2.25% (idsat:X0 delay).

| Parameter | Delay ratio | Vth share of variance | Change at 2 sigma (ps) | Judged |
|---|---|---|---|---|
| vth:X7 | 0.492 | 0.94 | 19 | yes |
| idsat:X7 | 0.207 |  | 6.63 | yes |
| vth:X5 | 0.124 | 0.0597 | 4.79 | yes |
| idsat:X5 | 0.0936 |  | 3.82 | yes |
| vth:X4 | 0.00638 | 0.000164 | 0.248 | yes |
| idsat:X4 | 0.0122 |  | 0.458 | yes |
| vth:X3 |  | 2.23e-05 | 0.0987 | no |
| idsat:X3 | 0.0341 |  | 1.31 | yes |
| vth:X2 |  | 1.13e-06 | 0.0138 | no |
| idsat:X2 |  |  | 0.1 | no |
| vth:X6 |  | 3.77e-08 | 0.0006 | no |
| idsat:X6 |  |  | 0.0009 | no |
| vth:X0 |  | 3.76e-09 | 0.0006 | no |
| idsat:X0 | 0.00778 |  | 0.3 | yes |
| vth:X1 |  | 1.04e-10 | 0.0011 | no |
| idsat:X1 |  |  | 0.002 | no |
| load:X |  |  | 0.231 | no |
| load:a_219_297 | 0.0227 |  | 0.875 | yes |
| load:a_27_53 |  |  | 0.0003 | no |
| load:a_301_297 |  |  | 0.00435 | no |

No influence on the delay at the middle point: vth:X3 (0.0987 ps), vth:X2 (0.0138 ps), idsat:X2 (0.1 ps), vth:X6 (0.0006 ps), idsat:X6 (0.0009 ps), vth:X0 (0.0006 ps), vth:X1 (0.0011 ps), idsat:X1 (0.002 ps), load:X (0.231 ps), load:a_27_53 (0.0003 ps), load:a_301_297 (0.00435 ps).

## lpflow_inputiso1n_1 tt, SLEEP_B to X fall

Worst unseen-level slope error over the five points and both measures: 2.54% (idsat:X6 delay).

| Parameter | Delay ratio | Vth share of variance | Change at 2 sigma (ps) | Judged |
|---|---|---|---|---|
| vth:X1 | 0.228 | 0.579 | 18.2 | yes |
| idsat:X1 | 0.0747 |  | 4.84 | yes |
| vth:X3 | 0.146 | 0.237 | 11.7 | yes |
| idsat:X3 | 0.0385 |  | 3.14 | yes |
| vth:X4 | 0.113 | 0.143 | 9.1 | yes |
| idsat:X4 | 0.0778 |  | 5.57 | yes |
| vth:X2 | 0.059 | 0.0388 | 4.74 | yes |
| idsat:X2 | 0.089 |  | 6.58 | yes |
| vth:X0 | 0.0101 | 0.00113 | 0.797 | yes |
| idsat:X0 | 0.0447 |  | 3.59 | yes |
| vth:X5 | 0.00923 | 0.000957 | 0.739 | yes |
| idsat:X5 | 0.0348 |  | 2.79 | yes |
| vth:X6 |  | 5.26e-06 | 0.0542 | no |
| idsat:X6 | 0.0023 |  | 0.181 | yes |
| vth:X7 |  | 4.35e-08 | 0.00355 | no |
| idsat:X7 | 0.0154 |  | 1.24 | yes |
| load:X | 0.00188 |  | 0.152 | yes |
| load:a_219_297 | 0.0416 |  | 3.33 | yes |
| load:a_27_53 | 0.0136 |  | 1.09 | yes |
| load:a_301_297 |  |  | 0.00235 | no |

No influence on the delay at the middle point: vth:X6 (0.0542 ps), vth:X7 (0.00355 ps), load:a_301_297 (0.00235 ps).

## lpflow_inputiso1n_1 tt, SLEEP_B to X rise

Worst unseen-level slope error over the five points and both measures: 4.8% (idsat:X4 delay).

| Parameter | Delay ratio | Vth share of variance | Change at 2 sigma (ps) | Judged |
|---|---|---|---|---|
| vth:X0 | 0.245 | 0.602 | 10 | yes |
| idsat:X0 | 0.0857 |  | 2.56 | yes |
| vth:X6 | 0.162 | 0.26 | 6.56 | yes |
| idsat:X6 | 0.129 |  | 4.83 | yes |
| vth:X5 | 0.118 | 0.138 | 4.77 | yes |
| idsat:X5 | 0.0921 |  | 3.94 | yes |
| vth:X4 | 0.00682 | 0.000462 | 0.277 | yes |
| idsat:X4 | 0.0294 |  | 1.18 | yes |
| vth:X1 | 0.00323 | 8.48e-05 | 0.0903 | yes |
| idsat:X1 | 0.0259 |  | 1.05 | yes |
| vth:X3 |  | 2.76e-05 | 0.0689 | no |
| idsat:X3 | 0.0287 |  | 1.16 | yes |
| vth:X2 |  | 7.08e-07 | 0.0111 | no |
| idsat:X2 |  |  | 0.0203 | no |
| vth:X7 |  | 0 | 0.00025 | no |
| idsat:X7 | 0.00616 |  | 0.246 | yes |
| load:X | 0.00573 |  | 0.233 | yes |
| load:a_219_297 | 0.0176 |  | 0.713 | yes |
| load:a_27_53 | 0.0449 |  | 1.82 | yes |
| load:a_301_297 |  |  | 0.00035 | no |

No influence on the delay at the middle point: vth:X3 (0.0689 ps), vth:X2 (0.0111 ps), idsat:X2 (0.0203 ps), vth:X7 (0.00025 ps), load:a_301_297 (0.00035 ps).
