# Stack model

Made by `etch-sigma stack --scope scopes/full.toml` on commit 941c824. The model is that of the thesis "Relationship between manufacturing variation and error rate in a time-domain minimum-distance search associative memory" (sections 3.2 and 3.3), applied to each SLEEP-gated series stack with the device tables of build/devices at the corner's temperature. The simulated delay is the pulled node's swing from 10% to 90% of VDD on the extracted netlist, driven by the arc's input at the grid's smallest slew. The simulated coefficient a = (1/T) dT/dI comes from 2% width steps and the width decks' Idsat at each step. The series device's width is swept at 8 widths inside its model card, and two are held out of the fit. The fitted model is T = T0 + K ((1 / (f_s I_s))^q + (1 / (f_d I_d))^q)^(1/q), where K is the factor of equation 3.19 at the drawn widths, f_s and f_d correct the two currents, q combines the two resistances (the thesis adds them, q = 1) and T0 is the part of the delay that neither current sets. The four are fitted by least squares to the delays and both coefficients of the fit widths together, and the load factor to their load coefficients. At each held-out width the delay ratio, the delay, and the coefficients of the series device, the drive device and the load must lie within 5% of the direct run (a delay may instead lie within 2 ps). A stack and corner that miss are printed as a miss and fail the stage. The thesis's factors are printed for comparison only.

## Stacks found

| Cell | Stack | Series (SLEEP-gated) | Drive (data) | Pulls | Node | Arc edges pulled |
|---|---|---|---|---|---|---|
| lpflow_inputiso0p_1 | X2+X6 | X2 (nfet_01v8, W 0.42 um, gate a_27_413) | X6 (nfet_01v8, W 0.42 um, gate A) | down to VGND | a_207_413 (series on top) | arcs not built yet |
| lpflow_inputiso1n_1 | X4+X2 | X4 (pfet_01v8_hvt, W 0.42 um, gate a_27_53) | X2 (pfet_01v8_hvt, W 0.42 um, gate A) | up from VPWR | a_219_297 (series on top) | A fall to X fall, SLEEP_B rise to X fall |
| lpflow_isobufsrc_1 | X2+X0 | X2 (pfet_01v8_hvt, W 1 um, gate SLEEP) | X0 (pfet_01v8_hvt, W 1 um, gate a_74_47) | up from VPWR | X (drive on top) | A rise to X rise, SLEEP fall to X rise |
| lpflow_isobufsrc_8 | X5+X2 | X5 X8 X13 X19 X23 X26 X28 X30 (pfet_01v8_hvt, W 1 um, gate SLEEP) | X2 X4 X7 X12 X17 X21 X25 X34 (pfet_01v8_hvt, W 1 um, gate a_123_297) | up from VPWR | X (series on top) | arcs not built yet |
| lpflow_clkinvkapwr_4 | none | | | | | |
| lpflow_inputisolatch_1 | X2+X0 | X2 (pfet_01v8_hvt, W 0.42 um, gate a_27_47) | X0 (pfet_01v8_hvt, W 0.64 um, gate D) | up from VPWR | a_476_47 (series on top) | arcs not built yet |
| lpflow_inputisolatch_1 | X3+X12 | X3 (special_nfet_01v8, W 0.36 um, gate a_193_47) | X12 (nfet_01v8, W 0.42 um, gate D) | down to VGND | a_476_47 (series on top) | arcs not built yet |
| lpflow_inputisolatch_1 | X14+X8 | X14 (pfet_01v8_hvt, W 0.42 um, gate a_193_47) | X8 (pfet_01v8_hvt, W 0.42 um, gate a_629_21) | up from VPWR | a_476_47 (series on top) | arcs not built yet |
| lpflow_inputisolatch_1 | X1+X4 | X1 (special_nfet_01v8, W 0.36 um, gate a_27_47) | X4 (special_nfet_01v8, W 0.36 um, gate a_629_21) | down to VGND | a_476_47 (series on top) | arcs not built yet |

## Held-out errors

