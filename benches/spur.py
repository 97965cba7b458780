#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ambrate import measure, offset, plan, spicerun, tuning  # noqa: E402
from ambrate.measure import MeasureError  # noqa: E402
from ambrate.spicerun import figure  # noqa: E402

POINTS = {"low": -0.22, "mid": 0.0, "high": 0.22}
WINDOW_EDGE = 0.3

# The ripple is read over two whole cycles, after three cycles of start.
LOCK_SKIP = 3
LOCK_WINDOW = 2

# Kvco at each lock point is the slope between two runs placed evenly about it. The
# middle pair is 0.28 V apart and each outer point shares an inner one, so four runs
# give the three gains. A centred slope is exact on a quadratic tuning curve.
KVCO_HALF_SPAN = 0.14
KVCO_STOP = 4.0e-9
KVCO_SETTLE = 2.0e-9

# The chain starts as in the loop bench's chain run, and its first fb edge is whole by
# 4.9 ns at slow.
CHAIN_STOP = 5.4e-9
CHAIN_SETTLE = 2.5e-9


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

def lock_run(corner, name, shift, delay, fb_gain):
    folder = spicerun.run_deck(corner, "spur_lock.sp", f"lock_{name}", params={
        "shift": shift, "trim": plan.PUMP_TRIM, "delay": delay, "fb_gain": fb_gain, "cycles": LOCK_SKIP + LOCK_WINDOW})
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


def oscillator_gains(corner, band, centres):
    points = gain_points(centres, KVCO_HALF_SPAN)
    results = tuning.measure_points(corner, "spur_kvco", band, points, KVCO_STOP, KVCO_SETTLE, chain=False)
    return list(tuning.slopes(points, [frequency for frequency, _ in results]))


def fb_edge(corner, band):
    """20 to 80 % rise time of fb from one chain run at vmid, and the tanh slope that gives it."""
    _, wave = tuning.measure_points(corner, "spur_chain", band, [corner.vdd / 2], CHAIN_STOP, CHAIN_SETTLE, chain=True)[0]
    rise = tuning.rise_time(wave, "fb", corner.vdd, CHAIN_SETTLE)
    return rise, tuning.tanh_gain(rise, plan.REFERENCE_HZ)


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

    # FB EDGE OF THE CHAIN
    # The detector's offset depends on the fb edge, which is 30 ps at fast and near 60 ps
    # at slow, so both decks take the chain's own.
    band = tuning.search_band(corner, "spur_search", plan.OSCILLATOR_HZ)
    figure("kvco_band", band)
    fb_rise, fb_gain = fb_edge(corner, band)
    figure("fb_rise_ps", fb_rise * 1e12)

    # STATIC OFFSET, VCTRL HELD
    found = {name: offset.measure_offset(corner, f"offset_{name}", middle + POINTS[name], fb_gain) for name in names}
    for name in names:
        figure(f"offset_{name}_ps", found[name].offset_s * 1e12)
        figure(f"gain_{name}_ua", found[name].gain_a * 1e6)
    figure("offset_worst_ps", offset.worst_magnitude([found[name].offset_s for name in names]) * 1e12)

    # RIPPLE IN LOCK, FILTER FREE
    ripples = {name: lock_run(corner, name, POINTS[name], found[name].source_delay_s, fb_gain) for name in names}
    for name in names:
        figure(f"ripple_{name}_uv", ripples[name] * 1e6)

    # OSCILLATOR GAIN AND SPUR
    gains = oscillator_gains(corner, band, [middle + POINTS[name] for name in names])
    spurs = []
    for name, gain in zip(names, gains):
        figure(f"kvco_{name}_mhz_per_v", gain / 1e6)
        spurs.append(spur_dbc(gain, ripples[name], plan.REFERENCE_HZ))
        figure(f"spur_{name}_dbc", spurs[-1])
    figure("ref_spur_dbc", measure.worst(spurs, "max"))
    figure("cpu_s", spicerun.cpu_seconds())


if __name__ == "__main__":
    spicerun.bench_main(main, "spur")
