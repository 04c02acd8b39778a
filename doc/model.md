# Noise and gain model

The model (model/enc.py) gives the channel's equivalent noise charge as a quadrature sum of the noise sources of a CMOS charge preamplifier, after 'Estimation and optimisation of the noise in a CMOS charge preamplifier' (in French), sections 2 and 3, with the fold, the pole-zero device and the shaper resistors added. Three groups of devices that the reference does not have are carried as measured spectra: the fold sink's bias line, the level shift and follower, and the shaper amplifier. The reference integrates each source through the bare CSA. Here each source is weighted for a CR-RC shaper (n = 1) whose peaking time tau is the shaper's measured one. The model also gives the charge gain, and from it the gain error at a code.

Every parameter comes from block runs of the model bench (benches/model.py) at the corner that it runs at, through the sign-off header and netlist, so the extracted CSA core is what the model sees. The bench then runs its own .noise of the whole channel and a 1 fC hit for the gain, and prints the model's ENC beside the transistors' one. The row model_agreement holds the difference within 15 % at tt. Both run at the nominal codes (gain code 8, peaking code 1), so the transistor ENC differs a little from the noise bench's, which calibrates first.

## Weights

For CR-RC with equal time constants tau the peak is Q / (e C_f), and a noise density at the CSA's input gives these squared ENC (C^2).

| Kind of noise | Density | ENC^2 |
|---|---|---|
| white series voltage | S_v | e^2/8 S_v C^2 / tau |
| 1/f series voltage | K / f^a | e^2 K C^2 (2 pi tau)^(a-1) G((3-a)/2) G((1+a)/2) / 2 |
| white parallel current | S_i | e^2/8 S_i tau |

G is the gamma function. At a = 1 the 1/f weight is e^2/2 K C^2. The slope is a parameter because the kit's flicker exponent is below 1 (0.88 for the input device at tt), and a 1/f law fitted at one frequency would misjudge the pulse band. The tests check the three weights against a numeric integral of the CR-RC response.

The shaper is not an exact CR-RC. Its response to a short charge, h(t) at unit peak, gives the white parallel weight as 1/2 of the integral of h^2 and the white series weight as 1/2 of the integral of (dh/dt)^2. The model bench takes both from the shaper's block run and divides each by the CR-RC figure at the measured peaking time. The parallel index is 0.87 to 0.90 at the three corners, so the white parallel terms (detector, Mf, Mpz) carry it. The series index is within 1.2 % of 1, so the series terms keep the CR-RC weights.

## Terms

C_T is the capacitance at the input, C_f + C_det + C_gs + C_gd + C_other, where C_other holds the injector's capacitor and the parked Cf units. N = C_d / C_f.

| Term | Printed as | Density | Capacitance or weight | Reference |
|---|---|---|---|---|
| channel thermal | enc_thermal_e | 4 k T gamma / gm | C_T | section 2-1, equation (1) |
| induced gate | enc_induced_gate_e | 4 k T delta / (5 gm), delta = 4/3 | C_gs | section 2-1, equation (2) |
| correlation | enc_correlation_e | 2 \|c\| sqrt(8/3 16/15) k T / gm, \|c\| = 0.395 | sqrt(C_gs C_T) | section 2-2, equation (11) |
| 1/f | enc_flicker_e | K / f^a at the gate | C_T | section 2-2, equation (13) |
| feedback device | enc_feedback_e | f_Mf 2 q I_Mf | parallel, times the parallel index | section 2-2, equation (5) |
| detector shot | enc_detector_e | 2 q I_0 | parallel, times the parallel index | section 2-2, equation (4) |
| fold sink and load | enc_fold_e | their drain current noise over gm^2, white and 1/f | C_T | |
| pole-zero device | enc_pz_e | f_Mpz 2 q I_Mpz / N^2 | parallel, times the parallel index | |
| differentiator resistor | enc_rd_e | 4 k T R_d | C_f | |
| integrator resistor | enc_ri_e | 4 k T / (R_i N^2) | parallel, weight e^2/4 tau | |
| vbn bias line | enc_vbn_line_e | measured at the gate, S_vbn(f) | C_T, through the loop's share | |
| level shift and follower | enc_level_shift_e | measured at the gate, S_ls(f) | C_T, through the loop's share | |
| shaper amplifier | enc_shaper_amp_e | its noise power P_amp at `out` | (C_f / g_s)^2 P_amp | |

