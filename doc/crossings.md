# Crossings

Written by `make crossings` (benches/crossings.py), which ran each bench below once, outside sign-off,
on the schematic. Nothing here gates CI. A failed run is listed with its reason.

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
| block tt_passives_high csa_reset | vdsat_follower_source = 0.18385, gm_input_ms = 2.367, id_input_ua = -249.73, fold_v = 0.58061, core_v = 0.96214, irst_na = 2.5019, vrep_v = 0.65675, in_v = 1.1597, csa_v = 1.2775, vg_v = 0.65589, vref_v = 1.1506, csa_pk = 1.3348, csa_pk20 = 1.3918, csa_base20 = 1.2775, icsa = -0.00029845, irst = -1.4878e-06, ibias = -2.5333e-05, t1 = 8.115e-06, t2 = 1.2752e-05, vsd_mf_mv = 117.87, csa_step_mv = 57.327, csa_step_err_pct = -13.794, tau_f_us = 4.6369, i_csa_ua = 298.45, i_reset_ua = 1.4878, i_bias_ua = 25.333, csa_step20_mv = 114.22, follower_margin20_mv = 224.4 |
| block tt_passives_high csa_loop | t_lf_db = 63.654, f_cross = 6.0534e+06, ph_cross = 257.48, loop_gain_10k_db = 63.654, crossover_mhz = 6.0534, csa_pm_deg = 437.48 |
| block tt_passives_high csa_start | vg_end = 0.65587, csa_end = 1.2775, vref_end = 1.1506, t_vg = 0.00049831, t_csa = 0.00048881, t_vref = 0.00048047, csa_pk = 1.3353, vg_settle_us = 488.31, csa_settle_us = 478.81, vref_settle_us = 470.47, csa_step_1ms_mv = 57.794 |
| block tt_passives_high shaper | rest = 1.1958, idd = -5.609e-05, csa0 = 1.3714, vdsat6 = 0.13961, mina = 1.0026, minb = 0.82042, tpk = 3.241e-06, tstep = 2.0291e-06, endb = 1.1976, out_rest_v = 1.1958, amp_ua = 56.09, peak10_mv = 193.22, peak20_mv = 375.36, gain_mv_fc = 19.322, lin20_pct = -2.8651, peaking_us = 1.2119, return20_mv = 1.869, margin20_mv = 680.81, noise_uv = 173.16, noise_e = 55.943 |
| block tt_passives_high shaper_loop | out_dc = 0.37018, inn_dc = 1.252, iamp = 5.2997e-05, gm1 = 0.00025274, gm5 = 0.0003584, fc = 4.876e+06, phc = -102.83, t0 = 50.624, shaper_pm_deg = 77.174, shaper_fc_mhz = 4.876, shaper_t0_db = 50.624 |
| block tt_passives_high inj | qfall = 1.157e-14, qtot = -1.8483e-18, tret = 0.0040506, inj_q_fc = 11.57, return_q_fc = -11.572, return_ms = 3.9806 |
| channel tt_passives_high chain | peak_mv = 175.24, inj_peak_mv = 202.34, return_edge_mv = 0.484, return_edge_pct = 0.121, inj2_peak_mv = 202.33, inj_repeat_pct = -0.005 |
| channel tt_passives_high noise | FAILED: RuntimeError: benches/noise.py exited 1: ['RuntimeError: no device xmf in cell ormex_reset of $SIGNOFF_NETLIST'] |
| channel tt_passives_high linearity | code = 2, inl_pct_cal = 0.094, csa_margin_mv_cal = 204.9, core_margin_mv_cal = 369.7, out_margin_mv_cal = 553.6, inl_pct_code0 = 0.0724, csa_margin_mv_code0 = 197.3, core_margin_mv_code0 = 361.3, out_margin_mv_code0 = 530.6, inl_pct_code15 = 0.1157, csa_margin_mv_code15 = 241.6, core_margin_mv_code15 = 408.4, out_margin_mv_code15 = 661.6, worst_code = 15, inl_pct = 0.1157 |
