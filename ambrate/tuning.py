import math
import re
from dataclasses import dataclass

import numpy as np

from . import measure, plan, spicerun
from .fit import read_values

DECK = "oscillator.sp"
CHAIN = ["div2", "div4", "div8", "div16", "fb"]
POINTS_PER_RUN = 6
KICK = 0.04              # half the tank's starting difference, every band starts at fast
# Slow nodes that the tank's start moves, preset in the decks as preset_NAME
SLOW_NODES = {"vgp": "v(xvco.vgp)", "vgn": "v(xvco.vgn)", "vb": "v(xvco.vb)", "vcasc": "v(xvco.vcasc)",
              "iref": "v(iref_vco)", "vcascq": "v(xvco.vcascq)"}

# The tank settles near 1 V differential peak. The start-up kick rings down below
# 0.1 V within 3 ns when the pair cannot sustain it, so a settled amplitude under
# 0.3 V is a dead tank, never an oscillator.
MIN_AMPLITUDE = 0.3
SETTLED = 0.02           # cycle amplitudes within 2 % of the final one
MIN_CYCLES = 5


# TANK WAVEFORM

def cycle_amplitudes(time, difference):
    """(rising zero crossings, half the peak-to-peak of each whole cycle between them)."""
    time, difference = np.asarray(time, dtype=float), np.asarray(difference, dtype=float)
    edges = measure.crossings(time, difference, 0.0, "rise")
    if len(edges) < 2:
        raise measure.MeasureError("the tank crosses zero fewer than twice")
    amplitudes = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = difference[(time >= start) & (time < stop)]
        if len(inside) == 0:
            raise measure.MeasureError(f"no sample in the cycle from {start:.4g} s")
        amplitudes.append((inside.max() - inside.min()) / 2)
    return edges, np.array(amplitudes)


def settled_cycles(wave, settle):
    """Zero crossings and amplitude of the tank once its amplitude has settled, after settle.

    A dead tank, or one whose amplitude still moves by more than SETTLED at the end of
    the run, raises.
    """
    difference = wave["v(tankp)"] - wave["v(tankn)"]
    edges, amplitudes = cycle_amplitudes(wave["time"], difference)
    final = float(np.mean(amplitudes[-3:]))
    if final < MIN_AMPLITUDE:
        raise measure.MeasureError(f"dead tank: {final:.3f} V of amplitude against {MIN_AMPLITUDE} V")
    outside = np.nonzero(np.abs(amplitudes / final - 1) > SETTLED)[0]
    first = outside[-1] + 1 if len(outside) else 0
    start = max(edges[first], settle)
    edges = edges[edges >= start]
    if len(edges) < MIN_CYCLES + 1:
        raise measure.MeasureError(f"the tank amplitude settles only {len(edges)} cycles before the end of the run")
    return edges, final


def oscillator_frequency(wave, settle):
    """Mean frequency over the settled cycles after settle, and their rising zero crossings."""
    edges, _ = settled_cycles(wave, settle)
    return measure.frequency(edges), edges


def amplitude(wave, settle):
    return settled_cycles(wave, settle)[1]


def tail_current(wave, settle):
    """Mean coil centre-tap current over the settled cycles."""
    edges, _ = settled_cycles(wave, settle)
    time, current = wave["time"], -wave["i(vcentre)"]
    inside = (time >= edges[0]) & (time <= edges[-1])
    time, current = time[inside], current[inside]
    return float(np.trapezoid(current, time) / (time[-1] - time[0]))


