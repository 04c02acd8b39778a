# Design failures

Each entry is a failure met while the channel was built, with its cause and the fix. Figures are from the schematic. A figure of a channel bench comes from `signoff sim signoff/ormex.toml BENCH --corner CORNER` of the bench named, at tt unless the entry gives a corner, and a block figure from `benches/blocks/run.py` on the block bench named.

## Mpz as one device would not load

Mpz was written as one `pfet_01v8` of W = 1675 um in 0.5 um fingers. ngspice stopped with "could not find a valid modelname": the kit's size bins end near 1010 um of width a device. Mpz is now two devices of 837.5 um each, in the same 0.5 um fingers as Mf, so that both sit in one bin and their threshold voltages agree.

## The shaper bench's Mf stand-in drew 14 times too much

The shaper's block bench first used a single-finger stand-in for Mf (W = 25 um, one finger). Mpz, in 0.5 um fingers, then drew 14 times the stand-in's current instead of 67 times less than its own, and `out` rested at 0.49 V. The kit bins the threshold voltage by finger width, so a ratio of MOS currents holds only between devices of the same finger. The stand-ins for Mf and Mrep are now 50 fingers of 0.5 um.

## Second self-test pulse read 1.1 % low

The chain bench's second self-test pulse came out 1.14 % below the first. The transient's largest step was 0.5 us, so the peak of a 1 us pulse was sampled too coarsely and the two pulses fell on different points of their tops. The chain and start-up benches now limit the step to 20 ns, and the two pulses agree within 0.01 %. The chain bench's 6 ms run later took 9 minutes of CPU a corner at 20 ns, so its limit is now 50 ns (6 minutes). At tt its figures moved by 0.05 % or less (`signoff sim signoff/ormex.toml chain --corner tt`), against 0.2 % at 100 ns.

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

## The CSA cascode went triode at ss_cold

At ss_cold (1.62 V, 0 C) the core of the first cut sat one follower Vsg (0.48 V) below `csa`, at 0.51 V, while the fold sat at 0.48 V, so the NMOS cascode had 36 mV across it and the CSA's open-loop gain collapsed. The gain at code 0 was 15.3 mV/fC and the calibration stopped at an end code. At ff_hot the same follower's Vsg fell to 0.117 V and the cascoded load left saturation at 20 fC. The cause was the lvt follower's Vsg, which moved 0.37 V across the corners in the same direction as the input device's. The core now sits a resistor drop below `csa`: xm9 feeds a node `shift` above the core through res_high_po xrsh, the diode xm10 hangs from `shift` at the follower's current density in its own well, and the follower xm7 takes its gate from the diode, so its Vsg cancels and `csa` minus the core is the drop across xrsh (0.354, 0.328 and 0.301 V at ss_cold, tt and ff_hot, benches/blocks/csa_reset.sp, schematic). The follower's current source xm8 is a low-density device on a bias line of its own, `vbf`.

## Level shift: the diode in the wrong well

The diode xm10 first had its well at vdd. Body effect made its Vsg 0.13 V larger than the follower's, and the shift came out at 0.07 to 0.13 V. The diode now sits in its own well tied to its source, as the follower does.

## Level shift: short follower

With the follower at L = 0.35 um, DIBL parted its Vsg from the diode's by 0.04 V at ss_cold and 0.10 V at ff_hot, because the two see different drain voltages. The follower and the diode are now at L = 1 um.

## Level shift: no room for a degenerated sink

A degenerated copy of a fold-sink finger, used to sink the diode's current at `fg`, needed about 0.44 V, while `fg` sits at 0.29 V at ss_cold. The sink is now an undegenerated low-density device, xm11, fed by a local mirror (xm12, xm13) from `vbf`.

## Level shift: the core loaded

A 6.6 uA shift current loaded the core through xrsh and cut the loop gain at 10 kHz at tt from 61.6 to about 43 dB. The shift branch now carries a few uA only.

## Level shift: a pole at `fg`

With the diode's current cut to 0.45 uA, a pole near 26 MHz appeared at `fg` and the CSA's phase margin fell to 52.6 degrees at ss_cold. The diode runs at about 0.8 uA, with 0.5 pF (xcfg) across it and 1 pF (xcsh) across xrsh.

