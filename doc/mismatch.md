# Mismatch at the extremes

The sign-off run draws the mismatch samples of gain_trimmed_mismatch (8) and baseline_mismatch (10) at tt only. The same samples were run once at ss_cold and ff_hot, outside CI, with `signoff sim signoff/ormex.toml trim baseline --corner ss_cold` and `--corner ff_hot`. The CSA is its extracted layout and the other blocks are schematics. Every sample calibrates for itself.

| Corner | Samples | Peaking code | Gain code | Gain after trim | Baseline 10 us after 20 fC |
|---|---|---|---|---|---|
| tt (sign-off run) | 8 and 10 | 1 and 2 | 7 and 8 | -1.75 to +1.90 % | -0.17 to +0.09 % |
| ss_cold | 8 and 10 | 1 | 4 | -1.76 to +0.78 % | -0.51 to -0.09 % |
| ff_hot | 8 and 10 | 2 | 11 | +0.38 to +1.24 % | -0.10 to +0.06 % |

The limits are -3 to 3 % and -1 to 1 %, and every sample meets them. No sample calibrated to an end code.