| Cell | Stack | Corner | Verdict | Width (um) | Delay ratio | Delay | a series | a drive | a load |
|---|---|---|---|---|---|---|---|---|---|
| lpflow_isobufsrc_1 | X2+X0 | tt | modelled | 1.625 | -0.196% | -0.00649% | 0.781% | -0.13% | 0.0679% |
| lpflow_isobufsrc_1 | X2+X0 | tt | modelled | 2.375 | -0.266% | -0.076% | 0.00466% | -0.586% | -0.207% |
| lpflow_isobufsrc_1 | X2+X0 | ss | modelled | 1.625 | -0.148% | -0.00123% | 0.58% | -0.308% | 0.09% |
| lpflow_isobufsrc_1 | X2+X0 | ss | modelled | 2.375 | -0.209% | -0.0629% | -0.0594% | -0.363% | -0.212% |
| lpflow_isobufsrc_1 | X2+X0 | ff | modelled | 1.625 | -0.392% | 0.0154% | 2.26% | -0.11% | 0.111% |
| lpflow_isobufsrc_1 | X2+X0 | ff | modelled | 2.375 | -0.59% | -0.183% | -0.123% | -1.24% | -0.349% |
| lpflow_inputiso1n_1 | X4+X2 | tt | modelled | 0.4606 | 0.00893% | -0.00516% | -0.615% | 0.0526% | -0.115% |
| lpflow_inputiso1n_1 | X4+X2 | tt | modelled | 0.5094 | 0.0247% | 0.0106% | -0.241% | 0.31% | 0.161% |
| lpflow_inputiso1n_1 | X4+X2 | ss | modelled | 0.4606 | -0.111% | -0.0324% | 0.642% | 1.25% | 0.604% |
| lpflow_inputiso1n_1 | X4+X2 | ss | modelled | 0.5094 | -0.103% | -0.0243% | -1.13% | -1.44% | -0.724% |
| lpflow_inputiso1n_1 | X4+X2 | ff | modelled | 0.4606 | -0.0195% | -0.0167% | -0.503% | 0.518% | -0.47% |
| lpflow_inputiso1n_1 | X4+X2 | ff | modelled | 0.5094 | 0.00456% | 0.00734% | -0.826% | -0.499% | 0.636% |

## lpflow_isobufsrc_1 X2+X0 at tt (tt_025C_1v80)

Series X2 (W 1 um, card phighvt_model.32), drive X0 (W 1 um). The series and drive widths are simulated at 1.002 um, inside the card that ngspice gives the drawn device, because a width parameter at 1 um binds to the neighbouring card. The drive device is at node X, which it pulls up. Modelled on A to X rise at 10 ps slew and 11 fF load. Counted capacitance 11.53 fF (wiring 0.531, load 11, gates 0; junctions are not counted).

| Quantity at the drawn widths | Model | Simulated | Model error |
|---|---|---|---|
| alpha, equation 3.12 | 0.5 | | |
| Delay, log form from equation 3.13 | not applicable: log form needs Vp3 > 0.9 k VDD, but Vp3 is 1.03053 V and 0.9 k VDD is 1.215 V (alpha 0.5) | 403.5 ps |  |
| Delay, saturation-current form, equation 3.19 (A0 6.371) | 324.1 ps | 403.5 ps | -19.7% |
| a series, equation 3.23 | -3.739 /mA | -4.099 /mA | -8.78% |
| a drive, equation 3.24 | -3.739 /mA | -3.06 /mA | 22.2% |
| a load, 1/C | 0.08672 /fF | 0.07523 /fF | 15.3% |

| Factor | Fitted over 6 widths | Thesis, PMOS (even bit) |
|---|---|---|
| Series current f_s | 0.66 | 1.3 |
| Drive current f_d | 0.8377 | 1.1 |
| Series over drive | 0.7878 | 1.18 |
| Combining exponent q | 1.195 | 1 |
| Fixed part T0 | 12.48 ps | 0 |
| Load | 1.146 | 4 |
| Mean-ratio slope | 0.9691 | 1.45 |
| Mean-ratio intercept | 0.03087 | -0.45 |

K is 21.67 ps mA. The mean-ratio line is the one the model gives at the reference width (slope K H / T and intercept T0 / T there), so its slope and intercept sum to 1.

| Held-out width (um) | Delay ratio, simulated | Delay ratio, model | Error | Delay, simulated | Delay, model | Error | a series error | a drive error | a load error |
|---|---|---|---|---|---|---|---|---|---|
| 1.625 | 0.78951 | 0.78796 | -0.196% | 318.6 ps | 318.5 ps | -0.00649% | 0.781% | -0.13% | 0.0679% |
| 2.375 | 0.6895 | 0.68767 | -0.266% | 278.2 ps | 278 ps | -0.076% | 0.00466% | -0.586% | -0.207% |