## No room above the core at ff_hot

After the level shift went in, the PMOS cascode xm6 was left 17.9 mV beyond its Vdsat at code 0 and 20 fC at ff_hot. xm6, xm3 and the fold sink's fingers were widened for a lower Vdsat, and the fold bias went back to 250 kohm.

## Level-shift sink noise

The `fg` sink (xm11 with its mirror xm13) made 5.9 % of the output noise power at tt (ENC 184.9 e) when it was 2/2 um. At 4/16 um with the bypass across the diode it makes about 1 % (noise bench, device shares).

## The peaking code nearest the window's middle was an end code

The first calibration measured the four peaking codes and picked the one nearest 1.0 us, failing on an end code. At ff_hot that was code 3 (0.963 us), although code 2 (about 0.87 us) was well inside the window, so the calibration failed on a channel that works. With two bits and an end code treated as a failure, only codes 1 and 2 can be used, so the calibration now picks whichever of those two is nearer 1.0 us and fails only when neither lies inside 0.8 to 1.25 us. The steps are 25, 20 and 16.7 % (the middle step sets the coverage), and every corner and crossing lands at least 3 % inside the window at code 1 or 2 (doc/gain-budget.md, trim bench and shaper block bench).

## Peaking switches too resistive at ss_cold

Rd switches of 54 to 60 um gave an on-resistance of 0.90 % of the Rd chain each at ss_cold (1.8 % for the two in series), above the 1 % a chain that the switches may take. They are now 120/0.35 um lvt PMOS in their own wells, 0.50 % at ss_cold, 0.26 % at ss 1.62 V 70 C and 0.13 % at tt with res and cap high (benches/blocks/peaking_select.sp).

## Gain trim could not reach the cap corners with 2 % steps

With units of about 2 % of Cf, ff_hot calibrated to code 14 and the MIM law put the crossings at codes 0 and 15, which the calibration treats as failures. The units are now one 21st of the Cd cell (6, 12, 24 and 48 fF), a step of 4.8 % of Cf at code 0, 3.4 % at code 8 and 2.9 % at code 14, so the whole spread fits between codes 2 and 13 (doc/gain-budget.md).

## Peaking select bench read the wrong node

The first peaking-select block bench measured `v(x)` at the wrong node name and summed three halves of Mpz where there are two. Both were corrected before its figures were used.

## Layout: resistor implant narrower than its rule

A res_high_po of w = 0.69 um drawn with a fixed implant margin failed KLayout's rpm.1a (the implant narrower than 1.27 um). The margin is now the larger of 0.2 um and (1.27 um - w) / 2.

## Layout: vias under the MIM

A wider PMOS row put via2 drops under the compensation MIM, and Magic reported capm.8-via2.4. The MIM is now placed clear of every drop, and its plate is part of the script's own check that no two nets touch.

## Layout: short gates

A single finger at L = 0.15 um gave two overlapping drops, which the layout script's own check reported, and then Magic's licon.1 (poly contact width), because the li strap clipped the contact. Short rows take their drops from the far ends, and the poly and li straps are widened for gates under 0.4 um.

## Layout: metal2 spacing at a MIM's via pad

When the CSA core was redrawn with the level shift, KLayout found 1 and Magic 12 metal2 spacing errors: the via pad of xcfg's bottom plate sat at a fixed offset, 0.1 um from xm11's gate connection. Each MIM now slides right until both of its via pads clear every vertical connection by 0.3 um.

## Layout fault not caught because its build failed

With the planted strap fault applied, xm11's drain connection landed on that same pad and the script's own net-overlap check stopped the build, so sign-off counted the fault as not caught. The same fix cured it.

## Layout: via1 off pitch on a vss pad

The pad slide first ignored connections of the pad's own net, so a vss connection landed on xcc's vss pad and two via1 arrays overlapped off pitch (KLayout via.1a_b and via.2). The pads now clear connections of every net.

## Drawn fingers that the schematic did not have

