# Input device sizing

The CSA input device is a `sky130_fd_pr__pfet_01v8_lvt`, W = 250 um, L = 1 um in 25 fingers of 10 um, at 250 uA. It was chosen from the full ENC decomposition of 'Estimation and optimisation of the noise in a CMOS charge preamplifier' (sections 2 and 3), with the terms rewritten for a CR-RC shaper and two terms added that the reference leaves out: the fold's current sinks and the shaper's resistors. The figures below are schematic figures from ngspice at the tt corner unless a row says otherwise.

## Device type

The regular `pfet_01v8` was rejected on headroom. At 250 uA with W L near 200 um2 its Vsg is 1.04 V at L = 0.5 um (tt), so `in` would sit near 0.76 V and the PMOS follower could not lift the core output above the fold. The lvt device at L = 1 um gives Vsg = 0.64 V (tt), 0.76 V (ss_cold) and 0.49 V (ff_hot), which leaves room for the follower at tt and ff_hot. Its flicker coefficient in the kit (noia = 3e41) is also five times lower than the regular device's (1.5e42). Shorter lvt devices were rejected because their Vsg at ff_hot falls below 0.44 V (0.29 V at L = 0.5 um), which would leave too little room for a 20 fC step at `csa`.

## Candidate figures

Each candidate was run at 250 uA with its drain held at 0.4 V (the fold level) by the op and .noise runs at tt of benches/blocks/input_device.sp. Cin is the total gate capacitance from an ac run at 1 MHz, and Cgs is the model's intrinsic value. Af is the input-referred 1/f coefficient, (S(1 kHz) - S(10 MHz)) x 1 kHz, and vn is the white floor at 10 MHz. gamma is vn^2 gm / 4kT.

| Candidate | W / L (um) | Vsg (V) | gm (mS) | gds (uS) | Cin (fF) | Cgs (fF) | Cgd (fF) | Af (V^2) | vn (nV/rtHz) | gamma |
|---|---|---|---|---|---|---|---|---|---|---|
| a | 150 / 1 | 0.697 | 1.98 | 24.7 | 699 | 574 | 3.0 | 8.9e-13 | 2.86 | 0.97 |
| b | 200 / 1 | 0.663 | 2.19 | 27.5 | 865 | 677 | 4.0 | 6.4e-13 | 2.69 | 0.95 |
| c (chosen) | 250 / 1 | 0.638 | 2.37 | 29.8 | 1018 | 761 | 5.0 | 5.0e-13 | 2.57 | 0.94 |
| d | 300 / 1 | 0.619 | 2.51 | 31.7 | 1161 | 832 | 6.0 | 4.1e-13 | 2.47 | 0.92 |
| e | 300 / 0.75 | 0.569 | 2.71 | 58.5 | 782 | 493 | 6.0 | 5.5e-13 | 2.30 | 0.86 |

At ff_hot the same bench gives for candidate c: Vsg 0.492 V, gm 2.12 mS, Cin 1059 fF, Af 5.5e-13 V^2, vn 2.93 nV/rtHz.

## ENC terms

The total input capacitance is C_T = Cdet + Cin + Cf + the off units of Cf + Cinj + wiring (3 pF + Cin + 0.150 + 0.021 + 0.020 + 0.100 pF). For a CR-RC shaper of time constant tau (peaking at tau) the terms are:

- series white noise a (V^2/Hz): ENC^2 = (e^2/8) a C_T^2 / tau;
- series 1/f noise Af/f: ENC^2 = (e^2/2) Af C_T^2;
- parallel white noise b (A^2/Hz): ENC^2 = (e^2/8) b tau.

