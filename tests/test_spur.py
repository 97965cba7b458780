import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from ambrate import measure, offset, spicerun
from ambrate.measure import MeasureError

SPEC = importlib.util.spec_from_file_location("spur", Path(__file__).resolve().parent.parent / "benches" / "spur.py")
spur = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(spur)

PERIOD = 1 / 155.52e6


def trapezoid(rises, edge=40e-12):
    """Breakpoints of a 0 to 1.2 V clock rising at each time in rises, half a period high."""
    times, values = [0.0], [0.0]
    for rise in rises:
        for centre, low, high in ((rise, 0.0, 1.2), (rise + PERIOD / 2, 1.2, 0.0)):
            times += [centre - edge / 2, centre + edge / 2]
            values += [low, high]
    return np.array(times), np.array(values)


def clocks(delays, charge_per_cycle, start=2e-9):
    """Reference and fb with the given fb delay on each cycle, and charge arriving 100 ps into each."""
    rises = start + PERIOD * np.arange(len(delays))
    grid = np.linspace(0, rises[-1] + 0.75 * PERIOD, 60000)
    reference = np.interp(grid, *trapezoid(rises))
    feedback = np.interp(grid, *trapezoid(rises + np.asarray(delays)))
    totals = np.cumsum(charge_per_cycle)
    steps = np.repeat(rises + 100e-12, 2) + np.tile([0, 1e-12], len(rises))
    charge = np.interp(grid, np.concatenate([[0], steps]), np.concatenate([[0], np.repeat(totals, 2) - np.tile([1, 0], len(rises)) * np.repeat(charge_per_cycle, 2)]))
    return grid, reference, feedback, charge


# PUMP SWEEP

def write_sweep(path, rows, header="v-sweep iup idn"):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def test_sweep_reads_columns(tmp_path):
    write_sweep(tmp_path / "s.txt", [(0.2, 80e-6, 81e-6), (0.3, 82e-6, 83e-6), (0.4, 84e-6, 85e-6)])
    columns = measure.read_wrdata(tmp_path / "s.txt", ["iup", "idn"], scale="v-sweep")
    assert np.allclose(columns["idn"], [81e-6, 83e-6, 85e-6])


@pytest.mark.parametrize("text", ["", "time iup\n1 2\n3 4\n5 6\n", "v-sweep iup\n1 2\n3 x\n5 6\n", "v-sweep iup\n1 2\n3\n5 6\n"])
def test_garbled_sweep_fails(tmp_path, text):
    (tmp_path / "s.txt").write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "s.txt", ["iup"], scale="v-sweep")


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["iup"], scale="v-sweep")


def test_window_mismatch_in_both_orders():
    vctrl = np.linspace(0.2, 1.0, 9)
    up = np.full(9, 100e-6)
    down = np.full(9, 100e-6)
    down[2] = 90e-6          # 0.4 V, inside
    down[0] = 50e-6          # 0.2 V, outside the window
    window = spur.pump_window(vctrl, up, down, 0.3, 0.9)
    assert window["mismatch_pct"] == pytest.approx(200 * 10 / 190)
    swapped = spur.pump_window(vctrl, down, up, 0.3, 0.9)
    assert swapped["mismatch_pct"] == pytest.approx(window["mismatch_pct"])
    assert window["down_min"] == pytest.approx(90e-6)


def test_window_without_points_fails():
    with pytest.raises(MeasureError):
        spur.pump_window(np.array([0.1, 0.2]), np.ones(2), np.ones(2), 0.3, 0.9)


# STATIC OFFSET

def test_offset_of_a_known_line():
    delays = np.array([-20, -10, 0, 10, 20]) * 1e-12
    charges = 80e-6 * (delays - 7e-12)
    found, slope = offset.zero_charge_delay(delays, charges)
    assert found == pytest.approx(7e-12, abs=1e-15)
    assert slope == pytest.approx(80e-6)


def test_twice_the_current_is_twice_the_slope_at_the_same_offset():
    delays = np.array([-25, -20, -15, -10]) * 1e-12
    single = offset.zero_charge_delay(delays, 80e-6 * (delays + 17e-12))
    double = offset.zero_charge_delay(delays, 160e-6 * (delays + 17e-12))
    assert double[0] == pytest.approx(single[0], abs=1e-16)
    assert double[1] == pytest.approx(2 * single[1])
    halved = offset.zero_charge_delay(delays / 2, 80e-6 * (delays + 17e-12))
    assert halved[0] == pytest.approx(-8.5e-12, abs=1e-16)


