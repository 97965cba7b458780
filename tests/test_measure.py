import math

import numpy as np
import pytest

from ambrate import measure
from ambrate.measure import MeasureError


def square(frequency, duty, cycles, delay=0.0, edge=20e-12, points=400, jitter=None):
    """A trapezoidal clock from 0 to 1.2 V with exact edge times at 0.6 V."""
    period = 1 / frequency
    times, values = [0.0], [0.0]
    rises = delay + period * np.arange(cycles)
    if jitter is not None:
        rises = rises + jitter
    for rise in rises:
        fall = rise + duty * period
        for centre, low, high in ((rise, 0.0, 1.2), (fall, 1.2, 0.0)):
            times += [centre - edge / 2, centre + edge / 2]
            values += [low, high]
    grid = np.union1d(np.linspace(0, rises[-1] + period, points * cycles), times)
    return grid, np.interp(grid, times, values), rises


# EDGES

def test_crossings_find_rising_and_falling_edges():
    time, value, rises = square(155.52e6, 0.5, 10, delay=1e-9)
    found = measure.crossings(time, value, 0.6, "rise")
    assert np.allclose(found, rises, atol=1e-13)
    falls = measure.crossings(time, value, 0.6, "fall")
    assert np.allclose(falls, rises + 0.5 / 155.52e6, atol=1e-13)


def test_swapped_edge_is_seen():
    time, value, rises = square(155.52e6, 0.3, 6, delay=1e-9)
    falls = measure.crossings(time, value, 0.6, "fall")
    assert not np.allclose(falls[:len(rises)], rises, atol=1e-12)


def test_frequency_and_periods():
    time, value, _ = square(4976.64e6 / 32, 0.5, 20)
    edges = measure.crossings(time, value, 0.6)
    assert measure.frequency(edges) == pytest.approx(155.52e6, rel=1e-6)
    assert np.allclose(measure.periods(edges), 1 / 155.52e6, rtol=1e-6)
    assert measure.frequency(edges) != pytest.approx(2 * 155.52e6, rel=0.1)


def test_count_between():
    edges = np.arange(10) * 1e-9
    assert measure.count_between(edges, 2e-9, 5e-9) == 3


@pytest.mark.parametrize("rate_hz", [1244.16e6, 622.08e6, 155.52e6])
def test_clock_frequency_at_the_selected_rate(rate_hz):
    time, value, _ = square(rate_hz, 0.5, 3, delay=0.2 / rate_hz)
    assert measure.clock_frequency(time, value, 0.6, rate_hz) == pytest.approx(rate_hz, rel=1e-6)


def test_clock_frequency_refuses_another_rate():
    time, value, _ = square(622.08e6, 0.5, 8)
    with pytest.raises(MeasureError):
        measure.clock_frequency(time, value, 0.6, 1244.16e6)
    with pytest.raises(MeasureError):
        measure.clock_frequency(time, value, 0.6, 311.04e6)
    with pytest.raises(MeasureError):
        measure.clock_frequency(time, value, 0.6, 622.08e6 * 1.02)
    assert measure.clock_frequency(time, value, 0.6, 622.08e6 * 1.005) == pytest.approx(622.08e6, rel=1e-6)


def test_clock_frequency_takes_the_mean_of_alternating_periods():
    period = 1 / 1244.16e6
    jitter = np.where(np.arange(10) % 2, 8e-12, 0.0)
    time, value, _ = square(1244.16e6, 0.5, 10, delay=0.3 * period, jitter=jitter)
    assert measure.clock_frequency(time, value, 0.6, 1244.16e6) == pytest.approx(1244.16e6, rel=2e-3)
    with pytest.raises(MeasureError):
        measure.clock_frequency(time, value, 0.6, 1244.16e6, tolerance=0.002, period_tolerance=0.005)


def test_clock_frequency_from_one_period_of_falling_edges():
    period = 1 / 155.52e6
    time = np.array([0, 1e-9, 1.02e-9, 1e-9 + period / 2, 1.02e-9 + period / 2, 1e-9 + period, 1.02e-9 + period, 9e-9])
    value = np.array([1.2, 1.2, 0, 0, 1.2, 1.2, 0, 0])
    assert measure.clock_frequency(time, value, 0.6, 155.52e6) == pytest.approx(155.52e6, rel=1e-6)


