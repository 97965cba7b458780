#!/usr/bin/env python3
"""The whole transistor deck through the settling run, for the record: hours at typical."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from ambrate import measure, spicerun  # noqa: E402
from ambrate.spicerun import figure  # noqa: E402
from loop import PERIOD, SETTLE_STOP, START_ERROR, first_feedback, fit_corner, start_in_lock  # noqa: E402


def main():
    corner = spicerun.Corner.from_environment()
    fit, lock = fit_corner(corner, start=False)

    # The whole deck costs about 12 s of one core a ns, so a shorter run can be asked for.
    stop = float(os.environ.get("SETTLING_STOP_US", SETTLE_STOP * 1e6)) * 1e-6
    figure("whole_stop_us", stop * 1e6)
    first = first_feedback(lock)
    params = start_in_lock(lock)
    params.update({"ref_delay": first - START_ERROR, "stop": first + stop})
    folder = spicerun.run_deck(corner, "whole.sp", "whole", params, timeout=12 * 3600)

    wave = measure.read_wrdata(folder / "whole.txt", ["v(ref_clk)", "v(fb)", "v(vctrl)"])
    half = corner.vdd / 2
    references = measure.crossings(wave["time"], wave["v(ref_clk)"], half, "rise")
    feedback = measure.crossings(wave["time"], wave["v(fb)"], half, "rise")
    references = references[references < feedback[-1] - PERIOD / 2]
    errors = measure.phase_errors(references, feedback)
    times = references - references[0]
    np.savetxt(corner.folder / "whole_errors.txt", np.column_stack([times, errors]), header="time_s error_s")
    figure("whole_start_error_ps", errors[0] * 1e12)
    figure("whole_final_error_ps", errors[-1] * 1e12)
    figure("whole_peak_error_ps", errors[np.argmax(np.abs(errors))] * 1e12)
    if len(errors) >= 50:
        locked, offset, spread = measure.lock_figures(errors, reference=references, feedback=feedback)
        figure("whole_offset_ps", offset * 1e12)
        figure("whole_spread_ps", spread * 1e12)
        figure("whole_time_us", measure.settling_time(times, errors, 0.01 * START_ERROR) * 1e6)
        figure("whole_locked", int(locked))
    else:
        print(f"transistor settling: {len(errors)} cycles, too few for the lock rule's 50", file=sys.stderr)
    figure("cpu_s", spicerun.cpu_seconds())


if __name__ == "__main__":
    spicerun.bench_main(main, "transistor settling")