def tank_state(wave, settle):
    """Where the tank's start left vctrl and the slow nodes, over the settled cycles.

    The run starts from its operating point, so each node's first sample is its start.
    Returns the means over the settled cycles (mean), the starts (start), the rise of each
    from its start (shift), vctrl's mean and rise (vctrl, vctrl_step), and the effective
    control voltage: vctrl less the gates' mean offset from vb, since the varactors see
    gate minus channel. A locked loop holds the gates' means on vb, so frequency is fitted
    against the effective control voltage.
    """
    edges, _ = settled_cycles(wave, settle)
    time = wave["time"]
    inside = (time >= edges[0]) & (time <= edges[-1])
    span = time[inside][-1] - time[inside][0]

    def mean(vector):
        return float(np.trapezoid(wave[vector][inside], time[inside]) / span)

    means = {name: mean(vector) for name, vector in SLOW_NODES.items()}
    starts = {name: float(wave[vector][0]) for name, vector in SLOW_NODES.items()}
    vctrl = mean("v(vctrl)")
    return {"mean": means, "start": starts, "shift": {name: means[name] - starts[name] for name in SLOW_NODES},
            "vctrl": vctrl, "vctrl_step": vctrl - float(wave["v(vctrl)"][0]),
            "control": vctrl - ((means["vgp"] + means["vgn"]) / 2 - means["vb"])}


def settled_targets(state):
    """Where the slow nodes settle once the tank runs, from the tank_state of a run without presets.

    Each bias node comes back to its operating point, and RB brings both gates to vb.
    """
    targets = dict(state["start"])
    targets["vgp"] = targets["vgn"] = targets["vb"]
    return targets


def presets(targets, shifts):
    """Starting voltages of the slow nodes that put their means on the targets once the tank runs."""
    values = {name: targets[name] - shifts[name] for name in SLOW_NODES}
    if not all(0 < value < 2 * targets["vb"] for value in values.values()):
        raise measure.MeasureError("a slow node's preset lies off the supply: "
                                   + ", ".join(f"{name} {value:.3f} V" for name, value in values.items()))
    return values


def deck_presets(values):
    """Settings of the oscillator and whole decks for a set of presets."""
    return {f"preset_{name}": value for name, value in values.items()}


def lock_start(states, control, targets):
    """vctrl's rise as the tank starts (vstep) and the slow nodes' presets (presets) at an
    effective control voltage, interpolated between states of one band run with presets."""
    if len(states) < 2:
        raise measure.MeasureError("the start state needs two points of the band at least")
    states = sorted(states, key=lambda state: state["control"])
    controls = [state["control"] for state in states]
    if np.any(np.diff(controls) <= 0):
        raise measure.MeasureError("two points of the band share one control voltage")
    if not controls[0] <= control <= controls[-1]:
        raise measure.MeasureError(f"{control:.3f} V lies outside the points, {controls[0]:.3f} to {controls[-1]:.3f} V")
    shifts = {name: float(np.interp(control, controls, [state["shift"][name] for state in states])) for name in SLOW_NODES}
    vstep = float(np.interp(control, controls, [state["vctrl_step"] for state in states]))
    return {"vstep": vstep, "presets": presets(targets, shifts)}


# DIVIDER

def stage_delays(wave, vdd, settle):
    """Clock-to-output delay of each divider stage, rising output edges, from the latest rising input edge."""
    time, half = wave["time"], vdd / 2
    inputs = measure.crossings(time, wave["v(tankp)"] - wave["v(tankn)"], 0.0, "rise")
    delays = []
    for node in CHAIN:
        if f"v({node})" not in wave:
            break
        outputs = measure.crossings(time, wave[f"v({node})"], half, "rise")
        outputs = outputs[outputs > settle]
        if len(outputs) == 0:
            raise measure.MeasureError(f"{node} never rose after {settle * 1e9:.1f} ns")
        latest = [inputs[inputs < edge].max() for edge in outputs if np.any(inputs < edge)]
        delays.append(float(np.median(np.array(outputs[-len(latest):]) - np.array(latest))))
        inputs = measure.crossings(time, wave[f"v({node})"], half, "rise")
    return delays


