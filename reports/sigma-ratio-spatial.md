# Model sigma against Monte Carlo

Made by `python3 scripts/sigma_ratio_report.py` from report.json of `.ci/run on a clean clone (etch-sigma on scopes/ci.toml, tests/reference/spatial_bench.py, signoff run signoff/etch_sigma.toml)` on commit f22bfea. Each row is one spatial row of build/signoff/spatial_spec.toml: the spatial_study profile's sigma, read from build/study/spatial_study/tt, over the sigma of 200 Monte Carlo samples that signoff ran of the benches of tests/reference/spatial_bench.py, which add the correlated delvto offsets to the kit's own mismatch.

| Ratio | Rows | |
|---|---|---|
| below 0.70 | 0 |  |
| 0.70 to 0.75 | 0 |  |
| 0.75 to 0.80 | 1 | # |
| 0.80 to 0.85 | 0 |  |
| 0.85 to 0.90 | 2 | ## |
| 0.90 to 0.95 | 14 | ############## |
| 0.95 to 1.00 | 11 | ########### |
| 1.00 to 1.05 | 16 | ################ |
| 1.05 to 1.10 | 4 | #### |
| 1.10 to 1.15 | 0 |  |
| 1.15 to 1.20 | 0 |  |
| 1.20 to 1.25 | 0 |  |
| 1.25 to 1.30 | 0 |  |
| 1.30 and above | 0 |  |

