# ORMEX

ORMEX is a trimmed charge-sensitive preamplifier and CR-RC shaper channel for a wearable CdZnTe X-ray dosimeter, on SKY130. It reads one 3 pF pixel leaking 1 nA and turns each X-ray's charge into a pulse of 20 mV/fC at about 1 us peaking, from 1.62 to 1.98 V and 0 to 70 C. Its gain is trimmed by a 4-bit Cf code set by a calibration, and a 3-bit static code sets the reset bias. A test-charge injector on a MIM capacitor serves self-test and linearity sweeps.

```
 detector (bench model)          ormex_channel
 3 pF, 1 nA, hits      in  +-------------+  csa  +------------------+  inn  +------------------+
 ---------------------+----| ormex_csa   |---+---| ormex_shaper_net |-------| ormex_shaper_amp |--+-- out
                      |    | PMOS input, |   |   | Cd || Mpz, Rd,   |       | two-stage Miller |  |  1 pF
 ormex_inj --- Cinj --+    | fold, PMOS  |   |   | Ri || Ci         |<--------------------------+
 tp inj_en vinj_hi/lo      | follower    |   |   +------------------+
                           +-------------+   |
                           ormex_reset ------+-- Cf (g3..g0) with Mf units in step, replica (r2..r0) -- vg --> Mpz
                           ormex_bias <- iref (10 uA): vbp vcp vcn vbn vbs vref irst
```

The pixel collects electrons, so a hit draws current out of `in`. `csa` steps up by Q/Cf, and the shaper inverts, so `out` falls from its baseline. The shaper amplifier's output is the channel output. Mf, the CSA's continuous reset, is built of units switched with the Cf units, and Mpz, a scaled copy of Mf on the same `vg`, cancels the pole of Cf and Mf at every code.

## Results

Every figure below comes from the schematic (ngspice 45, SKY130 models with junction areas and estimated wire loads), at tt (1.8 V, 27 C), from `signoff sim signoff/ormex.toml BENCH --corner tt` of the bench named in the figure. Limits are the specification's.

| Row | Figure | Limit | tt | Status |
|---|---|---|---|---|
| function_tt | chain.peak_mv, 10 fC hit | 180 to 220 mV | 198.5 mV | met |
| function | chain.inj_peak_mv, 10 fC self-test | 170 to 230 mV | 193.3 mV | met at tt; 142.6 mV at ss_cold (pending) |
| enc | noise.enc_e | at most 250 e | 178.4 e | met at tt and ff_hot; ss_cold not measured (pending) |
| enc_stretch | noise.enc_e | at most 200 e | 178.4 e | met at tt and ff_hot (stretch) |
| peaking | noise.peaking_us | 0.8 to 1.25 us | 1.054 us | met at tt and ff_hot; ss_cold not measured (pending) |
| gain_trimmed | trim.gain_err_pct | -3 to 3 % | -0.72 % (code 8) | met at tt and ff_hot; ss_cold pending |
| gain_trimmed_mismatch | trim.gain_err_pct, 8 samples at tt | -3 to 3 % | -1.02 to 1.06 % | met |
| gain_untrimmed | trim.untrimmed_err_pct | reported | -0.72 % | reported |
| inl | linearity.inl_pct, up to 20 fC | at most 1 % | 0.072 % (code 0) | met at tt and ff_hot; ss_cold pending |
| baseline | baseline.shift_pct | -1 to 1 % | 0.011 % | met at tt and ff_hot; ss_cold pending |
| baseline_mismatch | baseline.shift_pct, 10 samples at tt | -1 to 1 % | -0.067 to 0.124 % | met |
| csa_pm | stability.csa_pm_deg | at least 55 deg | 77.4 deg | met |
| shaper_pm | stability.shaper_pm_deg | at least 55 deg | 77.9 deg | met |
| startup | startup.settle_us | at most 1000 us | 290 us | met |
| power | power.power_mw | at most 0.9 mW | 0.676 mW | met |
| model_agreement | model.enc_err_pct | -15 to 15 % | no bench | pending: the model is not built |
| ctrl_bench, ctrl_reset, ctrl_setup, ctrl_hold, ctrl_route | configuration logic | 0 | no bench | pending: the logic is not built |
| inj_repeat (project) | chain.inj_repeat_pct, second pulse 6 ms after tp falls | -1 to 1 % | -0.006 % | met |
| startup_hit (project) | startup.hit_err_pct, 20 fC hit 1 ms after the ramp | -1 to 1 % | 0.000 % | met |

The ss_cold and ff_hot entries come from one run of each bench at that corner (`--corner ss_cold`, `--corner ff_hot`). At ss_cold the CSA's NMOS cascode is in triode, the gain at code 0 is 15.3 mV/fC and the calibration stops at an end code, so the benches that calibrate give no figure there. Every open item is in signoff/pending, with its figure and reason, and CI prints that list. A whole `signoff run signoff/ormex.toml` takes about 4.5 minutes on 8 cores and ends in SIGNOFF OPEN.

## Use

| Pin | Dir | Function |
|---|---|---|
| in | in | detector anode; the CSA input |
| out | out | shaped output, negative-going pulses from a baseline near 1.1 V at tt, drives 1 pF |
| iref | in | 10 uA bias reference current, sunk by the host |
| g3..g0 | in | gain code (Cf with Mf), 0 to 15; nominal 8 |
| r2..r0 | in | reset bias code, 0 to 7; nominal 3 |
| tp | in | self-test strobe; the charge is injected on the rising edge. Minimum low time 6 ms |
| inj_en | in | injector enable |
| vinj_hi, vinj_lo | in | injector levels, Q = Cinj (vinj_hi - vinj_lo) |
| vdd, vss | supply | 1.62 to 1.98 V |

The channel is used calibrated. The calibration applies a known 10 fC charge, picks the gain code whose gain is nearest 20 mV/fC, and treats an end code as a failure.

## Commands

Two commands serve the design:

    make sim     # the chain bench at tt: a 10 fC hit and two 10 fC self-test pulses, with its figures
    make test    # the pytest tests of tools/, then `signoff run` on each configuration in signoff/

`make blocks` runs each leaf's own bench (benches/blocks/) at tt outside sign-off.

`signoff` is a tool the project needs: it is the sign-off command installed on the design machines, and it runs the benches at the specification's corners and holds every figure to its limit. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The project also needs ngspice 45, Python 3 with numpy and pytest, and the SKY130 kit under `$PDK_ROOT/sky130A`. .ci/run installs pytest and numpy and runs `make test`.

## Layout of the tree

| Path | Holds |
|---|---|
| ip/ | the six leaves, one hand-written SPICE subcircuit a file, and ormex_channel.spice that connects them |
| benches/ | the channel's benches (decks, and Python for those that calibrate), the detector model and the fixture that drives the pins |
| benches/blocks/ | each leaf's own bench, and run.py, which runs one at a corner |
| tools/ | the measurements (peak, baseline, INL, ENC, device shares, calibration, phase margin) and their tests in tests/ |
| signoff/ | ormex.toml (cells and benches), ormex.limits.toml (the locked limits, unchanged) and pending |
| doc/ | the design review record, review status, input device sizing, gain budget and design failures |

One test case is a listed miss and is marked as an expected failure: the calibration's search probes only some codes, so a dip in the gain law between two probed codes is not detected (tests/test_calibrate.py).
