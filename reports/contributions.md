# Contributions

Made by `etch-sigma regression --scope scopes/ci.toml` on commit dfebee0, from the sigma.json and regression.json of the same run. Each arc's delay sigma is the written ocv_sigma_cell table, and a transistor's share is its share of that sigma's variance under the kit_mismatch profile, summed over the fingers of each drawn device. Devices are ranked by their share at the middle grid point and also shown at the greatest-slew, greatest-load corner. The role of each device comes from the netlist graph.

The ratio column is the contribution ratio of the thesis "Relationship between manufacturing variation and error rate in a time-domain minimum-distance search associative memory", section 3.1.2: each transistor's Vth was stepped alone by plus and minus 1 and 2 sigma, a straight line through the nominal was fitted over those four levels, and the ratio is its slope's share of the sum of absolute slopes of the judged Vth parameters. It ranks like the share but weighs slopes, not variances. Width and load steps are reported apart as sensitivities outside the local sigma, because the kit's mismatch of these models is a delvto term alone (a width step sized by sigma(Idsat) is the same random variable as the Vth step) and the load sigma is a global process spread, sky130A continuous/parameters_cap_nom.spice, sw_fox_cap = 1 + AGAUSS(0, 0.0475, 1) under MC_PR_SWITCH: the kit's process spread of field-oxide capacitance, used for each node's extracted capacitance because the kit has no local wiring model.

The slope gate ran at the scope's regression points (slew_max_load_max, middle): a judged parameter's slope at 0.5 and 1.5 sigma must lie within 5% of the fit with its curvature column. A parameter whose change at 2 sigma is under 60 times its noise floor is not judged and takes no ratio; the floor is measured once for each parameter, cell and corner (noise_point in regression.json).

## Top device of every arc

| Cell | Corner | Arc | Edge | Delay sigma at middle (ps) | Top device | Role | Share | Delay sigma at greatest corner (ps) | Top device | Role | Share |
|---|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_isobufsrc_1 | tt | A to X | fall | 5.47 | X1 | A pull-up of the input inverter (A to a_74_47) | 0.55 | 28 | X1 | A pull-up of the input inverter (A to a_74_47) | 0.621 |
| lpflow_isobufsrc_1 | tt | A to X | rise | 10.1 | X4 | A pull-down of the input inverter (A to a_74_47) | 0.846 | 77.5 | X4 | A pull-down of the input inverter (A to a_74_47) | 0.93 |
| lpflow_isobufsrc_1 | tt | SLEEP to X | fall | 5.34 | X3 | SLEEP pull-down of the output NOR (X) | 1 | 48.2 | X3 | SLEEP pull-down of the output NOR (X) | 1 |
| lpflow_isobufsrc_1 | tt | SLEEP to X | rise | 4.45 | X2 | SLEEP pull-up, in series, of the output NOR (X) | 0.535 | 25.9 | X2 | SLEEP pull-up, in series, of the output NOR (X) | 0.71 |
| lpflow_inputiso1n_1 | tt | A to X | fall | 8.33 | X3 | a_219_297 pull-down of the output inverter (X) | 0.49 | 34 | X2 | A pull-up, in series, of the NOR (a_219_297) | 0.482 |
| lpflow_inputiso1n_1 | tt | A to X | rise | 9.79 | X7 | A pull-down of the NOR (a_219_297) | 0.94 | 80.7 | X7 | A pull-down of the NOR (a_219_297) | 0.918 |
| lpflow_inputiso1n_1 | tt | SLEEP_B to X | fall | 12 | X1 | SLEEP_B pull-down of the input inverter (SLEEP_B to a_27_53) | 0.579 | 76.5 | X1 | SLEEP_B pull-down of the input inverter (SLEEP_B to a_27_53) | 0.911 |
| lpflow_inputiso1n_1 | tt | SLEEP_B to X | rise | 6.42 | X0 | inverted SLEEP_B pull-down of the NOR (a_219_297) | 0.602 | 36.1 | X5 | a_219_297 pull-up of the output inverter (X) | 0.401 |

## lpflow_isobufsrc_1 tt, A to X fall

Delay sigma 5.47 ps at the middle point (slew 0.16 ns, load 0.011 pF) and 28 ps at the greatest corner (slew 1.5 ns, load 0.068 pF).

