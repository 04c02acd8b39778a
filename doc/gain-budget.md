# Gain budget

The charge gain of the channel is G = Q Cd / (e Cf Ci) for equal shaper time constants, so it depends on the ratio Cd / Cf and on the absolute value of Ci. Cd and the base of Cf are drawn from one MIM cell (cap_mim_m3_1, 7.8 x 7.8 um, 126.4 fF nominal), so their ratio holds at every cap corner and only Ci and the small trim units move the gain. Cd is 92 cells (11.63 pF). Cf is one cell plus four binary units of one 21st of the cell, selected by `g3..g0`. Mf follows Cf in the same proportion: 42 base fingers of 0.5 / 1.2 um plus 2, 4, 8 and 16 fingers on the same bits, and Mpz is 92 x 42 fingers, so Mpz / Mf = Cd / Cf at every code.

| Part | Drawn (um) | Nominal (fF) | Cap high (fF) | Cap low (fF) |
|---|---|---|---|---|
| cell (Cf base, each Cd cell) | 7.8 x 7.8 | 126.4 | 144.3 (+14.2 %) | 109.8 (-13.1 %) |
| unit g0 | 1.585 x 1.585 | 6.02 | 7.47 (+24.0 %) | 4.79 (-20.5 %) |
| unit g1 | 2.303 x 2.303 | 12.03 | 14.48 (+20.3 %) | 9.90 (-17.8 %) |
| unit g2 | 3.32 x 3.32 | 24.08 | 28.34 (+17.7 %) | 20.28 (-15.8 %) |
| unit g3 | 4.757 x 4.757 | 48.16 | 55.79 (+15.9 %) | 41.22 (-14.4 %) |
| Ci | 24.41 x 24.41 | 1206 | 1355 (+12.4 %) | 1065 (-11.7 %) |

## MIM law

The kit models the capacitor as C = ca (w + dw)(l + dw), with ca = 2.0 fF/um2 and dw = 0.15 um at the nominal corner, ca = 2.23 fF/um2 and dw = 0.245 um at cap high, and ca = 1.78 fF/um2 and dw = 0.055 um at cap low. The edge term dw moves a small plate more than a large one, which is why the units move up to +24 %/-21 % while the cell moves +14 %/-13 %. The figures in this page are computed from that law unless a run is named.

## Trim range

With the cell as the base, Cf runs from 126.4 fF at code 0 to 216.7 fF at code 15 (174.6 fF at code 8). A step is 4.8 % of Cf at code 0, 3.4 % at code 8 and 2.9 % at code 14, so the gain after trim is within half a step of the target, at most 2.4 % at code 0 and 2.1 % at code 3. The steps are larger than the 2 % that the specification names (What), because the whole spread below must fit between codes 2 and 13, and the calibration treats codes 0 and 15 as failures.

| Cap corner | Cf(0) (fF) | Cf(8) (fF) | Cf(15) (fF) | Gain at code 8 against nominal | Gain reach, code 15 to code 0 |
|---|---|---|---|---|---|
| nominal | 126.4 | 174.6 | 216.7 | 0 | -19.4 % to +38.1 % |
| high | 144.3 | 200.1 | 250.4 | -11.4 % | -29.2 % to +22.9 % |
| low | 109.8 | 151.0 | 186.0 | +13.7 % | -7.7 % to +56.4 % |

## Untrimmed spread

The law alone gives an untrimmed gain at code 8 from -11.4 % (cap high) to +13.7 % (cap low) against the nominal corner. The first cut, whose Cf base was not the Cd cell, gave -12.8 % to +15.6 %. Two further factors come from runs:
- The shaper alone, with an ideal Cf in benches/blocks/shaper.sp at the peaking code that the case calibrates to, moves the gain by -2.1 % (ff with res and cap high) to +1.4 % (tt with res and cap low) against tt.
- At ff_hot the channel gives 3.1 % less gain than the law and the shaper predict (+8.4 % measured against +11.8 %). The loss is in the CSA, so it is taken as 0.95 to 1 for the ss cases below, where the CSA cannot yet be run.

