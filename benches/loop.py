#!/usr/bin/env python3
"""Block fit and loop model at one corner (model), then the closed loop in the two-run form (loop)."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ambrate import fit as fitting  # noqa: E402
from ambrate import lock as locking  # noqa: E402
from ambrate import measure, model, plan, plots, spicerun, startup, transfer, tuning, varactors  # noqa: E402
from ambrate import offset as offsets  # noqa: E402
from ambrate.spicerun import figure  # noqa: E402

PERIOD = 1 / plan.REFERENCE_HZ

# BLOCK FIT
DETECTOR_ERROR = 10e-12
# The pump's inner nodes take about 8 cycles to settle after the detectors start, and the
# offset moves by several ps until then (design review R21).
DETECTOR_CYCLES = 8
# The varactors' capacitance on vctrl falls by about a fifth over 0.3 V, so the filter is
# charged by a small current across the lock point: 2 uA moves vctrl some 40 mV in 200 ns.
FILTER_CURRENT = 2e-6
FILTER_BELOW = 0.015
# The varactors' charge state moves vctrl by up to 17 mV for the first ns of any run, so the
# charge starts later.
FILTER_DELAY = 5e-9
# The tank's amplitude still grows by 0.7 % from 1 to 2.5 ns, which read 3.7 MHz above the
# settled frequency at typical, so frequencies are read from 2.5 ns.
TUNING_STOP = 4.0e-9
TUNING_SETTLE = 2.5e-9
# The preset chain gives its first rising fb edge near 4.3 to 4.9 ns, after which every
# stage has risen once past TUNING_SETTLE, where the stage delays are read.
CHAIN_STOP = 6.0e-9
# Tuning points either side of vmid. Lock lands within 0.22 V of vmid, and at vctrl
# 0.3 V the fast corner's varactors can stop the oscillator deck's time step.
INNER = 0.1
OUTER = 0.25

# SETTLING RUN
START_ERROR = 100e-12      # fb lags the reference at the first edge
# The error stayed within 1 ps of its end by 1.32 to 1.60 us at 2.5 us runs, and the lock
# rule reads the last 50 cycles (0.32 us).
SETTLE_STOP = 2.0e-6
# The fitted oscillator is a phase integrator, but the pump's pulses are not. Against 10 ps,
# a 50 ps maximum step read the filter's pull-in tail about 6 ps too negative by 1.3 us at
# typical, and 20 ps stayed within 0.4 ps. The deck's tighter local error (trtol = 1) puts
# the steps on the edges instead: at 80 ps the typical run's offset came out -17.30 ps
# against -17.34 ps at 20 ps, within 0.75 ps of it at every cycle, for 28 % less CPU
# (doc/failures/cp-offset-drift.md).
SETTLE_STEP = 80e-12

# TRANSISTOR CYCLES
CYCLES = 10
CYCLES_LAG = 30e-12        # fb lag at the first reference edge
STOP_MARGIN = 0.3e-9       # past the eleventh fb edge, for an fb that drifts late


# BLOCKS

def fit_pump(corner):
    folder = spicerun.run_deck(corner, "fit_pump.sp", "pump", {"trim": plan.PUMP_TRIM})
    sweep = measure.read_wrdata(folder / "pump.txt", ["up_a", "down_a"], scale="v-sweep")
    return fitting.pump_tables(sweep["v-sweep"], sweep["up_a"], sweep["down_a"], corner.vdd)


def fit_detector(corner, fb_gain):
    folder = spicerun.run_deck(corner, "fit_detector.sp", "detector",
                               {"trim": plan.PUMP_TRIM, "vhold": corner.vdd / 2, "err": DETECTOR_ERROR,
                                "fref": plan.REFERENCE_HZ, "fb_gain": fb_gain, "cycles": DETECTOR_CYCLES})
    values = fitting.read_values(folder / "ngspice.log",
                                 ["reset_s", "charge_late_c", "charge_early_c", "error_late_s", "error_early_s"])
    gain, offset = fitting.detector_offset(values["charge_late_c"], values["charge_early_c"],
                                           values["error_late_s"], values["error_early_s"])
    if not 0 < values["reset_s"] < PERIOD / 4:
        raise measure.MeasureError(f"reset pulse of {values['reset_s'] * 1e12:.1f} ps")
    return values["reset_s"], gain, offset


def fit_filter(corner, vlock, varactor):
    start = vlock - FILTER_BELOW
    params = {"current": FILTER_CURRENT, "vstart": start, "delay": FILTER_DELAY, **branch_settings(varactor)}
    folder = spicerun.run_deck(corner, "fit_filter.sp", "filter", params)
    wave = measure.read_wrdata(folder / "filter.txt", ["v(vctrl)", "v(xlpf.zero)"])
    charging = wave["time"] >= FILTER_DELAY
    return fitting.filter_values(wave["time"][charging] - FILTER_DELAY, wave["v(vctrl)"][charging] - start,
                                 wave["v(xlpf.zero)"][charging] - start, FILTER_CURRENT)


# VARACTOR BRANCH

# The fit and settling decks include this branch, so it must hold the oscillator of the
# netlist under test.
BRANCH = spicerun.ROOT / "spice" / "varactors.spice"


def branch_settings(varactor):
    """Deck settings that hold the branch where the running oscillator holds it at the lock point."""
    return {"vbq": varactor["vbq"], "vtank": varactor["tank"], "gate_swing": varactor["swing"]}


def gate_state(wave, settle):
    """The varactor gates' swing (half their peak-to-peak, both sides' mean) and the tank nodes' mean."""
    edges, _ = tuning.settled_cycles(wave, settle)
    inside = (wave["time"] >= edges[0]) & (wave["time"] <= edges[-1])
    swing = np.mean([np.ptp(wave[node][inside]) / 2 for node in ("v(xvco.vgp)", "v(xvco.vgn)")])
    tank = np.mean([np.mean(wave[node][inside]) for node in ("v(tankp)", "v(tankn)")])
    return float(swing), float(tank)


