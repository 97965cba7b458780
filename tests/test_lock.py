import math

import numpy as np
import pytest

from ambrate import lock, plan
from ambrate.measure import MeasureError

PERIOD = 1 / plan.REFERENCE_HZ
C1 = 40e-12
C2 = 2.5e-12
ICP = 80e-6


# FILTER CHARGE

def ramps(start=0.6, slope_vctrl=1e6, slope_zero=2e6, ripple=0.0):
    """vctrl and the inner node as straight ramps over 80 ns, vctrl with an optional 5 GHz ripple."""
    time = np.linspace(0, 80e-9, 80001)
    vctrl = start + slope_vctrl * time + ripple * np.sin(2 * math.pi * 4.97664e9 * time)
    zero = start - 0.01 + slope_zero * time
    return time, vctrl, zero


def test_filter_charge_is_c1_zero_plus_c2_mean_vctrl():
    time, vctrl, zero = ramps()
    at = 30e-9
    expected = C1 * (0.59 + 2e6 * at) + C2 * (0.6 + 1e6 * at)
    assert lock.filter_charge(time, vctrl, zero, at, C1, C2) == pytest.approx(expected, rel=1e-9, abs=0)


def test_filter_charge_keeps_c2():
    time, vctrl, zero = ramps()
    without = C1 * (0.59 + 2e6 * 30e-9)
    assert lock.filter_charge(time, vctrl, zero, 30e-9, C1, C2) - without == pytest.approx(C2 * 0.63, rel=1e-6, abs=0)


def test_filter_charge_averages_the_tank_ripple():
    time, vctrl, zero = ramps(ripple=0.02)
    smooth = lock.filter_charge(*ramps(), 30e-9, C1, C2)
    # Over 1 ns the 4.98 GHz ripple leaves under 0.4 % of its 20 mV, and one sample reads up to all of it
    assert lock.filter_charge(time, vctrl, zero, 30e-9, C1, C2) == pytest.approx(smooth, abs=C2 * 1e-4)


def test_filter_charge_window_leaves_the_run():
    time, vctrl, zero = ramps()
    with pytest.raises(MeasureError):
        lock.filter_charge(time, vctrl, zero, 0.2e-9, C1, C2)


@pytest.mark.parametrize("c1, c2", [(0.0, C2), (C1, 0.0), (C1, -C2), (math.nan, C2)])
def test_filter_charge_refuses_capacitances(c1, c2):
    with pytest.raises(MeasureError):
        lock.filter_charge(*ramps(), 30e-9, c1, c2)


def test_correction_charge_known_answer():
    time, vctrl, zero = ramps()
    feedback = np.array([10e-9, 10e-9 + PERIOD, 10e-9 + 2 * PERIOD, 10e-9 + 3 * PERIOD])
    span = feedback[-1] - feedback[0]
    expected = C1 * 2e6 * span + C2 * 1e6 * span
    charge = lock.correction_charge(time, vctrl, zero, feedback, PERIOD, C1, C2)
    assert charge == pytest.approx(expected, rel=1e-6, abs=0)
    assert charge > 0


def test_correction_charge_falls_when_the_filter_discharges():
    time, vctrl, zero = ramps(slope_vctrl=-1e6, slope_zero=-2e6)
    feedback = np.array([10e-9, 10e-9 + 3 * PERIOD])
    assert lock.correction_charge(time, vctrl, zero, feedback, PERIOD, C1, C2) < 0


def test_correction_charge_reads_ahead_of_the_fb_edges():
    # A step on both nodes just after the first fb edge, where the pump acts, counts in full
    time = np.linspace(0, 40e-9, 40001)
    step = np.where(time > 10.2e-9, 0.01, 0.0)
    vctrl, zero = 0.6 + step, 0.6 + step
    feedback = np.array([10e-9, 10e-9 + PERIOD, 10e-9 + 2 * PERIOD])
    charge = lock.correction_charge(time, vctrl, zero, feedback, PERIOD, C1, C2)
    assert charge == pytest.approx((C1 + C2) * 0.01, rel=1e-6, abs=0)


@pytest.mark.parametrize("garble", ["nan", "short", "backwards", "none"])
def test_correction_charge_refuses_garbled_waves(garble):
    time, vctrl, zero = ramps()
    feedback = np.array([10e-9, 10e-9 + 3 * PERIOD])
    if garble == "nan":
        vctrl = vctrl.copy()
        vctrl[100] = math.nan
    elif garble == "short":
        zero = zero[:-1]
    elif garble == "backwards":
        time = time[::-1].copy()
    else:
        zero = None
    with pytest.raises((MeasureError, TypeError, ValueError)):
        lock.correction_charge(time, vctrl, zero, feedback, PERIOD, C1, C2)


@pytest.mark.parametrize("feedback", [[10e-9], [20e-9, 10e-9], [10e-9, math.nan], []])
def test_correction_charge_refuses_fb_edges(feedback):
    with pytest.raises(MeasureError):
        lock.correction_charge(*ramps(), np.array(feedback), PERIOD, C1, C2)


# COUNTS

