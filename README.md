# ORMEX

ORMEX is a trimmed charge-sensitive preamplifier and CR-RC shaper channel for a wearable CdZnTe X-ray dosimeter, on SKY130. It reads one 3 pF pixel leaking 1 nA and turns each X-ray's charge into a pulse of 20 mV/fC at about 1 us peaking, from 1.62 to 1.98 V and 0 to 70 C. A calibration sets a 2-bit peaking select and then a 4-bit Cf gain code, and a 3-bit static code sets the reset bias. A test-charge injector on a MIM capacitor serves self-test and linearity sweeps.

```
 detector (bench model)          ormex_channel
 3 pF, 1 nA, hits      in  +-------------+  csa  +------------------+  inn  +------------------+
 ---------------------+----| ormex_csa   |---+---| ormex_shaper_net |-------| ormex_shaper_amp |--+-- out
                      |    | PMOS input, |   |   | Cd || Mpz, Rd,   |       | two-stage Miller |  |  1 pF
 ormex_inj --- Cinj --+    | fold, level |   |   | Ri || Ci, p1 p0  |<--------------------------+
 tp inj_en vinj_hi/lo      | shift, PMOS |   |   +------------------+
                           | follower    |   |
                           +-------------+   |
                           ormex_reset ------+-- Cf (g3..g0) with Mf units in step, replica (r2..r0) -- vg --> Mpz
                           ormex_bias <- iref (10 uA): vbp vcp vcn vbn vbs vref irst vbf
```

The pixel collects electrons, so a hit draws current out of `in`. `csa` steps up by Q/Cf, and the shaper inverts, so `out` falls from its baseline. The shaper amplifier's output is the channel output. Mf, the CSA's continuous reset, is built of units switched with the Cf units, and Mpz, a scaled copy of Mf on the same `vg`, cancels the pole of Cf and Mf at every code.

## Results

Every figure below comes from one `signoff run signoff/ormex.toml` (ngspice 45, SKY130 models). The CSA is its drawn layout, extracted with capacitance only; the bias, reset, injector and shaper blocks are schematics with junction areas and estimated wire loads. Each bench that depends on the codes calibrates first, so the codes differ by corner (peaking code 1 and gain code 7 at tt, 1 and 4 at ss_cold, 2 and 11 at ff_hot). Limits are the specification's. Corners: tt 1.8 V 27 C; ss_cold ss 1.62 V 0 C, passives high; ff_hot ff 1.98 V 70 C, passives low.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| function_tt | chain.peak_mv, 10 fC hit, nominal codes | 180 to 220 mV | 196.1 mV | | | met |
| function | chain.inj_peak_mv, 10 fC self-test | 170 to 230 mV | 190.7 mV | 183.7 mV | 179.4 mV | met |
| enc | noise.enc_e | at most 250 e | 178.8 e | 173.3 e | 195.8 e | met |
| enc_stretch | noise.enc_e | at most 200 e | 178.8 e | 173.3 e | 195.8 e | met (stretch) |
| (reported) | noise.enc_full_shot_e, Mf and Mpz at 2qI | | 194.9 e | 194.2 e | 210.2 e | reported |
| peaking | noise.peaking_us | 0.8 to 1.25 us | 0.944 us | 1.148 us | 0.893 us | met |
| gain_trimmed | trim.gain_err_pct | -3 to 3 % | +1.59 % | +0.31 % | +0.68 % | met |
| gain_trimmed_mismatch | trim.gain_err_pct, 8 samples at tt | -3 to 3 % | -1.75 to +1.90 % | | | met |
| gain_untrimmed | trim.untrimmed_err_pct | reported | -1.9 % | -13.4 % | +10.1 % | reported |
| inl | linearity.inl_pct, up to 20 fC, worst of three codes | at most 1 % | 0.22 % | 0.22 % | 0.22 % | met |
| baseline | baseline.shift_pct, worst of three codes | -1 to 1 % | -0.038 % | -0.127 % | -0.041 % | met |
| baseline_mismatch | baseline.shift_pct, 10 samples at tt | -1 to 1 % | -0.17 to +0.09 % | | | met |
| csa_pm | stability.csa_pm_deg | at least 55 deg | 67.6 deg | 68.5 deg | 67.5 deg | met |
| shaper_pm | stability.shaper_pm_deg | at least 55 deg | 89.7 deg | 90.7 deg | 92.1 deg | met |
| vgbuf_pm | stability.vgbuf_pm_deg | at least 55 deg | 90.4 deg | 90.6 deg | 90.7 deg | met |
| startup | startup.settle_us | at most 1000 us | 272 us | 300 us | 273 us | met |
| power | power.power_mw | at most 0.9 mW | 0.686 mW | | | met |
| model_agreement | model.enc_err_pct | -15 to 15 % | no bench | | | pending: the model is not built |
| ctrl_bench, ctrl_reset, ctrl_setup, ctrl_hold, ctrl_route | configuration logic | 0 | no bench | | | pending: the logic is not built |
| inj_repeat (project) | chain.inj_repeat_pct, second pulse 6 ms after tp falls | -1 to 1 % | -0.012 % | -0.026 % | -0.011 % | met |
| startup_hit (project) | startup.hit_err_pct, 20 fC hit 1 ms after the ramp | -1 to 1 % | 0.000 % | 0.000 % | 0.000 % | met |
| csa_pm_drawn | csa_core.pm_deg, extracted core alone (`signoff run signoff/ormex_csa.toml`) | at least 55 deg | 67.6 deg | 68.5 deg | 67.5 deg | met |

