#!/usr/bin/env python3
"""Jitter estimate of the 1244.16 MHz output at one corner, on the schematic netlists."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop as loop_bench  # noqa: E402
from ambrate import measure, noise, plan, plots, spicerun, transfer  # noqa: E402
from ambrate.spicerun import figure  # noqa: E402

OUTPUT_HZ = plan.RATE_MHZ[0] * 1e6
START_HZ = 10e3
STOP_HZ = 77.76e6
OFFSETS = np.logspace(math.log10(START_HZ), math.log10(STOP_HZ), 81)

# KICKS
# A 10 fC kick is about 1 % of the tank's peak charge and moves the crossings by at most
# 0.5 ps, which they resolve to some 0.01 ps at a 1 ps step. Half of a kick's
# shift comes in over about two cycles as the amplitude recovers, so kicks come six
# cycles apart.
KICKS = 20
KICK_CHARGE = 10e-15
KICK_EDGE = 1e-12
KICK_WIDTH = 2e-12
FIRST_KICK = 2.6e-9
SPACING_CYCLES = 6 + 1 / KICKS      # each kick lands a twentieth of a cycle later than the last
ISF_STEP = 1e-12                    # 200 steps a cycle
HARMONICS = 3

# BIAS POINTS
BIAS_POINTS = 8
TIE_OHM = 1.0

# Sources that are not built yet print no figure.
NOT_BUILT = {
    "detector and dividers in the loop": "no edge-noise deck for the pfd, cml_div2 and tspc_div2 stages yet",
    "output path": "no edge-noise deck for the tap buffer, rate mux and output driver yet",
}


# OSCILLATOR

def impulse_sensitivity(corner, lock):
    """ISF in rad/C at the kicks' phases, the wave of the kicked run, and the tank's period."""
    period = 1 / plan.OSCILLATOR_HZ
    spacing = SPACING_CYCLES * period
    stop = FIRST_KICK + (KICKS - 1) * spacing + 8 * period
    params = {"band": lock["band"], "vtune": lock["vlock"] - lock["tank"]["vstep"], "stop": stop,
              "maxstep": ISF_STEP, "charge": KICK_CHARGE, "width": KICK_WIDTH, "edge": KICK_EDGE,
              "first": FIRST_KICK, "spacing": spacing}
    params.update({f"preset_{name}": value for name, value in lock["tank"]["presets"].items()})
    folder = spicerun.run_deck(corner, "noise_isf.sp", "isf", params)
    wave = measure.read_wrdata(folder / "isf.txt", ["v(tankp)", "v(tankn)", "v(vctrl)"])
    difference = wave["v(tankp)"] - wave["v(tankn)"]

    edges = measure.crossings(wave["time"], difference, 0.0, "rise")
    settled = edges[(edges > FIRST_KICK - 1.5e-9) & (edges < FIRST_KICK)]
    if len(settled) < 4:
        raise measure.MeasureError("the tank gives fewer than four cycles ahead of the first kick")
    tank_period = float(np.mean(np.diff(settled)))
    kicks = FIRST_KICK + np.arange(KICKS) * spacing + KICK_EDGE + KICK_WIDTH / 2
    phases, shifts = noise.kick_shifts(wave["time"], difference, kicks, tank_period)
    return phases, shifts / KICK_CHARGE, wave, settled, tank_period


def bias_points(wave, settled, tank_period):
    """Tank voltages at equally spaced phases of the last whole cycle ahead of the first kick, and vctrl there."""
    start = settled[-2]
    times = start + np.arange(BIAS_POINTS) * tank_period / BIAS_POINTS
    tankp = np.interp(times, wave["time"], wave["v(tankp)"])
    tankn = np.interp(times, wave["time"], wave["v(tankn)"])
    inside = (wave["time"] >= start) & (wave["time"] <= settled[-1])
    vctrl = float(np.mean(wave["v(vctrl)"][inside]))
    return np.arange(BIAS_POINTS) / BIAS_POINTS, tankp, tankn, vctrl


def oscillator_noise(corner, lock, tank_hz, tankp, tankn, vctrl):
    """Tank noise current in A^2/Hz at each bias point, near the carrier and at each offset,
    and the sign in which the tail's current reaches the tank there."""
    params = {"band": lock["band"], "vtune": vctrl, "tie": TIE_OHM, "npoints": BIAS_POINTS}
    params.update({f"p{index}": value for index, value in enumerate(tankp)})
    params.update({f"n{index}": value for index, value in enumerate(tankn)})
    folder = spicerun.run_deck(corner, "noise_vco.sp", "vco_noise", params)

    # A current kicked into tankp and out of tankn appears twice across the two ties.
    def current_psd(path):
        frequency, density = noise.read_spectrum(path)
        return frequency, (density / (2 * TIE_OHM)) ** 2

    # The coil's loss is a stationary white source, taken at the carrier.
    frequency, coil = current_psd(folder / "coil.txt")
    coil_high = float(noise.at_frequencies(frequency, coil, [tank_hz])[0])
    high, low, signs = [], [], []
    for index in range(BIAS_POINTS):
        frequency, density = current_psd(folder / f"point{index}.txt")
        high.append(float(noise.at_frequencies(frequency, density, [tank_hz])[0]) + coil_high)
        low.append(noise.at_frequencies(frequency, density, OFFSETS) + coil_high)
        signs.append(-1.0 if noise.read_gain(folder / f"tail{index}.txt", "tail_gain") < 0 else 1.0)
    return np.array(high), np.array(low), np.array(signs)


