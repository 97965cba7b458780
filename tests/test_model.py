import copy
import dataclasses
import json
import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from ambrate import model
from ambrate.model import Fit, FitError

BAND = 7
TARGET = model.REFERENCE_HZ * model.FEEDBACK_DIVIDE


@pytest.fixture
def fit():
    return model.nominal_fit()


def lock_voltage(fit, band=BAND):
    return fit.vmid + (TARGET - fit.frequency(band, fit.vmid)) / fit.kvco(band, fit.vmid)


def rms_difference(errors, expected):
    return math.sqrt(np.mean((errors - expected) ** 2)) / math.sqrt(np.mean(expected ** 2))


# FIT FILE

def test_fit_round_trip(tmp_path, fit):
    path = tmp_path / "fit.json"
    fit.save(path)
    assert Fit.load(path) == fit


def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(FitError, match="no fit file"):
        Fit.load(tmp_path / "absent.json")


def test_garbled_fit_file_fails(tmp_path, fit):
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(dataclasses.asdict(fit))[:-40])
    with pytest.raises(FitError, match="not JSON"):
        Fit.load(path)


@pytest.mark.parametrize("change", [
    {"band_coefficients": [[5e9, 3e8]] * 15},
    {"pump_up_a": [83e-6] * 3},
    {"r_ohm": -13.9e3},
    {"c1_f": "40p"},
    {"tap_delay_s": {"4": 1e-10, "8": 1e-10}},
    {"pump_vctrl": [0.3, 0.5, 0.7, 0.9, 1.1, 0.2, 0.4, 0.6, 0.8, 1.0, 0.35]},
    {"reset_s": float("nan")},
])
def test_bad_fit_fields_fail(tmp_path, fit, change):
    data = dataclasses.asdict(fit)
    data.update(change)
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(data))
    with pytest.raises(FitError):
        Fit.load(path)


def test_missing_and_unknown_keys_fail(tmp_path, fit):
    data = dataclasses.asdict(fit)
    del data["reset_s"]
    data["reset"] = 2e-10
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(data))
    with pytest.raises(FitError, match="reset_s"):
        Fit.load(path)


# PUMP

def test_pump_trim_scaling(fit):
    assert fit.pump(0.6, 3)[0] == pytest.approx(83e-6)
    assert fit.pump(0.6, 0)[0] == pytest.approx(83e-6 * 52 / 83.2)
    assert fit.pump(0.6, 7)[1] == pytest.approx(83e-6 * 124.8 / 83.2)


def test_pump_falls_off_beyond_its_table(fit):
    table = dataclasses.replace(fit, pump_up_a=[83e-6] * 9 + [70e-6, 50e-6], pump_down_a=[40e-6, 70e-6] + [83e-6] * 9)
    assert table.pump(1.1)[0] == pytest.approx(50e-6)
    assert table.pump(1.15)[0] == pytest.approx(25e-6)
    assert table.pump(1.2)[0] == pytest.approx(0.0)
    assert table.pump(0.05)[1] == pytest.approx(20e-6)
    assert table.pump(0.0)[1] == 0.0
    assert table.pump(0.05)[0] == pytest.approx(83e-6)


def test_charge_per_cycle(fit):
    assert model.cycle_charge(fit, 0.6, 50e-12) == pytest.approx(83e-6 * 50e-12)
    assert model.cycle_charge(fit, 0.6, -20e-12) == pytest.approx(-83e-6 * 20e-12)
    uneven = dataclasses.replace(fit, pump_down_a=[90e-6] * len(fit.pump_vctrl))
    assert model.cycle_charge(uneven, 0.6, 0.0) == pytest.approx(-7e-6 * 200e-12)


def test_loop_delivers_one_cycle_of_charge(fit):
    """A pinned-frequency loop, fb 50 ps behind: the filter gains Icp times 50 ps in one cycle."""
    frozen = dataclasses.replace(fit, band_coefficients=[[TARGET]] * 16)
    loop = model.Loop(frozen, band=BAND, powered=True, reference_start_s=2e-9)
    loop.phase = model.FEEDBACK_DIVIDE - TARGET * (2e-9 + 50e-12 - frozen.divider_delay_s)
    before = frozen.c1_f * loop.zero + frozen.c2_f * loop.vctrl
    loop.run_until(2e-9 + 3e-9)
    after = frozen.c1_f * loop.zero + frozen.c2_f * loop.vctrl
    assert after - before == pytest.approx(83e-6 * 50e-12, rel=1e-3)


