#!/usr/bin/env python3
"""Closed loop at one corner, in the two-run form.

The settling run has transistor detector, pump, filter and bias around a behavioural
oscillator and divider chain fitted at this corner. The second run is ten reference
cycles of the whole transistor deck, started in lock.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ambrate import decks, measure, plan, plots, spicerun, tuning  # noqa: E402
from ambrate.spicerun import figure  # noqa: E402

SETTLE_STOP = 2.5e-6
START_ERROR = 100e-12      # fb lags the reference at the start of the settling run
CYCLES_LAG = 30e-12        # fb lag at the start of the transistor cycles
CYCLES = 10
EDGE_GAIN = 47             # tanh slope of the behavioural fb edge, 30 ps from 20 to 80 %
DIVIDER_OHMS = 600         # output resistance of the last TSPC buffer


# OSCILLATOR AND DIVIDER FIT

def fit_oscillator(corner, band):
    low, high = 0.3, corner.vdd - 0.3
    points = np.linspace(low, high, 5)
    results = tuning.measure_points(corner, "tuning", band, points, 14e-9, 4e-9)
    frequencies = np.array([frequency for frequency, _ in results])
    coefficients = tuning.fit(points, frequencies)
    middle = results[len(points) // 2][1]
    delays = tuning.stage_delays(middle, corner.vdd, 4e-9)
    counts = tuning.count_ratio(middle, "fb", corner.vdd, 4e-9)
    return coefficients, frequencies, points, sum(delays), counts


# SETTLING RUN

def settling_deck(coefficients, vctrl, divider_delay, lead):
    a0, a1, a2 = coefficients
    target = plan.OSCILLATOR_HZ
    frequency = f"({a0:.9e} + {a1:.9e}*v(vctrl) + {a2:.9e}*v(vctrl)*v(vctrl))"
    return "\n".join([
        "vdd vdd 0 {vdd}",
        decks.level("bias_en", 1), decks.level("hold", 0), decks.level("bypass", 0), decks.level("ext_clk", 0),
        decks.level("cp_en", 1),
        *[decks.level(f"trim{index}", bit) for index, bit in enumerate(plan.bits(plan.PUMP_TRIM, 3))],
        decks.reference(decks.PERIOD),
        "xbias vdd 0 bias_en vmid iref_cp iref_vco iref_div iref_out bias",
        "xwbias 0 vmid iref_cp iref_vco iref_div iref_out wires_bias",
        "xpfd vdd 0 ref_clk fb ext_clk bypass up upb dn dnb pfd",
        "xwpfd 0 up upb dn dnb wires_pfd",
        "xcp vdd 0 iref_cp vmid up upb dn dnb trim0 trim1 trim2 cp_en hold vctrl cp",
        "xwcp 0 vctrl wires_cp",
        "xlpf vctrl 0 lpf",
        "xwlpf 0 vctrl wires_lpf",
        "* behavioural oscillator and divider chain, fitted at this corner",
        "* lead is how far fb runs ahead of an exact 155.52 MHz clock, in ps",
        f"blead 0 lead i = ({frequency} / {target:.9e} - 1) * 1e12",
        "clead lead 0 1",
        "rlead lead 0 1e15",
        f"bfb fb_drive 0 v = {{vdd}} * 0.5 * (1 + tanh({EDGE_GAIN} * sin(2 * pi * {plan.REFERENCE_HZ:.9e} * (time + v(lead) * 1e-12 - {divider_delay:.6e}))))",
        f"rfb fb_drive fb {DIVIDER_OHMS}",
        "xwfb 0 fb wires_tspc_div2",
        f".ic v(vctrl)={vctrl:.6f} v(xlpf.zero)={vctrl:.6f} v(lead)={lead:.6f}",
        ".options method=trap",
        ".save v(ref_clk) v(fb) v(vctrl) v(lead) v(up) v(dn)",
        f".tran 1p {SETTLE_STOP:.4e} 0 20p",
        decks.control_block("settle", ["v(lead)", "v(vctrl)", "v(ref_clk)", "v(fb)"]),
    ])


def detector_errors(wave, vdd):
    """Phase error at the detector's inputs for every reference edge: fb minus reference."""
    references = measure.crossings(wave["time"], wave["v(ref_clk)"], vdd / 2, "rise")
    feedback = measure.crossings(wave["time"], wave["v(fb)"], vdd / 2, "rise")
    references = references[references < feedback[-1] + decks.PERIOD / 4]
    return references, measure.phase_errors(references, feedback)


# TRANSISTOR CYCLES

