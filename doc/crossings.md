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
| block ss_1v98_0c csa_reset | vdsat_follower_source = 0.087914, gm_input_ms = 2.5555, id_input_ua = -245.04, fold_v = 0.56336, core_v = 1.0535, level_shift_v = 0.34204, fg_v = 0.68894, irst_na = 2.2701, vrep_v = 0.69964, in_v = 1.222, csa_v = 1.3955, vg_v = 0.69822, vref_v = 1.2436, csa_pk = 1.4463, csa_pk20 = 1.4981, csa_base20 = 1.3956, icsa = -0.00028211, irst = -1.0694e-06, ibias = -3.1805e-05, t1 = 8.9979e-06, t2 = 1.4531e-05, vsd_mf_mv = 173.5, csa_step_mv = 50.755, csa_step_err_pct = -23.677, tau_f_us = 5.5334, i_csa_ua = 282.11, i_reset_ua = 1.0694, i_bias_ua = 31.805, csa_step20_mv = 102.47, follower_margin20_mv = 394.03 |
| block ss_1v98_0c csa_loop | t_lf_db = 62.092, f_cross = 7.5644e+06, ph_cross = -116.1, loop_gain_10k_db = 62.092, crossover_mhz = 7.5644, csa_pm_deg = 63.9 |
| block ss_1v98_0c csa_start | vg_end = 0.69825, csa_end = 1.395, vref_end = 1.2436, t_vg = 0.00043979, t_csa = 0.00079761, t_vref = 0.0004317, csa_pk = 1.4467, vg_settle_us = 429.79, csa_settle_us = 787.61, vref_settle_us = 421.7, csa_step_1ms_mv = 51.603 |
| block ss_1v98_0c shaper | rest = 1.4576, idd = -8.4326e-05, csa0 = 1.6236, vdsat6 = 0.13247, mina = 1.2615, minb = 1.0749, tpk = 3.071e-06, tstep = 2.0335e-06, endb = 1.46, out_rest_v = 1.4576, amp_ua = 84.326, peak10_mv = 196.1, peak20_mv = 382.77, gain_mv_fc = 19.61, lin20_pct = -2.4044, peaking_us = 1.0375, return20_mv = 2.308, margin20_mv = 942.4, noise_uv = 161.43, noise_e = 51.385 |
| block ss_1v98_0c shaper_loop | out_dc = 1.46, inn_dc = 1.5035, iamp = 8.4326e-05, gm1 = 0.00058642, gm5 = 0.00044678, fc = 3.867e+06, phc = -87.956, t0 = 72.567, shaper_pm_deg = 92.044, shaper_fc_mhz = 3.867, shaper_t0_db = 72.567 |
| block ss_1v98_0c inj | op_plate = 1.2, op_cm = 1.2, op_mid = 1.2, op_a1 = 1.2, op_a2 = 1.2, op_a3 = 1.2, op_a4 = 1.2, op_a5 = 1.2, op_a6 = 1.2, op_a7 = 1.2, op_a8 = 1.2, op_a9 = 1.2, op_b1 = 1.2, op_b2 = 1.2, op_sw = 1.98, op_nx = 2.0704e-12, op_swb = 2.144e-08, op_spread_mv = 6.4614e-05, qstep = 2.2793e-14, qheld = 2.2838e-14, qend = -2.1247e-17, rest = 1.2, step = 0.88204, kicked = 0.88216, tret = 0.00098332, tret1 = 0.00072461, inj_q_fc = 22.793, inj_settle_pct = 0.19576, return_q_fc = -22.859, fall_kick_fc = 0.0071895, return_1pct_ms = 0.65461, return_ms = 0.91332 |
| block ff_1v62_70c csa_reset | vdsat_follower_source = 0.11785, gm_input_ms = 2.1185, id_input_ua = -249.99, fold_v = 0.48749, core_v = 0.9769, level_shift_v = 0.30118, fg_v = 0.84539, irst_na = 2.7083, vrep_v = 0.8174, in_v = 1.1225, csa_v = 1.2781, vg_v = 0.81012, vref_v = 1.1568, csa_pk = 1.3444, csa_pk20 = 1.4105, csa_base20 = 1.2781, icsa = -0.00028804, irst = -1.1625e-06, ibias = -3.2344e-05, t1 = 7.6776e-06, t2 = 1.1838e-05, vsd_mf_mv = 155.58, csa_step_mv = 66.365, csa_step_err_pct = -0.20301, tau_f_us = 4.1602, i_csa_ua = 288.04, i_reset_ua = 1.1625, i_bias_ua = 32.344, csa_step20_mv = 132.42, follower_margin20_mv = 91.65 |
| block ff_1v62_70c csa_loop | t_lf_db = 50.635, f_cross = 5.3935e+06, ph_cross = -113.89, loop_gain_10k_db = 50.635, crossover_mhz = 5.3935, csa_pm_deg = 66.109 |
| block ff_1v62_70c csa_start | vg_end = 0.81015, csa_end = 1.2779, vref_end = 1.1568, t_vg = 0.00032724, t_csa = 0.0007392, t_vref = 0.0003188, csa_pk = 1.3452, vg_settle_us = 317.24, csa_settle_us = 729.2, vref_settle_us = 308.8, csa_step_1ms_mv = 67.32 |
| block ff_1v62_70c shaper | rest = 0.96381, idd = -7.2992e-05, csa0 = 1.1193, vdsat6 = 0.15232, mina = 0.76444, minb = 0.55727, tpk = 2.801e-06, tstep = 2.0334e-06, endb = 0.96256, out_rest_v = 0.96381, amp_ua = 72.992, peak10_mv = 199.37, peak20_mv = 406.54, gain_mv_fc = 19.937, lin20_pct = 1.9576, peaking_us = 0.7676, return20_mv = -1.2489, margin20_mv = 404.95, noise_uv = 204.63, noise_e = 64.071 |
| block ff_1v62_70c shaper_loop | out_dc = 0.96532, inn_dc = 1.0005, iamp = 7.2992e-05, gm1 = 0.00042438, gm5 = 0.00033004, fc = 2.7899e+06, phc = -92.525, t0 = 67.811, shaper_pm_deg = 87.475, shaper_fc_mhz = 2.7899, shaper_t0_db = 67.811 |
| block ff_1v62_70c inj | op_plate = 1.2, op_cm = 1.2, op_mid = 1.2, op_a1 = 1.2, op_a2 = 1.2, op_a3 = 1.2, op_a4 = 1.2, op_a5 = 1.2, op_a6 = 1.2, op_a7 = 1.2, op_a8 = 1.2, op_a9 = 1.2, op_b1 = 1.2, op_b2 = 1.2, op_sw = 1.62, op_nx = 1.5123e-08, op_swb = 3.2515e-06, op_spread_mv = 0.027634, qstep = 1.7324e-14, qheld = 1.7351e-14, qend = -2.5423e-17, rest = 1.2, step = 0.88204, kicked = 0.88217, tret = 0.0005997, tret1 = 0.00044697, inj_q_fc = 17.324, inj_settle_pct = 0.15828, return_q_fc = -17.377, fall_kick_fc = 0.0081518, return_1pct_ms = 0.37697, return_ms = 0.5297 |
| block ss_1v62_70c csa_reset | vdsat_follower_source = 0.1064, gm_input_ms = 2.2084, id_input_ua = -244.36, fold_v = 0.58461, core_v = 0.7993, level_shift_v = 0.36866, fg_v = 0.57155, irst_na = 2.2804, vrep_v = 0.66058, in_v = 0.96164, csa_v = 1.168, vg_v = 0.65887, vref_v = 0.99297, csa_pk = 1.2189, csa_pk20 = 1.2707, csa_base20 = 1.168, icsa = -0.00028135, irst = -1.0329e-06, ibias = -3.1667e-05, t1 = 9.2177e-06, t2 = 1.4964e-05, vsd_mf_mv = 206.32, csa_step_mv = 50.906, csa_step_err_pct = -23.45, tau_f_us = 5.7466, i_csa_ua = 281.35, i_reset_ua = 1.0329, i_bias_ua = 31.667, csa_step20_mv = 102.68, follower_margin20_mv = 242.88 |
| block ss_1v62_70c csa_loop | t_lf_db = 53.076, f_cross = 6.2013e+06, ph_cross = -116.59, loop_gain_10k_db = 53.076, crossover_mhz = 6.2013, csa_pm_deg = 63.411 |
| block ss_1v62_70c csa_start | vg_end = 0.6589, csa_end = 1.1675, vref_end = 0.99299, t_vg = 0.00043268, t_csa = 0.00078474, t_vref = 0.00041472, csa_pk = 1.2183, vg_settle_us = 422.68, csa_settle_us = 774.74, vref_settle_us = 404.72, csa_step_1ms_mv = 50.78 |
| block ss_1v62_70c shaper | rest = 0.95232, idd = -7.9388e-05, csa0 = 1.1195, vdsat6 = 0.15963, mina = 0.75713, minb = 0.57184, tpk = 3.141e-06, tstep = 2.0334e-06, endb = 0.95504, out_rest_v = 0.95232, amp_ua = 79.388, peak10_mv = 195.19, peak20_mv = 380.48, gain_mv_fc = 19.519, lin20_pct = -2.5368, peaking_us = 1.1076, return20_mv = 2.7191, margin20_mv = 412.21, noise_uv = 181.17, noise_e = 57.938 |
| block ss_1v62_70c shaper_loop | out_dc = 0.95442, inn_dc = 0.99991, iamp = 7.9388e-05, gm1 = 0.00045614, gm5 = 0.00036958, fc = 2.9411e+06, phc = -90.025, t0 = 71.703, shaper_pm_deg = 89.975, shaper_fc_mhz = 2.9411, shaper_t0_db = 71.703 |
| block ss_1v62_70c inj | op_plate = 1.2, op_cm = 1.2, op_mid = 1.2, op_a1 = 1.2, op_a2 = 1.2, op_a3 = 1.2, op_a4 = 1.2, op_a5 = 1.2, op_a6 = 1.2, op_a7 = 1.2, op_a8 = 1.2, op_a9 = 1.2, op_b1 = 1.2, op_b2 = 1.2, op_sw = 1.62, op_nx = 4.5451e-10, op_swb = 7.8901e-08, op_spread_mv = 0.00017479, qstep = 2.2792e-14, qheld = 2.2835e-14, qend = -3.0456e-17, rest = 1.2, step = 0.88205, kicked = 0.88219, tret = 0.00092012, tret1 = 0.0006727, inj_q_fc = 22.792, inj_settle_pct = 0.19055, return_q_fc = -22.866, fall_kick_fc = 0.0093218, return_1pct_ms = 0.6027, return_ms = 0.85012 |
| block tt_passives_high csa_reset | vdsat_follower_source = 0.10011, gm_input_ms = 2.3486, id_input_ua = -246.81, fold_v = 0.59388, core_v = 0.9783, level_shift_v = 0.35943, fg_v = 0.75708, irst_na = 2.5019, vrep_v = 0.73794, in_v = 1.1607, csa_v = 1.3377, vg_v = 0.73461, vref_v = 1.1901, csa_pk = 1.3883, csa_pk20 = 1.4398, csa_base20 = 1.3378, icsa = -0.00028429, irst = -1.0955e-06, ibias = -3.1976e-05, t1 = 8.6613e-06, t2 = 1.4012e-05, vsd_mf_mv = 177.01, csa_step_mv = 50.611, csa_step_err_pct = -23.893, tau_f_us = 5.3509, i_csa_ua = 284.29, i_reset_ua = 1.0955, i_bias_ua = 31.976, csa_step20_mv = 102.01, follower_margin20_mv = 260.11 |
| block tt_passives_high csa_loop | t_lf_db = 60.262, f_cross = 6.8506e+06, ph_cross = -115.09, loop_gain_10k_db = 60.262, crossover_mhz = 6.8506, csa_pm_deg = 64.909 |
| block tt_passives_high csa_start | vg_end = 0.73464, csa_end = 1.3371, vref_end = 1.1901, t_vg = 0.0004603, t_csa = 0.00081816, t_vref = 0.00044693, csa_pk = 1.3882, vg_settle_us = 450.3, csa_settle_us = 808.16, vref_settle_us = 436.93, csa_step_1ms_mv = 51.061 |
| block tt_passives_high shaper | rest = 1.2046, idd = -7.8282e-05, csa0 = 1.3714, vdsat6 = 0.13961, mina = 1.0093, minb = 0.824, tpk = 3.111e-06, tstep = 2.0335e-06, endb = 1.207, out_rest_v = 1.2046, amp_ua = 78.282, peak10_mv = 195.34, peak20_mv = 380.59, gain_mv_fc = 19.534, lin20_pct = -2.5815, peaking_us = 1.0775, return20_mv = 2.439, margin20_mv = 684.39, noise_uv = 169.45, noise_e = 54.15 |
| block tt_passives_high shaper_loop | out_dc = 1.2067, inn_dc = 1.2517, iamp = 7.8282e-05, gm1 = 0.00050808, gm5 = 0.00038707, fc = 3.3072e+06, phc = -90.405, t0 = 71.993, shaper_pm_deg = 89.595, shaper_fc_mhz = 3.3072, shaper_t0_db = 71.993 |
| block tt_passives_high inj | op_plate = 1.2, op_cm = 1.2, op_mid = 1.2, op_a1 = 1.2, op_a2 = 1.2, op_a3 = 1.2, op_a4 = 1.2, op_a5 = 1.2, op_a6 = 1.2, op_a7 = 1.2, op_a8 = 1.2, op_a9 = 1.2, op_b1 = 1.2, op_b2 = 1.2, op_sw = 1.8, op_nx = 1.923e-10, op_swb = 3.7669e-08, op_spread_mv = 0.00014093, qstep = 2.28e-14, qheld = 2.2839e-14, qend = -1.9585e-17, rest = 1.2, step = 0.88204, kicked = 0.88216, tret = 0.00086204, tret1 = 0.00063865, inj_q_fc = 22.8, inj_settle_pct = 0.17017, return_q_fc = -22.859, fall_kick_fc = 0.0075417, return_1pct_ms = 0.56865, return_ms = 0.79204 |
| block tt_passives_low csa_reset | vdsat_follower_source = 0.10044, gm_input_ms = 2.3487, id_input_ua = -247, fold_v = 0.45625, core_v = 1.0578, level_shift_v = 0.27961, fg_v = 0.75594, irst_na = 2.5019, vrep_v = 0.73749, in_v = 1.1624, csa_v = 1.3374, vg_v = 0.73417, vref_v = 1.1897, csa_pk = 1.4044, csa_pk20 = 1.4727, csa_base20 = 1.3374, icsa = -0.00028436, irst = -1.0989e-06, ibias = -3.2088e-05, t1 = 7.4532e-06, t2 = 1.1447e-05, vsd_mf_mv = 174.98, csa_step_mv = 67.051, csa_step_err_pct = 0.82857, tau_f_us = 3.994, i_csa_ua = 284.36, i_reset_ua = 1.0989, i_bias_ua = 32.088, csa_step20_mv = 135.27, follower_margin20_mv = 226.91 |
| block tt_passives_low csa_loop | t_lf_db = 56, f_cross = 6.1293e+06, ph_cross = -115.26, loop_gain_10k_db = 56, crossover_mhz = 6.1293, csa_pm_deg = 64.741 |
| block tt_passives_low csa_start | vg_end = 0.73418, csa_end = 1.3372, vref_end = 1.1897, t_vg = 0.000303, t_csa = 0.0007117, t_vref = 0.00030466, csa_pk = 1.4041, vg_settle_us = 293, csa_settle_us = 701.7, vref_settle_us = 294.66, csa_step_1ms_mv = 66.911 |
| block tt_passives_low shaper | rest = 1.2164, idd = -7.8305e-05, csa0 = 1.3714, vdsat6 = 0.13961, mina = 1.0161, minb = 0.80798, tpk = 2.746e-06, tstep = 2.0335e-06, endb = 1.2153, out_rest_v = 1.2164, amp_ua = 78.305, peak10_mv = 200.34, peak20_mv = 408.42, gain_mv_fc = 20.034, lin20_pct = 1.9332, peaking_us = 0.71253, return20_mv = -1.144, margin20_mv = 668.38, noise_uv = 191.53, noise_e = 59.676 |
| block tt_passives_low shaper_loop | out_dc = 1.218, inn_dc = 1.2517, iamp = 7.8305e-05, gm1 = 0.00050808, gm5 = 0.00038726, fc = 3.5094e+06, phc = -94.046, t0 = 71.998, shaper_pm_deg = 85.954, shaper_fc_mhz = 3.5094, shaper_t0_db = 71.998 |
| block tt_passives_low inj | op_plate = 1.2, op_cm = 1.2, op_mid = 1.2, op_a1 = 1.2, op_a2 = 1.2, op_a3 = 1.2, op_a4 = 1.2, op_a5 = 1.2, op_a6 = 1.2, op_a7 = 1.2, op_a8 = 1.2, op_a9 = 1.2, op_b1 = 1.2, op_b2 = 1.2, op_sw = 1.8, op_nx = 1.923e-10, op_swb = 3.7669e-08, op_spread_mv = 0.00014093, qstep = 1.7326e-14, qheld = 1.7354e-14, qend = -1.6426e-17, rest = 1.2, step = 0.88203, kicked = 0.88217, tret = 0.00071399, tret1 = 0.00053264, inj_q_fc = 17.326, inj_settle_pct = 0.16397, return_q_fc = -17.371, fall_kick_fc = 0.0086676, return_1pct_ms = 0.46264, return_ms = 0.64399 |
| block ss_passives_low csa_reset | vdsat_follower_source = 0.086995, gm_input_ms = 2.4982, id_input_ua = -236.63, fold_v = 0.41986, core_v = 0.7821, level_shift_v = 0.27198, fg_v = 0.34561, irst_na = 2.2092, vrep_v = 0.35246, in_v = 0.86263, csa_v = 1.0541, vg_v = 0.36047, vref_v = 0.88699, csa_pk = 1.1213, csa_pk20 = 1.1903, csa_base20 = 1.0541, icsa = -0.00027244, irst = -1.0339e-06, ibias = -3.1149e-05, t1 = 7.7617e-06, t2 = 1.1903e-05, vsd_mf_mv = 191.44, csa_step_mv = 67.233, csa_step_err_pct = 1.1023, tau_f_us = 4.1415, i_csa_ua = 272.44, i_reset_ua = 1.0339, i_bias_ua = 31.149, csa_step20_mv = 136.25, follower_margin20_mv = 342.67 |
| block ss_passives_low csa_loop | t_lf_db = 53.291, f_cross = 6.4601e+06, ph_cross = -116.42, loop_gain_10k_db = 53.291, crossover_mhz = 6.4601, csa_pm_deg = 63.581 |
| block ss_passives_low csa_start | vg_end = 0.36047, csa_end = 1.054, vref_end = 0.88699, t_vg = 0.00038972, t_csa = 0.00068867, t_vref = 0.00026365, csa_pk = 1.1218, vg_settle_us = 379.72, csa_settle_us = 678.67, vref_settle_us = 253.65, csa_step_1ms_mv = 67.797 |
| block ss_passives_low shaper | rest = 0.9651, idd = -8.1364e-05, csa0 = 1.1197, vdsat6 = 0.13248, mina = 0.76481, minb = 0.55732, tpk = 2.716e-06, tstep = 2.0335e-06, endb = 0.9639, out_rest_v = 0.9651, amp_ua = 81.365, peak10_mv = 200.3, peak20_mv = 407.78, gain_mv_fc = 20.03, lin20_pct = 1.7936, peaking_us = 0.68248, return20_mv = -1.2024, margin20_mv = 424.85, noise_uv = 181.87, noise_e = 56.679 |
| block ss_passives_low shaper_loop | out_dc = 0.96691, inn_dc = 0.99952, iamp = 8.1364e-05, gm1 = 0.00055544, gm5 = 0.00043723, fc = 3.8016e+06, phc = -92.702, t0 = 72.931, shaper_pm_deg = 87.298, shaper_fc_mhz = 3.8016, shaper_t0_db = 72.931 |
| block ss_passives_low inj | op_plate = 1.2, op_cm = 1.2, op_mid = 1.2, op_a1 = 1.2, op_a2 = 1.2, op_a3 = 1.2, op_a4 = 1.2, op_a5 = 1.2, op_a6 = 1.2, op_a7 = 1.2, op_a8 = 1.2, op_a9 = 1.2, op_b1 = 1.2, op_b2 = 1.2, op_sw = 1.62, op_nx = 1.8486e-12, op_swb = 6.747e-09, op_spread_mv = 0.00011077, qstep = 1.732e-14, qheld = 1.7353e-14, qend = -1.8363e-17, rest = 1.2, step = 0.88204, kicked = 0.88216, tret = 0.00081439, tret1 = 0.00060429, inj_q_fc = 17.32, inj_settle_pct = 0.18908, return_q_fc = -17.371, fall_kick_fc = 0.0079694, return_1pct_ms = 0.53429, return_ms = 0.74439 |
| block ff_passives_high csa_reset | vdsat_follower_source = 0.11883, gm_input_ms = 2.1608, id_input_ua = -257.69, fold_v = 0.65295, core_v = 1.2417, level_shift_v = 0.38167, fg_v = 1.1925, irst_na = 2.7698, vrep_v = 1.1671, in_v = 1.4814, csa_v = 1.6234, vg_v = 1.1519, vref_v = 1.5137, csa_pk = 1.6738, csa_pk20 = 1.7246, csa_base20 = 1.6235, icsa = -0.0002969, irst = -1.2077e-06, ibias = -3.2911e-05, t1 = 8.9244e-06, t2 = 1.4483e-05, vsd_mf_mv = 142.02, csa_step_mv = 50.424, csa_step_err_pct = -24.174, tau_f_us = 5.5588, i_csa_ua = 296.89, i_reset_ua = 1.2077, i_bias_ua = 32.911, csa_step20_mv = 101.17, follower_margin20_mv = 136.53 |
| block ff_passives_high csa_loop | t_lf_db = 57.352, f_cross = 6.1973e+06, ph_cross = -114.1, loop_gain_10k_db = 57.352, crossover_mhz = 6.1973, csa_pm_deg = 65.897 |
| block ff_passives_high csa_start | vg_end = 1.152, csa_end = 1.6225, vref_end = 1.5137, t_vg = 0.00051053, t_csa = 0.00085015, t_vref = 0.00050208, csa_pk = 1.6731, vg_settle_us = 500.53, csa_settle_us = 840.15, vref_settle_us = 492.08, csa_step_1ms_mv = 50.622 |
| block ff_passives_high shaper | rest = 1.4555, idd = -7.5344e-05, csa0 = 1.6233, vdsat6 = 0.15232, mina = 1.2611, minb = 1.0774, tpk = 3.176e-06, tstep = 2.0334e-06, endb = 1.4584, out_rest_v = 1.4555, amp_ua = 75.344, peak10_mv = 194.46, peak20_mv = 378.11, gain_mv_fc = 19.446, lin20_pct = -2.7772, peaking_us = 1.1426, return20_mv = 2.852, margin20_mv = 925.12, noise_uv = 180.95, noise_e = 58.086 |
| block ff_passives_high shaper_loop | out_dc = 1.4575, inn_dc = 1.5044, iamp = 7.5344e-05, gm1 = 0.00044849, gm5 = 0.00033641, fc = 2.8504e+06, phc = -91.737, t0 = 67.474, shaper_pm_deg = 88.263, shaper_fc_mhz = 2.8504, shaper_t0_db = 67.475 |
| block ff_passives_high inj | op_plate = 1.2, op_cm = 1.2, op_mid = 1.2, op_a1 = 1.2, op_a2 = 1.2, op_a3 = 1.2, op_a4 = 1.2, op_a5 = 1.2, op_a6 = 1.2, op_a7 = 1.2, op_a8 = 1.2, op_a9 = 1.2, op_b1 = 1.2, op_b2 = 1.2, op_sw = 1.98, op_nx = 1.7002e-08, op_swb = 3.9922e-06, op_spread_mv = 5.3404e-06, qstep = 2.2799e-14, qheld = 2.2839e-14, qend = -2.4884e-17, rest = 1.2, step = 0.88204, kicked = 0.88221, tret = 0.00072284, tret1 = 0.00053447, inj_q_fc = 22.799, inj_settle_pct = 0.17259, return_q_fc = -22.863, fall_kick_fc = 0.010674, return_1pct_ms = 0.46447, return_ms = 0.65284 |
| channel ss_1v98_0c chain | peak_mv = 175.03, inj_peak_mv = 199.44, return_edge_pct = 0.564, inj_repeat_pct = -0.039 |
| channel ss_1v98_0c noise | code = 4, peaking_code = 0, gain_mv_fc = 19.966, peaking_us = 0.9525, tau_f_us = 5.0914, enc_e = 156.33, enc_full_shot_e = 174.98 |
| channel ss_1v98_0c linearity | code = 4, peaking_code = 0, out_margin_mv_cal = 671.3, headroom_least_mv = 115.9, inl_pct = 0.2142 |
| channel ff_1v62_70c chain | peak_mv = 220.54, inj_peak_mv = 190.59, return_edge_pct = 0.586, inj_repeat_pct = -0.006 |
| channel ff_1v62_70c noise | code = 11, peaking_code = 3, gain_mv_fc = 20.173, peaking_us = 1.0313, tau_f_us = 4.7743, enc_e = 178.69, enc_full_shot_e = 197.04 |
| channel ff_1v62_70c linearity | code = 11, peaking_code = 3, out_margin_mv_cal = 559.5, headroom_least_mv = 41.9, inl_pct = 0.1732 |
| channel ss_1v62_70c chain | peak_mv = 173.13, inj_peak_mv = 197.35, return_edge_pct = 0.636, inj_repeat_pct = -0.036 |
| channel ss_1v62_70c noise | code = 4, peaking_code = 0, gain_mv_fc = 19.689, peaking_us = 1.034, tau_f_us = 5.3212, enc_e = 173.06, enc_full_shot_e = 189.69 |
| channel ss_1v62_70c linearity | code = 4, peaking_code = 0, out_margin_mv_cal = 396.9, headroom_least_mv = 95.5, inl_pct = 0.2762 |
| channel tt_passives_high chain | peak_mv = 174.26, inj_peak_mv = 198.67, return_edge_pct = 0.666, inj_repeat_pct = -0.019 |
| channel tt_passives_high noise | code = 4, peaking_code = 0, gain_mv_fc = 19.866, peaking_us = 0.9992, tau_f_us = 4.9549, enc_e = 165.37, enc_full_shot_e = 182.36 |
| channel tt_passives_high linearity | code = 4, peaking_code = 0, out_margin_mv_cal = 611.1, headroom_least_mv = 126.4, inl_pct = 0.2226 |
| channel tt_passives_low chain | peak_mv = 223.63, inj_peak_mv = 193.22, return_edge_pct = 0.465, inj_repeat_pct = -0.014 |
| channel tt_passives_low noise | code = 12, peaking_code = 3, gain_mv_fc = 19.763, peaking_us = 0.9675, tau_f_us = 4.6661, enc_e = 167.15, enc_full_shot_e = 186.16 |
| channel tt_passives_low linearity | code = 12, peaking_code = 3, out_margin_mv_cal = 614.8, headroom_least_mv = 67, inl_pct = 0.2071 |
| channel ss_passives_low chain | peak_mv = 223.65, inj_peak_mv = 193.13, return_edge_pct = 0.392, inj_repeat_pct = -0.019 |
| channel ss_passives_low noise | code = 12, peaking_code = 3, gain_mv_fc = 19.784, peaking_us = 0.9401, tau_f_us = 4.7937, enc_e = 158.5, enc_full_shot_e = 178.76 |
| channel ss_passives_low linearity | code = 12, peaking_code = 3, out_margin_mv_cal = 321.1, headroom_least_mv = 58.6, inl_pct = 0.2681 |
| channel ff_passives_high chain | peak_mv = 172.94, inj_peak_mv = 197.16, return_edge_pct = 0.835, inj_repeat_pct = -0.015 |
| channel ff_passives_high noise | code = 4, peaking_code = 0, gain_mv_fc = 19.722, peaking_us = 1.0548, tau_f_us = 5.1816, enc_e = 176.58, enc_full_shot_e = 192.75 |
| channel ff_passives_high linearity | code = 4, peaking_code = 0, out_margin_mv_cal = 923.5, headroom_least_mv = 65.3, inl_pct = 0.1799 |
| reset chain | peak_mv@ss_cold_rcode0 = 174.01, inj_peak_mv@ss_cold_rcode0 = 198.33, return_edge_pct@ss_cold_rcode0 = 0.57, inj_repeat_pct@ss_cold_rcode0 = -0.042, peak_mv@ss_cold_rcode7 = 173.79, inj_peak_mv@ss_cold_rcode7 = 198.09, return_edge_pct@ss_cold_rcode7 = 0.571, inj_repeat_pct@ss_cold_rcode7 = -0.044, peak_mv@ff_hot_rcode0 = 221.4, inj_peak_mv@ff_hot_rcode0 = 191.37, return_edge_pct@ff_hot_rcode0 = 0.585, inj_repeat_pct@ff_hot_rcode0 = -0.018, peak_mv@ff_hot_rcode7 = 221.43, inj_peak_mv@ff_hot_rcode7 = 191.4, return_edge_pct@ff_hot_rcode7 = 0.585, inj_repeat_pct@ff_hot_rcode7 = -0.018 |
| reset linearity | code@ss_cold_rcode0 = 4, peaking_code@ss_cold_rcode0 = 0, out_margin_mv_cal@ss_cold_rcode0 = 318.4, headroom_least_mv@ss_cold_rcode0 = 109.5, inl_pct@ss_cold_rcode0 = 0.2527, code@ss_cold_rcode7 = 4, peaking_code@ss_cold_rcode7 = 0, out_margin_mv_cal@ss_cold_rcode7 = 318.8, headroom_least_mv@ss_cold_rcode7 = 92.3, inl_pct@ss_cold_rcode7 = 0.2562, code@ff_hot_rcode0 = 11, peaking_code@ff_hot_rcode0 = 3, out_margin_mv_cal@ff_hot_rcode0 = 913.2, headroom_least_mv@ff_hot_rcode0 = 31.5, inl_pct@ff_hot_rcode0 = 0.1557, code@ff_hot_rcode7 = 11, peaking_code@ff_hot_rcode7 = 3, out_margin_mv_cal@ff_hot_rcode7 = 914.1, headroom_least_mv@ff_hot_rcode7 = 47.4, inl_pct@ff_hot_rcode7 = 0.1403 |

| Crossing | Peaking (us) | Inside 0.8 to 1.25 us | Self-test (mV) | Inside 170 to 230 mV |
|---|---|---|---|---|
| ss_1v98_0c | 0.9525 | yes, 19.1 % | 199.4 | yes, 13.3 % |
| ff_1v62_70c | 1.031 | yes, 17.5 % | 190.6 | yes, 12.1 % |
| ss_1v62_70c | 1.034 | yes, 17.3 % | 197.3 | yes, 14.2 % |
| tt_passives_high | 0.9992 | yes, 20.1 % | 198.7 | yes, 13.6 % |
| tt_passives_low | 0.9675 | yes, 20.9 % | 193.2 | yes, 13.7 % |
| ss_passives_low | 0.9401 | yes, 17.5 % | 193.1 | yes, 13.6 % |
| ff_passives_high | 1.055 | yes, 15.6 % | 197.2 | yes, 14.3 % |

A peaking time must lie at least 3 % inside its window; the margin is taken from the nearer end.
