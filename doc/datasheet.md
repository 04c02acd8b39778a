# ORMEX datasheet

ORMEX is one readout channel for a pixel of a CdZnTe X-ray dosimeter, on SKY130 (sky130A, 1.8 V devices). A charge-sensitive preamplifier integrates the charge of each photon on a trimmed feedback capacitor, and a CR-RC shaper turns it into a negative-going pulse of 20 mV/fC that peaks near 1 us. The channel reads a 3 pF pixel leaking 1 nA with less than 250 e rms of equivalent noise charge, from 1.62 to 1.98 V and 0 to 70 C. A 4-bit gain code and a 2-bit peaking code are set by a calibration against a known charge, and a serial configuration register holds them. A test-charge injector serves self-test and linearity sweeps.

```
 pixel (3 pF, 1 nA)      in  +-------------+  csa  +------------------+  inn  +------------------+
 -----------------------+----| ormex_csa   |---+---| ormex_shaper_net |-------| ormex_shaper_amp |--+-- out
                        |    | PMOS input, |   |   | Cd || Mpz, Rd,   |       | two-stage Miller |  |
 ormex_inj --- Cinj ----+    | fold, level |   |   | Ri || Ci, p1 p0  |<--------------------------+
 tp inj_en vinj_hi/lo        | shift, PMOS |   |   +------------------+
                             | follower    |   |
                             +-------------+   |
                             ormex_reset ------+-- Cf (g3..g0) with Mf units in step, replica (r2..r0) -- vg --> Mpz
                             ormex_bias <- iref (10 uA): vbp vcp vcn vbn vbs vref irst vbf
 sclk sdi load rst_n --> ormex_ctrl --> g3..g0, p1 p0, inj_en ; sdo
```

## Operation

The pixel is read at its anode, so a photon draws electrons out of `in`. The CSA is a PMOS common-source input device with an NMOS folded cascode and a PMOS cascoded load. A resistor level shift and a PMOS source follower inside the loop drive `csa`, which steps up by Q/Cf. Cf is a base cell of 126 fF plus four binary units. Mf, a PMOS device in weak-inversion saturation, discharges Cf with the detector's own leakage current, so the CSA needs no reset and its noise is the shot noise of that current. Mf is built of units switched by the same bits as the Cf units.

The shaper differentiates `csa` through Cd (92 cells of the Cf base) in parallel with Mpz, a copy of Mf 92 times wider on the same gate voltage `vg`. Mpz cancels the pole of Cf and Mf at every gain code and at every signal size. Rd and the integrator's Ri and Ci set two equal time constants. The shaper amplifier inverts, so `out` falls from its rest level by 20 mV/fC. Its rest level sits N Ri I_L below `vref` (N = Cd/Cf), so it depends on the corner and on the pixel's leakage. A replica of Mf biased from `irst` sets `vg`, and a small buffer drives the gates of Mpz.

The charge gain is (Q/Cf)(Cd/Ci)/e for equal time constants. It depends on Cd/Cf, which is true by construction, and on the absolute value of Ci, which the gain code trims. The peaking select switches Rd and Ri segments together, so it moves the peaking time and leaves the gain and the pole-zero ratio alone.

## Pins

Levels are at tt (1.8 V, 27 C) unless a range is given. Digital levels are CMOS levels of the supply.