The first sign-off run on the extracted core put the core 44 mV lower at ss_cold than the schematic did, and the NMOS cascode xm3 kept only 35 mV beyond its Vdsat at code 15 (linearity bench), against 76 mV on the schematic. The layout had drawn xm5 as five fingers of 5 um and xm9 as two of 6 um where the schematic had one finger each. LVS merges parallel fingers, so it matched, but the kit bins its models by finger width, so the drawn devices carried other currents: the level shift's current rose about 10 %. The shift resistor was also drawn in seven segments, each with its own heads, 3.8 % above one 153 um strip. xm5 and xm9 are now drawn as single fingers, and the schematic carries the resistor as the seven drawn segments of 21.03 um, with the same resistance as before. The extracted core's operating point now equals the schematic's (core at 0.658 V at ss_cold, gain code 15, in both).

## Self-test low at a passives crossing

The crossing runs (`make crossings`) found the chain's 10 fC self-test at 156.2 mV at ss with res and cap low, below the function row's 170 mV, while the detector hit read 221.8 mV there at the same nominal codes. Cinj is a 3 x 3 um MIM, whose edge term moves it by about -16 to -24 % at cap low, far more than the large plates that set the gain. This failure is open and listed in signoff/pending (crossing_self_test). A Cinj drawn from Cf's cell would track the gain, but it needs a step of about 80 mV for 10 fC near the 1.2 V injector levels, where the injector's NMOS switches barely conduct at 1.62 V, so the injector's levels and switches have to be redone with it.

## Peaking margin at two crossings

The peaking time stays inside 0.8 to 1.25 us at every crossing, but it comes within 3 % of the top at ss 1.62 V 70 C (1.216 us) and at ff with res and cap high (1.241 us). The peaking steps were sized from the shaper block bench with an ideal CSA, plus the CSA's rise time measured at tt and ff_hot; the slow hot CSA adds more. This is open and listed in signoff/pending (crossing_peaking_margin).

## Live gain-code writes pushed charge into the input

A unit of Cf that was switched off had its plate held at vss. Writing the code so that the unit switched on moved that plate to `csa`, about 1.3 V, and pushed up to about 30 fC into `in`. The code_write bench (`signoff sim signoff/ormex.toml code_write --corner tt`) read -2.39 % on the 7 to 8 write, and `out` rose by up to 220 mV after each write that switched a unit on. The off plates are now parked at `pk`, a copy of Mf on `vg` that sits within about 10 mV of `csa`, through PMOS twins of the `csa`-side switches. The worst hit after a write then reads -0.03 to -0.04 % at the three corners.

## Park copy loaded vref

The first park copy had its drain at `vref`. Its 1.25 nA raised `vref`, and with it Vsd of Mf, by about 3 mV. The drain now goes to vss.

## Park level off at code 8

With 72 fingers and its drain at vss, the park copy put `pk` 6.5 mV above `csa` at gain code 8, because it matched Mf's density near code 1. It now has 88 fingers, Mf's count at code 8, and `pk` sits 0.3 mV below `csa` at tt.

## Write delays under 6 us

With the hit 2 us after a write, code_write read up to +4.9 %, and with 4 us up to +1.6 %. The error comes from `csa` and the rest level of `out` moving to the new code's level after a write, not from the plates' charge. The published write delay is 10 us, and every corner reads within 0.2 % from 6 us on.

## Model bench lost its spectra

The model bench's block deck runs an operating point, two ac analyses and two noise analyses. After the second ac the deck could not find its noise spectra and lost the gate capacitance. Each noise analysis is now followed by `setplot previous`, and each figure is printed as soon as it is computed.

## Gate-drain capacitance from the operating point

BSIM4's operating-point `cgd` of the input device read 0.02 fF, its intrinsic part only. The model bench now takes the gate capacitance from an ac run of the device alone (1020 fF at tt, of which Cgd is 5 fF).

## Flicker slope below 1

The kit's flicker exponent for the input device is 0.88, not 1, so a 1/f law fitted at one frequency misjudged the 1/f term in the pulse band. The model takes K/f^a with a measured from the block run at 1 and 10 kHz.

## Ballistic deficit slowed the sweeps

The model's ballistic deficit, a direct convolution on 20001 points, made `make model-sweeps` take 7 minutes. It now uses 4001 points, with the same figures.

## Planted circuit fault that no figure saw

