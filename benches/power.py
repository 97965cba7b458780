#!/usr/bin/env python3
"""Supply power of the whole transistor deck in lock at each rate, with the output path preset."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ambrate import measure, plan, power, spicerun, tuning  # noqa: E402
from ambrate.spicerun import figure  # noqa: E402

DECK = "power.sp"

# TUNING RUNS
TUNING_SPAN = 0.3          # lock voltage from vdd/2 and vdd/2 +- this

# Power is read over the last reference period of each run, which must open after the
# first clk_out edge. That edge comes about 1 ns after the tap's first edge. The
# 155.52 MHz tap first falls with fb, about 2.4 ns after the start, so that run ends
# after a second falling edge at the pad to show its rate.
STOP = {0: 8.4e-9, 1: 9.0e-9, 2: 10.3e-9}


def lock_point(corner, band):
    """(lock voltage, first rising fb edge) of the preset band, from three points of its tuning curve.

    The reference edge is placed on that fb edge.
    """
    middle = corner.vdd / 2
    points = [middle - TUNING_SPAN, middle, middle + TUNING_SPAN]

    # The band search has already run this band at vdd/2 for as long, so that run is
    # the middle point.
    outer = tuning.run_bands(corner, "tuning", [band], [points[0], points[2]], tuning.SEARCH_STOP)
    searched = measure.read_wrdata(corner.folder / f"search_band{band}" / f"band{band}_point0.txt",
                                   tuning.vectors(chain=False))
    waves = [outer[band, 0], searched, outer[band, 1]]
    frequencies = [tuning.oscillator_frequency(wave, tuning.SEARCH_SETTLE)[0] for wave in waves]
    coefficients = tuning.fit(points, frequencies)
    vlock = tuning.lock_voltage(coefficients, plan.OSCILLATOR_HZ, points[0], points[-1])
    return vlock, power.first_fb_edge(points, waves, vlock, corner.vdd)


def run_rate(corner, band, rate, vlock, ref_delay):
    """Power and the lock checks of the deck at one rate (power.RateRun)."""
    stop = STOP[rate]
    params = {"band": band, "rate": rate, "vlock": vlock, "ref_delay": ref_delay, "stop": stop,
              "maxstep": plan.MAX_STEP}
    folder = spicerun.run_deck(corner, DECK, f"rate{rate}", params=params)
    wave = measure.read_wrdata(folder / "power.txt", power.vectors(rate))
    return power.rate_run(wave, rate, stop, corner.vdd, vlock)


# The rows read the 1244.16 and 155.52 MHz modes. The 622.08 MHz mode costs about 165 s of
# CPU, so CI leaves it out and 'make power-rates' (POWER_ALL_RATES=1) runs all three.
RATES = (0, 2)
ALL_RATES = tuple(plan.RATE_MHZ)


def main():
    corner = spicerun.Corner.from_environment()
    rates = ALL_RATES if os.environ.get("POWER_ALL_RATES") == "1" else RATES

    # PRESET BAND AND LOCK
    band = tuning.search_band(corner, "search", plan.OSCILLATOR_HZ)
    vlock, ref_delay = lock_point(corner, band)
    figure("band", band)
    figure("vlock_v", vlock)
    figure("first_fb_ns", ref_delay * 1e9)

    # RATES
    powers = {}
    for rate in rates:
        run = run_rate(corner, band, rate, vlock, ref_delay)
        powers[rate] = run.power
        for name, value in power.rate_figures(rate, run).items():
            figure(name, value)
    for name, value in power.saving_figures(powers).items():
        figure(name, value)
    figure("cpu_s", spicerun.cpu_seconds())


if __name__ == "__main__":
    spicerun.bench_main(main, "power")