| Pin | Direction | Level or range | Function |
|---|---|---|---|
| in | input | 1.16 V at tt (vdd less the input device's Vsg) | detector anode, the CSA input. Up to 20 fC a hit, leakage 0.1 to 5 nA |
| out | output | rest level 1.11 V at tt, falls 20 mV/fC, 400 mV at 20 fC | shaped output, drives 1 pF |
| iref | input | 10 uA sunk by the host, the pin sits near 1.15 V at tt | bias reference current |
| g3..g0 | input | 0 or vdd, static between writes | gain code, 0 to 15, from the configuration register |
| p1, p0 | input | 0 or vdd, static between writes | peaking code, 0 to 3, from the configuration register |
| r2..r0 | input | 0 or vdd, static pins | reset bias code, 0 to 7, nominal 3 |
| tp | input | 0 or vdd, rising edge, high at least 50 us, low at least 6 ms | self-test strobe. The charge is injected on the rising edge |
| inj_en | input | 0 or vdd | injector enable, from the configuration register |
| vinj_hi | input | 1.2 V | injector rest level |
| vinj_lo | input | 0.7 to 1.2 V | injector level during tp. Q = Cinj (vinj_hi - vinj_lo), with Cinj about 20 fF (0.707 V gives 10 fC at tt) |
| vdd | supply | 1.62 to 1.98 V | supply, 0.69 mW at tt |
| vss | supply | 0 V | ground |

The configuration register (ormex_ctrl) is a separate logic block whose outputs drive `g3..g0`, `p1 p0` and `inj_en`. Its pins, register map and write sequence are in the configuration logic's page (doc/ctrl.md).

## Codes

| Code | Pins | Range | Nominal | Effect |
|---|---|---|---|---|
| gain | g3..g0 | 0 to 15 | 8 | Cf from 126 fF (code 0) to 217 fF (code 15), 3.4 % a step at code 8, with Mf in step |
| peaking | p1 p0 | 0 to 3 | 1 | Rd and Ri segments, about 12 % a step in peaking time |
| reset | r2..r0 | 0 to 7 | 3 | current of the Mf replica, which sets Vsd of Mf |
| injector | inj_en | 0 or 1 | 0 | enables the test charge on the rising edge of tp |

## Calibration

The channel is used calibrated, once per part and supply. The host applies a known charge (10 fC in the benches, from the detector model standing in for a calibration source) and follows these steps:

1. Write gain code 8 and peaking code 0, wait the write delay, apply the charge and measure the peaking time. Repeat for peaking codes 1 to 3.
2. Keep whichever of peaking codes 1 and 2 gives a peaking time nearer 1.0 us. Neither inside 0.8 to 1.25 us is a failure.
3. At that peaking code, write gain codes and measure the pulse height of the charge after the write delay each time, and keep the gain code whose gain is nearest 20 mV/fC. The search assumes that the gain falls with the code. Codes 0 and 15 are failures, because the trim range has run out.

The write delay is WRITE_DELAY_US, the time after a code write until a hit reads within 1 % of the same hit at a steady code (code_write row).

## Results

RESULTS_TABLE

## Noise

NOISE_SECTION

## Rest level and leakage

LEAKAGE_SECTION

## Changes from the 3.3 V 0.35 um design

The channel was carried from a 3.3 V design in a 0.35 um process, described with its noise analysis in 'Estimation and optimisation of the noise in a CMOS charge preamplifier' (sections 2 to 4). These are the changes and the reasons for them.

| Part | 0.35 um, 3.3 V | ORMEX, SKY130, 1.8 V | Reason |
|---|---|---|---|
| CSA | single gain stage | PMOS input with an NMOS folded cascode, a cascoded load, a resistor level shift and a PMOS source follower | A telescopic stack does not fit in 1.62 V. The fold gives the input device and the cascode their own branches, and the follower lifts `csa` by one Vsg so that the core keeps its headroom at every corner. |
| Feedback | 100 Mohm resistor | PMOS device in weak-inversion saturation (Mf), biased by a replica | 100 Mohm of the kit's high-resistance poly (325 ohm/sq) is about 300 000 squares, over 100 mm of a 0.35 um line, and the drop across it would follow the leakage by 0.1 V a nA. Mf carries whatever leakage the pixel has with a shot noise of 2qI_L, the least that the leakage allows, and a scaled copy of it (Mpz) cancels its pole in the shaper. |
| Input device | NMOS, L = 2 um, W above 400 um, I_D above 300 uA | PMOS lvt, W/L = 250/1 um in 25 fingers, 250 uA | The PMOS device has less flicker noise in the kit (noia 3e41 against 1.5e42 for the regular device). The oxide is thinner (Cox 8.4 against 4.48 fF/um2), so the same gate capacitance takes about half the area. The width was set by matching Cgs to about one third of the detector capacitance from the full ENC decomposition, and the lvt device was chosen for its lower Vsg (0.64 V at tt). |
| Peaking time | fixed | 2-bit select of Rd and Ri segments, picked by the calibration | The kit's poly resistor and MIM capacitor together move the time constant from 0.765 to 1.255 of nominal over the corners, more than the 0.8 to 1.25 us window allows. |
| Reset bias | a fixed resistor | replica Mrep from a nanoamp current, with a buffer on `vg` | Mf and Mpz share `vg`, and the gates of Mpz are several picofarads. The replica holds Vsd of Mf near 100 to 115 mV at 70 C, so Mf and Mpz stay saturated at every gain and reset code. |

The input device's candidates, with their figures at tt, are in the sizing note (doc/sizing.md). The chosen device gives gm = 2.37 mS, Cin = 1.02 pF, Cgs = 0.76 pF and a flicker coefficient of 5.0e-13 V^2 (benches/blocks/input_device.sp at tt, schematic).

## Curves

CURVES

## Open items

OPEN_ITEMS
