# Self-test against the detector: attempts at row self_test_track

Row self_test_track holds the self-test pulse at the calibrated codes within 2 % of a detector-model hit of the same nominal charge, at the worst of 1, 2, 5, 10, 15 and 20 fC (linearity bench, figure inj_track_pct). The locked row function holds a 10 fC self-test at the nominal gain code, without calibration, within 170 to 230 mV at every corner (chain bench, figure inj_peak_mv). Both rows judge the same injector, and they pull in different directions. At the nominal code the channel's gain carries its untrimmed spread, which follows the absolute value of the MIM capacitors (-13.5 % at ss_cold, +10 % at ff_hot), so a self-test charge that tracks Cf keeps the function row near 200 mV. At the calibrated codes that spread is trimmed out, so only a charge that does not depend on the MIM's absolute value can track a detector hit.

Every figure below is from the schematic, with the CSA core as its extracted layout (capacitance only), from `signoff sim signoff/ormex.toml BENCH --corner C --samples 0` unless another run is named.

## Attempt 1: Cinj on Cf's base cell

Cinj is two of Cf's 7.8 x 7.8 um MIM base cells in series (63 fF), and lvt PMOS switches step its plate from `vinj_hi` (1.2 V) to `vinj_lo` on the rising edge of `tp`. The charge is Cinj times the step, so it follows Cf over the capacitor corners and the self-test at a fixed code goes as (Cinj/Cf)(Cd/Ci), a ratio of MIM cells.

These figures come from the chain and linearity benches on the design before attempt 2.

| Corner | inj_peak_mv (function) | peak_mv (hit, nominal code) | inj_track_pct |
|---|---|---|---|
| tt | 195.4 | 196.0 | -0.38 |
| ss_cold | 197.2 | 173.0 | +14.0 |
| ff_hot | 190.1 | 219.9 | -13.6 |

On the shipped channel, with `vddi` and the quieter fold, `signoff run signoff/ormex.toml` reads the function row at 196.4, 198.1 and 191.7 mV and inj_track_pct at -0.38, +13.96 and -13.51 %.

The function row is met with room at every corner. The tracking row misses by the capacitor corner itself: the injected charge moves by +14.2 % and -13.2 % (injector block bench), and the calibration removes that from the gain but not from the charge. No injector whose charge is a MIM capacitance times a voltage step can meet the row.

## Attempt 2: a current from the reference, timed by tp

This injector was built and run as a prototype on a branch of its own, and it is not part of the shipped channel. The charge is a current times a time, Q = I t. The bias gives the injector a copy of the host's reference current (10 uA), and the injector sinks iref / 100 = 100 nA out of `in` for as long as `tp` is high, so 10 fC is 100 ns and 20 fC is 200 ns. The current always flows: an NMOS steering pair passes it either from `in` or from a dump node, and only the steering gates move. The design points are these.

- The reference leg is one finger of the reference device (10/1 um lvt PMOS, the same as xmref), cascoded by a wide lvt PMOS whose gate comes from copies of the reference finger and the cascode in series, so that the leg's drain sits at the reference's own level. A stack of fingers, as the bias's other legs use, lost a fifth of its current to the body effect and moved by 25 % over the corners.
- The 100 to 1 sink mirror is one unit (1/8 um NMOS under a 2/0.5 um lvt cascode) against 100 identical single-finger units, typed out by a short script. A diode of one device with nf=100 moved 7 % against a single finger at ss and ff.
- The steering pair (2/0.5 um lvt NMOS) is driven from `vst`, the bias level one reference drop below vdd, so both devices stay saturated at the same gate level and the common node does not move. The dump side drains into `vst`, which sits within tens of mV of `in`, so the common node's charge does not follow the steering. Each steering gate has one inverter from a full-swing input (the strobe and its complement), so the two edges overlap alike.
- The injector's input load is one small drain, and the bias gains two ports (`iinj`, `vst`) at the end of its list. The channel loses `vinj_hi` and `vinj_lo`.

