Design review
=============

The plan of the channel was read by reviewers who had no part in it, each working concrete
cases through it. Every finding that held is listed below with the fix that was made and the
run or test that covers it. Cases S1 and S2 come from a second reading of the plan after the
first fixes, cases R10 to R18 from a review of the first cut, cases R19 to R25 from a review
of the counting pixel, the channel's repairs and the drawn blocks, and cases R26 to R31 from a
review of the channel as built and of the plan's fourth revision. The figures that each run gave
are kept in Review status.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A passive RC after the shaper amplifier needs an output step of e times 400 mV at 20 fC,
       which clips near 13 fC at 1.62 V.
     - high
     - The amplifier's output is the channel output, with Ri and Ci around it and Cd with Mpz
       into Rd at its input. The CSA drives `csa` through a PMOS source follower in its loop.
     - linearity bench (headroom at 20 fC)
   * - R2
     - Trimming Cf while Cd and Mpz stay fixed breaks the pole-zero ratio by up to 16 %, which
       gives about 1 % INL and an amplitude-dependent gain at the end codes.
     - high
     - Mf is built of units in the proportion of the Cf units and switched by the same bits.
     - linearity and baseline at the calibrated code and codes 0 and 15; baseline_mismatch
   * - R3
     - Small MIM units move by +29 %/-24 % over the cap corners, so the trim range cannot
       reach the fast corner.
     - high
     - Cd and the Cf base from one unit cell; the units sized from the kit's MIM law at both
       cap corners; the calibration fails on an end code.
     - trim at ss_cold and ff_hot (corners work)
   * - R4
     - Benches run at a middle code while calibrated parts sit near the end codes.
     - medium
     - Every bench whose figure depends on the code calibrates first and prints the code;
       linearity and baseline also run codes 0 and 15.
     - noise, trim, linearity and baseline benches
   * - R5
     - At ff_hot the cascoded load goes triode at 20 fC when Vsd of Mf reaches 250 mV.
     - high
     - The follower leaves one Vdsat at `csa`; the replica holds Vsd of Mf at 100 to 150 mV.
     - linearity bench, CSA headroom at ff_hot and the ff 1.62 V 70 C crossing (corners work)
   * - R6
     - The injector's plate returning on the falling edge of tp injects an equal charge of the
       other sign inside the self-test pulse.
     - medium
     - The plate returns through a long PMOS chain onto a hold capacitor, over more than 1 ms.
     - chain bench, return-edge excursion
   * - R7
     - Without a supply port on the shaper network, the wells of Mf and Mpz differ and the
       current ratio is off by about 20 times.
     - high
     - Mf, Mpz and Mrep all have their wells at vdd; the shaper network has a vdd port.
     - netlists; noise bench prints tau_f
   * - R8
     - Poly resistors and MIM move the peaking time by a ratio of 1.66 over the corners,
       against the 1.56 that the peaking row allows.
     - high
     - One time constant on a strongly inverted MOS-gate capacitor, or a 2-bit peaking select.
     - noise bench peaking time at ss_cold and ff_hot (corners work)
   * - R9
     - The ENC budget left out the fold's current sinks and undercounted 1/f and thermal noise
       of the input device.
     - medium
     - Degenerated sinks, input device sized from the full decomposition, the model carries
       every term.
     - noise bench, each device's share of the output noise
   * - S1
     - After power-up, only the reset current discharges the several pF on `vg`, so `csa`
       sits near its limit for milliseconds while `out` looks flat, and a startup figure
       taken against its own late value passes a dead channel.
     - high
     - `vg` is driven by a low-power buffer from the replica. The startup bench compares `out`
       with its operating-point baseline and fires a 20 fC hit 1 ms after the ramp, which
       must match the same hit from the operating point.
     - startup bench, rows startup and startup_hit
   * - S2
     - The plate's return time had no upper bound, so a second self-test pulse fired too soon
       injects only part of its charge and no row sees it.
     - medium
     - The longest return time over the corners is published as the minimum tp low time.
       The chain bench fires a second pulse after that time; both peaks must agree within 1 %.
     - chain bench, row inj_repeat
   * - R10
     - The CSA core's DC level moved 0.94 V across the corners (0.513 V at ss_cold, 1.454 V at
       ff_hot) because the follower's Vsg moved with the input device's, so the NMOS cascode
       was in triode at ss_cold and the cascoded load left saturation at ff_hot.
     - high
     - A level shift: a constant current through res_high_po sets the drop between `csa`
       and the core, and the follower's Vsg is cancelled by a diode at its own density.
     - linearity bench headroom table at three corners; crossings
   * - R11
     - Poly and MIM put the ss_cold peaking time near 1.32 us, above the 1.25 us limit.
     - high
     - A peaking select: Rd and Ri in segments switched together by `p1 p0`, chosen by the
       calibration before the gain code.
     - noise bench peaking time at three corners; crossings
   * - R12
     - The kit's .noise gives a weak-inversion Mf well under 2qI, so the ENC from .noise
       understates the feedback device and Mpz.
     - medium
     - The rows keep the ENC from .noise. The noise bench also prints enc_full_shot_e, with
       the white parts of Mf and Mpz divided by the fraction of 2qI that a .noise run of each
       device alone gives at the channel's operating point.
     - noise bench, enc_full_shot_e and shot_fraction_mf at three corners
   * - R13
     - The `vg` buffer is a feedback amplifier with several pF of gates as its load and no
       stability row.
     - medium
     - The stability bench opens the buffer's loop at its feedback gate in its own copy of
       ormex_reset and prints vgbuf_pm_deg.
     - stability bench, row vgbuf_pm
   * - R14
     - The rest level of `out` follows vref and moves about 49 mV per nA of leakage.
     - low
     - The chain is recorded at 0.1, 1 and 5 nA at tt. The datasheet gives the rest level at
       each corner and its slope with leakage (-41.5 mV per nA at tt).
     - leakage record (`make leakage`)
   * - R15
     - The design review record and the other documents sat in two folders.
     - low
     - One folder, doc/.
     - the tree
   * - R16
     - The room above `csa` does not depend on vdd and was about 20 mV at ff, 70 C, code 0
       and 20 fC.
     - high
     - The follower's current source is a low-density device with a bias of its own, and
       Vsd of Mf is held near 100 to 115 mV at 70 C.
     - linearity bench headroom table at ff_hot; crossing ff_1v62_70c
   * - R17
     - Peaking switches near vref barely conduct at ss_cold, so Ri's segments would be
       shortened less than Rd's and the gain would move 3 to 7 %.
     - high
     - lvt PMOS switches, each in its own well tied to its source on the virtual-ground
       side, with on-resistances ratioed to their segments.
     - trim bench, gain change between adjacent peaking codes
   * - R18
     - A live gain-code write moves the plate of a Cf unit from vss to `csa` and pushes up to
       50 fC into `in`.
     - high
     - Off plates are parked at `pk`, a copy of Mf on `vg` that follows `csa`. The write delay
       is published as 10 us, and the calibration waits it after each write.
     - code_write bench, project row code_write
   * - R19
     - A linear low-pass of `out` holds its average, which sits 0.41 fC below the rest level
       at 20 kcps of 10 fC hits, and a max-tracking holder rides the noise peaks, so the
       threshold would move with the rate and the leakage.
     - high
     - ormex_disc holds the rest level on a passive low-pass, 3 Mohm into 9.8 pF (29 us),
       behind a transmission gate that is open while `hit` is high and for about 10 us after
       it falls. A passive holder has no offset to move with the rest level; a gm-C follower
       tried first moved by up to 4.3 mV with the leakage (doc/failures.md).
     - holder bench at 20 kcps (row threshold_rate) and its .noise at the held node at 0.1
       and 5 nA (row holder_noise); threshold bench at 0.1 and 5 nA (row threshold_leak)
   * - R20
     - `count_en` synchronised by flops clocked by `hit` loses the first two hits after a
       start and counts two after a stop, and a read of a live counter can tear.
     - high
     - `hit` through the kit's latch-based clock gate enabled by `count_en`; capture and clear
       only while `count_en` is low. Not built yet.
     - count bench; the logic bench's case of a `hit` edge within 1 ns of `count_en`
   * - R21
     - An offset trim alone leaves the threshold DAC's resistor scale, 0.28 fC at 3 fC at
       ss_cold, and a hysteresis above the smallest threshold stops `hit` from releasing.
     - medium
     - A 5-bit scale trim of the DAC's unit current (0.85 to 1.16 in 1 % steps) beside a
       7-bit offset trim (0.5 mV steps); the equalisation sets the offset at 1 fC and the
       scale at 5 fC. The hysteresis is one DAC unit, 0.1 fC, half the lowest threshold, and
       scales with the trim.
     - threshold bench at two targets and a code between (rows threshold_err and
       threshold_err_mismatch); pair bench at the lowest code (row release)
   * - R22
     - An extracted Mpz merged into one instance of 1932 um is beyond the kit's size bins,
       so every channel bench would stop once the shaper network is drawn.
     - medium
     - The merger of extracted fingers keeps every instance below 1000 um. Not built yet.
     - a test that loads a merged Mpz and compares its current with the schematic's
   * - R23
     - Two MIM cells in series for Cinj leave a middle node with no DC path, and a failed
       operating point silently becomes a transient one.
     - medium
     - Cinj of the Cf base cell, with every injector node on a DC path.
     - the injector's block bench prints every injector node's operating point
   * - R24
     - With the input device's source on `vdd`, 1 mV of ripple on `vdd` puts about 20,800 e
       at `in`, because the pixel returns to `vss`.
     - high
     - A pin `vddi` for the input device and the diode that sets `vref`; the bias mirrors
       keep their master diode on `vdd`, so their legs do not see the ripple.
     - supply bench, project row supply_vdd; vddi printed (supply_vddi)
   * - R25
     - A `hit` edge drawing from the supply of the channel could put 0.33 fC at `in` through
       a real supply impedance and make the pixel count itself.
     - high
     - The comparator's output inverters and the holder's gating logic run on their own pin
       `vddd`; the logic follows with the counter.
     - supply bench, row supply_vddd; count bench with the supplies behind a bond-wire model,
       row idle_counts, with the counter
   * - R26
     - The holder's input is disconnected while `hit` is high, so a held level more than the
       threshold above `out` keeps `hit` high for good and the pixel counts once and stops.
       A power-up, in which `out` settles over 590 to 674 us while the slow holder lags, and a
       leakage step from 1 to 5 nA, which lowers the rest level by 166 mV, both lead there.
     - high
     - The input stays disconnected for a bounded time only (about 100 us, longer than any
       pulse including a 200 fC overload) and is then connected until `hit` falls: a timer
       of about 13 na on 1.3 pF runs while the input is disconnected and reconnects it. While
       `track` is high a second path of 0.5 Mohm (4.9 us) joins the holder's.
     - hits bench at every corner, with the fast track released 1 ms after a supply ramp
       (row startup_hit_err) and a leakage step from 1 to 5 nA (rows leak_step_us and
       leak_step_hit_err)
   * - R27
     - `in` is held by the CSA and `vg` by the replica, so `csa` moves with Mf's Vsd, which
       follows the leakage. A pixel at 0 C leaks near 0.1 nA. There, at ss_cold, `csa` falls
       66 mV, the fold cascode keeps 9.2 mV of headroom and 2 of 8 mismatch samples cannot be
       calibrated. At ff_hot and 0.1 nA Mf leaves saturation and the baseline reaches -0.67 %.
       At 5 nA the level shift keeps 34.9 mV at ff_hot.
     - high
     - A slow loop in ormex_reset ties `csa` to the replica's node `sc`, the 1 nA level above
       `vref`, so that Vsd of Mf no longer follows the leakage (see R28).
     - trim_leak bench at 0.1 and 5 nA, rows gain_leak and gain_leak_mismatch (8 samples at
       ss_cold); baseline bench at 0.1 and 5 nA, rows baseline_leak and baseline_leak_mismatch
       (10 samples at ff_hot); leakage record (`make leakage`)
   * - R28
     - Neither simple fix for R27 fits its budget. A standing current of 0.33 to 0.43 nA into
       `in` takes enc_full_shot at ff_hot to about 213 to 218 e against 200 e. A replica aimed
       at 155 to 162 mV at ff_hot leaves the follower's source xm8 about 49 mV at the ff
       1.62 V 70 C crossing and still lets `csa` move. With Vsd forced to its 1 nA value of 113 mV at ff_hot, a 20 fC
       pulse at 5 nA still comes out 3.3 % low.
     - high
     - An lvt PMOS pair of five fingers against four compares `csa` with `sc`, and the error
       is integrated on 4 pF whose other plate is the replica's `vrep`, so the loop's output
       `vt` starts where the replica puts it. `vrep` has 2 pF of its own to vss, which takes
       the loop's current during a pulse. `vt` drives the existing `vg` buffer. Vsd of Mf
       stays within about 2 mV from 0.1 to 5 nA, at 172, 162 and 135 mV at ss_cold, tt and
       ff_hot. The park level `pk` takes its gate from `vrep` and stays 5 to 9 mV from `csa`
       at every leakage.
     - operating points of the channel at 0.1, 1 and 5 nA (schematic blocks with the
       extracted CSA core); stability bench, row reset_loop_pm; startup bench; the runs of R27
   * - R29
     - The threshold is set in millivolts and the gain at fixed codes moves with the leakage,
       by -3.3 and +1.7 % at ss_cold and -1.4 and +2.2 % at ff_hot at 0.1 and 5 nA against
       1 nA. A 5 fC threshold then shifts 0.135 fC against the 0.05 fC allowed, and
       equalising at each leakage would hide it.
     - high
     - threshold_leak is judged at 1 fC with one equalisation at 1 nA. A row gain_drift_leak
       holds the 10 and 20 fC pulses at the codes calibrated at 1 nA within 2 % of their
       1 nA heights at 0.1 and 5 nA.
     - drift bench at 0.1 and 5 nA, row gain_drift_leak; threshold bench, row threshold_leak
   * - R30
     - While `track` is high the holder follows `out` with its pulses. In a field of 20 kcps
       of 10 fC hits it sits about 0.41 fC below the rest level, and each count window then
       opens with the threshold 0.3 to 2 fC off for milliseconds.
     - medium
     - The fast path has its own transmission gate, enabled only while the input is connected
       and `track` is high, so it is gated by `hit` and bounded like the slow one.
     - hits bench, `track` released inside a 20 kcps train and then hits at 0.9 and 1.1 times
       the idle threshold (row track_release_hit_err)
   * - R31
     - The transient has no noise, so a pixel that triggers itself through its supplies needs
       a first `hit` edge at the lowest code. If only the idle stretch runs at the lowest code,
       idle_counts reads 0 for a pixel that would count itself.
     - medium
     - The count train ends with hits of 0.5 and 5 fC at the lowest code, with counting on and
       the supplies behind the bond-wire model, before the idle stretch. Not built yet.
     - count bench, rows count_err and idle_counts
