# Crossings

Written by `make crossings` (benches/crossings.py), which ran each bench below once, outside sign-off.
The CSA is its extracted layout (capacitance only) and the other blocks are schematics, as in the sign-off
runs, in the channel benches and in the leaf benches alike. Nothing here gates CI.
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
| block ss_1v98_0c csa_reset | FAILED: SpiceError: ngspice reported: Error: RHS "@m.xcsa.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat]" invalid (and 8 more); see /work/main/build/crossings/ss_1v98_0c/csa_reset/run.log |
| block ss_1v98_0c csa_loop | t_lf_db = 52.525, f_cross = 5.0551e+06, ph_cross = -110.46, loop_gain_10k_db = 52.525, crossover_mhz = 5.0551, csa_pm_deg = 69.544 |
| block ss_1v98_0c csa_start | vg_end = 0.6601, csa_end = 1.3638, vref_end = 1.2098, t_vg = 0.00048253, t_csa = 0.00048109, t_vref = 0.00046598, csa_pk = 1.4159, vg_settle_us = 472.53, csa_settle_us = 471.09, vref_settle_us = 455.98, csa_step_1ms_mv = 52.108 |
| block ss_1v98_0c shaper | rest = 1.4576, idd = -6.0272e-05, csa0 = 1.6236, vdsat6 = 0.13247, mina = 1.2622, minb = 1.0762, tpk = 3.066e-06, tstep = 2.0335e-06, endb = 1.46, out_rest_v = 1.4576, amp_ua = 60.272, peak10_mv = 195.43, peak20_mv = 381.43, gain_mv_fc = 19.543, lin20_pct = -2.4131, peaking_us = 1.0325, return20_mv = 2.312, margin20_mv = 943.75, noise_uv = 174.22, noise_e = 55.649 |
| block ss_1v98_0c shaper_loop | out_dc = 1.46, inn_dc = 1.5035, iamp = 6.0272e-05, gm1 = 0.00028945, gm5 = 0.00044678, fc = 4.7348e+06, phc = -92.707, t0 = 72.106, shaper_pm_deg = 87.293, shaper_fc_mhz = 4.7348, shaper_t0_db = 72.106 |
| block ss_1v98_0c inj | qfall = 1.157e-14, qtot = -1.7874e-18, tret = 0.0045676, inj_q_fc = 11.57, return_q_fc = -11.572, return_ms = 4.4976 |
| block ff_1v62_70c csa_reset | FAILED: SpiceError: ngspice reported: Error: RHS "@m.xcsa.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat]" invalid (and 8 more); see /work/main/build/crossings/ff_1v62_70c/csa_reset/run.log |
| block ff_1v62_70c csa_loop | t_lf_db = 44.275, f_cross = 3.494e+06, ph_cross = -109.77, loop_gain_10k_db = 44.275, crossover_mhz = 3.494, csa_pm_deg = 70.234 |
| block ff_1v62_70c csa_start | vg_end = 0.76355, csa_end = 1.2406, vref_end = 1.1128, t_vg = 0.00035762, t_csa = 0.00035518, t_vref = 0.00034755, csa_pk = 1.3072, vg_settle_us = 347.62, csa_settle_us = 345.18, vref_settle_us = 337.55, csa_step_1ms_mv = 66.584 |
| block ff_1v62_70c shaper | rest = 0.96404, idd = -5.2476e-05, csa0 = 1.1193, vdsat6 = 0.15232, mina = 0.76613, minb = 0.56059, tpk = 2.791e-06, tstep = 2.0334e-06, endb = 0.96279, out_rest_v = 0.96404, amp_ua = 52.476, peak10_mv = 197.91, peak20_mv = 403.45, gain_mv_fc = 19.791, lin20_pct = 1.9284, peaking_us = 0.7576, return20_mv = -1.2483, margin20_mv = 408.26, noise_uv = 220.79, noise_e = 69.639 |
| block ff_1v62_70c shaper_loop | out_dc = 0.96554, inn_dc = 1.0007, iamp = 5.2476e-05, gm1 = 0.00021241, gm5 = 0.00033004, fc = 3.5642e+06, phc = -92.156, t0 = 66.588, shaper_pm_deg = 87.844, shaper_fc_mhz = 3.5642, shaper_t0_db = 66.588 |
| block ff_1v62_70c inj | qfall = 8.1853e-15, qtot = -1.2406e-18, tret = 0.002653, inj_q_fc = 8.1853, return_q_fc = -8.1865, return_ms = 2.583 |
| block ss_1v62_70c csa_reset | FAILED: SpiceError: ngspice reported: Error: RHS "@m.xcsa.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat]" invalid (and 8 more); see /work/main/build/crossings/ss_1v62_70c/csa_reset/run.log |
| block ss_1v62_70c csa_loop | t_lf_db = 44.801, f_cross = 4.1615e+06, ph_cross = -110.48, loop_gain_10k_db = 44.801, crossover_mhz = 4.1615, csa_pm_deg = 69.52 |
| block ss_1v62_70c csa_start | vg_end = 0.61226, csa_end = 1.1298, vref_end = 0.95229, t_vg = 0.00047611, t_csa = 0.00047085, t_vref = 0.00045644, csa_pk = 1.1816, vg_settle_us = 466.11, csa_settle_us = 460.85, vref_settle_us = 446.44, csa_step_1ms_mv = 51.775 |
| block ss_1v62_70c shaper | rest = 0.95233, idd = -5.6775e-05, csa0 = 1.1195, vdsat6 = 0.15963, mina = 0.75798, minb = 0.57354, tpk = 3.136e-06, tstep = 2.0334e-06, endb = 0.95505, out_rest_v = 0.95233, amp_ua = 56.775, peak10_mv = 194.35, peak20_mv = 378.79, gain_mv_fc = 19.435, lin20_pct = -2.5501, peaking_us = 1.1026, return20_mv = 2.7257, margin20_mv = 413.92, noise_uv = 196.65, noise_e = 63.161 |
| block ss_1v62_70c shaper_loop | out_dc = 0.95443, inn_dc = 0.99992, iamp = 5.6775e-05, gm1 = 0.0002253, gm5 = 0.00036958, fc = 3.6125e+06, phc = -92.492, t0 = 70.995, shaper_pm_deg = 87.508, shaper_fc_mhz = 3.6125, shaper_t0_db = 70.995 |
| block ss_1v62_70c inj | qfall = 1.1569e-14, qtot = -7.3075e-19, tret = 0.0043539, inj_q_fc = 11.569, return_q_fc = -11.569, return_ms = 4.2839 |
| block tt_passives_high csa_reset | FAILED: SpiceError: ngspice reported: Error: RHS "@m.xcsa.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat]" invalid (and 8 more); see /work/main/build/crossings/tt_passives_high/csa_reset/run.log |
| block tt_passives_high csa_loop | t_lf_db = 50.797, f_cross = 4.6248e+06, ph_cross = -110.3, loop_gain_10k_db = 50.797, crossover_mhz = 4.6249, csa_pm_deg = 69.695 |
| block tt_passives_high csa_start | vg_end = 0.68966, csa_end = 1.3007, vref_end = 1.1506, t_vg = 0.00049866, t_csa = 0.00049047, t_vref = 0.00048044, csa_pk = 1.3527, vg_settle_us = 488.66, csa_settle_us = 480.47, vref_settle_us = 470.44, csa_step_1ms_mv = 51.968 |
| block tt_passives_high shaper | rest = 1.2046, idd = -5.6107e-05, csa0 = 1.3714, vdsat6 = 0.13961, mina = 1.01, minb = 0.82553, tpk = 3.111e-06, tstep = 2.0335e-06, endb = 1.2071, out_rest_v = 1.2046, amp_ua = 56.107, peak10_mv = 194.6, peak20_mv = 379.11, gain_mv_fc = 19.46, lin20_pct = -2.5926, peaking_us = 1.0775, return20_mv = 2.442, margin20_mv = 685.92, noise_uv = 183.17, noise_e = 58.757 |
| block tt_passives_high shaper_loop | out_dc = 1.2068, inn_dc = 1.2518, iamp = 5.6107e-05, gm1 = 0.00025238, gm5 = 0.00038707, fc = 4.08e+06, phc = -93.74, t0 = 71.321, shaper_pm_deg = 86.26, shaper_fc_mhz = 4.08, shaper_t0_db = 71.322 |
| block tt_passives_high inj | qfall = 1.157e-14, qtot = -1.8483e-18, tret = 0.0040506, inj_q_fc = 11.57, return_q_fc = -11.572, return_ms = 3.9806 |
| block tt_passives_low csa_reset | FAILED: SpiceError: ngspice reported: Error: RHS "@m.xcsa.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat]" invalid (and 8 more); see /work/main/build/crossings/tt_passives_low/csa_reset/run.log |
| block tt_passives_low csa_loop | t_lf_db = 47.408, f_cross = 3.922e+06, ph_cross = -110.31, loop_gain_10k_db = 47.408, crossover_mhz = 3.922, csa_pm_deg = 69.688 |
| block tt_passives_low csa_start | vg_end = 0.68966, csa_end = 1.3007, vref_end = 1.1506, t_vg = 0.00034033, t_csa = 0.00034873, t_vref = 0.00033231, csa_pk = 1.3692, vg_settle_us = 330.33, csa_settle_us = 338.73, vref_settle_us = 322.31, csa_step_1ms_mv = 68.428 |
| block tt_passives_low shaper | rest = 1.2165, idd = -5.613e-05, csa0 = 1.3714, vdsat6 = 0.13961, mina = 1.0174, minb = 0.81067, tpk = 2.741e-06, tstep = 2.0335e-06, endb = 1.2153, out_rest_v = 1.2165, amp_ua = 56.13, peak10_mv = 199.09, peak20_mv = 405.78, gain_mv_fc = 19.909, lin20_pct = 1.9109, peaking_us = 0.70753, return20_mv = -1.143, margin20_mv = 671.06, noise_uv = 206.87, noise_e = 64.862 |
| block tt_passives_low shaper_loop | out_dc = 1.2181, inn_dc = 1.2518, iamp = 5.613e-05, gm1 = 0.00025238, gm5 = 0.00038726, fc = 4.4611e+06, phc = -94.744, t0 = 71.327, shaper_pm_deg = 85.256, shaper_fc_mhz = 4.4611, shaper_t0_db = 71.327 |
| block tt_passives_low inj | qfall = 8.1856e-15, qtot = -1.6543e-18, tret = 0.0032658, inj_q_fc = 8.1856, return_q_fc = -8.1873, return_ms = 3.1958 |
| block ss_passives_low csa_reset | FAILED: SpiceError: ngspice reported: Error: RHS "@m.xcsa.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat]" invalid (and 8 more); see /work/main/build/crossings/ss_passives_low/csa_reset/run.log |
| block ss_passives_low csa_loop | t_lf_db = 45.701, f_cross = 3.9378e+06, ph_cross = -110.21, loop_gain_10k_db = 45.701, crossover_mhz = 3.9378, csa_pm_deg = 69.792 |
| block ss_passives_low csa_start | vg_end = 0.31935, csa_end = 1.0198, vref_end = 0.85016, t_vg = 0.00038373, t_csa = 0.0004253, t_vref = 0.00029638, csa_pk = 1.0885, vg_settle_us = 373.73, csa_settle_us = 415.3, vref_settle_us = 286.38, csa_step_1ms_mv = 68.711 |
| block ss_passives_low shaper | rest = 0.9651, idd = -5.8264e-05, csa0 = 1.1197, vdsat6 = 0.13248, mina = 0.76602, minb = 0.55987, tpk = 2.716e-06, tstep = 2.0335e-06, endb = 0.9639, out_rest_v = 0.9651, amp_ua = 58.264, peak10_mv = 199.08, peak20_mv = 405.23, gain_mv_fc = 19.908, lin20_pct = 1.7751, peaking_us = 0.68248, return20_mv = -1.202, margin20_mv = 427.4, noise_uv = 197.05, noise_e = 61.785 |
| block ss_passives_low shaper_loop | out_dc = 0.96691, inn_dc = 0.99952, iamp = 5.8264e-05, gm1 = 0.00027412, gm5 = 0.00043723, fc = 4.831e+06, phc = -94.06, t0 = 72.457, shaper_pm_deg = 85.94, shaper_fc_mhz = 4.831, shaper_t0_db = 72.457 |
| block ss_passives_low inj | qfall = 8.1859e-15, qtot = -3.6653e-19, tret = 0.0038359, inj_q_fc = 8.1859, return_q_fc = -8.1862, return_ms = 3.7659 |
| block ff_passives_high csa_reset | FAILED: SpiceError: ngspice reported: Error: RHS "@m.xcsa.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat]" invalid (and 8 more); see /work/main/build/crossings/ff_passives_high/csa_reset/run.log |
| block ff_passives_high csa_loop | t_lf_db = 50.399, f_cross = 4.3061e+06, ph_cross = -110.33, loop_gain_10k_db = 50.399, crossover_mhz = 4.3061, csa_pm_deg = 69.669 |
| block ff_passives_high csa_start | vg_end = 1.108, csa_end = 1.5881, vref_end = 1.4723, t_vg = 0.00054013, t_csa = 0.00053038, t_vref = 0.00052899, csa_pk = 1.6397, vg_settle_us = 530.13, csa_settle_us = 520.38, vref_settle_us = 518.99, csa_step_1ms_mv = 51.655 |
| block ff_passives_high shaper | rest = 1.4558, idd = -5.4102e-05, csa0 = 1.6233, vdsat6 = 0.15232, mina = 1.2621, minb = 1.0793, tpk = 3.171e-06, tstep = 2.0334e-06, endb = 1.4586, out_rest_v = 1.4558, amp_ua = 54.102, peak10_mv = 193.64, peak20_mv = 376.49, gain_mv_fc = 19.364, lin20_pct = -2.7884, peaking_us = 1.1376, return20_mv = 2.847, margin20_mv = 926.96, noise_uv = 195.36, noise_e = 62.975 |
| block ff_passives_high shaper_loop | out_dc = 1.4577, inn_dc = 1.5047, iamp = 5.4102e-05, gm1 = 0.00022449, gm5 = 0.00033642, fc = 3.5227e+06, phc = -93.855, t0 = 66.269, shaper_pm_deg = 86.145, shaper_fc_mhz = 3.5227, shaper_t0_db = 66.269 |
| block ff_passives_high inj | qfall = 1.1571e-14, qtot = -6.3873e-18, tret = 0.0030443, inj_q_fc = 11.571, return_q_fc = -11.577, return_ms = 2.9743 |
| channel ss_1v98_0c chain | FAILED: TimeoutExpired: Command '['ngspice', '-b', '/work/main/build/crossings/ss_1v98_0c/chain/run.sp']' timed out after 599.9999765760003 seconds |
| channel ss_1v98_0c noise | code = 4, peaking_code = 1, gain_mv_fc = 20.14, peaking_us = 1.1298, tau_f_us = 4.9729, out_noise_uv = 556.1, enc_e = 172.34, shot_fraction_mf = 0.3403, shot_fraction_mpz = 0.3414, enc_full_shot_e = 193.16, share_pct_xdet_dleak = 38.64, share_pct_xcsa_xm1 = 18.88, share_pct_xreset_xmf = 11.08, share_pct_xcsa_xm2 = 5.78, share_pct_xbias_xrfbn = 3.07, share_pct_xcsa_xrs = 2.83, share_pct_xreset_xmf2 = 2.06, share_pct_xcsa_xm5 = 1.76, share_pct_xamp_xm1 = 1.65, share_pct_xamp_xm2 = 1.28, share_pct_xbias_xrbp = 1.16 |
| channel ss_1v98_0c linearity | code = 4, peaking_code = 1, inl_pct_cal = 0.1395, headroom_xm1_rest_mv_cal = 1286.2, headroom_xm1_q20_mv_cal = 1273.3, headroom_xm2_rest_mv_cal = 152.9, headroom_xm2_q20_mv_cal = 152.9, headroom_xm3_rest_mv_cal = 420.1, headroom_xm3_q20_mv_cal = 419.7, headroom_xm5_rest_mv_cal = 185.1, headroom_xm5_q20_mv_cal = 178.3, headroom_xm6_rest_mv_cal = 555, headroom_xm6_q20_mv_cal = 399.3, headroom_xm9_rest_mv_cal = 552.3, headroom_xm9_q20_mv_cal = 413.2, headroom_xm10_rest_mv_cal = 547, headroom_xm10_q20_mv_cal = 546, headroom_xm11_rest_mv_cal = 525.7, headroom_xm11_q20_mv_cal = 525.9, headroom_xm7_rest_mv_cal = 1248.9, headroom_xm7_q20_mv_cal = 1249.1, headroom_xm8_rest_mv_cal = 523.8, headroom_xm8_q20_mv_cal = 403, out_margin_mv_cal = 623.3, inl_pct_code0 = 0.1534, headroom_xm1_rest_mv_code0 = 1286.1, headroom_xm1_q20_mv_code0 = 1272.3, headroom_xm2_rest_mv_code0 = 152.9, headroom_xm2_q20_mv_code0 = 152.9, headroom_xm3_rest_mv_code0 = 426.5, headroom_xm3_q20_mv_code0 = 426, headroom_xm5_rest_mv_code0 = 184.8, headroom_xm5_q20_mv_code0 = 176.7, headroom_xm6_rest_mv_code0 = 548.7, headroom_xm6_q20_mv_code0 = 365.5, headroom_xm9_rest_mv_code0 = 546.5, headroom_xm9_q20_mv_code0 = 383, headroom_xm10_rest_mv_code0 = 547, headroom_xm10_q20_mv_code0 = 545.3, headroom_xm11_rest_mv_code0 = 531.5, headroom_xm11_q20_mv_code0 = 531.5, headroom_xm7_rest_mv_code0 = 1254.6, headroom_xm7_q20_mv_code0 = 1254.6, headroom_xm8_rest_mv_code0 = 518.3, headroom_xm8_q20_mv_code0 = 379, out_margin_mv_code0 = 533.6, inl_pct_code15 = 0.0814, headroom_xm1_rest_mv_code15 = 1286.3, headroom_xm1_q20_mv_code15 = 1275.6, headroom_xm2_rest_mv_code15 = 152.8, headroom_xm2_q20_mv_code15 = 152.6, headroom_xm3_rest_mv_code15 = 407.2, headroom_xm3_q20_mv_code15 = 407.3, headroom_xm5_rest_mv_code15 = 185.6, headroom_xm5_q20_mv_code15 = 180.6, headroom_xm6_rest_mv_code15 = 567.6, headroom_xm6_q20_mv_code15 = 450.9, headroom_xm9_rest_mv_code15 = 564, headroom_xm9_q20_mv_code15 = 460.4, headroom_xm10_rest_mv_code15 = 547, headroom_xm10_q20_mv_code15 = 546.6, headroom_xm11_rest_mv_code15 = 514.1, headroom_xm11_q20_mv_code15 = 514.6, headroom_xm7_rest_mv_code15 = 1237.4, headroom_xm7_q20_mv_code15 = 1238, headroom_xm8_rest_mv_code15 = 535, headroom_xm8_q20_mv_code15 = 449.6, out_margin_mv_code15 = 765.6, headroom_least_mv = 152.6, worst_code = 0, inl_pct = 0.1534 |
| channel ff_1v62_70c chain | FAILED: TimeoutExpired: Command '['ngspice', '-b', '/work/main/build/crossings/ff_1v62_70c/chain/run.sp']' timed out after 599.9999783690009 seconds |
| channel ff_1v62_70c noise | code = 11, peaking_code = 2, gain_mv_fc = 19.938, peaking_us = 0.9045, tau_f_us = 4.6581, out_noise_uv = 627.55, enc_e = 196.46, shot_fraction_mf = 0.3396, shot_fraction_mpz = 0.3384, enc_full_shot_e = 211.04, share_pct_xcsa_xm1 = 24.43, share_pct_xdet_dleak = 22.95, share_pct_xcsa_xm2 = 11.38, share_pct_xreset_xmf = 5.09, share_pct_xcsa_xrs = 5.02, share_pct_xbias_xrfbn = 4.87, share_pct_xamp_xm1 = 2.39, share_pct_xcsa_xm5 = 2.32, share_pct_xcsa_xm11 = 1.97, share_pct_xreset_xmf3 = 1.96, share_pct_xamp_xm2 = 1.82, share_pct_xcsa_xm13 = 1.32, share_pct_xamp_xm6 = 1.18, share_pct_xcsa_xm9 = 1.08 |
| channel ff_1v62_70c linearity | code = 11, peaking_code = 2, inl_pct_cal = 0.1376, headroom_xm1_rest_mv_cal = 953.3, headroom_xm1_q20_mv_cal = 940.9, headroom_xm2_rest_mv_cal = 73.2, headroom_xm2_q20_mv_cal = 73.2, headroom_xm3_rest_mv_cal = 392.9, headroom_xm3_q20_mv_cal = 392.6, headroom_xm5_rest_mv_cal = 83.9, headroom_xm5_q20_mv_cal = 74.4, headroom_xm6_rest_mv_cal = 314.4, headroom_xm6_q20_mv_cal = 147.8, headroom_xm9_rest_mv_cal = 300.8, headroom_xm9_q20_mv_cal = 151.6, headroom_xm10_rest_mv_cal = 219.6, headroom_xm10_q20_mv_cal = 218, headroom_xm11_rest_mv_cal = 629.8, headroom_xm11_q20_mv_cal = 629.9, headroom_xm7_rest_mv_cal = 1076.4, headroom_xm7_q20_mv_cal = 1076.5, headroom_xm8_rest_mv_cal = 264.2, headroom_xm8_q20_mv_cal = 139.3, out_margin_mv_cal = 524.9, inl_pct_code0 = 0.2681, headroom_xm1_rest_mv_code0 = 953.1, headroom_xm1_q20_mv_code0 = 939.1, headroom_xm2_rest_mv_code0 = 73.4, headroom_xm2_q20_mv_code0 = 73.4, headroom_xm3_rest_mv_code0 = 408.5, headroom_xm3_q20_mv_code0 = 408.1, headroom_xm5_rest_mv_code0 = 83.1, headroom_xm5_q20_mv_code0 = 68, headroom_xm6_rest_mv_code0 = 299.1, headroom_xm6_q20_mv_code0 = 74.5, headroom_xm9_rest_mv_code0 = 286.5, headroom_xm9_q20_mv_code0 = 86.2, headroom_xm10_rest_mv_code0 = 219.6, headroom_xm10_q20_mv_code0 = 214.6, headroom_xm11_rest_mv_code0 = 644.1, headroom_xm11_q20_mv_code0 = 644.1, headroom_xm7_rest_mv_code0 = 1090.5, headroom_xm7_q20_mv_code0 = 1090.5, headroom_xm8_rest_mv_code0 = 250.6, headroom_xm8_q20_mv_code0 = 80.8, out_margin_mv_code0 = 293.5, inl_pct_code15 = 0.0953, headroom_xm1_rest_mv_code15 = 953.4, headroom_xm1_q20_mv_code15 = 941.5, headroom_xm2_rest_mv_code15 = 73.2, headroom_xm2_q20_mv_code15 = 73.2, headroom_xm3_rest_mv_code15 = 388.6, headroom_xm3_q20_mv_code15 = 388.4, headroom_xm5_rest_mv_code15 = 84.1, headroom_xm5_q20_mv_code15 = 75.7, headroom_xm6_rest_mv_code15 = 318.5, headroom_xm6_q20_mv_code15 = 168.1, headroom_xm9_rest_mv_code15 = 304.7, headroom_xm9_q20_mv_code15 = 170.3, headroom_xm10_rest_mv_code15 = 219.6, headroom_xm10_q20_mv_code15 = 218.5, headroom_xm11_rest_mv_code15 = 625.9, headroom_xm11_q20_mv_code15 = 626.1, headroom_xm7_rest_mv_code15 = 1072.6, headroom_xm7_q20_mv_code15 = 1072.7, headroom_xm8_rest_mv_code15 = 268, headroom_xm8_q20_mv_code15 = 153, out_margin_mv_code15 = 573.5, headroom_least_mv = 68, worst_code = 0, inl_pct = 0.2681 |
| channel ss_1v62_70c chain | FAILED: TimeoutExpired: Command '['ngspice', '-b', '/work/main/build/crossings/ss_1v62_70c/chain/run.sp']' timed out after 599.9999859339996 seconds |
| channel ss_1v62_70c noise | code = 4, peaking_code = 1, gain_mv_fc = 19.813, peaking_us = 1.2159, tau_f_us = 5.1477, out_noise_uv = 607.1, enc_e = 191.25, shot_fraction_mf = 0.3967, shot_fraction_mpz = 0.3982, enc_full_shot_e = 209.73, share_pct_xdet_dleak = 33.42, share_pct_xcsa_xm1 = 19.93, share_pct_xreset_xmf = 11.15, share_pct_xcsa_xm2 = 6.9, share_pct_xbias_xrfbn = 3.8, share_pct_xcsa_xrs = 3.29, share_pct_xreset_xmf2 = 2.07, share_pct_xcsa_xm5 = 1.95, share_pct_xamp_xm1 = 1.82, share_pct_xamp_xm2 = 1.45, share_pct_xcsa_xm11 = 1.25, share_pct_xbias_xrbp = 1.15 |
| channel ss_1v62_70c linearity | code = 4, peaking_code = 1, inl_pct_cal = 0.2034, headroom_xm1_rest_mv_cal = 875.9, headroom_xm1_q20_mv_cal = 862, headroom_xm2_rest_mv_cal = 121.4, headroom_xm2_q20_mv_cal = 121.4, headroom_xm3_rest_mv_cal = 124.9, headroom_xm3_q20_mv_cal = 124.5, headroom_xm5_rest_mv_cal = 155.9, headroom_xm5_q20_mv_cal = 148.5, headroom_xm6_rest_mv_cal = 437.2, headroom_xm6_q20_mv_cal = 278.5, headroom_xm9_rest_mv_cal = 419.3, headroom_xm9_q20_mv_cal = 277.5, headroom_xm10_rest_mv_cal = 402.2, headroom_xm10_q20_mv_cal = 401, headroom_xm11_rest_mv_cal = 372.8, headroom_xm11_q20_mv_cal = 373, headroom_xm7_rest_mv_cal = 989.8, headroom_xm7_q20_mv_cal = 989.9, headroom_xm8_rest_mv_cal = 379.1, headroom_xm8_q20_mv_cal = 260.3, out_margin_mv_cal = 342.3, inl_pct_code0 = 0.2175, headroom_xm1_rest_mv_code0 = 875.8, headroom_xm1_q20_mv_code0 = 861.2, headroom_xm2_rest_mv_code0 = 121.6, headroom_xm2_q20_mv_code0 = 121.6, headroom_xm3_rest_mv_code0 = 131.4, headroom_xm3_q20_mv_code0 = 130.9, headroom_xm5_rest_mv_code0 = 155.6, headroom_xm5_q20_mv_code0 = 146.9, headroom_xm6_rest_mv_code0 = 430.7, headroom_xm6_q20_mv_code0 = 248.2, headroom_xm9_rest_mv_code0 = 413.3, headroom_xm9_q20_mv_code0 = 250.4, headroom_xm10_rest_mv_code0 = 402.2, headroom_xm10_q20_mv_code0 = 400.2, headroom_xm11_rest_mv_code0 = 378.8, headroom_xm11_q20_mv_code0 = 378.9, headroom_xm7_rest_mv_code0 = 995.7, headroom_xm7_q20_mv_code0 = 995.7, headroom_xm8_rest_mv_code0 = 373.4, headroom_xm8_q20_mv_code0 = 234.6, out_margin_mv_code0 = 252.8, inl_pct_code15 = 0.1273, headroom_xm1_rest_mv_code15 = 876.2, headroom_xm1_q20_mv_code15 = 864.1, headroom_xm2_rest_mv_code15 = 121.1, headroom_xm2_q20_mv_code15 = 121.1, headroom_xm3_rest_mv_code15 = 111.4, headroom_xm3_q20_mv_code15 = 111.5, headroom_xm5_rest_mv_code15 = 156.4, headroom_xm5_q20_mv_code15 = 151.1, headroom_xm6_rest_mv_code15 = 450.5, headroom_xm6_q20_mv_code15 = 332.5, headroom_xm9_rest_mv_code15 = 431.6, headroom_xm9_q20_mv_code15 = 327, headroom_xm10_rest_mv_code15 = 402.2, headroom_xm10_q20_mv_code15 = 401.7, headroom_xm11_rest_mv_code15 = 360.5, headroom_xm11_q20_mv_code15 = 361.2, headroom_xm7_rest_mv_code15 = 977.7, headroom_xm7_q20_mv_code15 = 978.3, headroom_xm8_rest_mv_code15 = 390.8, headroom_xm8_q20_mv_code15 = 303.5, out_margin_mv_code15 = 484.3, headroom_least_mv = 111.4, worst_code = 0, inl_pct = 0.2175 |
| channel tt_passives_high chain | FAILED: TimeoutExpired: Command '['ngspice', '-b', '/work/main/build/crossings/tt_passives_high/chain/run.sp']' timed out after 599.9999772069987 seconds |
| channel tt_passives_high noise | code = 4, peaking_code = 1, gain_mv_fc = 20.032, peaking_us = 1.1797, tau_f_us = 4.8596, out_noise_uv = 585.64, enc_e = 182.47, shot_fraction_mf = 0.3955, shot_fraction_mpz = 0.3959, enc_full_shot_e = 201.38, share_pct_xdet_dleak = 35.8, share_pct_xcsa_xm1 = 19.15, share_pct_xreset_xmf = 11.9, share_pct_xcsa_xm2 = 6.43, share_pct_xbias_xrfbn = 3.46, share_pct_xcsa_xrs = 3.12, share_pct_xreset_xmf2 = 2.27, share_pct_xcsa_xm5 = 1.81, share_pct_xamp_xm1 = 1.65, share_pct_xamp_xm2 = 1.29, share_pct_xcsa_xm11 = 1.1, share_pct_xbias_xrbp = 1.06 |
| channel tt_passives_high linearity | code = 4, peaking_code = 1, inl_pct_cal = 0.1419, headroom_xm1_rest_mv_cal = 1054.3, headroom_xm1_q20_mv_cal = 1041.6, headroom_xm2_rest_mv_cal = 161.8, headroom_xm2_q20_mv_cal = 161.8, headroom_xm3_rest_mv_cal = 302.6, headroom_xm3_q20_mv_cal = 302.2, headroom_xm5_rest_mv_cal = 181.7, headroom_xm5_q20_mv_cal = 174.1, headroom_xm6_rest_mv_cal = 429.8, headroom_xm6_q20_mv_cal = 274.3, headroom_xm9_rest_mv_cal = 426.4, headroom_xm9_q20_mv_cal = 287, headroom_xm10_rest_mv_cal = 398.9, headroom_xm10_q20_mv_cal = 397.7, headroom_xm11_rest_mv_cal = 573.4, headroom_xm11_q20_mv_cal = 573.5, headroom_xm7_rest_mv_cal = 1168.8, headroom_xm7_q20_mv_cal = 1168.9, headroom_xm8_rest_mv_cal = 394.4, headroom_xm8_q20_mv_cal = 275.4, out_margin_mv_cal = 557.4, inl_pct_code0 = 0.1467, headroom_xm1_rest_mv_code0 = 1054.3, headroom_xm1_q20_mv_code0 = 1040.7, headroom_xm2_rest_mv_code0 = 161.9, headroom_xm2_q20_mv_code0 = 161.9, headroom_xm3_rest_mv_code0 = 308.9, headroom_xm3_q20_mv_code0 = 308.4, headroom_xm5_rest_mv_code0 = 181.5, headroom_xm5_q20_mv_code0 = 172.3, headroom_xm6_rest_mv_code0 = 423.6, headroom_xm6_q20_mv_code0 = 242.7, headroom_xm9_rest_mv_code0 = 420.7, headroom_xm9_q20_mv_code0 = 258.7, headroom_xm10_rest_mv_code0 = 398.9, headroom_xm10_q20_mv_code0 = 397, headroom_xm11_rest_mv_code0 = 579.1, headroom_xm11_q20_mv_code0 = 579.1, headroom_xm7_rest_mv_code0 = 1174.4, headroom_xm7_q20_mv_code0 = 1174.4, headroom_xm8_rest_mv_code0 = 389, headroom_xm8_q20_mv_code0 = 250.5, out_margin_mv_code0 = 467.6, inl_pct_code15 = 0.086, headroom_xm1_rest_mv_code15 = 1054.5, headroom_xm1_q20_mv_code15 = 1043.7, headroom_xm2_rest_mv_code15 = 161.7, headroom_xm2_q20_mv_code15 = 161.5, headroom_xm3_rest_mv_code15 = 289.7, headroom_xm3_q20_mv_code15 = 289.8, headroom_xm5_rest_mv_code15 = 182.3, headroom_xm5_q20_mv_code15 = 176.8, headroom_xm6_rest_mv_code15 = 442.3, headroom_xm6_q20_mv_code15 = 326.4, headroom_xm9_rest_mv_code15 = 438, headroom_xm9_q20_mv_code15 = 334.7, headroom_xm10_rest_mv_code15 = 398.9, headroom_xm10_q20_mv_code15 = 398.4, headroom_xm11_rest_mv_code15 = 561.9, headroom_xm11_q20_mv_code15 = 562.3, headroom_xm7_rest_mv_code15 = 1157.4, headroom_xm7_q20_mv_code15 = 1157.9, headroom_xm8_rest_mv_code15 = 405.5, headroom_xm8_q20_mv_code15 = 319.3, out_margin_mv_code15 = 700, headroom_least_mv = 161.5, worst_code = 0, inl_pct = 0.1467 |
| channel tt_passives_low chain | FAILED: TimeoutExpired: Command '['ngspice', '-b', '/work/main/build/crossings/tt_passives_low/chain/run.sp']' timed out after 599.9999788200003 seconds |
| channel tt_passives_low noise | code = 11, peaking_code = 2, gain_mv_fc = 20.198, peaking_us = 0.848, tau_f_us = 4.3925, out_noise_uv = 585.82, enc_e = 181.03, shot_fraction_mf = 0.321, shot_fraction_mpz = 0.3212, enc_full_shot_e = 196.28, share_pct_xdet_dleak = 25.59, share_pct_xcsa_xm1 = 24.02, share_pct_xcsa_xm2 = 10.23, share_pct_xreset_xmf = 5.39, share_pct_xcsa_xrs = 4.65, share_pct_xbias_xrfbn = 4.32, share_pct_xamp_xm1 = 2.4, share_pct_xcsa_xm5 = 2.24, share_pct_xreset_xmf3 = 2.05, share_pct_xamp_xm2 = 1.79, share_pct_xcsa_xm11 = 1.71, share_pct_xcsa_xm13 = 1.13, share_pct_xamp_xm6 = 1.11 |
| channel tt_passives_low linearity | code = 11, peaking_code = 2, inl_pct_cal = 0.1422, headroom_xm1_rest_mv_cal = 1193.1, headroom_xm1_q20_mv_cal = 1180.8, headroom_xm2_rest_mv_cal = 75.2, headroom_xm2_q20_mv_cal = 75.2, headroom_xm3_rest_mv_cal = 515, headroom_xm3_q20_mv_cal = 514.8, headroom_xm5_rest_mv_cal = 93.1, headroom_xm5_q20_mv_cal = 85.1, headroom_xm6_rest_mv_cal = 445.5, headroom_xm6_q20_mv_cal = 278.7, headroom_xm9_rest_mv_cal = 434.1, headroom_xm9_q20_mv_cal = 286, headroom_xm10_rest_mv_cal = 399, headroom_xm10_q20_mv_cal = 397.5, headroom_xm11_rest_mv_cal = 564.7, headroom_xm11_q20_mv_cal = 564.8, headroom_xm7_rest_mv_cal = 1160.7, headroom_xm7_q20_mv_cal = 1160.8, headroom_xm8_rest_mv_cal = 401.7, headroom_xm8_q20_mv_cal = 273.1, out_margin_mv_cal = 570.8, inl_pct_code0 = 0.2682, headroom_xm1_rest_mv_code0 = 1193, headroom_xm1_q20_mv_code0 = 1178.7, headroom_xm2_rest_mv_code0 = 75.3, headroom_xm2_q20_mv_code0 = 75.2, headroom_xm3_rest_mv_code0 = 529.7, headroom_xm3_q20_mv_code0 = 529.3, headroom_xm5_rest_mv_code0 = 92.5, headroom_xm5_q20_mv_code0 = 80.7, headroom_xm6_rest_mv_code0 = 431.1, headroom_xm6_q20_mv_code0 = 198.5, headroom_xm9_rest_mv_code0 = 420.6, headroom_xm9_q20_mv_code0 = 212.6, headroom_xm10_rest_mv_code0 = 399, headroom_xm10_q20_mv_code0 = 394.1, headroom_xm11_rest_mv_code0 = 578.2, headroom_xm11_q20_mv_code0 = 578.2, headroom_xm7_rest_mv_code0 = 1174.1, headroom_xm7_q20_mv_code0 = 1174.1, headroom_xm8_rest_mv_code0 = 388.7, headroom_xm8_q20_mv_code0 = 210.9, out_margin_mv_code0 = 337.6, inl_pct_code15 = 0.1043, headroom_xm1_rest_mv_code15 = 1193.2, headroom_xm1_q20_mv_code15 = 1181.4, headroom_xm2_rest_mv_code15 = 75.1, headroom_xm2_q20_mv_code15 = 74.9, headroom_xm3_rest_mv_code15 = 511, headroom_xm3_q20_mv_code15 = 510.8, headroom_xm5_rest_mv_code15 = 93.3, headroom_xm5_q20_mv_code15 = 86, headroom_xm6_rest_mv_code15 = 449.4, headroom_xm6_q20_mv_code15 = 294.7, headroom_xm9_rest_mv_code15 = 437.8, headroom_xm9_q20_mv_code15 = 301.7, headroom_xm10_rest_mv_code15 = 399, headroom_xm10_q20_mv_code15 = 397.9, headroom_xm11_rest_mv_code15 = 561, headroom_xm11_q20_mv_code15 = 561.1, headroom_xm7_rest_mv_code15 = 1157.1, headroom_xm7_q20_mv_code15 = 1157.2, headroom_xm8_rest_mv_code15 = 405.2, headroom_xm8_q20_mv_code15 = 288.6, out_margin_mv_code15 = 619.8, headroom_least_mv = 74.9, worst_code = 0, inl_pct = 0.2682 |
| channel ss_passives_low chain | FAILED: TimeoutExpired: Command '['ngspice', '-b', '/work/main/build/crossings/ss_passives_low/chain/run.sp']' timed out after 599.9999787799989 seconds |
| channel ss_passives_low noise | code = 11, peaking_code = 2, gain_mv_fc = 20.187, peaking_us = 0.8247, tau_f_us = 4.5181, out_noise_uv = 551.56, enc_e = 170.53, shot_fraction_mf = 0.2805, shot_fraction_mpz = 0.2816, enc_full_shot_e = 187.01, share_pct_xdet_dleak = 27.97, share_pct_xcsa_xm1 = 23.33, share_pct_xcsa_xm2 = 9.39, share_pct_xreset_xmf = 5.17, share_pct_xcsa_xrs = 4.35, share_pct_xbias_xrfbn = 4, share_pct_xamp_xm1 = 2.46, share_pct_xcsa_xm5 = 2.21, share_pct_xreset_xmf3 = 1.95, share_pct_xamp_xm2 = 1.85, share_pct_xcsa_xm11 = 1.5, share_pct_xbias_xrbp = 1.12, share_pct_xamp_xm6 = 1.06 |
| channel ss_passives_low linearity | code = 11, peaking_code = 2, inl_pct_cal = 0.1618, headroom_xm1_rest_mv_cal = 1070.1, headroom_xm1_q20_mv_cal = 1057.3, headroom_xm2_rest_mv_cal = 67, headroom_xm2_q20_mv_cal = 67, headroom_xm3_rest_mv_cal = 283.3, headroom_xm3_q20_mv_cal = 283, headroom_xm5_rest_mv_cal = 86.7, headroom_xm5_q20_mv_cal = 79.3, headroom_xm6_rest_mv_cal = 575, headroom_xm6_q20_mv_cal = 401.7, headroom_xm9_rest_mv_cal = 555.3, headroom_xm9_q20_mv_cal = 404.9, headroom_xm10_rest_mv_cal = 544, headroom_xm10_q20_mv_cal = 542.5, headroom_xm11_rest_mv_cal = 177.1, headroom_xm11_q20_mv_cal = 177.2, headroom_xm7_rest_mv_cal = 896.1, headroom_xm7_q20_mv_cal = 896.2, headroom_xm8_rest_mv_cal = 516.4, headroom_xm8_q20_mv_cal = 387.1, out_margin_mv_cal = 279.5, inl_pct_code0 = 0.3176, headroom_xm1_rest_mv_code0 = 1070, headroom_xm1_q20_mv_code0 = 1055.1, headroom_xm2_rest_mv_code0 = 67.2, headroom_xm2_q20_mv_code0 = 67.2, headroom_xm3_rest_mv_code0 = 298.1, headroom_xm3_q20_mv_code0 = 297.8, headroom_xm5_rest_mv_code0 = 86.1, headroom_xm5_q20_mv_code0 = 75.5, headroom_xm6_rest_mv_code0 = 560.4, headroom_xm6_q20_mv_code0 = 319.9, headroom_xm9_rest_mv_code0 = 541.5, headroom_xm9_q20_mv_code0 = 328.5, headroom_xm10_rest_mv_code0 = 544, headroom_xm10_q20_mv_code0 = 539, headroom_xm11_rest_mv_code0 = 190.8, headroom_xm11_q20_mv_code0 = 190.8, headroom_xm7_rest_mv_code0 = 909.6, headroom_xm7_q20_mv_code0 = 909.6, headroom_xm8_rest_mv_code0 = 503.3, headroom_xm8_q20_mv_code0 = 322.5, out_margin_mv_code0 = 47.7, inl_pct_code15 = 0.1202, headroom_xm1_rest_mv_code15 = 1070.2, headroom_xm1_q20_mv_code15 = 1057.9, headroom_xm2_rest_mv_code15 = 66.9, headroom_xm2_q20_mv_code15 = 66.8, headroom_xm3_rest_mv_code15 = 279.3, headroom_xm3_q20_mv_code15 = 279.1, headroom_xm5_rest_mv_code15 = 86.8, headroom_xm5_q20_mv_code15 = 80.1, headroom_xm6_rest_mv_code15 = 578.9, headroom_xm6_q20_mv_code15 = 418.4, headroom_xm9_rest_mv_code15 = 559, headroom_xm9_q20_mv_code15 = 419.6, headroom_xm10_rest_mv_code15 = 544, headroom_xm10_q20_mv_code15 = 542.9, headroom_xm11_rest_mv_code15 = 173.4, headroom_xm11_q20_mv_code15 = 173.5, headroom_xm7_rest_mv_code15 = 892.4, headroom_xm7_q20_mv_code15 = 892.5, headroom_xm8_rest_mv_code15 = 520, headroom_xm8_q20_mv_code15 = 403, out_margin_mv_code15 = 328.5, headroom_least_mv = 66.8, worst_code = 0, inl_pct = 0.3176 |
| channel ff_passives_high chain | FAILED: TimeoutExpired: Command '['ngspice', '-b', '/work/main/build/crossings/ff_passives_high/chain/run.sp']' timed out after 599.9999800330006 seconds |
| channel ff_passives_high noise | code = 4, peaking_code = 1, gain_mv_fc = 19.908, peaking_us = 1.241, tau_f_us = 4.9597, out_noise_uv = 621.96, enc_e = 195, shot_fraction_mf = 0.429, shot_fraction_mpz = 0.4282, enc_full_shot_e = 212.69, share_pct_xdet_dleak = 32.92, share_pct_xcsa_xm1 = 20.1, share_pct_xreset_xmf = 11.83, share_pct_xcsa_xm2 = 7.16, share_pct_xbias_xrfbn = 3.9, share_pct_xcsa_xrs = 3.42, share_pct_xreset_xmf2 = 2.31, share_pct_xcsa_xm5 = 1.88, share_pct_xamp_xm1 = 1.66, share_pct_xamp_xm2 = 1.3, share_pct_xcsa_xm11 = 1.27, share_pct_xamp_xm6 = 1 |
| channel ff_passives_high linearity | code = 4, peaking_code = 1, inl_pct_cal = 0.1105, headroom_xm1_rest_mv_cal = 1146.9, headroom_xm1_q20_mv_cal = 1134.3, headroom_xm2_rest_mv_cal = 176.4, headroom_xm2_q20_mv_cal = 176.4, headroom_xm3_rest_mv_cal = 500.6, headroom_xm3_q20_mv_cal = 500.2, headroom_xm5_rest_mv_cal = 194.6, headroom_xm5_q20_mv_cal = 185.2, headroom_xm6_rest_mv_cal = 288.4, headroom_xm6_q20_mv_cal = 134.6, headroom_xm9_rest_mv_cal = 294.3, headroom_xm9_q20_mv_cal = 155.8, headroom_xm10_rest_mv_cal = 222, headroom_xm10_q20_mv_cal = 220.9, headroom_xm11_rest_mv_cal = 982.2, headroom_xm11_q20_mv_cal = 982.3, headroom_xm7_rest_mv_cal = 1433.2, headroom_xm7_q20_mv_cal = 1433.3, headroom_xm8_rest_mv_cal = 267.7, headroom_xm8_q20_mv_cal = 150.7, out_margin_mv_cal = 866.7, inl_pct_code0 = 0.1044, headroom_xm1_rest_mv_code0 = 1146.8, headroom_xm1_q20_mv_code0 = 1133.5, headroom_xm2_rest_mv_code0 = 176.5, headroom_xm2_q20_mv_code0 = 176.5, headroom_xm3_rest_mv_code0 = 507.3, headroom_xm3_q20_mv_code0 = 506.8, headroom_xm5_rest_mv_code0 = 194.2, headroom_xm5_q20_mv_code0 = 182.8, headroom_xm6_rest_mv_code0 = 281.8, headroom_xm6_q20_mv_code0 = 105.3, headroom_xm9_rest_mv_code0 = 288.4, headroom_xm9_q20_mv_code0 = 129.3, headroom_xm10_rest_mv_code0 = 222, headroom_xm10_q20_mv_code0 = 220.2, headroom_xm11_rest_mv_code0 = 988.1, headroom_xm11_q20_mv_code0 = 988.1, headroom_xm7_rest_mv_code0 = 1439.1, headroom_xm7_q20_mv_code0 = 1439.1, headroom_xm8_rest_mv_code0 = 262, headroom_xm8_q20_mv_code0 = 125.8, out_margin_mv_code0 = 777, inl_pct_code15 = 0.0615, headroom_xm1_rest_mv_code15 = 1147, headroom_xm1_q20_mv_code15 = 1136.3, headroom_xm2_rest_mv_code15 = 176.3, headroom_xm2_q20_mv_code15 = 176, headroom_xm3_rest_mv_code15 = 486.9, headroom_xm3_q20_mv_code15 = 486.9, headroom_xm5_rest_mv_code15 = 195.2, headroom_xm5_q20_mv_code15 = 188.9, headroom_xm6_rest_mv_code15 = 301.8, headroom_xm6_q20_mv_code15 = 188, headroom_xm9_rest_mv_code15 = 306.5, headroom_xm9_q20_mv_code15 = 204.3, headroom_xm10_rest_mv_code15 = 222, headroom_xm10_q20_mv_code15 = 221.6, headroom_xm11_rest_mv_code15 = 970, headroom_xm11_q20_mv_code15 = 970.6, headroom_xm7_rest_mv_code15 = 1421.2, headroom_xm7_q20_mv_code15 = 1421.8, headroom_xm8_rest_mv_code15 = 279.3, headroom_xm8_q20_mv_code15 = 192.7, out_margin_mv_code15 = 1008.9, headroom_least_mv = 105.3, worst_code = 4, inl_pct = 0.1105 |
| reset chain | FAILED: RuntimeError: signoff sim at ss_cold exited 1: ['Not a sign-off. Schematic of ormex_bias, ormex_reset, ormex_inj, ormex_shaper_net, ormex_shaper_amp; runs in build/signoff/ormex.sim.chain/spec'] |
| reset linearity | linearity ss_cold rcode=0.0: code=4, peaking_code=1, inl_pct_cal=0.1919, headroom_xm1_rest_mv_cal=945.3, headroom_xm1_q20_mv_cal=931.6, headroom_xm2_rest_mv_cal=143, headroom_xm2_q20_mv_cal=143, headroom_xm3_rest_mv_cal=98.7, headroom_xm3_q20_mv_cal=98.3, headroom_xm5_rest_mv_cal=166.6, headroom_xm5_q20_mv_cal=159.7, headroom_xm6_rest_mv_cal=553.6, headroom_xm6_q20_mv_cal=394.5, headroom_xm9_rest_mv_cal=539, headroom_xm9_q20_mv_cal=398, headroom_xm10_rest_mv_cal=543.9, headroom_xm10_q20_mv_cal=542.7, headroom_xm11_rest_mv_cal=194.2, headroom_xm11_q20_mv_cal=194.3, headroom_xm7_rest_mv_cal=912.5, headroom_xm7_q20_mv_cal=912.6, headroom_xm8_rest_mv_cal=500.9, headroom_xm8_q20_mv_cal=381.3, out_margin_mv_cal=267.8, inl_pct_code0=0.2135, headroom_xm1_rest_mv_code0=945.1, headroom_xm1_q20_mv_code0=930.6, headroom_xm2_rest_mv_code0=143.1, headroom_xm2_q20_mv_code0=143.1, headroom_xm3_rest_mv_code0=105 and 41 more<br>linearity ss_cold rcode=7.0: code=4, peaking_code=1, inl_pct_cal=0.2024, headroom_xm1_rest_mv_cal=945.8, headroom_xm1_q20_mv_cal=932, headroom_xm2_rest_mv_cal=142.4, headroom_xm2_q20_mv_cal=142.4, headroom_xm3_rest_mv_cal=79.2, headroom_xm3_q20_mv_cal=78.9, headroom_xm5_rest_mv_cal=167.4, headroom_xm5_q20_mv_cal=160.5, headroom_xm6_rest_mv_cal=572.8, headroom_xm6_q20_mv_cal=413.6, headroom_xm9_rest_mv_cal=556.8, headroom_xm9_q20_mv_cal=415.8, headroom_xm10_rest_mv_cal=543.8, headroom_xm10_q20_mv_cal=542.7, headroom_xm11_rest_mv_cal=176.5, headroom_xm11_q20_mv_cal=176.7, headroom_xm7_rest_mv_cal=895, headroom_xm7_q20_mv_cal=895.2, headroom_xm8_rest_mv_cal=518, headroom_xm8_q20_mv_cal=398.6, out_margin_mv_cal=268.4, inl_pct_code0=0.2221, headroom_xm1_rest_mv_code0=945.6, headroom_xm1_q20_mv_code0=931, headroom_xm2_rest_mv_code0=142.6, headroom_xm2_q20_mv_code0=142.6, headroom_xm3_rest_mv_code0=85.5 and 41 more<br>row inl, met on the schematic: 0.2221 % (at most 1) at ss_cold rcode=7.0; 2 values from 0.2135 to 0.2221<br>linearity ff_hot rcode=0.0: code=11, peaking_code=2, inl_pct_cal=0.1186, headroom_xm1_rest_mv_cal=1300.6, headroom_xm1_q20_mv_cal=1288.2, headroom_xm2_rest_mv_cal=78.9, headroom_xm2_q20_mv_cal=78.9, headroom_xm3_rest_mv_cal=742.8, headroom_xm3_q20_mv_cal=742.5, headroom_xm5_rest_mv_cal=96.1, headroom_xm5_q20_mv_cal=86.4, headroom_xm6_rest_mv_cal=298.9, headroom_xm6_q20_mv_cal=134.5, headroom_xm9_rest_mv_cal=294.7, headroom_xm9_q20_mv_cal=146.9, headroom_xm10_rest_mv_cal=222.1, headroom_xm10_q20_mv_cal=220.7, headroom_xm11_rest_mv_cal=980.6, headroom_xm11_q20_mv_cal=980.7, headroom_xm7_rest_mv_cal=1432.3, headroom_xm7_q20_mv_cal=1432.4, headroom_xm8_rest_mv_cal=267.8, headroom_xm8_q20_mv_cal=141.8, out_margin_mv_cal=881.2, inl_pct_code0=0.2368, headroom_xm1_rest_mv_code0=1300.4, headroom_xm1_q20_mv_code0=1286.4, headroom_xm2_rest_mv_code0=79, headroom_xm2_q20_mv_code0=79, headroom_xm3_rest_mv_code0=758.4 and 41 more<br>linearity ff_hot rcode=7.0: code=11, peaking_code=2, inl_pct_cal=0.105, headroom_xm1_rest_mv_cal=1300.7, headroom_xm1_q20_mv_cal=1288.5, headroom_xm2_rest_mv_cal=78.7, headroom_xm2_q20_mv_cal=78.7, headroom_xm3_rest_mv_cal=724.6, headroom_xm3_q20_mv_cal=724.3, headroom_xm5_rest_mv_cal=97, headroom_xm5_q20_mv_cal=87.7, headroom_xm6_rest_mv_cal=316.7, headroom_xm6_q20_mv_cal=152.4, headroom_xm9_rest_mv_cal=311.3, headroom_xm9_q20_mv_cal=163.5, headroom_xm10_rest_mv_cal=222.1, headroom_xm10_q20_mv_cal=220.7, headroom_xm11_rest_mv_cal=964.1, headroom_xm11_q20_mv_cal=964.1, headroom_xm7_rest_mv_cal=1415.9, headroom_xm7_q20_mv_cal=1416, headroom_xm8_rest_mv_cal=283.8, headroom_xm8_q20_mv_cal=157.5, out_margin_mv_cal=881.6, inl_pct_code0=0.1872, headroom_xm1_rest_mv_code0=1300.6, headroom_xm1_q20_mv_code0=1286.6, headroom_xm2_rest_mv_code0=78.9, headroom_xm2_q20_mv_code0=78.9, headroom_xm3_rest_mv_code0=740.1 and 41 more<br>row inl, met on the schematic: 0.2368 % (at most 1) at ff_hot rcode=0.0; 2 values from 0.1872 to 0.2368 |