| Rank | Device | Model | W (um) | L (um) | Fingers | Gate | Role | Share at middle | Share at greatest corner | Ratio at middle | Ratio at greatest corner |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | X1 | pfet_01v8_hvt | 0.42 | 0.15 | 1 | A | A pull-up of the input inverter (A to a_74_47) | 0.55 | 0.621 | 0.505 | 0.468 |
| 2 | X5 | nfet_01v8 | 0.65 | 0.15 | 1 | a_74_47 | inverted A pull-down of the output NOR (X) | 0.448 | 0.23 | 0.456 | 0.286 |
| 3 | X0 | pfet_01v8_hvt | 1 | 0.15 | 1 | a_74_47 | inverted A pull-up, in series, of the output NOR (X) | 0.00152 | 0.000374 | 0.0265 | 0.0115 |
| 4 | X4 | nfet_01v8 | 0.42 | 0.15 | 1 | A | A pull-down of the input inverter (A to a_74_47) | 0.000363 | 0.149 | 0.0116 | 0.235 |
| 5 | X2 | pfet_01v8_hvt | 1 | 0.15 | 1 | SLEEP | SLEEP pull-up, in series, of the output NOR (X) | 9.93e-07 | 4.66e-08 | not judged | not judged |
| 6 | X3 | nfet_01v8 | 0.65 | 0.15 | 1 | SLEEP | SLEEP pull-down of the output NOR (X) | 0 | 0 | held off | held off |

Outside the local sigma, the delay's change per sigma of each width and load step (a straight line over the four levels):

| Parameter | Step | Middle (ps per sigma) | Greatest corner (ps per sigma) |
|---|---|---|---|
| idsat:X0 | W 1.002 um, 22.89 nm per sigma, card phighvt_model.32 (1 to 3 um), stepped upward only | 0.769 | 1.98 |
| idsat:X1 | W 0.42 um, 15.1 nm per sigma, card phighvt_model.48 (0.42 to 0.55 um), stepped upward only | -3.24 | -11.3 |
| idsat:X2 | W 1.002 um, 22.89 nm per sigma, card phighvt_model.32 (1 to 3 um), stepped upward only | -0.00988 | -0.0103 |
| idsat:X3 | W 0.65 um, 27.78 nm per sigma, card nshort_model.40 (0.55 to 1 um) | 0.0345 | 0.0296 |
| idsat:X4 | W 0.42 um, 32.49 nm per sigma, card nshort_model.48 (0.42 to 0.55 um), stepped upward only | 0.518 | 2.41 |
| idsat:X5 | W 0.65 um, 27.78 nm per sigma, card nshort_model.40 (0.55 to 1 um) | -1.69 | -9.16 |
| load:X | 0.531 fF extracted, 25.22 aF per sigma | 0.0951 | 0.0815 |
| load:a_265_297 | 0.02399 fF extracted, 1.14 aF per sigma | -4e-05 | -3e-05 |
| load:a_74_47 | 0.7304 fF extracted, 34.69 aF per sigma | 0.948 | 2.65 |

Slope gate: the worst unseen-level slope error over 2 points and both measures is 1.15% (load:X transition at middle). Not judged at the middle point, with the change at 2 sigma: vth:X2 (0.0109 ps), idsat:X2 (0.0197 ps), idsat:X3 (0.0689 ps), load:a_265_297 (0.0001 ps). Held off by the arc, so its Vth is stepped only where the sensitivity stage checks it (held_off in sensitivity.json): vth:X3.

## lpflow_isobufsrc_1 tt, A to X rise

Delay sigma 10.1 ps at the middle point (slew 0.16 ns, load 0.011 pF) and 77.5 ps at the greatest corner (slew 1.5 ns, load 0.068 pF).

| Rank | Device | Model | W (um) | L (um) | Fingers | Gate | Role | Share at middle | Share at greatest corner | Ratio at middle | Ratio at greatest corner |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | X4 | nfet_01v8 | 0.42 | 0.15 | 1 | A | A pull-down of the input inverter (A to a_74_47) | 0.846 | 0.93 | 0.634 | 0.714 |
| 2 | X0 | pfet_01v8_hvt | 1 | 0.15 | 1 | a_74_47 | inverted A pull-up, in series, of the output NOR (X) | 0.12 | 0.0521 | 0.238 | 0.169 |
| 3 | X2 | pfet_01v8_hvt | 1 | 0.15 | 1 | SLEEP | SLEEP pull-up, in series, of the output NOR (X) | 0.0346 | 0.0166 | 0.128 | 0.0952 |
| 4 | X5 | nfet_01v8 | 0.65 | 0.15 | 1 | a_74_47 | inverted A pull-down of the output NOR (X) | 5.62e-06 | 2.18e-05 | not judged | not judged |
| 5 | X1 | pfet_01v8_hvt | 0.42 | 0.15 | 1 | A | A pull-up of the input inverter (A to a_74_47) | 3.56e-06 | 0.000919 | not judged | 0.0224 |
| 6 | X3 | nfet_01v8 | 0.65 | 0.15 | 1 | SLEEP | SLEEP pull-down of the output NOR (X) | 0 | 0 | held off | held off |

Outside the local sigma, the delay's change per sigma of each width and load step (a straight line over the four levels):