A slip of the input device in the CSA schematic could not move any channel figure, because the channel benches simulate the extracted core and the layout script does not read the schematic. The planted circuit fault for the model is on Mpz in the shaper network instead (its first half drawn at L = 12 um). It was first aimed at the baseline row, but that row missed by a small margin (1.31 % against 1 %), and the calibration could reach an end code at ss_cold, so the fault is caught by function_tt (158.9 mV against 180 to 220 mV).

## Configuration register testbench

The first reference model in the testbench was updated only inside the task that drove the pins, so it missed edges where the testbench held its inputs (`load` still high when reset was released), which gave 140 false failures. It now follows the pins at every edge. Icarus 13 also returned 1 from `$isunknown` on a variable-indexed element of the output arrays, which gave 7 false unknown outputs. The check now uses a reduction XOR on a local copy, and a variant without the shift register's reset shows that it still finds X.

## Reset check of the routed netlist

The reset check ran 0.5 ns after reset was asserted, shorter than the 1 ns flip-flop delay of the cell models, and the routed netlist gave 9 false failures. The check now waits 3 ns.

## Injector sweep below 14 fC

The first injector sweep used the detector's charges of 1 to 20 fC with `vinj_hi` at 1.2 V. At tt the 1 and 2 fC pulses came out at 0.43 and 2.4 mV instead of about 20 and 40 mV, with the plate still 43 to 65 mV above `vinj_lo` after 12 us. At ss_cold the 1 fC run gave no pulse at all. The injector's NMOS switches see a source near 1.15 V with their gates at vdd, so they barely conduct, and even 10 fC takes 1.7 us to settle at ss_cold. The sweep now uses 14 to 20 fC, where the plate settles within 0.5 us at every corner. The switches themselves are not changed yet, and the case is open in signoff/pending (injector_small_charges).

## The bias legs rippled with vdd

The first `vddi` moved the reference diode that every bias leg mirrors onto the new pin, as the one diode that `vref` copies. The legs kept their sources on `vdd`, so a ripple on `vdd` appeared across their gates and modulated every bias current: the supply bench read 9,575 e per mV from `vdd` at 10 kHz and 1,032 at 100 kHz at tt. The master diode is back on `vdd`, and `vref` now comes from a diode of its own on `vddi`, fed by a degenerated copy of the sink leg. A first version fed it from an undegenerated copy of the shaper's 5 uA diode, and that copy's noise raised the ENC from 179.2 to 181.8 e at tt (noise bench). With the degenerated copy the ENC is 179.2 e again and the figure from `vdd` is 278 e per mV at worst (`signoff sim signoff/ormex.toml supply --corner tt`).

## The peaking-select block bench had lost a pin

benches/blocks/peaking_select.sp instantiated ormex_bias without its `vbf` pin, which was added to the bias block after the bench was written, so the bench no longer ran. It was found while adding `vddi` to every instance, and the instance now names every pin.

## Shaper amplifier referred to csa

The first term for the shaper amplifier divided its noise at `out` by the shaper's measured gain from `csa` and weighted the result as CR-RC, which gave 102 e at tt against about 44 e in the channel's device shares. Mpz makes the shaper's gain from `csa` flat at low frequencies, and above the pulse band the shaper falls faster than CR-RC, so the division blew up at both ends. The model now takes the amplifier's noise power at `out` and divides it by the peak per charge, g_s / C_f (44.3 e at tt).

## Level shift seen through the wrong load

The first loop block loaded `csa` with a plain 12 pF capacitor. With the follower's output resistance that put a pole near 7 MHz, the loop peaked by 1.5 near 3 MHz, and the level shift's term read 40 e. In the channel, C_d reaches the virtual ground through R_d, so `csa` sees about 61 kohm in the loop's band. With C_f to ground and C_d through R_d the term reads 34.0 e, close to the 36.4 e that the noise bench's device shares give at tt (doc/records/enc_terms.csv).

## Mf's share of 2qI held across the leakage

The model's leakage sweep first held Mf's and Mpz's fractions of 2qI at their 1 nA figure (0.35 at tt). Transistor runs with a copy of the detector model gave Mf 12.6 e at 0.2 nA against the model's 27.1 e, and 169.7 e at 5 nA against 134.7 e: the kit's fraction is 0.09 at 0.2 nA and 0.62 at 5 nA. The model bench now measures both devices alone at the currents of seven leakages, and the sweep takes the fraction from those runs (12.8 e and 169.2 e).