def fit_start(corner, band):
    times = startup.start_times(corner, band)
    return times["bias_start_s"], times["vco_start_s"]


def filtered_presets(preset, targets):
    """The slow nodes' presets with the oscillator's filtered varactor bias (vbq) and tail gate
    (irefq) added at the running means of vb and iref_vco.

    With vco_fast low those two nodes hold their start through any run, and the operating
    point would otherwise leave them on the presets of vb and iref_vco.
    """
    return {**preset, "vbq": targets["vb"], "irefq": targets["iref"]}


def fit_oscillator(corner, band, check=True):
    """Band curves from a few points, the divider delays, the first fb edge of the preset chain,
    and the tank's start state at each point of the lock band."""
    low, middle, high = 0.3, corner.vdd / 2, corner.vdd - 0.3

    # The tank's start moves the varactor gates and the tail's bias for 20 to 200 ns, which
    # shifts the frequency by several MHz. A run without presets gives each node's target
    # and shift, and every later run starts those nodes where the running oscillator holds
    # them. The tail's bias relaxes partly within the read, so its shift shows only part of
    # its jump, and a second run from the first presets takes the rest.
    _, wave = tuning.measure_points(corner, "presets", band, [middle], TUNING_STOP, TUNING_SETTLE, chain=False)[0]
    first = tuning.tank_state(wave, TUNING_SETTLE)
    targets = tuning.settled_targets(first)
    preset = filtered_presets(tuning.presets(targets, first["shift"]), targets)
    _, wave = tuning.measure_points(corner, "presets_again", band, [middle], TUNING_STOP, TUNING_SETTLE, chain=False,
                                    preset=preset)[0]
    preset = filtered_presets(tuning.presets(targets, tuning.tank_state(wave, TUNING_SETTLE)["shift"]), targets)

    # Each point is placed at its effective control voltage, because the tank's start lifts
    # vctrl by some 20 mV within the run.
    outer = [middle - OUTER, middle - INNER, middle + INNER, middle + OUTER]
    results = tuning.measure_points(corner, "tuning", band, outer, TUNING_STOP, TUNING_SETTLE, chain=False, preset=preset)
    frequency, chain = tuning.measure_points(corner, "chain", band, [middle], CHAIN_STOP, TUNING_SETTLE, chain=True,
                                             preset=preset)[0]
    results.append((frequency, chain))
    states = [tuning.tank_state(wave, TUNING_SETTLE) for _, wave in results]
    measured = [(band, state["control"], found) for (found, _), state in zip(results, states)]

    # The bank step comes from a band six codes away, and the next band checks the model.
    far = band + 6 if band < 8 else band - 6
    far_frequency, far_wave = tuning.measure_points(corner, "far", far, [middle], TUNING_STOP, TUNING_SETTLE,
                                                    chain=False, preset=preset)[0]
    measured.append((far, tuning.tank_state(far_wave, TUNING_SETTLE)["control"], far_frequency))
    coefficients, _ = fitting.band_model(measured, corner.vdd, low, high)
    check_error = math.nan
    if check:
        neighbour = band + 1 if band < 15 else band - 1
        found, wave = tuning.measure_points(corner, "check", neighbour, [middle], TUNING_STOP, TUNING_SETTLE,
                                            chain=False, preset=preset)[0]
        check_error = fitting.band_frequency(coefficients[neighbour], tuning.tank_state(wave, TUNING_SETTLE)["control"]) - found

    for state, (_, wave) in zip(states, results):
        state["gate_swing"], state["tank_mean"] = gate_state(wave, TUNING_SETTLE)

    delays = tuning.stage_delays(chain, corner.vdd, TUNING_SETTLE)
    edges = measure.crossings(chain["time"], chain["v(fb)"], corner.vdd / 2, "rise")
    if len(edges) == 0:
        raise measure.MeasureError(f"fb never rose in {CHAIN_STOP * 1e9:.1f} ns of the chain run")
    fb_rise = tuning.rise_time(chain, "fb", corner.vdd, TUNING_SETTLE)
    return coefficients, measured, check_error, delays, float(edges[0]), frequency, (states, targets), fb_rise