| Row | Model (ps) | Monte Carlo (ps) | Ratio | Bound (ps) |
|---|---|---|---|---|
| lpflow_inputiso1n_1_tt_A_X_fall_delay_spatial_greatest | 44.067 | 45.335 | 0.972 | 36.722 to 55.083 |
| lpflow_inputiso1n_1_tt_A_X_fall_delay_spatial_least | 8.988 | 9.378 | 0.958 | 7.490 to 11.235 |
| lpflow_inputiso1n_1_tt_A_X_fall_delay_spatial_mid | 11.677 | 12.301 | 0.949 | 9.731 to 14.597 |
| lpflow_inputiso1n_1_tt_A_X_fall_transition_spatial_greatest | 33.932 | 37.869 | 0.896 | 28.277 to 42.416 |
| lpflow_inputiso1n_1_tt_A_X_fall_transition_spatial_least | 1.119 | 1.152 | 0.972 | 0.619 to 1.619 |
| lpflow_inputiso1n_1_tt_A_X_fall_transition_spatial_mid | 2.976 | 3.289 | 0.905 | 2.476 to 3.719 |
| lpflow_inputiso1n_1_tt_A_X_rise_delay_spatial_greatest | 110.891 | 108.452 | 1.022 | 92.409 to 138.613 |
| lpflow_inputiso1n_1_tt_A_X_rise_delay_spatial_least | 4.212 | 4.211 | 1.000 | 3.510 to 5.265 |
| lpflow_inputiso1n_1_tt_A_X_rise_delay_spatial_mid | 13.502 | 13.291 | 1.016 | 11.251 to 16.877 |
| lpflow_inputiso1n_1_tt_A_X_rise_transition_spatial_greatest | 42.876 | 42.466 | 1.010 | 35.730 to 53.594 |
| lpflow_inputiso1n_1_tt_A_X_rise_transition_spatial_least | 0.631 | 0.616 | 1.025 | 0.131 to 1.131 |
| lpflow_inputiso1n_1_tt_A_X_rise_transition_spatial_mid | 3.994 | 3.952 | 1.011 | 3.328 to 4.992 |
| lpflow_inputiso1n_1_tt_SLEEP_B_X_fall_delay_spatial_greatest | 109.618 | 105.660 | 1.037 | 91.349 to 137.023 |
| lpflow_inputiso1n_1_tt_SLEEP_B_X_fall_delay_spatial_least | 9.080 | 9.481 | 0.958 | 7.567 to 11.350 |
| lpflow_inputiso1n_1_tt_SLEEP_B_X_fall_delay_spatial_mid | 16.642 | 16.624 | 1.001 | 13.868 to 20.802 |
| lpflow_inputiso1n_1_tt_SLEEP_B_X_fall_transition_spatial_greatest | 34.438 | 38.417 | 0.896 | 28.698 to 43.048 |
| lpflow_inputiso1n_1_tt_SLEEP_B_X_fall_transition_spatial_least | 1.120 | 1.152 | 0.973 | 0.620 to 1.620 |
| lpflow_inputiso1n_1_tt_SLEEP_B_X_fall_transition_spatial_mid | 2.979 | 3.291 | 0.905 | 2.479 to 3.724 |
| lpflow_inputiso1n_1_tt_SLEEP_B_X_rise_delay_spatial_greatest | 51.705 | 48.838 | 1.059 | 43.088 to 64.632 |
| lpflow_inputiso1n_1_tt_SLEEP_B_X_rise_delay_spatial_least | 7.291 | 7.435 | 0.981 | 6.075 to 9.113 |
| lpflow_inputiso1n_1_tt_SLEEP_B_X_rise_delay_spatial_mid | 8.571 | 8.395 | 1.021 | 7.143 to 10.714 |
| lpflow_inputiso1n_1_tt_SLEEP_B_X_rise_transition_spatial_greatest | 42.887 | 42.470 | 1.010 | 35.739 to 53.609 |
| lpflow_inputiso1n_1_tt_SLEEP_B_X_rise_transition_spatial_least | 0.634 | 0.623 | 1.017 | 0.134 to 1.134 |
| lpflow_inputiso1n_1_tt_SLEEP_B_X_rise_transition_spatial_mid | 3.995 | 3.948 | 1.012 | 3.329 to 4.994 |
| lpflow_isobufsrc_1_tt_A_X_fall_delay_spatial_greatest | 37.995 | 39.495 | 0.962 | 31.662 to 47.494 |
| lpflow_isobufsrc_1_tt_A_X_fall_delay_spatial_least | 4.949 | 5.216 | 0.949 | 4.124 to 6.186 |
| lpflow_isobufsrc_1_tt_A_X_fall_delay_spatial_mid | 7.255 | 7.624 | 0.952 | 6.046 to 9.069 |
| lpflow_isobufsrc_1_tt_A_X_fall_transition_spatial_greatest | 17.534 | 17.072 | 1.027 | 14.612 to 21.918 |
| lpflow_isobufsrc_1_tt_A_X_fall_transition_spatial_least | 0.784 | 0.846 | 0.927 | 0.284 to 1.284 |
| lpflow_isobufsrc_1_tt_A_X_fall_transition_spatial_mid | 3.039 | 3.019 | 1.007 | 2.533 to 3.799 |
| lpflow_isobufsrc_1_tt_A_X_rise_delay_spatial_greatest | 107.423 | 99.278 | 1.082 | 89.520 to 134.279 |
| lpflow_isobufsrc_1_tt_A_X_rise_delay_spatial_least | 3.472 | 3.235 | 1.073 | 2.893 to 4.340 |
| lpflow_isobufsrc_1_tt_A_X_rise_delay_spatial_mid | 13.989 | 12.932 | 1.082 | 11.657 to 17.486 |
| lpflow_isobufsrc_1_tt_A_X_rise_transition_spatial_greatest | 39.395 | 42.810 | 0.920 | 32.829 to 49.244 |
| lpflow_isobufsrc_1_tt_A_X_rise_transition_spatial_least | 1.205 | 1.294 | 0.931 | 0.705 to 1.705 |
| lpflow_isobufsrc_1_tt_A_X_rise_transition_spatial_mid | 7.129 | 7.749 | 0.920 | 5.941 to 8.911 |
| lpflow_isobufsrc_1_tt_SLEEP_X_fall_delay_spatial_greatest | 68.145 | 67.589 | 1.008 | 56.788 to 85.182 |
| lpflow_isobufsrc_1_tt_SLEEP_X_fall_delay_spatial_least | 1.185 | 1.190 | 0.996 | 0.685 to 1.685 |
| lpflow_isobufsrc_1_tt_SLEEP_X_fall_delay_spatial_mid | 7.562 | 7.499 | 1.008 | 6.302 to 9.453 |
| lpflow_isobufsrc_1_tt_SLEEP_X_fall_transition_spatial_greatest | 3.812 | 3.837 | 0.994 | 3.177 to 4.765 |
| lpflow_isobufsrc_1_tt_SLEEP_X_fall_transition_spatial_least | 0.903 | 0.909 | 0.994 | 0.403 to 1.403 |
| lpflow_isobufsrc_1_tt_SLEEP_X_fall_transition_spatial_mid | 0.765 | 0.960 | 0.797 | 0.265 to 1.265 |
| lpflow_isobufsrc_1_tt_SLEEP_X_rise_delay_spatial_greatest | 42.022 | 45.211 | 0.929 | 35.018 to 52.528 |
| lpflow_isobufsrc_1_tt_SLEEP_X_rise_delay_spatial_least | 1.586 | 1.720 | 0.922 | 1.086 to 2.086 |
| lpflow_isobufsrc_1_tt_SLEEP_X_rise_delay_spatial_mid | 7.269 | 7.889 | 0.921 | 6.057 to 9.086 |
| lpflow_isobufsrc_1_tt_SLEEP_X_rise_transition_spatial_greatest | 36.734 | 39.971 | 0.919 | 30.612 to 45.918 |
| lpflow_isobufsrc_1_tt_SLEEP_X_rise_transition_spatial_least | 1.207 | 1.303 | 0.926 | 0.707 to 1.707 |
| lpflow_isobufsrc_1_tt_SLEEP_X_rise_transition_spatial_mid | 7.138 | 7.749 | 0.921 | 5.949 to 8.923 |

Median ratio 0.981, least 0.797, greatest 1.082, over 48 rows.