## CR-RC weight for the parallel noise

With the fractions right, the detector, Mf and Mpz terms still read 5.6 to 6.1 % above the transistors' device shares at every check point. The shaper's response to a charge falls faster after its peak than CR-RC, and its measured weight for white parallel noise is 0.89 of CR-RC's at tt. The model bench now takes that index from the shaper's block run and applies it to the three parallel terms. The model then reads 2.0 to 2.4 % low at the corners instead of 0.1 to 0.4 % high, which was a cancellation of this excess against the devices outside its terms.

## Settle check on the planted fault

The model bench's first check that the shaper's response had settled asked for 1 % of the peak at the end of the run. With the planted Mpz fault the uncancelled tail still held 3.0 % there, and the bench stopped without a figure. A tail of 5 % that decays over a few microseconds adds under 0.5 % to the parallel weight, so the check now asks for 5 %, and the bench gives its figures on the faulty design (-6.35 % against the transistors at tt).

## Injector on Cf's base cell: plate switches that did not conduct

The injector was rebuilt with Cf's base cell as Cinj (126 fF, 7.91 mV a fC) and PMOS plate switches, so that levels near `vinj_hi` (1.2 V) pass at any supply. The first switches were pfet_01v8 devices, whose threshold is close to 1 V. With the source near 1.04 V at 20 fC they ran in weak inversion at ss_cold, the plate was still 2.3 mV above `vinj_lo` 1.5 us after `tp` rose, and the switch of the return's middle node left that node 60 mV short after 50 us (injector block bench, schematic). Both switches are now pfet_01v8_lvt devices, and the charge 1 us after the edge is within 0.2 % of its final value at every corner. The injector's sweep in the linearity bench now covers 1 to 20 fC, and the 10 fC self-test at ss 1.62 V 0 C with resistors and capacitors low reads 191.5 mV, which closes the two earlier injector cases (crossing_self_test and injector_small_charges).

## Injector's cell on the input

One 126 fF cell on `in` raised the ENC by 2.4 e at tt, 2.1 e at ss_cold and 2.5 e at ff_hot (198.4 e, noise bench, schematic with the extracted core), because it adds to the input capacitance. Cinj is now two of Cf's base cells in series (62.9 fF at tt, 15.9 mV a fC), and the rise is 1.0 e at tt, 0.8 e at ss_cold and 1.0 e at ff_hot. The middle node `cm` touches only capacitors, so it gets an off minimum pfet_01v8 from `vinj_hi` whose gate is at vdd, which gives it an operating point (1.2 V) and carries femtoamps. The block bench prints it with the other nodes.

## Injector's kick on the falling edge of tp

With a 1/0.5 um plate switch alone, the switch's channel charge moved the 2 pF plate up by 0.7 mV as `tp` fell, which put a 2.3 mV pulse on `out` at 1 us after the edge (chain bench at tt, schematic). The strobe's 0.42/8 um pull-ups still raised the switch's gate in about 40 ns, too fast for the charge to drain to `vinj_lo`. A half-size dummy switch on the plate, driven by the inverted strobe, now takes the charge back, and the kick is under 0.04 fC at every corner (injector block bench).

## Injector's plate held low by leakage at ff 1.62 V 70 C

With a 0.42/0.35 um lvt plate switch the plate rested 0.22 mV below `vinj_hi` at the ff 1.62 V 70 C crossing, because the off switch, with its gate only 0.42 V above the plate, leaked through the return chains. The block bench's return measure never crossed its 0.1 % level there and the bench failed. The switch now has L = 0.5 um and the offset is 0.02 mV. The bench judges the return against the plate's own rest level and prints that offset from `vinj_hi` among the operating points.

## Injector's return time measured on the solver's noise

The block bench first judged the return at 0.1 % of the step with ngspice's default tolerance, which let the plate, a 1.2 V node, wander by about 0.3 mV (0.2 % of a 159 mV step). At ss_cold the measure took a crossing before the pulse and printed -0.05 ms. The bench now sets reltol to 1e-5 and measures only after `tp` has fallen, and a missing measure fails it.

## Self-test against the detector at the calibrated codes

