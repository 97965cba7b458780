import math
from pathlib import Path

import numpy as np

from . import measure, transfer
from .measure import MeasureError

# IMPULSE SENSITIVITY

def kick_shifts(time, difference, kicks, period, settle=1.5, guard=0.05, taus=np.arange(0.5, 8.01, 0.25)):
    """(phase of each kick in cycles, phase shift it leaves in rad) from one kicked transient.

    difference is the tank's differential voltage, kicks the times of the charge kicks and
    period a settled period ahead of the first kick. Each kick's phase counts from the last
    rising zero crossing before it. A kick moves the crossings by a step at once and by a
    tail that settles over a few cycles, as the amplitude that it disturbed recovers
    (AM to PM). Every crossing from settle periods before the first kick is fitted at once
    by a cubic drift in time and, for each kick, a step and an exponential tail whose time
    constant is the one of taus (in periods) that fits best. The shift is step plus tail,
    and a positive shift is an advance (the crossings come earlier).
    """
    kicks = np.asarray(kicks, dtype=float)
    time = np.asarray(time, dtype=float)
    if not period > 0:
        raise MeasureError(f"a period of {period!r} s")
    if len(kicks) < 1 or np.any(np.diff(kicks) <= 2 * settle * period):
        raise MeasureError("kicks must rise, each more than two settling spans after the last")
    if kicks[0] - 4 * period < time[0] or kicks[-1] + 4 * period > time[-1]:
        raise MeasureError("a kick lies too near the start or the end of the run")
    edges = measure.crossings(time, difference, 0.0, "rise")
    edges = edges[edges > kicks[0] - max(settle, 4) * period]
    # A crossing during a kick moves by only part of the step, so it is left out.
    nearest = np.min(np.abs(edges[:, None] - kicks[None, :]), axis=1)
    edges = edges[nearest > guard * period]
    if len(edges) < 3 * len(kicks) + 4:
        raise MeasureError(f"{len(edges)} zero crossings for {len(kicks)} kicks")
    counts = np.round((edges - edges[0]) / period)
    if np.any(np.diff(counts) < 1) or np.any(np.diff(counts) > 2):
        raise MeasureError("the tank's period strays from the one given by more than a quarter")
    residual = edges - edges[0] - counts * period
    scaled = (edges - edges.mean()) / (edges[-1] - edges[0])
    drift = [scaled ** power for power in range(4)]
    best = None
    for tau in taus:
        columns = list(drift)
        for kick in kicks:
            after = edges > kick
            columns += [after.astype(float), after * (1 - np.exp(-(edges - kick) / (tau * period)))]
        design = np.column_stack(columns)
        solution, *_ = np.linalg.lstsq(design, residual, rcond=None)
        error = float(np.sum((residual - design @ solution) ** 2))
        if best is None or error < best[0]:
            best = (error, solution)
    delays = best[1][len(drift):].reshape(-1, 2).sum(axis=1)
    starts = np.array([edges[edges < kick][-1] if np.any(edges < kick) else math.nan for kick in kicks])
    if np.any(np.isnan(starts)):
        raise MeasureError("a kick has no zero crossing ahead of it")
    return ((kicks - starts) / period) % 1.0, -2 * math.pi * delays / period


def isf_fit(phases, values, harmonics=3):
    """Fourier coefficients (c0, a1, b1, a2, b2, ...) of an ISF sampled at phases in cycles."""
    phases, values = np.asarray(phases, dtype=float), np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1:
        raise MeasureError("phases and values must be matching lists")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise MeasureError("an ISF sample is not finite")
    if len(phases) < 2 * harmonics + 3:
        raise MeasureError(f"{len(phases)} kicks for {harmonics} harmonics, {2 * harmonics + 3} needed")
    # Every part of the cycle must hold a sample, or the fit can swing freely there.
    if np.max(np.diff(np.sort(np.concatenate([phases % 1.0, [phases.min() % 1.0 + 1]])))) > 1 / (harmonics + 1):
        raise MeasureError("the kicks leave a gap in the cycle")
    return np.linalg.lstsq(_fourier_basis(phases, harmonics), values, rcond=None)[0]


def _fourier_basis(phases, harmonics):
    angle = 2 * math.pi * np.asarray(phases, dtype=float)
    columns = [np.ones_like(angle)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * angle), np.sin(order * angle)]
    return np.column_stack(columns)


