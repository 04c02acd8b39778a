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

Made by `signoff sim signoff/ormex.toml model --corner CORNER --samples 0` on the extracted CSA core at gain code 8 and peaking code 1. The row model_agreement is judged at tt, and model_spread at every corner.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model ENC (e) | 176.04 | 171.48 | 190.68 |
| transistor ENC, .noise (e) | 179.67 | 175.74 | 194.67 |
| model against transistors (%) | -2.02 | -2.42 | -2.05 |
| model ENC, Mf and Mpz at 2qI (e) | 192.63 | 193.66 | 202.52 |
| channel thermal (e) | 69.62 | 57.61 | 87.33 |
| induced gate (e) | 8.76 | 6.96 | 11.37 |
| correlation (e) | 20.17 | 16.42 | 25.59 |
| 1/f (e) | 49.37 | 46.63 | 53.05 |
| feedback device Mf (e) | 56.87 | 58.82 | 52.94 |
| detector shot (e) | 96.39 | 107.15 | 86.13 |
| fold sink and load (e) | 65.93 | 53.46 | 85.18 |
| pole-zero device Mpz (e) | 6.97 | 7.27 | 6.43 |
| R_d (e) | 34.99 | 36.45 | 33.78 |
| R_i (e) | 19.74 | 19.86 | 20.15 |
| vbn bias line (e) | 39.62 | 35.59 | 45.21 |
| level shift and follower (e) | 33.98 | 27.88 | 44.21 |
| shaper amplifier (e) | 44.30 | 44.46 | 45.52 |
| model gain (mV/fC) | 19.6311 | 17.3445 | 22.0274 |
| transistor gain, 1 fC hit (mV/fC) | 19.4945 | 17.1830 | 21.8280 |
| model gain against transistors (%) | 0.70 | 0.94 | 0.91 |
| model gain against 20 mV/fC (%) | -1.84 | -13.28 | 10.14 |
| open-loop gain A | 2748.1 | 1602.3 | 2064.7 |
| CSA open-loop gain at 10 Hz, ac of the loop block | 1463.1 | 1061.4 | 1140.2 |
| ballistic deficit (%) | 0.043 | 0.026 | 0.076 |
| shaper gain g_s | 3.4591 | 3.5184 | 3.3758 |
| shaper peaking time (us) | 0.9038 | 1.1039 | 0.7370 |
| gm (mS) | 2.3614 | 2.5067 | 2.1698 |
| input device current (uA) | 248.93 | 237.59 | 259.58 |
| C_gs (fF) | 1014.89 | 962.11 | 1065.90 |
| C_gd (fF) | 5.04 | 4.87 | 5.22 |
| C_f (fF) | 174.56 | 200.12 | 151.04 |
| C_T (pF) | 4.3065 | 4.2909 | 4.3237 |
| gamma | 0.9352 | 0.9191 | 0.9567 |
| gate white floor (nV/rtHz) | 2.5686 | 2.3581 | 2.8972 |
| 1/f slope a | 0.8809 | 0.8809 | 0.8809 |
| fold white floor (pA/rtHz) | 4.9814 | 4.6076 | 5.4999 |
| fold 1/f slope | 0.8480 | 0.8498 | 0.8466 |
| f_Mf | 0.3492 | 0.3025 | 0.3793 |
| f_Mpz | 0.3492 | 0.3034 | 0.3765 |
| f_Mf alone at the current of 0.2 nA | 0.0861 | 0.0802 | 0.1152 |
| f_Mf alone at the current of 5 nA | 0.6191 | 0.4660 | 0.8032 |
| parallel index | 0.8897 | 0.9038 | 0.8667 |
| series index | 1.0019 | 0.9950 | 1.0121 |
| R_d (kohm) | 60.90 | 67.46 | 54.07 |
| R_i (kohm) | 623.41 | 690.46 | 553.43 |
| shaper amplifier's noise at `out` (uV rms) | 140.66 | 125.23 | 163.00 |

The model reads 2.0 to 2.4 % low at every corner. The devices outside its terms hold 2.5 to 3.7 % of the output noise power (noise bench at the calibrated codes, doc/records/enc_terms.csv), which accounts for 1.2 to 1.9 points of that, and the vbp filter resistor xbias.xrbp leads them at 0.9 to 1.2 %. Beside the transistors' device shares at the same codes (doc/records/model_groups_vs_transistors.csv), the model's input device reads 2.7 % high and its fold sink and load, R_d and level shift 5 to 9 % low at tt.

