"""Model of the two-stage VGA, from the figures of its blocks.

x is half the control voltage (vctl / 2), frequencies are in Hz, gains are linear unless a name
ends in _db. Every function takes arrays over the control sweep where a parameter moves with gain.
"""

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN = 1.380649e-23

# threshold matching of the sg13_lv devices (mV um), as the kit's model cards give it
AVT_NMOS = 3.9
AVT_PMOS = 2.2


class ModelError(ValueError):
    """The block figures given can't make a model."""


def _array(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim > 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise ModelError(f"{name} must be finite and not empty")
    return array


def db(value):
    return 20 * np.log10(np.abs(value))


# control law

def control_ratio(x, k, a):
    """I_A / I_B of the control pair: (k + (1 + a x)^2) / (k + (1 - a x)^2)."""
    x = _array(x, "x")
    return (k + (1 + a * x) ** 2) / (k + (1 - a * x) ** 2)


def gain_law(x, k, a, a0=1.0):
    """Stage gain of square-law devices: A0 ((k + (1 + a x)^2) / (k + (1 - a x)^2))^(1/2)."""
    return a0 * np.sqrt(control_ratio(x, k, a))


def fit_control(vctl, current_a, current_b):
    """k and a of the control law from the pair's currents over the sweep (least squares in log ratio)."""
    vctl = _array(vctl, "vctl")
    current_a = _array(current_a, "current_a")
    current_b = _array(current_b, "current_b")
    if not len(vctl) == len(current_a) == len(current_b) or len(vctl) < 5:
        raise ModelError("the control sweep needs five points or more, with both currents at each")
    if np.any(current_a <= 0) or np.any(current_b <= 0):
        raise ModelError("control currents must be positive")
    x = vctl / 2
    measured = np.log(current_a / current_b)
    if np.polyfit(x, measured, 1)[0] <= 0:
        raise ModelError("I_A / I_B must rise with vctl; are the branches swapped?")

    def residual(parameters):
        return np.log(control_ratio(x, *parameters)) - measured

    # start at the plan's values; a x must stay below 1 over the sweep for the law to hold
    limit = 0.999 / np.max(np.abs(x))
    fit = least_squares(residual, [0.1, min(3.0, 0.9 * limit)], bounds=([0.0, 0.0], [10.0, limit]))
    if not fit.success:
        raise ModelError(f"the control law did not fit: {fit.message}")
    k, a = fit.x
    return float(k), float(a), float(np.max(np.abs(fit.fun)))


def effective_k(ratio, a, x):
    """The k that gives the control ratio measured at x with slope a."""
    plus, minus = (1 + a * x) ** 2, (1 - a * x) ** 2
    if ratio <= 1:
        raise ModelError("the ratio at the top of the control range must exceed 1")
    return float((plus - ratio * minus) / (ratio - 1))


# stage at low frequency, from its operating point

def fold_split(gm_cascode, gmb_cascode, gds_cascode, gds_fold, gds_input, load_resistance):
    """Share of the input pair's signal current that the common-gate device passes to the output."""
    conductance = (gm_cascode + gmb_cascode + gds_cascode) / (1 + gds_cascode * load_resistance)
    return conductance / (conductance + gds_fold + gds_input)


def transconductance(gm_input, split):
    """Short-circuit transconductance of the stage at low frequency."""
    return gm_input * split


# frequency responses

def coupling_response(frequency, divider, corner):
    """Coupling network: divider (jf/fc) / (1 + jf/fc)."""
    ratio = 1j * np.asarray(frequency, dtype=float) / corner
    return divider * ratio / (1 + ratio)


def fit_coupling(frequency, response):
    """divider and corner of a coupling response: 1/H = (1/d)(1 + fc/(jf)) is linear in 1/d and fc/d."""
    f = _array(frequency, "frequency")
    inverse = 1 / np.asarray(response, dtype=complex)
    design = np.concatenate([np.column_stack([np.ones_like(f), np.zeros_like(f)]),
                             np.column_stack([np.zeros_like(f), -1 / f])])
    target = np.concatenate([inverse.real, inverse.imag])
    (inverse_divider, corner_over_divider), *_ = np.linalg.lstsq(design, target, rcond=None)
    if inverse_divider <= 0 or corner_over_divider <= 0:
        raise ModelError("the coupling response is not a high-pass")
    return float(1 / inverse_divider), float(corner_over_divider / inverse_divider)


def load_impedance(frequency, resistance, zero_time, pole_frequency, pole_q):
    """Output impedance: R (1 + jw tz) / (1 + jf/(Q f0) - (f/f0)^2), the active inductor's zero and the output poles.

    The zero is given by its time constant tz = 1/(2 pi fz), which is 0 where no zero lies within the fit.
    """
    f = np.asarray(frequency, dtype=float)
    return resistance * (1 + 2j * np.pi * f * zero_time) / (1 + 1j * f / (pole_q * pole_frequency) - (f / pole_frequency) ** 2)


def fit_load(frequency, impedance, resistance):
    """Zero time constant, pole frequency and Q of the output impedance, with R given (Levy's linear fit).

    Where the best zero lies in the right half-plane, the data show none within the fit, and the
    poles are fitted again without it (time constant 0).
    """
    f = _array(frequency, "frequency")
    z = np.asarray(impedance, dtype=complex)
    w = 2 * np.pi * f
    # Z (1 + b1 s + b2 s^2) = R (1 + c1 s) with s = jw, solved for b1, b2, c1
    s = 1j * w
    columns = np.column_stack([z * s, z * s ** 2, -resistance * s])
    target = resistance - z
    design = np.concatenate([columns.real, columns.imag])
    rhs = np.concatenate([target.real, target.imag])
    # each equation weighted by 1/|Z| so that every frequency counts alike
    weight = np.concatenate([1 / np.abs(z), 1 / np.abs(z)])
    (b1, b2, c1), *_ = np.linalg.lstsq(design * weight[:, None], rhs * weight, rcond=None)
    if c1 <= 0:
        (b1, b2), *_ = np.linalg.lstsq(design[:, :2] * weight[:, None], rhs * weight, rcond=None)
        c1 = 0.0
    if b2 <= 0 or b1 <= 0:
        raise ModelError("the output impedance does not fit two poles and at most one zero")
    pole = 1 / (2 * np.pi * np.sqrt(b2))
    q = np.sqrt(b2) / b1
    return float(c1), float(pole), float(q)


def fold_response(frequency, pole):
    """The fold node's pole on the transconductance."""
    return 1 / (1 + 1j * np.asarray(frequency, dtype=float) / pole)


def fit_fold_pole(frequency, transconductance_response, low_frequency):
    """Fold pole from Gm(f) with its low-frequency value given: G0/Gm - 1 = jf/fp."""
    f = _array(frequency, "frequency")
    excess = low_frequency / np.asarray(transconductance_response, dtype=complex) - 1
    inverse = np.sum(f * excess.imag) / np.sum(f * f)
    if inverse <= 0:
        raise ModelError("the transconductance shows no pole")
    return float(1 / inverse)


def stage_gain(frequency, gm_input, split, fold_pole, resistance, zero_time, pole_frequency, pole_q):
    """Gain of one stage: gm_in s / (1 + jf/fp) times its output impedance."""
    return (transconductance(gm_input, split) * fold_response(frequency, fold_pole)
            * load_impedance(frequency, resistance, zero_time, pole_frequency, pole_q))


def vga_gain(coupling_in, stage, coupling_next):
    """Two identical stages in cascade, each loaded by the next input, as the VGA is."""
    return coupling_in * stage * coupling_next * stage


# figures over the control sweep

def agreement_db(model_db, transistor_db):
    """Largest gap between the model and the transistors over the sweep."""
    model_db = _array(model_db, "model_db")
    transistor_db = _array(transistor_db, "transistor_db")
    if model_db.shape != transistor_db.shape:
        raise ModelError("the model and the transistors must share the sweep")
    return float(np.max(np.abs(model_db - transistor_db)))


# offset and noise

def pair_offset_sigma(avt, width, length):
    """Threshold mismatch (V) of a pair of devices of width and length each (um): AVT / sqrt(W L)."""
    return avt * 1e-3 / np.sqrt(width * length)


def stage_offset_sigma(gm_input, split, terms):
    """Input-referred offset sigma of a stage; terms are (gm, sigma) of each matched pair.

    A pair at the fold node is referred through the input pair's gm, a pair at the output through
    gm_in times the split.
    """
    total = 0.0
    for gm, sigma, at_output in terms:
        reference = gm_input * split if at_output else gm_input
        total += (gm / reference * sigma) ** 2
    return float(np.sqrt(total))


def output_offset_sigma(stage_sigma, stage_dc_gain):
    """The first stage is AC-coupled, so the output offset is the last stage's input offset times its gain."""
    return stage_sigma * abs(stage_dc_gain)


def input_noise(stage_noise, stage, coupling_next):
    """VGA input noise from one stage's input noise: the second stage adds its own, divided by the first's gain to it."""
    return np.asarray(stage_noise) * np.sqrt(1 + 1 / np.abs(coupling_next * stage) ** 2)