| Parameter | Step | Middle (ps per sigma) | Greatest corner (ps per sigma) |
|---|---|---|---|
| idsat:X0 | W 1.002 um, 22.89 nm per sigma, card phighvt_model.32 (1 to 3 um), stepped upward only | -1.74 | -9.84 |
| idsat:X1 | W 0.42 um, 15.1 nm per sigma, card phighvt_model.48 (0.42 to 0.55 um), stepped upward only | 0.0811 | 0.962 |
| idsat:X2 | W 1.002 um, 22.89 nm per sigma, card phighvt_model.32 (1 to 3 um), stepped upward only | -2.58 | -13.5 |
| idsat:X3 | W 0.65 um, 27.78 nm per sigma, card nshort_model.40 (0.55 to 1 um) | 0.166 | 0.163 |
| idsat:X4 | W 0.42 um, 32.49 nm per sigma, card nshort_model.48 (0.42 to 0.55 um), stepped upward only | -2.91 | -11.8 |
| idsat:X5 | W 0.65 um, 27.78 nm per sigma, card nshort_model.40 (0.55 to 1 um) | 0.865 | 2.2 |
| load:X | 0.531 fF extracted, 25.22 aF per sigma | 0.387 | 0.381 |
| load:a_265_297 | 0.02399 fF extracted, 1.14 aF per sigma | -0.00208 | -0.002 |
| load:a_74_47 | 0.7304 fF extracted, 34.69 aF per sigma | 0.493 | 1.71 |

Slope gate: the worst unseen-level slope error over 2 points and both measures is 2.03% (load:X transition at slew_max_load_max). Not judged at the middle point, with the change at 2 sigma: vth:X1 (0.0382 ps), idsat:X1 (0.162 ps), vth:X5 (0.0465 ps), load:a_265_297 (0.004 ps). Held off by the arc, so its Vth is stepped only where the sensitivity stage checks it (held_off in sensitivity.json): vth:X3.

## lpflow_isobufsrc_1 tt, SLEEP to X fall

Delay sigma 5.34 ps at the middle point (slew 0.16 ns, load 0.011 pF) and 48.2 ps at the greatest corner (slew 1.5 ns, load 0.068 pF).

| Rank | Device | Model | W (um) | L (um) | Fingers | Gate | Role | Share at middle | Share at greatest corner | Ratio at middle | Ratio at greatest corner |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | X3 | nfet_01v8 | 0.65 | 0.15 | 1 | SLEEP | SLEEP pull-down of the output NOR (X) | 1 | 1 | 0.987 | 1 |
| 2 | X0 | pfet_01v8_hvt | 1 | 0.15 | 1 | a_74_47 | inverted A pull-up, in series, of the output NOR (X) | 0.000174 | 5.21e-06 | 0.013 | not judged |
| 3 | X2 | pfet_01v8_hvt | 1 | 0.15 | 1 | SLEEP | SLEEP pull-up, in series, of the output NOR (X) | 3.98e-06 | 1.01e-05 | not judged | not judged |
| 4 | X4 | nfet_01v8 | 0.42 | 0.15 | 1 | A | A pull-down of the input inverter (A to a_74_47) | 4.8e-07 | 4.31e-12 | not judged | not judged |
| 5 | X1 | pfet_01v8_hvt | 0.42 | 0.15 | 1 | A | A pull-up of the input inverter (A to a_74_47) | 0 | 0 | held off | held off |
| 6 | X5 | nfet_01v8 | 0.65 | 0.15 | 1 | a_74_47 | inverted A pull-down of the output NOR (X) | 0 | 0 | held off | held off |

Outside the local sigma, the delay's change per sigma of each width and load step (a straight line over the four levels):

| Parameter | Step | Middle (ps per sigma) | Greatest corner (ps per sigma) |
|---|---|---|---|
| idsat:X0 | W 1.002 um, 22.89 nm per sigma, card phighvt_model.32 (1 to 3 um), stepped upward only | 0.137 | 0.207 |
| idsat:X1 | W 0.42 um, 15.1 nm per sigma, card phighvt_model.48 (0.42 to 0.55 um), stepped upward only | -4e-05 | 0 |
| idsat:X2 | W 1.002 um, 22.89 nm per sigma, card phighvt_model.32 (1 to 3 um), stepped upward only | 0.0379 | 0.0667 |
| idsat:X3 | W 0.65 um, 27.78 nm per sigma, card nshort_model.40 (0.55 to 1 um) | -2.99 | -20.8 |
| idsat:X4 | W 0.42 um, 32.49 nm per sigma, card nshort_model.48 (0.42 to 0.55 um), stepped upward only | 0.00388 | 0.00056 |
| idsat:X5 | W 0.65 um, 27.78 nm per sigma, card nshort_model.40 (0.55 to 1 um) | 0.0351 | 0.051 |
| load:X | 0.531 fF extracted, 25.22 aF per sigma | 0.1 | 0.141 |
| load:a_265_297 | 0.02399 fF extracted, 1.14 aF per sigma | 0.00269 | 0.00512 |
| load:a_74_47 | 0.7304 fF extracted, 34.69 aF per sigma | -9e-05 | 1.03e-14 |