The drawn core passes DRC (KLayout's deck and Magic's full rules) and LVS in `signoff run signoff/ormex_csa.toml`. The linearity bench also prints the headroom of every device of the CSA's signal path at rest and at the 20 fC extreme; the least is 119.9 mV at tt, 76.6 mV at ss_cold and 68.0 mV at ff_hot. The crossings of process, supply, temperature and passives, run once outside CI, are in doc/crossings.md. Two cases from them are open in signoff/pending: the self-test reads 156.2 mV at ss with res and cap low, and the peaking time comes within 3 % of its 1.25 us limit at two crossings. Every open item is in signoff/pending, with its figure and reason, and CI prints that list. A whole `signoff run signoff/ormex.toml` takes about 10 minutes on 8 cores and ends in SIGNOFF OPEN, because the model and the configuration logic are not built yet.

![Drawn CSA core](doc/csa_core_layout.png)

The CSA core as drawn by layout/csa_core.py (`make layout-png`), 269 x 79 um.

## Use

The datasheet (doc/datasheet.md) gives the pins with their levels, the codes, the calibration sequence with its 10 us write delay, the noise, the rest level against leakage and the curves. The serial configuration register that drives the gain, peaking and injector pins is described in doc/ctrl.md. The channel is used calibrated: the calibration applies a known charge, picks the peaking code and then the gain code, and waits the write delay after each code write.

## Commands

Two commands serve the design:

    make sim     # the chain bench at tt: a 10 fC hit and two 10 fC self-test pulses, with its figures
    make test    # the pytest tests, then `signoff run` on each configuration in signoff/

`make blocks` runs each leaf's own bench (benches/blocks/) at tt outside sign-off. `make records` runs the linearity, noise and model benches at the three corners and writes the datasheet's records under doc/records/, `make model-sweeps` writes the model's sweeps, `make leakage` the leakage record, and `make plots` draws the datasheet's curves from them into doc/plots/. `make layout` draws the CSA core into build/gds/ormex_csa.gds (the GDS is not committed), and `make layout-png` redraws doc/csa_core_layout.png. `make crossings` runs the leaf benches and the chain, noise and linearity benches once at the crossings of process, supply, temperature and passives, and the reset codes 0 and 7 at ss_cold and ff_hot, and writes doc/crossings.md; it is not part of CI.

`signoff` is a tool the project needs: it is the sign-off command installed on the design machines, and it runs the benches at the specification's corners and holds every figure to its limit. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The project also needs ngspice 45, Magic, Netgen and KLayout (for the drawn core's DRC, LVS and extraction), Icarus Verilog (the register's testbench), Yosys and OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (the register's stock flow on sky130hd), Python 3 with numpy and pytest, a Python with the klayout module in `$PYTHON_EXE` for the layout script, and the SKY130 kit under `$PDK_ROOT/sky130A`. matplotlib is needed only by `make plots`. .ci/run installs pytest and numpy, Icarus from the distribution where it is missing, and the klayout module where `$PYTHON_EXE` lacks it. It fails with a message when another tool or kit file is missing, and then runs `make test`.

## Layout of the tree

| Path | Holds |
|---|---|
| ip/ | the six leaves, one hand-written SPICE subcircuit a file, and ormex_channel.spice that connects them |
| rtl/ | ormex_ctrl.sv, the serial configuration register |
| benches/ | the channel's benches (decks, and Python for those that calibrate or compare), the detector model, the fixture that drives the pins, and the register's testbench and flow script |
| benches/blocks/ | each leaf's own bench, and run.py, which runs one at a corner |
| model/ | enc.py, the noise and gain model, and sweeps.py, which writes its long records |
| flow/ctrl/ | the register's settings for the stock OpenROAD flow (design, constraints, timing script) |
| tools/ | the measurements (peak, baseline, INL, ENC, device shares, shot fraction, headroom, calibration, code writes, phase margin, device lookup in an extracted netlist, the register's reports), the records and plots of the datasheet, and their tests in tests/ |
| layout/ | csa_core.py, the klayout.db script that draws the CSA core |
| signoff/ | ormex.toml (cells, benches, project rows, the drawn core's layout key, planted faults), ormex_csa.toml (the drawn core alone, with a planted layout fault), the locked limits files (unchanged) and pending |
| tests/faults/ | the planted faults, each a patch whose first lines say that it is a deliberate test bug |
| doc/ | the datasheet, the design review record and its status, input device sizing, gain budget, the model, code writes, the configuration register, crossings, mismatch, design failures, and the records and plots of the datasheet |

One test case is a listed miss and is marked as an expected failure: the calibration's search probes only some codes, so a dip in the gain law between two probed codes is not detected (tests/test_calibrate.py).
