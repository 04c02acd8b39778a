# Noise terms after 'Estimation and optimisation of the noise in a CMOS charge preamplifier'
# (in French), sections 2 and 3, reweighted for a CR-RC shaper (n = 1) at its peaking time.

import math

import numpy as np

from tools.ormex.noise import K_B, Q_E, ktc_electrons

E = math.e

# long-channel constants of the induced gate noise: delta and |c| after van der Ziel
GATE_DELTA = 4 / 3
GATE_CORRELATION = 0.395

# name: (unit, lowest value allowed, zero allowed)
PARAMETERS = {
    "temperature": ("K", 0, False),
    "peaking_time": ("s", 0, False),
    "c_detector": ("F", 0, False),
    "c_gs": ("F", 0, False),
    "c_gd": ("F", 0, True),
    "c_feedback": ("F", 0, False),
    "c_other": ("F", 0, True),
    "gm": ("S", 0, False),
    "gamma": ("", 0, False),
    "flicker": ("V2 Hz^(a-1)", 0, True),
    "flicker_exponent": ("", 0, False),
    "leakage": ("A", 0, True),
    "feedback_current": ("A", 0, False),
    "feedback_fraction": ("", 0, False),
    "pz_current": ("A", 0, False),
    "pz_fraction": ("", 0, False),
    "c_differentiator": ("F", 0, False),
    "r_differentiator": ("ohm", 0, False),
    "r_integrator": ("ohm", 0, False),
    "fold_white": ("A2/Hz", 0, True),
    "fold_flicker": ("A2 Hz^(a-1)", 0, True),
    "fold_flicker_exponent": ("", 0, False),
    "shaper_gain": ("", 0, False),
    "shaper_amp_power": ("V2", 0, True),
    "parallel_index": ("", 0, False),
}

# spectra on one frequency grid: the CSA's open-loop gain (csa over in, complex) and the
# input-referred noise of each group of devices inside the CSA's loop
SPECTRA = {
    "spectrum_frequencies": "Hz",
    "open_loop_real": "",
    "open_loop_imag": "",
    "vbn_line_density": "V2/Hz",
    "level_shift_density": "V2/Hz",
}
DENSITIES = ("vbn_line_density", "level_shift_density")

GAIN_PARAMETERS = {
    "c_feedback": ("F", 0, False),
    "c_total": ("F", 0, False),
    "open_loop_gain": ("", 0, False),
    "shaper_gain": ("", 0, False),
    "peaking_time": ("s", 0, False),
    "rise_time": ("s", 0, True),
    "collection_time": ("s", 0, True),
}

# the shaper's response must end within this share of its peak for its noise indices
SETTLED = 0.05

# the kit's white noise in weak inversion can reach 2qI and the linear region twice that
FRACTION_MAX = 2.0

TERMS = ("thermal", "induced_gate", "correlation", "flicker", "feedback", "detector",
         "fold", "pz", "rd", "ri", "vbn_line", "level_shift", "shaper_amp")


class ModelError(ValueError):
    """A parameter is missing or not physical."""


def checked(parameters, rules):
    values = {}
    for name, (unit, lowest, zero_allowed) in rules.items():
        if name not in parameters or parameters[name] is None:
            raise ModelError(f"parameter {name} ({unit or 'ratio'}) is missing")
        value = parameters[name]
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
            raise ModelError(f"parameter {name} = {value!r} is not a number")
        value = float(value)
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} = {value} is not finite")
        if value < lowest or (value == lowest and not zero_allowed):
            bound = "at least" if zero_allowed else "above"
            raise ModelError(f"parameter {name} = {value:g} {unit} is not physical: it must be {bound} {lowest}")
        values[name] = value
    for name in ("feedback_fraction", "pz_fraction"):
        if name in values and values[name] > FRACTION_MAX:
            raise ModelError(f"parameter {name} = {values[name]:g} is not physical: at most {FRACTION_MAX} of 2qI")
    for name in ("flicker_exponent", "fold_flicker_exponent"):
        if name in values and values[name] >= 2:
            raise ModelError(f"parameter {name} = {values[name]:g} is not physical: a 1/f^a slope needs a below 2")
    return values