Slope gate: the worst unseen-level slope error over 2 points and both measures is 1.03% (vth:X3 transition at middle). Not judged at the middle point, with the change at 2 sigma: idsat:X1 (0.0001 ps), vth:X2 (0.0215 ps), vth:X4 (0.00695 ps), idsat:X4 (0.0076 ps), load:a_265_297 (0.0054 ps), load:a_74_47 (0.00015 ps). Held off by the arc, so its Vth is stepped only where the sensitivity stage checks it (held_off in sensitivity.json): vth:X1, vth:X5.

## lpflow_isobufsrc_1 tt, SLEEP to X rise

Delay sigma 4.45 ps at the middle point (slew 0.16 ns, load 0.011 pF) and 25.9 ps at the greatest corner (slew 1.5 ns, load 0.068 pF).

| Rank | Device | Model | W (um) | L (um) | Fingers | Gate | Role | Share at middle | Share at greatest corner | Ratio at middle | Ratio at greatest corner |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | X2 | pfet_01v8_hvt | 1 | 0.15 | 1 | SLEEP | SLEEP pull-up, in series, of the output NOR (X) | 0.535 | 0.71 | 0.509 | 0.611 |
| 2 | X0 | pfet_01v8_hvt | 1 | 0.15 | 1 | a_74_47 | inverted A pull-up, in series, of the output NOR (X) | 0.464 | 0.29 | 0.474 | 0.389 |
| 3 | X3 | nfet_01v8 | 0.65 | 0.15 | 1 | SLEEP | SLEEP pull-down of the output NOR (X) | 0.000621 | 0.000222 | 0.0172 | not judged |
| 4 | X4 | nfet_01v8 | 0.42 | 0.15 | 1 | A | A pull-down of the input inverter (A to a_74_47) | 0.000257 | 3.81e-06 | not judged | not judged |
| 5 | X1 | pfet_01v8_hvt | 0.42 | 0.15 | 1 | A | A pull-up of the input inverter (A to a_74_47) | 0 | 0 | held off | held off |
| 6 | X5 | nfet_01v8 | 0.65 | 0.15 | 1 | a_74_47 | inverted A pull-down of the output NOR (X) | 0 | 0 | held off | held off |

Outside the local sigma, the delay's change per sigma of each width and load step (a straight line over the four levels):

| Parameter | Step | Middle (ps per sigma) | Greatest corner (ps per sigma) |
|---|---|---|---|
| idsat:X0 | W 1.002 um, 22.89 nm per sigma, card phighvt_model.32 (1 to 3 um), stepped upward only | -1.67 | -7.92 |
| idsat:X1 | W 0.42 um, 15.1 nm per sigma, card phighvt_model.48 (0.42 to 0.55 um), stepped upward only | 8e-05 | 0 |
| idsat:X2 | W 1.002 um, 22.89 nm per sigma, card phighvt_model.32 (1 to 3 um), stepped upward only | -2.85 | -15.8 |
| idsat:X3 | W 0.65 um, 27.78 nm per sigma, card nshort_model.40 (0.55 to 1 um) | 0.304 | 0.349 |
| idsat:X4 | W 0.42 um, 32.49 nm per sigma, card nshort_model.48 (0.42 to 0.55 um), stepped upward only | -0.0808 | -0.0576 |
| idsat:X5 | W 0.65 um, 27.78 nm per sigma, card nshort_model.40 (0.55 to 1 um) | 0.179 | 0.175 |
| load:X | 0.531 fF extracted, 25.22 aF per sigma | 0.384 | 0.382 |
| load:a_265_297 | 0.02399 fF extracted, 1.14 aF per sigma | 0.0151 | 0.0151 |
| load:a_74_47 | 0.7304 fF extracted, 34.69 aF per sigma | 0.00049 | 0.0001 |

Slope gate: the worst unseen-level slope error over 2 points and both measures is 1.85% (load:X transition at slew_max_load_max). Not judged at the middle point, with the change at 2 sigma: idsat:X1 (0.0001 ps), vth:X4 (0.142 ps), idsat:X4 (0.158 ps), load:a_265_297 (0.0301 ps), load:a_74_47 (0.00085 ps). Held off by the arc, so its Vth is stepped only where the sensitivity stage checks it (held_off in sensitivity.json): vth:X1, vth:X5.

## lpflow_inputiso1n_1 tt, A to X fall

Delay sigma 8.33 ps at the middle point (slew 0.16 ns, load 0.011 pF) and 34 ps at the greatest corner (slew 1.5 ns, load 0.13 pF).

