"""Noise bench: calibrate, then the gain and peaking time from a 1 fC hit, the output noise from .noise, ENC and each device's share."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.ormex import channel, noise, pulse, spice, timing, wrdata

SHARE_FLOOR_PCT = 1.0

work = channel.workdir()
cal = channel.run_calibration(work)
code, peaking_code = cal.code, cal.peaking_code
print(f"code = {code}")
print(f"peaking_code = {peaking_code}")

# gain, peaking time and the feedback time constant from one small hit
t, (out, csa) = channel.hit_run(work, "small", code, [(2e-6, 1.0)], 14e-6, nodes=("v(out)", "v(xch.csa)"),
                                peaking_code=peaking_code)
height, peaking = pulse.peak_height(t, out, 2e-6, 10e-6, base=1.5e-6)
gain = height / 1e-15
print(f"gain_mv_fc = {1e3 * height:.4f}")
print(f"peaking_us = {1e6 * (peaking - channel.HIT_EDGE - channel.HIT_WIDTH / 2):.4f}")
print(f"tau_f_us = {1e6 * timing.decay_time(t, csa, 2e-6, 12e-6):.4f}")

# output noise with the detector's shot noise
body = [
    "* a dummy input for .noise, which wants one; its output noise is not used",
    "vnin nin 0 dc 0 ac 1",
    "rnin nin 0 1g",
    ".control",
    "set num_threads=1",
    "noise v(out) vnin dec 20 1 100meg 1",
    "setplot noise1",
    "wrdata onoise.dat onoise_spectrum",
    "setplot noise2",
    "print all",
    ".endc",
]
figures = spice.run(channel.deck("ormex noise", body, code, peaking_code=peaking_code), work, "noise").figures
f, (density,) = wrdata.read_real(Path(work) / "onoise.dat")
v_rms = noise.output_rms(f, density)
print(f"out_noise_uv = {1e6 * v_rms:.3f}")
print(f"enc_e = {noise.enc_electrons(v_rms, gain):.2f}")

# each device's share of the output noise power (R9), the largest first
shares = noise.device_shares(figures)
for device, share in sorted(shares.items(), key=lambda item: -item[1]):
    if share >= SHARE_FLOOR_PCT:
        label = device.removeprefix("xch.").replace(".", "_")
        print(f"share_pct_{label} = {share:.2f}")
