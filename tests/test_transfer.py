import math

import numpy as np
import pytest

from ambrate import transfer
from ambrate.measure import MeasureError

GOLDEN = (1 + math.sqrt(5)) / 2


def second_order(damping=1 / math.sqrt(2), icp=100e-6):
    """A loop with no C2 and no delay: H = (2 z wn s + wn^2) / (s^2 + 2 z wn s + wn^2)."""
    gain = icp * 100e6
    natural = math.sqrt(gain / 40e-12)
    resistance = 2 * damping * natural / gain
    return transfer.LoopGain(icp, 100e6, resistance, 40e-12, 0.0, divide=1, delay_s=0.0), natural


# SECOND-ORDER LOOP, HAND VALUES

def test_second_order_bandwidth():
    loop, natural = second_order()
    # w3dB = wn sqrt(1 + 2 z^2 + sqrt((1 + 2 z^2)^2 + 1)), 2.058 wn at z = 0.707
    expected = natural / (2 * math.pi) * math.sqrt(2 + math.sqrt(5))
    assert transfer.bandwidth_hz(loop) == pytest.approx(expected, rel=1e-3)


def test_second_order_peaking():
    loop, _ = second_order()
    # At z = 0.707 the peak of |H|^2 is the golden ratio.
    assert transfer.peaking_db(loop) == pytest.approx(10 * math.log10(GOLDEN), abs=0.005)


def test_bandwidth_follows_the_gain():
    single, _ = second_order()
    double = transfer.LoopGain(2 * single.icp_a, single.kvco_hz_per_v, single.r_ohm, single.c1_f, 0.0, divide=1, delay_s=0.0)
    ratio = transfer.bandwidth_hz(double) / transfer.bandwidth_hz(single)
    assert 1.3 < ratio < 2.1


def test_step_error_of_second_order():
    loop, natural = second_order()
    damping = 1 / math.sqrt(2)
    damped = natural * math.sqrt(1 - damping ** 2)
    times = np.linspace(0, 10 / natural, 200)
    expected = np.exp(-damping * natural * times) * (
        np.cos(damped * times) - damping / math.sqrt(1 - damping ** 2) * np.sin(damped * times))
    errors = transfer.step_errors(loop, times, 1.0)
    assert np.max(np.abs(errors - expected)) < 0.01
    # fb lagging gives a positive error, which decays
    assert errors[0] == pytest.approx(1.0) and abs(errors[-1]) < 0.01


# PLANNED LOOP WITH ITS DELAY

def test_planned_loop():
    loop = transfer.LoopGain(83e-6, 300e6, 13.9e3, 40e-12, 1.7e-12)
    assert transfer.bandwidth_hz(loop) / 1e6 == pytest.approx(2.50, abs=0.03)
    assert transfer.peaking_db(loop) == pytest.approx(1.15, abs=0.03)
    assert transfer.unity_gain_hz(loop) / 1e6 == pytest.approx(1.63, abs=0.02)
    assert transfer.phase_margin_deg(loop) == pytest.approx(65, abs=1)


def test_delay_costs_phase():
    delayed = transfer.LoopGain(83e-6, 300e6, 13.9e3, 40e-12, 1.7e-12)
    bare = transfer.LoopGain(83e-6, 300e6, 13.9e3, 40e-12, 1.7e-12, delay_s=0.0)
    crossing = transfer.unity_gain_hz(bare)
    assert transfer.unity_gain_hz(delayed) == pytest.approx(crossing, rel=1e-6)
    lost = transfer.phase_margin_deg(bare) - transfer.phase_margin_deg(delayed)
    assert lost == pytest.approx(360 * crossing * delayed.delay_s, rel=1e-3)


# AGREEMENT

def test_agreement_known_answers():
    reference = np.concatenate([np.linspace(100, 0, 60), np.zeros(60)]) * 1e-12
    assert transfer.agreement_pct(1.2 * reference, reference) == pytest.approx(20, rel=1e-6)
    assert transfer.agreement_pct(0.8 * reference, reference) == pytest.approx(20, rel=1e-6)
    # a constant offset in either run is removed before the rms
    assert transfer.agreement_pct(reference + 5e-12, reference) == pytest.approx(0, abs=1e-9)
    assert transfer.agreement_pct(-reference, reference) == pytest.approx(200, rel=1e-6)


# BAD INPUT

@pytest.mark.parametrize("field, value", [("icp_a", -83e-6), ("kvco_hz_per_v", 0.0), ("r_ohm", math.nan),
                                          ("c1_f", "40p"), ("c2_f", -1e-12), ("delay_s", math.inf)])
def test_garbled_loop_fails(field, value):
    values = dict(icp_a=83e-6, kvco_hz_per_v=300e6, r_ohm=13.9e3, c1_f=40e-12, c2_f=1.7e-12)
    values[field] = value
    with pytest.raises(MeasureError):
        transfer.LoopGain(**values)


def test_agreement_needs_matching_runs():
    with pytest.raises(MeasureError):
        transfer.agreement_pct(np.ones(100), np.ones(99))
    with pytest.raises(MeasureError):
        transfer.agreement_pct(np.ones(40), np.ones(40))
    with pytest.raises(MeasureError):
        transfer.agreement_pct(np.full(100, np.nan), np.ones(100))
    with pytest.raises(MeasureError):
        transfer.agreement_pct(np.ones(100), np.ones(100))


def test_step_times_must_rise():
    loop, _ = second_order()
    with pytest.raises(MeasureError):
        transfer.step_errors(loop, [0.0, 2e-9, 1e-9], 1.0)