def test_offset_with_swapped_sign_fails():
    delays = np.array([-10, 0, 10]) * 1e-12
    with pytest.raises(MeasureError):
        offset.zero_charge_delay(delays, -80e-6 * delays)


def test_a_point_off_the_line_fails():
    delays = np.array([-25, -20, -15, -10]) * 1e-12
    charges = 80e-6 * (delays + 17e-12)
    charges[2] += 80e-6 * 3e-12
    with pytest.raises(MeasureError):
        offset.zero_charge_delay(delays, charges)
    charges[2] -= 80e-6 * 2.5e-12
    assert offset.zero_charge_delay(delays, charges)[0] == pytest.approx(-17e-12 - 0.125e-12, abs=1e-14)


@pytest.mark.parametrize("delays, charges", [([1e-12], [1e-15]), ([1e-12, 1e-12], [1e-15, 2e-15]), ([0, math.nan], [0, 1e-15]),
                                             ([0, 1e-12, 2e-12], [0, 1e-15])])
def test_offset_from_too_little_fails(delays, charges):
    with pytest.raises(MeasureError):
        offset.zero_charge_delay(delays, charges)


def test_cycle_charges_pair_each_delay_with_its_charge():
    delays = np.array([-30, -20, -10, 0, 10, 20]) * 1e-12
    charges = 80e-6 * (delays + 12e-12)
    time, reference, feedback, charge = clocks(delays, charges)
    found_delays, found_charges = offset.cycle_charges(time, reference, feedback, charge, 1.2, skip=1)
    assert np.allclose(found_delays, delays[1:], atol=1e-14)
    assert np.allclose(found_charges, charges[1:], rtol=1e-6)
    found, _ = offset.zero_charge_delay(found_delays, found_charges)
    assert found == pytest.approx(-12e-12, abs=1e-14)


def test_cycle_charges_without_fb_fail():
    delays = np.zeros(6)
    time, reference, _, charge = clocks(delays, np.ones(6) * 1e-15)
    with pytest.raises(MeasureError):
        offset.cycle_charges(time, reference, np.zeros_like(time), charge, 1.2, skip=1)


def slid_wave(shift=6e-12, current=80e-6, zero=-17e-12, settle=12, reads=4):
    """The offset deck's wave: fb held, then sliding, with shift of drive delay to the pins."""
    held = np.full(settle, offset.START_DELAY)
    delays = np.concatenate([held, offset.slid_source_delays(reads)]) + shift
    # The settling cycles carry a charge far off the line, which the reading must leave out.
    charges = current * (delays - zero)
    charges[:settle] = 5e-15
    time, reference, feedback, charge = clocks(delays, charges, start=0.5e-9)
    return {"time": time, "v(ref_clk)": reference, "v(fb)": feedback, "charge": charge}


def test_reading_of_a_slid_run():
    found = offset.reading(slid_wave(), 1.2)
    assert found.offset_s == pytest.approx(-17e-12, abs=1e-14)
    assert found.gain_a == pytest.approx(80e-6, rel=1e-4)
    assert found.source_delay_s == pytest.approx(-23e-12, abs=1e-14)
    later = offset.reading(slid_wave(shift=10e-12, zero=-5e-12), 1.2)
    assert later.offset_s == pytest.approx(-5e-12, abs=1e-14)
    assert later.source_delay_s == pytest.approx(-15e-12, abs=1e-14)


def test_reading_with_swapped_pump_fails():
    with pytest.raises(MeasureError):
        offset.reading(slid_wave(current=-80e-6), 1.2)


def test_reading_of_a_garbled_wave_fails(tmp_path):
    wave = slid_wave()
    with pytest.raises(MeasureError):
        offset.reading({**wave, "v(fb)": np.zeros_like(wave["time"])}, 1.2)
    with pytest.raises(MeasureError):
        offset.reading({**wave, "charge": wave["charge"] * math.nan}, 1.2)
    with pytest.raises(MeasureError):
        offset.reading({name: wave[name] for name in ("time", "v(ref_clk)", "v(fb)")}, 1.2)
    short = {name: value[wave["time"] < 12 * PERIOD] for name, value in wave.items()}
    with pytest.raises(MeasureError):
        offset.reading(short, 1.2)
    (tmp_path / "offset.txt").write_text("time v(ref_clk) v(fb)\n0 0 0\n1e-9 0 0\n2e-9 0 x\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "offset.txt", ["v(ref_clk)", "v(fb)", "charge"])


def test_missing_offset_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "offset.txt", ["v(ref_clk)", "v(fb)", "charge"])


