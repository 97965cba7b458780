import math
import re
from pathlib import Path

import numpy as np
from scipy import optimize

from .measure import MeasureError

BANDS = 16


# DECK OUTPUTS

def read_values(log, names):
    """Figures that a deck echoed as "name = number"; a missing or garbled one raises."""
    log = Path(log)
    if not log.is_file():
        raise MeasureError(f"no log {log}")
    text = log.read_text()
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
        if not found:
            raise MeasureError(f"{log} has no figure {name}")
        try:
            value = float(found[-1])
        except ValueError:
            raise MeasureError(f"{log}: {name} = {found[-1]} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{log}: {name} is not finite")
        values[name] = value
    return values


# PUMP

def pump_tables(vctrl, up, down, vdd):
    """Up and down currents against vctrl as lists, checked for range, order and sign."""
    vctrl, up, down = (np.asarray(values, dtype=float) for values in (vctrl, up, down))
    if not (vctrl.shape == up.shape == down.shape) or len(vctrl) < 2:
        raise MeasureError("pump tables need matching columns of two points or more")
    if np.any(np.diff(vctrl) <= 0):
        raise MeasureError("pump vctrl must ascend")
    if vctrl[0] > 0.1 + 1e-6 or vctrl[-1] < vdd - 0.1 - 1e-6:
        raise MeasureError(f"pump sweep {vctrl[0]:.3f} to {vctrl[-1]:.3f} V does not reach 0.1 V and vdd - 0.1 V")
    middle = float(np.interp(vdd / 2, vctrl, up)), float(np.interp(vdd / 2, vctrl, down))
    if min(middle) <= 0:
        raise MeasureError(f"the pump gives {middle[0] * 1e6:.1f} uA up and {middle[1] * 1e6:.1f} uA down at vmid: "
                           "a current has the wrong sign or is missing")
    # Near the rails a pump current can fall through zero, which the model takes as none.
    return [float(value) for value in vctrl], [max(0.0, float(value)) for value in up], [max(0.0, float(value)) for value in down]


# DETECTOR

def detector_offset(charge_late, charge_early, error_late_s, error_early_s):
    """(gain in A, static offset in s) from the net charge a cycle at two phase errors.

    Each error is fb minus reference at the detector's pins, one with fb late and one
    with fb early. The charge is linear in the error near zero, so the loop settles where
    it crosses zero, and that error is the static offset. A gain that is not positive is
    a pump that corrects the wrong way.
    """
    if not error_late_s > error_early_s:
        raise MeasureError("the late error must lie above the early one")
    gain = (charge_late - charge_early) / (error_late_s - error_early_s)
    if not gain > 0:
        raise MeasureError(f"the pump's charge falls as fb lags ({gain * 1e6:.1f} uA): wrong sign")
    return gain, error_late_s - charge_late / gain


# FILTER

def filter_response(time, current, r_ohm, c1_f, c2_f):
    """vctrl and the inner node of R in series with C1, C2 across, charged from zero by a constant current."""
    time = np.asarray(time, dtype=float)
    total = c1_f + c2_f
    tau = r_ohm * c1_f * c2_f / total
    ramp = current * time / total
    settled = current * r_ohm * c1_f / total
    difference = settled * (1 - np.exp(-time / tau))
    return ramp + c1_f / total * difference, ramp - c2_f / total * difference