def rise_time(wave, node, vdd, settle):
    """Mean 20 to 80 % rise time of a divider node over its whole rising edges after settle."""
    time, values = wave["time"], wave[f"v({node})"]
    starts = measure.crossings(time, values, 0.2 * vdd, "rise")
    stops = measure.crossings(time, values, 0.8 * vdd, "rise")
    starts = starts[starts > settle]
    rises = [stops[stops > start][0] - start for start in starts if np.any(stops > start)]
    if not rises:
        raise measure.MeasureError(f"{node} has no whole rising edge after {settle * 1e9:.1f} ns")
    return float(np.mean(rises))


def tanh_gain(rise, frequency):
    """Slope of the tanh-shaped sine, vdd/2 (1 + tanh(gain sin(2 pi f t))), that rises from 20 to 80 % in rise."""
    if not rise > 0:
        raise measure.MeasureError(f"a rise time of {rise * 1e12:.1f} ps")
    return 2 * np.arctanh(0.6) / (2 * np.pi * frequency * rise)


def count_ratio(wave, node, vdd, settle):
    """Oscillator cycles in each whole period of a divider node after settle.

    Each count is the divider's period over the oscillator's own period inside it, rounded.
    Counting tank edges between the divider's edges reads 3 or 5 whenever the divider's delay
    puts its edge within a step's error of a tank edge, while a swallowed or extra cycle
    still moves the period by a whole oscillator period.
    """
    oscillator = measure.crossings(wave["time"], wave["v(tankp)"] - wave["v(tankn)"], 0.0, "rise")
    divided = measure.crossings(wave["time"], wave[f"v({node})"], vdd / 2, "rise")
    divided = divided[divided > settle]
    if len(divided) < 2:
        raise measure.MeasureError(f"{node} gave fewer than two edges")
    counts = []
    for start, stop in zip(divided[:-1], divided[1:]):
        inside = oscillator[(oscillator >= start) & (oscillator < stop)]
        if len(inside) < 2:
            raise measure.MeasureError(f"fewer than two oscillator cycles in the {node} period from {start * 1e9:.3f} ns")
        counts.append(int(round((stop - start) / np.mean(np.diff(inside)))))
    return counts


# RUNS

def vectors(chain):
    nodes = CHAIN[:3] + (CHAIN[3:] if chain else [])
    return ["v(tankp)", "v(tankn)"] + [f"v({node})" for node in nodes] + ["i(vcentre)", "v(vctrl)"] + list(SLOW_NODES.values())


def run_bands(corner, name, bands, points, stop, chain=False, preset=None):
    """Waves of the oscillator deck for every band in the range and every vctrl in points.

    Returns {(band, index of the point): wave}. The bands run in code order within one
    ngspice run, six vctrl points at most a run. preset, when given, starts the slow nodes
    of every run there (see presets).
    """
    bands = list(bands)
    if not bands or bands != list(range(bands[0], bands[-1] + 1)):
        raise measure.MeasureError(f"bands must be a range of codes, not {bands}")
    waves = {}
    for chunk in range(0, len(points), POINTS_PER_RUN):
        part = list(points[chunk:chunk + POINTS_PER_RUN])
        params = {"band_from": bands[0], "band_to": bands[-1], "npoints": len(part), "stop": stop,
                  "maxstep": plan.MAX_STEP, "chain": int(bool(chain)), "kick": KICK}
        if preset is not None:
            params.update(deck_presets(preset))
        params.update({f"point{index}": vctrl for index, vctrl in enumerate(part)})
        run = name if len(points) <= POINTS_PER_RUN else f"{name}_{chunk // POINTS_PER_RUN}"
        folder = spicerun.run_deck(corner, DECK, run, params=params)
        for band in bands:
            for index in range(len(part)):
                waves[band, chunk + index] = measure.read_wrdata(folder / f"band{band}_point{index}.txt", vectors(chain))
    return waves


def measure_points(corner, name, band, points, stop, settle, chain=True, preset=None):
    """(frequency, wave) at each vctrl in points, in their order, for one band."""
    waves = run_bands(corner, name, [band], points, stop, chain, preset)
    results = []
    for index in range(len(points)):
        frequency, _ = oscillator_frequency(waves[band, index], settle)
        results.append((frequency, waves[band, index]))
    return results