def transistor_cycles(corner, band, vctrl):
    ref_delay, aligned = decks.locked_start(corner, band, vctrl, CYCLES_LAG)
    stop = aligned + (CYCLES + 0.5) * decks.PERIOD
    vectors = ["v(ref_clk)", "v(fb)", "v(tankp)", "v(tankn)", "v(vctrl)", "v(xana.xlpf.zero)"]
    body = decks.whole(band, 0, vctrl, ref_delay, stop, vectors) + "\n" + decks.control_block("cycles", vectors)
    spicerun.run(corner, "cycles", spicerun.deck_text(corner, "* ten reference cycles on transistors", body, decks.TOP))
    wave = spicerun.waves(corner, "cycles.txt", vectors)
    half = corner.vdd / 2
    feedback = measure.crossings(wave["time"], wave["v(fb)"], half, "rise")
    feedback = feedback[feedback > aligned - decks.PERIOD / 4][:CYCLES + 1]
    if len(feedback) < CYCLES + 1:
        raise measure.MeasureError(f"{len(feedback)} fb edges in the transistor cycles, {CYCLES + 1} needed")
    oscillator = measure.crossings(wave["time"], wave["v(tankp)"] - wave["v(tankn)"], 0.0, "rise")
    counts = [measure.count_between(oscillator, start, stop) for start, stop in zip(feedback[:-1], feedback[1:])]
    references = measure.crossings(wave["time"], wave["v(ref_clk)"], half, "rise")
    references = references[(references > aligned - decks.PERIOD / 2) & (references < feedback[-1] + decks.PERIOD / 4)]
    errors = measure.phase_errors(references, feedback)
    # Charge on the filter, read at the same phase of a cycle at both ends.
    first, last = feedback[0] - decks.PERIOD / 4, feedback[-1] - decks.PERIOD / 4
    zero = np.interp([first, last], wave["time"], wave["v(xana.xlpf.zero)"])
    start = float(np.interp(first, wave["time"], wave["v(vctrl)"]))
    return counts, errors, zero[1] - zero[0], start


def main():
    corner = spicerun.Corner.from_environment()
    band = plan.PRESET_BAND[corner.name]
    figure("band", band)

    coefficients, frequencies, points, divider_delay, fit_counts = fit_oscillator(corner, band)
    low, high = points[0], points[-1]
    vctrl = tuning.lock_voltage(coefficients, plan.OSCILLATOR_HZ, low, high)
    figure("fit_low_mhz", frequencies[0] / 1e6)
    figure("fit_high_mhz", frequencies[-1] / 1e6)
    figure("fit_vlock_v", vctrl)
    figure("fit_kvco_mhz_per_v", tuning.gain(coefficients, vctrl) / 1e6)
    figure("fit_divider_delay_ps", divider_delay * 1e12)
    figure("fit_count_min", min(fit_counts))
    figure("fit_count_max", max(fit_counts))

    # The first reference edge is at one period, and fb starts START_ERROR behind it.
    lead = (divider_delay - START_ERROR) * 1e12
    body = settling_deck(coefficients, vctrl, divider_delay, lead)
    spicerun.run(corner, "settle", spicerun.deck_text(corner, "* settling run, behavioural oscillator and dividers", body, decks.TOP))
    wave = spicerun.waves(corner, "settle.txt", ["v(lead)", "v(vctrl)", "v(ref_clk)", "v(fb)"])
    times, errors = detector_errors(wave, corner.vdd)
    locked, offset, spread = measure.lock_figures(errors)
    figure("settle_start_error_ps", errors[0] * 1e12)
    figure("settle_final_error_ps", errors[-1] * 1e12)
    figure("settle_offset_ps", offset * 1e12)
    figure("settle_spread_ps", spread * 1e12)
    figure("settle_residual_ps", (errors[-1] - offset) * 1e12)
    figure("settle_time_us", measure.settling_time(times, errors, 0.01 * START_ERROR) * 1e6)
    figure("settle_vctrl_end_v", float(wave["v(vctrl)"][-1]))
    np.savetxt(corner.folder / "settle_errors.txt", np.column_stack([times, errors]), header="time_s error_s")
    plots.lock_transient(corner.folder / "lock_transient.png", times, errors, wave,
                         f"settling run at {corner.name}: transistor pfd, cp, lpf, bias; fitted oscillator and dividers")

    counts, cycle_errors, zero_change, vctrl_start = transistor_cycles(corner, band, vctrl)
    figure("cycles_vctrl_start_v", vctrl_start)
    right_sign = zero_change > 0 if CYCLES_LAG > 0 else zero_change < 0
    figure("cycles_count_min", min(counts))
    figure("cycles_count_max", max(counts))
    figure("cycles_first_error_ps", cycle_errors[0] * 1e12)
    figure("cycles_last_error_ps", cycle_errors[-1] * 1e12)
    figure("cycles_filter_change_uv", zero_change * 1e6)
    figure("cycles_right_sign", int(right_sign))

    all_counts = set(counts) == {plan.FEEDBACK_DIVIDE}
    figure("locked", int(bool(locked and all_counts and right_sign)))
    figure("cpu_s", spicerun.cpu_seconds())


if __name__ == "__main__":
    spicerun.bench_main(main, "loop")
