import math

import numpy as np
import pytest

from ambrate import noise, transfer
from ambrate.measure import MeasureError

CARRIER = 5e9
PERIOD = 1 / CARRIER


def kicked_tank(shifts, kicks, drift=0.0, tail=0.0, stop=None):
    """A sine whose phase advances by each shift at each kick, with a slow linear frequency drift.

    A part tail of each shift comes in over a time constant of two periods after the kick.
    """
    stop = stop or kicks[-1] + 8 * PERIOD
    time = np.arange(0, stop, PERIOD / 200)
    phase = 2 * math.pi * CARRIER * time * (1 + drift * time / stop)
    for kick, shift in zip(kicks, shifts):
        after = time >= kick
        settling = 1 - np.exp(-(time - kick) / (2 * PERIOD))
        phase = phase + shift * after * ((1 - tail) + tail * settling)
    return time, np.sin(phase)


def evenly_kicked(count=24, start=2e-9):
    return start + np.arange(count) * (6 + 1 / count) * PERIOD + 0.13 * PERIOD


# KICKS

def test_kick_shifts_reads_each_step_and_phase():
    kicks = evenly_kicked()
    shifts = 0.01 * np.sin(2 * math.pi * (kicks / PERIOD))
    time, wave = kicked_tank(shifts, kicks)
    # Each shift moves the later crossings, and with them the later kicks' phases.
    expected_phases = (kicks / PERIOD + np.concatenate([[0], np.cumsum(shifts)[:-1]]) / (2 * math.pi)) % 1.0
    phases, found = noise.kick_shifts(time, wave, kicks, PERIOD)
    assert phases == pytest.approx(expected_phases, abs=1e-3)
    assert found == pytest.approx(shifts, abs=2e-4)


def test_kick_shifts_count_the_settling_tail():
    kicks = evenly_kicked(count=20)
    shifts = 0.01 * np.cos(2 * math.pi * (kicks / PERIOD))
    time, wave = kicked_tank(shifts, kicks, drift=1e-4, tail=0.5)
    _, found = noise.kick_shifts(time, wave, kicks, PERIOD)
    assert found == pytest.approx(shifts, abs=3e-4)


def test_kick_shifts_advance_is_positive():
    kicks = evenly_kicked(count=3)
    time, wave = kicked_tank([0.02, -0.02, 0.02], kicks)
    _, found = noise.kick_shifts(time, wave, kicks, PERIOD)
    assert list(np.sign(found)) == [1, -1, 1]


def test_kick_shifts_ignore_a_slow_drift():
    kicks = evenly_kicked(count=6)
    time, wave = kicked_tank(np.zeros(6), kicks, drift=1e-3)
    _, found = noise.kick_shifts(time, wave, kicks, PERIOD)
    assert np.max(np.abs(found)) < 2e-4


def test_kick_shifts_reject_close_or_late_kicks():
    kicks = evenly_kicked(count=4)
    time, wave = kicked_tank(np.zeros(4), kicks)
    with pytest.raises(MeasureError):
        noise.kick_shifts(time, wave, kicks[::-1], PERIOD)
    with pytest.raises(MeasureError):
        noise.kick_shifts(time, wave, np.append(kicks, time[-1] - 2 * PERIOD), PERIOD)
    with pytest.raises(MeasureError):
        noise.kick_shifts(time, wave, kicks, 0.0)


# ISF

def test_isf_mean_and_rms_of_a_known_function():
    phases = (np.arange(24) / 24 + 0.01) % 1.0
    values = 0.3 + np.cos(2 * math.pi * phases) + 0.2 * np.sin(4 * math.pi * phases)
    mean, rms = noise.isf_mean_rms(noise.isf_fit(phases, values))
    assert mean == pytest.approx(0.3, abs=1e-9)
    assert rms == pytest.approx(math.sqrt(0.09 + 1.04 / 2), rel=1e-9)
    assert noise.isf_value(noise.isf_fit(phases, values), [0.25]) == pytest.approx([0.3 - 0.0], abs=1e-9)