def fit_corner(corner, start=True):
    """Every block at the corner, as a model.Fit, with the lock point of the chosen band.

    Without start, the model check and the start-up run are left out, and the fit says so.
    """
    vdd, middle, low, high = corner.vdd, corner.vdd / 2, 0.3, corner.vdd - 0.3
    varactors.check_branch(corner.netlist.read_text(), BRANCH.read_text())
    pump_vctrl, up, down = fit_pump(corner)
    band = tuning.search_band(corner, "search", plan.OSCILLATOR_HZ)
    coefficients, measured, check_error, delays, first_fb, chain_hz, (states, targets), fb_rise = fit_oscillator(
        corner, band, check=start)
    vlock, kvco = fitting.lock_point(coefficients[band], plan.OSCILLATOR_HZ, low, high)
    icp = (np.interp(vlock, pump_vctrl, up) + np.interp(vlock, pump_vctrl, down)) / 2

    # The filter is fitted with the varactors on vctrl at the lock point, so C2 holds them.
    ordered = sorted(states, key=lambda state: state["control"])
    controls = [state["control"] for state in ordered]
    varactor = {"vbq": targets["vb"],
                "swing": float(np.interp(vlock, controls, [state["gate_swing"] for state in ordered])),
                "tank": float(np.interp(vlock, controls, [state["tank_mean"] for state in ordered]))}
    r_ohm, c1_f, c2_f = fit_filter(corner, vlock, varactor)

    # The fb edge of the detector fit and the settling run follows the chain's own, which
    # is 30 ps at fast and near 60 ps at slow, because the detector's offset depends on it.
    fb_gain = tuning.tanh_gain(fb_rise, plan.REFERENCE_HZ)
    reset, gain, offset = fit_detector(corner, fb_gain)
    bias_start, vco_start = fit_start(corner, band) if start else (0.0, 0.0)

    figure("band", band)
    for index, (_, vctrl, frequency) in enumerate(measured[:5]):
        figure(f"fit_point{index}_mhz", frequency / 1e6)
    if start:
        figure("fit_check_mhz", check_error / 1e6)
    figure("vlock_v", vlock)
    figure("kvco_mhz_per_v", kvco / 1e6)
    figure("icp_ua", icp * 1e6)
    figure("pump_up_mid_ua", np.interp(middle, pump_vctrl, up) * 1e6)
    figure("pump_down_mid_ua", np.interp(middle, pump_vctrl, down) * 1e6)
    figure("detector_gain_ua", gain * 1e6)
    figure("detector_offset_ps", offset * 1e12)
    figure("reset_ps", reset * 1e12)
    figure("r_kohm", r_ohm / 1e3)
    figure("c1_pf", c1_f * 1e12)
    figure("c2_pf", c2_f * 1e12)
    figure("divider_delay_ps", sum(delays) * 1e12)
    if start:
        figure("bias_start_ns", bias_start * 1e9)
        figure("vco_start_ns", vco_start * 1e9)

    cumulative = np.cumsum(delays)
    source = (f"block benches of benches/loop.py at {corner.name} on the oscillator's merged extraction and the "
              "other cells' schematic netlists; C2 holds the oscillator's varactors and wiring at the lock point; tap delays "
              "stop at the divider node that feeds each tap buffer; mux_delay_s is not measured and is zero")
    if not start:
        source += "; no start-up run, so bias_start_s and vco_start_s are zero and no cold start may use this fit"
    fit = model.Fit(
        corner=corner.name, vdd=vdd, temp=corner.temp, max_step_s=plan.MAX_STEP, band_coefficients=coefficients,
        vctrl_low=low, vctrl_high=high, pump_vctrl=pump_vctrl, pump_up_a=up, pump_down_a=down,
        reset_s=reset, detector_offset_s=offset, r_ohm=r_ohm, c1_f=c1_f, c2_f=c2_f,
        divider_delay_s=float(cumulative[-1]),
        tap_delay_s={"4": float(cumulative[1]), "8": float(cumulative[2]), "32": float(cumulative[4])},
        mux_delay_s=0.0, bias_start_s=bias_start, vco_start_s=vco_start, source=source)
    fit.save(corner.folder / "fit.json")
    lock = {"band": band, "vlock": vlock, "kvco": kvco, "icp": icp, "first_fb": first_fb, "chain_hz": chain_hz,
            "oscillator_started": start,
            "tank": tuning.lock_start(states, vlock, targets), "fb_gain": fb_gain,
            "varactor": varactor}
    lock["tank"]["presets"] = filtered_presets(lock["tank"]["presets"], targets)
    figure("start_vstep_mv", lock["tank"]["vstep"] * 1e3)
    figure("fb_rise_ps", fb_rise * 1e12)
    figure("gate_swing_v", varactor["swing"])
    return fit, lock


