#!/usr/bin/env python3
"""Band chosen at one end of the supply and temperature range, lock voltage of that band at the other end."""

import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ambrate import measure, plan, spicerun, tuning  # noqa: E402
from ambrate.spicerun import figure  # noqa: E402

STOP = 2.5e-9
SETTLE = 1.0e-9
WINDOW = 0.3             # the pump's compliance, from either rail
LOCK_OFFSET = 0.22
# Ends of the supply and temperature range; each band found at one end is locked at the opposite one.
ENDS = {"low_hot": (1.14, 125), "high_cold": (1.26, -40), "low_cold": (1.14, -40), "high_hot": (1.26, 125)}
OPPOSITE = {"low_hot": "high_cold", "high_cold": "low_hot", "low_cold": "high_hot", "high_hot": "low_cold"}


def at_end(corner, end):
    """The process corner at another supply and temperature, through a header of its own."""
    vdd, temp = ENDS[end]
    text = corner.header.read_text()
    text, temps = re.subn(r"^\.temp\s+\S+", f".temp {temp}", text, flags=re.M)
    text, supplies = re.subn(r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", text, flags=re.M)
    if temps != 1 or supplies != 1:
        raise spicerun.SimulationError(f"{corner.header} does not set .temp and vdd once each")
    header = corner.folder / f"header_{end}.spice"
    header.write_text(text)
    return replace(corner, vdd=vdd, temp=temp, header=header)


def tuning_curve(corner, name, band):
    """Frequencies of a band across the pump's window, with the lock offsets around vmid among them."""
    middle = corner.vdd / 2
    points = [WINDOW, middle - LOCK_OFFSET, middle, middle + LOCK_OFFSET, corner.vdd - WINDOW]
    results = tuning.measure_points(corner, name, band, points, STOP, SETTLE, chain=False)
    return points, [frequency for frequency, _ in results]


def lock_point(points, frequencies, target):
    """vctrl at which the band meets the target, from a cubic through the curve.

    A target beyond the curve's ends is placed on the end's tangent, so a band that
    cannot reach gives a lock voltage outside the window instead of no figure.
    """
    coefficients = tuning.fit(points, frequencies, degree=3)
    if target < frequencies[0]:
        return points[0] - (frequencies[0] - target) / tuning.gain(coefficients, points[0])
    if target > frequencies[-1]:
        return points[-1] + (target - frequencies[-1]) / tuning.gain(coefficients, points[-1])
    return tuning.lock_voltage(coefficients, target, points[0], points[-1])


def main():
    corner = spicerun.Corner.from_environment()
    ends = {end: at_end(corner, end) for end in ENDS}

    # SEARCH AT EACH END
    found = {end: tuning.search_band(ends[end], f"search_{end}", plan.OSCILLATOR_HZ) for end in ENDS}
    for end, band in found.items():
        figure(f"band_{end}", band)

    # LOCK AT THE OPPOSITE END
    margins, gains = [], {}
    for end, band in found.items():
        other = ends[OPPOSITE[end]]
        points, frequencies = tuning_curve(other, f"curve_{OPPOSITE[end]}_band{band}", band)
        vlock = lock_point(points, frequencies, plan.OSCILLATOR_HZ)
        margin = min(vlock - WINDOW, other.vdd - WINDOW - vlock)
        margins.append(margin)
        figure(f"vlock_{end}_to_{OPPOSITE[end]}_v", vlock)
        figure(f"margin_{end}_to_{OPPOSITE[end]}_v", margin)
        coefficients = tuning.fit(points, frequencies, degree=3)
        slopes = [tuning.gain(coefficients, vctrl) / 1e6 for vctrl in points[1:4]]
        gains.setdefault(other.temp, []).extend(slopes)
        figure(f"kvco_min_{OPPOSITE[end]}_mhz_per_v", measure.worst(slopes, "min"))
        figure(f"drift_{end}_to_{OPPOSITE[end]}_mhz", (np.interp(other.vdd / 2, points, frequencies) - plan.OSCILLATOR_HZ) / 1e6)

    figure("margin_min_v", measure.worst(margins, "min"))
    figure("kvco_min_cold_mhz_per_v", measure.worst(gains[min(gains)], "min"))
    figure("kvco_min_hot_mhz_per_v", measure.worst(gains[max(gains)], "min"))
    figure("cpu_s", spicerun.cpu_seconds())


if __name__ == "__main__":
    spicerun.bench_main(main, "drift")
