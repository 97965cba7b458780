import numpy as np

from . import fit, measure, plan, spicerun, tuning
from .measure import MeasureError

# BIAS PART
BIAS_ON = 0.2e-9
BIAS_WAIT = 1.65e-6        # the sequencer's BIAS state
# Nothing oscillates before the oscillator enable. Against a 100 ps step, 1 ns moved the
# bias start by 0.5 to 1 ns at the three corners and no node of the state by more than
# 0.15 mV, for an eighth of the CPU time (doc/model.rst).
BIAS_STEP = 1e-9

# OSCILLATOR PART
VCO_ON = 0.2e-9
VCO_RUN = 30e-9
SETTLED = 0.02             # share of the settled amplitude
STEADY = 3e-9              # the settled amplitude is the mean over the run's last stretch
LEAST = 0.3                # a smaller settled amplitude is a tank that never started


def bias_start(path, start=BIAS_ON):
    """Time from the bias enable until the pump's reference stays within 5 % of its final value."""
    wave = measure.read_wrdata(path, ["i(vsense_cp)"])
    return fit.settling_time(wave["time"], wave["i(vsense_cp)"], start)


def oscillator_start(path, enable, share=SETTLED, steady=STEADY, least=LEAST):
    """Time from the oscillator enable until the tank's cycle amplitude stays within share of its settled value.

    The settled value is the mean over the last steady seconds of the run, and the run must
    end settled: the first and second halves of that stretch must agree within share / 4.
    """
    wave = measure.read_wrdata(path, ["v(tankp)", "v(tankn)"])
    time, difference = wave["time"], wave["v(tankp)"] - wave["v(tankn)"]
    try:
        edges, amplitudes = tuning.cycle_amplitudes(time, difference)
    except MeasureError as error:
        raise MeasureError(f"{error}: it never started") from None
    starts = edges[:-1]
    keep = starts > enable
    starts, amplitudes = starts[keep], amplitudes[keep]
    if len(starts) < 4:
        raise MeasureError(f"the tank made {len(starts)} cycles after its enable: it never started")

    tail = starts >= time[-1] - steady
    if tail.sum() < 4:
        raise MeasureError(f"the tank made {tail.sum()} cycles in the last {steady * 1e9:.1f} ns of the run: "
                           "it never started, or it stopped")
    settled = float(np.mean(amplitudes[tail]))
    if settled < least:
        raise MeasureError(f"the tank reached only {settled:.3f} V of amplitude after its enable: it never started")
    halves = np.array_split(amplitudes[tail], 2)
    drift = abs(float(np.mean(halves[1]) - np.mean(halves[0]))) / settled
    if drift > share / 4:
        raise MeasureError(f"the tank's amplitude still moves by {drift * 100:.2f} % at the end of the run")

    outside = np.nonzero(np.abs(amplitudes / settled - 1) > share)[0]
    if not len(outside):
        return float(starts[0] - enable), settled
    if outside[-1] + 1 >= len(starts):
        raise MeasureError("the tank's amplitude is outside its settled band at the end of the run")
    return float(starts[outside[-1] + 1] - enable), settled


def start_times(corner, band, run=VCO_RUN):
    """Bias and oscillator start times at the corner, from the two parts of the start-up run.

    The bias part runs at a long step up to the oscillator enable and leaves its node
    voltages in state.ic, and the oscillator part starts from them at the project's step.
    Returns bias_start_s, vco_start_s (from vco_en), the settled amplitude, and the highest
    tank node over the whole oscillator part and over its settled end.
    """
    first = spicerun.run_deck(corner, "fit_start.sp", "start_bias",
                              {"band": band, "bias_on": BIAS_ON, "stop": BIAS_WAIT, "maxstep": BIAS_STEP})
    state = first / "state.ic"
    if not state.is_file():
        raise MeasureError(f"the bias part left no state file {state}")
    bias = bias_start(first / "bias.txt")

    second = spicerun.run_deck(corner, "fit_start_vco.sp", "start_vco",
                               {"band": band, "vco_on": VCO_ON, "stop": run, "maxstep": plan.MAX_STEP},
                               includes=[str(state)])
    oscillator, amplitude = oscillator_start(second / "start.txt", VCO_ON)
    wave = measure.read_wrdata(second / "start.txt", ["v(tankp)", "v(tankn)"])
    peak = np.maximum(wave["v(tankp)"], wave["v(tankn)"])
    running = wave["time"] >= wave["time"][-1] - STEADY
    return {"bias_start_s": bias, "vco_start_s": oscillator, "amplitude_v": amplitude,
            "tank_peak_v": float(peak.max()), "running_peak_v": float(peak[running].max())}
