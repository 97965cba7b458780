import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# WAVEFORMS

def read_wrdata(path, names=None, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    scale is the name of the first column: time for a transient, v-sweep or i-sweep for a dc sweep.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    header = lines[0].split()
    if not header or header[0].lower() != scale:
        raise MeasureError(f"{path} has no vector names in its first line, or its scale is not {scale}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path} line {number}: {len(words)} values for {len(header)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    for wanted in names or []:
        if wanted.lower() not in columns:
            raise MeasureError(f"{path} has no vector {wanted}")
    return columns


def _checked(time, value):
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value differ in shape")
    if len(time) < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, value


# EDGES

def crossings(time, value, level, edge="rise"):
    """Times at which the waveform crosses level, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    time, value = _checked(time, value)
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise MeasureError("fewer than two edges, so no period")
    return np.diff(edges)


def frequency(edges):
    """Mean frequency over whole periods between the first and last edge."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise MeasureError("fewer than two edges, so no frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def count_between(edges, start, stop):
    edges = np.asarray(edges, dtype=float)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def clock_frequency(time, value, level, expected_hz, tolerance=0.01, period_tolerance=0.1):
    """Mean frequency of a clock that must run at expected_hz, from its rising or its falling edges.

    Whichever edge gives more whole periods is used. The mean must lie within tolerance
    of expected_hz and every period within period_tolerance of its period, so a clock at
    another rate, a missing edge or a runt fails.
    """
    if expected_hz <= 0 or not 0 < tolerance <= period_tolerance < 0.5:
        raise MeasureError("the expected frequency and the tolerances must be positive")
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    edges = rises if len(rises) >= len(falls) else falls
    if len(edges) < 2:
        raise MeasureError(f"fewer than two like edges, so no period to check against {expected_hz / 1e6:.2f} MHz")
    ratio = periods(edges) * expected_hz
    wrong = np.nonzero(np.abs(ratio - 1) > period_tolerance)[0]
    if len(wrong):
        raise MeasureError(f"a period of {ratio[wrong[0]]:.3f} times the expected one from {edges[wrong[0]]:.4g} s, "
                           f"against {expected_hz / 1e6:.2f} MHz")
    mean = frequency(edges)
    if abs(mean / expected_hz - 1) > tolerance:
        raise MeasureError(f"{mean / 1e6:.2f} MHz against {expected_hz / 1e6:.2f} MHz")
    return mean


def duty_cycles(time, value, level):
    """High time over period for every whole cycle that starts on a rising edge."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if len(rises) < 2 or len(falls) < 1:
        raise MeasureError("too few edges for a duty cycle")
    duties = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling edges in the cycle from {start:.4g} s")
        duties.append((inside[0] - start) / (stop - start))
    return np.array(duties)


# PHASE ERROR

def phase_errors(reference, feedback, period_tolerance=0.05):
    """Feedback edge minus reference edge for each reference edge, positive when feedback lags.

    Each reference edge is paired with the feedback edge nearest to it. A reference edge
    whose nearest feedback edge lies more than half a reference period away is a cycle
    slip. Consecutive reference edges must pair with consecutive feedback edges, and each
    feedback period between them must match the reference period within period_tolerance,
    so a feedback clock at a multiple or a fraction of the reference fails.
    """
    reference, feedback = np.asarray(reference, dtype=float), np.asarray(feedback, dtype=float)
    if len(reference) < 2 or len(feedback) < 2:
        raise MeasureError("too few edges for a phase error")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(feedback))):
        raise MeasureError("an edge time is not finite")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(feedback) <= 0):
        raise MeasureError("edge times must rise")
    period = float(np.median(np.diff(reference)))
    paired = np.array([int(np.argmin(np.abs(feedback - edge))) for edge in reference])
    errors = feedback[paired] - reference

    slipped = np.nonzero(np.abs(errors) > period / 2)[0]
    if len(slipped):
        raise MeasureError(f"no feedback edge within half a period of the reference edge at {reference[slipped[0]]:.4g} s")
    steps = np.diff(paired)
    if np.any(steps != 1):
        where = reference[int(np.nonzero(steps != 1)[0][0])]
        raise MeasureError(f"{int(steps[steps != 1][0]) - 1} extra feedback edges in the reference period from {where:.4g} s")
    ratio = np.diff(feedback[paired]) / period
    unlike = np.nonzero(np.abs(ratio - 1) > period_tolerance)[0]
    if len(unlike):
        raise MeasureError(f"a feedback period of {ratio[unlike[0]]:.3f} reference periods from {reference[unlike[0]]:.4g} s")
    return errors


def lock_figures(errors, last=50, spread_limit=2e-12, offset_limit=20e-12, reference=None, feedback=None):
    """The lock rule over the last cycles: (locked, static offset, worst deviation from it).

    Given the reference and feedback edges, the errors are checked against them by
    phase_errors, which refuses a feedback clock at another rate; errors may then be None.
    """
    if reference is not None or feedback is not None:
        if reference is None or feedback is None:
            raise MeasureError("both reference and feedback edges are needed")
        measured = phase_errors(reference, feedback)
        if errors is None:
            errors = measured
        elif len(errors) != len(measured) or not np.allclose(errors, measured, rtol=0, atol=1e-15):
            raise MeasureError("the phase errors do not belong to these edges")
    if errors is None:
        raise MeasureError("no phase errors")
    errors = np.asarray(errors, dtype=float)
    if not np.all(np.isfinite(errors)):
        raise MeasureError("a phase error is not finite")
    if len(errors) < last:
        raise MeasureError(f"{len(errors)} cycles of phase error, {last} needed")
    tail = errors[-last:]
    offset = float(np.mean(tail))
    spread = float(np.max(np.abs(tail - offset)))
    locked = spread <= spread_limit and abs(offset) < offset_limit
    return locked, offset, spread


# PUMP CORRECTION

def correction_ratio(change_v, icp_a, errors_s, c1_f):
    """Measured change on C1 over the one that Icp gives for the summed phase error.

    Positive errors (feedback lagging) must charge C1 upward, so a right sign gives a
    positive ratio and a pump of the right strength gives about 1.
    """
    errors = np.asarray(errors_s, dtype=float)
    values = [float(change_v), float(icp_a), float(c1_f)]
    if len(errors) == 0:
        raise MeasureError("no phase errors to judge the pump by")
    if not (np.all(np.isfinite(errors)) and all(math.isfinite(value) for value in values)):
        raise MeasureError("a pump figure is not finite")
    if icp_a <= 0 or c1_f <= 0:
        raise MeasureError("pump current and C1 must be positive")
    expected = icp_a * float(np.sum(errors)) / c1_f
    if expected == 0:
        raise MeasureError("the summed phase error is zero, so the pump cannot be judged")
    return float(change_v) / expected


def correction_in_range(change_v, icp_a, errors_s, c1_f, low=0.5, high=2.0):
    """True when the change on C1 has the right sign and lies within low to high of Icp sum(errors) / C1."""
    return low <= correction_ratio(change_v, icp_a, errors_s, c1_f) <= high


def settling_time(times, errors, band):
    """First time after which every phase error stays within band of the final mean."""
    times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)
    if len(times) != len(errors) or len(errors) < 2:
        raise MeasureError("settling needs matching times and errors")
    final = np.mean(errors[-max(2, len(errors) // 10):])
    outside = np.nonzero(np.abs(errors - final) > band)[0]
    if len(outside) == 0:
        return float(times[0])
    if outside[-1] == len(errors) - 1:
        return math.inf
    return float(times[outside[-1] + 1])


# WORST CASES

def worst(values, pick):
    """The lowest (pick='min') or highest (pick='max') of a non-empty set of figures."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no figures to pick from")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("a figure is not finite")
    if pick == "min":
        return min(values)
    if pick == "max":
        return max(values)
    raise MeasureError(f"pick must be min or max, not {pick!r}")