# MODEL

def run_model(corner, fit, lock):
    loop = transfer.LoopGain(lock["icp"], lock["kvco"], fit.r_ohm, fit.c1_f, fit.c2_f)
    figure("bandwidth_mhz", transfer.bandwidth_hz(loop) / 1e6)
    figure("peaking_db", transfer.peaking_db(loop))
    figure("unity_gain_mhz", transfer.unity_gain_hz(loop) / 1e6)
    figure("phase_margin_deg", transfer.phase_margin_deg(loop))

    # The edge model's own step response against the linear loop's
    # The linear loop has no static offset, so it steps from the edge model's own settled error.
    times, errors = model.phase_step(fit, lock["band"], lock["vlock"], START_ERROR, SETTLE_STOP)
    settled = float(np.mean(errors[-50:]))
    linear = settled + transfer.step_errors(loop, times - times[0], errors[0] - settled)
    figure("linear_agreement_pct", transfer.agreement_pct(errors, linear))

    if not lock["oscillator_started"]:
        print("model: no cold start, because this fit has no start-up run", file=sys.stderr)
        return
    record = model.cold_start(corner.folder / "fit.json", corner.folder / "cold_start")
    figure("cold_lock_us", record["lock_s"] * 1e6)
    figure("cold_band", record["band"])
    figure("cold_vctrl_v", record["vctrl"])