Cinj is made of MIM cells like Cf's base, so the self-test pulse at the nominal codes follows the gain over the capacitor corners (the function row). At the calibrated codes the trim has removed the capacitor corner from the gain, and the injected charge keeps it: the self-test reads 14.0 % high at ss_cold and 13.6 % low at ff_hot against a detector-model hit of the same charge (linearity bench, schematic). The injected charge itself moves by +14.2 % and -13.2 % (injector block bench), so no injector whose charge is a MIM capacitance times a voltage step can meet the 2 % of row self_test_track. The row is listed in signoff/pending.

## Fold sink out of headroom at ff_hot

A larger drop across the fold sink's resistor (xrs from 0.18 to about 0.24 V at tt, with the sink still in 3 um fingers) left xm2 only 15 mV beyond its Vdsat of 0.24 V at ff_hot, in an operating point of the channel with the schematic core. The fold sits lowest at ff_hot, where the resistors run low, and the sink's Vdsat is highest there. The sink is now 6 um fingers, whose Vdsat at ff_hot is 0.17 V, and the drop stops at 0.255 V at ff_hot, 73 mV beyond Vdsat (linearity bench, extracted core).

## A slower shaper amplifier broke the peaking calibration

Doubling the shaper amplifier's Cc to 8 pF with its pair still at 20 uA lowered the output noise at every corner, but the slower amplifier lengthened the pulse, and at ss_cold peaking code 1 gave 1.30 us (1.45 us with 12 pF), so the calibration stopped on end code 0 (noise bench, ss_cold). Cc is now doubled only together with the pair's current, so the crossover and the peaking times hold (0.954, 1.158 and 0.906 us).

## Level-shift sinks beyond the kit's bins

xm11 and xm13 of the CSA's level shift drawn at L = 32 um stopped ngspice with "could not find a valid modelname". They stay at 4/16 um.

## A narrow vref diode lifted Vsd of Mf

The first `vref` diode on `vddi` was 2.5 um wide at 2.5 uA, the input device's current density on a quarter of its finger. The kit bins the threshold voltage by finger width, so `vref` sat 44 mV above the level that a 10 um finger gives, the replica held Vsd of Mf at 156 mV instead of about 118 mV at ff 1.62 V 70 C, and `csa` rose with it: the follower's source xm8 kept only 49.3 mV at 20 fC and gain code 0 at that crossing, and xm6 31.5 mV at ff_hot with reset code 0 (linearity bench). The diode is now one 10 um finger at 10 uA, as the input device's fingers, fed by a degenerated copy of two sink-diode fingers, and Vsd of Mf is 113 mV at ff_hot, gain code 8 (an operating point of the channel with the extracted core). ff_hot with reset code 0 keeps 73.7 mV (`signoff sim signoff/ormex.toml linearity --corner ff_hot --at rcode=0`).

## The load cascode's bias lost its density

The load xm5 went to half the branch current for the fold's noise, while the cascode xm6 kept its 160 um and vcp's diode xmcp kept its 16 um at 2.5 uA. xm6 then ran at half the diode's density, its Vsg fell, and `ld` with it, so the cascode lost the room that the design gives it below `core` (part of the 31.5 mV that xm6 kept at 20 fC, gain code 0, ff_hot with reset code 0, linearity bench). xmcp is now 32 um, the density of xm6 at 12.5 uA, so `ld` sits the resistor's drop below vdd again.

## The noise budget's other group shrank when the model took its groups

The noise bench took other_e as whatever no named noise group held. When the model gained terms for the vbn bias line, the level shift and the shaper amplifier, their groups were named too, and other_e fell from 74.6 to 29.5 e at tt with no device made quieter. other_e is now taken over the seven groups that the noise budget names (tools/ormex/noise.py, BUDGET_GROUPS), so the devices that the model carries still count against the budget's 40 e, and a test holds the two apart.

## Vsd of Mf followed the leakage

With `vg` set by the replica alone, Mf's source `csa` moved with Mf's Vsd, about UT ln 10 down for a tenth of the current. At 0.1 nA the operating point gave Vsd of 108, 86 and 46 mV at ss_cold, tt and ff_hot (gain code 8), so the CSA core came down 66 mV at ss_cold and Mf left saturation at ff_hot, and at 5 nA `csa` rose about 55 mV. The reset now has a slow loop that compares `csa` with the replica's `sc` and drives the `vg` buffer's input `vt`, and Vsd stays within 2 mV from 0.1 to 5 nA (operating points of the channel, schematic blocks with the extracted CSA core).