# LOOP BLOCKS

def loop_noise(corner, fit, lock):
    """Pump output current noise weighted by the states of a locked cycle (A^2/Hz), and the
    filter's own noise on vctrl (V^2/Hz), at each offset."""
    folder = spicerun.run_deck(corner, "noise_loop.sp", "loop_noise",
                               {"trim": plan.PUMP_TRIM, "vlock": lock["vlock"], "tie": TIE_OHM})
    states, floors = [], []
    for name in ("up", "down", "off"):
        frequency, density = noise.read_spectrum(folder / f"pump_{name}.txt")
        current = (density / TIE_OHM) ** 2
        states.append(noise.at_frequencies(frequency, current, OFFSETS))
        floors.append(float(noise.at_frequencies(frequency, current, [plan.REFERENCE_HZ])[0]))

    # In lock each pump side is on for the detector's reset pulse, and up for the static
    # offset as well when fb lags.
    up = (fit.reset_s + max(fit.detector_offset_s, 0.0)) * plan.REFERENCE_HZ
    down = (fit.reset_s + max(-fit.detector_offset_s, 0.0)) * plan.REFERENCE_HZ
    pump = noise.gated_psd([up, down, 1 - up - down], states, floors)

    frequency, density = noise.read_spectrum(folder / "filter.txt")
    return pump, noise.at_frequencies(frequency, density ** 2, OFFSETS), (up, down)


# PLOT

# BENCH

def main():
    corner = spicerun.Corner.from_environment()
    fit, lock = loop_bench.fit_corner(corner, start=False)
    gain = transfer.LoopGain(lock["icp"], lock["kvco"], fit.r_ohm, fit.c1_f, fit.c2_f)
    figure("bandwidth_mhz", transfer.bandwidth_hz(gain) / 1e6)

    # OSCILLATOR
    phases, sensitivity, wave, settled, tank_period = impulse_sensitivity(corner, lock)
    coefficients = noise.isf_fit(phases, sensitivity, HARMONICS)
    mean, rms = noise.isf_mean_rms(coefficients)
    residual = sensitivity - noise.isf_value(coefficients, phases)
    figure("isf_kicks", len(phases))
    figure("isf_mean_rad_per_pc", mean * 1e-12)
    figure("isf_rms_rad_per_pc", rms * 1e-12)
    figure("isf_fit_residual_rad_per_pc", float(np.sqrt(np.mean(residual ** 2))) * 1e-12)
    figure("tank_mhz", 1e-6 / tank_period)
    np.savetxt(corner.folder / "isf.txt", np.column_stack([phases, sensitivity]), header="phase_cycles isf_rad_per_c")

    points, tankp, tankn, vctrl = bias_points(wave, settled, tank_period)
    high, low, signs = oscillator_noise(corner, lock, 1 / tank_period, tankp, tankn, vctrl)
    free = noise.oscillator_phase_psd(OFFSETS, noise.isf_value(coefficients, points), high, low, signs)
    figure("vco_free_dbc_100khz", float(np.interp(5.0, np.log10(OFFSETS), noise.dbc_per_hz(free))))
    figure("vco_free_dbc_1mhz", float(np.interp(6.0, np.log10(OFFSETS), noise.dbc_per_hz(free))))

    # LOOP
    pump_current, filter_voltage, (up, down) = loop_noise(corner, fit, lock)
    figure("pump_up_share", up)
    figure("pump_down_share", down)
    divide = (plan.OSCILLATOR_HZ / OUTPUT_HZ) ** 2
    sources = {
        "vco": noise.oscillator_through_loop(gain, OFFSETS, free) / divide,
        "pump": noise.pump_phase_psd(gain, OFFSETS, pump_current) / divide,
        "filter": noise.filter_phase_psd(gain, OFFSETS, filter_voltage) / divide,
    }
    for name, reason in NOT_BUILT.items():
        print(f"noise: {name} not built yet ({reason}), so it is left out of the total", file=sys.stderr)

    # JITTER
    squares = 0.0
    for name, psd in sources.items():
        jitter = noise.integrated_jitter(OFFSETS, psd, OUTPUT_HZ, START_HZ, STOP_HZ)
        figure(f"jitter_{name}_ps", jitter * 1e12)
        squares += jitter ** 2
    figure("jitter_rms_ps", math.sqrt(squares) * 1e12)
    total = sum(sources.values())
    figure("output_dbc_100khz", float(np.interp(5.0, np.log10(OFFSETS), noise.dbc_per_hz(total))))
    figure("output_dbc_1mhz", float(np.interp(6.0, np.log10(OFFSETS), noise.dbc_per_hz(total))))

    sources["sum of these"] = total
    plots.phase_noise(corner.folder / "phase_noise.png", OFFSETS,
                      {name: noise.dbc_per_hz(psd) for name, psd in sources.items()},
                      f"estimate at {corner.name}, schematic; detector, dividers and output path not built")
    np.savetxt(corner.folder / "phase_noise.txt", np.column_stack([OFFSETS] + list(sources.values())),
               header="offset_hz " + " ".join(name.replace(" ", "_") + "_rad2_per_hz" for name in sources))
    figure("cpu_s", spicerun.cpu_seconds())


if __name__ == "__main__":
    spicerun.bench_main(main, "noise")
