# Block benches at the crossings

Each block's shortest bench was run once at the crossings of the specification's ranges by `make crossings` (doc/crossings.py), on the schematics (aac_detect too), outside CI. The script's output is pasted below as it printed. Crossings: slow_cold (ss, 1.62 V, -40 C, passives high), ff at 1.62 V and 85 C (passives low), ss at 1.98 V and -40 C (passives high), ss with passives low (1.62 V, -40 C) and ff with passives high (1.98 V, 85 C). The loop bench runs with a tank Q of 20.

Every block works at every crossing. Two figures miss a budget there: the loop's phase margin is 59.3 degrees at ss with passives low against the 60 degrees budgeted at slow_cold (no row holds it at this crossing), and the zero-swing offset of detect_dc is -3.18 mV there, beyond the -3 mV of the drawn detector's own row (that row is judged on the extracted block at the three sign-off corners only). Both are listed here and not yet mended. In amp_range the figures marked none were not printed by the bench at any crossing, so its gain and output range were not checked there.

### detect_dc

| Figure | slow_cold | ff_1v62_85c | ss_1v98_m40c | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| vcm_zero_v | 0.6615 | 1.061 | 1.022 | 0.6615 | 1.421 |
| reps_zero_v | 0.1352 | 0.5198 | 0.4054 | 0.1284 | 0.8285 |
| vdet_offset_mv | -2.755 | -0.03919 | -0.3937 | -3.175 | 0.2473 |
| setting_v | 0.1888 | 0.1896 | 0.1907 | 0.1892 | 0.1909 |
| park_v | 0.7567 | 0.7093 | 0.7562 | 0.7827 | 0.6761 |
| tail_at_park_ma | 0.2916 | 0.4437 | 0.2976 | 0.4202 | 0.3151 |
| vtail_q10_v | 0.8194 | 0.7505 | 0.8172 | 0.8194 | 0.7484 |

### amp_range

| Figure | slow_cold | ff_1v62_85c | ss_1v98_m40c | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| amp_gain_min_db | none | none | none | none | none |
| amp_offset_mv | 0.1484 | 0.788 | -0.1239 | 0.1484 | 0.7114 |
| amp_out_max_v | none | none | none | none | none |
| amp_out_min_v | none | none | none | none | none |
| amp_steer_min_v | none | none | none | none | none |
| amp_ugf_mhz | 0.3771 | 0.4791 | 0.5848 | 0.459 | 0.4209 |
| amp_slew_vus | 0.8174 | 0.9869 | 0.8264 | 1.001 | 0.8182 |
| amp_pd_current_na | 0.00598 | 0.01269 | 0.008572 | 0.00598 | 0.01555 |

### cmp_hyst

| Figure | slow_cold | ff_1v62_85c | ss_1v98_m40c | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| cmp_hyst_mv | 6.862 | 7.864 | 6.557 | 6.838 | 7.714 |
| cmp_hyst_low_mv | 6.321 | 5.928 | 6.136 | 6.306 | 6.603 |
| cmp_hyst_top_mv | 7.371 | 8.038 | 7.46 | 7.348 | 8.191 |
| cmp_offset_mv | -0.1345 | -0.1335 | -0.1061 | -0.1282 | -0.1211 |
| cmp_delay_ns | 123.5 | 136.1 | 114.4 | 119.6 | 136.5 |
| cmp_pd_current_na | 0.01057 | 0.02314 | 0.01607 | 0.01057 | 0.02957 |
| cmp_release_ns | 65.22 | 54.01 | 65.52 | 65.22 | 55.53 |

### precharge

| Figure | slow_cold | ff_1v62_85c | ss_1v98_m40c | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| precharge_ns | 113.7 | 100 | 105.6 | 88.51 | 132 |
| vtail_err_mv | 21.73 | 1.478 | 30.81 | 13.69 | 0.9631 |
| iref_drop_mv | 409.3 | 608.3 | 408.6 | 440.2 | 565.4 |

### loop

| Figure | slow_cold | ff_1v62_85c | ss_1v98_m40c | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| crossover_mhz | 1.976 | 0.8935 | 2.028 | 2.33 | 0.7663 |
| phase_margin_deg | 63.94 | 78.92 | 63.31 | 59.28 | 80.79 |
| filter_pole_mhz | none | none | none | none | none |
| env_gain | 13.8 | 7.565 | 13.78 | 13.72 | 7.457 |
| detector_slope | 0.2784 | 0.2661 | 0.2775 | 0.2766 | 0.2723 |
