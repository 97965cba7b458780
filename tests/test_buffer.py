import importlib.util
from pathlib import Path

import numpy as np
import pytest

from ambrate import measure
from ambrate.measure import MeasureError

SPEC = importlib.util.spec_from_file_location("buffer_bench", Path(__file__).resolve().parent.parent / "benches" / "buffer.py")
buffer_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(buffer_bench)

VDD = 1.2
PERIOD = 800e-12


def clock(duty, rise, fall, cycles=5, period=PERIOD, step=1e-12):
    """A trapezoid clock from 0 to VDD whose duty is measured at mid-swing, edges 0 to 100 %."""
    time = np.arange(0, cycles * period, step)
    phase = np.mod(time, period)
    high = duty * period
    value = np.where(phase < rise / 2, VDD * (0.5 + phase / rise), 0.0)
    value = np.where((phase >= rise / 2) & (phase < high - fall / 2), VDD, value)
    falling = (phase >= high - fall / 2) & (phase < high + fall / 2)
    value = np.where(falling, VDD * (0.5 - (phase - high) / fall), value)
    late = phase >= period - rise / 2
    value = np.where(late, VDD * (0.5 + (phase - period) / rise), value)
    return time, np.clip(value, 0, VDD)


def test_known_duty_and_edge():
    time, value = clock(0.47, rise=50e-12, fall=100e-12)
    duty, edge = buffer_bench.pad_figures(time, value, VDD, PERIOD, 3)
    assert duty == pytest.approx(0.47, abs=2e-4)
    # 20 to 80 % of a 0 to 100 % ramp is 60 % of it, and the slower edge is the falling one.
    assert edge == pytest.approx(0.6 * 100e-12 / PERIOD, rel=0.02)


def test_duty_is_high_time_not_low_time():
    time, value = clock(0.60, rise=50e-12, fall=50e-12)
    duty, _ = buffer_bench.pad_figures(time, value, VDD, PERIOD, 3)
    assert duty == pytest.approx(0.60, abs=2e-4)


def test_slower_rising_edge_is_the_worst():
    time, value = clock(0.5, rise=120e-12, fall=40e-12)
    _, edge = buffer_bench.pad_figures(time, value, VDD, PERIOD, 3)
    assert edge == pytest.approx(0.6 * 120e-12 / PERIOD, rel=0.02)


def test_only_the_last_cycles_count():
    early_time, early = clock(0.40, rise=50e-12, fall=50e-12, cycles=3)
    late_time, late = clock(0.52, rise=50e-12, fall=50e-12, cycles=3)
    time = np.concatenate([early_time, late_time + 3 * PERIOD])
    value = np.concatenate([early, late])
    duty, _ = buffer_bench.pad_figures(time, value, VDD, PERIOD, 2)
    assert duty == pytest.approx(0.52, abs=2e-4)


def test_clock_at_another_rate_fails():
    time, value = clock(0.5, rise=50e-12, fall=50e-12, period=2 * PERIOD)
    with pytest.raises(MeasureError):
        buffer_bench.pad_figures(time, value, VDD, PERIOD, 2)


def test_too_few_cycles_fail():
    time, value = clock(0.5, rise=50e-12, fall=50e-12, cycles=2)
    with pytest.raises(MeasureError):
        buffer_bench.pad_figures(time, value, VDD, PERIOD, 3)


def test_stuck_pad_fails():
    time = np.linspace(0, 5 * PERIOD, 1000)
    with pytest.raises(MeasureError):
        buffer_bench.pad_figures(time, np.zeros_like(time), VDD, PERIOD, 2)


def test_edge_that_never_completes_fails():
    time, value = clock(0.5, rise=50e-12, fall=50e-12)
    value = np.minimum(value, 0.75 * VDD)
    with pytest.raises(MeasureError):
        buffer_bench.pad_figures(time, value, VDD, PERIOD, 3)


def filtered_run(first, tau=1.6e-9, periods=40, step=0.5e-12):
    """A clock high from the start until first, then a 50 % clock, and its RC filter from 0 V."""
    time = np.arange(0, first + periods * PERIOD, step)
    phase = np.mod(time - first, PERIOD)
    clock = np.where((time < first) | (phase >= PERIOD / 2), VDD, 0.0)
    filtered = np.empty_like(time)
    decay = np.exp(-step / tau)
    level = 0.0
    for index, value in enumerate(clock):
        level = value + (level - value) * decay
        filtered[index] = level
    return time, clock, filtered


@pytest.mark.parametrize("first", [0.3 * PERIOD, 1.4 * PERIOD])
def test_preset_ends_the_first_phase_on_the_settled_ripple(first):
    tau = 1.6e-9
    time, clock, filtered = filtered_run(first, tau)
    preset = buffer_bench.first_high_preset(time, clock, filtered, VDD, PERIOD, VDD)
    settled_at_fall = np.interp(measure.crossings(time, clock, VDD / 2, "fall")[-1], time, filtered)
    after_first_phase = VDD + (preset - VDD) * np.exp(-first / tau)
    assert after_first_phase == pytest.approx(settled_at_fall, abs=2e-3)


def test_preset_of_the_complement_filter_decays_the_other_way():
    tau = 1.6e-9
    first = 1.4 * PERIOD
    time, clock, filtered = filtered_run(first, tau)
    complement = VDD - filtered
    preset = buffer_bench.first_high_preset(time, clock, complement, VDD, PERIOD, 0.0)
    settled_at_fall = np.interp(measure.crossings(time, clock, VDD / 2, "fall")[-1], time, complement)
    assert preset * np.exp(-first / tau) == pytest.approx(settled_at_fall, abs=2e-3)
    assert preset > settled_at_fall


def test_run_that_starts_low_fails():
    time, clock, filtered = filtered_run(0.3 * PERIOD)
    with pytest.raises(MeasureError):
        buffer_bench.first_high_preset(time, VDD - clock, filtered, VDD, PERIOD, VDD)