def test_isf_fit_rejects_few_kicks_a_gap_and_nan():
    with pytest.raises(MeasureError):
        noise.isf_fit(np.arange(6) / 6, np.ones(6))
    with pytest.raises(MeasureError):
        noise.isf_fit(np.linspace(0, 0.5, 20), np.ones(20))
    values = np.ones(24)
    values[3] = math.nan
    with pytest.raises(MeasureError):
        noise.isf_fit(np.arange(24) / 24, values)


# OSCILLATOR PHASE NOISE

POINTS = (np.arange(8) + 0.5) / 8


def test_white_noise_through_a_sinusoidal_isf():
    amplitude, offsets, density = 1e12, np.array([1e5, 1e6]), 1e-22
    sensitivity = amplitude * np.sin(2 * math.pi * POINTS)
    parts = noise.oscillator_phase_psd(offsets, sensitivity, np.full(8, density), np.zeros((8, 2)), np.ones(8))
    assert parts["carrier"] == pytest.approx(amplitude ** 2 / 2 * density / (2 * math.pi * offsets) ** 2, rel=1e-9)


def test_tail_noise_goes_through_the_probe_gain():
    # The pair hands the tail's current to the tank in proportion to its switching, so the
    # ISF's DC term with the gains is half the ISF's amplitude.
    amplitude, offsets, tail = 1e12, np.array([1e4, 1e5]), 1e-20
    sensitivity = amplitude * np.sin(2 * math.pi * POINTS)
    gains = np.sin(2 * math.pi * POINTS)
    low = gains[:, None] ** 2 * np.full((8, 2), tail)
    parts = noise.oscillator_phase_psd(offsets, sensitivity, np.zeros(8), low, gains)
    assert parts["tail"] == pytest.approx(tail * (amplitude / 2) ** 2 / (2 * math.pi * offsets) ** 2, rel=1e-9)
    assert parts["rest"] == pytest.approx([0, 0], abs=1e-12 * parts["tail"][0])


def test_tail_noise_goes_through_a_measured_pushing():
    offsets, tail, push = np.array([1e4]), 1e-20, -7e10
    gains = np.sin(2 * math.pi * POINTS)
    low = gains[:, None] ** 2 * tail
    parts = noise.oscillator_phase_psd(offsets, np.ones(8), np.zeros(8), low, gains, pushing=push)
    assert parts["tail"][0] == pytest.approx(tail * push ** 2 / offsets[0] ** 2, rel=1e-9)


def test_a_devices_own_noise_goes_through_the_isf_mean():
    # Noise at the two crossings, where the tail reaches the tank least, is the pair's own.
    mean, amplitude, offsets, own = 2e11, 1e12, np.array([1e4]), 4e-20
    sensitivity = mean + amplitude * np.cos(2 * math.pi * POINTS)
    gains = np.sign(np.sin(2 * math.pi * POINTS))
    low = np.zeros((8, 1))
    low[[3, 4], 0] = own
    parts = noise.oscillator_phase_psd(offsets, sensitivity, np.zeros(8), low, gains)
    expected = (np.sum(sensitivity[[3, 4]]) * math.sqrt(own) / 8) ** 2 / (2 * math.pi * offsets[0]) ** 2
    assert parts["tail"][0] == pytest.approx(0.0, abs=1e-30)
    assert parts["rest"][0] == pytest.approx(expected, rel=1e-9)


def test_tail_referred_noise_and_what_is_left():
    gains = np.array([1.0, -0.9, 0.2, -0.05])
    tail = np.array([3e-20, 1e-21])
    own = np.array([[0, 0], [0, 0], [1e-21, 1e-22], [2e-21, 0]])
    found, rest = noise.tail_referred(gains[:, None] ** 2 * tail + own, gains)
    assert found == pytest.approx(tail, rel=1e-9)
    assert rest.ravel() == pytest.approx(own.ravel(), abs=1e-30)


def test_tail_referred_rejects_missing_or_dead_gains():
    with pytest.raises(MeasureError):
        noise.tail_referred(np.ones((4, 2)), np.ones(3))
    with pytest.raises(MeasureError):
        noise.tail_referred(np.ones((4, 2)), np.zeros(4))
    with pytest.raises(MeasureError):
        noise.tail_referred(np.ones((4, 2)), np.array([1, math.nan, 1, 1]))


