# ORMEX datasheet

ORMEX is one readout channel for a pixel of a CdZnTe X-ray dosimeter, on SKY130 (sky130A, 1.8 V devices). A charge-sensitive preamplifier integrates the charge of each photon on a trimmed feedback capacitor, and a CR-RC shaper turns it into a negative-going pulse of 20 mV/fC that peaks near 1 us. The channel reads a 3 pF pixel leaking 1 nA with less than 250 e rms of equivalent noise charge, from 1.62 to 1.98 V and 0 to 70 C. A 4-bit gain code and a 2-bit peaking code are set by a calibration against a known charge, and a serial configuration register holds them. A test-charge injector serves self-test and linearity sweeps. A discriminator gives a CMOS `hit` for each pulse more than a programmed threshold, 0.2 to 6.5 fC, below the channel's held rest level.

```
 pixel (3 pF, 1 nA)      in  +-------------+  csa  +------------------+  inn  +------------------+  out  +------------+  hit
 -----------------------+----| ormex_csa   |---+---| ormex_shaper_net |-------| ormex_shaper_amp |--+----| ormex_disc |----->
                        |    | PMOS input, |   |   | Cd || Mpz, Rd,   |       | two-stage Miller |  |    | held rest  |  vddd
 ormex_inj --- Cinj ----+    | fold, level |   |   | Ri || Ci, p1 p0  |<--------------------------+    | level, DAC |
 tp inj_en vinj_hi/lo        | shift, PMOS |   |   +------------------+                                | t k s,     |
                             | follower    |   |                                       track ------->| comparator |
                             +-------------+   |                                                     +------------+
                             ormex_reset ------+-- Cf (g3..g0) with Mf units in step, replica (r2..r0) -- vg --> Mpz
                             ormex_bias <- iref (10 uA): vbp vcp vcn vbn vbs vref irst vbf vbd; vddi feeds xm1 and the vref diode
 sclk sdi load rst_n --> ormex_ctrl --> g3..g0, p1 p0, inj_en ; sdo
```

## Operation

The pixel is read at its anode, so a photon draws electrons out of `in`. The CSA is a PMOS common-source input device with an NMOS folded cascode and a PMOS cascoded load. A resistor level shift and a PMOS source follower inside the loop drive `csa`, which steps up by Q/Cf. Cf is a base cell of 126 fF plus four binary units. Mf, a PMOS device in weak-inversion saturation, discharges Cf with the detector's own leakage current, so the CSA needs no switched reset, and Mf's noise is the shot noise of that current. Mf is built of units switched by the same bits as the Cf units.

The shaper differentiates `csa` through Cd (92 cells of the Cf base) in parallel with Mpz, a copy of Mf's base device 92 times wider, on the same gate voltage `vg`. Mpz cancels the pole of Cf and Mf at every gain code and at every signal size. Rd and the integrator's Ri and Ci set two equal time constants. The shaper amplifier inverts, so `out` falls from its rest level by 20 mV/fC. Its rest level sits N Ri I_L below `vref` (N = Cd/Cf), so it depends on the corner and on the pixel's leakage. A replica of Mf biased from `irst` sets `vg`, and a small buffer drives the gates of Mpz.

The charge gain is (Q/Cf)(Cd/Ci)/e for equal time constants. It depends on Cd/Cf, which is true by construction, and on the absolute value of Ci, whose spread the gain code trims out through Cf. The peaking select switches Rd and Ri segments together, so it moves the peaking time and leaves the gain and the pole-zero ratio alone.

## Pins

Levels are at tt (1.8 V, 27 C) unless a range is given. Digital levels are CMOS levels of the supply.

