#!/usr/bin/env python3
"""Oscillator bands at one corner, with the coil and the real divider load."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ambrate import measure, plan, spicerun, tuning  # noqa: E402
from ambrate.spicerun import figure  # noqa: E402

STOP = 7e-9
SETTLE = 3.5e-9
KVCO_OFFSET = 0.22
KVCO_STEP = 0.02


def main():
    corner = spicerun.Corner.from_environment()
    low, high = 0.3, corner.vdd - 0.3
    middle = corner.vdd / 2

    # BAND EDGES
    edges, counts = {}, []
    for band in range(16):
        results = tuning.measure_points(corner, f"band{band:02d}", band, [low, high], STOP, SETTLE, chain=False)
        edges[band] = (results[0][0], results[1][0])
        figure(f"band{band:02d}_low_mhz", edges[band][0] / 1e6)
        figure(f"band{band:02d}_high_mhz", edges[band][1] / 1e6)
        if band in (0, 15):
            for _, wave in results:
                counts += tuning.count_ratio(wave, "div4", corner.vdd, SETTLE)

    every = [frequency for pair in edges.values() for frequency in pair]
    figure("cover_low_ghz", measure.worst(every, "min") / 1e9)
    figure("cover_high_ghz", measure.worst(every, "max") / 1e9)
    # Code 0 is the highest band, so band k + 1 lies below band k.
    overlaps = [edges[band + 1][1] - edges[band][0] for band in range(15)]
    figure("overlap_min_mhz", measure.worst(overlaps, "min") / 1e6)
    figure("width_min_mhz", measure.worst([high_f - low_f for low_f, high_f in edges.values()], "min") / 1e6)

    # DIVIDER COUNT AT THE END BANDS
    figure("count_min", min(counts))
    figure("count_max", max(counts))

    # GAIN AROUND VMID, BAND NEAREST THE TARGET
    nearest = min(edges, key=lambda band: abs(np.mean(edges[band]) - plan.OSCILLATOR_HZ))
    figure("nearest_band", nearest)
    points = [centre + sign * KVCO_STEP for centre in (middle - KVCO_OFFSET, middle, middle + KVCO_OFFSET) for sign in (-1, 1)]
    results = tuning.measure_points(corner, "kvco", nearest, points, STOP, SETTLE, chain=False)
    frequencies = [frequency for frequency, _ in results]
    gains = [(frequencies[index + 1] - frequencies[index]) / (2 * KVCO_STEP) / 1e6 for index in (0, 2, 4)]
    figure("kvco_low_mhz_per_v", gains[0])
    figure("kvco_mid_mhz_per_v", gains[1])
    figure("kvco_high_mhz_per_v", gains[2])
    figure("kvco_min_mhz_per_v", measure.worst(gains, "min"))
    figure("mid_mhz", (frequencies[2] + frequencies[3]) / 2 / 1e6)
    figure("cpu_s", spicerun.cpu_seconds())


if __name__ == "__main__":
    spicerun.bench_main(main, "vco")