def test_isf_pushing_known_answer_and_sign():
    sensitivity = -3e11 + 1e12 * np.sin(2 * math.pi * POINTS)
    assert noise.isf_pushing(sensitivity, np.ones(8)) == pytest.approx(-3e11 / (2 * math.pi), rel=1e-9)
    assert noise.isf_pushing(sensitivity, -np.ones(8)) == pytest.approx(3e11 / (2 * math.pi), rel=1e-9)
    gains = np.sin(2 * math.pi * POINTS)
    assert noise.isf_pushing(sensitivity, gains) == pytest.approx(1e12 / 2 / (2 * math.pi), rel=1e-9)
    with pytest.raises(MeasureError):
        noise.isf_pushing(sensitivity, np.ones(7))


def test_phase_noise_rejects_mismatched_shapes():
    with pytest.raises(MeasureError):
        noise.oscillator_phase_psd([1e6], np.ones(8), np.ones(7), np.ones((8, 1)), np.ones(8))
    with pytest.raises(MeasureError):
        noise.oscillator_phase_psd([1e6], np.ones(8), np.ones(8), np.ones((1, 8)), np.ones(8))
    with pytest.raises(MeasureError):
        noise.oscillator_phase_psd([1e6], np.ones(8), np.ones(8), np.ones((8, 1)), np.ones(6))
    with pytest.raises(MeasureError):
        noise.oscillator_phase_psd([1e6], np.ones(8), np.ones(8), np.ones((8, 1)), np.ones(8), pushing=math.nan)


def test_frequency_noise_of_a_node():
    offsets = np.array([1e4, 1e6])
    psd = noise.frequency_noise_psd(offsets, [1e-16, 1e-16], -300e6)
    assert psd == pytest.approx(1e-16 * (300e6 / offsets) ** 2, rel=1e-9)
    with pytest.raises(MeasureError):
        noise.frequency_noise_psd(offsets, [1e-16], -300e6)
    with pytest.raises(MeasureError):
        noise.frequency_noise_psd(offsets, [1e-16, -1e-16], -300e6)


# PUSHING

def stepped_tank(step_hz, start, stop, drift=0.0):
    """A tank at CARRIER that runs step_hz faster from start to stop, with a slow linear drift."""
    time = np.arange(0, 12e-9, PERIOD / 200)
    rate = CARRIER * (1 + drift * time / time[-1]) + step_hz * ((time >= start) & (time < stop))
    phase = 2 * math.pi * np.concatenate([[0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(time))])
    return time, np.sin(phase)


PUSH_WINDOWS = [(2.6e-9, 4.6e-9), (6.1e-9, 8.6e-9), (10.1e-9, 12e-9)]


def test_pushing_run_known_answer():
    time, wave = stepped_tank(-4.26e6, 4.6e-9, 8.6e-9, drift=2e-4)
    assert noise.pushing_run(time, wave, 60e-6, PUSH_WINDOWS) == pytest.approx(-4.26e6 / 60e-6, rel=0.02)
    time, wave = stepped_tank(3e6, 4.6e-9, 8.6e-9)
    assert noise.pushing_run(time, wave, 60e-6, PUSH_WINDOWS) == pytest.approx(5e10, rel=0.02)


def test_node_gain_known_answer_and_sign():
    base = stepped_tank(0.0, 0.0, 1.0, drift=2e-4)
    shifted = stepped_tank(-6.3e6, 0.0, 1.0, drift=2e-4)
    assert noise.node_gain(base, shifted, 0.02, (2.6e-9, 4.6e-9)) == pytest.approx(-315e6, rel=0.02)
    assert noise.node_gain(shifted, base, 0.02, (2.6e-9, 4.6e-9)) == pytest.approx(315e6, rel=0.02)
    with pytest.raises(MeasureError):
        noise.node_gain(base, shifted, 0.0, (2.6e-9, 4.6e-9))
    with pytest.raises(MeasureError):
        noise.node_gain(base, shifted, 0.02, (4.6e-9, 2.6e-9))