| Pin | Direction | Level or range | Function |
|---|---|---|---|
| in | input | 1.16 V at tt (vddi less the input device's Vsg) | detector anode, the CSA input. Up to 20 fC a hit, leakage 1 nA (recorded from 0.1 to 5 nA at tt) |
| out | output | rest level 1.11 V at tt, falls 20 mV/fC, 400 mV at 20 fC | shaped output, drives 1 pF |
| iref | input | 10 uA sunk by the host, the pin sits near 1.15 V at tt | bias reference current |
| g3..g0 | input | 0 or vdd, static between writes | gain code, 0 to 15, from the configuration register |
| p1, p0 | input | 0 or vdd, static between writes | peaking code, 0 to 3, from the configuration register |
| r2..r0 | input | 0 or vdd, static pins | reset bias code, 0 to 7, nominal 3 |
| tp | input | 0 or vdd, low at least 1 ms between pulses (the benches hold it high for 50 us) | self-test strobe. The charge is injected on the rising edge |
| inj_en | input | 0 or vdd | injector enable, from the configuration register |
| vinj_hi | input | 1.2 V | injector rest level |
| vinj_lo | input | 0.882 to 1.2 V | injector level during tp. Q = Cinj (vinj_hi - vinj_lo), with Cinj 62.9 fF at tt, 15.9 mV a fC, so 1.041 V gives 10 fC and 0.882 V gives 20 fC at tt |
| vdd | supply | 1.62 to 1.98 V | supply of every block but the input device and the vref diode |
| vddi | supply | the level of vdd | quiet supply of the input device's source and well and of the diode that sets `vref`, filtered off chip. The pixel returns to vss, so ripple on this pin is charge at `in` (see Supplies) |
| vss | supply | 0 V | ground |
| hit | output | 0 or vddd, CMOS | high while `out` sits more than the threshold below the held rest level; drives one standard-cell input (the benches load it with sky130_fd_sc_hd__inv_1) |
| track | input | 0 or vdd | high while counting is off: the rest-level holder then follows `out` in about 5 us instead of 29 us, gated by `hit` as always |
| t5..t0 | input | 0 or vdd, static | threshold code, 0 to 63: 0.2 + 0.1 t fC below the rest level after equalisation |
| k6..k0 | input | 0 or vdd, static | offset trim, 0 to 127, middle 64, 0.5 mV (0.025 fC) a step |
| s4..s0 | input | 0 or vdd, static | scale trim, 0 to 31, middle 16, 1 % of the threshold step a step |
| vddd | supply | the level of vdd | the discriminator's output inverters and gating logic, and the counter's logic to come; a `hit` edge draws only from this pin |

The configuration register (ormex_ctrl) is a separate logic block whose outputs drive `g3..g0`, `p1 p0` and `inj_en`. Its pins, register map and write sequence are in the configuration logic's page (doc/ctrl.md).

## Codes

| Code | Pins | Range | Nominal | Effect |
|---|---|---|---|---|
| gain | g3..g0 | 0 to 15 | 8 | Cf from 126 fF (code 0) to 217 fF (code 15), 3.4 % a step at code 8, with Mf in step |
| peaking | p1 p0 | 0 to 3 | 1 | Rd and Ri segments, about 12 % a step in peaking time |
| reset | r2..r0 | 0 to 7 | 3 | current of the Mf replica, which sets Vsd of Mf |
| injector | inj_en | 0 or 1 | 0 | enables the test charge on the rising edge of tp |
| threshold | t5..t0 | 0 to 63 | set by the host | 0.2 + 0.1 t fC below the held rest level, 2 mV a step at 20 mV/fC |
| offset trim | k6..k0 | 0 to 127 | 64 | moves every threshold by 0.5 mV a step, -31.75 mV at 0 to +31.75 mV at 127; set by the equalisation at 1 fC |
| scale trim | s4..s0 | 0 to 31 | 16 | the DAC's unit current from 0.85 to 1.16 of nominal, 1 % a step; set by the equalisation at 5 fC |

## Self-test

With `inj_en` set, a rising edge of `tp` pulls the injector's plate from `vinj_hi` to `vinj_lo` through an lvt PMOS switch and injects Cinj (vinj_hi - vinj_lo) into `in`, with the sign of a hit. The switch passes every level from 0.882 to 1.2 V at 1.62 V and 0 C, and the charge is within 0.2 % of its final value 1 us after the edge at every corner. Cinj is two cells of the geometry of Cf's base and of the Cd cells in series, so at the nominal codes the self-test pulse stays near 200 mV over the capacitor corners: 195.4, 197.2 and 190.1 mV for 10 fC at tt, ss_cold and ff_hot, and 191.5 mV at ss 1.62 V 0 C with resistors and capacitors low (row function). The injector's sweep of 1 to 20 fC at the calibrated code has an INL of 0.18 % of full scale at worst (row inl_injector, linearity bench).

While `tp` is low the plate returns through two RC sections of long PMOS chains, so the returning current rises and falls smoothly. After a 20 fC pulse the plate is within 0.1 % of its step 0.72 ms after the falling edge at tt, 0.91 ms at ss_cold and 0.53 ms at ff_hot (injector block bench), and `tp` must stay low for at least 1 ms before the next pulse. The return moves `out` by at most 2.4 mV (0.59 % of full scale) after a 10 fC pulse, and a second pulse 1 ms after the first reads within 0.05 % of it (row inj_repeat, chain bench).

The injected charge follows the capacitor corner. At the calibrated codes, where the trim has taken that corner out of the gain, the self-test reads 14.0 % high at ss_cold and 13.6 % low at ff_hot against a detector-model hit of the same charge (row self_test_track, open). The self-test therefore checks function and linearity, and the gain is calibrated with an external charge. The figures of this section come from `signoff sim signoff/ormex.toml BENCH --corner C --samples 0` on the chain and linearity benches, from the crossing run in the same way as `make crossings`, and from the injector's block bench, with the schematics and the extracted CSA core.

## Calibration

The channel is used calibrated at its own supply and temperature. The host applies a known charge (10 fC in the benches, from the detector model standing in for a calibration source) and follows these steps:

1. Write gain code 8 and peaking code 0, wait the write delay, apply the charge and measure the peaking time. Repeat for peaking codes 1 to 3.
2. Keep the peaking code whose peaking time is nearest 1.0 us in ratio (the geometric middle of 0.8 to 1.25 us). Any of the four codes may be kept, and a nearest code outside 0.8 to 1.25 us is a failure.
3. At that peaking code, write gain codes and measure the pulse height of the charge after the write delay each time, and keep the gain code whose gain is nearest 20 mV/fC. The search assumes that the gain falls with the code. Codes 0 and 15 are failures, because the trim range has run out.

The write delay is 10 us. A hit that arrives at least 10 us after a code write reads within 1 % of the same hit at a steady code (row code_write, -0.04 % at worst over the three corners). A write moves less than 1 fC into `in`, because an off Cf unit's plate is parked at `pk`, a copy of the level of `csa` (the code-write note, doc/code-write.md).

## Discriminator

ormex_disc turns each pulse above an energy threshold into one rising edge of `hit`. Its threshold sits a programmed step below the channel's own rest level, which moves from about 0.63 V to 1.48 V with the corner and the leakage, so the threshold is held against that level and not against a fixed voltage.

**Rest-level holder.** `out` reaches the held node through a transmission gate, 3 Mohm of res_high_po and 9.8 pF of MIM capacitor (29 us). A passive low-pass has no offset, so the held level sits within a few microvolts of `out` at rest at every corner and leakage; a gm-C follower tried first moved by up to 4.3 mV with the leakage (doc/failures.md). The gate opens while `hit` is high and for about 10 us after it falls, so the holder averages pulse-free baseline only. The disconnection is bounded: a timer of about 13 nA on 1.3 pF reconnects the input after about 100 us, longer than any pulse including a 200 fC overload, and keeps it connected until the busy stretch ends. A held level more than the threshold above `out`, after power-up or a rise of the leakage, therefore comes down with the holder's time constant instead of locking `hit` high. While `track` is high a second gate adds a 0.5 Mohm path (4.9 us); it is gated by `hit` in the same way, so a pulse train does not drag the held level while counting is off. The holder is not a feedback loop, so it has no phase-margin row; the stability bench takes the shaper amplifier's margin with the discriminator's input on `out`.

**Threshold.** The comparator is an lvt PMOS pair, one input on `out` and one on the held level, each with its own 0.85 uA source and 290 kohm between the two sources. DAC units of about 6 nA each sink from one source or the other: a unit moved from the held side to the `out` side moves the trip point by one unit's current times the resistor, 2 mV or 0.1 fC, whatever the pair's transconductance, and the pair's current does not change with the code. Sixty-six fixed units and the hysteresis unit set code 0 at 0.2 fC. The unit current's scale follows the resistor's corner (about +-14 %), so a 5-bit scale trim sets the DAC's reference from 0.85 to 1.16 of nominal in 1 % steps, beside a 7-bit offset trim of quarter units (0.5 mV, -31.75 to +31.75 mV, wide enough for the offsets that eight mismatch samples spread over -8 to +5 mV). The hysteresis is one unit that moves to the held side while `hit` is high, 0.1 fC, half the lowest threshold. A mirror-loaded first stage with two lvt clamps across its outputs, a second stage and three inverters on `vddd` give a full-swing `hit`.

**Supplies.** The inverters after the comparator and the holder's gating logic run on `vddd`, so a `hit` edge draws nothing from `vdd` or `vddi`. The discriminator takes its reference from a new output of ormex_bias, `vbd` (2.5 uA into 25 units, filtered). The block draws about 3.6 uA from `vdd` at rest, and the bias's `vbd` leg 2.5 uA.

**Equalisation.** It follows the gain calibration and, like it, applies known charges from the detector model standing in for a calibration source:

1. With the trims at their middle codes, find by bisection the charge at which `hit` fires at code 8 (1 fC); each trial is one hit from the operating point, and a trial whose `hit` stops between 0.3 and 0.7 of the supply is a failure.
2. Set the offset trim to the code whose threshold at code 8 is nearest 1 fC, predicting it from 0.025 fC a step and confirming the neighbours.
3. At code 48 (5 fC), set the scale trim in the same way (about 0.05 fC a step), then the offset again at code 8, and the scale again if it is more than half a step off.
4. Each trim moves the other target too (an offset step both by about 0.025 fC, a scale step the 5 fC threshold by about 0.05 fC and the 1 fC one by 0.01 fC), so last the pair of codes within one step of both that these steps predict to have the smaller worse error is measured, and kept if it is better.

The threshold bench (`benches/threshold.py`) then measures the thresholds at codes 8, 48 and 28 (3 fC), and at code 8 at 0.1 and 5 nA with the trims set at 1 nA. A run at a corner takes some 70 to 110 trials.

**Results.** From `signoff run signoff/ormex.toml` (schematic blocks with the extracted CSA core), at tt, ss_cold and ff_hot:

| Row | Case | Figures | Limit |
|---|---|---|---|
| threshold_err | after the equalisation, the worst of 1, 5 and 3 fC | 0.0239, -0.0111, 0.0311 fC | within 0.05 fC |
| threshold_err_mismatch | the same, 8 mismatch samples at tt (equalise bench) | -0.0130 to 0.0308 fC, offset codes 47 to 72 | within 0.05 fC |
| overdrive_swing | top of `hit` for a hit 0.05 fC above the threshold, worse of 1 and 5 fC, as a fraction of the supply | 1.0006, 1.0008, 1.0005 | at least 0.9 |
| threshold_leak | the 1 fC threshold from 0.1 to 5 nA, one equalisation at 1 nA | -0.0141, -0.0094, -0.0094 fC | within 0.05 fC |
| threshold_rate | from an idle pixel to a seeded 20 kcps train of 10 fC hits, from the held level between pulses (holder bench) | 0.0269, 0.0283, 0.0226 fC | within 0.05 fC |
| holder_noise | the held level's rms from .noise, the worse of 0.1 and 5 nA; an estimate, since the kit gives the feedback devices about half their shot noise and a transient has none | 0.0099, 0.0088, 0.0125 fC | at most 0.05 fC |
| pair_count | two 5 fC hits 6 us apart at code 8, trims at their middle codes (pair bench) | 2, 2, 2 edges | exactly 2 |
| release | code 0: `hit` falls after each of six pulses of 0.5 to 5 fC | 0, 0, 0 pulses not released | 0 |
| startup_hit_err | supplies ramped with `track` high, `track` released 1 ms after the ramp, ten seeded hits of 2 to 10 fC (hits bench) | 0, 0, 0 missed plus extra | 0 |
| leak_step_us | code 0, the leakage stepped from 1 to 5 nA: until `hit` is low for good | 247.6, 266.8, 240.4 us | at most 3000 us |
| leak_step_hit_err | ten seeded hits 3 ms after the step | 0, 0, 0 missed plus extra | 0 |
| track_release_hit_err | `track` released inside a seeded 20 kcps train of 10 fC hits, then ten hits at 0.9 and 1.1 times the threshold found at idle | 0, 0, 0 missed plus extra | 0 |
| supply_vddd | charge at `in` per mV of ripple on `vddd`, the worst of 10 kHz, 100 kHz and 1 MHz (supply bench) | 0.0021, 0.0029, 0.0017 e | at most 500 e |

The edges are counted from the record with a full swing (a rise past 0.7 of the supply after the signal was last under 0.3), and a miss and an extra edge add up instead of cancelling. At 20 kcps the held level sits 0.45 to 0.56 mV below its idle value (holder bench): part of each hit reaches it before the comparator has decided, and the comparator's held-side input couples its source's swing into it; in the record of a single 10 fC hit at ss_cold (a copy of the channel) the held level moved 1.1 mV during the pulse and kept 0.3 mV of it. Before `track` is released at power-up, `hit` makes 2 to 43 edges while `out` settles (hits bench, not judged: counting is off). The locked power row reads 0.723 mW at tt with the discriminator, against 0.713 mW before it, and the shaper amplifier keeps 90.8, 93.2 and 91.6 degrees with the discriminator's input on `out`.

## Results

The table gives every row of the specification and of the project at the three sign-off corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 70 C, resistors and capacitors low). The channel is simulated as transistors in ngspice 45 with the kit's models. The CSA core is its drawn layout, extracted with capacitance only, and the other blocks are schematics with junction areas and estimated wire loads. The benches that depend on the codes calibrate first, so the gain code is 8 at tt, 4 at ss_cold and 12 at ff_hot, and the peaking code 1, 0 and 3. A row with mismatch samples gives the range of its samples at tt. doc/mismatch.md has the same rows at ss_cold and ff_hot. The least margin is taken over the corners and samples. The table is generated by `python3 tools/results_table.py` from the values of the sign-off runs named in its last column.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Least margin | Origin | Run |
|---|---|---|---|---|---|---|---|---|
| function_tt | chain.peak_mv | 180 to 220 mV | 197.2 |  |  | 17.2 mV | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| function | chain.inj_peak_mv | 170 to 230 mV | 196.6 | 198.2 | 191.9 | 21.88 mV | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| enc | noise.enc_e | at most 250 e | 164.6 | 156.1 | 178.7 | 71.29 e | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| enc_stretch | noise.enc_e | at most 200 e | 164.6 | 156.1 | 178.7 |  | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| peaking | noise.peaking_us | 0.8 to 1.25 us | 0.9539 | 0.9726 | 1.019 | 0.1539 us | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| gain_trimmed | trim.gain_err_pct | -3 to 3 % | -1.38 | -0.372 | -1.394 | 1.606 % | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| gain_trimmed_mismatch | trim.gain_err_pct | -3 to 3 % | -1.915 to 1.798 (8 samples) |  |  | 1.085 % | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| gain_untrimmed | trim.untrimmed_err_pct | reported | -1.38 | -13.05 | 11.02 |  | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| inl | linearity.inl_pct | at most 1 % | 0.2448 | 0.2787 | 0.1652 | 0.7213 % | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| baseline | baseline.shift_pct | -1 to 1 % | -0.0329 | -0.1115 | 0.0404 | 0.8885 % | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| baseline_mismatch | baseline.shift_pct | -1 to 1 % | -0.1096 to 0.034 (10 samples) |  |  | 0.8904 % | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| csa_pm | stability.csa_pm_deg | at least 55 deg | 67.81 | 66.84 | 69.33 | 11.84 deg | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| power | power.power_mw | at most 0.9 mW | 0.7231 |  |  | 0.1769 mW | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| model_agreement | model.enc_err_pct | -15 to 15 % | -0.56 |  |  | 14.44 % | model against the same transistors | signoff run signoff/ormex.toml |
| shaper_pm | stability.shaper_pm_deg | at least 55 deg | 90.77 | 93.23 | 91.58 | 35.77 deg | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| vgbuf_pm | stability.vgbuf_pm_deg | at least 55 deg | 90.6 | 90.73 | 91.02 | 35.6 deg | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| startup | startup.settle_us | at most 1000 us | 651.7 | 693.0 | 600.8 | 307.0 us | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| ctrl_bench | ctrl_bench.failures | at most 0 | 0 |  |  | 0 | RTL in Icarus | signoff run signoff/ormex.toml |
| ctrl_reset | ctrl_bench.unknown_outputs | at most 0 | 0 |  |  | 0 | RTL in Icarus | signoff run signoff/ormex.toml |
| ctrl_setup | ctrl_flow.setup_slack_ns | at least 0 ns | 6.606 |  |  | 6.606 ns | routed layout, OpenSTA | signoff run signoff/ormex.toml |
| ctrl_hold | ctrl_flow.hold_slack_ns | at least 0 ns | 0.1047 |  |  | 0.1047 ns | routed layout, OpenSTA | signoff run signoff/ormex.toml |
| ctrl_route | ctrl_flow.violations | at most 0 | 0 |  |  | 0 | routed layout | signoff run signoff/ormex.toml |
| startup_hit_err | hits.startup_hit_err | at most 0 | 0 | 0 | 0 | 0 | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| leak_step_us | hits.leak_step_us | at most 3000 us | 247.6 | 266.8 | 240.4 | 2733.0 us | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| leak_step_hit_err | hits.leak_step_hit_err | at most 0 | 0 | 0 | 0 | 0 | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| track_release_hit_err | hits.track_release_hit_err | at most 0 | 0 | 0 | 0 | 0 | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| threshold_err | threshold.err_fc | -0.05 to 0.05 fC | 0.0239 | -0.0111 | 0.0311 | 0.0189 fC | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| overdrive_swing | threshold.overdrive_swing | at least 0.9 | 1.001 | 1.001 | 1.0 | 0.1005 | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| threshold_leak | threshold.leak_fc | -0.05 to 0.05 fC | -0.0141 | -0.0094 | -0.0094 | 0.0359 fC | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| threshold_err_mismatch | equalise.err_fc | -0.05 to 0.05 fC | -0.013 to 0.0308 (8 samples) |  |  | 0.0192 fC | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| threshold_rate | holder.rate_fc | -0.05 to 0.05 fC | 0.0269 | 0.0283 | 0.0226 | 0.0217 fC | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| holder_noise | holder.noise_fc | at most 0.05 fC | 0.0099 | 0.0088 | 0.0125 | 0.0375 fC | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| pair_count | pair.pair_edges | 2 to 2 | 2 | 2 | 2 | 0 | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| release | pair.release_misses | at most 0 | 0 | 0 | 0 | 0 | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| supply_vddd | supply.vddd_e_per_mv | at most 500 e | 0.002135 | 0.002855 | 0.001742 | 500.0 e | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| inj_repeat | chain.inj_repeat_pct | -1 to 1 % | -0.016 | -0.043 | -0.013 | 0.957 % | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| inl_injector | linearity.inj_inl_pct | at most 1 % | 0.1486 | 0.1942 | 0.1039 | 0.8058 % | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| self_test_track | linearity.inj_track_pct | -2 to 2 % | -0.38 | 13.96 | -13.53 | -11.96 % | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| startup_hit | startup.hit_err_pct | -1 to 1 % | -0.014 | 0.091 | -0.002 | 0.909 % | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| ctrl_routed_bench | ctrl_flow.gate_failures | at most 0 | 0 |  |  | 0 | routed netlist in Icarus | signoff run signoff/ormex.toml |
| ctrl_routed_reset | ctrl_flow.gate_unknown_outputs | at most 0 | 0 |  |  | 0 | routed netlist in Icarus | signoff run signoff/ormex.toml |
| model_spread | model.enc_err_pct | -5 to 5 % | -0.56 | -0.9 | -0.58 | 4.1 % | model against the same transistors | signoff run signoff/ormex.toml |
| code_write | code_write.code_write_err_pct | -1 to 1 % | -0.0246 | 0.0903 | -0.0851 | 0.9097 % | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| enc_full_shot | noise.enc_full_shot_e | at most 200 e | 182.3 | 175.0 | 197.2 | 2.84 e | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| fold_noise | noise.fold_e | at most 40 e | 51.84 | 44.14 | 61.46 | -21.46 e | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| other_noise | noise.other_e | at most 40 e | 51.54 | 46.9 | 59.83 | -19.83 e | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| supply_vdd | supply.vdd_e_per_mv | at most 500 e | 361.9 | 428.0 | 293.6 | 72.0 e | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| supply_vddi | supply.vddi_e_per_mv | reported | 2.186e+04 | 2.202e+04 | 2.177e+04 |  | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| gain_leak | trim_leak.gain_err_pct | -3 to 3 % | -0.038 to 0.9 (2 points) | -1.607 to 1.457 (2 points) | -0.636 to 0.802 (2 points) | 1.393 % | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| gain_leak_mismatch | trim_leak.gain_err_pct | -3 to 3 % |  | -1.718 to 1.694 (8 samples, 2 points) |  | 1.282 % | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| gain_drift_leak | drift.drift_pct | -2 to 2 % | -1.374 | 1.827 | -1.319 | 0.173 % | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| baseline_leak | baseline.shift_pct | -1 to 1 % | -0.1715 to 0.0047 (2 points) | -0.1879 to 0.0053 (2 points) | -0.2607 to 0.0233 (2 points) | 0.7393 % | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| baseline_leak_mismatch | baseline.shift_pct | -1 to 1 % |  |  | -0.4188 to 0.0252 (10 samples, 2 points) | 0.5812 % | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| reset_loop_pm | stability.vsd_pm_deg | at least 55 deg | 99.92 | 99.78 | 97.65 | 42.65 deg | schematic, CSA core extracted | signoff run signoff/ormex.toml |
| csa_pm_drawn | csa_core.pm_deg | at least 55 deg | 67.03 | 66.03 | 68.61 | 11.03 deg | extracted layout | signoff run signoff/ormex_csa.toml |