def checked_spectra(parameters):
    spectra = {}
    for name, unit in SPECTRA.items():
        if name not in parameters or parameters[name] is None:
            raise ModelError(f"spectrum {name} ({unit or 'ratio'}) is missing")
        try:
            values = np.asarray(parameters[name], dtype=float)
        except (TypeError, ValueError):
            raise ModelError(f"spectrum {name} is not a list of numbers") from None
        if values.ndim != 1 or len(values) < 2:
            raise ModelError(f"spectrum {name} is not a list of two or more numbers")
        if not np.all(np.isfinite(values)):
            raise ModelError(f"spectrum {name} holds a value that is not finite")
        spectra[name] = values
    frequencies = spectra["spectrum_frequencies"]
    if any(len(values) != len(frequencies) for values in spectra.values()):
        raise ModelError("the spectra are not all on the frequency grid: "
                         + ", ".join(f"{name} {len(values)}" for name, values in spectra.items()))
    if frequencies[0] <= 0 or not np.all(np.diff(frequencies) > 0):
        raise ModelError("spectrum_frequencies must be positive and rise")
    for name in DENSITIES:
        if np.any(spectra[name] < 0):
            raise ModelError(f"spectrum {name} holds a negative noise density")
    return spectra


# CR-RC weights of the three kinds of noise at peaking time tau, in C^2
# white series voltage S_v:  e^2/8 S_v C^2 / tau
# 1/f series voltage K/f^a:  e^2 K C^2 (2 pi tau)^(a-1) G((3-a)/2) G((1+a)/2) / 2, e^2/2 K C^2 at a = 1
# white parallel current S_i: e^2/8 S_i tau

def series_white(density, capacitance, tau):
    return E * E / 8 * density * capacitance ** 2 / tau


def series_flicker(coefficient, exponent, capacitance, tau):
    shape = (2 * math.pi * tau) ** (exponent - 1) * math.gamma((3 - exponent) / 2) * math.gamma((1 + exponent) / 2) / 2
    return E * E * coefficient * capacitance ** 2 * shape


def parallel_white(density, tau):
    return E * E / 8 * density * tau


def spectral(frequencies, charge_density, tau):
    """Any charge density S_q(f) at the input, in C^2/Hz: the integral of S_q w^2 e^2 tau^2 / (1 + w^2 tau^2)^2.

    The grid is logarithmic, so the integrand is taken over ln f.
    """
    w = 2 * math.pi * frequencies
    integrand = charge_density * w * w * E * E * tau * tau / (1 + (w * tau) ** 2) ** 2 * frequencies
    return float(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(np.log(frequencies))))


def noise_indices(t, response, t_hit, tau):
    """The shaper's measured weights for white parallel and white series noise, each over CR-RC's at tau.

    response is the output after a short charge at t_hit, less its level before. At unit peak it is h(t),
    and the weights are 1/2 of the integrals of h^2 and of (dh/dt)^2, which for CR-RC are e^2 tau / 8
    and e^2 / (8 tau).
    """
    t, response = np.asarray(t, dtype=float), np.asarray(response, dtype=float)
    if t.ndim != 1 or t.shape != response.shape or not np.all(np.isfinite(response)) or not np.all(np.diff(t) > 0):
        raise ModelError("the shaper's response needs rising times and finite values of equal length")
    after = t >= t_hit
    if after.sum() < 50:
        raise ModelError("the shaper's response has fewer than 50 points after the hit")
    t, h = t[after] - t_hit, response[after]
    peak = h[np.argmax(np.abs(h))]
    if peak == 0:
        raise ModelError("the shaper's response has no pulse")
    h = h / peak
    # a tail of 5 % decaying over a few tau adds under 0.5 % to the parallel weight
    if abs(h[-1]) > SETTLED:
        raise ModelError(f"the shaper's response ends at {100 * abs(h[-1]):.1f} % of its peak, not settled")
    slope = np.gradient(h, t)
    parallel = 0.5 * float(np.sum(0.5 * (h[1:] ** 2 + h[:-1] ** 2) * np.diff(t)))
    series = 0.5 * float(np.sum(0.5 * (slope[1:] ** 2 + slope[:-1] ** 2) * np.diff(t)))
    return parallel / (E * E * tau / 8), series / (E * E / (8 * tau))


def electrons(charge_squared):
    return math.sqrt(charge_squared) / Q_E


def total_capacitance(p):
    """C_f + C_det + C_in of the reference's equation (9), with the input's other loads."""
    return p["c_feedback"] + p["c_detector"] + p["c_gs"] + p["c_gd"] + p["c_other"]


def thermal(p):
    """Channel thermal noise, section 2-1 equation (1): 4 k T gamma / gm at the gate."""
    kt = K_B * p["temperature"]
    return series_white(4 * kt * p["gamma"] / p["gm"], total_capacitance(p), p["peaking_time"])


def induced_gate(p):
    """Induced gate current, section 2-1 equation (2): 4 k T delta (w Cgs)^2 / (5 gm).

    The reference writes it with W L Cox = 3/2 Cgs.
    """
    kt = K_B * p["temperature"]
    return series_white(4 * kt * GATE_DELTA / 5 / p["gm"], p["c_gs"], p["peaking_time"])


