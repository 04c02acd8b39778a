# Measurement tools

Python 3.11 with numpy; ngspice 45 on the path for `spice`. Import as `from tools.ormex import pulse`
from the project root. Every function raises a `...Error` (a `ValueError` or `RuntimeError`) with
the reason when its input cannot give the figure; none returns 0 or nan in place of a figure.

Tests: `python3 -m pytest -q tests` from the project root (`python3 -m` puts the root on the path).

| Module | Function | Returns |
|---|---|---|
| wrdata | `read_real(path, n_vectors=1)` | `(x, [y1, ...])` of a tran, dc or noise file |
| wrdata | `read_complex(path, n_vectors=1)` | `(f, [z1, ...])` of an ac file, complex arrays |
| wrdata | `read_table(path)` | all numeric rows as a 2-D array |
| pulse | `baseline(t, v, t0, t1)` | mean of v over t0..t1 (3 samples or more) |
| pulse | `peak_height(t, v, t_hit, window, polarity=-1, base=None)` | `Pulse(height, peaking_time)`; height positive, extreme refined by a parabola; baseline over `base` (window/4) before the hit |
| pulse | `baseline_shift(t, v, t_hit, t_after, full_scale, span=None)` | baseline after minus before, % of full scale; signed |
| linearity | `inl_pct(charges, peaks)` | max \|peak - fitted line\| / fitted peak at the largest charge x 100 |
| linearity | `worst(values, key)` | `(code, value)` of `{code: value}` with the largest `key(value)` |
| linearity | `tracking_pct(reference, measured)` | `(charge, error)` of the charge shared by two `{charge: peak}` sweeps with the largest \|measured / reference - 1\| x 100, signed |
| noise | `output_rms(f, density)` | sqrt of the trapezoidal integral of density^2 over f |
| noise | `enc_electrons(v_rms, gain_v_per_c)` | v_rms / (gain q); 20 mV/fC is 2e13 V/C |
| noise | `ktc_electrons(c_farad, t_kelvin)` | sqrt(k T C) / q |
| noise | `shot_density(i_amp)` | sqrt(2 q I) in A/rtHz |
| noise | `device_shares(summary)` | `{device path: % of output noise power}` from a .noise summary's `print all` figures |
| noise | `white_parts(summary, pattern)` | `{device path: rms}` of the white (.id) part of each MOS whose path matches the regex |
| noise | `shot_fraction(density, current)` | density^2 / (2 q \|I\|): the share of full shot noise that a device makes |
| noise | `raised_total(total, white, fraction)` | output rms with the white parts raised from `fraction` of 2qI to all of it |
| noise | `group_shares(shares, groups=GROUPS)` | `{group: %}` of device shares by the regexes of GROUPS; `other devices` takes what is left of 100 % |
| noise | `outside_budget(grouped)` | % of the output noise power outside the noise budget's seven groups (BUDGET_GROUPS) |
| noise | `group_enc(enc, share_pct)` | ENC of a group that makes share_pct of the output noise power: enc sqrt(share / 100) |
| headroom | `upper_margin(v, rail, vdsat)` | rail - sum(vdsat) - max(v), V; negative once a device left saturation |
| headroom | `lower_margin(v, rail, vdsat)` | min(v) - sum(vdsat) - rail, V |
| headroom | `saturation_margin(drain, source, vdsat, polarity)` | least Vds - Vdsat over the samples (Vsd for `"p"`), V; either end may be a constant rail |
| headroom | `least(margins)` | `(key, margin)` of the smallest of `{key: margin}` |
| headroom | `thermal_voltage(temp_c)` | kT/q in V at a temperature in C |
| timing | `settle_time(t, v, reference, tolerance, start, stop)` | time after `start` from which v stays within the band up to `stop`; None if it never does |
| timing | `decay_time(t, v, t_step, stop)` | time for a step's excess to fall to 1/e of its peak (tau_f) |
| channel | `deck`, `hit_run`, `op_values`, `response`, `gain_at`, `run_calibration` | channel decks on the sign-off header: hits from the detector model, gain, reset and peaking codes, the calibration (`Calibration(peaking_code, peaking_us, code, gain_mv_fc, error_pct)`) |
| channel | `noise_run(workdir, name, gain_code, peaking_code)` | `(f, density, figures)` of the channel's .noise at `out`, 1 Hz to 100 MHz, with the `print all` summary in figures |
| channel | `response(..., previous=None)` | with `previous = (peaking_code, gain_code)` the run starts there, writes the new codes at `WRITE_TIME` and fires the hit `WRITE_DELAY` (10 us, the datasheet's write delay) later |
| channel | `write_sources(gain_code, peaking_code, writes)`, `fixture_lines(...)` | the fixture with PWL gain and peaking bits; `writes` holds `(time, peaking_code, gain_code)`, every bit moving at once with a 2 ns edge; `deck(..., writes=...)` and `hit_run(..., writes=...)` take them |
| writes | `schedule(start_code, codes, probed, spacing, delay, hold)` | `(writes, probes)`: writes of codes in turn, a hit `delay` after each probed `(old, new)` step |
| writes | `error_pct(height, reference)` | signed error of a pulse height against its reference, % |
| writes | `worst(errors)` | `(key, error)` of the largest magnitude, sign kept |
| writes | `excursion(t, v, t_write, t_end, span)` | signed largest departure after a write from the mean over `span` before it |
| channel | `default_reset_code()` | the reset code that `signoff sim --at rcode=N` sets (`$SIGNOFF_RCODE`), else the nominal 3 |
| channel | `leakage_value(text)`, `default_leakage()` | a leakage in A from a number with an optional f, p, n or u, 0.01 to 100 nA; the one that `$SIGNOFF_ILEAK` sets, else 1 nA. `deck`, `hit_run`, `op_values`, `noise_run`, `response` and `run_calibration` take `leakage=` in A |
| supply | `electrons_per_mv(f, ripple, current, at)` | charge at `in`, e, equal to 1 mV of ripple at `at` (a sweep point): \|ripple\| / (2 pi f \|current\|), ripple the output per volt on a pin, current the output per ampere into `in` |
| supply | `worst(figures)` | `(key, value)` of the largest charge per mV |
| supply | `allowed_density(f, ripple, enc_e, gain_v_per_c, rise=0.1)` | white noise on a pin, V/rtHz, that raises the ENC by `rise` |
| netlist | `find_mos(text, cell, model, gate, drain, source)` | name of a MOS of `cell` with that model and gate between those nets, either way round; a drawn core's first finger |
| netlist | `finger_owners(text, schematic, cell)` | `{device: schematic device}` for every MOS and kit resistor, by model and terminals; `"unmatched"` for dummies and segments |
| loop | `tian_loop_gain(v1, i2)` | complex T(f); T(0) > 0 and \|T\| > 1 for negative feedback |
| loop | `read_probe(vrun_path, irun_path)` | `(f, T)` from the two probe files below |
| loop | `phase_margin(f, T)` | `(pm_deg, f_cross_hz)`: 180 + phase(T) at the first \|T\| = 1 |
| spice | `run(deck_text, workdir, name, expect=(), cwd=None)` | `Run(figures, log)`: figures printed as `name = number`; ngspice runs in `cwd` (default `workdir`) |
| spice | `header_lines()` | `.include` lines for `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` |
| calibrate | `pick_code(measure, target=20.0, codes=range(16))` | `(code, gain, error_pct)` nearest the target; `CalibrationError` at an end code or a rising gain |
| calibrate | `pick_peaking_code(measure, window=(0.8, 1.25), codes=range(4))` | the peaking code, of all four, nearest 1.0 us in ratio; `CalibrationError` when that code is outside the window or the law does not rise |
| calibrate | `window_margin_pct(value, window=(0.8, 1.25))` | how far inside the window value lies, % of the nearer end; negative outside |
| ctrl | `read_summary(text)` | `BenchSummary(checks, failures, unknown_outputs, groups)` of the configuration logic's testbench; `CtrlBenchError` when the summary is missing, garbled, repeated or not the sum of its groups, or a timeout was printed |
| flow | `worst_slack(text, check)` | slack in ns from OpenSTA's `worst slack max` (`check="max"`, setup) or `min` (hold) line; `FlowReportError` when absent, repeated, garbled or INF |
| flow | `route_violations(log_text, report_text)` | the detailed router's last `Number of violations`, or the DRC report's entry count if larger; the report is required (empty when clean) |
| flow | `worst_of(slacks)` | `(corner, slack)` with the least slack of `{corner: slack}` |

## wrdata layouts (ngspice 45)

| Vectors | Default | `set wr_singlescale` |
|---|---|---|
| n real (tran, dc, noise) | `x y1 x y2 ...` | `x y1 y2 ...` |
| n complex (ac) | `x re1 im1 x re2 im2 ...` | `x re1 im1 re2 im2 ...` |

In an ac plot every vector is complex, `i(vsource)` too. The scale is written as its real part.
`set wr_vecnames` adds a first row of names, which the reader skips. Because `x y1 x y2` and
`x re1 im1` cannot be told apart by their numbers alone, the caller says which it reads and how
many vectors. An ngspice source current `i(vname)` flows into the source's + node.

## Loop probe for a stability bench

Cut the loop net into `drv` (the side that drives) and `rcv` (the side driven); for the CSA, the
`csa` pin of the `ormex_csa` instance is `drv` and the rest of the `csa` net (feedback, shaper)
is `rcv`. Add, and change nothing else:

    vprobe rcv drv dc 0 ac 1
    iprobe 0 drv dc 0 ac 0

and in `.control`:

    ac dec 20 1 10g
    wrdata loop_vrun.txt v(drv) i(vprobe)
    alter vprobe acmag=0
    alter iprobe acmag=1
    ac dec 20 1 10g
    wrdata loop_irun.txt v(drv) i(vprobe)

then `f, T = read_probe("loop_vrun.txt", "loop_irun.txt")` and `phase_margin(f, T)`. With
`X = i2 - v1` (i(vprobe) of the current run, v(drv) of the voltage run), `T = X / (1 - X)`; this is
Middlebrook's double-injection loop gain, `1/(1+T) = 1/(1+Tv) + 1/(1+Ti)`, exact for a loop that
carries nothing back across the cut. Files of 9 digits give T to about 1e-5 where |T| > 0.01.
A reversed `vprobe` or an `iprobe` into `rcv` is caught (|T| < 1 or a negative T at the lowest
frequency); a reversed `iprobe` keeps T(0) right and is not always caught: keep the snippet exact.