def test_clock_frequency_refuses_a_runt_or_a_dead_clock():
    time, value, _ = square(1244.16e6, 0.5, 8)
    value = value.copy()
    period = 1 / 1244.16e6
    value[(time > 3.1 * period) & (time < 3.2 * period)] = 0.0
    with pytest.raises(MeasureError):
        measure.clock_frequency(time, value, 0.6, 1244.16e6)
    with pytest.raises(MeasureError):
        measure.clock_frequency(time, np.zeros_like(time), 0.6, 1244.16e6)


@pytest.mark.parametrize("duty", [0.42, 0.5, 0.57])
def test_duty_cycle_is_known(duty):
    time, value, _ = square(1244.16e6, duty, 12)
    duties = measure.duty_cycles(time, value, 0.6)
    assert np.allclose(duties, duty, atol=1e-3)


def test_duty_cycle_of_complement():
    time, value, _ = square(622.08e6, 0.45, 10)
    duties = measure.duty_cycles(time, 1.2 - value, 0.6)
    assert np.allclose(duties, 0.55, atol=1e-3)


# PHASE ERROR

def test_phase_error_sign_when_feedback_lags():
    reference = np.arange(20) / 155.52e6
    feedback = reference + 30e-12
    errors = measure.phase_errors(reference, feedback)
    assert np.allclose(errors, 30e-12)
    assert np.allclose(measure.phase_errors(reference, reference - 30e-12), -30e-12)


def test_phase_error_refuses_a_slip():
    reference = np.arange(20) / 155.52e6
    feedback = reference + 0.6 / 155.52e6
    with pytest.raises(MeasureError):
        measure.phase_errors(reference, feedback)


def test_phase_error_refuses_feedback_at_twice_the_reference():
    period = 1 / 155.52e6
    reference = np.arange(20) * period
    feedback = np.sort(np.concatenate([reference + 30e-12, reference + period / 2 + 30e-12]))
    with pytest.raises(MeasureError, match="extra feedback"):
        measure.phase_errors(reference, feedback)


def test_phase_error_refuses_feedback_at_half_the_reference():
    period = 1 / 155.52e6
    reference = np.arange(20) * period
    feedback = np.arange(10) * 2 * period + 30e-12
    with pytest.raises(MeasureError):
        measure.phase_errors(reference, feedback)


def test_phase_error_refuses_a_feedback_period_unlike_the_reference():
    period = 1 / 155.52e6
    reference = np.arange(20) * period
    wobble = np.where(np.arange(20) % 2, 400e-12, 0.0)
    with pytest.raises(MeasureError, match="feedback period"):
        measure.phase_errors(reference, reference + wobble)
    small = np.where(np.arange(20) % 2, 100e-12, 0.0)
    assert np.allclose(measure.phase_errors(reference, reference + small), small)


def test_phase_error_ignores_feedback_edges_outside_the_reference_edges():
    period = 1 / 155.52e6
    feedback = np.arange(30) * period + 12e-12
    reference = np.arange(5, 25) * period
    assert np.allclose(measure.phase_errors(reference, feedback), 12e-12)


def test_lock_rule_refuses_feedback_at_twice_the_reference():
    period = 1 / 155.52e6
    reference = np.arange(60) * period
    feedback = np.sort(np.concatenate([reference + 5e-12, reference + period / 2 + 5e-12]))
    constant = np.full(60, 5e-12)
    assert measure.lock_figures(constant)[0]
    with pytest.raises(MeasureError):
        measure.lock_figures(constant, reference=reference, feedback=feedback)
    with pytest.raises(MeasureError):
        measure.lock_figures(None, reference=reference, feedback=feedback)


def test_lock_rule_from_edges():
    period = 1 / 155.52e6
    reference = np.arange(60) * period
    locked, offset, spread = measure.lock_figures(None, reference=reference, feedback=reference + 5e-12)
    assert locked
    assert offset == pytest.approx(5e-12, abs=1e-15)
    with pytest.raises(MeasureError, match="do not belong"):
        measure.lock_figures(np.full(60, 9e-12), reference=reference, feedback=reference + 5e-12)
    with pytest.raises(MeasureError):
        measure.lock_figures(None, reference=reference)


@pytest.mark.parametrize("order", [1, -1])
def test_lock_spread_is_the_worst_deviation_in_both_orders(order):
    errors = np.full(50, 5e-12)
    errors[10] += order * 3e-12
    errors[40] -= order * 1e-12
    locked, offset, spread = measure.lock_figures(errors)
    assert offset == pytest.approx(5e-12 + order * 2e-12 / 50, abs=1e-16)
    assert spread == pytest.approx(3e-12 - 2e-12 / 50, abs=1e-16)
    assert not locked


