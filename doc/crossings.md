# Crossings

Written by `make crossings` (benches/crossings.py), which ran each bench below once, outside sign-off.
In the channel benches the CSA is its extracted layout (capacitance only) and the other blocks are
schematics, as in the sign-off runs; the leaf benches run on the schematics. Nothing here gates CI.
A failed run is listed with its reason.

| Crossing | Process | Passives | Temperature | Supply | Why |
|---|---|---|---|---|---|
| ss_1v98_0c | ss | high | 0 C | 1.98 V | slow and cold at high supply |
| ff_1v62_70c | ff | low | 70 C | 1.62 V | CSA and shaper headroom: fast and hot at low supply |
| ss_1v62_70c | ss | high | 70 C | 1.62 V | noise: slow and hot |
| tt_passives_high | tt | high | 27 C | 1.8 V | passives against transistors |
| tt_passives_low | tt | low | 27 C | 1.8 V | passives against transistors |
| ss_passives_low | ss | low | 0 C | 1.62 V | passives against transistors |
| ff_passives_high | ff | high | 70 C | 1.98 V | passives against transistors |

| Run | Figures |
|---|---|
| block ss_1v98_0c csa_reset | vdsat_follower_source = 0.087914, gm_input_ms = 2.556, id_input_ua = -245.11, fold_v = 0.56335, core_v = 1.0309, level_shift_v = 0.34503, fg_v = 0.66871, irst_na = 2.2701, vrep_v = 0.67533, in_v = 1.222, csa_v = 1.376, vg_v = 0.67473, vref_v = 1.2228, csa_pk = 1.4267, csa_pk20 = 1.4784, csa_base20 = 1.376, icsa = -0.00028222, irst = -1.278e-06, ibias = -3.8461e-05, t1 = 9.0145e-06, t2 = 1.4568e-05, vsd_mf_mv = 153.95, csa_step_mv = 50.716, csa_step_err_pct = -23.735, tau_f_us = 5.5535, i_csa_ua = 282.22, i_reset_ua = 1.278, i_bias_ua = 38.461, csa_step20_mv = 102.37, follower_margin20_mv = 413.7 |
| block ss_1v98_0c csa_loop | t_lf_db = 58.367, f_cross = 7.5687e+06, ph_cross = -115.98, loop_gain_10k_db = 58.367, crossover_mhz = 7.5687, csa_pm_deg = 64.017 |
| block ss_1v98_0c csa_start | vg_end = 0.67476, csa_end = 1.3755, vref_end = 1.2228, t_vg = 0.00043488, t_csa = 0.00079712, t_vref = 0.00042416, csa_pk = 1.427, vg_settle_us = 424.88, csa_settle_us = 787.12, vref_settle_us = 414.16, csa_step_1ms_mv = 51.561 |
| block ss_1v98_0c shaper | rest = 1.4576, idd = -8.4326e-05, csa0 = 1.6236, vdsat6 = 0.13247, mina = 1.2615, minb = 1.0749, tpk = 3.071e-06, tstep = 2.0335e-06, endb = 1.46, out_rest_v = 1.4576, amp_ua = 84.326, peak10_mv = 196.1, peak20_mv = 382.77, gain_mv_fc = 19.61, lin20_pct = -2.4044, peaking_us = 1.0375, return20_mv = 2.308, margin20_mv = 942.4, noise_uv = 161.43, noise_e = 51.385 |
| block ss_1v98_0c shaper_loop | out_dc = 1.46, inn_dc = 1.5035, iamp = 8.4326e-05, gm1 = 0.00058642, gm5 = 0.00044678, fc = 3.867e+06, phc = -87.956, t0 = 72.567, shaper_pm_deg = 92.044, shaper_fc_mhz = 3.867, shaper_t0_db = 72.567 |
| block ss_1v98_0c inj | op_plate = 1.2, op_cm = 1.2, op_mid = 1.2, op_a1 = 1.2, op_a2 = 1.2, op_a3 = 1.2, op_a4 = 1.2, op_a5 = 1.2, op_a6 = 1.2, op_a7 = 1.2, op_a8 = 1.2, op_a9 = 1.2, op_b1 = 1.2, op_b2 = 1.2, op_sw = 1.98, op_nx = 2.0704e-12, op_swb = 2.144e-08, op_spread_mv = 6.4614e-05, qstep = 2.2793e-14, qheld = 2.2838e-14, qend = -2.1247e-17, rest = 1.2, step = 0.88204, kicked = 0.88216, tret = 0.00098332, tret1 = 0.00072461, inj_q_fc = 22.793, inj_settle_pct = 0.19576, return_q_fc = -22.859, fall_kick_fc = 0.0071895, return_1pct_ms = 0.65461, return_ms = 0.91332 |
| block ff_1v62_70c csa_reset | vdsat_follower_source = 0.11785, gm_input_ms = 2.1193, id_input_ua = -250.13, fold_v = 0.48762, core_v = 0.94653, level_shift_v = 0.30515, fg_v = 0.8179, irst_na = 2.7083, vrep_v = 0.78333, in_v = 1.1224, csa_v = 1.2517, vg_v = 0.77737, vref_v = 1.1258, csa_pk = 1.3181, csa_pk20 = 1.3846, csa_base20 = 1.2517, icsa = -0.00028822, irst = -1.4371e-06, ibias = -3.9149e-05, t1 = 7.6796e-06, t2 = 1.1854e-05, vsd_mf_mv = 129.25, csa_step_mv = 66.379, csa_step_err_pct = -0.18196, tau_f_us = 4.1749, i_csa_ua = 288.22, i_reset_ua = 1.4371, i_bias_ua = 39.149, csa_step20_mv = 132.87, follower_margin20_mv = 117.6 |
| block ff_1v62_70c csa_loop | t_lf_db = 48.536, f_cross = 5.4075e+06, ph_cross = -113.79, loop_gain_10k_db = 48.536, crossover_mhz = 5.4075, csa_pm_deg = 66.21 |
| block ff_1v62_70c csa_start | vg_end = 0.7774, csa_end = 1.2515, vref_end = 1.1258, t_vg = 0.00031796, t_csa = 0.00073941, t_vref = 0.00030963, csa_pk = 1.3188, vg_settle_us = 307.96, csa_settle_us = 729.41, vref_settle_us = 299.63, csa_step_1ms_mv = 67.304 |
| block ff_1v62_70c shaper | rest = 0.96381, idd = -7.2992e-05, csa0 = 1.1193, vdsat6 = 0.15232, mina = 0.76444, minb = 0.55727, tpk = 2.801e-06, tstep = 2.0334e-06, endb = 0.96256, out_rest_v = 0.96381, amp_ua = 72.992, peak10_mv = 199.37, peak20_mv = 406.54, gain_mv_fc = 19.937, lin20_pct = 1.9576, peaking_us = 0.7676, return20_mv = -1.2489, margin20_mv = 404.95, noise_uv = 204.63, noise_e = 64.071 |
| block ff_1v62_70c shaper_loop | out_dc = 0.96532, inn_dc = 1.0005, iamp = 7.2992e-05, gm1 = 0.00042438, gm5 = 0.00033004, fc = 2.7899e+06, phc = -92.525, t0 = 67.811, shaper_pm_deg = 87.475, shaper_fc_mhz = 2.7899, shaper_t0_db = 67.811 |
| block ff_1v62_70c inj | op_plate = 1.2, op_cm = 1.2, op_mid = 1.2, op_a1 = 1.2, op_a2 = 1.2, op_a3 = 1.2, op_a4 = 1.2, op_a5 = 1.2, op_a6 = 1.2, op_a7 = 1.2, op_a8 = 1.2, op_a9 = 1.2, op_b1 = 1.2, op_b2 = 1.2, op_sw = 1.62, op_nx = 1.5123e-08, op_swb = 3.2515e-06, op_spread_mv = 0.027634, qstep = 1.7324e-14, qheld = 1.7351e-14, qend = -2.5423e-17, rest = 1.2, step = 0.88204, kicked = 0.88217, tret = 0.0005997, tret1 = 0.00044697, inj_q_fc = 17.324, inj_settle_pct = 0.15828, return_q_fc = -17.377, fall_kick_fc = 0.0081518, return_1pct_ms = 0.37697, return_ms = 0.5297 |
| block ss_1v62_70c csa_reset | vdsat_follower_source = 0.1064, gm_input_ms = 2.2089, id_input_ua = -244.44, fold_v = 0.58437, core_v = 0.77217, level_shift_v = 0.3722, fg_v = 0.54712, irst_na = 2.2804, vrep_v = 0.63072, in_v = 0.96161, csa_v = 1.1444, vg_v = 0.63004, vref_v = 0.96781, csa_pk = 1.1952, csa_pk20 = 1.2469, csa_base20 = 1.1444, icsa = -0.00028147, irst = -1.2479e-06, ibias = -3.8269e-05, t1 = 9.2333e-06, t2 = 1.501e-05, vsd_mf_mv = 182.76, csa_step_mv = 50.804, csa_step_err_pct = -23.603, tau_f_us = 5.7766, i_csa_ua = 281.47, i_reset_ua = 1.2479, i_bias_ua = 38.269, csa_step20_mv = 102.5, follower_margin20_mv = 266.66 |
| block ss_1v62_70c csa_loop | t_lf_db = 49, f_cross = 6.1986e+06, ph_cross = -116.33, loop_gain_10k_db = 49, crossover_mhz = 6.1986, csa_pm_deg = 63.675 |
| block ss_1v62_70c csa_start | vg_end = 0.63007, csa_end = 1.1441, vref_end = 0.96782, t_vg = 0.00042122, t_csa = 0.00074501, t_vref = 0.00040397, csa_pk = 1.1948, vg_settle_us = 411.22, csa_settle_us = 735.01, vref_settle_us = 393.97, csa_step_1ms_mv = 50.681 |
| block ss_1v62_70c shaper | rest = 0.95232, idd = -7.9388e-05, csa0 = 1.1195, vdsat6 = 0.15963, mina = 0.75713, minb = 0.57184, tpk = 3.141e-06, tstep = 2.0334e-06, endb = 0.95504, out_rest_v = 0.95232, amp_ua = 79.388, peak10_mv = 195.19, peak20_mv = 380.48, gain_mv_fc = 19.519, lin20_pct = -2.5368, peaking_us = 1.1076, return20_mv = 2.7191, margin20_mv = 412.21, noise_uv = 181.17, noise_e = 57.938 |
| block ss_1v62_70c shaper_loop | out_dc = 0.95442, inn_dc = 0.99991, iamp = 7.9388e-05, gm1 = 0.00045614, gm5 = 0.00036958, fc = 2.9411e+06, phc = -90.025, t0 = 71.703, shaper_pm_deg = 89.975, shaper_fc_mhz = 2.9411, shaper_t0_db = 71.703 |
| block ss_1v62_70c inj | op_plate = 1.2, op_cm = 1.2, op_mid = 1.2, op_a1 = 1.2, op_a2 = 1.2, op_a3 = 1.2, op_a4 = 1.2, op_a5 = 1.2, op_a6 = 1.2, op_a7 = 1.2, op_a8 = 1.2, op_a9 = 1.2, op_b1 = 1.2, op_b2 = 1.2, op_sw = 1.62, op_nx = 4.5451e-10, op_swb = 7.8901e-08, op_spread_mv = 0.00017479, qstep = 2.2792e-14, qheld = 2.2835e-14, qend = -3.0456e-17, rest = 1.2, step = 0.88205, kicked = 0.88219, tret = 0.00092012, tret1 = 0.0006727, inj_q_fc = 22.792, inj_settle_pct = 0.19055, return_q_fc = -22.866, fall_kick_fc = 0.0093218, return_1pct_ms = 0.6027, return_ms = 0.85012 |
| block tt_passives_high csa_reset | vdsat_follower_source = 0.10011, gm_input_ms = 2.349, id_input_ua = -246.88, fold_v = 0.59378, core_v = 0.95012, level_shift_v = 0.36329, fg_v = 0.73191, irst_na = 2.5019, vrep_v = 0.70733, in_v = 1.1607, csa_v = 1.3134, vg_v = 0.70507, vref_v = 1.1641, csa_pk = 1.364, csa_pk20 = 1.4154, csa_base20 = 1.3135, icsa = -0.00028442, irst = -1.3412e-06, ibias = -3.8661e-05, t1 = 8.6745e-06, t2 = 1.4046e-05, vsd_mf_mv = 152.73, csa_step_mv = 50.566, csa_step_err_pct = -23.961, tau_f_us = 5.3712, i_csa_ua = 284.42, i_reset_ua = 1.3412, i_bias_ua = 38.661, csa_step20_mv = 101.91, follower_margin20_mv = 284.52 |
| block tt_passives_high csa_loop | t_lf_db = 56.272, f_cross = 6.8583e+06, ph_cross = -114.94, loop_gain_10k_db = 56.272, crossover_mhz = 6.8583, csa_pm_deg = 65.061 |
| block tt_passives_high csa_start | vg_end = 0.70508, csa_end = 1.313, vref_end = 1.1642, t_vg = 0.00045011, t_csa = 0.00078584, t_vref = 0.00043581, csa_pk = 1.364, vg_settle_us = 440.11, csa_settle_us = 775.84, vref_settle_us = 425.81, csa_step_1ms_mv = 51.062 |
| block tt_passives_high shaper | rest = 1.2046, idd = -7.8282e-05, csa0 = 1.3714, vdsat6 = 0.13961, mina = 1.0093, minb = 0.824, tpk = 3.111e-06, tstep = 2.0335e-06, endb = 1.207, out_rest_v = 1.2046, amp_ua = 78.282, peak10_mv = 195.34, peak20_mv = 380.59, gain_mv_fc = 19.534, lin20_pct = -2.5815, peaking_us = 1.0775, return20_mv = 2.439, margin20_mv = 684.39, noise_uv = 169.45, noise_e = 54.15 |
| block tt_passives_high shaper_loop | out_dc = 1.2067, inn_dc = 1.2517, iamp = 7.8282e-05, gm1 = 0.00050808, gm5 = 0.00038707, fc = 3.3072e+06, phc = -90.405, t0 = 71.993, shaper_pm_deg = 89.595, shaper_fc_mhz = 3.3072, shaper_t0_db = 71.993 |
| block tt_passives_high inj | op_plate = 1.2, op_cm = 1.2, op_mid = 1.2, op_a1 = 1.2, op_a2 = 1.2, op_a3 = 1.2, op_a4 = 1.2, op_a5 = 1.2, op_a6 = 1.2, op_a7 = 1.2, op_a8 = 1.2, op_a9 = 1.2, op_b1 = 1.2, op_b2 = 1.2, op_sw = 1.8, op_nx = 1.923e-10, op_swb = 3.7669e-08, op_spread_mv = 0.00014093, qstep = 2.28e-14, qheld = 2.2839e-14, qend = -1.9585e-17, rest = 1.2, step = 0.88204, kicked = 0.88216, tret = 0.00086204, tret1 = 0.00063865, inj_q_fc = 22.8, inj_settle_pct = 0.17017, return_q_fc = -22.859, fall_kick_fc = 0.0075417, return_1pct_ms = 0.56865, return_ms = 0.79204 |
| block tt_passives_low csa_reset | vdsat_follower_source = 0.10044, gm_input_ms = 2.3496, id_input_ua = -247.13, fold_v = 0.4564, core_v = 1.0298, level_shift_v = 0.28281, fg_v = 0.73031, irst_na = 2.5019, vrep_v = 0.7063, in_v = 1.1623, csa_v = 1.3126, vg_v = 0.70408, vref_v = 1.1633, csa_pk = 1.3796, csa_pk20 = 1.4477, csa_base20 = 1.3126, icsa = -0.0002845, irst = -1.35e-06, ibias = -3.8842e-05, t1 = 7.4736e-06, t2 = 1.1491e-05, vsd_mf_mv = 150.28, csa_step_mv = 66.954, csa_step_err_pct = 0.68271, tau_f_us = 4.0175, i_csa_ua = 284.5, i_reset_ua = 1.35, i_bias_ua = 38.842, csa_step20_mv = 135.08, follower_margin20_mv = 251.87 |
| block tt_passives_low csa_loop | t_lf_db = 52.443, f_cross = 6.1329e+06, ph_cross = -115.1, loop_gain_10k_db = 52.443, crossover_mhz = 6.1329, csa_pm_deg = 64.899 |
| block tt_passives_low csa_start | vg_end = 0.70409, csa_end = 1.3126, vref_end = 1.1633, t_vg = 0.00029636, t_csa = 0.0006573, t_vref = 0.00029474, csa_pk = 1.3795, vg_settle_us = 286.36, csa_settle_us = 647.3, vref_settle_us = 284.74, csa_step_1ms_mv = 66.876 |
| block tt_passives_low shaper | rest = 1.2164, idd = -7.8305e-05, csa0 = 1.3714, vdsat6 = 0.13961, mina = 1.0161, minb = 0.80798, tpk = 2.746e-06, tstep = 2.0335e-06, endb = 1.2153, out_rest_v = 1.2164, amp_ua = 78.305, peak10_mv = 200.34, peak20_mv = 408.42, gain_mv_fc = 20.034, lin20_pct = 1.9332, peaking_us = 0.71253, return20_mv = -1.144, margin20_mv = 668.38, noise_uv = 191.53, noise_e = 59.676 |
| block tt_passives_low shaper_loop | out_dc = 1.218, inn_dc = 1.2517, iamp = 7.8305e-05, gm1 = 0.00050808, gm5 = 0.00038726, fc = 3.5094e+06, phc = -94.046, t0 = 71.998, shaper_pm_deg = 85.954, shaper_fc_mhz = 3.5094, shaper_t0_db = 71.998 |
| block tt_passives_low inj | op_plate = 1.2, op_cm = 1.2, op_mid = 1.2, op_a1 = 1.2, op_a2 = 1.2, op_a3 = 1.2, op_a4 = 1.2, op_a5 = 1.2, op_a6 = 1.2, op_a7 = 1.2, op_a8 = 1.2, op_a9 = 1.2, op_b1 = 1.2, op_b2 = 1.2, op_sw = 1.8, op_nx = 1.923e-10, op_swb = 3.7669e-08, op_spread_mv = 0.00014093, qstep = 1.7326e-14, qheld = 1.7354e-14, qend = -1.6426e-17, rest = 1.2, step = 0.88203, kicked = 0.88217, tret = 0.00071399, tret1 = 0.00053264, inj_q_fc = 17.326, inj_settle_pct = 0.16397, return_q_fc = -17.371, fall_kick_fc = 0.0086676, return_1pct_ms = 0.46264, return_ms = 0.64399 |
| block ss_passives_low csa_reset | vdsat_follower_source = 0.086994, gm_input_ms = 2.4993, id_input_ua = -236.79, fold_v = 0.42004, core_v = 0.75938, level_shift_v = 0.27452, fg_v = 0.32475, irst_na = 2.2092, vrep_v = 0.32727, in_v = 0.86257, csa_v = 1.0339, vg_v = 0.33627, vref_v = 0.86535, csa_pk = 1.101, csa_pk20 = 1.1699, csa_base20 = 1.0339, icsa = -0.00027255, irst = -1.2467e-06, ibias = -3.7635e-05, t1 = 7.7898e-06, t2 = 1.1959e-05, vsd_mf_mv = 171.33, csa_step_mv = 67.11, csa_step_err_pct = 0.91729, tau_f_us = 4.1692, i_csa_ua = 272.55, i_reset_ua = 1.2467, i_bias_ua = 37.635, csa_step20_mv = 135.98, follower_margin20_mv = 363.12 |
| block ss_passives_low csa_loop | t_lf_db = 50.292, f_cross = 6.4421e+06, ph_cross = -116.28, loop_gain_10k_db = 50.292, crossover_mhz = 6.4421, csa_pm_deg = 63.716 |
| block ss_passives_low csa_start | vg_end = 0.33627, csa_end = 1.0338, vref_end = 0.86536, t_vg = 0.00039181, t_csa = 0.00068914, t_vref = 0.00025645, csa_pk = 1.1015, vg_settle_us = 381.81, csa_settle_us = 679.14, vref_settle_us = 246.45, csa_step_1ms_mv = 67.668 |
| block ss_passives_low shaper | rest = 0.9651, idd = -8.1364e-05, csa0 = 1.1197, vdsat6 = 0.13248, mina = 0.76481, minb = 0.55732, tpk = 2.716e-06, tstep = 2.0335e-06, endb = 0.9639, out_rest_v = 0.9651, amp_ua = 81.365, peak10_mv = 200.3, peak20_mv = 407.78, gain_mv_fc = 20.03, lin20_pct = 1.7936, peaking_us = 0.68248, return20_mv = -1.2024, margin20_mv = 424.85, noise_uv = 181.87, noise_e = 56.679 |
| block ss_passives_low shaper_loop | out_dc = 0.96691, inn_dc = 0.99952, iamp = 8.1364e-05, gm1 = 0.00055544, gm5 = 0.00043723, fc = 3.8016e+06, phc = -92.702, t0 = 72.931, shaper_pm_deg = 87.298, shaper_fc_mhz = 3.8016, shaper_t0_db = 72.931 |
| block ss_passives_low inj | op_plate = 1.2, op_cm = 1.2, op_mid = 1.2, op_a1 = 1.2, op_a2 = 1.2, op_a3 = 1.2, op_a4 = 1.2, op_a5 = 1.2, op_a6 = 1.2, op_a7 = 1.2, op_a8 = 1.2, op_a9 = 1.2, op_b1 = 1.2, op_b2 = 1.2, op_sw = 1.62, op_nx = 1.8486e-12, op_swb = 6.747e-09, op_spread_mv = 0.00011077, qstep = 1.732e-14, qheld = 1.7353e-14, qend = -1.8363e-17, rest = 1.2, step = 0.88204, kicked = 0.88216, tret = 0.00081439, tret1 = 0.00060429, inj_q_fc = 17.32, inj_settle_pct = 0.18908, return_q_fc = -17.371, fall_kick_fc = 0.0079694, return_1pct_ms = 0.53429, return_ms = 0.74439 |
| block ff_passives_high csa_reset | vdsat_follower_source = 0.11883, gm_input_ms = 2.1611, id_input_ua = -257.74, fold_v = 0.65285, core_v = 1.2109, level_shift_v = 0.3865, fg_v = 1.1654, irst_na = 2.7698, vrep_v = 1.1334, in_v = 1.4814, csa_v = 1.5974, vg_v = 1.1196, vref_v = 1.4832, csa_pk = 1.6478, csa_pk20 = 1.6987, csa_base20 = 1.5974, icsa = -0.00029706, irst = -1.4818e-06, ibias = -3.9865e-05, t1 = 8.9011e-06, t2 = 1.4452e-05, vsd_mf_mv = 116, csa_step_mv = 50.427, csa_step_err_pct = -24.17, tau_f_us = 5.5508, i_csa_ua = 297.06, i_reset_ua = 1.4818, i_bias_ua = 39.865, csa_step20_mv = 101.28, follower_margin20_mv = 162.47 |
| block ff_passives_high csa_loop | t_lf_db = 54.969, f_cross = 6.2155e+06, ph_cross = -114, loop_gain_10k_db = 54.969, crossover_mhz = 6.2154, csa_pm_deg = 65.998 |
| block ff_passives_high csa_start | vg_end = 1.1196, csa_end = 1.5965, vref_end = 1.4832, t_vg = 0.00050191, t_csa = 0.00084821, t_vref = 0.00049198, csa_pk = 1.6471, vg_settle_us = 491.91, csa_settle_us = 838.21, vref_settle_us = 481.98, csa_step_1ms_mv = 50.617 |
| block ff_passives_high shaper | rest = 1.4555, idd = -7.5344e-05, csa0 = 1.6233, vdsat6 = 0.15232, mina = 1.2611, minb = 1.0774, tpk = 3.176e-06, tstep = 2.0334e-06, endb = 1.4584, out_rest_v = 1.4555, amp_ua = 75.344, peak10_mv = 194.46, peak20_mv = 378.11, gain_mv_fc = 19.446, lin20_pct = -2.7772, peaking_us = 1.1426, return20_mv = 2.852, margin20_mv = 925.12, noise_uv = 180.95, noise_e = 58.086 |
| block ff_passives_high shaper_loop | out_dc = 1.4575, inn_dc = 1.5044, iamp = 7.5344e-05, gm1 = 0.00044849, gm5 = 0.00033641, fc = 2.8504e+06, phc = -91.737, t0 = 67.474, shaper_pm_deg = 88.263, shaper_fc_mhz = 2.8504, shaper_t0_db = 67.475 |
| block ff_passives_high inj | op_plate = 1.2, op_cm = 1.2, op_mid = 1.2, op_a1 = 1.2, op_a2 = 1.2, op_a3 = 1.2, op_a4 = 1.2, op_a5 = 1.2, op_a6 = 1.2, op_a7 = 1.2, op_a8 = 1.2, op_a9 = 1.2, op_b1 = 1.2, op_b2 = 1.2, op_sw = 1.98, op_nx = 1.7002e-08, op_swb = 3.9922e-06, op_spread_mv = 5.3404e-06, qstep = 2.2799e-14, qheld = 2.2839e-14, qend = -2.4884e-17, rest = 1.2, step = 0.88204, kicked = 0.88221, tret = 0.00072284, tret1 = 0.00053447, inj_q_fc = 22.799, inj_settle_pct = 0.17259, return_q_fc = -22.863, fall_kick_fc = 0.010674, return_1pct_ms = 0.46447, return_ms = 0.65284 |
| channel ss_1v98_0c chain | peak_mv = 175.13, inj_peak_mv = 199.57, return_edge_pct = 0.568, inj_repeat_pct = -0.039 |
| channel ss_1v98_0c noise | code = 4, peaking_code = 0, gain_mv_fc = 19.973, peaking_us = 0.9532, tau_f_us = 5.096, enc_e = 156.29, enc_full_shot_e = 174.96 |
| channel ss_1v98_0c linearity | code = 4, peaking_code = 0, out_margin_mv_cal = 649.9, headroom_least_mv = 115.9, inl_pct = 0.2258 |
| channel ff_1v62_70c chain | peak_mv = 220.87, inj_peak_mv = 190.84, return_edge_pct = 0.59, inj_repeat_pct = -0.006 |
| channel ff_1v62_70c noise | code = 11, peaking_code = 3, gain_mv_fc = 20.181, peaking_us = 1.0322, tau_f_us = 4.7575, enc_e = 178.73, enc_full_shot_e = 196.99 |
| channel ff_1v62_70c linearity | code = 11, peaking_code = 3, out_margin_mv_cal = 527.2, headroom_least_mv = 69.8, inl_pct = 0.1852 |
| channel ss_1v62_70c chain | peak_mv = 173.07, inj_peak_mv = 197.3, return_edge_pct = 0.643, inj_repeat_pct = -0.037 |
| channel ss_1v62_70c noise | code = 4, peaking_code = 0, gain_mv_fc = 19.665, peaking_us = 1.0355, tau_f_us = 5.3329, enc_e = 173.08, enc_full_shot_e = 189.72 |
| channel ss_1v62_70c linearity | code = 4, peaking_code = 0, out_margin_mv_cal = 371.4, headroom_least_mv = 95.5, inl_pct = 0.2973 |
| channel tt_passives_high chain | peak_mv = 174.4, inj_peak_mv = 198.83, return_edge_pct = 0.672, inj_repeat_pct = -0.019 |
| channel tt_passives_high noise | code = 4, peaking_code = 0, gain_mv_fc = 19.873, peaking_us = 1.0001, tau_f_us = 4.9569, enc_e = 165.38, enc_full_shot_e = 182.37 |
| channel tt_passives_high linearity | code = 4, peaking_code = 0, out_margin_mv_cal = 584.4, headroom_least_mv = 126.4, inl_pct = 0.2352 |
| channel tt_passives_low chain | peak_mv = 223.74, inj_peak_mv = 193.3, return_edge_pct = 0.468, inj_repeat_pct = -0.014 |
| channel tt_passives_low noise | code = 12, peaking_code = 3, gain_mv_fc = 19.764, peaking_us = 0.9684, tau_f_us = 4.6674, enc_e = 167.1, enc_full_shot_e = 186.11 |
| channel tt_passives_low linearity | code = 12, peaking_code = 3, out_margin_mv_cal = 587.8, headroom_least_mv = 67.2, inl_pct = 0.218 |
| channel ss_passives_low chain | peak_mv = 223.6, inj_peak_mv = 193.07, return_edge_pct = 0.395, inj_repeat_pct = -0.019 |
| channel ss_passives_low noise | code = 12, peaking_code = 3, gain_mv_fc = 19.775, peaking_us = 0.9415, tau_f_us = 4.8032, enc_e = 158.41, enc_full_shot_e = 178.7 |
| channel ss_passives_low linearity | code = 12, peaking_code = 3, out_margin_mv_cal = 299.2, headroom_least_mv = 58.8, inl_pct = 0.2813 |
| channel ff_passives_high chain | peak_mv = 173.24, inj_peak_mv = 197.51, return_edge_pct = 0.841, inj_repeat_pct = -0.015 |
| channel ff_passives_high noise | code = 4, peaking_code = 0, gain_mv_fc = 19.747, peaking_us = 1.0554, tau_f_us = 5.155, enc_e = 176.81, enc_full_shot_e = 192.81 |
| channel ff_passives_high linearity | code = 4, peaking_code = 0, out_margin_mv_cal = 891.3, headroom_least_mv = 120.3, inl_pct = 0.1971 |
| reset chain | peak_mv@ss_cold_rcode0 = 173.88, inj_peak_mv@ss_cold_rcode0 = 198.21, return_edge_pct@ss_cold_rcode0 = 0.576, inj_repeat_pct@ss_cold_rcode0 = -0.044, peak_mv@ss_cold_rcode7 = 173.56, inj_peak_mv@ss_cold_rcode7 = 197.87, return_edge_pct@ss_cold_rcode7 = 0.579, inj_repeat_pct@ss_cold_rcode7 = -0.047, peak_mv@ff_hot_rcode0 = 221.81, inj_peak_mv@ff_hot_rcode0 = 191.69, return_edge_pct@ff_hot_rcode0 = 0.589, inj_repeat_pct@ff_hot_rcode0 = -0.018, peak_mv@ff_hot_rcode7 = 221.76, inj_peak_mv@ff_hot_rcode7 = 191.65, return_edge_pct@ff_hot_rcode7 = 0.588, inj_repeat_pct@ff_hot_rcode7 = -0.019 |
| reset linearity | code@ss_cold_rcode0 = 4, peaking_code@ss_cold_rcode0 = 0, out_margin_mv_cal@ss_cold_rcode0 = 297.1, headroom_least_mv@ss_cold_rcode0 = 89.4, inl_pct@ss_cold_rcode0 = 0.2732, code@ss_cold_rcode7 = 4, peaking_code@ss_cold_rcode7 = 0, out_margin_mv_cal@ss_cold_rcode7 = 297.7, headroom_least_mv@ss_cold_rcode7 = 70, inl_pct@ss_cold_rcode7 = 0.2816, code@ff_hot_rcode0 = 12, peaking_code@ff_hot_rcode0 = 3, out_margin_mv_cal@ff_hot_rcode0 = 894.8, headroom_least_mv@ff_hot_rcode0 = 73.7, inl_pct@ff_hot_rcode0 = 0.1694, code@ff_hot_rcode7 = 12, peaking_code@ff_hot_rcode7 = 3, out_margin_mv_cal@ff_hot_rcode7 = 895.4, headroom_least_mv@ff_hot_rcode7 = 73.5, inl_pct@ff_hot_rcode7 = 0.1549 |
| leakage ff_1v62_70c linearity 0.1n | code = 11, peaking_code = 3, out_margin_mv_cal = 572.7, headroom_least_mv = 53.2, inl_pct = 0.4645, headroom_least = xm8 q20 code0 |
| leakage ff_1v62_70c linearity 1n | code = 11, peaking_code = 3, out_margin_mv_cal = 526.6, headroom_least_mv = 67.9, inl_pct = 0.1825, headroom_least = xm8 q20 code0 |
| leakage ff_1v62_70c linearity 5n | code = 12, peaking_code = 3, out_margin_mv_cal = 362.4, headroom_least_mv = 68.1, inl_pct = 1.6021, headroom_least = xm2 q20 code0 |