The reference writes the gate terms with W L C_ox, which is 3/2 C_gs in strong inversion. Its correlation term (equations 11 and 20) carries C_T squared, which does not balance in units. The model takes C_T once, which is what van der Ziel's correlation coefficient gives, and the result then matches the reference's 8/9 factor. The sign follows the reference (the term adds). The reference's kT/C term of the feedback capacitor (section 3, equation 22) is kept as enc.feedback_ktc and gives 126 e for 0.1 pF at 298.15 K, as its section 4-2 states.

The feedback device replaces the reference's R_f. Mf is a PMOS in weak-inversion saturation, so its noise is shot noise of the detector current that it carries. The kit's BSIM4 cards (tnoimod = 1) give such a device only part of 2qI, so the fraction f_Mf is measured, never typed in. The model reports the ENC with the kit's fraction (enc_model_e) and with Mf and Mpz raised to a full 2qI (enc_model_full_shot_e).

Noise at the differentiator's node (Mpz) reaches the input divided by N. The voltage noise of R_d in series with C_d acts as that voltage at `csa`, which is series noise on C_f alone. The current noise of R_i enters at the amplifier's input and skips the differentiator's pole, so its weight is twice the parallel one.

## Groups outside the reference

At the three corners the vbn line holds 4.0 to 5.9 % of the output noise power, the level shift and follower 2.9 to 5.0 % and the shaper amplifier 5.1 to 6.7 %, together 12 to 18 % (noise bench at the calibrated codes, doc/records/enc_terms.csv). Their devices are the named groups of tools/ormex/noise.py, which the noise bench and the records use too.

| Group | Devices |
|---|---|
| vbn bias line | xbias.xrfbn, xcfbn, xmbn, xrbn, xmpn1, xmpn2 |
| level shift and follower | xcsa.xm7 to xm13 and xrsh1 to xrsh7 |
| shaper amplifier | every device of xamp |

The vbn line moves the fold sink's gate, and the level shift sits between `core` and `csa`. Both are inside the CSA's loop, so the model refers them to the input device's gate as voltage densities, S(f) = (their noise at `csa`) / |A(f)|^2, where A(f) is the CSA's open-loop gain from `in` to `csa`. They then act as series noise on C_T, as the input device's own noise does, and scale with the detector capacitance. The level shift's density rises with frequency (its noise at `csa` is divided by a gain that falls as 1/f), so its weight near the loop's crossover matters. Each density is therefore weighted by the loop's share |T / (1 + T)|^2, with T = -A beta and beta = C_f / C_T, and integrated numerically:

ENC^2 = integral of S(f) (2 pi f C_T)^2 |T / (1 + T)|^2 e^2 tau^2 / (1 + (2 pi f tau)^2)^2 df.

The same weight with a white density and a high loop gain is the series white weight above, which the tests check. The shaper amplifier's noise reaches `out` through the shaper's own feedback, which a CR-RC weight does not describe well: much of its power lies above the pulse band, where the shaper falls faster than CR-RC. The model therefore takes the amplifier's noise power at `out` over the band of the channel's .noise (10 Hz to 100 MHz) and divides it by the square of the peak per charge, g_s / C_f. That term does not depend on the detector.

## Gain