SEARCH_STOP = 2.5e-9
SEARCH_SETTLE = 1.0e-9


def search_band(corner, name, target_hz, known=None):
    """The band code whose frequency at vctrl = vmid is nearest the target.

    A successive approximation from the top bit finds the highest code still at or above
    the target, as the logic's search does, and the nearer of it and the next code is
    taken. Bands must fall in frequency as the code rises. known, {code: frequency at
    vmid} from runs of the same deck and length, saves those bands a run.
    """
    middle = corner.vdd / 2
    found = dict(known or {})

    def frequency(code):
        if code not in found:
            wave = run_bands(corner, f"{name}_band{code}", [code], [middle], SEARCH_STOP)[code, 0]
            found[code] = oscillator_frequency(wave, SEARCH_SETTLE)[0]
        return found[code]

    code = 0
    for bit in (8, 4, 2, 1):
        if frequency(code | bit) >= target_hz:
            code |= bit
    if code == 15:
        if frequency(14) <= frequency(15):
            raise measure.MeasureError("bands 14 and 15 are out of code order")
        return 15
    upper, lower = frequency(code), frequency(code + 1)
    if upper <= lower:
        raise measure.MeasureError(f"bands {code} and {code + 1} are out of code order")
    return code if abs(upper - target_hz) <= abs(lower - target_hz) else code + 1


# BANDS

def band_overlaps(edges):
    """Overlap of each band with the next code, from {code: (frequency at vctrl low, at vctrl high)}.

    The search assumes that frequency falls as the code rises, so bands out of code order
    and bands whose frequency falls with vctrl raise instead of giving an overlap.
    """
    codes = sorted(edges)
    if codes != list(range(codes[0], codes[-1] + 1)) or len(codes) < 2:
        raise measure.MeasureError(f"band codes {codes} are not a run of neighbours")
    for code in codes:
        low, high = edges[code]
        if not high > low:
            raise measure.MeasureError(f"band {code} does not rise with vctrl ({low / 1e6:.1f} to {high / 1e6:.1f} MHz)")
    overlaps = []
    for code in codes[:-1]:
        above, below = edges[code], edges[code + 1]
        if not (above[0] > below[0] and above[1] > below[1]):
            raise measure.MeasureError(f"bands {code} and {code + 1} are out of code order")
        overlaps.append(below[1] - above[0])
    return overlaps


def band_cover(edges):
    """(lowest, highest) frequency that the bands reach together."""
    every = [frequency for pair in edges.values() for frequency in pair]
    return measure.worst(every, "min"), measure.worst(every, "max")


# CALIBRATED RANGE

# CHECK accepts a band only within three counts of 256 (58 MHz) of its frequency at vmid,
# so that is all of a band that the logic calibrates to.
CHECK_REACH = 58e6


@dataclass(frozen=True)
class Calibration:
    cover_low: float       # lowest vmid frequency less the reach
    cover_high: float      # highest vmid frequency plus the reach
    overlap_min: float     # narrowest overlap of neighbouring codes on that reading
    window_low: float      # lowest frequency at vctrl = 0.3 V
    window_high: float     # highest frequency at vctrl = vdd - 0.3 V
    reach_min: float       # least distance from a vmid frequency to its band's window ends
    window_margin: float   # least distance by which the window's ends lie outside the calibrated range


