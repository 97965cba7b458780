#!/usr/bin/env python3
"""Supply power of the whole transistor deck in lock at each rate, with the output path preset."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ambrate import measure, plan, spicerun, tuning  # noqa: E402
from ambrate.spicerun import figure  # noqa: E402

DECK = "power.sp"
PERIOD = 1 / plan.REFERENCE_HZ

# TUNING RUNS
TUNING_SPAN = 0.3          # lock voltage from vdd/2 and vdd/2 +- this

# Power is read over the last reference period of each run, which must open after the
# first clk_out edge. That edge comes about 1 ns after the tap's first edge. The
# 155.52 MHz tap first falls with fb, about 2.4 ns after the start, so that run ends
# after a second falling edge at the pad to show its rate.
STOP = {0: 8.4e-9, 1: 9.0e-9, 2: 10.3e-9}
RATE_TOLERANCE = 0.01
LOCK_LIMIT = 100e-12       # fb against the reference edge placed on it


def first_fb_edge(points, waves, vlock, vdd):
    """First rising fb edge of the power deck at vlock, from div4 and div8 in tuning waves at points.

    div4 and div8 start high, so div8 first rises on the second rising div4 edge. div16
    starts low and fb high, so fb first rises on the third rising div8 edge, two stage
    delays on. div8's first edge and the stage delay are read at each point and taken at
    the lock voltage.
    """
    firsts, delays = [], []
    for vctrl, wave in zip(points, waves):
        div4 = measure.crossings(wave["time"], wave["v(div4)"], vdd / 2, "rise")
        div8 = measure.crossings(wave["time"], wave["v(div8)"], vdd / 2, "rise")
        if len(div4) < 2 or len(div8) < 1 or div8[0] < div4[1]:
            raise measure.MeasureError(f"div4 and div8 did not start from their preset state at {vctrl:.3f} V")
        firsts.append(div8[0])
        delays.append(div8[0] - div4[1])
    return float(np.interp(vlock, points, firsts) + 2 * 8 / plan.OSCILLATOR_HZ + 2 * np.interp(vlock, points, delays))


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
    return vlock, first_fb_edge(points, waves, vlock, corner.vdd)


def run_rate(corner, band, rate, vlock, ref_delay):
    """(power, clk_out frequency, fb lag behind the reference, changes of the tap's corrector and of vctrl) at one rate."""
    stop = STOP[rate]
    params = {"band": band, "rate": rate, "vlock": vlock, "ref_delay": ref_delay, "stop": stop,
              "maxstep": plan.MAX_STEP}
    folder = spicerun.run_deck(corner, DECK, f"rate{rate}", params=params)
    corrector = f"v(xana.xtap{rate}.vc)"
    wave = measure.read_wrdata(folder / "power.txt", ["v(ref_clk)", "v(fb)", "v(clk_out)", "v(vctrl)", "i(vdd)", corrector])
    time, half = wave["time"], corner.vdd / 2
    if time[-1] < stop * (1 - 1e-6):
        raise measure.MeasureError(f"rate {rate}: the run ended at {time[-1] * 1e9:.3f} ns")

    start = stop - PERIOD
    output = wave["v(clk_out)"]
    edges = np.sort(np.concatenate([measure.crossings(time, output, half, "rise"),
                                    measure.crossings(time, output, half, "fall")]))
    if len(edges) == 0 or edges[0] > start:
        raise measure.MeasureError(f"rate {rate}: clk_out was not running when the power window opened")
    rate_hz = measure.clock_frequency(time, output, half, plan.RATE_MHZ[rate] * 1e6, RATE_TOLERANCE)

    # ngspice gives a source's current flowing into its positive node.
    inside = time >= start
    current = -np.trapezoid(wave["i(vdd)"][inside], time[inside]) / (time[inside][-1] - time[inside][0])

    references = measure.crossings(time, wave["v(ref_clk)"], half, "rise")
    feedback = measure.crossings(time, wave["v(fb)"], half, "rise")
    if len(references) == 0 or len(feedback) == 0:
        raise measure.MeasureError(f"rate {rate}: no reference or fb edge in the run")
    lag = float(feedback[np.argmin(np.abs(feedback - references[0]))] - references[0])
    if abs(lag) > LOCK_LIMIT:
        raise measure.MeasureError(f"rate {rate}: fb {lag * 1e12:.0f} ps from the reference, so the deck is not in lock")

    drift = np.interp([start, stop], time, wave[corrector])
    return corner.vdd * current, rate_hz, lag, float(drift[1] - drift[0]), float(wave["v(vctrl)"][-1] - vlock)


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
        powers[rate], rate_hz, lag, drift, vctrl_change = run_rate(corner, band, rate, vlock, ref_delay)
        name = int(plan.RATE_MHZ[rate])
        figure(f"p{name}_mw", powers[rate] * 1e3)
        figure(f"clk_out{rate}_mhz", rate_hz / 1e6)
        figure(f"lag{rate}_ps", lag * 1e12)
        figure(f"corrector{rate}_drift_mv", drift * 1e3)
        figure(f"vctrl{rate}_change_mv", vctrl_change * 1e3)
    figure("saving_155_mw", (powers[0] - powers[2]) * 1e3)
    figure("cpu_s", spicerun.cpu_seconds())


if __name__ == "__main__":
    spicerun.bench_main(main, "power")