## The loop held Vsd too low at ff_hot

Balanced at `sc`, the loop held Vsd at 163, 156 and 132 mV at ss_cold, tt and ff_hot. At ff_hot and 5 nA a 20 fC pulse at the calibrated codes then came out about 2 % below its 1 nA height, because Mpz leaves saturation during a large pulse when it carries five times the current. The loop's pair was made three fingers on `csa` against two on `sc`, which lifts the held Vsd by nUT ln 1.5, most at the hot corner, to 178, 168 and 141 mV.

## The loop's mirror set its offset

With 4 um devices in the loop's pair and mirror, Vsd came out 10 mV below the level that the pair's ratio gives at ff_hot and 3 mV below at tt. The NMOS mirror's output sits at `vt`, near 1.1 V at ff_hot, and its diode near 0.3 V, and in weak inversion the drain voltage's effect on the current is exponential. The pair is now at L = 8 um and the mirror at L = 16 um.

## A pulse kicked vg through the loop

The first loop ran its pair at irst / 8 (0.3 nA) into 1 pF on `vrep`. After a 20 fC hit at 0.1 nA the integrated error and the pair's current through the capacitor into `vrep`, which only the replica's 30 Mohm holds, moved `vg` by 17 mV, and the baseline 10 us after the hit read -1.42 % at ff_hot, gain code 0. The pair now runs at about irst / 10 into 4 pF, and `vrep` has 2 pF of its own to vss, which takes the capacitor's current. The same case reads -0.25 %, against -0.26 % with an ideal copy of `vrep` under the capacitor.

## The park level followed the loop

The park copy had its gate on `vg`. With the loop, `vg` moves with the leakage while `csa` stays, so `pk` would have left `csa` by about nUT ln 10 at 0.1 nA and a live code write would have moved several fC. The park copy now takes its gate from `vrep` at 1.5 times the replica's density, which puts `pk` where the loop holds `csa`, 5 to 9 mV from it at every leakage.

## The loop started milliseconds late

A tail of eight 1/20 um units in series settled for milliseconds at power-up, and with the pair's wells on the tail node the tail's nanoamps took hundreds of microseconds to charge them while the mirror, charged during the ramp, kept pulling `vt` down. At ff_hot Vsd was 72 mV short of its operating point 1 ms after the supply ramp, and the 20 fC hit there read -0.58 % (start-up bench). The tail is now two units and the pair's wells are at vdd, and 1 ms after the ramp Vsd is within 11 mV of its operating point at every corner.

## The loop probe saw the other loops

The stability bench's CSA probe with the Vsd loop closed gave a loop gain whose phase at 10 Hz was -132 degrees, because below the Vsd loop's crossover its integrator adds to Mf's feedback, and the margin could not be read. The Vsd loop's input now holds `csa`'s operating point with no ac while the CSA and the `vg` buffer are probed; their crossovers lie four decades above the Vsd loop's. The first hold, 1 F through 1 Tohm, stayed on `csa` for the Vsd loop's own probe and gave a margin of -75 degrees; its capacitor is now set to 1 fF for that probe.

## The follower's source at the hot crossing

With the pair at three fingers against two, the linearity bench at the ff 1.62 V 70 C crossing and 0.1 nA left the follower's source xm8 46.5 mV beyond its saturation voltage at gain code 0 and 20 fC, because at 0.1 nA the 20 fC hit still sits on the tail of the 15 fC hit 30 us before it (`benches/crossings.py --leakages-only`). The pair is now five fingers against four, which holds 172, 162 and 135 mV, and xm8 keeps 53.2 mV there. The 20 fC pulse at 5 nA then comes out 0.4 % below its 1 nA height at ff_hot (drift bench).

## The discriminator's pair sources were the scale trim's pins

The first discriminator netlist named the comparator's two source nodes `s1` and `s2`, which are also the subcircuit's scale-trim pins `s1` and `s2`. The comparator's sources were tied to the 1 kohm code drivers of the fixture, `hit` never rose, and the held level sat 3 mV under `out`. The operating point printed by node showed it (ngspice refused `v(xch.xdisc.s1)` as a node of the cell). The sources are now `sa` (the `out` side) and `sb` (the held side).