def test_pushing_run_rejects_bad_spans():
    time, wave = stepped_tank(3e6, 4.6e-9, 8.6e-9)
    with pytest.raises(MeasureError):
        noise.pushing_run(time, wave, 60e-6, PUSH_WINDOWS[::-1])
    with pytest.raises(MeasureError):
        noise.pushing_run(time, wave, 60e-6, [(2.6e-9, 2.8e-9)] + PUSH_WINDOWS[1:])
    with pytest.raises(MeasureError):
        noise.pushing_run(time, wave, 0.0, PUSH_WINDOWS)
    with pytest.raises(MeasureError):
        noise.pushing_run(time, np.zeros_like(wave), 60e-6, PUSH_WINDOWS)


# LOOP

def loop():
    return transfer.LoopGain(100e-6, 300e6, 14e3, 40e-12, 1.7e-12, divide=32)


def test_pump_noise_passes_at_low_offsets():
    offsets = np.array([1e3])
    psd = noise.pump_phase_psd(loop(), offsets, [1e-22])
    assert psd[0] == pytest.approx(1e-22 * (2 * math.pi * 32 / 100e-6) ** 2, rel=1e-3)


def test_filter_and_oscillator_pass_above_the_loop():
    offsets = np.array([2e9])
    filtered = noise.filter_phase_psd(loop(), offsets, [1e-16])
    assert filtered[0] == pytest.approx(1e-16 * (300e6 / 2e9) ** 2, rel=1e-2)
    assert noise.oscillator_through_loop(loop(), offsets, [1e-10])[0] == pytest.approx(1e-10, rel=1e-2)
    assert noise.oscillator_through_loop(loop(), [1e3], [1e-10])[0] < 1e-14


def test_gated_noise_of_white_and_of_flicker():
    shares = [0.1, 0.2, 0.7]
    white = np.array([[4.0, 4.0], [2.0, 2.0], [1.0, 1.0]])
    assert noise.gated_psd(shares, white, white[:, 0]) == pytest.approx([0.1 * 4 + 0.2 * 2 + 0.7 * 1] * 2)
    flicker = np.array([[9.0, 3.0], [0.0, 0.0], [0.0, 0.0]])
    assert noise.gated_psd(shares, flicker, np.zeros(3)) == pytest.approx([0.09, 0.03])


def test_gated_noise_rejects_bad_shares():
    states = np.ones((3, 2))
    with pytest.raises(MeasureError):
        noise.gated_psd([0.1, 0.2, 0.6], states, np.ones(3))
    with pytest.raises(MeasureError):
        noise.gated_psd([-0.1, 0.4, 0.7], states, np.ones(3))
    with pytest.raises(MeasureError):
        noise.gated_psd([0.1, 0.2, 0.7], states, np.ones(2))


# JITTER

def test_white_phase_noise_integrates_to_a_known_jitter():
    offsets = np.logspace(4, math.log10(77.76e6), 30)
    level = 1e-13
    jitter = noise.integrated_jitter(offsets, np.full(30, level), 1244.16e6, 1e4, 77.76e6)
    assert jitter == pytest.approx(math.sqrt(level * (77.76e6 - 1e4)) / (2 * math.pi * 1244.16e6), rel=1e-6)


def test_one_over_f_squared_integrates_to_a_known_jitter():
    offsets = np.logspace(4, 8, 9)
    scale = 1.0
    jitter = noise.integrated_jitter(offsets, scale / offsets ** 2, 1e9, 1e4, 1e8)
    assert jitter == pytest.approx(math.sqrt(scale * (1e-4 - 1e-8)) / (2 * math.pi * 1e9), rel=1e-4)


