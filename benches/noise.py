import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools.ormex import channel, netlist, noise, pulse, spice, timing

SHARE_FLOOR_PCT = 1.0
MF = r"^xch\.xreset\.xmf\w*$"
MPZ = r"^xch\.xnet\.xmpz\w*$"
SPOT_HZ = 1e6


def device_card(cell, device):
    """Model and sizes of one device of a cell, read from the netlist under sign-off."""
    lines = Path(os.environ["SIGNOFF_NETLIST"]).read_text().splitlines()
    inside = False
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].lower() == device:
            return " ".join(words[5:])
    raise RuntimeError(f"no device {device} in cell {cell} of $SIGNOFF_NETLIST")


def shot_fractions(work, op):
    """Shot fraction of Mf's base device at its bias and of Mpz's first half at its own."""
    mf = device_card("ormex_reset", "xmf")
    mpz = device_card("ormex_shaper_net", "xmpz1")
    body = [
        f"Mf and Mpz at the channel's operating point, drain current noise at {SPOT_HZ:g} Hz",
        *spice.header_lines(),
        f"vg g 0 {op['vg']:.6f}",
        f"vs s 0 {op['csa']:.6f}",
        f"vb b 0 {op['vdd']:.6f}",
        f"vdmf dmf 0 {op['in']:.6f}",
        f"vdmpz dmpz 0 {op['x']:.6f}",
        f"xmf dmf g s b {mf}",
        f"xmpz dmpz g s b {mpz}",
        "* a 1 ohm transresistance turns each drain current into the .noise output",
        "hmf omf 0 vdmf 1",
        "hmpz ompz 0 vdmpz 1",
        "vnin nin 0 dc 0 ac 1",
        "rnin nin 0 1g",
        ".control",
        "set num_threads=1",
        "op",
        "let id_mf = i(vdmf)",
        "let id_mpz = i(vdmpz)",
        "print id_mf id_mpz",
    ]
    # each .noise makes a spectrum plot and an integrated one: noise1 and noise3 hold the spectra
    for device, plot in (("mf", "noise1"), ("mpz", "noise3")):
        body += [
            f"noise v(o{device}) vnin lin 2 {SPOT_HZ:g} {2 * SPOT_HZ:g}",
            f"let s_{device} = {plot}.onoise_spectrum[0]",
            f"print s_{device}",
        ]
    body += [".endc", ".end"]
    want = ["id_mf", "id_mpz", "s_mf", "s_mpz"]
    found = spice.run("\n".join(body) + "\n", work, "shot_units", expect=want).figures
    return {device: noise.shot_fraction(found[f"s_{device}"], found[f"id_{device}"]) for device in ("mf", "mpz")}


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
f, density, figures = channel.noise_run(work, "noise", code, peaking_code)
v_rms = noise.output_rms(f, density)
print(f"out_noise_uv = {1e6 * v_rms:.3f}")
print(f"enc_e = {noise.enc_electrons(v_rms, gain):.2f}")

# Mf and Mpz raised to a full 2qI (R12): the kit gives a weak-inversion pfet less than that, so the
# fraction is measured on Mf and Mpz alone at the channel's operating point and divided out
op = channel.op_values(work, "shot_op", code, {
    "in": "v(in)", "csa": "v(xch.csa)", "vg": "v(xch.vg)", "x": "v(xch.xnet.x)", "vdd": "v(vdd)"},
    peaking_code=peaking_code)
fraction = shot_fractions(work, op)
for device, value in fraction.items():
    print(f"shot_fraction_{device} = {value:.4f}")
total_full = noise.raised_total(v_rms, noise.white_parts(figures, MF).values(), fraction["mf"])
total_full = noise.raised_total(total_full, noise.white_parts(figures, MPZ).values(), fraction["mpz"])
print(f"enc_full_shot_e = {noise.enc_electrons(total_full, gain):.2f}")

# each device's share of the output noise power (R9), the largest first
# a drawn core's fingers are added up under their schematic devices
shares = netlist.merged_shares(noise.device_shares(figures), Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
                               (ROOT / "ip" / "ormex_csa.spice").read_text())
for device, share in sorted(shares.items(), key=lambda item: -item[1]):
    if share >= SHARE_FLOOR_PCT:
        label = device.removeprefix("xch.").replace(".", "_")
        print(f"share_pct_{label} = {share:.2f}")

# the budget's two groups: the fold sink and load, and every device outside the budget's own groups
grouped = noise.group_shares(shares)
enc_e = noise.enc_electrons(v_rms, gain)
for group, share in grouped.items():
    if group not in noise.BUDGET_GROUPS:
        print(f"group_e_{group.replace(' ', '_')} = {noise.group_enc(enc_e, share):.2f}")
print(f"fold_e = {noise.group_enc(enc_e, grouped['fold sink and load']):.2f}")
print(f"other_e = {noise.group_enc(enc_e, noise.outside_budget(grouped)):.2f}")