# SETTLING RUN

def settling_run(corner, fit, lock):
    coefficients = np.polynomial.polynomial.polyfit(
        np.linspace(fit.vctrl_low, fit.vctrl_high, 25),
        [fit.frequency(lock["band"], vctrl) for vctrl in np.linspace(fit.vctrl_low, fit.vctrl_high, 25)], 3)
    # fb crosses half way when fref (time + lead) is whole, so the first fb edge comes
    # START_ERROR after the first reference edge. With that edge at a quarter period, fb
    # and the reference both start low. A detector whose fb input starts high came out
    # of its operating point with dn on at slow, and the pump pulled vctrl down 120 mV
    # before the first reference edge.
    reference = PERIOD / 4
    params = {f"k{power}": float(value) for power, value in enumerate(coefficients)}
    params.update({"target": plan.OSCILLATOR_HZ, "fref": plan.REFERENCE_HZ, "vlock": lock["vlock"],
                   "lead0": (PERIOD - reference - START_ERROR) * 1e12, "ref_delay": reference,
                   "stop": SETTLE_STOP, "maxstep": SETTLE_STEP, "trim": plan.PUMP_TRIM, "fb_gain": lock["fb_gain"]})
    params.update(branch_settings(lock["varactor"]))
    folder = spicerun.run_deck(corner, "settle.sp", "settle", params)
    wave = measure.read_wrdata(folder / "settle.txt", ["v(ref_clk)", "v(fb)", "v(vctrl)", "v(lead)"])
    half = corner.vdd / 2
    references = measure.crossings(wave["time"], wave["v(ref_clk)"], half, "rise")
    feedback = measure.crossings(wave["time"], wave["v(fb)"], half, "rise")
    references = references[references < feedback[-1] - PERIOD / 2]
    errors = measure.phase_errors(references, feedback)
    return references - references[0], errors, wave, (references, feedback)


# TRANSISTOR CYCLES

def start_in_lock(lock):
    """whole.sp settings that start the deck in lock, with vctrl and the oscillator's slow nodes preset."""
    params = {"band": lock["band"], "vlock": lock["vlock"], "rate": 0, "trim": plan.PUMP_TRIM, "kick": tuning.KICK,
              "vstep": lock["tank"]["vstep"], "maxstep": plan.MAX_STEP}
    params.update(tuning.deck_presets(lock["tank"]["presets"]))
    return params


def first_feedback(lock):
    """The whole deck's first fb edge.

    The chain run starts from the same preset state, so its first fb edge, scaled by the
    oscillator's frequency at the lock point, places the reference without a prerun.
    """
    return lock["first_fb"] * lock["chain_hz"] / plan.OSCILLATOR_HZ


def transistor_cycles(corner, fit, lock):
    """Ten reference cycles of the loop's blocks started in lock: (counts, errors, filter charge change)."""
    # The rate mux and output buffer play no part in the loop and cost half the run.
    first = first_feedback(lock)
    params = start_in_lock(lock)
    params.update({"outputs": 0, "ref_delay": first - CYCLES_LAG, "stop": first + CYCLES * PERIOD + STOP_MARGIN})
    folder = spicerun.run_deck(corner, "whole.sp", "cycles", params, timeout=5400)
    names = ["v(ref_clk)", "v(fb)", "v(tankp)", "v(tankn)", "v(vctrl)", "v(xana.xlpf.zero)"]
    wave = measure.read_wrdata(folder / "whole.txt", names)
    half = corner.vdd / 2
    references = measure.crossings(wave["time"], wave["v(ref_clk)"], half, "rise")
    feedback = measure.crossings(wave["time"], wave["v(fb)"], half, "rise")
    feedback = feedback[feedback > references[0] - PERIOD / 2][:CYCLES + 1]
    if len(feedback) < CYCLES + 1:
        raise measure.MeasureError(f"{len(feedback)} fb edges in the transistor cycles, {CYCLES + 1} needed")
    oscillator = measure.crossings(wave["time"], wave["v(tankp)"] - wave["v(tankn)"], 0.0, "rise")
    counts = locking.cycle_counts(oscillator, feedback)
    references = references[references < feedback[-1] - PERIOD / 2]
    errors = measure.phase_errors(references, feedback)

    # The pump's charge lands on vctrl and moves into C1 through R during the cycles, so the
    # filter's whole charge is compared. C2 holds the varactors, which the whole deck has.
    charge = locking.correction_charge(wave["time"], wave["v(vctrl)"], wave["v(xana.xlpf.zero)"], feedback, PERIOD,
                                       fit.c1_f, fit.c2_f)
    return counts, errors, charge


