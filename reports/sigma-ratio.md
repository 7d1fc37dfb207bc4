# Model sigma against Monte Carlo

Made by `python3 scripts/sigma_ratio_report.py` from report.json of `build/cmake/etch-sigma run --scope scopes/full.toml -j 6; signoff run signoff/etch_sigma.toml --only liberty,logic,arcs,reference,spec` on commit c46f5d9. Each row is one spec row of build/signoff/spec.toml: the model's sigma, read from the written Liberty file, over the sigma of 200 Monte Carlo samples that signoff ran with the kit's mismatch models.

| Ratio | Rows | |
|---|---|---|
| below 0.70 | 0 |  |
| 0.70 to 0.75 | 0 |  |
| 0.75 to 0.80 | 1 | # |
| 0.80 to 0.85 | 0 |  |
| 0.85 to 0.90 | 14 | ############## |
| 0.90 to 0.95 | 10 | ########## |
| 0.95 to 1.00 | 29 | ############################# |
| 1.00 to 1.05 | 8 | ######## |
| 1.05 to 1.10 | 9 | ######### |
| 1.10 to 1.15 | 1 | # |
| 1.15 to 1.20 | 0 |  |
| 1.20 to 1.25 | 0 |  |
| 1.25 to 1.30 | 0 |  |
| 1.30 and above | 0 |  |