def edges(counts, start=1e-9):
    """Oscillator and fb edges with the given oscillator cycles in each fb period."""
    oscillator_period = PERIOD / plan.FEEDBACK_DIVIDE
    feedback = [start]
    for count in counts:
        feedback.append(feedback[-1] + count * oscillator_period)
    total = sum(counts)
    # The oscillator's edges fall a third of a cycle after each fb edge's own cycle boundary
    oscillator = start - oscillator_period + oscillator_period / 3 + oscillator_period * np.arange(total + 3)
    return oscillator, np.array(feedback)


def test_cycle_counts_known_answer():
    oscillator, feedback = edges([32] * 10)
    assert lock.cycle_counts(oscillator, feedback) == [32] * 10


@pytest.mark.parametrize("wrong", [31, 33])
def test_one_wrong_count_is_seen(wrong):
    counts = [32] * 10
    counts[4] = wrong
    oscillator, feedback = edges(counts)
    found = lock.cycle_counts(oscillator, feedback)
    assert found == counts
    assert not lock.every_count(found)


def test_every_count_of_32():
    assert lock.every_count([32] * 10)
    assert not lock.every_count([32] * 9 + [64])
    assert not lock.every_count([16] * 10)


@pytest.mark.parametrize("counts", [[], [32, 32.5], [32, None], [True] * 3, ["32"]])
def test_every_count_refuses_garbled_counts(counts):
    with pytest.raises(MeasureError):
        lock.every_count(counts)


def test_cycle_counts_refuse_edges_that_do_not_span():
    oscillator, feedback = edges([32] * 10)
    with pytest.raises(MeasureError):
        lock.cycle_counts(oscillator[:100], feedback)


# LOCK DECISION

def settled_edges(offset, cycles=60, wobble=0.0):
    reference = 1e-9 + PERIOD * np.arange(cycles)
    feedback = reference + offset + wobble * np.sin(np.arange(cycles))
    return feedback - reference, reference, feedback


def correct_charge(cycle_errors, offset, ratio=1.0):
    return ratio * ICP * float(np.sum(np.asarray(cycle_errors) - offset))


CYCLE_ERRORS = np.linspace(30e-12, 18e-12, 10)
DETECTOR_OFFSET = -10e-12


def decide(settle_offset=-12e-12, counts=None, ratio=1.0, wobble=0.0, cycle_errors=CYCLE_ERRORS):
    errors, reference, feedback = settled_edges(settle_offset, wobble=wobble)
    charge = correct_charge(cycle_errors, DETECTOR_OFFSET, ratio)
    return lock.decide(errors, reference, feedback, counts or [32] * 10, charge, ICP, cycle_errors,
                       DETECTOR_OFFSET, C1)


def test_a_locked_loop_locks():
    decision = decide()
    assert decision.locked
    assert decision.offset_s == pytest.approx(-12e-12, rel=1e-6, abs=0)
    assert decision.ratio == pytest.approx(1.0, abs=0)


@pytest.mark.parametrize("offset", [-25e-12, 25e-12])
def test_a_flat_offset_beyond_20_ps_does_not_lock(offset):
    decision = decide(settle_offset=offset)
    assert not decision.settled
    assert not decision.locked


def test_spread_beyond_2_ps_does_not_lock():
    assert not decide(wobble=3e-12).locked


@pytest.mark.parametrize("wrong", [31, 33])
def test_a_wrong_count_does_not_lock(wrong):
    counts = [32] * 10
    counts[7] = wrong
    decision = decide(counts=counts)
    assert not decision.counted
    assert not decision.locked


@pytest.mark.parametrize("ratio", [-1.0, 0.25, 4.0])
def test_a_wrong_correction_does_not_lock(ratio):
    decision = decide(ratio=ratio)
    assert decision.ratio == pytest.approx(ratio, abs=0)
    assert not decision.corrected
    assert not decision.locked


def test_the_correction_counts_from_the_detector_offset():
    # Errors at the detector's offset give no net charge, so a charge there is no correction
    flat = np.full(10, DETECTOR_OFFSET + 5e-12)
    decision = decide(cycle_errors=flat)
    assert decision.ratio == pytest.approx(1.0, abs=0)
    with pytest.raises(MeasureError):
        decide(cycle_errors=np.full(10, DETECTOR_OFFSET))


def test_the_decision_refuses_garbled_inputs():
    errors, reference, feedback = settled_edges(-12e-12)
    charge = correct_charge(CYCLE_ERRORS, DETECTOR_OFFSET)
    with pytest.raises(MeasureError):
        lock.decide(errors[:-1], reference, feedback, [32] * 10, charge, ICP, CYCLE_ERRORS, DETECTOR_OFFSET, C1)
    with pytest.raises(MeasureError):
        lock.decide(errors, reference, feedback, [], charge, ICP, CYCLE_ERRORS, DETECTOR_OFFSET, C1)
    with pytest.raises(MeasureError):
        lock.decide(errors, reference, feedback, [32] * 10, math.nan, ICP, CYCLE_ERRORS, DETECTOR_OFFSET, C1)
    with pytest.raises(MeasureError):
        lock.decide(errors, reference, feedback, [32] * 10, charge, ICP, [], DETECTOR_OFFSET, C1)
    with pytest.raises(MeasureError):
        lock.decide(errors, reference, feedback, [32] * 10, charge, ICP, CYCLE_ERRORS, DETECTOR_OFFSET, 0.0)
    with pytest.raises(MeasureError):
        lock.decide(errors, None, feedback, [32] * 10, charge, ICP, CYCLE_ERRORS, DETECTOR_OFFSET, C1)
