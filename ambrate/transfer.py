import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal

from .measure import MeasureError
from .plan import FEEDBACK_DIVIDE, REFERENCE_HZ


@dataclass
class LoopGain:
    icp_a: float
    kvco_hz_per_v: float
    r_ohm: float
    c1_f: float
    c2_f: float
    divide: float = FEEDBACK_DIVIDE
    delay_s: float = 0.5 / REFERENCE_HZ     # the detector's half-period delay

    def __post_init__(self):
        for name in ("icp_a", "kvco_hz_per_v", "r_ohm", "c1_f", "divide"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise MeasureError(f"{name} must be a positive number, not {value!r}")
        for name in ("c2_f", "delay_s"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise MeasureError(f"{name} must be zero or positive, not {value!r}")


def open_loop(loop, frequencies):
    """Loop gain at each frequency in Hz: Icp Kvco Z(s) / (N s), with the detector's delay."""
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    impedance = (1 + s * loop.r_ohm * loop.c1_f) / (s * (loop.c1_f + loop.c2_f + s * loop.r_ohm * loop.c1_f * loop.c2_f))
    return loop.icp_a * loop.kvco_hz_per_v * impedance / (loop.divide * s) * np.exp(-s * loop.delay_s)


def closed_loop(loop, frequencies):
    """Reference phase to output phase over N."""
    gain = open_loop(loop, frequencies)
    return gain / (1 + gain)


def _grid(loop):
    natural = math.sqrt(loop.icp_a * loop.kvco_hz_per_v / (loop.divide * (loop.c1_f + loop.c2_f))) / (2 * math.pi)
    return np.logspace(math.log10(natural) - 3, math.log10(natural) + 3, 6001)


def _magnitude_db(loop, frequency):
    return float(20 * np.log10(np.abs(closed_loop(loop, [frequency])[0])))


def peaking_db(loop):
    """Highest closed-loop gain above 0 dB, or 0 for a loop with no peak."""
    grid = _grid(loop)
    magnitude = 20 * np.log10(np.abs(closed_loop(loop, grid)))
    index = int(np.argmax(magnitude))
    if 0 < index < len(grid) - 1:
        best = optimize.minimize_scalar(lambda log_f: -_magnitude_db(loop, 10 ** log_f),
                                        bounds=(math.log10(grid[index - 1]), math.log10(grid[index + 1])), method="bounded")
        return max(0.0, -float(best.fun))
    return max(0.0, float(magnitude[index]))


def bandwidth_hz(loop):
    """Frequency where the closed-loop gain last falls through -3 dB."""
    grid = _grid(loop)
    magnitude = 20 * np.log10(np.abs(closed_loop(loop, grid)))
    above = np.nonzero(magnitude > -3.0103)[0]
    if len(above) == 0 or above[-1] == len(grid) - 1:
        raise MeasureError("the closed loop has no -3 dB point inside the search range")
    low, high = grid[above[-1]], grid[above[-1] + 1]
    return float(optimize.brentq(lambda f: _magnitude_db(loop, f) + 3.0103, low, high, xtol=1e-6 * low))


def unity_gain_hz(loop):
    grid = _grid(loop)
    magnitude = np.abs(open_loop(loop, grid))
    above = np.nonzero(magnitude > 1)[0]
    if len(above) == 0 or above[-1] == len(grid) - 1:
        raise MeasureError("the loop gain does not cross 1 inside the search range")
    low, high = grid[above[-1]], grid[above[-1] + 1]
    return float(optimize.brentq(lambda f: abs(open_loop(loop, [f])[0]) - 1, low, high, xtol=1e-6 * low))


def phase_margin_deg(loop):
    gain = open_loop(loop, [unity_gain_hz(loop)])[0]
    return float(180 + np.degrees(np.angle(gain)) - (360 if np.angle(gain) > 0 else 0))


def step_errors(loop, times, step_s):
    """Phase error (fb minus reference) after fb steps step_s behind at time 0.

    The error follows 1 / (1 + G). The detector's delay is taken by a Pade
    approximant of order 4, which holds to well past the loop's bandwidth.
    """
    times = np.asarray(times, dtype=float)
    if len(times) < 2 or np.any(np.diff(times) <= 0) or times[0] < 0:
        raise MeasureError("step times must rise from zero or later")
    gain = loop.icp_a * loop.kvco_hz_per_v / loop.divide
    zero = loop.r_ohm * loop.c1_f
    total = loop.c1_f + loop.c2_f
    pole = loop.r_ohm * loop.c1_f * loop.c2_f / total
    if loop.delay_s > 0:
        delay_num, delay_den = _pade(loop.delay_s, 4)
    else:
        delay_num, delay_den = np.array([1.0]), np.array([1.0])
    # 1 / (1 + G) = s^2 C (1 + s tp) Pd / (s^2 C (1 + s tp) Pd + K (1 + s tz) Pn)
    plant = np.polymul([total * pole, total, 0, 0], delay_den)
    feedback = np.polymul([gain * zero, gain], delay_num)
    denominator = np.polyadd(plant, feedback)
    _, response = signal.step(signal.lti(plant, denominator), T=times)
    return step_s * response


def _pade(delay, order):
    numerator, denominator = [], []
    for k in range(order + 1):
        c = math.factorial(2 * order - k) * math.factorial(order) / (
            math.factorial(2 * order) * math.factorial(k) * math.factorial(order - k))
        numerator.append(c * (-delay) ** k)
        denominator.append(c * delay ** k)
    return np.array(numerator[::-1]), np.array(denominator[::-1])


def agreement_pct(model, reference, last=50):
    """rms of model minus reference over rms of reference, each less its own mean over the last cycles."""
    model, reference = np.asarray(model, dtype=float), np.asarray(reference, dtype=float)
    if model.shape != reference.shape or len(model) <= last:
        raise MeasureError(f"agreement needs two error lists of equal length above {last}, not {len(model)} and {len(reference)}")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(reference))):
        raise MeasureError("an error list holds a value that is not finite")
    model = model - np.mean(model[-last:])
    reference = reference - np.mean(reference[-last:])
    scale = math.sqrt(np.mean(reference ** 2))
    if scale == 0:
        raise MeasureError("the reference response is flat, so agreement has no scale")
    return 100 * math.sqrt(np.mean((model - reference) ** 2)) / scale
