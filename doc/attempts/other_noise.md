# Noise outside the model's terms

The noise bench groups every device that the model has no term for: everything but the input device, the detector, Mf, the fold sink and load, Mpz, Rd and Ri. These are the bias lines and their filters, the CSA's cascode, level shift and follower, the reset's replica and `vg` buffer, and the shaper amplifier. The project row other_noise holds the group to 40 e at every corner; the row is not met.

## Attempts

Every figure is `other_e` of the noise bench on the extracted core (`signoff sim signoff/ormex.toml noise --corner tt,ss_cold,ff_hot --samples 0`). Each attempt kept the changes before it.

| Run | Change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| before | | 74.7 | 69.2 | 87.9 |
| 1 | vbn and vbp filters in ormex_bias: 4 Mohm (was 2) and about 40 pF of gate (was 20) | 62.1 | 57.0 | 72.2 |
| 2 | level shift bypasses in ormex_csa: xcsh 4 pF (was 1), xcfg 2 pF (was 0.5) | 56.9 | 53.4 | 66.1 |
| 3 | shaper amplifier: tail 40 uA (was 20), pair 200/2 um, mirror 10/1 um, Cc 8 pF (was 4), so the crossover stays | 52.4 | 48.8 | 60.6 |
| kept | attempt 3 with the fold changes (doc/attempts/fold_noise.md) | 52.2 | 48.5 | 60.4 |
| shipped | as kept, with the vref diode as one input finger and vcp's diode at xm6's density (`signoff run signoff/ormex.toml`) | 52.8 | 49.3 | 60.2 |

The vbn filter's resistor was the largest single device of the group (3.65 % of the output noise power at tt). Its noise at vbn falls as 1 / (R C^2). The filters' time constant of 160 us lengthens the start-up, which the start-up bench gives as 640.4, 684.6 and 588.5 us at tt, ss_cold and ff_hot (355.7 us at ss_cold before) against 1 ms; the same noise with a shorter time constant needs a larger capacitor. The level shift's current sources xm9 and xm11 put their noise current across the 153 kohm string and across xm10's 1/gm, which act in series with the loop above the pulse band, where the loop gain is low; the larger bypasses took out most of that. Twice the shaper pair's current halves its noise, and twice its Cc keeps its crossover and the pulse's shape (peaking 0.954, 1.158 and 0.906 us).

Three other changes were tried and not kept. Cc of 8 pF or 12 pF with the pair at 20 uA lowered the whole output noise, but slowed the shaper, so that in the noise bench at ss_cold peaking code 1 gave 1.30 us and 1.45 us and the calibration stopped (doc/failures.md). The other two were judged from an operating point and .noise run of the channel with the schematic core at the noise bench's calibrated codes. The level shift at half its current (xm9 6 um, xm10 0.7 um, xm12 1 um, string 306 kohm) gave nothing, because xm10's gm fell with it and xm11's noise on `fg` rose. xm11 and xm13 at L = 32 um have no model bin in the kit.

## Why 40 e is out of reach

At ff_hot the group is 11.7 % of the output noise power and 40 e would be 5.1 %. What is left is spread over some thirty devices, none above 2 %: the shaper amplifier (xm1 1.9 %, xm6 1.4 %, xm2 1.2 %, and xm3, xm4, xm5, xrz and the tail, about 6.3 % together), the level shift (xm11 1.3 %, xm13 1.0 %, xm9 0.9 %, xm12 0.4 %), the cascode xm3 (0.8 %, mostly flicker) and the vbn filter (0.5 %). Every one of them would have to halve again.

Most of that noise lies above the pulse band. In the kept design 12 % of the output noise power at ff_hot lies above 1 MHz (6 % at ss_cold), where the CR-RC shaper falls off at only 20 dB a decade, and the shaper amplifier's own noise and the level shift's series noise sit mostly there. A second integrating pole would cut them, but it lengthens the peaking time, as the Cc trials showed, and needs the shaper's time constants and the peaking codes redone against the corners and the crossings. Within the shaping as built, halving the shaper amplifier's noise again would cost another 40 uA (72 uW, with the power at 0.697 mW at tt against 0.9 mW and the discriminator still to come) and 16 pF of Cc, and would leave the level shift, whose noise goes with its currents and with xm10's 1/gm, near 2 %.