Rows whose limit reads "reported" have none and are printed only (gain_untrimmed, the spread before trim, and supply_vddi, the charge per mV from the input device's supply). enc_stretch is the specification's stretch goal of 200 e. function_tt, inj_repeat, inl_injector, self_test_track, startup_hit, code_write, model_spread, enc_full_shot, fold_noise, other_noise, supply_vdd and the two ctrl_routed rows are the project's own. self_test_track, fold_noise and other_noise are not met and stand in signoff/pending (see Open items), so `signoff run signoff/ormex.toml` ends in SIGNOFF OPEN. The drawn core also passes DRC (KLayout's deck and Magic's full rules) and LVS in `signoff run signoff/ormex_csa.toml`.

## Noise

The ENC is the rms output noise from ngspice's .noise at `out` (1 Hz to 100 MHz, the detector's leakage with a shot noise checked against 2qI) divided by the charge gain measured on the same codes (noise bench). The kit's BSIM4 cards give a weak-inversion saturated pfet_01v8 only part of the shot noise 2qI that the physics of weak inversion gives it. The noise bench measures that fraction on Mf and on Mpz alone at the channel's operating point (0.33 to 0.35) and also gives the ENC with both raised to a full 2qI. That figure is the one to use for a system budget, and the row enc_full_shot holds it at most 200 e.