Injector block bench (`python3 benches/blocks/run.py benches/blocks/inj.sp C`, `in` held at the reference's level, 20 ps steps):

| Corner | current (nA) | against the reference's own / 100 | charge for 10 ns, 100 ns, 200 ns (fC) | width error |
|---|---|---|---|---|
| tt | 100.96 | -0.18 % | 1.005, 10.111, 20.206 | +0.15 ns |
| ss_cold | 99.97 | -0.86 % | 1.010, 10.022, 20.019 | +0.25 ns |
| ff_hot | 101.57 | +0.11 % | 1.001, 10.170, 20.327 | +0.13 ns |
| ss 1.62 V 70 C (crossing run) | 100.60 | -0.33 % | 0.999, 10.074, 20.134 | +0.14 ns |
| ss 1.98 V 0 C (crossing run) | 101.02 | -0.17 % | 1.008, 10.119, 20.222 | +0.17 ns |

The reference itself carries 10.085 uA at ss_cold, 10.115 uA at tt and 10.147 uA at ff_hot, because of the fixture's 10 Mohm across the host's source.

Channel benches:

| Corner | peak_mv (hit) | inj_peak_mv (function) | inj_repeat_pct | inl_pct | inj_inl_pct | inj_track_pct | enc_e |
|---|---|---|---|---|---|---|---|
| tt | 195.70 | 197.89 | -0.025 | 0.219 | 0.081 | +1.42 | 178.9 |
| ss_cold | 173.25 | 173.63 | -0.018 | 0.230 | 0.123 | +1.04 | 168.5 |
| ff_hot | 219.27 | 222.98 | +0.010 | 0.154 | 0.033 | +1.89 | 196.3 |

At the two crossings where the untrimmed gain is lowest (`python3 benches/crossings.py --only ss_1v62_70c ss_1v98_0c --jobs 2`, resistors and capacitors high at both):

| Crossing | peak_mv (hit) | inj_peak_mv (function) | inj_repeat_pct | inl_pct | inj_inl_pct | inj_track_pct | enc_e |
|---|---|---|---|---|---|---|---|
| ss 1.62 V 70 C | 172.32 | 173.57 | -0.019 | 0.254 | 0.145 | +0.82 | 187.5 |
| ss 1.98 V 0 C | 174.41 | 176.43 | +0.019 | 0.195 | 0.090 | +1.31 | 167.7 |

The self-test now follows the detector to within 1.9 % at the three corners. What is left is mostly the reference: the host's 10 uA source has 10 Mohm across it in the bench fixture, so the pin carries 10 uA plus 0.85 % at ss_cold, 1.15 % at tt and 1.47 % at ff_hot, and the injector copies that. The leg's own error (-0.7 % at ss_cold, 0.0 % at ff_hot) and the sink's (within 0.15 %) come on top. The function row is met at the three corners, with 2.1 % to spare at ss_cold.

## Attempt 3: the self-test's scale set at the calibration

The injector of attempt 2 is kept, and the calibration gives the self-test its scale. After the gain code is chosen, the known calibration charge's pulse at the calibrated codes is divided by the self-test's pulse of the same nominal charge, and every later `tp` width is multiplied by that ratio (the host keeps it with the codes). The function row is unchanged, since it runs without calibration. Figures from the linearity bench (inj_scale, inj_track_scaled_pct):

| Run | inj_scale | inj_track_scaled_pct | worst charge | inj_track_pct of the same run |
|---|---|---|---|---|
| tt | 0.9889 | +0.30 | 2 fC | +1.42 |
| ss_cold | 0.9981 | +0.85 | 1 fC | +1.04 |
| ff_hot | 0.9834 | -1.23 | 1 fC | +1.89 |
| ss 1.62 V 70 C (crossing run) | 0.9931 | -0.88 | 1 fC | +0.82 |
| ss 1.98 V 0 C (crossing run) | 0.9889 | -0.53 | 1 fC | +1.31 |

The scale comes from the calibration's own hit, which follows a code write, while the row's reference is a separate sweep from the operating point, so the two differ by up to 1 % at 10 fC and the scaled figure is not zero there by construction. The worst point moves to 1 fC, where the injector's edges leave about 0.01 fC.

The scale takes out the reference's error and the leg's, and what is left is the injector's own shape over 1 to 20 fC against the detector's 55 ns hit. The same scale would make attempt 1's MIM injector track as well, since its charge is then Cinj times a step that the calibration has sized, while its function figures stay those of attempt 1.

## Analysis

On the schematic, attempt 2 meets all three rows at the three corners and at the two slow crossings. The self-test tracks the detector within +0.82 % to +1.89 % (self_test_track, 2 %), the injector's INL is 0.145 % at worst (inl_injector, 1 %), and the 10 fC self-test at the nominal code reads 173.6 mV at ss_cold and 173.6 mV at ss 1.62 V 70 C (function, at least 170 mV). Both rows are met with little room, and the room is shared. The function row needs the charge no more than about 2 % below nominal where the untrimmed gain is lowest, and the tracking row needs it no more than 2 % above nominal anywhere. The host's 10 Mohm alone puts the charge 0.85 % to 1.47 % high, which takes most of the tracking row's room at ff_hot and gives the function row its margin at the slow corners.

Mismatch is not in these runs, and it decides the matter for an absolute charge. With the kit's mismatch switched on (MC_MM_SWITCH=1 in the injector block bench's operating point, tt, seeds 1 to 12, outside sign-off) the injected current moved with a standard deviation of 5.5 %, of which 4.7 % is the reference leg against the reference device, two 10/1 um lvt PMOS fingers. The reference device is the bias's own master and cannot grow, so no copy of it can stay within 2 % on most chips. Since the function row leaves only about 2 % below nominal at the slow corners, the same spread would fail that row as well.

The two rows can therefore be met together only if the self-test's scale is set on each chip. Attempt 3 does that at the calibration, which already applies a known charge, and it keeps every row met at the three corners and the two crossings (1.23 % at worst), with the mismatch of the reference and the mirror taken out along with the reference's corner error. With the scale set at the calibration, the function row is better served by attempt 1's MIM injector, whose nominal-code figures (190.1 to 197.2 mV) keep their distance from both limits, than by a charge tied to iref, whose nominal-code figures follow the untrimmed gain to within 2 % of the lower limit. That combination has not been run. The row is reachable with an absolute charge on the schematic at the corners, but not with a margin that survives mismatch, and the self-test then checks the channel's linearity and its drift since the calibration rather than its absolute gain.

## The shipped design

The channel ships with attempt 1, and the row stays open in signoff/pending with attempt 1's figures. Attempt 2 met the row on the schematic at the corners, but with 0.11 % to spare at ff_hot, and with the kit's mismatch its charge spreads by 5.5 % (one sigma), so it would miss the row on most chips, while it leaves the locked function row about 2 % from its lower limit at ss_cold and at the slow crossings. Attempt 3 meets the row only by setting the self-test's scale from the calibration's own charge, which the channel's hardware does not do and which makes the self-test a check of drift since the calibration rather than of the absolute gain.