The channel thermal term uses a = vn^2 from the table. The induced gate noise, 4kT delta w^2 Cgs^2 / (5 gm) with delta = 2 gamma, becomes a series term a = 4kT (2 gamma / 5) Cgs^2 / (gm C_T^2). The correlation term is added as 2 |c| sqrt(a_th a_ig) with |c| = 0.395, following the reference's choice of adding it in quadrature. The feedback device in weak-inversion saturation and the detector each give b = 2 q I_L. Mpz gives 2 q I_L / N and each shaper resistor gives 4kT / (R N^2), N = 67. The fold's sink and the cascoded load put their noise currents on the fold, which is referred to the input as a = 4kT g / gm^2. The sink was taken as g = (gamma gm + gm^2 Rs) / (1 + gm Rs)^2 = 0.76 mS (gm = 1.65 mS, Rs = 645 ohm) and the load as gamma gm = 0.2 mS (gm = 0.22 mS), both from the op at tt of benches/blocks/csa_reset.sp. The 1/f noise of the sink and load was not counted.

ENC in e rms at tt (kT at 300 K):

| Candidate | C_T (pF) | tau (us) | thermal | induced gate | correlation | 1/f | fold | detector | Mf | Mpz | Rd | Ri | total |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| a | 3.99 | 1.25 | 61 | 6 | 16 | 45 | 43 | 120 | 120 | 15 | 41 | 14 | 197 |
| b | 4.16 | 1.25 | 60 | 6 | 17 | 40 | 41 | 120 | 120 | 15 | 41 | 14 | 195 |
| c | 4.31 | 1.25 | 59 | 7 | 18 | 37 | 39 | 120 | 120 | 15 | 41 | 14 | 194 |
| d | 4.45 | 1.25 | 59 | 7 | 18 | 34 | 38 | 120 | 120 | 15 | 41 | 14 | 193 |
| e | 4.07 | 1.25 | 50 | 4 | 12 | 36 | 32 | 120 | 120 | 15 | 41 | 14 | 190 |
| c | 4.31 | 1.00 | 66 | 7 | 20 | 37 | 44 | 107 | 107 | 13 | 36 | 13 | 181 |

For candidate c at ff_hot (kT at 343 K, gm and noise from the ff_hot run) the total at 1.25 us is 200 e: thermal 68, induced gate 8, correlation 21, 1/f 39, fold 47, detector and Mf 120 each, Mpz 15, Rd 44, Ri 15.

## Choice

The total is flat across the candidates, within 7 e, because the detector and feedback-device shot terms (170 e together at 1.25 us) dominate. The thermal term falls slowly with W because gm grows while C_T grows with it. The 1/f term falls with W L. Candidate e has the lowest total but its Vsg at ff_hot would be near 0.42 V and its gds is twice the others'. Candidate c (Cin about one third of Cdet, W L = 250 um2) was chosen as the best total that keeps the ff_hot headroom and the output conductance of the L = 1 um devices. The input-device terms together (thermal, induced gate, correlation, 1/f) come to 72 e at tt and 82 e at ff_hot against the 85 e that the architecture's budget allows them (60 and 60 in quadrature). The fold term is 39 to 47 e against a budget of 25 e. In the first cut the drop across the degeneration resistor was held to 0.18 V; the fold as revised for the noise budget is described below.

In the first cut, the noise bench (`signoff sim signoff/ormex.toml noise --corner tt`, schematic) gave 178.4 e for the whole channel at its measured peaking time of 1.054 us, against the 181 e of the table's last row. In the sign-off run with the drawn core (CSA extracted, the other blocks schematics) it gives 178.8 e at tt, at a peaking time of 0.944 us and gain code 7. Its device shares put the input device at 23 % of the output noise power (about 86 e), the detector at 29 % and the fold sink with its resistor at 12.8 % (about 64 e), so the fold term is larger than the estimate above, which left out the sink's 1/f noise.

## Fold sink and load (revision 3)