| Figure (e rms) | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| ENC, kit's noise (row enc) | 165.0 | 156.9 | 179.0 | noise bench |
| ENC, Mf and Mpz at 2qI (row enc_full_shot) | 182.7 | 175.6 | 197.2 | noise bench |
| fold sink and load (row fold_noise) | 51.8 | 44.1 | 61.4 | noise bench |
| devices outside the budget's groups (row other_noise) | 51.7 | 47.0 | 60.0 | noise bench |
| model ENC, kit's noise | 163.7 | 161.7 | 174.7 | model bench |
| model ENC, Mf and Mpz at 2qI | 181.4 | 184.9 | 187.5 | model bench |

The noise budget gives the fold sink and load 40 e, and every device outside the input device, the detector, Mf, the fold, Mpz, Rd and Ri another 40 e together. Neither is met (signoff/pending, with three recorded attempts each in doc/attempts/). The fold sink's noise current goes as 4kT / (1/gm + Rs), and its degeneration is bounded by the fold's headroom at 1.62 V. The rest is spread over some thirty devices, none above 2 % of the output noise power, and lies mostly above the pulse band. The ENC rows are met with 71 e to spare at the worst corner, and the full-2qI figure with 2.8 e.

The model (model/enc.py, described in doc/model.md) sums the terms of 'Estimation and optimisation of the noise in a CMOS charge preamplifier' (sections 2 and 3), weighted for CR-RC at the measured peaking time, with the fold, Mpz and the shaper's resistors added. It also carries the fold sink's bias line, the level shift and follower, and the shaper amplifier, as noise spectra measured on those blocks alone. It takes every parameter from block runs of the model bench at the same corner, and reads 0.8 % below the transistors at tt, 1.2 % at ss_cold and 0.7 % at ff_hot (rows model_agreement, 15 % at tt, and model_spread, 5 % at every corner). The model bench runs at the nominal codes (gain 8, peaking 1), so at ss_cold and ff_hot its transistor ENC differs from the noise bench's at the calibrated codes.

