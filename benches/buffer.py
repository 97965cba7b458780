#!/usr/bin/env python3
"""Duty cycle and edges at the pad for each rate, on one mismatch sample."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ambrate import measure, plan, spicerun  # noqa: E402
from ambrate.measure import MeasureError  # noqa: E402
from ambrate.spicerun import figure  # noqa: E402

DECK = "buffer.sp"

# Start state for each corner and rate: vc_hold of the tap that is on, its two averaging
# filters, and the fine trim's vt and pad filter. From 'make buffer-presets', which runs
# benches/buffer.sp from the previous table until the correctors settle (schematic, no
# mismatch). The filters ripple by tens of mV at 1244.16 MHz, and through the corrector's
# zero resistor a filter off its ripple moves the duty by several percent at once. A run
# starts with the tap and the pad high until their first falling edge, so each filter
# starts where the settled ripple stands that long before a falling edge. Where the first
# high phase is longer than a settled one (the chain's delay at 1244.16 MHz), the filter
# starts further back on the same exponential. A sample starts from this state, and its own
# correctors remove what they can of its mismatch within the run, so a figure also holds
# what they have not removed yet.
PRESETS = {
    "typical": {
        0: (0.641, 0.5307, 0.6685, 0.7229, 0.4464),
        1: (0.6413, 0.5257, 0.6641, 0.773, 0.4442),
        2: (0.646, 0.5425, 0.6525, 0.8584, 0.444),
    },
    "slow": {
        0: (0.6077, 0.5013, 0.6473, 0.6535, 0.4046),
        1: (0.6057, 0.4918, 0.6423, 0.6721, 0.4098),
        2: (0.6147, 0.4948, 0.639, 0.7454, 0.4034),
    },
    "fast": {
        0: (0.6857, 0.5704, 0.6929, 0.7746, 0.4977),
        1: (0.685, 0.5675, 0.689, 0.795, 0.4939),
        2: (0.6876, 0.5936, 0.6659, 0.836, 0.5094),
    },
}

# Periods simulated and periods measured at the end of each run. The next chain stage
# loads the tap differently in alternate cycles, so an even number is measured.
PERIODS = {0: 10, 1: 6, 2: 3.3}
SETTLING_PERIODS = {0: 30, 1: 30, 2: 20}
MEASURED = 2


def rate_settings(rate, corner, settling):
    taps, segments, obias = plan.RATE_SETTINGS[rate]
    hold, average, averageb, vt, pad_average = PRESETS[corner.name][rate]
    periods = (SETTLING_PERIODS if settling else PERIODS)[rate]
    period = 1e-6 / plan.RATE_MHZ[rate]
    settings = {f"en{index}": bit for index, bit in enumerate(taps)}
    settings.update({f"seg{index}": bit for index, bit in enumerate(segments) if index})
    settings.update(obias1=obias[0], obias0=obias[1], period=period, t_stop=periods * period)
    settings.update({f"vc{rate}": hold, f"hold{rate}": hold, f"average{rate}": average, f"averageb{rate}": averageb,
                     "vtrim": vt, "pad_average": pad_average})
    return settings


def pad_figures(time, value, vdd, period, cycles):
    """(duty, slowest 20 to 80 % edge over the period) of the last whole cycles of a clock of the given period."""
    rises = measure.crossings(time, value, vdd / 2, "rise")
    if len(rises) < cycles + 1:
        raise MeasureError(f"{len(rises)} rising edges at the pad, {cycles + 1} needed")
    start = rises[-cycles - 1]
    measured = np.mean(np.diff(rises[-cycles - 1:]))
    if abs(measured / period - 1) > 0.02:
        raise MeasureError(f"pad period {measured * 1e12:.1f} ps, expected {period * 1e12:.1f} ps")
    inside = time >= start - period / 2
    duties = measure.duty_cycles(time[inside], value[inside], vdd / 2)
    if len(duties) != cycles:
        raise MeasureError(f"{len(duties)} whole cycles at the pad, {cycles} expected")

    edges = []
    for low, high, edge in ((0.2, 0.8, "rise"), (0.8, 0.2, "fall")):
        first = measure.crossings(time[inside], value[inside], low * vdd, edge)
        second = measure.crossings(time[inside], value[inside], high * vdd, edge)
        for begin in first:
            after = second[second > begin]
            if len(after) == 0:
                continue
            if after[0] - begin > period / 2:
                raise MeasureError(f"{edge} edge at {begin:.4g} s never reaches {high:.0%} of vdd")
            edges.append(after[0] - begin)
    if not edges:
        raise MeasureError("no whole edge at the pad")
    return float(np.mean(duties)), max(edges) / period


def first_high_preset(time, clock, filtered, vdd, period, rising_to):
    """Start value of an RC filter whose input is high from the start of a run until its first
    falling edge, chosen so that the filter is on its settled ripple when that edge comes.

    rising_to is vdd for a filter of the clock itself and 0 for one of its complement.
    """
    rises = measure.crossings(time, clock, vdd / 2, "rise")
    falls = measure.crossings(time, clock, vdd / 2, "fall")
    if clock[0] < vdd / 2 or len(rises) < 2 or len(falls) < 2:
        raise MeasureError("a settling run must start high and have whole cycles")
    first = falls[0]
    fall = falls[-1]
    rise = rises[rises < fall][-1]
    if first <= fall - rise:
        return float(np.interp(fall - first, time, filtered))

    # The first high phase is longer than a settled one: start earlier on the same exponential.
    early, late = rise + 0.2 * (fall - rise), fall - 0.1 * (fall - rise)
    start, end = (np.interp(moment, time, filtered) - rising_to for moment in (early, late))
    if start * end <= 0 or abs(end) >= abs(start):
        raise MeasureError("the filter does not approach its input while the clock is high")
    tau = (late - early) / np.log(start / end)
    at_rise = np.interp(rise, time, filtered)
    return float(rising_to + (at_rise - rising_to) * np.exp((first - (fall - rise)) / tau))


def start_state(wave, rate, vdd, period):
    """(vc_hold, avg_out, avg_outb, vt, pad filter) to start a run of this rate from a settled one."""
    time, tap, pad = wave["time"], wave[f"v(tap{rate})"], wave["v(clk_out)"]
    hold = float(np.interp(time[-1] - period, time, wave[f"v(xtap{rate}.vc_hold)"]))
    average = first_high_preset(time, tap, wave[f"v(xtap{rate}.avg_out)"], vdd, period, vdd)
    averageb = first_high_preset(time, tap, wave[f"v(xtap{rate}.avg_outb)"], vdd, period, 0.0)
    vt = float(np.interp(time[-1] - period, time, wave["v(xout.vt)"]))
    pad_average = first_high_preset(time, pad, wave["v(xout.average)"], vdd, period, vdd)
    return hold, average, averageb, vt, pad_average


def main():
    corner = spicerun.Corner.from_environment()
    # BUFFER_SETTLING=1 runs each rate long enough to settle and prints the start state it ends in.
    settling = os.environ.get("BUFFER_SETTLING") == "1"
    duties = {}
    edges = []
    for rate in (0, 1, 2):
        folder = spicerun.run_deck(corner, DECK, f"rate{rate}", params=rate_settings(rate, corner, settling))
        nodes = [f"v(tap{rate})", f"v(xtap{rate}.vc_hold)", f"v(xtap{rate}.avg_out)", f"v(xtap{rate}.avg_outb)",
                 "v(xout.vt)", "v(xout.average)"]
        wave = measure.read_wrdata(folder / "pad.txt", ["v(clk_out)"] + nodes)
        period = 1e-6 / plan.RATE_MHZ[rate]
        duty, edge = pad_figures(wave["time"], wave["v(clk_out)"], corner.vdd, period, MEASURED)
        if settling:
            state = ", ".join(f"{value:.4f}" for value in start_state(wave, rate, corner.vdd, period))
            print(f"# preset {corner.name} rate {rate}: ({state})", flush=True)
        duties[rate] = 100 * duty
        edges.append(100 * edge)
        figure(f"duty_{int(plan.RATE_MHZ[rate])}_pct", duties[rate])
        figure(f"edge_{int(plan.RATE_MHZ[rate])}_pct", 100 * edge)
    figure("duty_min_pct", measure.worst(duties.values(), "min"))
    figure("duty_max_pct", measure.worst(duties.values(), "max"))
    figure("edge_max_pct", measure.worst(edges, "max"))
    figure("cpu_s", spicerun.cpu_seconds())


if __name__ == "__main__":
    spicerun.bench_main(main, "buffer")
