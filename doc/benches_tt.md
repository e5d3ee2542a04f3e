Block benches at tt (schematic), run through signoff sim and written by scripts/bench_table.py.

| Bench | Result | CPU s | Figures |
|---|---|---|---|
| bias_start | ran | 3.3 | settle_ivco_ua 9.87442e-07, settle_idiq_ua 1.00229e-06, settle_idiv1_ua 1.00229e-06, settle_idiv2_ua 1.00229e-06, settle_ic2c_ua 1.00229e-06, settle_ipump_ua 1.00229e-06, ivco_ua 50.137, idiq_ua 50.0801, idiv1_ua 50.0801, idiv2_ua 50.0801, ic2c_ua 50.0801, ipump_ua 50.0801, supply_ua 420.293, disabled_outputs_na 0.771251, start_from_en_ns 80.708, start_from_ramp_ns 982.291 |
| cml_div2_range | ran | 24.2 | first_rise 4.33436e-09, last_rise 7.20732e-09, rise1 4.31768e-09, fall1 4.55518e-09, rise2 4.79358e-09, divides_3500mhz 1, next_divides_3500mhz 1, swing_mv_3500mhz 478.06, next_swing_mv_3500mhz 820.9, divides_3840mhz 1, next_divides_3840mhz 1, swing_mv_3840mhz 461.341, next_swing_mv_3840mhz 794.134, duty_pct 49.7365, idd_ma 1.37988, power_mw 1.65586, divides_4200mhz 1, next_divides_4200mhz 1, swing_mv_4200mhz 441.863, next_swing_mv_4200mhz 766.191, least_amp_mv_3840mhz 106.875, least_amp_mv_4200mhz 90, fmin_ghz 2.5, fmax_ghz 7 |
| coil_q | ran | 1.3 | coil_q 11.0098, coil_l_nh 0.801464, coil_rp_ohm 429.312, coil_srf_hz 5.63088e+10 |
| div_iq_range | ran | 123.9 | first_rise 5.86067e-09, last_rise 6.80971e-09, rise_i1 5.79664e-09, rise_q1 5.86157e-09, fall_i1 5.91763e-09, rise_i2 6.05709e-09, rise_q2 6.12199e-09, fall_q1 5.98288e-09, rise_q3 6.12199e-09, divides_7000mhz 1, swing_mv_7000mhz 424.982, div_swing_mv_7000mhz 489.76, spacing_error_ps_7000mhz -0.128071, divides_7240mhz 1, swing_mv_7240mhz 417.571, div_swing_mv_7240mhz 478.334, spacing_error_ps_7240mhz -0.0392735, divides_7680mhz 1, swing_mv_7680mhz 403.209, div_swing_mv_7680mhz 457.34, spacing_error_ps_7680mhz 0.112333, duty_i_pct 50.2214, duty_q_pct 50.1021, idd_ma 9.07088, power_mw 10.8851, divides_8140mhz 1, swing_mv_8140mhz 386.329, div_swing_mv_8140mhz 433.922, spacing_error_ps_8140mhz 0.223439, divides_8400mhz 1, swing_mv_8400mhz 376.147, div_swing_mv_8400mhz 419.597, spacing_error_ps_8400mhz 0.26069, least_amp_mv_6500mhz 104.062, least_amp_mv_7240mhz 63.5937, least_amp_mv_7680mhz 57.8125, least_amp_mv_8140mhz 69.375, least_amp_mv_9500mhz 161.875, trim_step_i_pct -0.252123, trim_step_q_pct -0.235555, trim_range_i_pct -7.8158, free_running_ghz 4.2148, fmin_ghz 4, fmax_ghz 11 |
| duty_detector_settle | ran | 23.0 | settled 8.13229e-08, out_straight 9.53876e-08, out_swapped 1.2, average_straight_mv -15.6521, average_swapped_mv 15.6563, ripple_mv 0.29439, settle_ns 21.3229, decision_straight 0, decision_swapped 1, time_points 27204 |
| fb_chain | ran | 13.8 | t_rise 1.22273e-08, t_fall 1.27509e-08, t_next 1.32675e-08, t_start 9.36875e-09, t_stop 1.77021e-08, f_in_mhz_0 960, swing_v_0 0.3, division_0 0.25, duty_pct_0 49.9904, supply_ua_0 287.832, f_in_mhz_1 875, swing_v_1 0.3, division_1 0.25, duty_pct_1 50.0109, supply_ua_1 281.171, f_in_mhz_2 1050, swing_v_2 0.3, division_2 0.25, duty_pct_2 49.9906, supply_ua_2 294.634, f_in_mhz_3 960, swing_v_3 0.5, division_3 0.25, duty_pct_3 50.3413, supply_ua_3 281.757, time_points 8864 |
| lock_detector_pulse | ran | 44.4 | wide_end 5.03045e-07, wide_loop_end 1.2, wide_before 1.20002, wide_after 1.31302e-07, wide_up_150ps 0, wide_up_250ps 0, wide_up_350ps 1, wide_up_450ps 1, wide_dn_150ps 0, wide_dn_250ps 0, wide_dn_350ps 1, wide_dn_450ps 1, threshold_ps 274.996, wide_pfd_zero_error 0, phase_threshold_ps 340.625, wide_before_clear 1, wide_after_clear 0, idle_supply_ua 0.000695227, time_points 12148 |
| loop_behavioural | ran | 404.8 | time_points 56740 |
| monitor_threshold | ran | 59.0 | t_high 5.07609e-06, t_low 1.66108e-06, threshold_high_v 0.802925, threshold_low_v 0.403707, threshold_high_fraction 0.669104, threshold_low_fraction 0.336423, time_points 53654 |
| pfd_pulse | ran | 6.9 | up_ps_zero 383.865, dn_ps_zero 383.611, up_ps_lead50 424.772, dn_ps_lead50 372.569, up_ps_lag50 371.994, dn_ps_lag50 424.512, up_ps_lead200 575.389, dn_ps_lead200 372.878, q_to_qn_skew_on_ps 25.8183, q_to_qn_skew_off_ps 25.0631, up_delay_ps 216.042, supply_ua_zero 48.9077, time_points 4057 |
| phase_model_check | ran | 2.5 | fb_frequency_low 2.35801e+08, fb_frequency_mid 2.4e+08, fb_frequency_high 2.42937e+08, fb_error_low_ppm 5.54135e-06, fb_error_mid_ppm 4.8006e-07, fb_error_high_ppm -1.21458e-07, time_points 70008 |
| pump_compliance | ran | 5.1 | iup_code0_ua 196.537, iup_code1_ua 201.474, iup_code2_ua 209.416, iup_code3_ua 214.324, idn_code0_ua 194.209, idn_code1_ua 201.265, idn_code2_ua 204.141, idn_code3_ua 211.139, iup_ua 201.474, idn_ua 201.265, compliance_low_v 0.216318, compliance_high_v 0.980329, mismatch_pct_max 1.70803, hold_clamp_v 0.599808, hold_clamp_fraction 0.49984 |
| tspc_slow | ran | 2.5 | sample_first 1.19982, sample_second -2.17771e-05, held_high_v 1.19982, held_low_v -2.17771e-05, division 0.5, division_two_stages 0.249999, time_points 1113 |
| varactor_cv | ran | 1.7 | c_low_035_ff 39.9108, q_low_035 8.40682, c_mid_035_ff 73.5639, q_mid_035 12.0202, c_high_035_ff 78.6853, q_high_035 10.9317, c_low_mid_ff 29.3461, q_low_mid 7.87815, c_mid_mid_ff 48.7369, q_mid_mid 10.1881, c_high_mid_ff 73.0878, q_high_mid 9.32135, c_low_080_ff 28.7393, q_low_080 7.7697, c_mid_080_ff 41.891, q_mid_080 10.3689, c_high_080_ff 43.7857, q_high_080 5.79449 |
| vco_tuning | ran | 292.9 | f0_lo 7.22502, f0_mid 7.3339, f0_hi 7.42653, kvco0_lo 380.274, kvco0_hi 425.765, swing0 0.845592, f1_lo 7.31587, f1_mid 7.42807, f1_hi 7.523, kvco1_lo 391.997, kvco1_hi 436.073, swing1 0.86463, f2_lo 7.41006, f2_mid 7.52579, f2_hi 7.62321, kvco2_lo 403.201, kvco2_hi 447.828, swing2 0.884219, f3_lo 7.50756, f3_mid 7.62709, f3_hi 7.72713, kvco3_lo 415.668, kvco3_hi 460.872, swing3 0.904491, f4_lo 7.60773, f4_mid 7.73107, f4_hi 7.83389, kvco4_lo 428.865, kvco4_hi 473.806, swing4 0.924773, f5_lo 7.71273, f5_mid 7.84018, f5_hi 7.94586, kvco5_lo 442.724, kvco5_hi 488.029, swing5 0.946123, f6_lo 7.82208, f6_mid 7.95387, f6_hi 8.0627, kvco6_lo 456.54, kvco6_hi 504.261, swing6 0.967981, f7_lo 7.93568, f7_mid 8.07203, f7_hi 8.18423, kvco7_lo 472.964, kvco7_hi 521.787, swing7 0.990648, range_low_ghz 7.22502, range_high_ghz 8.18423, band_overlap_pct 107.494, reach_pct 92.1053, vlock_b3 0.69806, vlock_b4 0.504791 |
