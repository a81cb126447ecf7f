# Block benches at the crossings

Each block's shortest bench was run once at the crossings of the specification's ranges by `make crossings` (doc/crossings.py), on the schematics (aac_detect too), outside CI, at commit d570f57. The script's output is pasted below as it printed, from one run of the first five benches and one of notank (`python3 doc/crossings.py --benches notank`), which was added to the script afterwards. Crossings: slow_cold (ss, 1.62 V, -40 C, passives high), ff at 1.62 V and 85 C (passives low), ss at 1.98 V and -40 C (passives high), ss with passives low (1.62 V, -40 C) and ff with passives high (1.98 V, 85 C). The loop bench runs with a tank Q of 20.

Every block works at every crossing. The loop's phase margin at ss with low passives is 62.1 degrees, since the zero resistor of aac_amp went to about 12.9 kohm when VTAIL was given 1 pF of its own (59.4 degrees before that, doc/failures.md). One figure is listed and not mended: the zero-swing offset RECT - REPS of detect_dc is -3.13 mV at ss with low passives, beyond the -3 mV of the drawn detector's own row, which is judged on the extracted block at tt, slow_cold and fast_hot only (-2.86 mV extracted at slow_cold, CI, d570f57). At zero swing REPS sits at 0.128 V there, so the setting sink copy XMSNK works at 0.13 V of drain voltage against 0.68 V on its diode XND in aac_bias. An operating point of detect_dc at this crossing, taken before the resistor units were shortened, gave 11.17 uA in XMSNK against 11.92 uA in XND and 11.96 uA in the source copy XMSRC, and the 0.8 uA left over flows into the replica's load and lifts REPS. In regulation the common mode is about 0.2 V higher, and the swing rows at slow_cold are met. Matching the drain voltages (a cascode on the sink copy, or a diode at REPS's level) would mend it, but it changes aac_detect's drawn array and the precharge senses sized on that diode, so it is listed here instead. The smallest amplifier gain, 23.4 dB at ff with 1.62 V, is at the lowest input of the swept range (0.3 V), which only slow_cold reaches; the loop bench's DC loop gain there was 50.5 dB before this revision. notank runs with T1 open, the case that leaves the tank check the least margin, and READY stays low at every crossing.

### detect_dc

| Figure | slow_cold | ff_1v62_85c | ss_1v98_m40c | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| vcm_zero_v | 0.6615 | 1.061 | 1.022 | 0.6615 | 1.421 |
| reps_zero_v | 0.1346 | 0.5187 | 0.4047 | 0.1277 | 0.8274 |
| vdet_offset_mv | -2.715 | -0.04064 | -0.3875 | -3.133 | 0.2409 |
| setting_v | 0.1843 | 0.1851 | 0.1861 | 0.1847 | 0.1863 |
| park_v | 0.7567 | 0.7093 | 0.7562 | 0.7827 | 0.6761 |
| tail_at_park_ma | 0.2916 | 0.4437 | 0.2976 | 0.4202 | 0.3151 |
| vtail_q10_v | 0.8194 | 0.7505 | 0.8172 | 0.8194 | 0.7484 |

### amp_range

| Figure | slow_cold | ff_1v62_85c | ss_1v98_m40c | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| amp_gain_min_db | 43.75 | 23.39 | 45.03 | 43.75 | 30.28 |
| amp_offset_mv | -0.05615 | 0.2048 | -0.2846 | -0.05615 | 0.163 |
| amp_out_max_v | 1.253 | 0.9444 | 1.307 | 1.253 | 0.9978 |
| amp_out_min_v | 0.03822 | 0.07638 | 0.03819 | 0.03822 | 0.07457 |
| amp_steer_min_v | 1.215 | 0.868 | 1.271 | 1.215 | 0.9253 |
| amp_ugf_mhz | 0.4852 | 0.6091 | 0.7609 | 0.5837 | 0.543 |
| amp_slew_vus | 1.046 | 1.241 | 1.058 | 1.271 | 1.039 |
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
| precharge_ns | 126.1 | 114.4 | 112.7 | 96.6 | 140.4 |
| vtail_err_mv | 25.21 | 15.98 | 23.58 | 25.08 | 20.75 |
| iref_drop_mv | 408.9 | 607.5 | 408.3 | 439.9 | 564.6 |

### loop

| Figure | slow_cold | ff_1v62_85c | ss_1v98_m40c | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| crossover_mhz | 2.086 | 0.8897 | 2.145 | 2.353 | 0.7677 |
| phase_margin_deg | 68.37 | 80.18 | 67.68 | 62.07 | 83.39 |
| filter_corner_mhz | 12.94 | 16.86 | 13.22 | 19.37 | 11.62 |
| filter_lag_deg | 9.888 | 3.219 | 9.987 | 7.385 | 4.082 |
| env_gain | 13.64 | 7.497 | 13.62 | 13.54 | 7.429 |
| detector_slope | 0.2767 | 0.2665 | 0.276 | 0.2745 | 0.2714 |

### notank

| Figure | slow_cold | ff_1v62_85c | ss_1v98_m40c | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| comp_high | 1 | 0 | 1 | 1 | 1 |
| ct_end_v | 0.4149 | 1.074 | 0.4115 | 0.58 | 1.32 |
| ready_high | 0 | 0 | 0 | 0 | 0 |
| t1_end_v | 1.62 | 1.62 | 1.98 | 1.62 | 1.98 |
| t2_end_v | 0.4149 | 1.074 | 0.4115 | 0.58 | 1.32 |
| tok_end_v | 1.505e-06 | 2.26e-07 | -3.756e-07 | 4.107e-07 | 2.119e-07 |