## Long nmos units would not load

The scale trim's units and the slow currents of the gating were first drawn as single `nfet_01v8` of w = 1 um and l = 40 um. ngspice stopped with "could not find a valid modelname": the kit's combined models, which the benches load, bin MOS lengths up to 20 um only (the per-device model cards list bins to 100 um). Each such unit is now two l = 20 um devices in series, about 13 na at the reference's gate instead of 26 na for one.

## The comparator's pair was starved by its own DAC

The first sizing gave each comparator source 1.4 uA on paper, but the pmos reference's copies delivered 0.88 to 1.03 uA, while the threshold DAC, with its 66 fixed units, took 1.9 uA from the two sources together. The input pair was left with 18 to 83 na, the first stage's output took some 10 us to come back after a 5 fC pulse, and the second of two 5 fC hits 6 us apart was lost at ss_cold (op currents of each device, printed from a copy). The DAC unit is now about 6 na across 290 kohm instead of 13 na across 155 kohm, which halves the DAC's current for the same 2 mV step, and each source is a copy of the reference's own geometry at 0.76 to 0.87 uA: the pair keeps 0.32 to 0.43 uA at the three corners (op currents of the final cell), and the pair's two hits give two edges.

## A follower holder moved with the rest level

The rest-level holder was first a gm-C follower: an nmos pair with a pmos mirror, about 26 na of tail, on 9.8 pF. Its systematic offset, the difference between the mirror's diode side and its output side, depends on the output's level, and the rest level moves by 0.2 V from 0.1 to 5 nA. The held level sat 3.2 to 0.65 mV under `out` at tt and 5.3 to 1.0 mV at ff_hot from 0.1 to 5 nA (0.13 and 0.22 fC of threshold against the 0.05 fC that threshold_leak allows). Longer devices and a cascoded mirror left 1.3 to 1.5 mV of it, since the pair's own drains still sat apart, and the cascoded mirror broke at ss_cold (-75 mV). The holder is now a passive low-pass, 3 Mohm of res_high_po into 9.8 pF behind a transmission gate: it has no offset, and the held level sits within 3 uV of `out` at rest at every corner and leakage.

## The comparator's first stage released late

With a mirror load and no clamp, the first stage's output `d1` swung to 1.2 to 1.4 V during a 5 fC pulse, about 0.7 V beyond the second stage's trip point (`v(xch.xdisc.d1)` in a copy's record at ss_cold). When `out` came back, only the current of a few mV of overdrive discharged it: at code 8 `hit` fell when `out` was back to 5.3 mV below the held level instead of 18 mV, and at code 0 only once `out` was within 0.4 mV of it (hits bench's records at tt). Two lvt diodes across `d1` and `d2` now hold `d1` within about 0.3 V of `d2`, and a small second-stage device keeps `d1` light.

## A current comparison moved the trip point by 3.5 mV over the corners

Between those two designs the first stage had diode loads and the second compared the two currents at one node through three mirrors. The mirrors' drains sat at different voltages, so the comparison was off by a few % of the pair's current, which the 290 kohm between the pair's sources turns into millivolts at the input. The lowest code's trip point (4 mV by design) was 2.4, 0.5 and 4.5 mV at tt, ss_cold and ff_hot (a step of `out` against a held level, the block alone), below the 2 mV hysteresis at ss_cold, where `hit` then stayed high after a leakage step and after 5 of 6 pulses of the lowest code's train (hits and pair benches). Longer mirrors left 1.3 mV at ss_cold. The mirror load is back, with the clamps of the entry above: at the trip point `d1` sits at `d2`, and the lowest code trips at 3.6, 3.5 and 3.7 mV in the same test of the cell as committed.

## A near-threshold hit gave a half swing

With one inverter after the second stage, a hit 0.006 fC above the threshold left `hit` at 0.53 of the supply (threshold bench, tt): the second stage's output stopped near the inverter's trip point while the pulse passed. Three inverters now follow it, so `hit` switches fully unless the second stage stops within a few mV of the first inverter's trip point.