| Rank | Device | Model | W (um) | L (um) | Fingers | Gate | Role | Share at middle | Share at greatest corner | Ratio at middle | Ratio at greatest corner |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | X3 | nfet_01v8 | 0.65 | 0.15 | 1 | a_219_297 | a_219_297 pull-down of the output inverter (X) | 0.49 | 0.472 | 0.386 | 0.409 |
| 2 | X2 | pfet_01v8_hvt | 0.42 | 0.15 | 1 | A | A pull-up, in series, of the NOR (a_219_297) | 0.287 | 0.482 | 0.295 | 0.412 |
| 3 | X4 | pfet_01v8_hvt | 0.42 | 0.15 | 1 | a_27_53 | inverted SLEEP_B pull-up, in series, of the NOR (a_219_297) | 0.216 | 0.00456 | 0.257 | 0.0402 |
| 4 | X7 | nfet_01v8 | 0.42 | 0.15 | 1 | A | A pull-down of the NOR (a_219_297) | 0.0048 | 0.0411 | 0.0382 | 0.129 |
| 5 | X5 | pfet_01v8_hvt | 1 | 0.15 | 1 | a_219_297 | a_219_297 pull-up of the output inverter (X) | 0.00197 | 0.000287 | 0.0244 | 0.0101 |
| 6 | X1 | nfet_01v8 | 0.42 | 0.15 | 1 | SLEEP_B | SLEEP_B pull-down of the input inverter (SLEEP_B to a_27_53) | 2.74e-05 | 2.5e-07 | not judged | not judged |
| 7 | X0 | nfet_01v8 | 0.42 | 0.15 | 1 | a_27_53 | inverted SLEEP_B pull-down of the NOR (a_219_297) | 0 | 0 | held off | held off |
| 8 | X6 | pfet_01v8_hvt | 0.42 | 0.15 | 1 | SLEEP_B | SLEEP_B pull-up of the input inverter (SLEEP_B to a_27_53) | 0 | 0 | held off | held off |

Outside the local sigma, the delay's change per sigma of each width and load step (a straight line over the four levels):

| Parameter | Step | Middle (ps per sigma) | Greatest corner (ps per sigma) |
|---|---|---|---|
| idsat:X0 | W 0.42 um, 32.49 nm per sigma, card nshort_model.48 (0.42 to 0.55 um), stepped upward only | 0.629 | 1.08 |
| idsat:X1 | W 0.42 um, 32.49 nm per sigma, card nshort_model.48 (0.42 to 0.55 um), stepped upward only | -0.0501 | -0.0184 |
| idsat:X2 | W 0.42 um, 15.1 nm per sigma, card phighvt_model.48 (0.42 to 0.55 um), stepped upward only | -4.03 | -12 |
| idsat:X3 | W 0.65 um, 27.78 nm per sigma, card nshort_model.40 (0.55 to 1 um) | -1.58 | -18.9 |
| idsat:X4 | W 0.42 um, 15.1 nm per sigma, card phighvt_model.48 (0.42 to 0.55 um), stepped upward only | -2.48 | -0.973 |
| idsat:X5 | W 1.002 um, 22.89 nm per sigma, card phighvt_model.32 (1 to 3 um), stepped upward only | 1.4 | 2.32 |
| idsat:X6 | W 0.42 um, 15.1 nm per sigma, card phighvt_model.48 (0.42 to 0.55 um), stepped upward only | 8e-05 | 0 |
| idsat:X7 | W 0.42 um, 32.49 nm per sigma, card nshort_model.48 (0.42 to 0.55 um), stepped upward only | 0.972 | 2.23 |
| load:X | 0.3269 fF extracted, 15.53 aF per sigma | 0.0755 | 0.05 |
| load:a_219_297 | 0.694 fF extracted, 32.97 aF per sigma | 1.64 | 2.98 |
| load:a_27_53 | 0.699 fF extracted, 33.2 aF per sigma | 9e-05 | 0.0002 |
| load:a_301_297 | 0.00777 fF extracted, 0.3691 aF per sigma | 0.0121 | 0.0161 |

Slope gate: the worst unseen-level slope error over 2 points and both measures is 1.33% (vth:X7 transition at slew_max_load_max). Not judged at the middle point, with the change at 2 sigma: vth:X1 (0.087 ps), idsat:X1 (0.0986 ps), idsat:X6 (0.0003 ps), load:X (0.151 ps), load:a_27_53 (0.0001 ps), load:a_301_297 (0.0242 ps). Held off by the arc, so its Vth is stepped only where the sensitivity stage checks it (held_off in sensitivity.json): vth:X0, vth:X6.

## lpflow_inputiso1n_1 tt, A to X rise

Delay sigma 9.79 ps at the middle point (slew 0.16 ns, load 0.011 pF) and 80.7 ps at the greatest corner (slew 1.5 ns, load 0.13 pF).