def test_lock_rule_on_a_decaying_step():
    cycles = np.arange(389)
    errors = 100e-12 * np.exp(-cycles / 25.0) * np.cos(cycles / 8.0) + 5e-12
    locked, offset, spread = measure.lock_figures(errors)
    assert locked
    assert offset == pytest.approx(5e-12, abs=1e-13)
    assert spread < 1e-13


def test_lock_rule_rejects_offset_and_ripple():
    errors = np.full(100, 25e-12)
    assert not measure.lock_figures(errors)[0]
    errors = 10e-12 + 3e-12 * np.sin(np.arange(100))
    assert not measure.lock_figures(errors)[0]
    errors = np.full(100, -19e-12)
    assert measure.lock_figures(errors)[0]


def test_lock_rule_needs_enough_cycles():
    with pytest.raises(MeasureError):
        measure.lock_figures(np.zeros(10))


def test_settling_time_of_a_known_decay():
    times = np.arange(400) / 155.52e6
    errors = 100e-12 * np.exp(-times / 0.3e-6)
    settled = measure.settling_time(times, errors, 1e-12)
    expected = -0.3e-6 * math.log(1e-12 / 100e-12)
    assert settled == pytest.approx(expected, abs=2 / 155.52e6)
    assert measure.settling_time(times, 100e-12 * np.sin(times * 1e8), 1e-12) == math.inf


# PUMP CORRECTION

def test_pump_correction_of_known_size():
    errors = np.full(10, 30e-12)
    expected = 83.2e-6 * 300e-12 / 40e-12
    assert measure.correction_ratio(expected, 83.2e-6, errors, 40e-12) == pytest.approx(1.0)
    assert measure.correction_in_range(expected, 83.2e-6, errors, 40e-12)
    assert measure.correction_in_range(1.9 * expected, 83.2e-6, errors, 40e-12)
    assert measure.correction_in_range(0.55 * expected, 83.2e-6, errors, 40e-12)


def test_pump_correction_refuses_wrong_sign_and_size():
    errors = np.full(10, 30e-12)
    expected = 83.2e-6 * 300e-12 / 40e-12
    assert not measure.correction_in_range(-expected, 83.2e-6, errors, 40e-12)
    assert not measure.correction_in_range(2.1 * expected, 83.2e-6, errors, 40e-12)
    assert not measure.correction_in_range(0.45 * expected, 83.2e-6, errors, 40e-12)
    assert measure.correction_in_range(-expected, 83.2e-6, -errors, 40e-12)
    assert not measure.correction_in_range(expected, 83.2e-6, -errors, 40e-12)


def test_pump_correction_refuses_bad_input():
    with pytest.raises(MeasureError):
        measure.correction_ratio(1e-3, 83.2e-6, [], 40e-12)
    with pytest.raises(MeasureError):
        measure.correction_ratio(1e-3, 83.2e-6, [10e-12, -10e-12], 40e-12)
    with pytest.raises(MeasureError):
        measure.correction_ratio(float("nan"), 83.2e-6, [10e-12], 40e-12)
    with pytest.raises(MeasureError):
        measure.correction_ratio(1e-3, 0.0, [10e-12], 40e-12)


# WORST CASES

@pytest.mark.parametrize("values", [[48.1, 51.9], [51.9, 48.1]])
def test_worst_in_both_orders(values):
    assert measure.worst(values, "min") == 48.1
    assert measure.worst(values, "max") == 51.9


def test_worst_refuses_bad_input():
    with pytest.raises(MeasureError):
        measure.worst([], "min")
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")], "max")
    with pytest.raises(MeasureError):
        measure.worst([1.0], "mean")


# GARBLED INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(fb)\n0 0\n1e-12 abc\n2e-12 1.2\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)
    path.write_text("time v(fb)\n0 0\n1e-12\n2e-12 1.2\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(fb)\n0 0\n1e-12 0.6\n2e-12 1.2\n")
    assert measure.read_wrdata(path, ["v(fb)"])["v(fb)"][-1] == 1.2
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["v(ref)"])


def test_sweep_file_needs_its_scale(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep iup idn\n 0.2 8.6e-05 8.3e-05\n 0.3 8.5e-05 8.4e-05\n")
    assert measure.read_wrdata(path, ["idn"], scale="v-sweep")["idn"][1] == 8.4e-05
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_bad_waveforms_fail():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1, 2], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, float("nan"), 1], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")
    with pytest.raises(MeasureError):
        measure.frequency([1e-9])
    with pytest.raises(MeasureError):
        measure.duty_cycles([0, 1e-9, 2e-9], [0, 0, 0], 0.6)