def isf_value(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return _fourier_basis(np.atleast_1d(phases), harmonics) @ np.asarray(coefficients)


def isf_mean_rms(coefficients):
    """Mean and rms over a cycle of a fitted ISF."""
    coefficients = np.asarray(coefficients, dtype=float)
    mean = float(coefficients[0])
    return mean, math.sqrt(mean ** 2 + float(np.sum(coefficients[1:] ** 2)) / 2)


# OSCILLATOR PHASE NOISE

def tail_referred(low, gains, strong=0.5):
    """(tail noise current at each offset, the noise left at each bias point), in A^2/Hz.

    low is the tank's noise current at each bias point and offset (points by offsets) and
    gains the probe's transfer from the tail into the tank at each point. Where the pair is
    switched hard (|gain| at least strong times the largest), nearly all of the tank's noise
    comes through the tail, so the least of low / gain^2 over those points is the tail's own
    noise. What the tail does not explain is left at each point.
    """
    low, gains = np.asarray(low, dtype=float), np.asarray(gains, dtype=float)
    if gains.ndim != 1 or low.ndim != 2 or low.shape[0] != len(gains):
        raise MeasureError("one probe gain is needed for each bias point")
    if not (np.all(np.isfinite(gains)) and np.all(np.isfinite(low))) or np.any(low < 0):
        raise MeasureError("a probe gain or a noise density is not finite, or a density is negative")
    largest = float(np.max(np.abs(gains)))
    if not largest > 0:
        raise MeasureError("the tail reaches the tank at no bias point")
    hard = np.abs(gains) >= strong * largest
    tail = np.min(low[hard] / gains[hard, None] ** 2, axis=0)
    return tail, np.maximum(low - gains[:, None] ** 2 * tail, 0.0)


def isf_pushing(sensitivity, gains):
    """Frequency pushing in Hz/A that the ISF's DC term gives a tail current change.

    sensitivity is the ISF in rad/C at equally spaced bias points over one cycle, gains
    the probe's transfer from the tail into the tank there (amplitude and sign).
    """
    sensitivity, gains = np.asarray(sensitivity, dtype=float), np.asarray(gains, dtype=float)
    if sensitivity.ndim != 1 or gains.shape != sensitivity.shape or len(gains) < 2:
        raise MeasureError("one ISF value and one probe gain are needed for each bias point")
    if not (np.all(np.isfinite(sensitivity)) and np.all(np.isfinite(gains))):
        raise MeasureError("an ISF value or a probe gain is not finite")
    return float(np.mean(sensitivity * gains)) / (2 * math.pi)


def oscillator_phase_psd(offsets, sensitivity, high, low, gains, pushing=None):
    """One-sided phase noise of the oscillator in rad^2/Hz at each offset ("A General Theory of
    Phase Noise in Electrical Oscillators", Hajimiri and Lee), as {"carrier": ..., "tail": ..., "rest": ...}.

    sensitivity is the ISF in rad/C at equally spaced bias points over one cycle, high the
    tank's noise current there in A^2/Hz near the carrier, low the same at each offset
    (points by offsets) and gains the probe's transfer from the tail into the tank at each
    point. Noise near the carrier and its harmonics passes through the varying part of the
    ISF weighted by the noise's amplitude (carrier). Noise at the offset is split by
    tail_referred. The tail's share reaches the tank through the probe gain at every point,
    so it passes by the ISF's DC term taken with the gains, or by pushing in Hz/A where a
    pushing run gives it (tail). A device's own noise keeps its sign through the cycle, so
    what is left passes through the ISF's mean weighted by its amplitude (rest).
    """
    offsets = np.asarray(offsets, dtype=float)
    sensitivity, high = np.asarray(sensitivity, dtype=float), np.asarray(high, dtype=float)
    low, gains = np.asarray(low, dtype=float), np.asarray(gains, dtype=float)
    if sensitivity.ndim != 1 or high.shape != sensitivity.shape or low.shape != (len(sensitivity), len(offsets)):
        raise MeasureError("the ISF, the noise near the carrier and the noise at the offsets do not match in shape")
    if gains.shape != sensitivity.shape:
        raise MeasureError("one probe gain is needed for each bias point")
    if np.any(offsets <= 0) or np.any(high < 0) or np.any(low < 0):
        raise MeasureError("offsets must be positive and noise densities not negative")
    if pushing is not None and not math.isfinite(pushing):
        raise MeasureError(f"a pushing of {pushing!r} Hz/A")
    weighted = sensitivity * np.sqrt(high)
    varying = float(np.mean(weighted ** 2) - np.mean(weighted) ** 2)
    tail, rest = tail_referred(low, gains)
    slope = 2 * math.pi * (isf_pushing(sensitivity, gains) if pushing is None else pushing)
    own = np.mean(sensitivity[:, None] * np.sqrt(rest), axis=0) ** 2
    scale = (2 * math.pi * offsets) ** 2
    return {"carrier": np.full(len(offsets), varying) / scale, "tail": tail * slope ** 2 / scale, "rest": own / scale}


def frequency_noise_psd(offsets, voltage_psd, gain_hz_per_v):
    """One-sided phase noise in rad^2/Hz from a node's noise in V^2/Hz that moves the
    frequency by gain_hz_per_v."""
    offsets = np.asarray(offsets, dtype=float)
    voltage_psd = np.asarray(voltage_psd, dtype=float)
    if voltage_psd.shape != offsets.shape or np.any(offsets <= 0) or np.any(voltage_psd < 0):
        raise MeasureError("one noise density, not negative, is needed for each positive offset")
    return voltage_psd * (gain_hz_per_v / offsets) ** 2


# PUSHING

def span_frequency(time, difference, start, stop, guard=0.05):
    """Tank frequency from start to stop, the slope of the rising zero crossings there."""
    if not start < stop:
        raise MeasureError(f"a span from {start!r} to {stop!r} s")
    edges = measure.crossings(time, difference, 0.0, "rise")
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 4:
        raise MeasureError(f"{len(inside)} cycles from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    slope = np.polyfit(np.arange(len(inside)), inside, 1)[0]
    if np.max(np.abs(np.diff(inside) - slope)) > guard * slope:
        raise MeasureError(f"the period strays by more than {guard:.0%} from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return 1 / slope


def pushing_run(time, difference, current, windows):
    """Frequency pushing in Hz/A from one transient whose tail takes current extra in its middle.

    windows holds (start, stop) of the spans before, during and after the step. The middle
    span's frequency is compared with the mean of the other two, so a slow drift through the
    run cancels.
    """
    if len(windows) != 3:
        raise MeasureError("three spans are needed")
    if not all(windows[index][1] <= windows[index + 1][0] for index in range(2)):
        raise MeasureError("the spans must follow each other")
    if not (math.isfinite(current) and abs(current) > 0):
        raise MeasureError(f"a tail step of {current!r} A")
    before, during, after = (span_frequency(time, difference, start, stop) for start, stop in windows)
    return (during - (before + after) / 2) / current


def node_gain(base, shifted, step, span):
    """Frequency gain in Hz/V of a node, from two runs alike but for the node's start.

    base and shifted are (time, difference) of the tank in each run, and step is how much
    higher the node starts in the shifted one. Both are read over the same span, so the
    runs' common drift cancels.
    """
    if not (math.isfinite(step) and abs(step) > 0):
        raise MeasureError(f"a step of {step!r} V")
    return (span_frequency(*shifted, *span) - span_frequency(*base, *span)) / step


# LOOP

def oscillator_through_loop(loop, offsets, psd):
    """Oscillator phase noise left at the output by the loop's high pass."""
    return np.asarray(psd, dtype=float) * np.abs(1 - transfer.closed_loop(loop, offsets)) ** 2


def pump_phase_psd(loop, offsets, current_psd):
    """Oscillator phase noise from the pump's output noise current in A^2/Hz."""
    gain = 2 * math.pi * loop.divide / loop.icp_a
    return np.asarray(current_psd, dtype=float) * gain ** 2 * np.abs(transfer.closed_loop(loop, offsets)) ** 2


def filter_phase_psd(loop, offsets, vctrl_psd):
    """Oscillator phase noise from the filter's own noise on an unloaded vctrl in V^2/Hz."""
    offsets = np.asarray(offsets, dtype=float)
    return (np.asarray(vctrl_psd, dtype=float) * (loop.kvco_hz_per_v / offsets) ** 2
            * np.abs(1 - transfer.closed_loop(loop, offsets)) ** 2)


def gated_psd(shares, densities, floors):
    """Noise density of a block that spends each share of every reference cycle in one state.

    densities holds each state's noise at the offsets and floors its white noise near the
    reference frequency and above. A state's slow noise (flicker) is gated, so it passes
    by the square of its share, while its white noise folds back from every harmonic of the
    reference and passes by the share itself.
    """
    shares = np.asarray(shares, dtype=float)
    densities, floors = np.asarray(densities, dtype=float), np.asarray(floors, dtype=float)
    if shares.ndim != 1 or densities.shape[0] != len(shares) or floors.shape != shares.shape:
        raise MeasureError("one noise density and one floor are needed for each share")
    if np.any(shares < 0) or abs(float(np.sum(shares)) - 1) > 1e-6:
        raise MeasureError(f"shares {list(shares)} must be positive and add up to 1")
    if np.any(densities < 0) or np.any(floors < 0):
        raise MeasureError("noise densities may not be negative")
    return np.tensordot(shares ** 2, densities, axes=1) + float(np.sum(shares * (1 - shares) * floors))


# EDGES

def edge_event(time, columns, path, edge="rise", span=0.5e-9, least_swing=0.2):
    """Mid-swing crossings of one edge as it passes along a path of nodes, the latest whole one.

    columns holds each node's waveform by name, and path lists the transitions in order, each
    a {name: sign} of the nodes whose signed sum crosses (one node, or +1 and -1 for the two
    sides of a differential pair). The last transition crosses in the direction edge, and each
    earlier one, in either direction, within span before the one after it. Returns one
    (time, slope in V/s, swing in V) for each transition.
    """
    time = np.asarray(time, dtype=float)
    if edge not in ("rise", "fall") or not path:
        raise MeasureError("a path and an edge of rise or fall are needed")
    sums = []
    for transition in path:
        if not transition or any(name not in columns for name in transition):
            raise MeasureError(f"no waveform for {sorted(transition)}")
        value = sum(sign * np.asarray(columns[name], dtype=float) for name, sign in transition.items())
        swing = float(np.max(value) - np.min(value))
        if not swing >= least_swing:
            raise MeasureError(f"{sorted(transition)} swings by {swing:.3f} V, less than {least_swing} V")
        sums.append((value, swing, (float(np.max(value)) + float(np.min(value))) / 2))

    def crossings_of(index, direction):
        value, _, level = sums[index]
        return measure.crossings(time, value, level, direction)

    for anchor in crossings_of(len(path) - 1, edge)[::-1]:
        times = [float(anchor)]
        for index in range(len(path) - 2, -1, -1):
            earlier = np.concatenate([crossings_of(index, "rise"), crossings_of(index, "fall")])
            earlier = earlier[(earlier < times[0]) & (earlier >= times[0] - span)]
            if len(earlier) == 0:
                break
            times.insert(0, float(np.max(earlier)))
        else:
            return [(at, _slope(time, value, at), swing) for at, (value, swing, _) in zip(times, sums)]
    raise MeasureError(f"no whole {edge} edge along {[sorted(transition) for transition in path]}")


def _slope(time, value, at):
    index = int(np.clip(np.searchsorted(time, at), 1, len(time) - 1))
    return float((value[index] - value[index - 1]) / (time[index] - time[index - 1]))


def snapshot(time, columns, at):
    """Every column's value at one time."""
    return {name: float(np.interp(at, time, values)) for name, values in columns.items() if name != "time"}


def edge_timing_psd(current_psd, floor, current, slope, swing, rate):
    """Timing noise in s^2/Hz of one node's crossings, sampled once at each edge of rate.

    current_psd is the node's short-circuit noise current at each offset in A^2/Hz and floor
    its white level. The node is held at the crossing, where its drive current charges it
    with the crossing's slope. Charge that the noise adds while the node swings from the rail
    to mid-swing, over a window of swing / 2 / slope, moves the crossing by that charge over
    the drive current, the ISF of a switching stage in "Jitter and Phase Noise in Ring
    Oscillators" (Hajimiri, Limotyrakis and Lee). A node is thus sensitive for a share of each
    period, and that share gates the noise as gated_psd does.
    """
    if not (math.isfinite(current) and current > 0 and math.isfinite(slope) and slope != 0):
        raise MeasureError(f"a drive current of {current!r} A and a slope of {slope!r} V/s")
    if not (swing > 0 and rate > 0):
        raise MeasureError(f"a swing of {swing!r} V and an edge rate of {rate!r} Hz")
    share = swing / 2 / abs(slope) * rate
    if not share < 1:
        raise MeasureError(f"the crossing's window is {share:.2f} of a period")
    current_psd = np.asarray(current_psd, dtype=float)
    gated = gated_psd([share, 1 - share], [current_psd, np.zeros_like(current_psd)], [floor, 0.0])
    return gated / (current * rate) ** 2


def timing_phase_psd(timing_psd, carrier_hz):
    """Phase noise in rad^2/Hz of a carrier from timing noise in s^2/Hz."""
    return np.asarray(timing_psd, dtype=float) * (2 * math.pi * carrier_hz) ** 2


def reference_through_loop(loop, offsets, phase_psd):
    """Phase noise at the oscillator's output from noise that enters the loop as the reference does."""
    return np.asarray(phase_psd, dtype=float) * np.abs(transfer.closed_loop(loop, offsets)) ** 2


# JITTER

def integrated_jitter(offsets, psd, carrier_hz, start, stop):
    """rms jitter in s from one-sided phase noise in rad^2/Hz of a carrier, between start and stop.

    The density is taken as a straight line in log-log between the given offsets.
    """
    offsets, psd = np.asarray(offsets, dtype=float), np.asarray(psd, dtype=float)
    if offsets.shape != psd.shape or offsets.ndim != 1 or len(offsets) < 2:
        raise MeasureError("offsets and densities must be matching lists of two or more")
    if np.any(np.diff(offsets) <= 0) or offsets[0] <= 0:
        raise MeasureError("offsets must be positive and rise")
    if not (np.all(np.isfinite(psd)) and np.all(psd > 0)):
        raise MeasureError("a phase noise density is not positive")
    if not offsets[0] * (1 - 1e-9) <= start < stop <= offsets[-1] * (1 + 1e-9) or not carrier_hz > 0:
        raise MeasureError(f"{start:.4g} to {stop:.4g} Hz lies outside the offsets given")
    grid = np.logspace(math.log10(start), math.log10(stop), 4001)
    density = np.exp(np.interp(np.log(grid), np.log(offsets), np.log(psd)))
    return math.sqrt(float(np.trapezoid(density, grid))) / (2 * math.pi * carrier_hz)


def dbc_per_hz(psd):
    """Single-sideband phase noise in dBc/Hz from one-sided phase noise in rad^2/Hz."""
    return 10 * np.log10(np.asarray(psd, dtype=float) / 2)


# DECK OUTPUTS

def read_spectrum(path):
    """(frequency, density) of an ngspice noise spectrum written by wrdata."""
    columns = measure.read_wrdata(Path(path), ["onoise_spectrum"], scale="frequency")
    frequency, density = columns["frequency"], columns["onoise_spectrum"]
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise MeasureError(f"{path}: frequencies must rise and densities may not be negative")
    return frequency, density


def read_point(path, name, scale=None):
    """The value of one vector in a wrdata file of a run at a single point (an AC run at one
    frequency, or an operating point), after the file's scale column, which must be scale
    where one is given."""
    path = Path(path)
    lines = path.read_text().splitlines() if path.is_file() else []
    header = [word.lower() for word in lines[0].split()] if lines else []
    if len(lines) < 2 or len(header) != 2 or header[1] != name.lower() or (scale and header[0] != scale.lower()):
        raise MeasureError(f"{path} holds no {name}")
    try:
        value = float(lines[1].split()[1])
    except (IndexError, ValueError):
        raise MeasureError(f"{path}: {name} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: {name} is not finite")
    return value


def at_frequencies(frequency, density, wanted):
    """Density interpolated in log-log at each wanted frequency, all inside the spectrum."""
    frequency, density, wanted = (np.asarray(values, dtype=float) for values in (frequency, density, wanted))
    if np.any(wanted < frequency[0] * (1 - 1e-9)) or np.any(wanted > frequency[-1] * (1 + 1e-9)):
        raise MeasureError("a frequency lies outside the noise spectrum")
    return np.exp(np.interp(np.log(wanted), np.log(frequency), np.log(np.maximum(density, 1e-300))))
