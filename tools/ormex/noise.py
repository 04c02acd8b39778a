import re

import numpy as np

Q_E = 1.602176634e-19   # C, elementary charge
K_B = 1.380649e-23      # J/K, Boltzmann constant


class NoiseError(ValueError):
    """The spectrum or the gain cannot give a noise figure."""


def output_rms(f, density):
    """rms = sqrt(integral of density^2 df), trapezoidal in f (density in V/rtHz)."""
    f, d = np.asarray(f, dtype=float), np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != d.shape or len(f) < 2:
        raise NoiseError(f"f and density must be equal 1-D arrays of 2 or more points: {f.shape}, {d.shape}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(d))):
        raise NoiseError("f or density holds nan or inf")
    if f[0] <= 0 or not np.all(np.diff(f) > 0):
        raise NoiseError("f must be positive and strictly increasing")
    if np.any(d < 0):
        raise NoiseError("a spectral density cannot be negative")
    power = d * d
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(f))))


def enc_electrons(v_rms, gain_v_per_c):
    """Equivalent noise charge in electrons: v_rms / (gain * q). 20 mV/fC is 2e13 V/C."""
    if not (np.isfinite(v_rms) and v_rms >= 0):
        raise NoiseError(f"v_rms must be a finite non-negative voltage, not {v_rms}")
    if not (np.isfinite(gain_v_per_c) and gain_v_per_c > 0):
        raise NoiseError(f"gain must be positive in V/C, not {gain_v_per_c}")
    return float(v_rms / (gain_v_per_c * Q_E))


def ktc_electrons(c_farad, t_kelvin):
    """rms charge of kT/C noise on a capacitor, in electrons: sqrt(k T C) / q."""
    if c_farad <= 0 or t_kelvin <= 0:
        raise NoiseError(f"capacitance and temperature must be positive: {c_farad}, {t_kelvin}")
    return float(np.sqrt(K_B * t_kelvin * c_farad) / Q_E)


def shot_density(i_amp):
    """Shot-noise current density sqrt(2 q I) in A/rtHz."""
    if not (np.isfinite(i_amp) and i_amp >= 0):
        raise NoiseError(f"current must be finite and non-negative, not {i_amp}")
    return float(np.sqrt(2 * Q_E * i_amp))


# sub-source names ngspice adds after a device in a .noise summary; a device's own total has none
MOS_PARTS = {"id", "1overf", "igs", "igd", "igb", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}
RES_PARTS = ("rbody", "rhead")


def device_path(name, prefix="onoise_total"):
    """Device path of one noise figure or vector, or None for a part, a half's split or a total.

    ngspice 45 names a BSIM4 device's total PREFIX.m.PATH.MODEL (its parts add .id, .1overf, ...),
    a kit resistor's two halves PREFIX_r.PATH.rbody and .rhead, a diode PREFIX_d.PATH.NAME and a
    plain top-level resistor PREFIX_rNAME. PREFIX is onoise_total in a `print all` summary and
    onoise in a spectrum plot.
    """
    if name.startswith(f"{prefix}.m."):
        parts = name[len(f"{prefix}.m."):].split(".")
        if len(parts) < 2 or parts[-1] in MOS_PARTS:
            return None
        return ".".join(parts[:-1])
    if name.startswith(f"{prefix}_r."):
        path, _, half = name[len(f"{prefix}_r."):].rpartition(".")
        return path if half in RES_PARTS and path else None
    if name.startswith(f"{prefix}_d."):
        device = name[len(f"{prefix}_d."):]
        return None if "_" in device.rpartition(".")[2] else device
    if name.startswith(f"{prefix}_r") and name != f"{prefix}_r" and not name.endswith(("_1overf", "_thermal")):
        return name[len(f"{prefix}_"):]
    return None


def device_shares(summary):
    """Each device's share of the output noise power, in %, from the `print all` lines of a .noise summary.

    Parts are left out, a resistor's halves are added (device_path), and each share is
    (device rms / total rms)^2. Returns {PATH: pct}.
    """
    total = summary.get("onoise_total")
    if total is None or not np.isfinite(total) or total <= 0:
        raise NoiseError("no positive onoise_total in the noise summary")
    power = {}
    for name, value in summary.items():
        device = device_path(name)
        if device is None:
            continue
        if not np.isfinite(value) or value < 0:
            raise NoiseError(f"{name} = {value} is not a noise figure")
        power[device] = power.get(device, 0.0) + value * value
    if not power:
        raise NoiseError("the noise summary names no device")
    return {device: 100.0 * p / (total * total) for device, p in power.items()}


