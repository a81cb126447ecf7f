# Block benches at the crossings

Each block's shortest bench was run once at the crossings of the specification's ranges by `make crossings` (doc/crossings.py), on the schematics (aac_detect too), outside CI. The script's output is pasted below as it printed. Crossings: slow_cold (ss, 1.62 V, -40 C, passives high), ff at 1.62 V and 85 C (passives low), ss at 1.98 V and -40 C (passives high), ss with passives low (1.62 V, -40 C) and ff with passives high (1.98 V, 85 C). The loop bench runs with a tank Q of 20.

Every block works at every crossing. The loop's phase margin at ss with low passives was 59.3 degrees with the first compensation, below the 60 degrees budgeted at slow_cold; it is 62.0 degrees since the zero resistor went to about 6.7 kohm (doc/failures.md). One figure is listed and not mended: the zero-swing offset RECT - REPS of detect_dc is -3.18 mV at ss with low passives, beyond the -3 mV of the drawn detector's own row, which is judged on the extracted block at tt, slow_cold and fast_hot only (-2.90 mV extracted at slow_cold). At zero swing REPS sits at 0.129 V there, so the setting sink copy XMSNK works at 0.13 V of drain voltage against 0.68 V on its diode XND in aac_bias. An operating point of detect_dc at this crossing gives 11.17 uA in XMSNK against 11.92 uA in XND and 11.96 uA in the source copy XMSRC, and the 0.8 uA left over flows into the replica's load and lifts REPS. In regulation the common mode is about 0.2 V higher, and the swing rows at slow_cold are met. Matching the drain voltages (a cascode on the sink copy, or a diode at REPS's level) would mend it, but it changes aac_detect's drawn array and the precharge senses sized on that diode, so it is listed here instead. The smallest amplifier gain, 23.4 dB at ff with 1.62 V, is at the lowest input of the swept range (0.3 V), which only slow_cold reaches; the loop bench's DC loop gain there is 50.5 dB.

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
| amp_gain_min_db | 43.75 | 23.39 | 45.03 | 43.75 | 30.28 |
| amp_offset_mv | -0.05627 | 0.2046 | -0.2847 | -0.05627 | 0.1628 |
| amp_out_max_v | 1.253 | 0.9444 | 1.307 | 1.253 | 0.9978 |
| amp_out_min_v | 0.03822 | 0.07638 | 0.03819 | 0.03822 | 0.07457 |
| amp_steer_min_v | 1.215 | 0.868 | 1.271 | 1.215 | 0.9253 |
| amp_ugf_mhz | 0.3771 | 0.4785 | 0.5867 | 0.4583 | 0.4211 |
| amp_slew_vus | 0.8159 | 0.9805 | 0.8249 | 0.9983 | 0.8135 |
| amp_pd_current_na | 0.00598 | 0.01269 | 0.008575 | 0.00598 | 0.01554 |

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
| precharge_ns | 117.4 | 99.81 | 99.29 | 88.63 | 137.6 |
| vtail_err_mv | 12 | 20.98 | 6.543 | 9.683 | 36.16 |
| iref_drop_mv | 409.2 | 608 | 408.6 | 440.1 | 565.2 |

### loop

| Figure | slow_cold | ff_1v62_85c | ss_1v98_m40c | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| crossover_mhz | 2.05 | 0.8969 | 2.111 | 2.352 | 0.7721 |
| phase_margin_deg | 69.63 | 79.9 | 68.87 | 62.02 | 83.39 |
| filter_corner_mhz | 12.89 | 16.82 | 13.2 | 19.29 | 11.59 |
| filter_lag_deg | 9.75 | 3.253 | 9.839 | 7.406 | 4.113 |
| env_gain | 13.8 | 7.582 | 13.82 | 13.72 | 7.481 |
| detector_slope | 0.2786 | 0.2666 | 0.2775 | 0.2767 | 0.272 |
