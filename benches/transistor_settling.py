#!/usr/bin/env python3
"""The whole transistor deck through the settling run, for the record: about an hour at typical."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ambrate import decks, measure, plan, spicerun, tuning  # noqa: E402
from ambrate.spicerun import figure  # noqa: E402
from loop import START_ERROR, SETTLE_STOP, fit_oscillator  # noqa: E402


def main():
    corner = spicerun.Corner.from_environment()
    band = plan.PRESET_BAND[corner.name]
    coefficients, _, points, _, _ = fit_oscillator(corner, band)
    vctrl = tuning.lock_voltage(coefficients, plan.OSCILLATOR_HZ, points[0], points[-1])
    figure("fit_vlock_v", vctrl)

    ref_delay, aligned = decks.locked_start(corner, band, vctrl, START_ERROR)
    vectors = ["v(ref_clk)", "v(fb)", "v(vctrl)"]
    # The whole deck costs about 12 s of one core a ns, so a shorter run can be asked for.
    stop = float(os.environ.get("SETTLING_STOP_US", SETTLE_STOP * 1e6)) * 1e-6
    figure("whole_stop_us", stop * 1e6)
    body = decks.whole(band, 0, vctrl, ref_delay, aligned + stop, vectors)
    body += "\n" + decks.control_block("whole", vectors)
    spicerun.run(corner, "whole", spicerun.deck_text(corner, "* settling run, whole transistor deck", body, decks.TOP), timeout=12 * 3600)

    wave = spicerun.waves(corner, "whole.txt", vectors)
    half = corner.vdd / 2
    references = measure.crossings(wave["time"], wave["v(ref_clk)"], half, "rise")
    feedback = measure.crossings(wave["time"], wave["v(fb)"], half, "rise")
    references = references[references > aligned - decks.PERIOD / 2]
    feedback = feedback[feedback > aligned - decks.PERIOD / 2]
    errors = measure.phase_errors(references[:-1], feedback)
    locked, offset, spread = measure.lock_figures(errors) if len(errors) >= 50 else (False, float("nan"), float("nan"))
    np.savetxt(corner.folder / "whole_errors.txt", np.column_stack([references[:len(errors)], errors]), header="time_s error_s")
    figure("whole_start_error_ps", errors[0] * 1e12)
    figure("whole_final_error_ps", errors[-1] * 1e12)
    figure("whole_offset_ps", offset * 1e12)
    figure("whole_spread_ps", spread * 1e12)
    figure("whole_time_us", measure.settling_time(references[:len(errors)] - aligned, errors, 0.01 * START_ERROR) * 1e6)
    figure("whole_locked", int(locked))
    figure("cpu_s", spicerun.cpu_seconds())


if __name__ == "__main__":
    spicerun.bench_main(main, "transistor settling")