def calibration(bands, reach=CHECK_REACH):
    """The bands as the logic calibrates to them, from {code: (f at 0.3 V, f at vmid, f at vdd - 0.3 V)}.

    Each band covers its vmid frequency plus or minus reach. Bands out of code order (the
    frequency must fall as the code rises) or not rising with vctrl raise.
    """
    codes = sorted(bands)
    if len(codes) < 2 or codes != list(range(codes[0], codes[-1] + 1)):
        raise measure.MeasureError(f"band codes {codes} are not a run of neighbours")
    if not reach > 0:
        raise measure.MeasureError(f"a reach of {reach} Hz")
    points = {}
    for code in codes:
        values = [float(value) for value in bands[code]]
        if len(values) != 3 or not all(math.isfinite(value) and value > 0 for value in values):
            raise measure.MeasureError(f"band {code} needs three positive frequencies, not {bands[code]}")
        low, middle, high = values
        if not low < middle < high:
            raise measure.MeasureError(f"band {code} does not rise with vctrl "
                                       f"({low / 1e6:.1f}, {middle / 1e6:.1f}, {high / 1e6:.1f} MHz)")
        points[code] = values
    for code in codes[:-1]:
        if not points[code][1] > points[code + 1][1]:
            raise measure.MeasureError(f"bands {code} and {code + 1} are out of code order")

    middles = [points[code][1] for code in codes]
    overlaps = [(points[code + 1][1] + reach) - (points[code][1] - reach) for code in codes[:-1]]
    reaches = [min(middle - low, high - middle) for low, middle, high in points.values()]
    cover_low, cover_high = min(middles) - reach, max(middles) + reach
    window_low = min(low for low, _, _ in points.values())
    window_high = max(high for _, _, high in points.values())
    return Calibration(cover_low=cover_low, cover_high=cover_high, overlap_min=min(overlaps),
                       window_low=window_low, window_high=window_high, reach_min=min(reaches),
                       window_margin=min(cover_low - window_low, window_high - cover_high))


def calibration_figures(found):
    """The calibrated range's figures in the units that the oscillator benches print."""
    return {"cover_low_ghz": found.cover_low / 1e9, "cover_high_ghz": found.cover_high / 1e9,
            "overlap_min_mhz": found.overlap_min / 1e6, "window_low_ghz": found.window_low / 1e9,
            "window_high_ghz": found.window_high / 1e9, "reach_min_mhz": found.reach_min / 1e6,
            "window_margin_mhz": found.window_margin / 1e6}


def print_calibration(found):
    """The calibrated range's figures, as the vco and drawn oscillator benches print them."""
    print_figures(calibration_figures(found))


# GAIN AT THE LOCK POINTS

LOCK_OFFSET = 0.22       # lock lands within this of vmid after the band search
KVCO_STEP = 0.03


def lock_points(middle):
    """vctrl points KVCO_STEP either side of vmid - LOCK_OFFSET, vmid and vmid + LOCK_OFFSET, rising."""
    return [centre + sign * KVCO_STEP for centre in (middle - LOCK_OFFSET, middle, middle + LOCK_OFFSET)
            for sign in (-1, 1)]


def lock_gains(frequencies):
    """Kvco in Hz/V at the three lock points, from the frequencies at lock_points."""
    if len(frequencies) != 6:
        raise measure.MeasureError(f"lock gains need the six frequencies of lock_points, not {len(frequencies)}")
    if not all(math.isfinite(frequency) and frequency > 0 for frequency in frequencies):
        raise measure.MeasureError("a lock point's frequency is not a positive number")
    return [(frequencies[index + 1] - frequencies[index]) / (2 * KVCO_STEP) for index in (0, 2, 4)]


def gain_figures(gains):
    """The lock points' gains in MHz/V, as the oscillator benches print them, from lock_gains."""
    if len(gains) != 3:
        raise measure.MeasureError(f"gain figures need the three gains of lock_gains, not {len(gains)}")
    return {"kvco_low_mhz_per_v": gains[0] / 1e6, "kvco_mid_mhz_per_v": gains[1] / 1e6,
            "kvco_high_mhz_per_v": gains[2] / 1e6, "kvco_min_mhz_per_v": measure.worst(gains, "min") / 1e6}


def print_lock_gains(gains):
    """The lock points' gains, as the vco and drawn oscillator benches print them."""
    print_figures(gain_figures(gains))


def kvco_figures(frequencies):
    """Gain figures and the frequency at vmid (mid_mhz), from the frequencies at lock_points."""
    figures = gain_figures(lock_gains(frequencies))
    figures["mid_mhz"] = (frequencies[2] + frequencies[3]) / 2 / 1e6
    return figures