| Row | Model (ps) | Monte Carlo (ps) | Ratio | Bound (ps) |
|---|---|---|---|---|
| lpflow_clkinvkapwr_4_tt_A_Y_fall_delay_mid | 9.494 | 9.637 | 0.985 | 7.911 to 11.867 |
| lpflow_clkinvkapwr_4_tt_A_Y_fall_delay_off | 21.873 | 22.217 | 0.985 | 18.228 to 27.342 |
| lpflow_clkinvkapwr_4_tt_A_Y_fall_transition_mid | 9.468 | 9.596 | 0.987 | 7.890 to 11.835 |
| lpflow_clkinvkapwr_4_tt_A_Y_fall_transition_off | 27.779 | 28.235 | 0.984 | 23.149 to 34.724 |
| lpflow_clkinvkapwr_4_tt_A_Y_rise_delay_mid | 1.934 | 2.212 | 0.874 | 1.434 to 2.434 |
| lpflow_clkinvkapwr_4_tt_A_Y_rise_delay_off | 4.930 | 5.603 | 0.880 | 4.109 to 6.163 |
| lpflow_clkinvkapwr_4_tt_A_Y_rise_transition_mid | 2.195 | 2.517 | 0.872 | 1.695 to 2.743 |
| lpflow_clkinvkapwr_4_tt_A_Y_rise_transition_off | 6.502 | 7.396 | 0.879 | 5.419 to 8.128 |
| lpflow_inputiso0p_1_tt_A_X_fall_delay_mid | 7.397 | 7.543 | 0.981 | 6.164 to 9.247 |
| lpflow_inputiso0p_1_tt_A_X_fall_delay_off | 12.480 | 12.142 | 1.028 | 10.400 to 15.600 |
| lpflow_inputiso0p_1_tt_A_X_fall_transition_mid | 4.218 | 3.986 | 1.058 | 3.515 to 5.272 |
| lpflow_inputiso0p_1_tt_A_X_fall_transition_off | 12.901 | 12.121 | 1.064 | 10.751 to 16.126 |
| lpflow_inputiso0p_1_tt_A_X_rise_delay_mid | 10.986 | 11.701 | 0.939 | 9.155 to 13.732 |
| lpflow_inputiso0p_1_tt_A_X_rise_delay_off | 13.257 | 15.142 | 0.876 | 11.047 to 16.571 |
| lpflow_inputiso0p_1_tt_A_X_rise_transition_mid | 5.551 | 6.304 | 0.880 | 4.625 to 6.938 |
| lpflow_inputiso0p_1_tt_A_X_rise_transition_off | 16.007 | 18.169 | 0.881 | 13.339 to 20.009 |
| lpflow_inputiso0p_1_tt_SLEEP_X_fall_delay_mid | 11.300 | 11.226 | 1.007 | 9.417 to 14.125 |
| lpflow_inputiso0p_1_tt_SLEEP_X_fall_delay_off | 12.499 | 11.807 | 1.059 | 10.416 to 15.624 |
| lpflow_inputiso0p_1_tt_SLEEP_X_fall_transition_mid | 4.247 | 3.965 | 1.071 | 3.539 to 5.309 |
| lpflow_inputiso0p_1_tt_SLEEP_X_fall_transition_off | 12.906 | 12.106 | 1.066 | 10.755 to 16.133 |
| lpflow_inputiso0p_1_tt_SLEEP_X_rise_delay_mid | 8.365 | 9.356 | 0.894 | 6.971 to 10.457 |
| lpflow_inputiso0p_1_tt_SLEEP_X_rise_delay_off | 13.977 | 15.908 | 0.879 | 11.648 to 17.472 |
| lpflow_inputiso0p_1_tt_SLEEP_X_rise_transition_mid | 5.551 | 6.303 | 0.881 | 4.626 to 6.938 |
| lpflow_inputiso0p_1_tt_SLEEP_X_rise_transition_off | 16.010 | 18.168 | 0.881 | 13.341 to 20.012 |
| lpflow_inputiso1n_1_tt_A_X_fall_delay_mid | 8.334 | 8.123 | 1.026 | 6.945 to 10.418 |
| lpflow_inputiso1n_1_tt_A_X_fall_delay_off | 11.656 | 11.702 | 0.996 | 9.714 to 14.570 |
| lpflow_inputiso1n_1_tt_A_X_fall_transition_mid | 2.194 | 2.291 | 0.958 | 1.694 to 2.743 |
| lpflow_inputiso1n_1_tt_A_X_fall_transition_off | 8.149 | 8.895 | 0.916 | 6.791 to 10.186 |
| lpflow_inputiso1n_1_tt_A_X_rise_delay_mid | 9.788 | 9.759 | 1.003 | 8.157 to 12.235 |
| lpflow_inputiso1n_1_tt_A_X_rise_delay_off | 9.080 | 9.549 | 0.951 | 7.567 to 11.350 |
| lpflow_inputiso1n_1_tt_A_X_rise_transition_mid | 2.824 | 2.976 | 0.949 | 2.324 to 3.530 |
| lpflow_inputiso1n_1_tt_A_X_rise_transition_off | 10.699 | 11.273 | 0.949 | 8.916 to 13.374 |
| lpflow_inputiso1n_1_tt_SLEEP_B_X_fall_delay_mid | 11.987 | 12.428 | 0.965 | 9.990 to 14.984 |
| lpflow_inputiso1n_1_tt_SLEEP_B_X_fall_delay_off | 11.903 | 12.355 | 0.963 | 9.920 to 14.879 |
| lpflow_inputiso1n_1_tt_SLEEP_B_X_fall_transition_mid | 2.197 | 2.291 | 0.959 | 1.697 to 2.746 |
| lpflow_inputiso1n_1_tt_SLEEP_B_X_fall_transition_off | 8.150 | 8.894 | 0.916 | 6.792 to 10.187 |
| lpflow_inputiso1n_1_tt_SLEEP_B_X_rise_delay_mid | 6.418 | 6.004 | 1.069 | 5.348 to 8.022 |
| lpflow_inputiso1n_1_tt_SLEEP_B_X_rise_delay_off | 9.913 | 9.559 | 1.037 | 8.261 to 12.391 |
| lpflow_inputiso1n_1_tt_SLEEP_B_X_rise_transition_mid | 2.831 | 2.973 | 0.952 | 2.331 to 3.539 |
| lpflow_inputiso1n_1_tt_SLEEP_B_X_rise_transition_off | 10.693 | 11.261 | 0.950 | 8.911 to 13.367 |
| lpflow_isobufsrc_1_tt_A_X_fall_delay_mid | 5.469 | 6.279 | 0.871 | 4.558 to 6.836 |
| lpflow_isobufsrc_1_tt_A_X_fall_delay_off | 7.508 | 8.364 | 0.898 | 6.256 to 9.385 |
| lpflow_isobufsrc_1_tt_A_X_fall_transition_mid | 2.204 | 2.368 | 0.931 | 1.704 to 2.755 |
| lpflow_isobufsrc_1_tt_A_X_fall_transition_off | 6.338 | 6.671 | 0.950 | 5.282 to 7.923 |
| lpflow_isobufsrc_1_tt_A_X_rise_delay_mid | 10.102 | 9.062 | 1.115 | 8.418 to 12.627 |
| lpflow_isobufsrc_1_tt_A_X_rise_delay_off | 10.617 | 10.531 | 1.008 | 8.848 to 13.272 |
| lpflow_isobufsrc_1_tt_A_X_rise_transition_mid | 4.388 | 4.599 | 0.954 | 3.657 to 5.485 |
| lpflow_isobufsrc_1_tt_A_X_rise_transition_off | 12.076 | 12.668 | 0.953 | 10.063 to 15.095 |
| lpflow_isobufsrc_1_tt_SLEEP_X_fall_delay_mid | 5.339 | 5.428 | 0.984 | 4.449 to 6.674 |
| lpflow_isobufsrc_1_tt_SLEEP_X_fall_delay_off | 5.885 | 6.066 | 0.970 | 4.904 to 7.356 |
| lpflow_isobufsrc_1_tt_SLEEP_X_fall_transition_mid | 0.530 | 0.615 | 0.861 | 0.030 to 1.030 |
| lpflow_isobufsrc_1_tt_SLEEP_X_fall_transition_off | 6.646 | 6.864 | 0.968 | 5.538 to 8.307 |
| lpflow_isobufsrc_1_tt_SLEEP_X_rise_delay_mid | 4.448 | 4.653 | 0.956 | 3.706 to 5.559 |
| lpflow_isobufsrc_1_tt_SLEEP_X_rise_delay_off | 10.148 | 10.638 | 0.954 | 8.457 to 12.685 |
| lpflow_isobufsrc_1_tt_SLEEP_X_rise_transition_mid | 4.393 | 4.598 | 0.955 | 3.661 to 5.492 |
| lpflow_isobufsrc_1_tt_SLEEP_X_rise_transition_off | 12.076 | 12.668 | 0.953 | 10.063 to 15.094 |
| lpflow_isobufsrc_8_tt_A_X_fall_delay_mid | 2.665 | 2.472 | 1.078 | 2.165 to 3.332 |
| lpflow_isobufsrc_8_tt_A_X_fall_delay_off | 3.202 | 2.964 | 1.080 | 2.669 to 4.003 |
| lpflow_isobufsrc_8_tt_A_X_fall_transition_mid | 0.828 | 0.786 | 1.054 | 0.328 to 1.328 |
| lpflow_isobufsrc_8_tt_A_X_fall_transition_off | 2.264 | 2.211 | 1.024 | 1.764 to 2.830 |
| lpflow_isobufsrc_8_tt_A_X_rise_delay_mid | 4.054 | 3.991 | 1.016 | 3.378 to 5.068 |
| lpflow_isobufsrc_8_tt_A_X_rise_delay_off | 4.073 | 4.156 | 0.980 | 3.394 to 5.091 |
| lpflow_isobufsrc_8_tt_A_X_rise_transition_mid | 1.495 | 1.577 | 0.948 | 0.995 to 1.995 |
| lpflow_isobufsrc_8_tt_A_X_rise_transition_off | 4.226 | 4.437 | 0.952 | 3.522 to 5.283 |
| lpflow_isobufsrc_8_tt_SLEEP_X_fall_delay_mid | 1.875 | 1.897 | 0.988 | 1.375 to 2.375 |
| lpflow_isobufsrc_8_tt_SLEEP_X_fall_delay_off | 1.989 | 2.018 | 0.986 | 1.489 to 2.489 |
| lpflow_isobufsrc_8_tt_SLEEP_X_fall_transition_mid | 0.090 | 0.116 | 0.773 | 0.000 to 0.590 |
| lpflow_isobufsrc_8_tt_SLEEP_X_fall_transition_off | 2.261 | 2.296 | 0.985 | 1.761 to 2.827 |
| lpflow_isobufsrc_8_tt_SLEEP_X_rise_delay_mid | 1.528 | 1.611 | 0.948 | 1.028 to 2.028 |
| lpflow_isobufsrc_8_tt_SLEEP_X_rise_delay_off | 3.542 | 3.734 | 0.949 | 2.951 to 4.427 |
| lpflow_isobufsrc_8_tt_SLEEP_X_rise_transition_mid | 1.514 | 1.584 | 0.956 | 1.014 to 2.014 |
| lpflow_isobufsrc_8_tt_SLEEP_X_rise_transition_off | 4.219 | 4.438 | 0.951 | 3.515 to 5.273 |

Median ratio 0.956, least 0.773, greatest 1.115, over 72 rows.