The trim bench measures the untrimmed gain at the nominal codes (gain code 8, peaking code 1): -1.80 % at tt and +8.36 % at ff_hot.

## Calibrated codes

The calibration picks the peaking code first and then the gain code nearest 20 mV/fC. It fails on code 0 or 15. The budget keeps every corner and crossing between codes 2 and 13.

| Case | Peaking code | Gain code | Error after trim | Source |
|---|---|---|---|---|
| tt | 1 | 7 | +1.59 % | trim bench, extracted CSA |
| ff_hot | 2 | 11 | +0.68 % | trim bench, extracted CSA |
| ss_cold | 1 | 4 | +0.31 % | trim bench, extracted CSA |
| ss 1.98 V 0 C | 1 | 3 to 4 | -1.7 % to -0.3 % | law and shaper bench |
| ss 1.62 V 70 C | 1 | 3 to 4 | -2.2 % to -0.9 % | law and shaper bench |
| ff 1.62 V 70 C | 2 | 11 to 12 | -0.6 % to -0.4 % | law and shaper bench |
| tt, res and cap high | 1 | 4 | -0.7 % | law and shaper bench |
| tt, res and cap low | 2 | 12 | -0.1 % | law and shaper bench |
| ss, res and cap low | 2 | 10 to 12 | -0.2 % to +0.9 % | law and shaper bench |
| ff, res and cap high | 1 | 3 to 4 | -1.2 % to -0.6 % | law and shaper bench |

The predicted rows scale the tt run (gain code 8, peaking code 1) by the law and by the shaper bench's gain at that case. The ff cases are taken with and without the CSA loss of ff_hot, and the ss cases with a CSA factor of 0.95 and 1. Each range spans those assumptions. The crossings have since been run on the channel with the extracted core (`make crossings`, doc/crossings.md, noise bench): gain code 4 at peaking code 1 for ss 1.98 V 0 C, ss 1.62 V 70 C, tt with res and cap high and ff with res and cap high, and gain code 11 at peaking code 2 for ff 1.62 V 70 C, tt with res and cap low and ss with res and cap low, away from both end codes, with the noise bench's gain for 1 fC within 1 % of 20 mV/fC at every crossing.

Commands: `signoff sim signoff/ormex.toml trim --corner tt --samples 0` and `--corner ff_hot`. The shaper's gain at a case comes from benches/blocks/shaper.sp at that case's models, temperature and supply, with `pcode` set to the peaking code (benches/blocks/run.py gives the three corners, and the crossings use the same header with their own settings).

## Mismatch

The MIM mismatch of the kit (sw_mm_cmim over the square root of the area) gives the small units the largest relative spread. Each instance draws its own mismatch, so Cd averages 92 cell draws while the Cf base takes one. The eight samples of the trim bench at tt calibrate at gain codes 7 and 8 (peaking codes 1 and 2), with the error after trim from -1.82 % to +1.68 % and the untrimmed error from -2.76 % to -1.75 % (`signoff sim signoff/ormex.toml trim --corner tt --samples 8`, schematic). At ff_hot the eight samples calibrate at gain codes 10 and 11 (peaking code 2), with the error after trim from -1.20 % to +1.34 % (`--corner ff_hot --samples 8`). At ss_cold the eight samples all calibrate at gain code 4 (peaking code 1), from -1.76 % to +0.78 % after trim (`--corner ss_cold --samples 8`, extracted CSA). doc/mismatch.md has the samples of both extremes with the extracted CSA.

## Pole-zero ratio

Mpz / Mf = Cd / Cf holds exactly for the drawn fingers at every code. Over the cap corners the units move more than the cell, so Cd / Cf moves against the fixed device ratio: at code 15 Cf / cell is 1.2 % above the device ratio at cap high and 1.2 % below it at cap low (0.4 % at code 8). The pole-zero error is that fraction of the signal, with Mf's time constant (about 4.8 us).

Mf has 58 fingers at code 8 (50 in the first cut), so at 1 nA it runs at 0.86 of the earlier current density. The replica that sets `vg` must be scaled to the same density, or Vsd(Mf) falls by about n U_T ln(58/50), 5 to 6 mV.