def correlation(p):
    """Cross term of channel and gate noise, section 2-2 equation (11).

    2 |c| sqrt(8/3 * 16/15) k T Cgs C_T w^2 / gm, which is (8/9) k T W L Cox C_T w^2 / gm with
    W L Cox = 3/2 Cgs. The reference prints C_T squared there and in equation (20), which does not
    balance in units, so C_T is taken once.
    """
    kt = K_B * p["temperature"]
    cross = 2 * GATE_CORRELATION * math.sqrt(8 / 3 * 4 * GATE_DELTA / 5) * kt / p["gm"]
    return series_white(cross, math.sqrt(p["c_gs"] * total_capacitance(p)), p["peaking_time"])


def flicker(p):
    """1/f noise of the input device, section 2-2 equation (13), as K / f^a at the gate.

    The kit's cards give a slope a below 1, so a is a parameter.
    """
    return series_flicker(p["flicker"], p["flicker_exponent"], total_capacitance(p), p["peaking_time"])


def feedback(p, fraction=None):
    """Feedback device, section 2-2 equation (5) with Mf in place of R_f: a share of 2 q I_f."""
    fraction = p["feedback_fraction"] if fraction is None else fraction
    return p["parallel_index"] * parallel_white(fraction * 2 * Q_E * p["feedback_current"], p["peaking_time"])


def detector(p):
    """Detector shot noise 2 q I_0, section 2-2 equation (4)."""
    return p["parallel_index"] * parallel_white(2 * Q_E * p["leakage"], p["peaking_time"])


def ratio(p):
    return p["c_differentiator"] / p["c_feedback"]


def fold(p):
    """Fold sinks: their current noise at the fold is the input device's, over gm^2."""
    gm2 = p["gm"] ** 2
    capacitance = total_capacitance(p)
    return (series_white(p["fold_white"] / gm2, capacitance, p["peaking_time"])
            + series_flicker(p["fold_flicker"] / gm2, p["fold_flicker_exponent"], capacitance, p["peaking_time"]))


def pz(p, fraction=None):
    """Mpz at the differentiator's node: its current reaches the input divided by N = Cd / Cf."""
    fraction = p["pz_fraction"] if fraction is None else fraction
    return p["parallel_index"] * parallel_white(fraction * 2 * Q_E * p["pz_current"], p["peaking_time"]) / ratio(p) ** 2


def rd(p):
    """Differentiator resistor: its 4 k T Rd in series with Cd acts as that voltage at csa,
    which is a series noise on C_f alone."""
    kt = K_B * p["temperature"]
    return series_white(4 * kt * p["r_differentiator"], p["c_feedback"], p["peaking_time"])


def ri(p):
    """Integrator resistor at the amplifier's input.

    Its current skips the differentiator's pole, so its weight is e^2/4 tau rather than e^2/8 tau.
    """
    kt = K_B * p["temperature"]
    return 2 * parallel_white(4 * kt / p["r_integrator"], p["peaking_time"]) / ratio(p) ** 2


def loop_share(p, s):
    """|T / (1 + T)|^2 of the CSA's loop, T = -A beta, beta = C_f / C_T.

    A series noise inside the loop reaches csa as C_T / C_f times it only while the loop gain is high.
    A is inverting, so a negative A is negative feedback.
    """
    loop = -(s["open_loop_real"] + 1j * s["open_loop_imag"]) * p["c_feedback"] / total_capacitance(p)
    return np.abs(loop / (1 + loop)) ** 2


def inside_loop(p, s, density):
    """A group inside the CSA's loop, as its input-referred noise density on C_T, through the loop's share."""
    capacitance = total_capacitance(p)
    return spectral(s["spectrum_frequencies"], s[density] * capacitance ** 2 * loop_share(p, s), p["peaking_time"])


def vbn_line(p, s):
    """The sink's bias line: its filter and leg move the sink's gate, and the sink's current reaches the fold."""
    return inside_loop(p, s, "vbn_line_density")


def level_shift(p, s):
    """The level shift and follower between core and csa: a voltage inside the loop, and current into core."""
    return inside_loop(p, s, "level_shift_density")


def shaper_amp(p):
    """The shaper amplifier's noise power at out, over the peak per charge g_s / C_f."""
    return p["shaper_amp_power"] * (p["c_feedback"] / p["shaper_gain"]) ** 2


def terms(parameters, full_shot=False):
    """{term: ENC in electrons}. full_shot raises Mf and Mpz to all of 2qI."""
    p = checked(parameters, PARAMETERS)
    s = checked_spectra(parameters)
    fraction = 1.0 if full_shot else None
    squares = {
        "thermal": thermal(p),
        "induced_gate": induced_gate(p),
        "correlation": correlation(p),
        "flicker": flicker(p),
        "feedback": feedback(p, fraction),
        "detector": detector(p),
        "fold": fold(p),
        "pz": pz(p, fraction),
        "rd": rd(p),
        "ri": ri(p),
        "vbn_line": vbn_line(p, s),
        "level_shift": level_shift(p, s),
        "shaper_amp": shaper_amp(p),
    }
    return {name: electrons(value) for name, value in squares.items()}


