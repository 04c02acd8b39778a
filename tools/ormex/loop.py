"""Loop gain from Tian's two-injection probe (ngspice has no .stb), and phase margin.

The bench cuts the loop net into drv (the driving side) and rcv (the side it
drives) and adds, with no other change:

    vprobe rcv drv dc 0 ac 1
    iprobe 0 drv dc 0 ac 0

and in .control, after the operating point:

    ac dec 20 1 10g
    wrdata loop_vrun.txt v(drv) i(vprobe)
    alter vprobe acmag=0
    alter iprobe acmag=1
    ac dec 20 1 10g
    wrdata loop_irun.txt v(drv) i(vprobe)

Run 1 (voltage injection) gives v1 = v(drv); run 2 (current injection into drv)
gives i2 = i(vprobe), the ngspice branch current that flows from rcv through
vprobe to drv. Seen from drv and rcv the rest of the circuit is a linear
two-port, and with this wiring

    X = i2 - v1,    T = X / (1 - X)

is exactly Middlebrook's double-injection loop gain, 1/(1+T) = 1/(1+Tv) + 1/(1+Ti),
and the loop gain itself where nothing flows back across the cut. Sign: a
negative-feedback loop has T(0) real and positive, |T| > 1 at low frequency.
"""
import numpy as np

from .wrdata import read_complex


class LoopError(ValueError):
    """The probe data cannot give a loop gain or a phase margin."""


def tian_loop_gain(v1, i2):
    """Complex T(f) from v(drv) of the voltage run and i(vprobe) of the current run."""
    v1, i2 = np.asarray(v1, dtype=complex), np.asarray(i2, dtype=complex)
    if v1.shape != i2.shape:
        raise LoopError(f"runs differ in length: {v1.shape} and {i2.shape}")
    if not (np.all(np.isfinite(v1)) and np.all(np.isfinite(i2))):
        raise LoopError("probe data hold nan or inf")
    x = i2 - v1
    if np.any(x == 1):
        raise LoopError("X = 1: infinite loop gain, the probe is not in a closed loop")
    return x / (1 - x)


def read_probe(vrun_path, irun_path):
    """(f, T) from the two wrdata files of the probe snippet above."""
    f1, (v1, _) = read_complex(vrun_path, 2)
    f2, (_, i2) = read_complex(irun_path, 2)
    if not np.array_equal(f1, f2):
        raise LoopError("the two probe runs have different frequencies")
    return f1, tian_loop_gain(v1, i2)


def phase_margin(f, T):
    """(pm_deg, f_cross_hz): 180 + phase(T) where |T| first falls through 1, folded into [-180, 180).

    The phase is unwrapped from the lowest frequency; magnitude and phase are
    interpolated linearly in log f between the two points around the crossing.
    """
    f, T = np.asarray(f, dtype=float), np.asarray(T, dtype=complex)
    if f.ndim != 1 or f.shape != T.shape or len(f) < 2:
        raise LoopError(f"f and T must be equal 1-D arrays of 2 or more points: {f.shape}, {T.shape}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(T))):
        raise LoopError("f or T holds nan or inf")
    if f[0] <= 0 or not np.all(np.diff(f) > 0):
        raise LoopError("f must be positive and strictly increasing")
    mag = np.abs(T)
    if mag[0] < 1:
        raise LoopError(f"|T| = {mag[0]:.3g} < 1 at the lowest frequency {f[0]:g} Hz")
    if abs(np.angle(T[0], deg=True)) > 90:
        raise LoopError(f"T at {f[0]:g} Hz has phase {np.angle(T[0], deg=True):.1f} deg: "
                        "not negative feedback, or the probe is wired the other way")
    below = np.flatnonzero(mag < 1)
    if len(below) == 0:
        raise LoopError(f"|T| never falls below 1 up to {f[-1]:g} Hz")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(T)))
    lf, lm = np.log10(f[k - 1:k + 1]), np.log10(mag[k - 1:k + 1])
    s = lm[0] / (lm[0] - lm[1])  # fraction of the step where log|T| = 0
    f_cross = 10 ** (lf[0] + s * (lf[1] - lf[0]))
    # a phase that climbed past +180 is the same phase as one that fell past -180: fold the margin
    margin = 180 + phase[k - 1] + s * (phase[k] - phase[k - 1])
    margin = (margin + 180) % 360 - 180
    return float(margin), float(f_cross)