def test_integrated_jitter_rejects_bad_input():
    offsets = np.logspace(4, 8, 9)
    with pytest.raises(MeasureError):
        noise.integrated_jitter(offsets, -np.ones(9), 1e9, 1e4, 1e8)
    with pytest.raises(MeasureError):
        noise.integrated_jitter(offsets, np.ones(9), 1e9, 1e3, 1e8)
    with pytest.raises(MeasureError):
        noise.integrated_jitter(offsets[::-1], np.ones(9), 1e9, 1e4, 1e8)
    with pytest.raises(MeasureError):
        noise.integrated_jitter(offsets, np.ones(8), 1e9, 1e4, 1e8)


def test_dbc_per_hz():
    assert noise.dbc_per_hz([2e-10]) == pytest.approx([-100.0])


# DECK OUTPUTS

def test_read_spectrum_and_interpolation(tmp_path):
    path = tmp_path / "point0.txt"
    path.write_text(" frequency onoise_spectrum\n 1e4 2e-9\n 1e5 2e-9\n 1e6 2e-10\n")
    frequency, density = noise.read_spectrum(path)
    assert noise.at_frequencies(frequency, density, [1e4, math.sqrt(1e5 * 1e6)]) == pytest.approx(
        [2e-9, math.sqrt(2e-9 * 2e-10)], rel=1e-9)
    with pytest.raises(MeasureError):
        noise.at_frequencies(frequency, density, [2e6])


def test_read_spectrum_rejects_garbled_files(tmp_path):
    path = tmp_path / "point0.txt"
    path.write_text(" frequency onoise_spectrum\n 1e4 2e-9\n 1e5 x\n 1e6 2e-10\n")
    with pytest.raises(MeasureError):
        noise.read_spectrum(path)
    path.write_text(" frequency onoise_spectrum\n 1e5 2e-9\n 1e4 2e-9\n 1e6 2e-10\n")
    with pytest.raises(MeasureError):
        noise.read_spectrum(path)
    with pytest.raises(MeasureError):
        noise.read_spectrum(tmp_path / "missing.txt")


@pytest.mark.parametrize("name, scale, header, value, expected", [
    ("tail_gain", "frequency", "frequency tail_gain", "1e4 -0.999", -0.999),
    ("v(read)", None, "vdd             v(read)", "1.2  -8.5e-05", -8.5e-5),
])
def test_read_point_and_its_rejects(tmp_path, name, scale, header, value, expected):
    path = tmp_path / "point.txt"
    path.write_text(f" {header}\n {value}\n")
    assert noise.read_point(path, name, scale) == pytest.approx(expected)
    path.write_text(f" {header}\n {value.split()[0]} nan\n")
    with pytest.raises(MeasureError):
        noise.read_point(path, name, scale)
    path.write_text(f" {header.split()[0]} other\n {value.split()[0]} 1\n")
    with pytest.raises(MeasureError):
        noise.read_point(path, name, scale)
    with pytest.raises(MeasureError):
        noise.read_point(tmp_path / "missing.txt", name, scale)


def test_read_point_checks_the_scale(tmp_path):
    path = tmp_path / "tail0.txt"
    path.write_text(" time tail_gain\n 1e4 -0.999\n")
    with pytest.raises(MeasureError):
        noise.read_point(path, "tail_gain", "frequency")


# EDGES

def ramps(starts, rise=60e-12, step=1e-12, stop=4e-9):
    """Waveforms that each ramp from 0 to 1.2 V at their start (or down, for a negative start)."""
    time = np.arange(0, stop, step)
    columns = {}
    for name, start in starts.items():
        up = np.clip((time - abs(start)) / rise, 0, 1) * 1.2
        columns[name] = up if start > 0 else 1.2 - up
    return time, columns


def test_edge_event_reads_each_crossing_and_slope():
    time, columns = ramps({"a": 1e-9, "b": -1.05e-9, "c": 1.1e-9})
    found = noise.edge_event(time, columns, [{"a": 1}, {"b": 1}, {"c": 1}])
    # Each ramp crosses mid-swing half way up, at 20 V/ns, falling for b.
    assert [at for at, _, _ in found] == pytest.approx([1.03e-9, 1.08e-9, 1.13e-9], abs=1e-13)
    assert [slope for _, slope, _ in found] == pytest.approx([20e9, -20e9, 20e9], rel=1e-6)
    assert [swing for _, _, swing in found] == pytest.approx([1.2] * 3)


