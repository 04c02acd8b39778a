# Live gain-code writes

The configuration register can write the gain code while the channel runs, and the calibration does so after every known charge. Each Cf unit (6, 12, 24 and 48 fF, `g0` to `g3`) has two switches on its plate. When the unit is on, its plate is driven from `csa`. When it is off, the plate is parked at `pk`, a quiet node held near the level of `csa`. A write then moves a plate by the small difference between the two levels, so it pushes well under 1 fC into `in`. The first cut parked the plates at vss, and a unit switching on moved its plate by about 1.3 V, which pushed about 30 fC into `in` at tt (24 fF, code 3 to 11) and drove `out` into its rail for 31 to 50 us.

## Park level

`pk` is the source of xmpk, a copy of Mf with its gate on `vg`. It carries about 1.25 nA from two xmpa units in series, and its 88 fingers of 0.5 / 1.2 um put it at Mf's density near code 8 at the design leakage of 1 nA. Because `csa` is `vg` plus the source-gate voltage of Mf at the detector current, `pk` follows `csa` across the corners, the reset codes and the supply without a reference of its own. The drain of xmpk goes to vss, so it loads neither `in` nor `vref`.

A 1 pF MIM capacitor from `pk` to vdd, with the 30 Mohm or so that the copy presents at 1.25 nA, filters `pk` near 6 kHz. It absorbs the charge of the plates that are switched onto `pk`, so the other off plates see less than 1 mV. It goes to vdd because `csa` rises with vdd at power-up and `pk` should start above its level, where xmpk pulls it down quickly, rather than charge up from 1.25 nA.

The park switches are pfet_01v8 twins of the `csa`-side switches (1 um for `g0` to `g2`, 2 um for `g3`), gated by the code pin itself. `pk` sits within a few millivolts of `csa`, so both switches pass it at every corner, and a short overlap while a bit changes does no harm. Only the levels before and after the write set the charge through the unit, because the plate always ends driven from `csa` or `pk`.

At power-up `vg` starts near vdd and the `vg` buffer takes a few hundred microseconds to bring it down, so Mf and xmpk both turn on late. xmpk pulls `pk` down a little ahead of `csa`, and for about 50 us the off plates sit up to 0.2 V below `csa`. The start-up bench then settles in 356 us at ss_cold, where it took 300 us with the plates at vss (275 and 269 us at tt and ff_hot, against 272 and 273 us). The row allows 1000 us.

`csa` moves with the code, since Mf's width follows Cf at the same current. The offset between `csa` and `pk` at the operating point is given below (`park_offset_mv_g*` of the code_write bench).

| Gain code | tt (mV) | ss_cold (mV) | ff_hot (mV) |
|---|---|---|---|
| 0 | 9.7 | 14.3 | 6.7 |
| 1 | 8.2 | 12.9 | 5.2 |
| 7 | 0.9 | 5.4 | -2.6 |
| 8 | -0.3 | 4.1 | -3.6 |
| 15 | -6.7 | -2.3 | -10.4 |

The charge of a write is the switched capacitance times this offset. Across the 7 to 8 step it is at most 48 fF x 5.4 mV = 0.26 fC, and a write of all four units (90 fF, code 0 to 15) moves at most about 0.9 fC. The offset grows with the leakage because Mf's source-gate voltage does, by about n U_T ln(I / 1 nA), so a 5 nA pixel writes about 55 mV x the switched capacitance.

## Write delay

The datasheet's write delay is 10 us (`WRITE_DELAY` in tools/ormex/channel.py). A hit that arrives at least this long after the last write is measured within 0.05 % of the same hit from the operating point at every corner.

The settling after a write is set less by the plates' charge than by the move of `csa` with the code. Mpz shares Mf's gate and source, so its current, and with it the rest level of `out`, moves to the value of the new code (13 mV from code 8 to code 1 at tt) over a few microseconds. The 8 to 1 write moves `csa` the farthest and is the slowest of the probed steps. The worst error over the probed hits against the delay, from the code_write bench with `WRITE_DELAY` set to each value in turn, is:

| Delay (us) | tt (%) | ss_cold (%) | ff_hot (%) |
|---|---|---|---|
| 2 | +4.88 | +4.38 | +4.66 |
| 4 | +1.05 | +1.58 | +0.28 |
| 6 | -0.03 | +0.17 | -0.15 |
| 8 | -0.06 | -0.04 | -0.07 |
| 10 | -0.03 | -0.04 | -0.04 |

The limit of the row is 1 %. The error falls by a factor of three or more for each microsecond between 4 and 6 us, and every corner is within 0.2 % from 6 us on. The published delay of 10 us leaves 4 us beyond that for writes that jump farther than 8 to 1 and for the spread of the parts, which this bench does not sample.

## Bench

The code_write bench (`signoff sim signoff/ormex.toml code_write --corner CORNER --samples 0`) starts the channel at the reset codes (gain 8, peaking 1, reset 3) and writes the gain code 1, 2, up to 15, then 14 down to 0 through the fixture's code pins (1 kohm, 2 ns edges, all four bits at once). Writes without a hit come 2 us apart. A 10 fC hit from the detector model follows five of the writes by the write delay. They are 7 to 8 and 8 to 7, where every bit switches, the first write (8 to 1, the largest jump of the sequence), 14 to 15 at the top and 1 to 0 at the bottom. Each hit is compared with the same hit at the same code from the operating point, and the bench prints the error of each and the worst, keeping its sign, as code_write_err_pct (project row code_write, -1 to +1 % at every corner). It also prints the excursion of `out` after each write as the charge of a hit that would move `out` as far (`kick_fc_*`, positive in the sense of a hit).

| Write | tt (%) | ss_cold (%) | ff_hot (%) |
|---|---|---|---|
| 8 to 1 | -0.032 | -0.036 | -0.039 |
| 7 to 8 | +0.006 | +0.013 | +0.006 |
| 14 to 15 | +0.016 | +0.022 | +0.015 |
| 8 to 7 | -0.016 | -0.003 | -0.021 |
| 1 to 0 | -0.010 | -0.010 | -0.013 |
| kick of 8 to 1 (fC) | 0.51 | 0.64 | -0.42 |
| kick of 7 to 8 (fC) | -0.13 | -0.17 | -0.08 |

With the plates parked at vss, the same bench gave -2.39 % at tt on the 7 to 8 write, and `out` rose by up to 220 mV after each write that switched a unit on.

## Calibration

The calibration starts from the reset codes. Each new pair of peaking and gain codes is written from the pair of the run before, and its known charge follows the write delay later, as on the chip. The search order is unchanged. Each response now runs 9 us more of transient. The trim bench takes 20.4, 22.3 and 24.1 s of CPU at tt, ss_cold and ff_hot, against 20.1, 19.0 and 19.1 s when every response ran from its own operating point.