| Crossing | Peaking (us) | Inside 0.8 to 1.25 us | Self-test (mV) | Inside 170 to 230 mV |
|---|---|---|---|---|
| ss_1v98_0c | 0.9532 | yes, 19.1 % | 199.6 | yes, 13.2 % |
| ff_1v62_70c | 1.032 | yes, 17.4 % | 190.8 | yes, 12.3 % |
| ss_1v62_70c | 1.036 | yes, 17.2 % | 197.3 | yes, 14.2 % |
| tt_passives_high | 1 | yes, 20.0 % | 198.8 | yes, 13.6 % |
| tt_passives_low | 0.9684 | yes, 21.0 % | 193.3 | yes, 13.7 % |
| ss_passives_low | 0.9415 | yes, 17.7 % | 193.1 | yes, 13.6 % |
| ff_passives_high | 1.055 | yes, 15.6 % | 197.5 | yes, 14.1 % |

A peaking time must lie at least 3 % inside its window; the margin is taken from the nearer end.

The leakage rows (`benches/crossings.py --leakages`, or `--leakages-only` for them alone) ran the
linearity bench with SIGNOFF_ILEAK set to the detector's leakage. Its least headroom is the smallest
Vds - Vdsat of the CSA's signal path at rest and at 20 fC (q20), at gain codes 0, 15 and the calibrated
one (cal).

| Crossing | Leakage | Least headroom (mV) | Device, window, code | At least 50 mV |
|---|---|---|---|---|
| ff_1v62_70c | 0.1n | 53.2 | xm8 q20 code0 | yes |
| ff_1v62_70c | 1n | 67.9 | xm8 q20 code0 | yes |
| ff_1v62_70c | 5n | 68.1 | xm2 q20 code0 | yes |