def slopes(points, frequencies):
    """Gain between each pair of neighbouring points, in Hz/V."""
    points, frequencies = np.asarray(points, dtype=float), np.asarray(frequencies, dtype=float)
    if len(points) != len(frequencies) or len(points) < 2:
        raise measure.MeasureError("slopes need matching points and frequencies, two at least")
    if np.any(np.diff(points) <= 0):
        raise measure.MeasureError("points must rise")
    return np.diff(frequencies) / np.diff(points)


# BENCH FIGURES

def print_figures(figures):
    for name, value in figures.items():
        spicerun.figure(name, value)


def band_figures(bands):
    """Each band's frequencies in MHz, the narrowest band (width_min_mhz) and the largest
    step between neighbouring codes at any one vctrl point (step_max_mhz), from
    {code: (f at 0.3 V, f at vmid, f at vdd - 0.3 V)} with codes 0 to 15.
    """
    if sorted(bands) != list(range(16)):
        raise measure.MeasureError(f"band figures need codes 0 to 15, not {sorted(bands)}")
    for code, values in bands.items():
        if len(values) != 3 or not all(math.isfinite(value) and value > 0 for value in values):
            raise measure.MeasureError(f"band {code} needs three positive frequencies, not {values}")
    figures = {}
    for band in range(16):
        figures[f"band{band:02d}_low_mhz"] = bands[band][0] / 1e6
        figures[f"band{band:02d}_mid_mhz"] = bands[band][1] / 1e6
        figures[f"band{band:02d}_high_mhz"] = bands[band][2] / 1e6
    figures["width_min_mhz"] = measure.worst([top - bottom for bottom, _, top in bands.values()], "min") / 1e6
    steps = [bands[band][index] - bands[band + 1][index] for band in range(15) for index in range(3)]
    figures["step_max_mhz"] = measure.worst(steps, "max") / 1e6
    return figures


def spread_figures(tails, counts, amplitudes):
    """Extremes of the tail currents (mA), the divider counts and the tank amplitudes (V)."""
    return {"tail_min_ma": measure.worst(tails, "min") * 1e3, "tail_max_ma": measure.worst(tails, "max") * 1e3,
            "count_min": measure.worst(counts, "min"), "count_max": measure.worst(counts, "max"),
            "amplitude_min_v": measure.worst(amplitudes, "min")}


# FIT

def fit(points, frequencies, degree=2):
    """Tuning curve f(vctrl) as polynomial coefficients, lowest power first."""
    return np.polynomial.polynomial.polyfit(points, frequencies, degree)


def lock_voltage(coefficients, target, low, high):
    roots = np.polynomial.polynomial.polyroots(np.array(coefficients) - np.eye(len(coefficients))[0] * target)
    inside = [root.real for root in roots if abs(root.imag) < 1e-9 and low <= root.real <= high]
    if not inside:
        raise measure.MeasureError(f"the preset band does not reach {target / 1e6:.2f} MHz between {low} and {high} V")
    return min(inside, key=lambda root: abs(root - (low + high) / 2))


def gain(coefficients, vctrl):
    return float(np.polynomial.polynomial.polyval(vctrl, np.polynomial.polynomial.polyder(coefficients)))


# ECHOED FIGURES

def echoed(log, names):
    """Figures that a deck echoed as "name = number" into its log; a missing, garbled or infinite one raises."""
    return read_values(log, names)


# BIAS LINE