The fold sink xm2 is now 354/4 um in 59 fingers of 6 um and carries 262 uA, and its resistor xrs (w = 2 um, l = 5.35 um, about 1.07 kohm at tt) drops 0.28 V at tt, 0.30 V at ss_cold and 0.255 V at ff_hot. The wider fingers lower xm2's Vdsat at ff_hot from 0.24 to 0.17 V, and the resistor takes the headroom so freed, because a degenerated sink's noise current is close to 4kT / (1/gm + Rs) and a volt across the resistor buys twice what a volt of overdrive does. The bias leg follows the sink: xmbn and xmfn are one 6 um finger, and xrbn and xrfn are 59 times xrs (l = 387 um). The cascoded load xm5 is 12.5/1 um, half the former branch current, which halves its noise current and lifts the fold by about 24 mV. The drop is bounded at ff_hot, where xm2 keeps 73 mV beyond its Vdsat (linearity bench, extracted core).

The noise bench on the extracted core (`signoff sim signoff/ormex.toml noise --corner tt,ss_cold,ff_hot --samples 0`) then gives the fold group as 51.5, 40.6 and 64.4 e at tt, ss_cold and ff_hot, against 69.1, 56.0 and 84.2 e before. The group's budget of 40 e is not reached; doc/attempts/fold_noise.md gives the attempts and the reason.

## Reset bias against leakage

The feedback device Mf carries the detector's leakage in weak-inversion saturation. Its drain `in` is held by the CSA and its gate `vg` by the reset, so its source `csa` settles wherever Mf carries the leakage. With `vg` set by a replica alone, Vsd of Mf moves by about nUT per e-fold of current: from 0.1 to 5 nA at gain code 8 it ran 108 to 229 mV at ss_cold and 46 to 166 mV at ff_hot, which starved the fold cascode in the cold at 0.1 nA and left Mf out of saturation when hot. A CdZnTe pixel's leakage roughly halves every 7 to 8 C, so across 0 to 70 C it spans about two decades while the chip runs.

Two means were weighed. A wider reset-current code that the calibration picks from the rest level would hold Vsd only at the temperature of the calibration, and a pixel calibrated at 1 nA would drift back out of its window as the body warms or cools, so it was rejected. The reset instead has a slow loop. A lvt PMOS pair (xmqa, five 2/8 um fingers, against xmqb, four) compares `csa` with the replica's node `sc`, the 1 nA level above `vref`, and its NMOS mirror drives `vt`, the input of the existing `vg` buffer. The error is integrated on xcq (4 pF) from `vt` to the replica's `vrep`, so `vt` starts at the replica's level at power-up and the loop only trims it. The pair's ratio of 5 to 4 holds `csa` nUT ln 1.25 above `sc`. The figures below come from `make leakage` (Vsd) and operating points of the channel at 1 nA (tail and park level), schematic blocks with the extracted CSA core, gain code 8, reset code 3.

| Corner | Vsd of Mf at 0.1 / 1 / 5 nA (mV) | Vsd of Mpz at 0.1 / 5 nA (mV) | Loop tail (nA) | `pk` - `csa` (mV) |
|---|---|---|---|---|
| ss_cold | 171.0 / 171.7 / 172.3 | 163.6 / 142.9 | 0.21 | 5.3 |
| tt | 161.2 / 161.8 / 162.3 | 156.7 / 138.0 | 0.28 | 6.5 |
| ff_hot | 134.1 / 134.8 / 135.3 | 132.9 / 116.5 | 0.38 | 8.2 |

The held value sits between two bounds at the hot end. With `vg` forced so that Vsd was 114 mV at ff_hot and 5 nA, a 20 fC pulse came out 3.8 % below its height at 1 nA (a copy of the channel, gain code 12, peaking code 3), because Mpz leaves saturation during a large pulse at five times the current. Above about 135 mV the follower's source xm8 keeps less than 50 mV at gain code 0 and 20 fC at the ff 1.62 V 70 C crossing and 0.1 nA, where a hit 30 us after a 15 fC one still sits on its tail. A ratio of 3 to 2 held 178, 168 and 141 mV and left xm8 46.5 mV there; 5 to 4 holds 172, 162 and 135 mV, keeps 53.2 mV there and leaves the 20 fC pulse at 5 nA 0.4 % below its 1 nA height at ff_hot (drift bench). The held value at ss_cold keeps the fold cascode xm3 over 85 mV at 0.1 nA.