def total(term_values):
    """Quadrature sum, section 3 equation (21)."""
    return math.sqrt(sum(value * value for value in term_values.values()))


def enc(parameters, full_shot=False):
    return total(terms(parameters, full_shot))


def fraction_at(leakages, fractions, leakage):
    """A fraction of 2qI at a leakage, linear in ln(leakage) between the measured points."""
    leakages, fractions = np.asarray(leakages, dtype=float), np.asarray(fractions, dtype=float)
    if leakages.ndim != 1 or leakages.shape != fractions.shape or len(leakages) < 2:
        raise ModelError("the fraction table needs two or more leakages, each with a fraction")
    if not (np.all(np.isfinite(leakages)) and np.all(np.isfinite(fractions))):
        raise ModelError("the fraction table holds a value that is not finite")
    if leakages[0] <= 0 or not np.all(np.diff(leakages) > 0):
        raise ModelError("the fraction table's leakages must be positive and rise")
    if np.any(fractions <= 0) or np.any(fractions > FRACTION_MAX):
        raise ModelError(f"the fraction table holds a fraction outside 0 to {FRACTION_MAX} of 2qI")
    if not leakages[0] * (1 - 1e-9) <= leakage <= leakages[-1] * (1 + 1e-9):
        raise ModelError(f"leakage {leakage:g} A lies outside the measured {leakages[0]:g} to {leakages[-1]:g} A")
    return float(np.interp(math.log(leakage), np.log(leakages), fractions))


def feedback_ktc(c_feedback, temperature):
    """ENC_Rf of section 3 equation (22): (C_f / q) sqrt(k T / C_f), the kT/C of the feedback capacitor."""
    return ktc_electrons(c_feedback, temperature)


# gain

def folded_cascode_gain(gm, gds, gm_sink, gds_sink, r_source, gm_cascode, gds_cascode, gds_load,
                        gm_load_cascode, gds_load_cascode):
    """Open-loop gain gm R_out of the folded cascode, from the operating point of its devices.

    The fold sink is degenerated by r_source, and both cascodes multiply what lies below them.
    """
    for name, value in locals().items():
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"{name} = {value} is not physical: it must be above 0")
    r_sink = (1 + gm_sink * r_source) / gds_sink + r_source
    r_fold = 1 / (gds + 1 / r_sink)
    r_down = r_fold * (1 + gm_cascode / gds_cascode) + 1 / gds_cascode
    r_up = (1 + gm_load_cascode / gds_load_cascode) / gds_load + 1 / gds_load_cascode
    return gm * r_down * r_up / (r_down + r_up)


def rise_time(c_out, c_total, gm, c_feedback):
    """CSA rise time, from the denominator of section 2-2 equation (7): C_out C_T / (gm C_f)."""
    return c_out * c_total / (gm * c_feedback)


def loop_factor(p):
    """Closed-loop CSA step over Q / C_f with a finite open-loop gain A, beta = C_f / C_T."""
    beta = p["c_feedback"] / p["c_total"]
    return 1 / (1 + 1 / (p["open_loop_gain"] * beta))


def ballistic_deficit(p, points=4001):
    """Loss of the CR-RC peak to the CSA's rise time and the charge's collection time.

    The ideal response (t / tau) e^(1 - t / tau) is convolved with a one-pole rise and a flat
    collection of unit area, and the peak is compared with 1.
    """
    tau, rise, collection = p["peaking_time"], p["rise_time"], p["collection_time"]
    span = 8 * tau + 10 * rise + collection
    t = np.linspace(0.0, span, points)
    step = t[1] - t[0]
    response = (t / tau) * np.exp(1 - t / tau)
    if rise > 0:
        kernel = np.exp(-t / rise)
        response = np.convolve(response, kernel / kernel.sum())[:points]
    if collection > 0:
        width = max(1, int(round(collection / step)))
        response = np.convolve(response, np.full(width, 1.0 / width))[:points]
    return float(1 - response.max())


def gain(parameters):
    """Charge gain in V/C: the shaper's peak per volt at csa, over C_f, with loop and ballistic losses."""
    p = checked(parameters, GAIN_PARAMETERS)
    return p["shaper_gain"] / p["c_feedback"] * loop_factor(p) * (1 - ballistic_deficit(p))


def gain_error_pct(parameters, target):
    if not (math.isfinite(target) and target > 0):
        raise ModelError(f"target gain {target} is not positive")
    return 100 * (gain(parameters) / target - 1)