def test_slide_delays_start_half_a_step_in():
    assert np.allclose(offset.slid_source_delays(4, -30e-12, 5e-12), np.array([-27.5, -22.5, -17.5, -12.5]) * 1e-12)


@pytest.mark.parametrize("vctrl, fb_gain", [(0.6, 0.0), (0.6, -33.7), (0.6, math.nan), (1.3, 33.7), (-0.1, 33.7)])
def test_offset_run_refuses_bad_settings(tmp_path, vctrl, fb_gain):
    corner = spicerun.Corner("typical", 1.2, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(MeasureError):
        offset.settled_offset(corner, "offset", vctrl, fb_gain)
    assert not (tmp_path / "offset").exists()


def test_worst_magnitude_in_both_orders():
    assert offset.worst_magnitude([-17e-12, 5e-12, 12e-12]) == pytest.approx(17e-12)
    assert offset.worst_magnitude([12e-12, 5e-12, -17e-12]) == pytest.approx(17e-12)
    assert offset.worst_magnitude([3e-12, -1e-12, 18e-12]) == pytest.approx(18e-12)
    assert offset.worst_magnitude([18e-12, -1e-12, 3e-12]) == pytest.approx(18e-12)
    with pytest.raises(MeasureError):
        offset.worst_magnitude([])
    with pytest.raises(MeasureError):
        offset.worst_magnitude([1.0, math.nan])


# OSCILLATOR GAIN

def test_gain_points_pair_about_each_centre():
    points = spur.gain_points([0.38, 0.6, 0.82], 0.14)
    assert np.allclose(points, [0.3, 0.46, 0.74, 0.9])
    assert np.allclose((np.array(points[:-1]) + np.array(points[1:])) / 2, [0.38, 0.6, 0.82])


def test_gain_points_give_the_slope_of_a_quadratic_at_each_centre():
    centres = [0.38, 0.6, 0.82]
    points = spur.gain_points(centres, 0.14)
    curve = np.polynomial.Polynomial([4.8e9, 3.2e8, -2.5e8])
    slopes = np.diff(curve(np.array(points))) / np.diff(points)
    assert np.allclose(slopes, curve.deriv()(np.array(centres)), rtol=1e-12)


@pytest.mark.parametrize("centres, half_span", [
    ([0.38, 0.6, 0.82], 0.25),          # wider than the spacing, so the points fold back
    ([0.38, 0.6, 0.82], 0.0),
    ([0.82, 0.6, 0.38], 0.14),
    ([0.38, 0.6], 0.14),
    ([0.38, math.nan, 0.82], 0.14),
])
def test_gain_points_that_cannot_pair_fail(centres, half_span):
    with pytest.raises(MeasureError):
        spur.gain_points(centres, half_span)


# RIPPLE AND SPUR

def ripple(amplitude, cycles=8, harmonic=0.0, slope=0.0):
    time = np.sort(np.concatenate([np.linspace(0, cycles * PERIOD, 3000), np.random.default_rng(1).uniform(0, cycles * PERIOD, 500)]))
    value = 0.6 + slope * time + amplitude * np.sin(2 * np.pi * time / PERIOD + 0.3) + harmonic * np.sin(4 * np.pi * time / PERIOD)
    return time, value


def test_fundamental_of_a_known_ripple():
    time, value = ripple(500e-6, harmonic=800e-6, slope=2e3)
    found = spur.fundamental_amplitude(time, value, 155.52e6, PERIOD, 6)
    assert found == pytest.approx(500e-6, rel=0.01)


def test_second_harmonic_is_not_the_fundamental():
    time, value = ripple(0.0, harmonic=800e-6)
    assert spur.fundamental_amplitude(time, value, 155.52e6, PERIOD, 6) < 5e-6


def test_window_past_the_waveform_fails():
    time, value = ripple(500e-6, cycles=4)
    with pytest.raises(MeasureError):
        spur.fundamental_amplitude(time, value, 155.52e6, PERIOD, 6)
    with pytest.raises(MeasureError):
        spur.fundamental_amplitude(time, value * math.nan, 155.52e6, 0, 2)


def test_spur_of_a_known_ripple():
    # 1 mV at 311.04 MHz/V is a modulation index of 2e-3, so each sideband is at -60 dBc
    assert spur.spur_dbc(311.04e6, 1e-3, 155.52e6) == pytest.approx(20 * math.log10(1e-3), abs=1e-9)
    assert spur.spur_dbc(311.04e6, 2e-3, 155.52e6) - spur.spur_dbc(311.04e6, 1e-3, 155.52e6) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(MeasureError):
        spur.spur_dbc(-300e6, 1e-3, 155.52e6)