The loop costs two MIM capacitors (4 pF on `vt` and 2 pF from `vrep` to vss, about 3,000 um2 under metal 4), six small devices and a tail of irst / 10, under 0.4 nA. Its noise reaches `vg`, where Mpz cancels it as it cancels the replica's. Its crossover lies at 100 to 190 Hz with a phase margin of 97 to 102 degrees at 0.1 and 5 nA (stability bench, row reset_loop_pm, gain code 15), far below the pole of Cf and Mf at 0.1 nA (about 3 kHz at gain code 15), so a 20 fC hit at 0.1 nA moves `vg` by about 3 mV over the next 40 us, and the baseline 10 us after it moves by about 0.25 % at ff_hot and gain code 0, close to the 0.26 % that the channel gives with an ideal copy of `vrep` under the loop's capacitor. The capacitor from `vrep` to vss takes the pair's current during a pulse, which would otherwise land on the replica's 30 Mohm and move `vrep` and the park level with it. The park copy xmpk takes its gate from `vrep` at 1.25 times the replica's density, so `pk` sits where the loop holds `csa` at any leakage.

## Discriminator

The threshold sits a programmed step below the held rest level, and every figure below comes from the operating point of the channel with the discriminator (schematic blocks with the extracted CSA core, `op` at the three corners) unless another run is named.

**Trip point from a resistor.** Each input of the lvt PMOS pair has its own source, and 290 kohm joins the two sources. A sink current moved from the held side's source to the `out` side's moves the trip point by the current times the resistor, whatever the pair's transconductance, which moves with the corner and the pair's current. A unit of about 6 nA (5.5, 6.1 and 6.7 nA at ss_cold, tt and ff_hot) then makes the 2 mV (0.1 fC) step. Every unit is always on and only steered, so the pair's current does not change with the code. The price is a standing DAC current of 130 units (about 0.8 uA) on the two sources and a resistor of 310 um of res_high_po at 0.35 um.

**Sources and pair.** The sources' mismatch, times half the resistor, is an offset: at 0.85 uA a source, 1 % of mismatch is 1.2 mV. They are copies of the reference's own geometry (w=12, l=8, 96 um2, w/l 1.5), whose 0.11 V of saturation voltage still fits between `out` + Vsg and vdd at ff_hot and 0.1 nA (`out` at 1.48 V). The pair keeps 0.32 to 0.43 uA once the DAC has taken its share. The pair itself is 20/3 um (60 um2). Eight mismatch samples at tt placed the offset trim at codes 47 to 72 about a middle of 64 (threshold bench with `--equalise-only`), a spread of about 4 mV rms, so the offset trim has seven bits of 0.5 mV, -31.75 to +31.75 mV.

**Comparator stages.** A mirror load makes the first stage accurate, since at the trip point its output sits at the diode's level; the second stage's device (1/2 um) runs at the diode's density so that it trips there. Two lvt diodes of 0.42/1 um across the first stage's outputs keep the high-impedance output within about 0.3 V of the diode, so the stage leaves a large pulse within a microsecond. With those, the lowest code's trip point is 3.6, 3.5 and 3.7 mV at tt, ss_cold and ff_hot (a step of `out` against a held level, the block alone, trims at their middle codes), against the 2 mV hysteresis.

**Holder.** 3 Mohm into 9.8 pF makes 29 us, thirty peaking times: the held level's noise from .noise is 34 to 48 uV rms at 0.1 nA and 175 to 246 uV at 5 nA, where the leakage's own shot noise reaches `out` through Mpz and Ri at low frequency (holder bench). A longer time constant would cost a larger capacitor or resistor and a slower recovery after a leakage step, which takes about 240 to 265 us now (row leak_step_us). The gating timers are 13 nA on 140 fF (about 10 us after `hit` falls) and 13 nA on 1.3 pF (about 100 us); their inverters are 0.42/1 um so that a slowly moving input draws little from `vddd`.
