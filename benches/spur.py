#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ambrate import measure, plan, spicerun, tuning  # noqa: E402
from ambrate.measure import MeasureError  # noqa: E402
from ambrate.spicerun import figure  # noqa: E402

POINTS = {"low": -0.22, "mid": 0.0, "high": 0.22}
WINDOW_EDGE = 0.3

# fb slides 10 ps a cycle from 35 ps ahead of the reference; the first two
# cycles carry the start-up charge of the cascode sources and are dropped.
OFFSET_START = -35e-12
OFFSET_STEP = 10e-12
OFFSET_CYCLES = 6
OFFSET_SKIP = 2

# The ripple is read over two whole cycles, after three cycles of start.
LOCK_SKIP = 3
LOCK_WINDOW = 2

# Kvco at each lock point is the slope between two runs placed evenly about it. The
# middle pair is 0.28 V apart and each outer point shares an inner one, so four runs
# give the three gains. A centred slope is exact on a quadratic tuning curve.
KVCO_HALF_SPAN = 0.14
KVCO_STOP = 4.0e-9
KVCO_SETTLE = 2.0e-9


def pump_window(vctrl, up, down, low, high):
    """Lowest and highest of each current, and the worst up-down difference over their mean, in %."""
    inside = (vctrl >= low - 1e-9) & (vctrl <= high + 1e-9)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"the sweep holds no points between {low} and {high} V")
    up, down = up[inside], down[inside]
    if np.any(up <= 0) or np.any(down <= 0):
        raise MeasureError("a pump current is not positive inside the window")
    mismatch = 200 * (up - down) / (up + down)
    return {"up_min": up.min(), "up_max": up.max(), "down_min": down.min(), "down_max": down.max(),
            "mismatch_pct": float(np.max(np.abs(mismatch)))}


# STATIC OFFSET

def cycle_charges(time, reference, feedback, charge, vdd, skip):
    """fb-minus-reference delay and net charge into vctrl of each whole reference cycle.

    A cycle runs from half a period before a reference edge to half a period after it,
    so each pump pulse lies wholly inside one cycle.
    """
    references = measure.crossings(time, reference, vdd / 2, "rise")
    feedbacks = measure.crossings(time, feedback, vdd / 2, "rise")
    if len(references) < 2:
        raise MeasureError("fewer than two reference edges")
    period = float(np.median(np.diff(references)))
    delays, charges = [], []
    for edge in references[skip:]:
        start, stop = edge - period / 2, edge + period / 2
        if start < time[0] or stop > time[-1]:
            continue
        nearest = feedbacks[np.argmin(np.abs(feedbacks - edge))] if len(feedbacks) else math.inf
        if abs(nearest - edge) > period / 4:
            raise MeasureError(f"no fb edge within a quarter period of the reference edge at {edge * 1e9:.3f} ns")
        before, after = np.interp([start, stop], time, charge)
        delays.append(nearest - edge)
        charges.append(after - before)
    if len(delays) < 3:
        raise MeasureError(f"only {len(delays)} whole cycles after the first {skip}")
    return np.array(delays), np.array(charges)


def zero_charge_delay(delays, charges):
    """The delay at which a straight-line fit of charge against delay crosses zero, and its slope.

    The slope is the pump current, so it must be positive: fb late means more up charge.
    """
    delays, charges = np.asarray(delays, dtype=float), np.asarray(charges, dtype=float)
    if delays.shape != charges.shape or len(delays) < 2:
        raise MeasureError("a line needs at least two delays with one charge each")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(charges))):
        raise MeasureError("a delay or charge is not finite")
    if np.ptp(delays) <= 0:
        raise MeasureError("the delays do not differ")
    slope, intercept = np.polyfit(delays, charges, 1)
    if slope <= 0:
        raise MeasureError(f"net charge falls as fb lags ({slope * 1e6:.1f} uA), so up and down are swapped")
    return -intercept / slope, slope


def worst_magnitude(values):
    """The largest magnitude among the figures, as a positive number."""
    return measure.worst([abs(float(value)) for value in values], "max")


# RIPPLE AND SPUR