## lpflow_isobufsrc_1 X2+X0 at ss (ss_100C_1v60)

Series X2 (W 1 um, card phighvt_model.32), drive X0 (W 1 um). The series and drive widths are simulated at 1.002 um, inside the card that ngspice gives the drawn device, because a width parameter at 1 um binds to the neighbouring card. The drive device is at node X, which it pulls up. Modelled on A to X rise at 10 ps slew and 11 fF load. Counted capacitance 11.53 fF (wiring 0.531, load 11, gates 0; junctions are not counted).

| Quantity at the drawn widths | Model | Simulated | Model error |
|---|---|---|---|
| alpha, equation 3.12 | 0.5 | | |
| Delay, log form from equation 3.13 | not applicable: log form needs Vp3 > 0.9 k VDD, but Vp3 is 0.882423 V and 0.9 k VDD is 1.08 V (alpha 0.5) | 577 ps |  |
| Delay, saturation-current form, equation 3.19 (A0 6.88) | 454.6 ps | 577 ps | -21.2% |
| a series, equation 3.23 | -5.887 /mA | -6.374 /mA | -7.63% |
| a drive, equation 3.24 | -5.887 /mA | -4.868 /mA | 20.9% |
| a load, 1/C | 0.08672 /fF | 0.07469 /fF | 16.1% |

| Factor | Fitted over 6 widths | Thesis, PMOS (even bit) |
|---|---|---|
| Series current f_s | 0.6835 | 1.3 |
| Drive current f_d | 0.869 | 1.1 |
| Series over drive | 0.7865 | 1.18 |
| Combining exponent q | 1.101 | 1 |
| Fixed part T0 | 21.2 ps | 0 |
| Load | 1.156 | 4 |
| Mean-ratio slope | 0.9633 | 1.45 |
| Mean-ratio intercept | 0.03669 | -0.45 |

K is 19.31 ps mA. The mean-ratio line is the one the model gives at the reference width (slope K H / T and intercept T0 / T there), so its slope and intercept sum to 1.

| Held-out width (um) | Delay ratio, simulated | Delay ratio, model | Error | Delay, simulated | Delay, model | Error | a series error | a drive error | a load error |
|---|---|---|---|---|---|---|---|---|---|
| 1.625 | 0.78196 | 0.78081 | -0.148% | 451.2 ps | 451.2 ps | -0.00123% | 0.58% | -0.308% | 0.09% |
| 2.375 | 0.68024 | 0.67882 | -0.209% | 392.5 ps | 392.2 ps | -0.0629% | -0.0594% | -0.363% | -0.212% |

## lpflow_isobufsrc_1 X2+X0 at ff (ff_n40C_1v95)

Series X2 (W 1 um, card phighvt_model.32), drive X0 (W 1 um). The series and drive widths are simulated at 1.002 um, inside the card that ngspice gives the drawn device, because a width parameter at 1 um binds to the neighbouring card. The drive device is at node X, which it pulls up. Modelled on A to X rise at 10 ps slew and 11 fF load. Counted capacitance 11.53 fF (wiring 0.531, load 11, gates 0; junctions are not counted).

| Quantity at the drawn widths | Model | Simulated | Model error |
|---|---|---|---|
| alpha, equation 3.12 | 0.5 | | |
| Delay, log form from equation 3.13 | not applicable: log form needs Vp3 > 0.9 k VDD, but Vp3 is 1.16668 V and 0.9 k VDD is 1.31625 V (alpha 0.5) | 332.4 ps |  |
| Delay, saturation-current form, equation 3.19 (A0 5.858) | 287.4 ps | 332.4 ps | -13.5% |
| a series, equation 3.23 | -3.048 /mA | -3.266 /mA | -6.67% |
| a drive, equation 3.24 | -3.048 /mA | -2.433 /mA | 25.3% |
| a load, 1/C | 0.08672 /fF | 0.07576 /fF | 14.5% |

