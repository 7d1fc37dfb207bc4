# Model sigma against Monte Carlo

Made by `python3 scripts/sigma_ratio_report.py` from report.json of `build/cmake/etch-sigma run --scope scopes/ci.toml; signoff run signoff/etch_sigma.toml` on commit 254b59a. Each row is one spec row of build/signoff/spec.toml: the model's sigma, read from the written Liberty file, over the sigma of 200 Monte Carlo samples that signoff ran with the kit's mismatch models.

| Ratio | Rows | |
|---|---|---|
| below 0.70 | 0 |  |
| 0.70 to 0.75 | 0 |  |
| 0.75 to 0.80 | 0 |  |
| 0.80 to 0.85 | 0 |  |
| 0.85 to 0.90 | 3 | ### |
| 0.90 to 0.95 | 7 | ####### |
| 0.95 to 1.00 | 16 | ################ |
| 1.00 to 1.05 | 4 | #### |
| 1.05 to 1.10 | 1 | # |
| 1.10 to 1.15 | 1 | # |
| 1.15 to 1.20 | 0 |  |
| 1.20 to 1.25 | 0 |  |
| 1.25 to 1.30 | 0 |  |
| 1.30 and above | 0 |  |

| Row | Model (ps) | Monte Carlo (ps) | Ratio | Bound (ps) |
|---|---|---|---|---|
| lpflow_inputiso1n_1_tt_A_X_fall_delay_mid | 8.333 | 8.123 | 1.026 | 6.945 to 10.417 |
| lpflow_inputiso1n_1_tt_A_X_fall_delay_off | 11.656 | 11.702 | 0.996 | 9.714 to 14.571 |
| lpflow_inputiso1n_1_tt_A_X_fall_transition_mid | 2.197 | 2.291 | 0.959 | 1.697 to 2.746 |
| lpflow_inputiso1n_1_tt_A_X_fall_transition_off | 8.148 | 8.895 | 0.916 | 6.790 to 10.185 |
| lpflow_inputiso1n_1_tt_A_X_rise_delay_mid | 9.788 | 9.759 | 1.003 | 8.157 to 12.235 |
| lpflow_inputiso1n_1_tt_A_X_rise_delay_off | 9.063 | 9.549 | 0.949 | 7.553 to 11.329 |
| lpflow_inputiso1n_1_tt_A_X_rise_transition_mid | 2.823 | 2.976 | 0.949 | 2.323 to 3.529 |
| lpflow_inputiso1n_1_tt_A_X_rise_transition_off | 10.695 | 11.273 | 0.949 | 8.912 to 13.369 |
| lpflow_inputiso1n_1_tt_SLEEP_B_X_fall_delay_mid | 11.986 | 12.428 | 0.964 | 9.988 to 14.983 |
| lpflow_inputiso1n_1_tt_SLEEP_B_X_fall_delay_off | 11.904 | 12.355 | 0.963 | 9.920 to 14.879 |
| lpflow_inputiso1n_1_tt_SLEEP_B_X_fall_transition_mid | 2.197 | 2.291 | 0.959 | 1.697 to 2.746 |
| lpflow_inputiso1n_1_tt_SLEEP_B_X_fall_transition_off | 8.146 | 8.894 | 0.916 | 6.789 to 10.183 |
| lpflow_inputiso1n_1_tt_SLEEP_B_X_rise_delay_mid | 6.416 | 6.004 | 1.069 | 5.347 to 8.020 |
| lpflow_inputiso1n_1_tt_SLEEP_B_X_rise_delay_off | 9.905 | 9.559 | 1.036 | 8.254 to 12.382 |
| lpflow_inputiso1n_1_tt_SLEEP_B_X_rise_transition_mid | 2.832 | 2.973 | 0.953 | 2.332 to 3.540 |
| lpflow_inputiso1n_1_tt_SLEEP_B_X_rise_transition_off | 10.688 | 11.261 | 0.949 | 8.907 to 13.360 |
| lpflow_isobufsrc_1_tt_A_X_fall_delay_mid | 5.469 | 6.279 | 0.871 | 4.558 to 6.836 |
| lpflow_isobufsrc_1_tt_A_X_fall_delay_off | 7.508 | 8.364 | 0.898 | 6.257 to 9.385 |
| lpflow_isobufsrc_1_tt_A_X_fall_transition_mid | 2.205 | 2.368 | 0.931 | 1.705 to 2.756 |
| lpflow_isobufsrc_1_tt_A_X_fall_transition_off | 6.341 | 6.671 | 0.950 | 5.284 to 7.926 |
| lpflow_isobufsrc_1_tt_A_X_rise_delay_mid | 10.103 | 9.062 | 1.115 | 8.419 to 12.629 |
| lpflow_isobufsrc_1_tt_A_X_rise_delay_off | 10.617 | 10.531 | 1.008 | 8.848 to 13.271 |
| lpflow_isobufsrc_1_tt_A_X_rise_transition_mid | 4.391 | 4.599 | 0.955 | 3.659 to 5.489 |
| lpflow_isobufsrc_1_tt_A_X_rise_transition_off | 12.071 | 12.668 | 0.953 | 10.059 to 15.089 |
| lpflow_isobufsrc_1_tt_SLEEP_X_fall_delay_mid | 5.339 | 5.428 | 0.984 | 4.450 to 6.674 |
| lpflow_isobufsrc_1_tt_SLEEP_X_fall_delay_off | 5.885 | 6.066 | 0.970 | 4.904 to 7.357 |
| lpflow_isobufsrc_1_tt_SLEEP_X_fall_transition_mid | 0.529 | 0.615 | 0.860 | 0.029 to 1.029 |
| lpflow_isobufsrc_1_tt_SLEEP_X_fall_transition_off | 6.645 | 6.864 | 0.968 | 5.537 to 8.306 |
| lpflow_isobufsrc_1_tt_SLEEP_X_rise_delay_mid | 4.448 | 4.653 | 0.956 | 3.706 to 5.560 |
| lpflow_isobufsrc_1_tt_SLEEP_X_rise_delay_off | 10.151 | 10.638 | 0.954 | 8.459 to 12.689 |
| lpflow_isobufsrc_1_tt_SLEEP_X_rise_transition_mid | 4.386 | 4.598 | 0.954 | 3.655 to 5.483 |
| lpflow_isobufsrc_1_tt_SLEEP_X_rise_transition_off | 12.077 | 12.668 | 0.953 | 10.064 to 15.096 |

Median ratio 0.955, least 0.860, greatest 1.115, over 32 rows.
