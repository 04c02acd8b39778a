"""Checks of a sampled record: times and one value per time."""
import numpy as np


def checked(t, v, error, name="v", least=2):
    """t and v as float arrays; raises error (a ValueError class) on unequal lengths, a value that is not a
    number, nan or inf, or fewer than least strictly increasing times."""
    try:
        t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    except (TypeError, ValueError) as e:
        raise error(f"t or {name} is not numbers: {e}") from None
    if t.ndim != 1 or t.shape != v.shape:
        raise error(f"t and {name} differ in shape: {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise error(f"t or {name} holds nan or inf")
    if len(t) < least or not np.all(np.diff(t) > 0):
        raise error(f"t must hold at least {least} strictly increasing times")
    return t, v