def white_parts(summary, pattern):
    """{device path: rms} of the white (.id) part of every MOS whose path matches the regex pattern.

    The part is ngspice 45's onoise_total.m.PATH.MODEL.id of a `print all` noise summary.
    """
    found = {}
    for name, value in summary.items():
        if not (name.startswith("onoise_total.m.") and name.endswith(".id")):
            continue
        path = name[len("onoise_total.m."):-len(".id")].rpartition(".")[0]
        if path and re.search(pattern, path):
            if not np.isfinite(value) or value < 0:
                raise NoiseError(f"{name} = {value} is not a noise figure")
            found[path] = float(value)
    if not found:
        raise NoiseError(f"the noise summary has no white part of a device matching {pattern!r}")
    return found


def shot_fraction(density, current):
    """Share of full shot noise that a device makes: density^2 / (2 q |I|), density in A/rtHz."""
    if not (np.isfinite(density) and density > 0):
        raise NoiseError(f"density must be a positive current density, not {density}")
    if not (np.isfinite(current) and current != 0):
        raise NoiseError(f"current must be finite and non-zero, not {current}")
    return float(density * density / (2 * Q_E * abs(current)))


def raised_total(total, white, fraction):
    """Output rms with the white parts raised from `fraction` of 2qI to all of it.

    total: the output rms; white: rms of each raised device's white part; fraction: what the
    simulator gave those devices, as measured by shot_fraction.
    """
    if not (np.isfinite(total) and total > 0):
        raise NoiseError(f"total must be a positive rms, not {total}")
    if not (np.isfinite(fraction) and 0 < fraction <= 1.5):
        raise NoiseError(f"fraction of 2qI must lie in (0, 1.5], not {fraction}")
    white = [float(w) for w in white]
    if not white or not all(np.isfinite(w) and 0 <= w <= total for w in white):
        raise NoiseError(f"white parts must be rms figures no larger than the total: {white}")
    extra = sum(w * w for w in white) * (1 / fraction - 1)
    return float(np.sqrt(total * total + extra))


# devices of the channel by noise group; what no pattern takes is OTHER_GROUP
GROUPS = {
    "input device": r"xch\.xcsa\.xm1",
    "detector shot": r"xdet\..*",
    "feedback device Mf": r"xch\.xreset\.xmf\d*",
    "fold sink and load": r"xch\.xcsa\.(xm2|xrs|xm5)",
    "pole-zero device Mpz": r"xch\.xnet\.xmpz\d*",
    "Rd": r"xch\.xnet\.xrd\d*",
    "Ri": r"xch\.xnet\.xri\d*",
    "vbn bias line": r"xch\.xbias\.(xrfbn\d*|xcfbn\d*|xmbn|xrbn|xmpn\d+)",
    "level shift and follower": r"xch\.xcsa\.(xm7|xm8|xm9|xm10|xm11|xm12|xm13|xrsh\d+)",
    "shaper amplifier": r"xch\.xamp\..*",
}
OTHER_GROUP = "other devices"

# the noise budget names these groups; the budget's "other" is every device outside them, the
# bias lines, level shift and shaper amplifier included, whether or not the model carries them
BUDGET_GROUPS = ("input device", "detector shot", "feedback device Mf", "fold sink and load", "pole-zero device Mpz",
                 "Rd", "Ri")


def outside_budget(grouped):
    """% of the output noise power outside BUDGET_GROUPS, from group_shares()."""
    missing = [name for name in BUDGET_GROUPS if name not in grouped]
    if missing:
        raise NoiseError(f"no share for {missing}")
    return max(0.0, 100.0 - sum(grouped[name] for name in BUDGET_GROUPS))


def group_shares(shares, groups=GROUPS):
    """{group: % of output noise power} of {device path: %}; OTHER_GROUP takes what is left of 100 %.

    Devices under the printing floor are missing from shares, so OTHER_GROUP is taken as the
    remainder rather than as its own sum.
    """
    if not shares:
        raise NoiseError("no device shares")
    total = 0.0
    grouped = dict.fromkeys(list(groups) + [OTHER_GROUP], 0.0)
    for device, share in shares.items():
        if not (np.isfinite(share) and 0 <= share <= 100.5):
            raise NoiseError(f"{device}: share {share} is not a percentage")
        total += share
        group = next((name for name, pattern in groups.items() if re.fullmatch(pattern, device)), None)
        if group is not None:
            grouped[group] += share
    if total > 100.5:
        raise NoiseError(f"the shares add up to {total:.2f} %, above 100 %")
    grouped[OTHER_GROUP] = max(0.0, 100.0 - sum(share for name, share in grouped.items() if name != OTHER_GROUP))
    return grouped


def group_enc(enc, share_pct):
    """ENC in electrons of a group that makes share_pct of the output noise power of a total enc."""
    if not (np.isfinite(enc) and enc > 0):
        raise NoiseError(f"enc must be positive, not {enc}")
    if not (np.isfinite(share_pct) and 0 <= share_pct <= 100.5):
        raise NoiseError(f"share {share_pct} is not a percentage")
    return float(enc * np.sqrt(share_pct / 100.0))
