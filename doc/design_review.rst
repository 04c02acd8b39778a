Design review
=============

The plan of the channel was read by reviewers who had no part in it, each working concrete
cases through it. Every finding that held is listed below with the fix that was made and the
run or test that covers it. Cases S1 and S2 come from a second reading of the plan after the
first fixes, cases R10 to R18 from a review of the first cut, and cases R19 to R25 from a
review of the counting pixel, the channel's repairs and the drawn blocks. The figures that each
run gave are kept in Review status.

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
     - A slow linear holder whose input opens while `hit` is high and for about 10 us after
       it, so that it averages pulse-free baseline. Not built yet.
     - threshold bench at 20 kcps and at 0.1 and 5 nA; the holder's noise offset from .noise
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
     - A scale trim beside the offset trim, set at a second charge; the hysteresis kept
       below the smallest trimmed threshold. Not built yet.
     - threshold bench at two targets and a code between; count bench at the lowest code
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
     - The comparator's output stage and the logic on their own pin `vddd`. Not built yet.
     - count bench with the supplies behind a bond-wire model, row idle_counts
