# Model sigma against Monte Carlo

Made by `python3 scripts/sigma_ratio_report.py` from report.json of `HOME=$(mktemp -d) taskset -c 4,5 bash .ci/run on a clean clone` on commit dfebee0. Each row is one spec row of build/signoff/spec.toml: the model's sigma, read from the written Liberty file, over the sigma of 200 Monte Carlo samples that signoff ran with the kit's mismatch models.

| Ratio | Rows | |
|---|---|---|
| below 0.70 | 0 |  |
| 0.70 to 0.75 | 0 |  |
| 0.75 to 0.80 | 0 |  |
| 0.80 to 0.85 | 0 |  |
| 0.85 to 0.90 | 3 | ### |
| 0.90 to 0.95 | 6 | ###### |
| 0.95 to 1.00 | 17 | ################# |
| 1.00 to 1.05 | 4 | #### |
| 1.05 to 1.10 | 1 | # |
| 1.10 to 1.15 | 1 | # |
| 1.15 to 1.20 | 0 |  |
| 1.20 to 1.25 | 0 |  |
| 1.25 to 1.30 | 0 |  |
| 1.30 and above | 0 |  |

| Row | Model (ps) | Monte Carlo (ps) | Ratio | Bound (ps) |
|---|---|---|---|---|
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

Median ratio 0.955, least 0.861, greatest 1.115, over 32 rows.
