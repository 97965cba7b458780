import math

import numpy as np
import pytest

from ambrate import fit, measure
from ambrate.measure import MeasureError


# DECK OUTPUTS

def test_read_values(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("up_on = 1.4e-08\nreset_s = 1.9227E-10\ncharge_late_c = 8.8269E-15\n")
    values = fit.read_values(log, ["reset_s", "charge_late_c"])
    assert values == {"reset_s": pytest.approx(1.9227e-10), "charge_late_c": pytest.approx(8.8269e-15)}


@pytest.mark.parametrize("text", ["charge_late_c = 1e-15\n", "reset_s = abc\n", "reset_s = nan\n", ""])
def test_missing_or_garbled_value_fails(tmp_path, text):
    log = tmp_path / "ngspice.log"
    log.write_text(text)
    with pytest.raises(MeasureError):
        fit.read_values(log, ["reset_s"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        fit.read_values(tmp_path / "none.log", ["reset_s"])


def sweep_text(rows):
    return " v-sweep up_a down_a\n" + "".join(" ".join(str(value) for value in row) + "\n" for row in rows)


def test_read_sweep(tmp_path):
    path = tmp_path / "pump.txt"
    path.write_text(sweep_text([(0.1, 8e-5, 7e-5), (0.2, 8.1e-5, 7.5e-5), (0.3, 8.2e-5, 8e-5)]))
    columns = measure.read_wrdata(path, ["up_a", "down_a"], scale="v-sweep")
    assert list(columns["v-sweep"]) == [0.1, 0.2, 0.3]
    assert columns["down_a"][1] == pytest.approx(7.5e-5)


@pytest.mark.parametrize("rows", [[(0.1, 8e-5), (0.2, 8e-5), (0.3, 8e-5)], [(0.1, 8e-5, "x")] * 3])
def test_garbled_sweep_fails(tmp_path, rows):
    path = tmp_path / "pump.txt"
    path.write_text(sweep_text(rows))
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["up_a", "down_a"], scale="v-sweep")


# PUMP

def test_pump_tables():
    vctrl = np.linspace(0.1, 1.1, 51)
    vctrl_out, up, down = fit.pump_tables(vctrl, np.full(51, 83e-6), np.full(51, 80e-6), 1.2)
    assert vctrl_out[0] == pytest.approx(0.1) and up[25] == pytest.approx(83e-6) and down[25] == pytest.approx(80e-6)


@pytest.mark.parametrize("case", ["descending", "short", "wrong sign"])
def test_bad_pump_tables_fail(case):
    vctrl, up, down = np.linspace(0.1, 1.1, 51), np.full(51, 83e-6), np.full(51, 83e-6)
    if case == "descending":
        vctrl = vctrl[::-1]
    elif case == "short":
        vctrl = np.linspace(0.3, 0.9, 51)
    else:
        up = -up
    with pytest.raises(MeasureError):
        fit.pump_tables(vctrl, up, down, 1.2)


# DETECTOR

def test_detector_offset():
    # 80 uA of gain and 0.8 fC of net charge at zero error: lock 10 ps early
    gain, offset = fit.detector_offset(0.8e-15 + 80e-6 * 10e-12, 0.8e-15 - 80e-6 * 10e-12, 10e-12, -10e-12)
    assert gain == pytest.approx(80e-6) and offset == pytest.approx(-10e-12)
    gain, offset = fit.detector_offset(-0.8e-15 + 80e-6 * 10e-12, -0.8e-15 - 80e-6 * 10e-12, 10e-12, -10e-12)
    assert offset == pytest.approx(10e-12)


def test_detector_offset_from_unequal_pin_errors():
    # the pins see 14 ps late and 6 ps early: the charge crosses zero at 4 ps
    gain, offset = fit.detector_offset(80e-6 * 10e-12, -80e-6 * 10e-12, 14e-12, -6e-12)
    assert gain == pytest.approx(80e-6) and offset == pytest.approx(4e-12)


def test_detector_of_wrong_sign_fails():
    with pytest.raises(MeasureError):
        fit.detector_offset(-0.8e-15, 0.8e-15, 10e-12, -10e-12)


def test_swapped_errors_fail():
    with pytest.raises(MeasureError):
        fit.detector_offset(0.8e-15, -0.8e-15, -10e-12, 10e-12)


# FILTER

def test_filter_values():
    time = np.linspace(0, 200e-9, 2001)
    vctrl, zero = fit.filter_response(time, 10e-6, 13.9e3, 40e-12, 1.7e-12)
    r_ohm, c1_f, c2_f = fit.filter_values(time, vctrl, zero, 10e-6)
    assert r_ohm == pytest.approx(13.9e3, rel=0.01)
    assert c1_f == pytest.approx(40e-12, rel=0.01)
    assert c2_f == pytest.approx(1.7e-12, rel=0.01)


def test_filter_with_halved_c2():
    time = np.linspace(0, 200e-9, 2001)
    vctrl, zero = fit.filter_response(time, 10e-6, 13.9e3, 40e-12, 0.85e-12)
    assert fit.filter_values(time, vctrl, zero, 10e-6)[2] == pytest.approx(0.85e-12, rel=0.01)


def test_filter_with_swapped_nodes_fails():
    time = np.linspace(0, 200e-9, 2001)
    vctrl, zero = fit.filter_response(time, 10e-6, 13.9e3, 40e-12, 1.7e-12)
    with pytest.raises(MeasureError):
        fit.filter_values(time, zero, vctrl, 10e-6)


# START-UP

def test_settling_time():
    time = np.linspace(0, 1e-6, 10001)
    value = 20e-6 * (1 - np.exp(-np.maximum(time - 0.1e-6, 0) / 50e-9))
    assert fit.settling_time(time, value, 0.1e-6, 0.05) == pytest.approx(50e-9 * math.log(20), rel=0.01)


def test_still_moving_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        fit.settling_time(time, 1 + np.sin(time / 1e-7), 0.0)


# BANDS

def synthetic(band, vctrl):
    inverse = 4.0e-20 + 0.05e-20 * band - 0.3e-20 * vctrl + 0.1e-20 * vctrl ** 2
    return inverse ** -0.5


def test_band_model():
    measured = [(10, vctrl, synthetic(10, vctrl)) for vctrl in (0.3, 0.45, 0.6, 0.75, 0.9)]
    measured.append((4, 0.6, synthetic(4, 0.6)))
    coefficients, _ = fit.band_model(measured, 1.2, 0.3, 0.9)
    for band in (0, 7, 15):
        for vctrl in (0.3, 0.52, 0.9):
            assert fit.band_frequency(coefficients[band], vctrl) == pytest.approx(synthetic(band, vctrl), abs=0.2e6)


def test_bands_out_of_order_fail():
    measured = [(10, vctrl, synthetic(5, vctrl)) for vctrl in (0.3, 0.6, 0.9)] + [(4, 0.6, synthetic(11, 0.6))]
    with pytest.raises(MeasureError):
        fit.band_model(measured, 1.2, 0.3, 0.9)


def test_band_model_needs_points():
    with pytest.raises(MeasureError):
        fit.band_model([(10, 0.6, 5e9), (4, 0.6, 5.1e9)], 1.2, 0.3, 0.9)


def test_lock_point():
    vctrl, gain = fit.lock_point([4.8e9, 300e6], 4976.64e6, 0.3, 0.9)
    assert vctrl == pytest.approx(176.64 / 300) and gain == pytest.approx(300e6)
    with pytest.raises(MeasureError):
        fit.lock_point([4.6e9, 300e6], 4976.64e6, 0.3, 0.9)


def test_nearest_band_either_order():
    bands = [[5.0e9 - 30e6 * band, 300e6] for band in range(16)]
    # at 0.6 V band k gives 5180 - 30 k MHz, so 4976.64 MHz lies nearest band 7
    assert fit.nearest_band(bands, 4976.64e6, 0.6) == 7
    assert fit.nearest_band(bands[::-1], 4976.64e6, 0.6) == 8
