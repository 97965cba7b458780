#!/usr/bin/env python3
"""Supply power of the whole transistor deck, preset in lock, at each rate."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ambrate import decks, measure, plan, spicerun, tuning  # noqa: E402
from ambrate.spicerun import figure  # noqa: E402

RUN = 60e-9
# Power is averaged over the last seven reference periods, a whole number of periods at
# every rate, once the tap buffer's duty-cycle corrector has settled.
WINDOW = 7 / plan.REFERENCE_HZ


def vctrl_preset(corner, band):
    """The lock voltage of the preset band, from three points of its own tuning curve."""
    points = [0.3, corner.vdd / 2, corner.vdd - 0.3]
    results = tuning.measure_points(corner, "tuning", band, points, 7e-9, 3.5e-9, chain=False)
    coefficients = tuning.fit(points, [frequency for frequency, _ in results])
    return tuning.lock_voltage(coefficients, plan.OSCILLATOR_HZ, points[0], points[-1])


def run_rate(corner, band, rate, vctrl, ref_delay, aligned):
    stop = aligned + RUN
    vectors = ["i(vdd)", "v(clk_out)"]
    body = decks.whole(band, rate, vctrl, ref_delay, stop, vectors) + "\n" + decks.control_block(f"rate{rate}", vectors)
    spicerun.run(corner, f"rate{rate}", spicerun.deck_text(corner, f"* whole deck in lock, rate {rate}", body, decks.TOP))
    wave = spicerun.waves(corner, f"rate{rate}.txt", vectors)
    time = wave["time"]
    inside = time >= stop - WINDOW
    # ngspice gives a source's current flowing into its positive node.
    power = -corner.vdd * np.trapezoid(wave["i(vdd)"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    edges = measure.crossings(time, wave["v(clk_out)"], corner.vdd / 2, "rise")
    edges = edges[edges >= stop - WINDOW]
    return power, measure.frequency(edges)


def main():
    corner = spicerun.Corner.from_environment()
    band = plan.PRESET_BAND[corner.name]
    vctrl = vctrl_preset(corner, band)
    figure("vlock_v", vctrl)
    ref_delay, aligned = decks.locked_start(corner, band, vctrl, 0.0)

    # The three rates are independent runs, one ngspice each, so they run side by side.
    with ThreadPoolExecutor(max_workers=3) as pool:
        runs = {rate: pool.submit(run_rate, corner, band, rate, vctrl, ref_delay, aligned) for rate in (0, 1, 2)}
    powers = {}
    for rate, done in runs.items():
        powers[rate], output = done.result()
        figure(f"p{int(plan.RATE_MHZ[rate])}_mw", powers[rate] * 1e3)
        figure(f"clk_out{rate}_mhz", output / 1e6)
    figure("saving_155_mw", (powers[0] - powers[2]) * 1e3)
    figure("cpu_s", spicerun.cpu_seconds())


if __name__ == "__main__":
    spicerun.bench_main(main, "power")
