#!/usr/bin/env python3
"""Oscillator bands, gain, divider count and start-up gain at one corner, on the bias cell's current."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ambrate import plan, spicerun, tuning  # noqa: E402
from ambrate.spicerun import figure  # noqa: E402

STOP = 2.5e-9
SETTLE = 1.0e-9
# The end bands run longer, so that the divider count is read on whole periods once the
# divider's delay has settled; a period still moving by a fraction of a cycle miscounts.
END_STOP = 3.3e-9
COUNT_FROM = 1.2e-9


def main():
    corner = spicerun.Corner.from_environment()
    low, high = 0.3, corner.vdd - 0.3
    middle = corner.vdd / 2
    amplitudes = []

    # BANDS AT BOTH WINDOW ENDS AND VMID
    window = [low, middle, high]
    waves = tuning.run_bands(corner, "bands", range(1, 15), window, STOP)
    for band in (0, 15):
        waves.update(tuning.run_bands(corner, f"band{band:02d}", [band], window, END_STOP))
    bands = {}
    for band in range(16):
        bands[band] = tuple(tuning.oscillator_frequency(waves[band, index], SETTLE)[0] for index in range(3))
        amplitudes += [tuning.amplitude(waves[band, index], SETTLE) for index in range(3)]
    tuning.print_figures(tuning.band_figures(bands))
    tuning.print_calibration(tuning.calibration(bands))
    tails = [tuning.tail_current(waves[band, index], SETTLE) for band in (0, 15) for index in (0, 2)]

    # DIVIDER COUNT AT THE END BANDS
    counts = []
    for band in (0, 15):
        for index in (0, 2):
            counts += tuning.count_ratio(waves[band, index], "div4", corner.vdd, COUNT_FROM)

    # GAIN AROUND VMID, BAND NEAREST THE TARGET
    # The search reads the vmid points above instead of running its own.
    known = {band: bands[band][1] for band in range(16)}
    nearest = tuning.search_band(corner, "search", plan.OSCILLATOR_HZ, known=known)
    figure("nearest_band", nearest)
    results = tuning.measure_points(corner, "kvco", nearest, tuning.lock_points(middle), STOP, SETTLE, chain=False)
    frequencies = [frequency for frequency, _ in results]
    amplitudes += [tuning.amplitude(wave, SETTLE) for _, wave in results]
    tuning.print_figures(tuning.kvco_figures(frequencies))

    # START-UP GAIN, WORST BAND AT THE LOW END OF VCTRL
    # An extraction numbers its devices, so the pair is probed under the name that its
    # terminals find in the cell's netlist.
    pair = tuning.pair_probe(tuning.cross_pair(corner.netlist.read_text()))
    folder = spicerun.run_deck(corner, "vco_tb.sp", "startup", params={"code": 15, "vtune": low, **pair})
    small_signal = tuning.echoed(folder / "ngspice.log", ["startup_gain", "gm_ms", "loss_ms", "resonance_mhz"])
    figure("startup_gain", small_signal["startup_gain"])
    figure("startup_gm_ms", small_signal["gm_ms"])
    figure("startup_loss_ms", small_signal["loss_ms"])

    tuning.print_figures(tuning.spread_figures(tails, counts, amplitudes))
    figure("cpu_s", spicerun.cpu_seconds())


if __name__ == "__main__":
    spicerun.bench_main(main, "vco")
