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
| block ss_1v98_0c csa_reset | vdsat_follower_source = 0.088131, gm_input_ms = 2.5739, id_input_ua = -247.71, fold_v = 0.53996, core_v = 1.0146, level_shift_v = 0.34918, fg_v = 0.65558, irst_na = 2.2701, vrep_v = 0.66021, in_v = 1.2213, csa_v = 1.3638, vg_v = 0.66011, vref_v = 1.2098, csa_pk = 1.4144, csa_pk20 = 1.4661, csa_base20 = 1.3638, icsa = -0.00029708, irst = -1.4184e-06, ibias = -2.97e-05, t1 = 9.0214e-06, t2 = 1.4588e-05, vsd_mf_mv = 142.47, csa_step_mv = 50.67, csa_step_err_pct = -23.805, tau_f_us = 5.567, i_csa_ua = 297.07, i_reset_ua = 1.4184, i_bias_ua = 29.7, csa_step20_mv = 102.31, follower_margin20_mv = 425.75 |
| block ss_1v98_0c csa_loop | t_lf_db = 55.14, f_cross = 7.7465e+06, ph_cross = -115.44, loop_gain_10k_db = 55.14, crossover_mhz = 7.7465, csa_pm_deg = 64.564 |
| block ss_1v98_0c csa_start | vg_end = 0.66011, csa_end = 1.3638, vref_end = 1.2098, t_vg = 0.00048267, t_csa = 0.00049257, t_vref = 0.00046599, csa_pk = 1.4153, vg_settle_us = 472.67, csa_settle_us = 482.57, vref_settle_us = 455.99, csa_step_1ms_mv = 51.518 |
| block ss_1v98_0c shaper | rest = 1.4576, idd = -6.0272e-05, csa0 = 1.6236, vdsat6 = 0.13247, mina = 1.2622, minb = 1.0762, tpk = 3.066e-06, tstep = 2.0335e-06, endb = 1.46, out_rest_v = 1.4576, amp_ua = 60.272, peak10_mv = 195.43, peak20_mv = 381.43, gain_mv_fc = 19.543, lin20_pct = -2.4131, peaking_us = 1.0325, return20_mv = 2.312, margin20_mv = 943.75, noise_uv = 174.22, noise_e = 55.649 |
| block ss_1v98_0c shaper_loop | out_dc = 1.46, inn_dc = 1.5035, iamp = 6.0272e-05, gm1 = 0.00028945, gm5 = 0.00044678, fc = 4.7348e+06, phc = -92.707, t0 = 72.106, shaper_pm_deg = 87.293, shaper_fc_mhz = 4.7348, shaper_t0_db = 72.106 |
| block ss_1v98_0c inj | qfall = 1.157e-14, qtot = -1.7874e-18, tret = 0.0045676, inj_q_fc = 11.57, return_q_fc = -11.572, return_ms = 4.4976 |
| block ff_1v62_70c csa_reset | vdsat_follower_source = 0.11801, gm_input_ms = 2.1216, id_input_ua = -250.54, fold_v = 0.46108, core_v = 0.93268, level_shift_v = 0.30789, fg_v = 0.80597, irst_na = 2.7083, vrep_v = 0.76897, in_v = 1.1226, csa_v = 1.2406, vg_v = 0.76355, vref_v = 1.1128, csa_pk = 1.3067, csa_pk20 = 1.373, csa_base20 = 1.2406, icsa = -0.00030069, irst = -1.5619e-06, ibias = -3.0147e-05, t1 = 7.6909e-06, t2 = 1.1886e-05, vsd_mf_mv = 117.99, csa_step_mv = 66.145, csa_step_err_pct = -0.53383, tau_f_us = 4.1956, i_csa_ua = 300.69, i_reset_ua = 1.5619, i_bias_ua = 30.146, csa_step20_mv = 132.38, follower_margin20_mv = 129.03 |
| block ff_1v62_70c csa_loop | t_lf_db = 45.46, f_cross = 5.5787e+06, ph_cross = -113.53, loop_gain_10k_db = 45.46, crossover_mhz = 5.5787, csa_pm_deg = 66.471 |
| block ff_1v62_70c csa_start | vg_end = 0.76355, csa_end = 1.2406, vref_end = 1.1128, t_vg = 0.000357, t_csa = 0.00035459, t_vref = 0.00034755, csa_pk = 1.3074, vg_settle_us = 347, csa_settle_us = 344.59, vref_settle_us = 337.55, csa_step_1ms_mv = 66.814 |
| block ff_1v62_70c shaper | rest = 0.96404, idd = -5.2476e-05, csa0 = 1.1193, vdsat6 = 0.15232, mina = 0.76613, minb = 0.56059, tpk = 2.791e-06, tstep = 2.0334e-06, endb = 0.96279, out_rest_v = 0.96404, amp_ua = 52.476, peak10_mv = 197.91, peak20_mv = 403.45, gain_mv_fc = 19.791, lin20_pct = 1.9284, peaking_us = 0.7576, return20_mv = -1.2483, margin20_mv = 408.26, noise_uv = 220.79, noise_e = 69.639 |
| block ff_1v62_70c shaper_loop | out_dc = 0.96554, inn_dc = 1.0007, iamp = 5.2476e-05, gm1 = 0.00021241, gm5 = 0.00033004, fc = 3.5642e+06, phc = -92.156, t0 = 66.588, shaper_pm_deg = 87.844, shaper_fc_mhz = 3.5642, shaper_t0_db = 66.588 |
| block ff_1v62_70c inj | qfall = 8.1853e-15, qtot = -1.2406e-18, tret = 0.002653, inj_q_fc = 8.1853, return_q_fc = -8.1865, return_ms = 2.583 |
| block ss_1v62_70c csa_reset | vdsat_follower_source = 0.10662, gm_input_ms = 2.2252, id_input_ua = -247.16, fold_v = 0.55719, core_v = 0.75341, level_shift_v = 0.3764, fg_v = 0.53153, irst_na = 2.2804, vrep_v = 0.61232, in_v = 0.96074, csa_v = 1.1298, vg_v = 0.61227, vref_v = 0.95229, csa_pk = 1.1806, csa_pk20 = 1.2323, csa_base20 = 1.1299, icsa = -0.00029658, irst = -1.392e-06, ibias = -2.957e-05, t1 = 9.2413e-06, t2 = 1.5038e-05, vsd_mf_mv = 169.08, csa_step_mv = 50.749, csa_step_err_pct = -23.686, tau_f_us = 5.7963, i_csa_ua = 296.58, i_reset_ua = 1.392, i_bias_ua = 29.57, csa_step20_mv = 102.43, follower_margin20_mv = 281.06 |
| block ss_1v62_70c csa_loop | t_lf_db = 46.681, f_cross = 6.3607e+06, ph_cross = -115.77, loop_gain_10k_db = 46.681, crossover_mhz = 6.3607, csa_pm_deg = 64.231 |
| block ss_1v62_70c csa_start | vg_end = 0.61226, csa_end = 1.1298, vref_end = 0.95229, t_vg = 0.00047627, t_csa = 0.00047092, t_vref = 0.00045644, csa_pk = 1.1807, vg_settle_us = 466.27, csa_settle_us = 460.92, vref_settle_us = 446.44, csa_step_1ms_mv = 50.851 |
| block ss_1v62_70c shaper | rest = 0.95233, idd = -5.6775e-05, csa0 = 1.1195, vdsat6 = 0.15963, mina = 0.75798, minb = 0.57354, tpk = 3.136e-06, tstep = 2.0334e-06, endb = 0.95505, out_rest_v = 0.95233, amp_ua = 56.775, peak10_mv = 194.35, peak20_mv = 378.79, gain_mv_fc = 19.435, lin20_pct = -2.5501, peaking_us = 1.1026, return20_mv = 2.7257, margin20_mv = 413.92, noise_uv = 196.65, noise_e = 63.161 |
| block ss_1v62_70c shaper_loop | out_dc = 0.95443, inn_dc = 0.99992, iamp = 5.6775e-05, gm1 = 0.0002253, gm5 = 0.00036958, fc = 3.6125e+06, phc = -92.492, t0 = 70.995, shaper_pm_deg = 87.508, shaper_fc_mhz = 3.6125, shaper_t0_db = 70.995 |
| block ss_1v62_70c inj | qfall = 1.1569e-14, qtot = -7.3075e-19, tret = 0.0043539, inj_q_fc = 11.569, return_q_fc = -11.569, return_ms = 4.2839 |
| block tt_passives_high csa_reset | vdsat_follower_source = 0.10035, gm_input_ms = 2.3627, id_input_ua = -249.07, fold_v = 0.56916, core_v = 0.93309, level_shift_v = 0.36765, fg_v = 0.71822, irst_na = 2.5019, vrep_v = 0.69138, in_v = 1.1601, csa_v = 1.3007, vg_v = 0.68966, vref_v = 1.1506, csa_pk = 1.3514, csa_pk20 = 1.4029, csa_base20 = 1.3008, icsa = -0.00029898, irst = -1.4805e-06, ibias = -2.9848e-05, t1 = 8.6773e-06, t2 = 1.406e-05, vsd_mf_mv = 140.66, csa_step_mv = 50.626, csa_step_err_pct = -23.871, tau_f_us = 5.3831, i_csa_ua = 298.98, i_reset_ua = 1.4805, i_bias_ua = 29.848, csa_step20_mv = 102.09, follower_margin20_mv = 296.78 |
| block tt_passives_high csa_loop | t_lf_db = 53.181, f_cross = 6.9819e+06, ph_cross = -115.24, loop_gain_10k_db = 53.181, crossover_mhz = 6.9819, csa_pm_deg = 64.763 |
| block tt_passives_high csa_start | vg_end = 0.68966, csa_end = 1.3007, vref_end = 1.1506, t_vg = 0.00049798, t_csa = 0.00049204, t_vref = 0.00048044, csa_pk = 1.3519, vg_settle_us = 487.98, csa_settle_us = 482.04, vref_settle_us = 470.44, csa_step_1ms_mv = 51.214 |
| block tt_passives_high shaper | rest = 1.2046, idd = -5.6107e-05, csa0 = 1.3714, vdsat6 = 0.13961, mina = 1.01, minb = 0.82553, tpk = 3.111e-06, tstep = 2.0335e-06, endb = 1.2071, out_rest_v = 1.2046, amp_ua = 56.107, peak10_mv = 194.6, peak20_mv = 379.11, gain_mv_fc = 19.46, lin20_pct = -2.5926, peaking_us = 1.0775, return20_mv = 2.442, margin20_mv = 685.92, noise_uv = 183.17, noise_e = 58.757 |
| block tt_passives_high shaper_loop | out_dc = 1.2068, inn_dc = 1.2518, iamp = 5.6107e-05, gm1 = 0.00025238, gm5 = 0.00038707, fc = 4.08e+06, phc = -93.74, t0 = 71.321, shaper_pm_deg = 86.26, shaper_fc_mhz = 4.08, shaper_t0_db = 71.322 |
| block tt_passives_high inj | qfall = 1.157e-14, qtot = -1.8483e-18, tret = 0.0040506, inj_q_fc = 11.57, return_q_fc = -11.572, return_ms = 3.9806 |
| block tt_passives_low csa_reset | vdsat_follower_source = 0.10058, gm_input_ms = 2.3547, id_input_ua = -247.97, fold_v = 0.43205, core_v = 1.0154, level_shift_v = 0.28539, fg_v = 0.7177, irst_na = 2.5019, vrep_v = 0.69138, in_v = 1.1623, csa_v = 1.3008, vg_v = 0.68966, vref_v = 1.1506, csa_pk = 1.3674, csa_pk20 = 1.4352, csa_base20 = 1.3008, icsa = -0.00029723, irst = -1.4805e-06, ibias = -2.9927e-05, t1 = 7.4918e-06, t2 = 1.1533e-05, vsd_mf_mv = 138.47, csa_step_mv = 66.644, csa_step_err_pct = 0.21654, tau_f_us = 4.0413, i_csa_ua = 297.23, i_reset_ua = 1.4805, i_bias_ua = 29.927, csa_step20_mv = 134.47, follower_margin20_mv = 264.19 |
| block tt_passives_low csa_loop | t_lf_db = 48.862, f_cross = 6.3625e+06, ph_cross = -114.14, loop_gain_10k_db = 48.862, crossover_mhz = 6.3625, csa_pm_deg = 65.865 |
| block tt_passives_low csa_start | vg_end = 0.68966, csa_end = 1.3008, vref_end = 1.1506, t_vg = 0.00033693, t_csa = 0.00040403, t_vref = 0.0003323, csa_pk = 1.3676, vg_settle_us = 326.93, csa_settle_us = 394.03, vref_settle_us = 322.3, csa_step_1ms_mv = 66.803 |
| block tt_passives_low shaper | rest = 1.2165, idd = -5.613e-05, csa0 = 1.3714, vdsat6 = 0.13961, mina = 1.0174, minb = 0.81067, tpk = 2.741e-06, tstep = 2.0335e-06, endb = 1.2153, out_rest_v = 1.2165, amp_ua = 56.13, peak10_mv = 199.09, peak20_mv = 405.78, gain_mv_fc = 19.909, lin20_pct = 1.9109, peaking_us = 0.70753, return20_mv = -1.143, margin20_mv = 671.06, noise_uv = 206.87, noise_e = 64.862 |
| block tt_passives_low shaper_loop | out_dc = 1.2181, inn_dc = 1.2518, iamp = 5.613e-05, gm1 = 0.00025238, gm5 = 0.00038726, fc = 4.4611e+06, phc = -94.744, t0 = 71.327, shaper_pm_deg = 85.256, shaper_fc_mhz = 4.4611, shaper_t0_db = 71.327 |
| block tt_passives_low inj | qfall = 8.1856e-15, qtot = -1.6543e-18, tret = 0.0032658, inj_q_fc = 8.1856, return_q_fc = -8.1873, return_ms = 3.1958 |
| block ss_passives_low csa_reset | vdsat_follower_source = 0.087084, gm_input_ms = 2.5066, id_input_ua = -237.85, fold_v = 0.39695, core_v = 0.74278, level_shift_v = 0.27702, fg_v = 0.30995, irst_na = 2.2092, vrep_v = 0.3096, in_v = 0.86244, csa_v = 1.0198, vg_v = 0.31935, vref_v = 0.85016, csa_pk = 1.0863, csa_pk20 = 1.1546, csa_base20 = 1.0198, icsa = -0.00028524, irst = -1.4101e-06, ibias = -2.909e-05, t1 = 7.8188e-06, t2 = 1.2019e-05, vsd_mf_mv = 157.35, csa_step_mv = 66.504, csa_step_err_pct = 0.006015, tau_f_us = 4.1999, i_csa_ua = 285.24, i_reset_ua = 1.4101, i_bias_ua = 29.09, csa_step20_mv = 134.78, follower_margin20_mv = 378.33 |
| block ss_passives_low csa_loop | t_lf_db = 47.044, f_cross = 6.6316e+06, ph_cross = -113.8, loop_gain_10k_db = 47.044, crossover_mhz = 6.6316, csa_pm_deg = 66.196 |
| block ss_passives_low csa_start | vg_end = 0.31936, csa_end = 1.0198, vref_end = 0.85016, t_vg = 0.00038164, t_csa = 0.00037277, t_vref = 0.00029638, csa_pk = 1.0869, vg_settle_us = 371.64, csa_settle_us = 362.77, vref_settle_us = 286.38, csa_step_1ms_mv = 67.118 |
| block ss_passives_low shaper | rest = 0.9651, idd = -5.8264e-05, csa0 = 1.1197, vdsat6 = 0.13248, mina = 0.76602, minb = 0.55987, tpk = 2.716e-06, tstep = 2.0335e-06, endb = 0.9639, out_rest_v = 0.9651, amp_ua = 58.264, peak10_mv = 199.08, peak20_mv = 405.23, gain_mv_fc = 19.908, lin20_pct = 1.7751, peaking_us = 0.68248, return20_mv = -1.202, margin20_mv = 427.4, noise_uv = 197.05, noise_e = 61.785 |
| block ss_passives_low shaper_loop | out_dc = 0.96691, inn_dc = 0.99952, iamp = 5.8264e-05, gm1 = 0.00027412, gm5 = 0.00043723, fc = 4.831e+06, phc = -94.06, t0 = 72.457, shaper_pm_deg = 85.94, shaper_fc_mhz = 4.831, shaper_t0_db = 72.457 |
| block ss_passives_low inj | qfall = 8.1859e-15, qtot = -3.6653e-19, tret = 0.0038359, inj_q_fc = 8.1859, return_q_fc = -8.1862, return_ms = 3.7659 |
| block ff_passives_high csa_reset | vdsat_follower_source = 0.11914, gm_input_ms = 2.1732, id_input_ua = -259.95, fold_v = 0.62605, core_v = 1.1971, level_shift_v = 0.39095, fg_v = 1.1551, irst_na = 2.7698, vrep_v = 1.1214, in_v = 1.4807, csa_v = 1.5881, vg_v = 1.108, vref_v = 1.4723, csa_pk = 1.6387, csa_pk20 = 1.6898, csa_base20 = 1.5881, icsa = -0.00031193, irst = -1.5861e-06, ibias = -3.0679e-05, t1 = 8.8825e-06, t2 = 1.4428e-05, vsd_mf_mv = 107.4, csa_step_mv = 50.589, csa_step_err_pct = -23.926, tau_f_us = 5.5451, i_csa_ua = 311.93, i_reset_ua = 1.5861, i_bias_ua = 30.679, csa_step20_mv = 101.66, follower_margin20_mv = 171.06 |
| block ff_passives_high csa_loop | t_lf_db = 52.552, f_cross = 6.306e+06, ph_cross = -115.06, loop_gain_10k_db = 52.552, crossover_mhz = 6.306, csa_pm_deg = 64.938 |
| block ff_passives_high csa_start | vg_end = 1.108, csa_end = 1.5881, vref_end = 1.4723, t_vg = 0.0005416, t_csa = 0.00053021, t_vref = 0.00052899, csa_pk = 1.6386, vg_settle_us = 531.6, csa_settle_us = 520.22, vref_settle_us = 519, csa_step_1ms_mv = 50.5 |
| block ff_passives_high shaper | rest = 1.4558, idd = -5.4102e-05, csa0 = 1.6233, vdsat6 = 0.15232, mina = 1.2621, minb = 1.0793, tpk = 3.171e-06, tstep = 2.0334e-06, endb = 1.4586, out_rest_v = 1.4558, amp_ua = 54.102, peak10_mv = 193.64, peak20_mv = 376.49, gain_mv_fc = 19.364, lin20_pct = -2.7884, peaking_us = 1.1376, return20_mv = 2.847, margin20_mv = 926.96, noise_uv = 195.36, noise_e = 62.975 |
| block ff_passives_high shaper_loop | out_dc = 1.4577, inn_dc = 1.5047, iamp = 5.4102e-05, gm1 = 0.00022449, gm5 = 0.00033642, fc = 3.5227e+06, phc = -93.855, t0 = 66.269, shaper_pm_deg = 86.145, shaper_fc_mhz = 3.5227, shaper_t0_db = 66.269 |
| block ff_passives_high inj | qfall = 1.1571e-14, qtot = -6.3873e-18, tret = 0.0030443, inj_q_fc = 11.571, return_q_fc = -11.577, return_ms = 2.9743 |
| channel ss_1v98_0c chain | peak_mv = 174.67, inj_peak_mv = 201.97, return_edge_pct = 0.089, inj_repeat_pct = -0.029 |
| channel ss_1v98_0c noise | code = 4, peaking_code = 1, gain_mv_fc = 20.14, peaking_us = 1.1298, tau_f_us = 4.9729, enc_e = 172.34, enc_full_shot_e = 193.16 |
| channel ss_1v98_0c linearity | code = 4, peaking_code = 1, out_margin_mv_cal = 623.3, headroom_least_mv = 152.6, inl_pct = 0.1534 |
| channel ff_1v62_70c chain | peak_mv = 218.88, inj_peak_mv = 172.23, return_edge_pct = 0.085, inj_repeat_pct = -0.012 |
| channel ff_1v62_70c noise | code = 11, peaking_code = 2, gain_mv_fc = 19.938, peaking_us = 0.9045, tau_f_us = 4.6581, enc_e = 196.46, enc_full_shot_e = 211.04 |
| channel ff_1v62_70c linearity | code = 11, peaking_code = 2, out_margin_mv_cal = 524.9, headroom_least_mv = 68, inl_pct = 0.2681 |
| channel ss_1v62_70c chain | peak_mv = 172.35, inj_peak_mv = 189.93, return_edge_pct = 0.118, inj_repeat_pct = -0.024 |
| channel ss_1v62_70c noise | code = 4, peaking_code = 1, gain_mv_fc = 19.813, peaking_us = 1.2159, tau_f_us = 5.1477, enc_e = 191.25, enc_full_shot_e = 209.73 |
| channel ss_1v62_70c linearity | code = 4, peaking_code = 1, out_margin_mv_cal = 342.3, headroom_least_mv = 111.4, inl_pct = 0.2175 |
| channel tt_passives_high chain | peak_mv = 173.88, inj_peak_mv = 200.57, return_edge_pct = 0.1, inj_repeat_pct = -0.016 |
| channel tt_passives_high noise | code = 4, peaking_code = 1, gain_mv_fc = 20.032, peaking_us = 1.1797, tau_f_us = 4.8596, enc_e = 182.47, enc_full_shot_e = 201.38 |
| channel tt_passives_high linearity | code = 4, peaking_code = 1, out_margin_mv_cal = 557.4, headroom_least_mv = 161.5, inl_pct = 0.1467 |
| channel tt_passives_low chain | peak_mv = 221.96, inj_peak_mv = 180.11, return_edge_pct = 0.062, inj_repeat_pct = -0.01 |
| channel tt_passives_low noise | code = 11, peaking_code = 2, gain_mv_fc = 20.198, peaking_us = 0.848, tau_f_us = 4.3925, enc_e = 181.03, enc_full_shot_e = 196.28 |
| channel tt_passives_low linearity | code = 11, peaking_code = 2, out_margin_mv_cal = 570.8, headroom_least_mv = 74.9, inl_pct = 0.2682 |
| channel ss_passives_low chain | peak_mv = 221.75, inj_peak_mv = 156.24, return_edge_pct = 0.053, inj_repeat_pct = -0.012 |
| channel ss_passives_low noise | code = 11, peaking_code = 2, gain_mv_fc = 20.187, peaking_us = 0.8247, tau_f_us = 4.5181, enc_e = 170.53, enc_full_shot_e = 187.01 |
| channel ss_passives_low linearity | code = 11, peaking_code = 2, out_margin_mv_cal = 279.5, headroom_least_mv = 66.8, inl_pct = 0.3176 |
| channel ff_passives_high chain | peak_mv = 172.75, inj_peak_mv = 199.78, return_edge_pct = 0.132, inj_repeat_pct = -0.016 |
| channel ff_passives_high noise | code = 4, peaking_code = 1, gain_mv_fc = 19.908, peaking_us = 1.241, tau_f_us = 4.9597, enc_e = 195, enc_full_shot_e = 212.69 |
| channel ff_passives_high linearity | code = 4, peaking_code = 1, out_margin_mv_cal = 866.7, headroom_least_mv = 105.3, inl_pct = 0.1105 |
| reset chain | peak_mv@ss_cold_rcode0 = 173.2, inj_peak_mv@ss_cold_rcode0 = 183.83, return_edge_pct@ss_cold_rcode0 = 0.097, inj_repeat_pct@ss_cold_rcode0 = -0.025, peak_mv@ss_cold_rcode7 = 172.84, inj_peak_mv@ss_cold_rcode7 = 183.48, return_edge_pct@ss_cold_rcode7 = 0.1, inj_repeat_pct@ss_cold_rcode7 = -0.027, peak_mv@ff_hot_rcode0 = 220.05, inj_peak_mv@ff_hot_rcode0 = 179.4, return_edge_pct@ff_hot_rcode0 = 0.084, inj_repeat_pct@ff_hot_rcode0 = -0.011, peak_mv@ff_hot_rcode7 = 219.97, inj_peak_mv@ff_hot_rcode7 = 179.35, return_edge_pct@ff_hot_rcode7 = 0.084, inj_repeat_pct@ff_hot_rcode7 = -0.011 |
| reset linearity | code@ss_cold_rcode0 = 4, peaking_code@ss_cold_rcode0 = 1, out_margin_mv_cal@ss_cold_rcode0 = 267.8, headroom_least_mv@ss_cold_rcode0 = 85.8, inl_pct@ss_cold_rcode0 = 0.2135, code@ss_cold_rcode7 = 4, peaking_code@ss_cold_rcode7 = 1, out_margin_mv_cal@ss_cold_rcode7 = 268.4, headroom_least_mv@ss_cold_rcode7 = 66.4, inl_pct@ss_cold_rcode7 = 0.2221, code@ff_hot_rcode0 = 11, peaking_code@ff_hot_rcode0 = 2, out_margin_mv_cal@ff_hot_rcode0 = 881.2, headroom_least_mv@ff_hot_rcode0 = 60.2, inl_pct@ff_hot_rcode0 = 0.2368, code@ff_hot_rcode7 = 11, peaking_code@ff_hot_rcode7 = 2, out_margin_mv_cal@ff_hot_rcode7 = 881.6, headroom_least_mv@ff_hot_rcode7 = 77.1, inl_pct@ff_hot_rcode7 = 0.1872 |