The CSA's open-loop gain that the loop block measures at 10 Hz is about half of the one that the gain model builds from the operating point. The gain model still uses the latter.

## Sweeps

`make model-sweeps` runs the model bench at the three corners and writes the model's ENC against peaking time (0.5 to 2 us), detector capacitance (1 to 10 pF) and leakage (0.1 to 10 nA), and the gain against the gain code, under doc/records/. A peaking time other than the measured one scales R_d and R_i in proportion. A leakage other than 1 nA scales Mf's and Mpz's currents with it, and takes their fractions of 2qI from the bench's runs of each alone at those currents. The kit's fraction moves a good deal with the current (0.09 at 0.2 nA, 0.35 at 1 nA and 0.62 at 5 nA for Mf at tt), so a fraction held at its 1 nA figure would misjudge Mf by a factor of 2 at 0.2 nA. Those figures come from the model alone and say so in their first line.

The same command checks the model against the transistors away from the bench's detector. It runs the channel's .noise and a 1 fC hit at tt and the nominal codes, as the model bench does, with a copy of the detector model whose capacitor or leakage alone is changed (build/model_sweeps), and sets the model's detector capacitance and leakage to those of the copy at its operating point. Every other parameter comes from the model bench's block runs at tt with the stock detector.

| Detector | Model (e) | Transistors (e) | Model against transistors (%) |
|---|---|---|---|
| 3 pF, 1 nA (the bench's) | 176.04 | 179.67 | -2.02 |
| 1.5 pF, 1 nA | 150.48 | 153.28 | -1.82 |
| 6 pF, 1 nA | 240.10 | 243.99 | -1.59 |
| 3 pF, 0.2 nA | 143.02 | 147.36 | -2.94 |
| 3 pF, 5 nA | 306.34 | 308.32 | -0.64 |

doc/records/model_groups_vs_transistors.csv gives each group's ENC alone at these points, the transistors' from the device shares of the same .noise. The detector, Mf and Mpz agree within 2 % at 0.2 and 5 nA. The devices outside the model's terms stay near 28 to 29 e at 3 pF and grow with the detector capacitance (44 e at 6 pF), so the model reads lowest where the other terms are smallest, at 0.2 nA.

| Record | Columns |
|---|---|
| doc/records/enc_vs_peaking.csv | corner, peaking_us, enc_e, enc_full_shot_e and every term |
| doc/records/enc_vs_detector_capacitance.csv | corner, c_detector_pf, enc_e, enc_full_shot_e |
| doc/records/enc_vs_leakage.csv | corner, leakage_na, enc_e, enc_full_shot_e |
| doc/records/gain_vs_code.csv | corner, gain_code, cf_ff, gain_mv_fc, error_pct |
| doc/records/model_vs_transistors.csv | c_detector_pf, leakage_na, c_detector_at_in_pf, leakage_at_op_na, enc_model_e, enc_transistors_e, error_pct |
| doc/records/model_groups_vs_transistors.csv | c_detector_pf, leakage_na, group, transistors_e, model_e |

## Planted fault

tests/faults/pz_length_slipped.patch draws Mpz's first half at L = 12 um instead of 1.2 um. That half then carries 2.7 nA instead of 33 nA at tt, Mpz no longer cancels the pole of Cf and Mf, and part of the pulse is lost to the uncancelled tail. In a copy with the patch applied, the model bench at tt gives these figures.

| Figure | With the patch | Without it |
|---|---|---|
| Mpz current (nA) | 36.1 | 66.6 |
| f_Mpz, measured on the first half | 0.034 | 0.349 |
| enc_pz_e (e) | 1.54 | 6.97 |
| shaper gain g_s | 2.881 | 3.459 |
| model gain (mV/fC) | 16.35 | 19.63 |
| model against transistors (%) | -6.35 | -2.02 |

The fraction of 2qI is measured on the first half only, which is right while both halves are alike. With the patch the model therefore understates Mpz's noise, and it leaves out the noise that the uncancelled tail lets through, so its agreement falls to -6.35 %, outside model_spread's 5 %. The chain bench with the patch gives a 10 fC peak of 158.9 mV (195.9 mV without it) against the function_tt row's 180 to 220 mV, and `signoff run signoff/ormex.toml --only faults` reports the fault caught by function_tt.
