import importlib.util
from pathlib import Path

import numpy as np
import pytest

from ambrate import plan
from ambrate.measure import MeasureError

SPEC = importlib.util.spec_from_file_location("power", Path(__file__).resolve().parent.parent / "benches" / "power.py")
power = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(power)

DIV4_PERIOD = 4 / plan.OSCILLATOR_HZ
DIV8_PERIOD = 8 / plan.OSCILLATOR_HZ


def clock(time, toggles, start_high, edge=20e-12):
    """A 0 to 1.2 V clock that toggles at each time in toggles."""
    times, values, level = [0.0], [1.2 if start_high else 0.0], start_high
    for toggle in toggles:
        times += [toggle - edge / 2, toggle + edge / 2]
        values += [1.2 if level else 0.0, 0.0 if level else 1.2]
        level = not level
    return np.interp(time, times + [time[-1]], values + [values[-1]])


def tuning_wave(first_fall, delay, div8_starts_high=True, stop=2.5e-9):
    """div4 and div8 of the tuning deck: div4 from high, and div8 toggling a stage delay after each div4 rise."""
    time = np.linspace(0, stop, 25001)
    div4_toggles = first_fall + DIV4_PERIOD / 2 * np.arange(6)
    div4_rises = div4_toggles[1::2]
    return {"time": time, "v(div4)": clock(time, div4_toggles, True),
            "v(div8)": clock(time, div4_rises + delay, div8_starts_high)}


def test_first_fb_edge_on_the_third_rising_div8_edge():
    points = [0.3, 0.6, 0.9]
    delays = [150e-12, 145e-12, 140e-12]
    waves = [tuning_wave(0.77e-9, delay) for delay in delays]
    found = power.first_fb_edge(points, waves, 0.6, 1.2)
    div8_first_rise = 0.77e-9 + 1.5 * DIV4_PERIOD + delays[1]
    assert found == pytest.approx(div8_first_rise + 2 * DIV8_PERIOD + 2 * delays[1], abs=2e-13)


def test_first_fb_edge_from_a_div8_that_started_low_fails():
    # div8 then rises on the first rising div4 edge, so its first rise is not the chain's
    waves = [tuning_wave(0.77e-9, 145e-12, div8_starts_high=False) for _ in range(3)]
    with pytest.raises(MeasureError):
        power.first_fb_edge([0.3, 0.6, 0.9], waves, 0.6, 1.2)


def test_first_fb_edge_from_a_short_run_fails():
    waves = [tuning_wave(0.77e-9, 145e-12, stop=1.0e-9) for _ in range(3)]
    with pytest.raises(MeasureError):
        power.first_fb_edge([0.3, 0.6, 0.9], waves, 0.6, 1.2)
