# Design failures

Each entry is a failure met while the channel was built, with its cause and the fix. Figures are from the schematic. A figure of a channel bench comes from `signoff sim signoff/ormex.toml BENCH --corner CORNER` of the bench named, at tt unless the entry gives a corner, and a block figure from `benches/blocks/run.py` on the block bench named.

## Mpz as one device would not load

Mpz was written as one `pfet_01v8` of W = 1675 um in 0.5 um fingers. ngspice stopped with "could not find a valid modelname": the kit's size bins end near 1010 um of width a device. Mpz is now two devices of 837.5 um each, in the same 0.5 um fingers as Mf, so that both sit in one bin and their threshold voltages agree.

## The shaper bench's Mf stand-in drew 14 times too much

The shaper's block bench first used a single-finger stand-in for Mf (W = 25 um, one finger). Mpz, in 0.5 um fingers, then drew 14 times the stand-in's current instead of 67 times less than its own, and `out` rested at 0.49 V. The kit bins the threshold voltage by finger width, so a ratio of MOS currents holds only between devices of the same finger. The stand-ins for Mf and Mrep are now 50 fingers of 0.5 um.

## Second self-test pulse read 1.1 % low

The chain bench's second self-test pulse came out 1.14 % below the first. The transient's largest step was 0.5 us, so the peak of a 1 us pulse was sampled too coarsely and the two pulses fell on different points of their tops. The chain and start-up benches now limit the step to 20 ns, and the two pulses agree within 0.01 %.

## The noise bench aborted

The first noise bench named the injector's `vinj_hi` source as the .noise input. That source has no AC value, and ngspice aborted the analysis. The bench now has a dummy source `vnin` with an AC value of 1 behind 1 Gohm; its own output noise is not used.

## Bias lines carried their diodes' noise into the CSA

The first assembled channel gave 753 e at tt. The noise bench's shares showed that the bias diodes (the fold sink's diode, the reference diode and the PMOS legs that feed them) made most of the output noise. The fold sink copies its 5 uA leg 62 times, noise included, and the fold node is high-impedance, so the cascode gate's noise reaches the core almost undivided. The vbn, vcn and vcp lines now pass through 2 Mohm with a MOS-gate capacitor of about 20 pF (a corner near 4 kHz), vbp through 2 Mohm and 20 pF, and vref through 2 Mohm and 30 pF. These lines drive gates only, so the resistors drop nothing. The noise bench's ENC at tt fell to 178 e.

## The filtered sink line ran at 1.79 V

When the vbn filter went in, the diode's node was renamed but the PMOS leg that feeds it still drained into the filtered node, so 5 uA flowed through the 2 Mohm resistor. vbn sat at 1.79 V, the fold sinks drew 607 uA and the ENC read 1257 e. The leg now drains into the diode. In the same edit the two NMOS gate capacitors had their gate and drain pins swapped, which was corrected with it. The operating point of the channel, read node by node, showed both faults.

## Device shares were empty

The noise bench printed no share for any transistor. ngspice 45 names a BSIM4 device's total `onoise_total.m.PATH.MODEL` and its parts with a further suffix, while the bench looked for `onoise_total_` names only. `device_shares` in tools/ormex/noise.py now groups MOS totals, the two halves of each kit resistor and the detector's diode, and has its own tests.

## vg started milliseconds late

With only the replica's nA to charge the gates of Mpz and Mf (several pF) on `vg`, `csa` stayed near its upper limit for milliseconds after power-up while `out` looked flat. The start-up bench, which had compared `out` with its own late value, passed that state. `vg` is now driven by a small buffer from the replica, and the start-up bench compares `out` with the operating point's baseline and applies a 20 fC hit 1 ms after the ramp. At tt `out` settles 290 us after the ramp, and the hit matches the one from the operating point within 0.001 %.

## The injector's return time had no bound

The injector's plate returns over more than 1 ms with no upper bound, so a second pulse fired too early injected only part of its charge. The injector's block bench (benches/blocks/inj.sp) measures the time for the plate to return within 1 mV: 3.58 ms at tt, 4.69 ms at ss_cold and 2.38 ms at ff_hot. The minimum tp low time is set at 6 ms, and the chain bench fires a second pulse after it. The two peaks agree within 0.01 % at tt.

## The CSA cascode goes triode at ss_cold

At ss_cold (1.62 V, 0 C) the core sits one follower Vsg (0.48 V) below `csa` at 0.51 V, while the fold sits at 0.48 V, so the NMOS cascode has 36 mV across it and the CSA's open-loop gain collapses. The gain at code 0 is then 15.3 mV/fC, and the calibration stops at an end code. This failure is open. It needs a lower fold or a higher core at low supply and is listed in signoff/pending.