| Rank | Device | Model | W (um) | L (um) | Fingers | Gate | Role | Share at middle | Share at greatest corner | Ratio at middle | Ratio at greatest corner |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | X7 | nfet_01v8 | 0.42 | 0.15 | 1 | A | A pull-down of the NOR (a_219_297) | 0.94 | 0.918 | 0.787 | 0.755 |
| 2 | X5 | pfet_01v8_hvt | 1 | 0.15 | 1 | a_219_297 | a_219_297 pull-up of the output inverter (X) | 0.0597 | 0.0818 | 0.198 | 0.225 |
| 3 | X4 | pfet_01v8_hvt | 0.42 | 0.15 | 1 | a_27_53 | inverted SLEEP_B pull-up, in series, of the NOR (a_219_297) | 0.000164 | 3.77e-05 | 0.0103 | not judged |
| 4 | X3 | nfet_01v8 | 0.65 | 0.15 | 1 | a_219_297 | a_219_297 pull-down of the output inverter (X) | 2.23e-05 | 2.47e-05 | 0.00408 | 0.00399 |
| 5 | X2 | pfet_01v8_hvt | 0.42 | 0.15 | 1 | A | A pull-up, in series, of the NOR (a_219_297) | 1.13e-06 | 0.000406 | not judged | 0.0159 |
| 6 | X1 | nfet_01v8 | 0.42 | 0.15 | 1 | SLEEP_B | SLEEP_B pull-down of the input inverter (SLEEP_B to a_27_53) | 1.04e-10 | 3.69e-08 | not judged | not judged |
| 7 | X0 | nfet_01v8 | 0.42 | 0.15 | 1 | a_27_53 | inverted SLEEP_B pull-down of the NOR (a_219_297) | 0 | 0 | held off | held off |
| 8 | X6 | pfet_01v8_hvt | 0.42 | 0.15 | 1 | SLEEP_B | SLEEP_B pull-up of the input inverter (SLEEP_B to a_27_53) | 0 | 0 | held off | held off |

Outside the local sigma, the delay's change per sigma of each width and load step (a straight line over the four levels):

| Parameter | Step | Middle (ps per sigma) | Greatest corner (ps per sigma) |
|---|---|---|---|
| idsat:X0 | W 0.42 um, 32.49 nm per sigma, card nshort_model.48 (0.42 to 0.55 um), stepped upward only | 0.15 | 0.506 |
| idsat:X1 | W 0.42 um, 32.49 nm per sigma, card nshort_model.48 (0.42 to 0.55 um), stepped upward only | -0.00038 | -0.007 |
| idsat:X2 | W 0.42 um, 15.1 nm per sigma, card phighvt_model.48 (0.42 to 0.55 um), stepped upward only | 0.0493 | 0.63 |
| idsat:X3 | W 0.65 um, 27.78 nm per sigma, card nshort_model.40 (0.55 to 1 um) | 0.656 | 1.89 |
| idsat:X4 | W 0.42 um, 15.1 nm per sigma, card phighvt_model.48 (0.42 to 0.55 um), stepped upward only | 0.229 | 0.808 |
| idsat:X5 | W 1.002 um, 22.89 nm per sigma, card phighvt_model.32 (1 to 3 um), stepped upward only | -1.88 | -21.2 |
| idsat:X6 | W 0.42 um, 15.1 nm per sigma, card phighvt_model.48 (0.42 to 0.55 um), stepped upward only | -0.00022 | 0 |
| idsat:X7 | W 0.42 um, 32.49 nm per sigma, card nshort_model.48 (0.42 to 0.55 um), stepped upward only | -3.39 | -13 |
| load:X | 0.3269 fF extracted, 15.53 aF per sigma | 0.116 | 0.116 |
| load:a_219_297 | 0.694 fF extracted, 32.97 aF per sigma | 0.437 | 1.49 |
| load:a_27_53 | 0.699 fF extracted, 33.2 aF per sigma | 0.00028 | -0.002 |
| load:a_301_297 | 0.00777 fF extracted, 0.3691 aF per sigma | 0.00193 | 0.0063 |

Slope gate: the worst unseen-level slope error over 2 points and both measures is 3.74% (idsat:X2 delay at slew_max_load_max). Not judged at the middle point, with the change at 2 sigma: vth:X1 (0.00135 ps), idsat:X1 (0.0003 ps), vth:X2 (0.0148 ps), idsat:X2 (0.0985 ps), idsat:X6 (0 ps), load:a_27_53 (0.0006 ps), load:a_301_297 (0.00365 ps). Held off by the arc, so its Vth is stepped only where the sensitivity stage checks it (held_off in sensitivity.json): vth:X0, vth:X6.

## lpflow_inputiso1n_1 tt, SLEEP_B to X fall