# FILTER

def test_filter_closed_form_against_integration(fit):
    r, c1, c2 = fit.r_ohm, fit.c1_f, fit.c2_f

    def slope(_, state):
        vctrl, zero = state
        branch = (vctrl - zero) / r
        return [(83e-6 - branch) / c2, branch / c1]

    numeric = solve_ivp(slope, (0, 30e-9), [0.55, 0.62], rtol=1e-10, atol=1e-13)
    closed = model.filter_step(0.55, 0.62, 83e-6, 30e-9, r, c1, c2)
    assert closed == pytest.approx(numeric.y[:, -1], abs=1e-7)
    swapped = model.filter_step(0.55, 0.62, 83e-6, 30e-9, r, c2, c1)
    assert abs(swapped[0] - numeric.y[0, -1]) > 1e-3


# OSCILLATOR

def test_phase_over_fixed_vctrl(fit):
    loop = model.Loop(fit, band=3, vctrl=0.5, powered=True, reference_hz=None)
    loop.set(vctrl_pin=0.5)
    loop.run_until(100e-9)
    expected = fit.frequency(3, 0.5) * 100e-9
    assert loop.phase == pytest.approx(expected, abs=1e-6)
    assert fit.frequency(3, 0.5) == pytest.approx(TARGET + 4.5 * 33e6 - 30e6)


def test_phase_while_vctrl_relaxes(fit):
    """vctrl follows the closed form from 0.7 V towards the C1 node at 0.5 V, with no pump."""
    loop = model.Loop(fit, band=BAND, vctrl=0.7, zero=0.5, powered=True, reference_hz=None)
    loop.set(cp_en=False)
    loop.run_until(50e-9)
    times = np.linspace(0, 50e-9, 200001)
    vctrl = np.array([model.filter_step(0.7, 0.5, 0.0, t, fit.r_ohm, fit.c1_f, fit.c2_f)[0] for t in times])
    frequency = np.array([fit.frequency(BAND, value) for value in vctrl])
    expected = np.sum((frequency[1:] + frequency[:-1]) / 2 * np.diff(times))
    assert loop.phase == pytest.approx(expected, abs=1e-4)


def test_clipped_tuning_curve(fit):
    assert fit.frequency(0, 1.1) == fit.frequency(0, fit.vctrl_high)
    assert fit.frequency(0, 0.1) == fit.frequency(0, fit.vctrl_low)
    assert fit.frequency(0, 0.6) > fit.frequency(1, 0.6) > fit.frequency(15, 0.6)


# LOOP

def test_phase_step_follows_linear_loop(fit):
    vctrl = lock_voltage(fit)
    times, errors = model.phase_step(fit, BAND, vctrl, 100e-12, 3e-6)
    assert errors[0] == pytest.approx(100e-12, abs=1e-15)
    expected = model.linear_step(fit, BAND, vctrl, 100e-12, times)
    assert rms_difference(errors, expected) < 0.05
    assert abs(errors[-1]) < 1e-12


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_phase_step_catches_pump_factor_of_two(fit, scale):
    vctrl = lock_voltage(fit)
    wrong = dataclasses.replace(fit, pump_up_a=[value * scale for value in fit.pump_up_a],
                                pump_down_a=[value * scale for value in fit.pump_down_a])
    times, errors = model.phase_step(wrong, BAND, vctrl, 100e-12, 3e-6)
    assert rms_difference(errors, model.linear_step(fit, BAND, vctrl, 100e-12, times)) > 0.1