The charge gain is G = g_s / C_f x 1 / (1 + 1 / (A beta)) x (1 - d), where g_s is the shaper's peak per volt of step at `csa`, A is the CSA's open-loop gain, beta = C_f / C_T and d is the ballistic deficit. A is gm R_out of the folded cascode from the operating point of the input device, the degenerated fold sink, the cascode and the cascoded load. The deficit is the loss of the CR-RC peak when its ideal response is convolved with the CSA's one-pole rise, C_out C_T / (gm C_f) from the denominator of section 2-2, equation (7), and with the detector's 55 ns collection. The gain error is G against 20 mV/fC.

## Parameters

| Parameter | Source in the model bench |
|---|---|
| gm | operating point of the input device's fingers in the channel |
| C_gs, C_gd | the input device alone at that point. Its gate capacitance at 1 MHz with the drain held is C_gs + C_gd, and C_gd is read with the drain driven |
| gamma | the device alone, drain current noise at 10 MHz over 4 k T gm |
| K, a | the device alone, gate-referred noise at 1 and 10 kHz less its 10 MHz floor |
| fold noise | the fold sink (xm2 with xrs) and the load (xm5) alone at their operating points, drain current noise at 1 kHz, 10 kHz and 10 MHz |
| f_Mf, f_Mpz | Mf's base device and Mpz's first half alone at the channel's operating point, drain current noise at 1 MHz over 2 q I |
| f_Mf, f_Mpz at other leakages | the same devices alone, each fed at its source with the current that a leakage of 0.1, 0.2, 0.5, 1, 2, 5 or 10 nA gives it, the source held still in the noise band by 1 F, the drain and gate at the channel's levels. Used by the leakage sweeps only |
| parallel index | the shaper's response in the run for g_s and tau, from the hit to 10 us after it |
| I_Mf, I_Mpz, I_0 | channel operating point (Mf's and Mpz's devices, the detector model's diode) |
| C_f, C_d, C_i, C_other, C_out | the kit's MIM cards of the netlist under sign-off, at 1 MHz |
| C_det | the detector model's capacitors |
| R_d, R_i | channel operating point, Mpz's current through each |
| g_s, tau | the shaper alone behind a stand-in CSA (a high-gain source with the kit's Cf and Mf of the code) after a 3 ns hit |
| A | channel operating point, as above |
| T | the corner's temperature |
| A(f), S_vbn(f), S_ls(f) | the CSA cell with its bias cell, open loop, `in` held at the channel's level by a source with an ac of 1, `csa` loaded by C_f to ground and by C_d through R_d, as in the channel. ac and .noise at `csa` from 10 Hz to 100 MHz, 20 points a decade, with each device's spectrum. The group's spectra at `csa` are added and divided by |A(f)|^2. The run fails if `csa` rests more than 20 mV from the channel's level |
| P_amp | the shaper network and amplifier alone, `csa`, `vg`, `vref` and `vbs` held at the channel's levels, the peaking code's pins as in the channel, 1 pF at `out`. The amplifier's devices' spectra at `out` are added and integrated from 10 Hz to 100 MHz |

A missing parameter, a negative one, zero where zero has no meaning, NaN and infinity are each an error that names the parameter. A fraction of 2qI above 2 and a 1/f slope of 2 or more are rejected too.

## Results

Made by `make records`, which runs `signoff sim signoff/ormex.toml model --corner CORNER --samples 0`, on the extracted CSA core at gain code 8 and peaking code 1. The row model_agreement is judged at tt, and model_spread at every corner.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model ENC (e) | 163.74 | 161.68 | 174.65 |
| transistor ENC, .noise (e) | 165.03 | 163.67 | 175.80 |
| model against transistors (%) | -0.79 | -1.22 | -0.65 |
| model ENC, Mf and Mpz at 2qI (e) | 181.39 | 184.93 | 187.52 |
| channel thermal (e) | 70.27 | 58.31 | 87.85 |
| induced gate (e) | 8.75 | 6.96 | 11.33 |
| correlation (e) | 20.25 | 16.52 | 25.62 |
| 1/f (e) | 49.71 | 47.00 | 53.35 |
| feedback device Mf (e) | 56.66 | 58.68 | 52.47 |
| detector shot (e) | 96.15 | 106.88 | 85.87 |
| fold sink and load (e) | 51.05 | 40.53 | 67.82 |
| pole-zero device Mpz (e) | 6.94 | 7.24 | 6.39 |
| R_d (e) | 34.90 | 36.39 | 33.63 |
| R_i (e) | 19.79 | 19.88 | 20.24 |
| vbn bias line (e) | 10.69 | 9.37 | 12.68 |
| level shift and follower (e) | 25.98 | 21.23 | 34.12 |
| shaper amplifier (e) | 37.52 | 37.30 | 39.02 |
| model gain (mV/fC) | 19.7800 | 17.4645 | 22.2956 |
| transistor gain, 1 fC hit (mV/fC) | 19.5889 | 17.2659 | 22.0088 |
| model gain against transistors (%) | 0.98 | 1.15 | 1.30 |
| model gain against 20 mV/fC (%) | -1.10 | -12.68 | 11.48 |
| open-loop gain A | 3935.9 | 2086.6 | 3249.7 |
| CSA open-loop gain at 10 Hz, ac of the loop block | 1675.9 | 1211.3 | 1375.2 |
| ballistic deficit (%) | 0.043 | 0.026 | 0.075 |
| shaper gain g_s | 3.4762 | 3.5323 | 3.4001 |
| shaper peaking time (us) | 0.9088 | 1.1070 | 0.7438 |
| gm (mS) | 2.3511 | 2.4949 | 2.1622 |
| input device current (uA) | 247.28 | 235.90 | 258.20 |
| C_gs (fF) | 1013.86 | 961.01 | 1065.23 |
| C_gd (fF) | 5.04 | 4.87 | 5.23 |
| C_f (fF) | 174.56 | 200.12 | 151.04 |
| C_T (pF) | 4.3488 | 4.3385 | 4.3614 |
| gamma | 0.9354 | 0.9191 | 0.9570 |
| gate white floor (nV/rtHz) | 2.5744 | 2.3636 | 2.9028 |
| 1/f slope a | 0.8809 | 0.8809 | 0.8809 |
| fold white floor (pA/rtHz) | 4.1365 | 3.7971 | 4.6231 |
| fold 1/f slope | 0.8629 | 0.8660 | 0.8601 |
| f_Mf | 0.3484 | 0.3025 | 0.3748 |
| f_Mpz | 0.3488 | 0.3034 | 0.3755 |
| f_Mf alone at the current of 0.2 nA | 0.0844 | 0.0796 | 0.1027 |
| f_Mf alone at the current of 5 nA | 0.6220 | 0.4684 | 0.8060 |
| parallel index | 0.8803 | 0.8968 | 0.8536 |
| series index | 0.9982 | 0.9878 | 1.0147 |
| R_d (kohm) | 60.90 | 67.45 | 54.07 |
| R_i (kohm) | 623.40 | 690.37 | 553.43 |
| shaper amplifier's noise at `out` (uV rms) | 119.70 | 105.48 | 140.72 |

The model reads 0.7 to 1.2 % low at every corner. The devices outside its terms hold 1.5 to 2.3 % of the output noise power at the calibrated codes (noise bench, doc/records/enc_terms.csv), which accounts for most of that. doc/records/model_groups_vs_transistors.csv sets each of the model's groups beside the transistors' device shares at the same codes.

The CSA's open-loop gain that the loop block measures at 10 Hz is less than half of the one that the gain model builds from the operating point (1676 against 3936 at tt). The gain model still uses the latter, and with a loop gain in the thousands the difference moves the model's gain by under 0.1 %.

## Sweeps

`make model-sweeps` runs the model bench at the three corners and writes the model's ENC against peaking time (0.5 to 2 us), detector capacitance (1 to 10 pF) and leakage (0.1 to 10 nA), and the gain against the gain code, under doc/records/. A peaking time other than the measured one scales R_d and R_i in proportion. A leakage other than 1 nA scales Mf's and Mpz's currents with it, and takes their fractions of 2qI from the bench's runs of each alone at those currents. The kit's fraction moves a good deal with the current (0.09 at 0.2 nA, 0.35 at 1 nA and 0.62 at 5 nA for Mf at tt), so a fraction held at its 1 nA figure would misjudge Mf by a factor of 2 at 0.2 nA. Those figures come from the model alone and say so in their first line.

The same command checks the model against the transistors away from the bench's detector. It runs the channel's .noise and a 1 fC hit at tt and the nominal codes, as the model bench does, with a copy of the detector model whose capacitor or leakage alone is changed (build/model_sweeps), and sets the model's detector capacitance and leakage to those of the copy at its operating point. Every other parameter comes from the model bench's block runs at tt with the stock detector.

| Detector | Model (e) | Transistors (e) | Model against transistors (%) |
|---|---|---|---|
| 3 pF, 1 nA (the bench's) | 163.74 | 165.03 | -0.78 |
| 1.5 pF, 1 nA | 143.24 | 144.83 | -1.10 |
| 6 pF, 1 nA | 216.72 | 215.78 | +0.44 |
| 3 pF, 0.2 nA | 127.80 | 129.26 | -1.13 |
| 3 pF, 5 nA | 299.13 | 299.78 | -0.22 |

doc/records/model_groups_vs_transistors.csv gives each group's ENC alone at these points, the transistors' from the device shares of the same .noise. The devices outside the model's terms stay near 20 to 21 e at 3 pF and grow with the detector capacitance (27.8 e at 6 pF).

| Record | Columns |
|---|---|
| doc/records/enc_vs_peaking.csv | corner, peaking_us, enc_e, enc_full_shot_e and every term |
| doc/records/enc_vs_detector_capacitance.csv | corner, c_detector_pf, enc_e, enc_full_shot_e |
| doc/records/enc_vs_leakage.csv | corner, leakage_na, enc_e, enc_full_shot_e |
| doc/records/gain_vs_code.csv | corner, gain_code, cf_ff, gain_mv_fc, error_pct |
| doc/records/model_vs_transistors.csv | c_detector_pf, leakage_na, c_detector_at_in_pf, leakage_at_op_na, enc_model_e, enc_transistors_e, error_pct |
| doc/records/model_groups_vs_transistors.csv | c_detector_pf, leakage_na, group, transistors_e, model_e |

## Planted fault

tests/faults/pz_length_slipped.patch draws Mpz's first half at L = 12 um instead of 1.2 um. That half then carries a small part of its current, Mpz no longer cancels the pole of Cf and Mf, and part of the pulse is lost to the uncancelled tail. In a copy with the patch applied, `signoff sim signoff/ormex.toml model --corner tt --samples 0` gives these figures.

| Figure | With the patch | Without it |
|---|---|---|
| f_Mpz, measured on the first half | 0.034 | 0.349 |
| enc_pz_e (e) | 1.53 | 6.94 |
| shaper gain g_s | 2.895 | 3.476 |
| model gain (mV/fC) | 16.47 | 19.78 |
| model against transistors (%) | -5.59 | -0.79 |

The fraction of 2qI is measured on the first half only, which is right while both halves are alike. With the patch the model therefore understates Mpz's noise, and it leaves out the noise that the uncancelled tail lets through, so its agreement falls to -5.59 %, outside model_spread's 5 %. The chain bench with the patch gives a 10 fC peak of 159.9 mV (197.0 mV without it) against the function_tt row's 180 to 220 mV, and `signoff run signoff/ormex.toml` reports the fault caught by function_tt.