Delay sigma 12 ps at the middle point (slew 0.16 ns, load 0.011 pF) and 76.5 ps at the greatest corner (slew 1.5 ns, load 0.13 pF).

| Rank | Device | Model | W (um) | L (um) | Fingers | Gate | Role | Share at middle | Share at greatest corner | Ratio at middle | Ratio at greatest corner |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | X1 | nfet_01v8 | 0.42 | 0.15 | 1 | SLEEP_B | SLEEP_B pull-down of the input inverter (SLEEP_B to a_27_53) | 0.579 | 0.911 | 0.402 | 0.686 |
| 2 | X3 | nfet_01v8 | 0.65 | 0.15 | 1 | a_219_297 | a_219_297 pull-down of the output inverter (X) | 0.237 | 0.0809 | 0.258 | 0.205 |
| 3 | X4 | pfet_01v8_hvt | 0.42 | 0.15 | 1 | a_27_53 | inverted SLEEP_B pull-up, in series, of the NOR (a_219_297) | 0.143 | 0.00536 | 0.201 | 0.0528 |
| 4 | X2 | pfet_01v8_hvt | 0.42 | 0.15 | 1 | A | A pull-up, in series, of the NOR (a_219_297) | 0.0388 | 0.00123 | 0.105 | 0.0253 |
| 5 | X0 | nfet_01v8 | 0.42 | 0.15 | 1 | a_27_53 | inverted SLEEP_B pull-down of the NOR (a_219_297) | 0.00113 | 1.78e-05 | 0.0176 | not judged |
| 6 | X5 | pfet_01v8_hvt | 1 | 0.15 | 1 | a_219_297 | a_219_297 pull-up of the output inverter (X) | 0.000957 | 2.82e-05 | 0.0164 | 0.00382 |
| 7 | X6 | pfet_01v8_hvt | 0.42 | 0.15 | 1 | SLEEP_B | SLEEP_B pull-up of the input inverter (SLEEP_B to a_27_53) | 5.26e-06 | 0.00136 | not judged | 0.0265 |
| 8 | X7 | nfet_01v8 | 0.42 | 0.15 | 1 | A | A pull-down of the NOR (a_219_297) | 0 | 0 | held off | held off |

Outside the local sigma, the delay's change per sigma of each width and load step (a straight line over the four levels):

| Parameter | Step | Middle (ps per sigma) | Greatest corner (ps per sigma) |
|---|---|---|---|
| idsat:X0 | W 0.42 um, 32.49 nm per sigma, card nshort_model.48 (0.42 to 0.55 um), stepped upward only | 1.8 | 3.71 |
| idsat:X1 | W 0.42 um, 32.49 nm per sigma, card nshort_model.48 (0.42 to 0.55 um), stepped upward only | -2.48 | -10.8 |
| idsat:X2 | W 0.42 um, 15.1 nm per sigma, card phighvt_model.48 (0.42 to 0.55 um), stepped upward only | -3.32 | -3.86 |
| idsat:X3 | W 0.65 um, 27.78 nm per sigma, card nshort_model.40 (0.55 to 1 um) | -1.57 | -19.6 |
| idsat:X4 | W 0.42 um, 15.1 nm per sigma, card phighvt_model.48 (0.42 to 0.55 um), stepped upward only | -2.82 | -3.02 |
| idsat:X5 | W 1.002 um, 22.89 nm per sigma, card phighvt_model.32 (1 to 3 um), stepped upward only | 1.42 | 1.6 |
| idsat:X6 | W 0.42 um, 15.1 nm per sigma, card phighvt_model.48 (0.42 to 0.55 um), stepped upward only | 0.0911 | 1.14 |
| idsat:X7 | W 0.42 um, 32.49 nm per sigma, card nshort_model.48 (0.42 to 0.55 um), stepped upward only | 0.619 | 0.744 |
| load:X | 0.3269 fF extracted, 15.53 aF per sigma | 0.0757 | 0.0498 |
| load:a_219_297 | 0.694 fF extracted, 32.97 aF per sigma | 1.66 | 2.07 |
| load:a_27_53 | 0.699 fF extracted, 33.2 aF per sigma | 0.545 | 1.94 |
| load:a_301_297 | 0.00777 fF extracted, 0.3691 aF per sigma | -0.00135 | -0.00033 |

Slope gate: the worst unseen-level slope error over 2 points and both measures is 2.62% (idsat:X4 transition at slew_max_load_max). Not judged at the middle point, with the change at 2 sigma: vth:X6 (0.0536 ps), load:X (0.151 ps), load:a_301_297 (0.0027 ps). Held off by the arc, so its Vth is stepped only where the sensitivity stage checks it (held_off in sensitivity.json): vth:X7.

## lpflow_inputiso1n_1 tt, SLEEP_B to X rise