def test_edge_event_of_a_differential_pair():
    time, columns = ramps({"p": 1e-9, "n": -1e-9, "out": 1.1e-9})
    (at, slope, swing), _ = noise.edge_event(time, columns, [{"p": 1, "n": -1}, {"out": 1}])
    assert at == pytest.approx(1.03e-9, abs=1e-13)
    assert slope == pytest.approx(40e9, rel=1e-6)
    assert swing == pytest.approx(2.4)


def test_edge_event_takes_the_latest_whole_edge():
    time = np.arange(0, 4e-9, 1e-12)
    clock = 0.6 + 0.6 * np.sin(2 * math.pi * 1e9 * time)
    late = 0.6 - 0.6 * np.sin(2 * math.pi * 1e9 * (time - 0.1e-9))
    found = noise.edge_event(time, {"clock": clock, "late": late}, [{"clock": 1}, {"late": 1}], edge="rise")
    assert found[1][0] == pytest.approx(3.6e-9, abs=1e-12)
    assert found[0][0] == pytest.approx(3.5e-9, abs=1e-12)


def test_edge_event_rejects_a_dead_node_or_a_broken_path():
    time, columns = ramps({"a": 1e-9, "c": 1.1e-9})
    columns["dead"] = np.full(len(time), 0.6)
    with pytest.raises(MeasureError):
        noise.edge_event(time, columns, [{"a": 1}, {"dead": 1}, {"c": 1}])
    with pytest.raises(MeasureError):
        noise.edge_event(time, columns, [{"c": 1}, {"a": 1}])
    with pytest.raises(MeasureError):
        noise.edge_event(time, columns, [{"a": 1}, {"missing": 1}])


def test_snapshot_interpolates_every_column():
    time, columns = ramps({"a": 1e-9, "b": -1e-9})
    values = noise.snapshot(time, dict(columns, time=time), 1.03e-9)
    assert values == pytest.approx({"a": 0.6, "b": 0.6})


def test_edge_timing_of_flicker_and_of_white_noise():
    # A 30 ps window (0.6 V at 20 V/ns) and 100 uA of drive: slow noise moves the crossing by
    # its charge over the window, white noise gives each edge S tau / 2 / I^2 of variance.
    rate, current, density = 1e9, 100e-6, np.array([1e-22, 4e-23])
    slow = noise.edge_timing_psd(density, 0.0, current, 20e9, 1.2, rate)
    assert slow == pytest.approx((30e-12 / current) ** 2 * density, rel=1e-9)
    white = noise.edge_timing_psd(np.zeros(2), 1e-23, current, -20e9, 1.2, rate)
    share = 30e-12 * rate
    # Spread evenly up to half the edge rate, it holds the per-edge variance.
    assert white[0] * rate / 2 == pytest.approx(1e-23 * 30e-12 / 2 / current ** 2 * (1 - share), rel=1e-9)


def test_edge_timing_rejects_a_backward_drive_or_a_long_window():
    with pytest.raises(MeasureError):
        noise.edge_timing_psd([1e-22], 1e-23, -100e-6, 20e9, 1.2, 1e9)
    with pytest.raises(MeasureError):
        noise.edge_timing_psd([1e-22], 1e-23, 100e-6, 0.5e9, 1.2, 1e9)


def test_timing_noise_integrates_to_its_own_jitter():
    offsets = np.logspace(4, 8, 41)
    phase = noise.timing_phase_psd(np.full(41, 1e-30), 1244.16e6)
    jitter = noise.integrated_jitter(offsets, phase, 1244.16e6, 1e4, 1e8)
    assert jitter == pytest.approx(math.sqrt(1e-30 * (1e8 - 1e4)), rel=1e-6)


def test_reference_noise_passes_inside_the_loop_only():
    assert noise.reference_through_loop(loop(), [1e3], [1e-10])[0] == pytest.approx(1e-10, rel=1e-2)
    assert noise.reference_through_loop(loop(), [1e9], [1e-10])[0] < 1e-13