def test_phase_step_catches_swapped_pump(fit):
    vctrl = lock_voltage(fit)
    times, errors = model.phase_step(fit, BAND, vctrl, 100e-12, 3e-6)
    negative = dataclasses.replace(fit, band_coefficients=[[2 * TARGET - c[0], -c[1]] for c in fit.band_coefficients])
    swapped_times, swapped = model.phase_step(negative, BAND, vctrl, 100e-12, 0.5e-6)
    assert np.max(np.abs(swapped)) > 1e-9
    assert np.max(np.abs(errors[len(errors) // 2:])) < 10e-12


def test_phase_step_sign_follows_the_step(fit):
    vctrl = lock_voltage(fit)
    _, lagging = model.phase_step(fit, BAND, vctrl, 60e-12, 0.2e-6)
    _, leading = model.phase_step(fit, BAND, vctrl, -60e-12, 0.2e-6)
    assert lagging[0] > 0 > leading[0]
    assert lagging[1] < lagging[0] and leading[1] > leading[0]


def test_static_offset_from_the_fit(fit):
    offset = dataclasses.replace(fit, detector_offset_s=12e-12)
    vctrl = lock_voltage(fit)
    _, errors = model.phase_step(offset, BAND, vctrl, 0.0, 3e-6)
    assert np.mean(errors[-50:]) == pytest.approx(12e-12, abs=0.3e-12)


def test_bandwidth_and_peaking_of_the_plan(fit):
    bandwidth, peaking = model.bandwidth_peaking(fit, BAND, lock_voltage(fit))
    assert bandwidth == pytest.approx(2.52e6, rel=0.03)
    assert peaking == pytest.approx(1.15, abs=0.1)


def test_hold_ties_vctrl_to_vmid(fit):
    loop = model.Loop(fit, band=BAND, vctrl=0.9, zero=0.9, powered=True, reference_hz=None)
    loop.set(hold=True)
    loop.run_until(2e-6)
    assert loop.vctrl == fit.vmid
    assert loop.zero == pytest.approx(fit.vmid + 0.3 * math.exp(-2e-6 / (fit.r_ohm * fit.c1_f)), abs=1e-9)


def test_logic_clocks(fit):
    loop = model.Loop(fit, band=BAND, vctrl=lock_voltage(fit), powered=True)
    loop.align()
    events = {"clk_log": [], "clk_fbc": [], "fb2": []}
    while loop.time < 200e-9:
        time, name, level = loop.next_event(200e-9)
        if name:
            events[name].append((time, level))
    rises = [time for time, level in events["clk_log"] if level]
    assert np.diff(rises) == pytest.approx(4 / model.REFERENCE_HZ, rel=1e-9)
    fbc = [time for time, level in events["clk_fbc"] if level]
    assert np.mean(np.diff(fbc)) == pytest.approx(4 / model.REFERENCE_HZ, rel=1e-3)
    fb2 = [time for time, level in events["fb2"] if level]
    assert np.mean(np.diff(fb2)) == pytest.approx(2 / model.REFERENCE_HZ, rel=1e-3)


# RATE MUX

def locked(fit):
    loop = model.Loop(fit, band=BAND, vctrl=lock_voltage(fit), powered=True)
    loop.align()
    return loop


def switch(fit, first, second):
    loop = locked(fit)
    loop.set(tap_en=1 << first, sel=1 << first)
    loop.run_until(20e-9)
    loop.record()
    loop.run_until(40e-9)
    loop.set(tap_en=(1 << first) | (1 << second))
    loop.run_until(60e-9)
    loop.set(sel=1 << second)
    loop.run_until(100e-9)
    loop.set(tap_en=1 << second)
    loop.run_until(140e-9)
    return loop.clk_out()


@pytest.mark.parametrize("first, second", [(0, 2), (2, 0), (1, 0), (0, 1)])
def test_mux_switch_has_no_runt(fit, first, second):
    edges = switch(fit, first, second)
    widths, shortest = model.runt_times(edges, min(model.RATE_PERIOD[first], model.RATE_PERIOD[second]))
    assert shortest > 0.45
    late = [time for time, level in edges if level and time > 110e-9]
    assert np.mean(np.diff(late)) == pytest.approx(model.RATE_PERIOD[second], rel=1e-3)


def test_mux_catches_a_tap_turned_off_early(fit):
    """The old tap turned off with the select change, before its channel retires: some phase cuts a pulse."""
    shortest = []
    for offset in np.linspace(0, model.RATE_PERIOD[2], 32, endpoint=False):
        loop = locked(fit)
        loop.set(tap_en=4, sel=4)
        loop.run_until(20e-9)
        loop.record()
        loop.set(tap_en=5)
        loop.run_until(40e-9 + offset)
        loop.set(sel=1, tap_en=1)
        loop.run_until(70e-9)
        shortest.append(model.runt_times(loop.clk_out(), model.RATE_PERIOD[0])[1])
    assert min(shortest) < 0.45 < max(shortest)


# CONTROLS

def clock_times(loop, stop, name="clk_log"):
    times = []
    while loop.time < stop:
        time, event, level = loop.next_event(stop)
        if event == name and level:
            times.append(time)
    return times


def test_reference_stops_and_returns(fit):
    loop = locked(fit)
    before = clock_times(loop, 100e-9)
    loop.set(reference_hz=None)
    silent = clock_times(loop, 400e-9)
    loop.set(reference_hz=model.REFERENCE_HZ)
    after = clock_times(loop, 600e-9)
    assert len(before) >= 3 and len(silent) <= 1 and len(after) >= 6
    assert np.diff(after) == pytest.approx(4 / model.REFERENCE_HZ, rel=1e-9)


def test_reference_frequency_change(fit):
    loop = locked(fit)
    loop.set(reference_hz=model.REFERENCE_HZ * 1.01)
    clock_times(loop, 20e-9)
    times = clock_times(loop, 300e-9)
    assert np.mean(np.diff(times)) == pytest.approx(4 / (model.REFERENCE_HZ * 1.01), rel=1e-9)


@pytest.mark.parametrize("ratio, direction", [(1.01, -1), (0.99, 1)])
def test_bypass_pulls_vctrl_after_the_external_clock(fit, ratio, direction):
    loop = locked(fit)
    start = loop.vctrl
    loop.set(ext_hz=model.REFERENCE_HZ * ratio, bypass=True)
    loop.run_until(2e-6)
    assert (loop.vctrl - start) * direction > 0.2


def test_offset_drift_stops_at_its_end(fit):
    loop = locked(fit)
    loop.set(drift=(-10e6, 1e6 / 1e-6))
    loop.run_until(5e-6)
    assert loop.offset_hz == pytest.approx(-5e6, rel=1e-3)
    loop.run_until(20e-6)
    assert loop.offset_hz == pytest.approx(-10e6, rel=1e-9)


# PUMP WINDOW

@pytest.mark.parametrize("vdd", [1.2, 1.14])
def test_vwin_thresholds(vdd):
    fit = model.nominal_fit(vdd)
    assert [model.vwin(fit, vctrl) for vctrl in (0.0, 0.27, 0.28, 0.29, vdd / 2)] == [0, 0, 1, 1, 1]
    assert [model.vwin(fit, vctrl) for vctrl in (vdd - 0.29, vdd - 0.28, vdd - 0.27, vdd)] == [1, 1, 0, 0]


def test_vwin_upper_threshold_follows_the_supply():
    assert model.vwin(model.nominal_fit(1.2), 0.9) == 1
    assert model.vwin(model.nominal_fit(1.14), 0.9) == 0


def window_events(loop, stop):
    events = []
    while loop.time < stop:
        time, name, level = loop.next_event(stop)
        if name == "vwin":
            events.append((time, level))
    return events


def test_loop_hands_out_vwin_as_vctrl_leaves_the_window(fit):
    loop = locked(fit)
    assert loop.vwin == 1
    assert window_events(loop, 50e-9) == []
    loop.set(vctrl_pin=0.25)
    low = window_events(loop, 100e-9)
    loop.set(vctrl_pin=fit.vdd - 0.25)
    loop.run_until(150e-9)
    loop.set(vctrl_pin=fit.vmid)
    high = window_events(loop, 200e-9)
    assert [level for _, level in low] == [0] and 50e-9 <= low[0][0] < 60e-9
    assert [level for _, level in high] == [1] and 150e-9 <= high[0][0] < 160e-9


def test_vwin_low_until_the_bias_starts(fit):
    loop = model.Loop(fit, band=BAND, powered=False)
    assert loop.vwin == 0
    loop.set(bias_en=True)
    events = window_events(loop, 2 * fit.bias_start_s)
    assert [level for _, level in events] == [1]
    assert events[0][0] == pytest.approx(fit.bias_start_s, abs=1e-9)


def test_pump_drives_vctrl_out_of_the_window(fit):
    """Oscillator held 5 MHz short of what the band can reach: vctrl runs to the rail."""
    loop = locked(fit)
    loop.set(offset_hz=TARGET - fit.frequency(BAND, fit.vctrl_high) - 5e6)
    events = window_events(loop, 5e-6)
    assert events and events[-1][1] == 0
    assert loop.vctrl > fit.vdd - model.WINDOW_MARGIN


# RAMP AND COAST

def test_band_ramp_moves_the_curves(fit):
    loop = locked(fit)
    target = [[coefficients[0] + 100e6, *coefficients[1:]] for coefficients in fit.band_coefficients]
    start = fit.frequency(BAND, 0.5)
    loop.set(ramp=(target, 10e-6))
    loop.run_until(5e-6)
    assert loop.frequency(BAND, 0.5) == pytest.approx(start + 50e6, abs=0.1e6)
    loop.run_until(12e-6)
    assert loop.ramp is None
    assert loop.frequency(BAND, 0.5) == pytest.approx(start + 100e6, rel=1e-12)


def test_ramp_needs_sixteen_bands(fit):
    with pytest.raises(ValueError, match="16 bands"):
        locked(fit).set(ramp=(fit.band_coefficients[:15], 1e-6))


def edges_after(loop, count):
    edges = []
    while len(edges) < count:
        time, name, level = loop.next_event()
        edges.append((time, name, level))
    return edges


def test_coast_matches_a_settled_loop(fit):
    loop = locked(fit)
    loop.run_until(1e-6)
    stepped = copy.deepcopy(loop)
    cycles = 160
    shift = loop.coast(cycles)
    assert shift == pytest.approx(cycles * 4 / model.REFERENCE_HZ, rel=1e-12)
    stepped.run_until(loop.time)
    coasted, reference = edges_after(loop, 24), edges_after(stepped, 24)
    assert [(name, level) for _, name, level in coasted] == [(name, level) for _, name, level in reference]
    assert np.array([time for time, _, _ in coasted]) == pytest.approx(
        [time for time, _, _ in reference], abs=2e-12)


@pytest.mark.parametrize("change", [{"offset_hz": 1e6}, {"drift": (1e6, 1e12)}, {"hold": True},
                                    {"reference_hz": None}])
def test_coast_refuses_a_loop_off_its_reference(fit, change):
    loop = locked(fit)
    loop.run_until(1e-6)
    loop.set(**change)
    loop.run_until(1.1e-6)
    with pytest.raises(RuntimeError, match="coast"):
        loop.coast(10)


def first_fb2(loop, stop):
    times = clock_times(loop, stop, "fb2")
    return times[0] if times else math.inf


def fb2_margin(fit):
    return 2 * model.FEEDBACK_DIVIDE / TARGET + fit.divider_delay_s


def test_start_up_times(fit):
    loop = model.Loop(fit, band=BAND, powered=False)
    loop.set(bias_en=True, vco_fast=True, vco_en=True)
    first = first_fb2(loop, 3e-6)
    ready = fit.bias_start_s + fit.vco_start_s
    assert ready < first < ready + fb2_margin(fit)


def test_start_in_the_sequence_order(fit):
    loop = model.Loop(fit, band=BAND, powered=False)
    loop.set(bias_en=True, vco_fast=True)
    loop.run_until(1.65e-6)
    loop.set(vco_en=True)
    times = clock_times(loop, 1.65e-6 + 16 * 4 / model.REFERENCE_HZ, "fb2")
    loop.set(vco_fast=False)
    first = (times + clock_times(loop, 3e-6, "fb2"))[0]
    ready = 1.65e-6 + fit.vco_start_s
    assert ready < first < ready + fb2_margin(fit)


def test_start_without_vco_fast_waits_for_the_filters(fit):
    loop = model.Loop(fit, band=BAND, powered=False)
    loop.set(bias_en=True, vco_en=True)
    ready = fit.bias_start_s + model.FILTER_SETTLE_S + fit.vco_start_s
    first = first_fb2(loop, ready + 1e-6)
    assert ready < first < ready + fb2_margin(fit)


def test_vco_fast_dropped_before_the_bias_settles_restarts_the_wait(fit):
    loop = model.Loop(fit, band=BAND, powered=False)
    loop.set(bias_en=True, vco_fast=True, vco_en=True)
    loop.run_until(fit.bias_start_s / 2)
    loop.set(vco_fast=False)
    ready = fit.bias_start_s + model.FILTER_SETTLE_S + fit.vco_start_s
    first = first_fb2(loop, ready + 1e-6)
    assert ready < first < ready + fb2_margin(fit)


def test_vco_fast_raised_late_cuts_the_wait(fit):
    loop = model.Loop(fit, band=BAND, powered=False)
    loop.set(bias_en=True, vco_en=True)
    late = fit.bias_start_s + 1e-6
    loop.run_until(late)
    loop.set(vco_fast=True)
    first = first_fb2(loop, late + 2e-6)
    ready = late + fit.vco_start_s
    assert ready < first < ready + fb2_margin(fit)


def test_running_oscillator_ignores_vco_fast(fit):
    loop = model.Loop(fit, band=BAND, powered=False)
    loop.set(bias_en=True, vco_fast=True, vco_en=True)
    loop.run_until(fit.bias_start_s + fit.vco_start_s + 0.1e-6)
    assert loop.oscillating()
    loop.set(vco_fast=False)
    assert loop.oscillating()
    before = len(clock_times(loop, loop.time + 0.5e-6, "fb2"))
    loop.set(vco_fast=True)
    assert before > 0 and len(clock_times(loop, loop.time + 0.5e-6, "fb2")) == before


def test_bias_off_discharges_the_filters(fit):
    loop = model.Loop(fit, band=BAND, powered=False)
    loop.set(bias_en=True, vco_fast=True, vco_en=True)
    loop.run_until(3e-6)
    loop.set(bias_en=False, vco_en=False, vco_fast=False)
    loop.run_until(4e-6)
    loop.set(bias_en=True, vco_en=True)
    ready = 4e-6 + fit.bias_start_s + model.FILTER_SETTLE_S + fit.vco_start_s
    first = first_fb2(loop, ready + 1e-6)
    assert ready < first < ready + fb2_margin(fit)


def test_pinned_vctrl_ignores_the_pump(fit):
    loop = locked(fit)
    loop.set(vctrl_pin=0.7, offset_hz=-20e6)
    loop.run_until(1e-6)
    assert loop.vctrl == 0.7


def test_cold_start_refuses_a_missing_fit(tmp_path):
    with pytest.raises(FitError):
        model.cold_start(tmp_path / "absent.json", tmp_path)


def test_tap_outputs_follow_their_enables(fit):
    loop = locked(fit)
    loop.set(tap_en=1)
    loop.record()
    loop.run_until(30e-9)
    loop.set(tap_en=6)
    loop.run_until(60e-9)
    taps = loop.taps()
    fast = [time for time, level in taps[4] if level]
    assert np.mean(np.diff(fast)) == pytest.approx(model.RATE_PERIOD[0], rel=1e-3)
    assert max(fast) < 30e-9 + model.RATE_PERIOD[0]
    assert min(time for time, level in taps[8] if level) > 30e-9
    slow = [time for time, level in taps[32] if level and time > 31e-9]
    assert np.diff(slow) == pytest.approx(model.RATE_PERIOD[2], rel=1e-3)
    lead = fit.tap_delay_s["32"] - fit.divider_delay_s
    assert (slow[0] - lead) * model.REFERENCE_HZ == pytest.approx(round(slow[0] * model.REFERENCE_HZ), abs=1e-3)


def test_mux_reset_clears_the_output(fit):
    loop = locked(fit)
    loop.set(tap_en=1, sel=1)
    loop.run_until(20e-9)
    loop.record()
    loop.run_until(30e-9)
    loop.set(mux_reset=True)
    loop.run_until(40e-9)
    edges = loop.clk_out()
    assert edges[-1][1] == 0 and edges[-1][0] < 30e-9 + model.RATE_PERIOD[0]