Delay sigma 6.42 ps at the middle point (slew 0.16 ns, load 0.011 pF) and 36.1 ps at the greatest corner (slew 1.5 ns, load 0.13 pF).

| Rank | Device | Model | W (um) | L (um) | Fingers | Gate | Role | Share at middle | Share at greatest corner | Ratio at middle | Ratio at greatest corner |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | X0 | nfet_01v8 | 0.42 | 0.15 | 1 | a_27_53 | inverted SLEEP_B pull-down of the NOR (a_219_297) | 0.602 | 0.0943 | 0.464 | 0.159 |
| 2 | X6 | pfet_01v8_hvt | 0.42 | 0.15 | 1 | SLEEP_B | SLEEP_B pull-up of the input inverter (SLEEP_B to a_27_53) | 0.26 | 0.328 | 0.303 | 0.296 |
| 3 | X5 | pfet_01v8_hvt | 1 | 0.15 | 1 | a_219_297 | a_219_297 pull-up of the output inverter (X) | 0.138 | 0.401 | 0.22 | 0.326 |
| 4 | X4 | pfet_01v8_hvt | 0.42 | 0.15 | 1 | a_27_53 | inverted SLEEP_B pull-up, in series, of the NOR (a_219_297) | 0.000462 | 0.000114 | 0.0128 | not judged |
| 5 | X1 | nfet_01v8 | 0.42 | 0.15 | 1 | SLEEP_B | SLEEP_B pull-down of the input inverter (SLEEP_B to a_27_53) | 8.48e-05 | 0.177 | not judged | 0.22 |
| 6 | X3 | nfet_01v8 | 0.65 | 0.15 | 1 | a_219_297 | a_219_297 pull-down of the output inverter (X) | 2.76e-05 | 3.03e-05 | not judged | not judged |
| 7 | X2 | pfet_01v8_hvt | 0.42 | 0.15 | 1 | A | A pull-up, in series, of the NOR (a_219_297) | 7.08e-07 | 2.32e-06 | not judged | not judged |
| 8 | X7 | nfet_01v8 | 0.42 | 0.15 | 1 | A | A pull-down of the NOR (a_219_297) | 0 | 0 | held off | held off |

Outside the local sigma, the delay's change per sigma of each width and load step (a straight line over the four levels):

| Parameter | Step | Middle (ps per sigma) | Greatest corner (ps per sigma) |
|---|---|---|---|
| idsat:X0 | W 0.42 um, 32.49 nm per sigma, card nshort_model.48 (0.42 to 0.55 um), stepped upward only | -1.33 | -0.358 |
| idsat:X1 | W 0.42 um, 32.49 nm per sigma, card nshort_model.48 (0.42 to 0.55 um), stepped upward only | 0.524 | 2.92 |
| idsat:X2 | W 0.42 um, 15.1 nm per sigma, card phighvt_model.48 (0.42 to 0.55 um), stepped upward only | -0.0104 | -0.019 |
| idsat:X3 | W 0.65 um, 27.78 nm per sigma, card nshort_model.40 (0.55 to 1 um) | 0.58 | 0.836 |
| idsat:X4 | W 0.42 um, 15.1 nm per sigma, card phighvt_model.48 (0.42 to 0.55 um), stepped upward only | 0.592 | 1.67 |
| idsat:X5 | W 1.002 um, 22.89 nm per sigma, card phighvt_model.32 (1 to 3 um), stepped upward only | -1.94 | -21.8 |
| idsat:X6 | W 0.42 um, 15.1 nm per sigma, card phighvt_model.48 (0.42 to 0.55 um), stepped upward only | -2.43 | -9.58 |
| idsat:X7 | W 0.42 um, 32.49 nm per sigma, card nshort_model.48 (0.42 to 0.55 um), stepped upward only | 0.123 | 0.171 |
| load:X | 0.3269 fF extracted, 15.53 aF per sigma | 0.116 | 0.114 |
| load:a_219_297 | 0.694 fF extracted, 32.97 aF per sigma | 0.356 | 0.52 |
| load:a_27_53 | 0.699 fF extracted, 33.2 aF per sigma | 0.908 | 2.59 |
| load:a_301_297 | 0.00777 fF extracted, 0.3691 aF per sigma | -0.00016 | -0.0036 |

Slope gate: the worst unseen-level slope error over 2 points and both measures is 3.66% (idsat:X3 delay at slew_max_load_max). Not judged at the middle point, with the change at 2 sigma: vth:X1 (0.0895 ps), vth:X2 (0.0112 ps), idsat:X2 (0.0208 ps), vth:X3 (0.0692 ps), idsat:X7 (0.247 ps), load:a_301_297 (0.0004 ps). Held off by the arc, so its Vth is stepped only where the sensitivity stage checks it (held_off in sensitivity.json): vth:X7.