# BENCHES

def model_bench():
    corner = spicerun.Corner.from_environment()
    fit, lock = fit_corner(corner)
    run_model(corner, fit, lock)
    figure("cpu_s", spicerun.cpu_seconds())


def loop_bench():
    corner = spicerun.Corner.from_environment()
    fit, lock = fit_corner(corner, start=False)

    # SETTLING RUN
    times, errors, wave, edges = settling_run(corner, fit, lock)
    _, offset, spread = measure.lock_figures(errors, reference=edges[0], feedback=edges[1])
    figure("settle_start_error_ps", errors[0] * 1e12)
    figure("settle_offset_ps", offset * 1e12)
    figure("settle_spread_ps", spread * 1e12)
    figure("settle_residual_ps", (errors[-1] - offset) * 1e12)
    figure("settle_time_us", measure.settling_time(times, errors, 0.01 * START_ERROR) * 1e6)
    figure("settle_vctrl_end_v", float(wave["v(vctrl)"][-1]))
    np.savetxt(corner.folder / "settle_errors.txt", np.column_stack([times, errors]), header="time_s error_s")

    # OFFSET DECK AT THE LOCK POINT
    # The pump offset row guards the lock rule only if its deck reads the offset that the
    # settling run settles to.
    deck_offset = offsets.settled_offset(corner, "offset", lock["vlock"], lock["fb_gain"])
    figure("offset_deck_ps", deck_offset * 1e12)
    figure("offset_agreement_ps", abs(deck_offset - offset) * 1e12)

    # MODEL AGAINST TRANSISTORS
    model_times, model_errors = model.phase_step(fit, lock["band"], lock["vlock"], errors[0], times[-1])
    count = min(len(model_errors), len(errors))
    figure("agreement_pct", transfer.agreement_pct(model_errors[:count], errors[:count]))
    figure("offset_difference_ps", (np.mean(model_errors[count - 50:count]) - np.mean(errors[count - 50:count])) * 1e12)
    plots.lock_transient(corner.folder / "lock_transient.png", times, errors, wave,
                         f"settling run at {corner.name}: transistor pfd, cp, lpf, bias; fitted oscillator and dividers",
                         model=(model_times[:count], model_errors[:count]))

    # TRANSISTOR CYCLES
    counts, cycle_errors, charge = transistor_cycles(corner, fit, lock)
    figure("cycles_count_min", min(counts))
    figure("cycles_count_max", max(counts))
    figure("cycles_first_error_ps", cycle_errors[0] * 1e12)
    figure("cycles_last_error_ps", cycle_errors[-1] * 1e12)
    figure("cycles_charge_fc", charge * 1e15)

    decision = locking.decide(errors, edges[0], edges[1], counts, charge, lock["icp"], cycle_errors[:CYCLES],
                              fit.detector_offset_s, fit.c1_f)
    figure("cycles_correction_ratio", decision.ratio)
    figure("cycles_right_correction", int(decision.corrected))
    figure("locked", int(decision.locked))
    figure("cpu_s", spicerun.cpu_seconds())


if __name__ == "__main__":
    benches = {"model": model_bench, "loop": loop_bench}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit("usage: loop.py model|loop")
    spicerun.bench_main(benches[sys.argv[1]], sys.argv[1])
