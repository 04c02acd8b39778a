import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools.ormex import channel, noise, pulse, spice, supply, wrdata

# ripple in series with each supply pin of the channel alone; the bench's codes, reference current
# and hit's load stay on the quiet rails, so only the pin under test moves
PINS = ("vdd", "vddi", "vddd")
BAND_HZ = (1e4, 1e6)

work = Path(channel.workdir())
code, peaking_code = channel.NOMINAL_GAIN_CODE, channel.NOMINAL_PEAKING_CODE
print(f"code = {code}")
print(f"peaking_code = {peaking_code}")

fixture = (ROOT / "benches" / "fixture.spice").read_text().splitlines()
pinned = [line.replace(" vdd vddi vddd 0 ormex_channel", " vdd_pin vddi_pin vddd_pin 0 ormex_channel") for line in fixture]
if pinned == fixture:
    raise RuntimeError("the fixture's channel instance was not found")

sweeps = []
for pin in PINS:
    sweeps += [f"alter @vrip_{other}[acmag] = {int(other == pin)}" for other in PINS]
    sweeps += ["alter @iq[acmag] = 0", "ac dec 10 1k 100meg", f"wrdata ac_{pin}.dat v(out)"]
sweeps += [f"alter @vrip_{pin}[acmag] = 0" for pin in PINS]
sweeps += ["alter @iq[acmag] = 1", "ac dec 10 1k 100meg", "wrdata ac_charge.dat v(out)"]

lines = [
    "ormex supply: ripple on each supply pin against a charge at in",
    *spice.header_lines(),
    f".include {ROOT / 'ip' / 'ormex_channel.spice'}",
    f".include {ROOT / 'benches' / 'detector.spice'}",
    f".param gcode={code} rcode={channel.default_reset_code()} pcode={peaking_code} inj_enable=0 "
    f"vinj_lo_v={channel.INJECTOR_HIGH_V}",
    *pinned,
    "vdd vdd 0 {vdd}",
    "vddi vddi 0 {vdd}",
    "vtp tps 0 0",
    *[f"vrip_{pin} {pin}_pin {pin} dc 0 ac 0" for pin in PINS],
    "iq 0 in dc 0 ac 0",
    ".control",
    "set num_threads=1",
    *sweeps,
    ".endc",
    ".end",
]
spice.run("\n".join(lines) + "\n", work, "supply")
f, (charge,) = wrdata.read_complex(work / "ac_charge.dat")

# gain and ENC at the same codes, for the noise that each pin may carry
t, (out,) = channel.hit_run(work, "supply_hit", code, [(2e-6, 1.0)], 14e-6, peaking_code=peaking_code)
gain = pulse.peak_height(t, out, 2e-6, 10e-6, base=1.5e-6).height / 1e-15
fn, density, _ = channel.noise_run(work, "supply_noise", code, peaking_code)
enc = noise.enc_electrons(noise.output_rms(fn, density), gain)
print(f"enc_e = {enc:.2f}")

for pin in PINS:
    fp, (ripple,) = wrdata.read_complex(work / f"ac_{pin}.dat")
    if not np.array_equal(fp, f):
        raise RuntimeError(f"the sweep of {pin} differs from the charge's")
    spots = {}
    for spot in supply.SPOTS_HZ:
        spots[spot] = supply.electrons_per_mv(f, ripple, charge, spot)
        print(f"{pin}_e_per_mv_{spot / 1e3:g}k = {spots[spot]:.4g}")
    spot, value = supply.worst(spots)
    print(f"{pin}_e_per_mv = {value:.4g}")

    # white noise on the pin that raises the ENC by 10 %, as an rms over the pulse band
    allowed = supply.allowed_density(f, ripple, enc, gain)
    print(f"{pin}_allowed_nv_rthz = {1e9 * allowed:.2f}")
    print(f"{pin}_allowed_uv_rms = {1e6 * allowed * np.sqrt(BAND_HZ[1] - BAND_HZ[0]):.2f}")