| Factor | Fitted over 6 widths | Thesis, PMOS (even bit) |
|---|---|---|
| Series current f_s | 0.6718 | 1.3 |
| Drive current f_d | 0.8242 | 1.1 |
| Series over drive | 0.8151 | 1.18 |
| Combining exponent q | 1.367 | 1 |
| Fixed part T0 | 11.41 ps | 0 |
| Load | 1.134 | 4 |
| Mean-ratio slope | 0.9658 | 1.45 |
| Mean-ratio intercept | 0.03418 | -0.45 |

K is 23.58 ps mA. The mean-ratio line is the one the model gives at the reference width (slope K H / T and intercept T0 / T there), so its slope and intercept sum to 1.

| Held-out width (um) | Delay ratio, simulated | Delay ratio, model | Error | Delay, simulated | Delay, model | Error | a series error | a drive error | a load error |
|---|---|---|---|---|---|---|---|---|---|
| 1.625 | 0.79712 | 0.794 | -0.392% | 264.9 ps | 265 ps | 0.0154% | 2.26% | -0.11% | 0.111% |
| 2.375 | 0.70824 | 0.70406 | -0.59% | 235.4 ps | 235 ps | -0.183% | -0.123% | -1.24% | -0.349% |

## lpflow_inputiso1n_1 X4+X2 at tt (tt_025C_1v80)

Series X4 (W 0.42 um, card phighvt_model.48), drive X2 (W 0.42 um). The series device is at node a_219_297, which it pulls up. Modelled on A to X fall at 10 ps slew and 11 fF load. Counted capacitance 2.021 fF (wiring 0.694, load 0, gates 1.327; junctions are not counted).

| Quantity at the drawn widths | Model | Simulated | Model error |
|---|---|---|---|
| alpha, equation 3.12 | 0.5 | | |
| Delay, log form from equation 3.13 | not applicable: log form needs Vp3 > 0.9 k VDD, but Vp3 is 1.01749 V and 0.9 k VDD is 1.215 V (alpha 0.5) | 299.1 ps |  |
| Delay, saturation-current form, equation 3.19 (A0 6.536) | 137 ps | 299.1 ps | -54.2% |
| a series, equation 3.23 | -9.018 /mA | -7.087 /mA | 27.2% |
| a drive, equation 3.24 | -9.018 /mA | -8.959 /mA | 0.669% |
| a load, 1/C | 0.4948 /fF | 0.2373 /fF | 109% |

| Factor | Fitted over 6 widths | Thesis, PMOS (even bit) |
|---|---|---|
| Series current f_s | 0.416 | 1.3 |
| Drive current f_d | 0.3648 | 1.1 |
| Series over drive | 1.14 | 1.18 |
| Combining exponent q | 1.702 | 1 |
| Fixed part T0 | 33.82 ps | 0 |
| Load | 2.094 | 4 |
| Mean-ratio slope | 0.8869 | 1.45 |
| Mean-ratio intercept | 0.1131 | -0.45 |

K is 3.799 ps mA. The mean-ratio line is the one the model gives at the reference width (slope K H / T and intercept T0 / T there), so its slope and intercept sum to 1.

| Held-out width (um) | Delay ratio, simulated | Delay ratio, model | Error | Delay, simulated | Delay, model | Error | a series error | a drive error | a load error |
|---|---|---|---|---|---|---|---|---|---|
| 0.4606 | 0.96516 | 0.96524 | 0.00893% | 288.7 ps | 288.7 ps | -0.00516% | -0.615% | 0.0526% | -0.115% |
| 0.5094 | 0.93366 | 0.93389 | 0.0247% | 279.3 ps | 279.3 ps | 0.0106% | -0.241% | 0.31% | 0.161% |

## lpflow_inputiso1n_1 X4+X2 at ss (ss_100C_1v60)

Series X4 (W 0.42 um, card phighvt_model.48), drive X2 (W 0.42 um). The series device is at node a_219_297, which it pulls up. Modelled on A to X fall at 10 ps slew and 11 fF load. Counted capacitance 1.928 fF (wiring 0.694, load 0, gates 1.234; junctions are not counted).