def filter_values(time, vctrl, zero, current):
    """R, C1 and C2 fitted to the filter's response to a constant current from an empty start."""
    time, vctrl, zero = (np.asarray(values, dtype=float) for values in (time, vctrl, zero))
    if not (time.shape == vctrl.shape == zero.shape) or len(time) < 10:
        raise MeasureError("the filter fit needs matching waves of ten points or more")
    if not current > 0:
        raise MeasureError("the filter's charging current must be positive")
    if not vctrl[-1] > zero[-1] > 0:
        raise MeasureError("the filter's waves do not show a charge through R into C1")
    slope = np.polyfit(time[len(time) // 2:], zero[len(time) // 2:], 1)[0]
    total = current / slope
    resistance = (vctrl[-1] - zero[-1]) / current
    guess = np.log([resistance, 0.95 * total, 0.05 * total])
    scale = max(np.max(np.abs(vctrl)), 1e-9)

    def residual(logs):
        r_ohm, c1_f, c2_f = np.exp(logs)
        model_vctrl, model_zero = filter_response(time, current, r_ohm, c1_f, c2_f)
        return np.concatenate([model_vctrl - vctrl, model_zero - zero]) / scale

    found = optimize.least_squares(residual, guess, xtol=1e-12, ftol=1e-12)
    r_ohm, c1_f, c2_f = (float(value) for value in np.exp(found.x))
    if np.sqrt(np.mean(found.fun ** 2)) > 0.01:
        raise MeasureError("the filter's waves do not fit R in series with C1, C2 across")
    return r_ohm, c1_f, c2_f


# START-UP

def settling_time(time, value, start, band=0.05):
    """Time from start until value stays within band (a share) of its final value."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    final = float(np.mean(value[-max(2, len(value) // 50):]))
    if final == 0:
        raise MeasureError("the final value is zero, so no settling")
    after = time >= start
    outside = np.nonzero(after & (np.abs(value / final - 1) > band))[0]
    if len(outside) and outside[-1] == len(time) - 1:
        raise MeasureError("the value is still moving at the end of the run")
    if not len(outside):
        return 0.0
    return float(time[outside[-1] + 1] - start)


# OSCILLATOR BANDS

def band_model(measured, vdd, low, high, degree=3):
    """Coefficients of every band's tuning curve from a few measured points.

    measured holds (band, vctrl, frequency) for at least two bands and three vctrl values.
    One over f squared is taken as linear in the bank code (a binary bank of equal
    unit capacitors) plus a quadratic in vctrl (the varactor). Each band's curve is then
    given as a polynomial in vctrl, lowest power first, over low to high.
    """
    rows = [(int(band), float(vctrl), float(frequency)) for band, vctrl, frequency in measured]
    if len({band for band, _, _ in rows}) < 2 or len({round(vctrl, 6) for _, vctrl, _ in rows}) < 3:
        raise MeasureError("the band model needs two bands and three vctrl values at least")
    if any(not (0 <= band < BANDS) or not frequency > 0 for band, _, frequency in rows):
        raise MeasureError("a band point has no valid code or frequency")
    matrix = np.array([[1.0, band, vctrl, vctrl ** 2] for band, vctrl, _ in rows])
    target = np.array([1.0 / frequency ** 2 for _, _, frequency in rows])
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if not solution[1] > 0:
        raise MeasureError("frequency does not fall as the band code rises")
    grid = np.linspace(low, high, 25)
    coefficients = []
    for band in range(BANDS):
        inverse = solution[0] + solution[1] * band + solution[2] * grid + solution[3] * grid ** 2
        if np.any(inverse <= 0):
            raise MeasureError(f"band {band} has no frequency over the vctrl window")
        coefficients.append([float(value) for value in np.polynomial.polynomial.polyfit(grid, inverse ** -0.5, degree)])
    return coefficients, solution


def band_frequency(coefficients, vctrl):
    return float(np.polynomial.polynomial.polyval(vctrl, coefficients))


def lock_point(coefficients, target, low, high):
    """(vctrl, gain in Hz/V) where a band's curve meets target inside low to high."""
    def offset(vctrl):
        return band_frequency(coefficients, vctrl) - target

    if offset(low) * offset(high) > 0:
        raise MeasureError(f"the band does not reach {target / 1e6:.2f} MHz between {low} and {high} V")
    vctrl = optimize.brentq(offset, low, high, xtol=1e-9)
    gain = float(np.polynomial.polynomial.polyval(vctrl, np.polynomial.polynomial.polyder(coefficients)))
    if not gain > 0:
        raise MeasureError(f"the band's gain at lock is {gain / 1e6:.1f} MHz/V")
    return float(vctrl), gain


def nearest_band(coefficients, target, vmid):
    """The band whose frequency at vmid is nearest target, as the band search chooses."""
    return min(range(len(coefficients)), key=lambda band: abs(band_frequency(coefficients[band], vmid) - target))