def fundamental_amplitude(time, value, frequency, start, cycles, points_per_cycle=512):
    """Amplitude of the component at frequency over whole cycles from start, less a straight-line trend."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.shape != value.shape or len(time) < 2 or not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the waveform is empty or not finite")
    if cycles < 1:
        raise MeasureError("the window needs at least one whole cycle")
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1] + 1e-15:
        raise MeasureError(f"the waveform does not cover {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    grid = start + np.arange(cycles * points_per_cycle) / (frequency * points_per_cycle)
    sampled = np.interp(grid, time, value)
    # The trend is fitted to the cycle means, which no harmonic reaches.
    if cycles > 1:
        centres = start + (np.arange(cycles) + 0.5) / frequency
        means = sampled.reshape(cycles, points_per_cycle).mean(axis=1)
        sampled = sampled - np.polyval(np.polyfit(centres - start, means, 1), grid - start)
    return 2 * abs(np.mean(sampled * np.exp(-2j * np.pi * frequency * grid)))


def spur_dbc(kvco_hz_per_v, amplitude_v, reference_hz):
    """Sideband of a sinusoidal control ripple, narrow-band FM."""
    if not (kvco_hz_per_v > 0 and amplitude_v > 0 and reference_hz > 0):
        raise MeasureError("Kvco, ripple and reference must all be positive")
    return 20 * math.log10(kvco_hz_per_v * amplitude_v / (2 * reference_hz))


# BENCH

def offset_run(corner, name, shift):
    folder = spicerun.run_deck(corner, "spur_offset.sp", f"offset_{name}", params={
        "shift": shift, "trim": plan.PUMP_TRIM, "start": OFFSET_START, "step": OFFSET_STEP, "cycles": OFFSET_CYCLES})
    wave = measure.read_wrdata(folder / "offset.txt", ["v(ref_clk)", "v(fb)", "charge"])
    delays, charges = cycle_charges(wave["time"], wave["v(ref_clk)"], wave["v(fb)"], wave["charge"], corner.vdd, OFFSET_SKIP)
    return zero_charge_delay(delays, charges)


def lock_run(corner, name, shift, delay):
    folder = spicerun.run_deck(corner, "spur_lock.sp", f"lock_{name}", params={
        "shift": shift, "trim": plan.PUMP_TRIM, "delay": delay, "cycles": LOCK_SKIP + LOCK_WINDOW})
    wave = measure.read_wrdata(folder / "lock.txt", ["v(ref_clk)", "v(vctrl)"])
    references = measure.crossings(wave["time"], wave["v(ref_clk)"], corner.vdd / 2, "rise")
    if len(references) <= LOCK_SKIP:
        raise MeasureError(f"lock_{name}: only {len(references)} reference edges")
    start = references[LOCK_SKIP] - plan.REFERENCE_HZ ** -1 / 2
    return fundamental_amplitude(wave["time"], wave["v(vctrl)"], plan.REFERENCE_HZ, start, LOCK_WINDOW)


def gain_points(centres, half_span):
    """vctrl points whose neighbouring pairs are centred on the given points, in rising order.

    The middle pair lies half_span either side of the middle centre, and each outer
    point mirrors its inner neighbour about its own centre.
    """
    centres = np.asarray(centres, dtype=float)
    if centres.shape != (3,) or not np.all(np.isfinite(centres)) or not np.all(np.diff(centres) > 0):
        raise MeasureError("gain points need three rising centres")
    if not 0 < half_span < min(np.diff(centres)):
        raise MeasureError(f"a half span of {half_span} V does not fit between centres {centres.tolist()}")
    inner = [centres[1] - half_span, centres[1] + half_span]
    return [2 * centres[0] - inner[0], inner[0], inner[1], 2 * centres[2] - inner[1]]


def oscillator_gains(corner, centres):
    band = tuning.search_band(corner, "spur_search", plan.OSCILLATOR_HZ)
    points = gain_points(centres, KVCO_HALF_SPAN)
    results = tuning.measure_points(corner, "spur_kvco", band, points, KVCO_STOP, KVCO_SETTLE, chain=False)
    return band, list(tuning.slopes(points, [frequency for frequency, _ in results]))


def main():
    corner = spicerun.Corner.from_environment()
    middle = corner.vdd / 2
    names = list(POINTS)

    # PUMP CURRENTS OVER THE WINDOW
    folder = spicerun.run_deck(corner, "cp_tb.sp", "pump_dc", params={"trim": plan.PUMP_TRIM})
    sweep = measure.read_wrdata(folder / "pump_dc.txt", ["iup", "idn"], scale="v-sweep")
    window = pump_window(sweep["v-sweep"], sweep["iup"], sweep["idn"], WINDOW_EDGE, corner.vdd - WINDOW_EDGE)
    figure("pump_up_min_ua", window["up_min"] * 1e6)
    figure("pump_up_max_ua", window["up_max"] * 1e6)
    figure("pump_down_min_ua", window["down_min"] * 1e6)
    figure("pump_down_max_ua", window["down_max"] * 1e6)
    figure("pump_mismatch_pct", window["mismatch_pct"])

    # STATIC OFFSET, VCTRL HELD
    found = {name: offset_run(corner, name, POINTS[name]) for name in names}
    for name in names:
        figure(f"offset_{name}_ps", found[name][0] * 1e12)
        figure(f"gain_{name}_ua", found[name][1] * 1e6)
    figure("offset_worst_ps", worst_magnitude([found[name][0] for name in names]) * 1e12)

    # RIPPLE IN LOCK, FILTER FREE
    ripples = {name: lock_run(corner, name, POINTS[name], found[name][0]) for name in names}
    for name in names:
        figure(f"ripple_{name}_uv", ripples[name] * 1e6)

    # OSCILLATOR GAIN AND SPUR
    band, gains = oscillator_gains(corner, [middle + POINTS[name] for name in names])
    figure("kvco_band", band)
    spurs = []
    for name, gain in zip(names, gains):
        figure(f"kvco_{name}_mhz_per_v", gain / 1e6)
        spurs.append(spur_dbc(gain, ripples[name], plan.REFERENCE_HZ))
        figure(f"spur_{name}_dbc", spurs[-1])
    figure("ref_spur_dbc", measure.worst(spurs, "max"))
    figure("cpu_s", spicerun.cpu_seconds())


if __name__ == "__main__":
    spicerun.bench_main(main, "spur")