| Quantity at the drawn widths | Model | Simulated | Model error |
|---|---|---|---|
| alpha, equation 3.12 | 0.5 | | |
| Delay, log form from equation 3.13 | not applicable: log form needs Vp3 > 0.9 k VDD, but Vp3 is 0.827973 V and 0.9 k VDD is 1.08 V (alpha 0.5) | 480.6 ps |  |
| Delay, saturation-current form, equation 3.19 (A0 7.986) | 216 ps | 480.6 ps | -55.1% |
| a series, equation 3.23 | -16.37 /mA | -14.28 /mA | 14.6% |
| a drive, equation 3.24 | -16.37 /mA | -15.76 /mA | 3.82% |
| a load, 1/C | 0.5186 /fF | 0.2498 /fF | 108% |

| Factor | Fitted over 6 widths | Thesis, PMOS (even bit) |
|---|---|---|
| Series current f_s | 0.458 | 1.3 |
| Drive current f_d | 0.42 | 1.1 |
| Series over drive | 1.091 | 1.18 |
| Combining exponent q | 1.128 | 1 |
| Fixed part T0 | 25.24 ps | 0 |
| Load | 2.041 | 4 |
| Mean-ratio slope | 0.9475 | 1.45 |
| Mean-ratio intercept | 0.05249 | -0.45 |

K is 3.299 ps mA. The mean-ratio line is the one the model gives at the reference width (slope K H / T and intercept T0 / T there), so its slope and intercept sum to 1.

| Held-out width (um) | Delay ratio, simulated | Delay ratio, model | Error | Delay, simulated | Delay, model | Error | a series error | a drive error | a load error |
|---|---|---|---|---|---|---|---|---|---|
| 0.4606 | 0.94309 | 0.94204 | -0.111% | 453.2 ps | 453.1 ps | -0.0324% | 0.642% | 1.25% | 0.604% |
| 0.5094 | 0.89559 | 0.89467 | -0.103% | 430.4 ps | 430.3 ps | -0.0243% | -1.13% | -1.44% | -0.724% |

## lpflow_inputiso1n_1 X4+X2 at ff (ff_n40C_1v95)

Series X4 (W 0.42 um, card phighvt_model.48), drive X2 (W 0.42 um). The series device is at node a_219_297, which it pulls up. Modelled on A to X fall at 10 ps slew and 11 fF load. Counted capacitance 2.109 fF (wiring 0.694, load 0, gates 1.415; junctions are not counted).

| Quantity at the drawn widths | Model | Simulated | Model error |
|---|---|---|---|
| alpha, equation 3.12 | 0.5 | | |
| Delay, log form from equation 3.13 | not applicable: log form needs Vp3 > 0.9 k VDD, but Vp3 is 1.16448 V and 0.9 k VDD is 1.31625 V (alpha 0.5) | 216.3 ps |  |
| Delay, saturation-current form, equation 3.19 (A0 5.878) | 105.9 ps | 216.3 ps | -51% |
| a series, equation 3.23 | -6.14 /mA | -3.885 /mA | 58% |
| a drive, equation 3.24 | -6.14 /mA | -4.961 /mA | 23.8% |
| a load, 1/C | 0.4741 /fF | 0.2319 /fF | 104% |

| Factor | Fitted over 6 widths | Thesis, PMOS (even bit) |
|---|---|---|
| Series current f_s | 0.6176 | 1.3 |
| Drive current f_d | 0.5175 | 1.1 |
| Series over drive | 1.193 | 1.18 |
| Combining exponent q | 1.335 | 1 |
| Fixed part T0 | 58.11 ps | 0 |
| Load | 2.077 | 4 |
| Mean-ratio slope | 0.7314 | 1.45 |
| Mean-ratio intercept | 0.2686 | -0.45 |

K is 4.311 ps mA. The mean-ratio line is the one the model gives at the reference width (slope K H / T and intercept T0 / T there), so its slope and intercept sum to 1.

| Held-out width (um) | Delay ratio, simulated | Delay ratio, model | Error | Delay, simulated | Delay, model | Error | a series error | a drive error | a load error |
|---|---|---|---|---|---|---|---|---|---|
| 0.4606 | 0.96729 | 0.9671 | -0.0195% | 209.2 ps | 209.2 ps | -0.0167% | -0.503% | 0.518% | -0.47% |
| 0.5094 | 0.93796 | 0.93801 | 0.00456% | 202.9 ps | 202.9 ps | 0.00734% | -0.826% | -0.499% | 0.636% |
