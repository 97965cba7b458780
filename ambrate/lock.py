import math
from dataclasses import dataclass

import numpy as np

from . import measure, plan
from .measure import MeasureError

# vctrl carries the tank's ripple, so it is averaged over this window around each read
AVERAGE_S = 1e-9


# FILTER CHARGE

def _wave(time, vctrl, zero):
    time, vctrl, zero = (np.asarray(values, dtype=float) for values in (time, vctrl, zero))
    if time.ndim != 1 or not (time.shape == vctrl.shape == zero.shape):
        raise MeasureError("time, vctrl and the filter's inner node differ in shape")
    if len(time) < 2:
        raise MeasureError("the filter waves need two points at least")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vctrl)) and np.all(np.isfinite(zero))):
        raise MeasureError("a filter wave holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise through the filter waves")
    return time, vctrl, zero


def _capacitances(c1_f, c2_f):
    values = [float(c1_f), float(c2_f)]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasureError(f"C1 and C2 must be positive, not {values[0]:.4g} and {values[1]:.4g} F")
    return values


def filter_charge(time, vctrl, zero, at, c1_f, c2_f, window=AVERAGE_S):
    """Charge held by the filter at time at: C1 times the inner node plus C2 times vctrl,
    with vctrl averaged over window centred on at."""
    time, vctrl, zero = _wave(time, vctrl, zero)
    c1_f, c2_f = _capacitances(c1_f, c2_f)
    at = float(at)
    if not (math.isfinite(at) and window > 0):
        raise MeasureError("the read time and its window must be finite and positive")
    start, stop = at - window / 2, at + window / 2
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the read window {start:.4g} to {stop:.4g} s leaves the run, {time[0]:.4g} to {time[-1]:.4g} s")

    # The window's ends are interpolated, so the mean does not depend on where the samples fall
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, vctrl)
    mean = float(np.trapezoid(values, grid) / window)
    return c1_f * float(np.interp(at, time, zero)) + c2_f * mean


def correction_charge(time, vctrl, zero, feedback, period, c1_f, c2_f, window=AVERAGE_S):
    """Change of the filter's charge over the cycles, each read a quarter period ahead of the
    first and of the last fb edge, where the pump is off. Positive charges vctrl upward."""
    feedback = np.asarray(feedback, dtype=float)
    if feedback.ndim != 1 or len(feedback) < 2 or not np.all(np.isfinite(feedback)):
        raise MeasureError("the correction needs two finite fb edges at least")
    if np.any(np.diff(feedback) <= 0):
        raise MeasureError("fb edges must rise")
    if not (math.isfinite(period) and period > 0):
        raise MeasureError("the reference period must be positive")
    first = filter_charge(time, vctrl, zero, feedback[0] - period / 4, c1_f, c2_f, window)
    last = filter_charge(time, vctrl, zero, feedback[-1] - period / 4, c1_f, c2_f, window)
    return last - first


# COUNTS

def cycle_counts(oscillator, feedback):
    """Oscillator rising edges in each fb period, from one fb edge up to the next."""
    oscillator, feedback = np.asarray(oscillator, dtype=float), np.asarray(feedback, dtype=float)
    if oscillator.ndim != 1 or feedback.ndim != 1 or len(feedback) < 2 or len(oscillator) < 2:
        raise MeasureError("counts need two fb edges and two oscillator edges at least")
    if not (np.all(np.isfinite(oscillator)) and np.all(np.isfinite(feedback))):
        raise MeasureError("an edge time is not finite")
    if np.any(np.diff(oscillator) <= 0) or np.any(np.diff(feedback) <= 0):
        raise MeasureError("edge times must rise")
    if oscillator[0] > feedback[0] or oscillator[-1] < feedback[-1]:
        raise MeasureError("the oscillator's edges do not span the fb periods")
    return [measure.count_between(oscillator, start, stop) for start, stop in zip(feedback[:-1], feedback[1:])]


def every_count(counts, divide=plan.FEEDBACK_DIVIDE):
    """True when every fb period held exactly divide oscillator cycles."""
    counts = list(counts)
    if not counts:
        raise MeasureError("no fb periods were counted")
    for count in counts:
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)):
            raise MeasureError(f"a count of {count!r} is not a whole number")
    return all(count == divide for count in counts)


# LOCK

@dataclass
class Decision:
    settled: bool          # the settling run's lock rule
    offset_s: float
    spread_s: float
    counted: bool          # every fb period of the transistor cycles held the divide ratio
    ratio: float           # the correction over Icp times the summed error
    corrected: bool

    @property
    def locked(self):
        return self.settled and self.counted and self.corrected


def decide(errors, reference, feedback, counts, charge_c, icp_a, cycle_errors_s, detector_offset_s, c1_f):
    """The lock decision of the two-run form.

    The settling run's errors and edges go through measure.lock_figures, the transistor
    cycles' counts must all equal the divide ratio, and the filter's charge over the
    cycles must lie within the range of measure.correction_in_range. The pump's net
    charge is zero at the detector's static offset, so the cycles' errors count from it.
    """
    settled, offset, spread = measure.lock_figures(errors, reference=reference, feedback=feedback)
    counted = every_count(counts)
    values = [float(charge_c), float(detector_offset_s), float(c1_f)]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("the correction's charge, the detector's offset and C1 must be finite")
    if not c1_f > 0:
        raise MeasureError("C1 must be positive")
    relative = np.asarray(cycle_errors_s, dtype=float) - detector_offset_s
    change = charge_c / c1_f
    ratio = measure.correction_ratio(change, icp_a, relative, c1_f)
    corrected = measure.correction_in_range(change, icp_a, relative, c1_f)
    return Decision(bool(settled), offset, spread, counted, ratio, bool(corrected))
