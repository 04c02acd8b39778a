import numpy as np

from .noise import Q_E

SPOTS_HZ = (1e4, 1e5, 1e6)


class SupplyError(ValueError):
    """The responses cannot give a supply figure."""


def _check(f, *responses):
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or len(f) < 2 or f[0] <= 0 or not np.all(np.diff(f) > 0) or not np.all(np.isfinite(f)):
        raise SupplyError("f must hold two or more positive, rising, finite frequencies")
    arrays = []
    for response in responses:
        response = np.asarray(response, dtype=complex)
        if response.shape != f.shape or not np.all(np.isfinite(response)):
            raise SupplyError(f"a response of shape {response.shape} does not match f of shape {f.shape}")
        arrays.append(response)
    return f, arrays


def electrons_per_mv(f, ripple, current, at):
    """Charge at `in`, in electrons, that gives the output of 1 mV of ripple at frequency `at`.

    ripple is the output per volt on the pin, current the output per ampere of an AC current into
    `in`. A charge Q sin(2 pi f t) is a current 2 pi f Q, so 1 V of ripple equals a charge of
    |ripple| / (2 pi f |current|). `at` must be one of the sweep's own frequencies, to within 1e-6.
    """
    f, (ripple, current) = _check(f, ripple, current)
    index = int(np.argmin(np.abs(f / at - 1)))
    if abs(f[index] / at - 1) > 1e-6:
        raise SupplyError(f"{at:g} Hz is not a frequency of the sweep")
    if abs(current[index]) == 0:
        raise SupplyError(f"no response to a current at {at:g} Hz")
    coulomb_per_volt = abs(ripple[index]) / (2 * np.pi * f[index] * abs(current[index]))
    return float(coulomb_per_volt * 1e-3 / Q_E)


def worst(figures):
    """(key, value) of the largest of {key: electrons per mV}."""
    if not figures:
        raise SupplyError("no figures")
    for key, value in figures.items():
        if not (np.isfinite(value) and value >= 0):
            raise SupplyError(f"{key}: {value} is not a charge per mV")
    key = max(figures, key=figures.get)
    return key, figures[key]


def allowed_density(f, ripple, enc_e, gain_v_per_c, rise=0.10):
    """White noise density on a pin, V/rtHz, that raises an ENC of enc_e by the fraction `rise`.

    The pin's noise adds in quadrature, so it may make enc_e sqrt((1 + rise)^2 - 1) on its own;
    its output rms is the density times the root of the integral of |ripple|^2 over the sweep.
    """
    f, (ripple,) = _check(f, ripple)
    if not (np.isfinite(enc_e) and enc_e > 0 and np.isfinite(gain_v_per_c) and gain_v_per_c > 0):
        raise SupplyError(f"enc {enc_e} e and gain {gain_v_per_c} V/C must be positive")
    if not 0 < rise < 1:
        raise SupplyError(f"rise {rise} must lie between 0 and 1")
    power = np.abs(ripple) ** 2
    band = float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(f))))
    if band == 0:
        raise SupplyError("the pin does not reach the output")
    share = enc_e * np.sqrt((1 + rise) ** 2 - 1)
    return float(share * Q_E * gain_v_per_c / band)