The decomposition at tt, each group's ENC alone (the total is their quadrature sum):

| Group | Transistors (e) | Model (e) |
|---|---|---|
| detector shot noise | 96.5 | 96.2 |
| input device (thermal, induced gate, correlation, 1/f) | 86.0 | 88.9 |
| feedback device Mf | 56.9 | 56.7 |
| fold sink and load | 51.8 | 51.0 |
| shaper amplifier | 38.2 | 37.5 |
| differentiator resistor Rd | 38.0 | 34.9 |
| level shift and follower | 28.0 | 26.0 |
| integrator resistor Ri | 17.9 | 19.8 |
| vbn bias line (filter resistor and the sink's bias leg) | 10.3 | 10.7 |
| pole-zero device Mpz | 7.1 | 6.9 |
| other devices | 20.9 | not modelled |
| total | 165.0 | 163.7 |

The transistor figures come from the device shares of the noise bench's .noise at the calibrated codes and the model's from the model bench, both at tt (doc/records/enc_terms.csv, `make records`, which also holds ss_cold and ff_hot).

The model's sweeps under Curves vary the detector capacitance and the leakage from the same block runs. `make model-sweeps` checks them against transistor runs at tt: the channel's .noise and a 1 fC hit at the nominal codes, with a copy of the detector model whose capacitor or leakage alone is changed, on the schematic channel with the extracted CSA core (doc/records/model_vs_transistors.csv).

| Detector | Model (e) | Transistors (e) | Model against transistors (%) |
|---|---|---|---|
| 1.5 pF, 1 nA | 143.2 | 144.8 | -1.10 |
| 3 pF, 1 nA | 163.7 | 165.0 | -0.78 |
| 6 pF, 1 nA | 216.7 | 215.8 | +0.44 |
| 3 pF, 0.2 nA | 127.8 | 129.3 | -1.13 |
| 3 pF, 5 nA | 299.1 | 299.8 | -0.22 |

The kit gives Mf a share of 2qI that moves with its current (0.09 at 0.2 nA, 0.35 at 1 nA, 0.62 at 5 nA at tt), and the model takes it from runs of Mf alone at those currents.

## Supplies

The input device's source and well and the diode that sets `vref` sit on `vddi`, and every other block on `vdd`. The pixel returns to `vss`, so the CSA holds `in` one Vsg below `vddi` and a ripple on `vddi` moves the 3 pF pixel with it. That charge is indistinguishable from a signal, and `vddi` must be the quietest supply on the board, filtered off chip. The bias mirrors keep their master diode on `vdd`, so a ripple on `vdd` does not modulate their legs.

The supply bench puts a ripple in series with one pin at a time, the bench's codes and reference current staying on the quiet rail, and gives the charge at `in` that makes the same output, per mV of ripple. It also gives the white noise that each pin may carry for the ENC to rise by at most 10 %, as an rms over 10 kHz to 1 MHz. The figures come from the supply bench of `signoff run signoff/ormex.toml` at the nominal codes (gain 8, peaking 1), schematic channel with the extracted CSA core.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vdd, e per mV at 10 kHz / 100 kHz / 1 MHz | 251 / 290 / 359 | 321 / 326 / 425 | 185 / 253 / 291 |
| vddi, e per mV at 10 kHz / 100 kHz / 1 MHz | 21 890 / 21 338 / 21 331 | 22 051 / 21 603 / 21 597 | 21 803 / 21 099 / 21 090 |
| noise allowed on vdd, uV rms in 10 kHz to 1 MHz | 143 | 144 | 148 |
| noise allowed on vddi, uV rms in 10 kHz to 1 MHz | 3.53 | 3.82 | 3.44 |

The row supply_vdd holds the figure from `vdd` at most 500 e per mV at every corner and frequency. The figure from `vddi` is printed (supply_vddi), since it is set by the pixel's capacitance and not by the channel.

## Rest level and leakage

The rest level of `out` is vref less N Ri I_L, so it follows the input device's Vsg across the corners and falls with the pixel's leakage. At the nominal codes it falls by 41.3 mV per nA at tt, 45.6 mV at ss_cold and 36.5 mV at ff_hot. A 20 fC pulse falls 400 mV from it at the calibrated codes.

| Corner | Leakage (nA) | Rest level of out (V) | Gain before trim (mV/fC) | 20 fC pulse (mV) |
|---|---|---|---|---|
| tt | 0.1 | 1.161 | 19.51 | 391.5 |
| tt | 1 | 1.124 | 19.72 | 397.0 |
| tt | 5 | 0.959 | 19.99 | 399.5 |
| ss_cold | 0.1 | 0.863 | 17.23 | 346.0 |
| ss_cold | 1 | 0.822 | 17.39 | 349.8 |
| ss_cold | 5 | 0.639 | 17.61 | 352.7 |
| ff_hot | 0.1 | 1.481 | 21.86 | 438.3 |
| ff_hot | 1 | 1.448 | 22.21 | 448.3 |
| ff_hot | 5 | 1.302 | 22.64 | 451.1 |

The gain before trim, from a 10 fC hit, rises from 0.1 to 5 nA by 2.5 % at tt, 2.2 % at ss_cold and 3.5 % at ff_hot at the same codes, and the 20 fC pulse stays within 1 % of twice the 10 fC hit. A pixel calibrated once at 1 nA keeps its 10 and 20 fC pulses within 2 % from 0.1 to 5 nA (row gain_drift_leak).

Mf and Mpz work in weak-inversion saturation, which needs a Vsd above about 3 UT (UT = kT/q). Vsd of Mf is held by the reset's loop: a slow loop in ormex_reset compares `csa` with the replica's level and moves `vg`, so Vsd of Mf keeps its 1 nA value whatever the leakage. From 0.1 to 5 nA it rises by 1.1 to 1.3 mV, and it differs by at most 0.3 mV between gain codes 0 and 15. Mpz is outside the loop and carries N I_L into Rd, so its Vsd falls by N Rd I_L, most at gain code 0 and 5 nA. Both stay above 3 UT at every corner, gain code and leakage of the record: Mf at 4.5 UT at the least and Mpz at 3.7 UT (109.8 mV at ff_hot, gain code 0, 5 nA, against 88.7 mV).

| Corner | 3 UT (mV) | Mf, code 8, at 0.1 / 1 / 5 nA (mV) | Mpz, code 8, at 0.1 / 1 / 5 nA (mV) | Least of Mf, codes 0, 8, 15 (mV) | Least of Mpz, codes 0, 8, 15 (mV) |
|---|---|---|---|---|---|
| tt, 27 C | 77.6 | 161.2 / 161.8 / 162.3 | 156.7 / 153.7 / 138.0 | 161.1 | 130.5 |
| ss_cold, 0 C | 70.6 | 171.0 / 171.7 / 172.3 | 163.6 / 160.2 / 142.9 | 171.0 | 134.6 |
| ff_hot, 70 C | 88.7 | 134.1 / 134.8 / 135.3 | 132.9 / 130.3 / 116.5 | 134.1 | 109.8 |

The figures come from `make leakage` (benches/leakage.py, doc/records/leakage.csv), the schematic blocks with the extracted CSA core at the nominal codes (gain 8, peaking 1, reset 3), with Vsd at the operating point at gain codes 0, 8 and 15. At 0.1 nA the detector model draws 0.102 to 0.103 nA, the rest being ngspice's minimum conductance across its diode.

### Headroom against leakage

The reset's loop holds Vsd of Mf at its 1 nA value from 0.1 to 5 nA, so the CSA's headroom keeps its 1 nA value at rest. The linearity bench's headroom at 0.1, 1 and 5 nA at ss_cold and ff_hot comes from `signoff sim signoff/ormex.toml linearity --corner ss_cold,ff_hot --samples 0 --at ileak=0.1n,1n,5n`, and at the ff 1.62 V 70 C crossing from `python benches/crossings.py --leakages-only` (doc/crossings.md), all on the schematic blocks with the extracted CSA core. Every point keeps at least 50 mV. The other runs of the crossings page were made before the loop went in and have not been run again since.

| Point | 0.1 nA (mV, device) | 1 nA (mV, device) | 5 nA (mV, device) |
|---|---|---|---|
| ss_cold | 84.6, xm3 rest code 15 | 83.8, xm3 q20 cal | 85.5, xm3 q20 code 15 |
| ff_hot | 58.7, xm9 q20 code 0 | 72.7, xm9 q20 code 0 | 71.8, xm2 q20 code 0 |
| ff_1v62_70c | 53.2, xm8 q20 code 0 | 67.9, xm8 q20 code 0 | 68.1, xm2 q20 code 0 |

At 0.1 nA the 20 fC hit at gain code 0 sits on the tail of the 15 fC hit 30 us before it, since Mf returns `csa` slowly there, so the fast corners keep less at 0.1 nA than at 1 nA. The same runs give an INL of 1.83 % at ff_hot and 1.60 % at the crossing at 5 nA and gain code 0, against 0.23 % and 0.18 % at the calibrated code: at five times the current Mpz leaves saturation during the larger steps of gain code 0, which the calibration does not choose there. The specification's INL row is judged at 1 nA, and this case is listed in signoff/pending.

## Changes from the 3.3 V 0.35 um design

The channel was carried from a 3.3 V design in a 0.35 um process, described with its noise analysis in 'Estimation and optimisation of the noise in a CMOS charge preamplifier' (sections 2 to 4). These are the changes and the reasons for them.

| Part | 0.35 um, 3.3 V | ORMEX, SKY130, 1.8 V | Reason |
|---|---|---|---|
| CSA | an amplifier with the headroom of a 3.3 V supply | PMOS input with an NMOS folded cascode, a cascoded load, a resistor level shift and a PMOS source follower | A telescopic stack does not fit in 1.62 V. The fold gives the input device and the cascode their own branches, and the follower lifts `csa` by one Vsg so that the core keeps its headroom at every corner. |
| Feedback | 100 Mohm resistor | PMOS device in weak-inversion saturation (Mf), biased by a replica | 100 Mohm of the kit's high-resistance poly (325 ohm/sq) is about 300 000 squares, over 100 mm of a 0.35 um line, and the drop across it would follow the leakage by 0.1 V a nA. Mf carries whatever leakage the pixel has with a shot noise of 2qI_L, the least that the leakage allows, and a scaled copy of it (Mpz) cancels its pole in the shaper. |
| Input device | NMOS, L = 2 um, least noise for W above 400 um and I_D above 300 uA (the reference's section 4) | PMOS lvt, W/L = 250/1 um in 25 fingers, 250 uA | The PMOS device has less flicker noise in the kit (noia 3e41 against 1.5e42 for the regular device). The oxide is thinner (Cox 8.4 against 4.48 fF/um2), so the same gate capacitance takes about half the area. The width was set by matching Cgs to about one third of the detector capacitance from the full ENC decomposition, and the lvt device was chosen for its lower Vsg (0.64 V at tt). |
| Peaking time | no select | 2-bit select of Rd and Ri segments, picked by the calibration | The kit's poly resistor and MIM capacitor together move the time constant from 0.765 to 1.255 of nominal over the corners, more than the 0.8 to 1.25 us window allows. |
| Reset bias | none, the feedback resistor needs no bias | replica Mrep from a nanoamp current, with a buffer on `vg` | Mf and Mpz share `vg`, and the gates of Mpz are several picofarads. The replica sets Vsd of Mf, and a slow loop in the reset holds it at its 1 nA value whatever the leakage, 134 to 135 mV at 70 C, so Mf and Mpz stay saturated from 0.1 to 5 nA at every gain code (Rest level and leakage, at reset code 3). |

The input device's candidates, with their figures at tt, are in the sizing note (doc/sizing.md). The chosen device gives gm = 2.37 mS, Cin = 1.02 pF, Cgs = 0.76 pF and a flicker coefficient of 5.0e-13 V^2 (benches/blocks/input_device.sp at tt, schematic).

## Curves

Every curve is drawn by `make plots` (tools/plots.py) from the records in doc/records/, whose first lines name the runs that made them. `make records` runs the linearity, noise and model benches at the three corners through `signoff sim` (schematic channel with the extracted CSA core), `make model-sweeps` writes the model's sweeps, `make leakage` the leakage record and `make threshold-curve` the threshold record.

![Shaped pulse](plots/pulse.png)

The 10 fC hit at each corner's calibrated codes (linearity bench, transistors).

![ENC decomposition](plots/enc_decomposition.png)

Each group's ENC alone at tt, from the noise bench's .noise and from the model.

![ENC against peaking time](plots/enc_vs_peaking.png)

![ENC against detector capacitance](plots/enc_vs_detector_capacitance.png)

![ENC against leakage](plots/enc_vs_leakage.png)

ENC against peaking time, detector capacitance and leakage, from the model with parameters from the model bench's block runs at each corner. A peaking time other than the measured one scales Rd and Ri with it. The dotted line is the specification's 250 e. Transistor runs at 1.5 and 6 pF and at 0.2 and 5 nA at tt are within 3 % of the model (the Noise section).

![Gain against code](plots/gain_vs_code.png)

Gain against the gain code at peaking code 1, from the model. The band is the 3 % window of the trimmed gain. The calibration picks gain codes 8, 4 and 12 at tt, ss_cold and ff_hot, with peaking codes 1, 0 and 3.

![INL](plots/inl.png)

Deviation of the peaks of 1 to 20 fC hits from their least-squares line at the calibrated code (linearity bench, transistors).

![Rest level against leakage](plots/rest_level.png)

Rest level of `out` against leakage at the three corners at the nominal codes (`make leakage`, schematic blocks with the extracted CSA core).

![Vsd against leakage](plots/vsd_vs_leakage.png)

Vsd of Mf (solid) and of Mpz (dashed) at the operating point at gain code 8 against leakage, with 3 UT at each corner's temperature (dash-dotted) (`make leakage`, schematic blocks with the extracted CSA core).

![Threshold against code](plots/threshold_vs_code.png)

Threshold against the threshold code at the three corners after the equalisation at 1 and 5 fC, each point a bisection with hits from the detector model, and its error against 0.2 + 0.1 t fC (`make threshold-curve`, schematic blocks with the extracted CSA core). The error is bowed: it is largest near codes 24 to 32 (up to 0.031 fC at ff_hot) and falls at both ends, to -0.035, -0.051 and -0.010 fC at code 0 and -0.025, -0.046 and -0.008 fC at code 63 at tt, ss_cold and ff_hot. The rows judge codes 8, 28 and 48 only.

![CSA core layout](csa_core_layout.png)

The CSA core as drawn by layout/csa_core.py, 282 x 73 um (`make layout-png`).

## Open items

Every row of the specification is met at the three corners. These project rows are open and listed in signoff/pending, which CI prints. Each stays printed as unmet with its figure from `signoff run signoff/ormex.toml`.

| Row | Figure | Reason |
|---|---|---|
| fold_noise | 51.8, 44.1 and 61.4 e at tt, ss_cold and ff_hot, against 40 e | the sink's noise current is set by its degeneration, which the fold's headroom at 1.62 V bounds. Three attempts are recorded in doc/attempts/fold_noise.md |
| other_noise | 51.7, 47.0 and 60.0 e, against 40 e | some thirty devices, none above 2 % of the output noise power, mostly above the pulse band. Three attempts are recorded in doc/attempts/other_noise.md |
| self_test_track | -0.4, +14.0 and -13.6 % against a detector-model hit of the same charge at the calibrated codes, against 2 % | the injected charge follows the MIM's absolute value, which the calibration takes out of the gain only. The attempts are recorded in doc/attempts/self_test_track.md |

Also listed: during the supply ramp at tt, `out` rings at about 3.5 MHz with up to 0.14 V between about 120 and 240 us, while the shaper amplifier's output still sits near ground, and settles by 300 us (start-up bench's record). The channel before the discriminator shows the same ringing, the start-up rows are met, and the cause has not been investigated yet.

The crossings (doc/crossings.md, `make crossings`) keep every calibrated peaking time at least 15.6 % inside 0.8 to 1.25 us and read the 10 fC self-test at 190.8 to 199.6 mV. The least headroom of the CSA's signal path there is 58.8 mV, at ss with resistors and capacitors low.
