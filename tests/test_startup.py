import numpy as np
import pytest

from ambrate import startup
from ambrate.measure import MeasureError

FREQUENCY = 4.97664e9
ENABLE = 0.2e-9


def write_wave(path, time, columns):
    names = " ".join(columns)
    rows = np.column_stack([time] + list(columns.values()))
    path.write_text(f" time {names}\n" + "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))
    return path


def tank_wave(path, envelope, stop=60e-9, step=4e-12):
    time = np.arange(0, stop, step)
    amplitude = np.where(time > ENABLE, envelope(time - ENABLE), 0.0)
    swing = amplitude * np.sin(2 * np.pi * FREQUENCY * time) / 2
    return write_wave(path, time, {"v(tankp)": 1.2 + swing, "v(tankn)": 1.2 - swing})


# OSCILLATOR

def test_start_time_of_a_settling_tank(tmp_path):
    # settles as 1 - exp(-t / 5 ns), so within 2 % after 5 ns times ln(50)
    path = tank_wave(tmp_path / "start.txt", lambda t: 1.6 * (1 - np.exp(-t / 5e-9)))
    start, amplitude = startup.oscillator_start(path, ENABLE)
    assert amplitude == pytest.approx(1.6, rel=0.01)
    assert start == pytest.approx(5e-9 * np.log(50), abs=0.3e-9)


def test_dead_tank_fails(tmp_path):
    path = tank_wave(tmp_path / "start.txt", lambda t: 2e-3 * np.exp(-t / 3e-9))
    with pytest.raises(MeasureError, match="never started"):
        startup.oscillator_start(path, ENABLE)


def test_flat_tank_fails(tmp_path):
    time = np.arange(0, 20e-9, 4e-12)
    path = write_wave(tmp_path / "start.txt", time, {"v(tankp)": np.full_like(time, 1.2), "v(tankn)": np.full_like(time, 1.2)})
    with pytest.raises(MeasureError, match="never started"):
        startup.oscillator_start(path, ENABLE)


def test_tank_still_growing_at_the_end_fails(tmp_path):
    path = tank_wave(tmp_path / "start.txt", lambda t: 0.5 + 1e8 * t)
    with pytest.raises(MeasureError, match="still moves"):
        startup.oscillator_start(path, ENABLE)


def test_missing_tank_wave_fails(tmp_path):
    with pytest.raises(MeasureError):
        startup.oscillator_start(tmp_path / "start.txt", ENABLE)


def test_tank_wave_without_its_vectors_fails(tmp_path):
    time = np.arange(0, 20e-9, 4e-12)
    path = write_wave(tmp_path / "start.txt", time, {"v(tankp)": 1.2 + 0.5 * np.sin(2 * np.pi * FREQUENCY * time)})
    with pytest.raises(MeasureError, match="no vector"):
        startup.oscillator_start(path, ENABLE)


# BIAS

def test_bias_start(tmp_path):
    time = np.linspace(0, 1.65e-6, 2000)
    current = np.where(time > 0.2e-9, 20e-6 * (1 - np.exp(-(time - 0.2e-9) / 50e-9)), 0.0)
    path = write_wave(tmp_path / "bias.txt", time, {"i(vsense_cp)": current})
    assert startup.bias_start(path) == pytest.approx(50e-9 * np.log(20), abs=2e-9)


def test_dead_bias_fails(tmp_path):
    time = np.linspace(0, 1.65e-6, 2000)
    path = write_wave(tmp_path / "bias.txt", time, {"i(vsense_cp)": np.zeros_like(time)})
    with pytest.raises(MeasureError):
        startup.bias_start(path)


def test_missing_bias_wave_fails(tmp_path):
    with pytest.raises(MeasureError):
        startup.bias_start(tmp_path / "bias.txt")


# BOTH PARTS

def test_missing_state_file_fails(tmp_path, monkeypatch):
    def run_deck(corner, deck, name, params=None, includes=()):
        folder = tmp_path / name
        folder.mkdir()
        return folder

    monkeypatch.setattr(startup.spicerun, "run_deck", run_deck)
    with pytest.raises(MeasureError, match="state file"):
        startup.start_times(None, 10)
