# Mismatch at the extremes

The sign-off run draws the mismatch samples of gain_trimmed_mismatch (8) and baseline_mismatch (10) at tt only. The same samples were run once at ss_cold and ff_hot, outside CI, with `signoff sim signoff/ormex.toml trim baseline --corner ss_cold` and `--corner ff_hot`, on the channel with `vddi`, the injector on Cf's base cell and the quieter fold and bias lines. The CSA is its extracted layout and the other blocks are schematics. Every sample calibrates for itself, and the calibration may take any of the four peaking codes.

| Corner | Samples | Peaking code | Gain code | Gain after trim | Baseline 10 us after 20 fC |
|---|---|---|---|---|---|
| tt (`signoff run signoff/ormex.toml`) | 8 and 10 | 1 | 7 and 8 | -1.57 to +1.77 % | -0.14 to +0.11 % |
| ss_cold | 8 and 10 | 0 | 3 and 4 | -1.54 to +1.95 % | -0.26 to +0.07 % |
| ff_hot | 8 and 10 | 3 | 11 and 12 | -1.51 to +1.45 % | -0.10 to +0.17 % |

The limits are -3 to 3 % and -1 to 1 %, and every sample meets them. No sample calibrated to an end gain code. At ss_cold and ff_hot every sample takes an end peaking code, 0 and 3, which the calibration now allows; the peaking time stays 0.95 to 0.98 us at ss_cold and 1.00 to 1.02 us at ff_hot.