def bias_line(voltages, currents, at, vdd):
    """(source, resistance) that stand for a current output read at a few voltages around at.

    The output is a source into the node with a resistor from the node to vdd, so that both
    the current at at and its slope there are kept. The current must fall as the node rises.
    """
    voltages, currents = np.asarray(voltages, dtype=float), np.asarray(currents, dtype=float)
    if len(voltages) != len(currents) or len(voltages) < 3:
        raise measure.MeasureError("the bias line needs matching voltages and currents, three at least")
    if np.any(np.diff(voltages) <= 0):
        raise measure.MeasureError("the bias line's voltages must rise")
    if not voltages[0] <= at <= voltages[-1]:
        raise measure.MeasureError(f"{at:.3f} V lies outside the sweep, {voltages[0]:.3f} to {voltages[-1]:.3f} V")
    if np.any(currents <= 0):
        raise measure.MeasureError("the bias output gives no current at some point of the sweep")
    slope, _ = np.polyfit(voltages, currents, 1)
    if not slope < 0:
        raise measure.MeasureError(f"the bias output's current rises with its node ({slope * 1e6:.3g} uA/V)")
    conductance = -slope
    current = float(np.interp(at, voltages, currents))
    return current - (vdd - at) * conductance, 1 / conductance


# START-UP PAIR

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE value with its scale suffix, such as 0.13u or 2meg."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise measure.MeasureError(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * SCALES.get(found.group(2), 1.0)


def subckt_instances(text, cell):
    """{instance name: (nodes, model, parameters)} of the subcircuit instances in .subckt cell, names lowercased."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.split("$")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if lines:
                lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell.lower():
            inside, found = True, True
        elif words[0] == ".ends" and inside:
            inside = False
        elif inside:
            lines.append(line)
    if not found:
        raise measure.MeasureError(f"the netlist holds no .subckt {cell}")
    instances = {}
    for line in lines:
        if not line.startswith("x"):
            continue
        words = line.replace(" = ", "=").split()
        positional = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if len(positional) < 2:
            raise measure.MeasureError(f"instance line without nodes and model: {line}")
        instances[words[0]] = (positional[:-1], positional[-1], parameters)
    return instances


def cross_pair(text, cell="vco", model="sg13_lv_nmos", drain="tankp", gate="tankn"):
    """Instance name of the pair device whose drain is on drain and gate on gate, in .subckt cell.

    Exactly one such device must exist, and exactly one partner with drain and gate
    swapped, the same source and bulk, and the same length and total width (w times m).
    A pair split over several instances, as an unmerged extraction gives, raises.
    """
    instances = subckt_instances(text, cell)

    def matching(to_drain, to_gate):
        return [name for name, (nodes, kind, _) in instances.items()
                if kind == model and len(nodes) == 4 and nodes[0] == to_drain and nodes[1] == to_gate]

    devices, partners = matching(drain, gate), matching(gate, drain)
    if len(devices) != 1 or len(partners) != 1:
        raise measure.MeasureError(f"{len(devices)} {model} from {drain} with gate {gate} and {len(partners)} "
                                   f"the other way round in {cell}: the pair is not one device a side")
    device, partner = devices[0], partners[0]

    def size(name):
        nodes, _, parameters = instances[name]
        try:
            width = spice_number(parameters["w"]) * spice_number(parameters.get("m", "1"))
            return nodes[2:], width, spice_number(parameters["l"])
        except KeyError as missing:
            raise measure.MeasureError(f"{name} has no {missing}") from None

    (terminals, width, length), (partner_terminals, partner_width, partner_length) = size(device), size(partner)
    if terminals != partner_terminals:
        raise measure.MeasureError(f"{device} and {partner} do not share source and bulk")
    if not (width > 0 and length > 0 and math.isclose(width, partner_width, rel_tol=1e-3)
            and math.isclose(length, partner_length, rel_tol=1e-3)):
        raise measure.MeasureError(f"{device} and {partner} differ in size")
    return device


def pair_probe(name):
    """Deck parameters that name the pair device for its @-probes: xm1 as the schematic names it, x1 as an extraction does."""
    found = re.fullmatch(r"x(m?)(\d+)", name.lower())
    if not found:
        raise measure.MeasureError(f"the pair device {name} is named neither xmN nor xN, which the deck probes")
    return {"pair": int(found.group(2)), "pair_schematic": int(bool(found.group(1)))}
