import numpy as np

from .noise import K_B, Q_E


class HeadroomError(ValueError):
    """The signal or the saturation voltages cannot give a margin."""


def _checked(v, vdsat):
    v = np.asarray(v, dtype=float)
    if v.ndim != 1 or len(v) == 0 or not np.all(np.isfinite(v)):
        raise HeadroomError("the signal must be a non-empty 1-D array of finite values")
    vdsat = [float(x) for x in vdsat]
    if not vdsat or not all(np.isfinite(x) and x > 0 for x in vdsat):
        raise HeadroomError(f"saturation voltages must be positive magnitudes: {vdsat}")
    return v, sum(vdsat)


def upper_margin(v, rail, vdsat):
    """rail - the stacked saturation voltages above the node - the highest v; negative when a device left saturation."""
    v, stack = _checked(v, vdsat)
    return float(rail - stack - v.max())


def lower_margin(v, rail, vdsat):
    """the lowest v - the stacked saturation voltages below the node - rail."""
    v, stack = _checked(v, vdsat)
    return float(v.min() - stack - rail)


def saturation_margin(drain, source, vdsat, polarity):
    """Least Vds - Vdsat over the samples: Vds for an NMOS ("n"), Vsd for a PMOS ("p").

    drain and source are waveforms of equal length or one of them a constant rail; vdsat is
    the device's positive saturation voltage. Negative once the device has left saturation.
    """
    if polarity not in ("n", "p"):
        raise HeadroomError(f"polarity must be 'n' or 'p', not {polarity!r}")
    vdsat = float(vdsat)
    if not (np.isfinite(vdsat) and vdsat > 0):
        raise HeadroomError(f"saturation voltage must be a positive magnitude: {vdsat}")
    ends = []
    for name, v in (("drain", drain), ("source", source)):
        v = np.asarray(v, dtype=float)
        if v.ndim > 1 or v.size == 0 or not np.all(np.isfinite(v)):
            raise HeadroomError(f"the {name} must be a finite value or a non-empty 1-D array of them")
        ends.append(v)
    drain, source = ends
    if drain.ndim == 1 and source.ndim == 1 and drain.shape != source.shape:
        raise HeadroomError(f"drain and source differ in length: {drain.shape} and {source.shape}")
    vds = drain - source if polarity == "n" else source - drain
    return float(np.min(vds) - vdsat)


def least(margins):
    """(key, margin) of the smallest margin in {key: margin}."""
    if not margins:
        raise HeadroomError("no margins to pick the least from")
    bad = [key for key, value in margins.items() if not np.isfinite(value)]
    if bad:
        raise HeadroomError(f"margin is not a finite number for {bad}")
    key = min(margins, key=margins.get)
    return key, margins[key]


def thermal_voltage(temp_c):
    """kT/q in V at a temperature in C; a weak-inversion device is saturated from about 3 kT/q."""
    try:
        kelvin = float(temp_c) + 273.15
    except (TypeError, ValueError):
        raise HeadroomError(f"temperature {temp_c!r} is not a number") from None
    if not (np.isfinite(kelvin) and kelvin > 0):
        raise HeadroomError(f"temperature {temp_c!r} C is not above absolute zero")
    return K_B * kelvin / Q_E
