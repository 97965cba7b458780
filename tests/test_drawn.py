import numpy as np
import pytest

from ambrate import drawn
from ambrate.measure import MeasureError

SWEEP = np.array([0.42, 0.47, 0.52])
STARTUP = {"startup_gain": 4.0, "gm_ms": 40.0, "loss_ms": 5.0, "resonance_mhz": 4800.0, "tail_ma": 6.0, "pair_ma": 3.0}


def line(currents=None, vmid=0.61):
    currents = 20e-6 - (SWEEP - 0.47) / 50e3 if currents is None else np.asarray(currents)
    return {"v-sweep": SWEEP, "i(vprobe)": currents, "v(vmid_bias)": np.full(3, vmid)}


# BIAS LINE

def test_bias_line_gives_the_known_current_resistance_and_vmid():
    bias = drawn.bias_line(line(), 0.47, 1.2)
    assert bias.current == pytest.approx(20e-6)
    assert bias.ohms == pytest.approx(50e3)
    assert bias.source == pytest.approx(20e-6 - 0.73 / 50e3)
    assert bias.vmid == pytest.approx(0.61)
    figures = drawn.bias_figures(bias)
    assert figures == pytest.approx({"iref_ua": 20.0, "iref_kohm": 50.0, "vmid_v": 0.61})


def test_bias_current_is_read_at_the_node_not_at_the_sweep_start():
    bias = drawn.bias_line(line(), 0.495, 1.2)
    assert bias.current == pytest.approx(19.5e-6)
    assert bias.ohms == pytest.approx(50e3)


@pytest.mark.parametrize("change", ["no vmid", "no current", "vmid off the supply", "vmid not finite", "rising current"])
def test_a_missing_or_garbled_bias_run_is_refused(change):
    values = line()
    if change == "no vmid":
        del values["v(vmid_bias)"]
    elif change == "no current":
        del values["i(vprobe)"]
    elif change == "vmid off the supply":
        values = line(vmid=-0.2)
    elif change == "vmid not finite":
        values["v(vmid_bias)"] = np.array([0.6, np.nan, 0.6])
    else:
        values = line(currents=[19e-6, 20e-6, 21e-6])
    with pytest.raises(MeasureError):
        drawn.bias_line(values, 0.47, 1.2)


def test_node_mean_reads_only_after_settle():
    time = np.linspace(0, 2e-9, 201)
    wave = {"time": time, "v(iref)": np.where(time >= 1e-9, 0.47, 0.2)}
    assert drawn.node_mean(wave, "v(iref)", 1e-9) == pytest.approx(0.47)
    with pytest.raises(MeasureError, match="no sample"):
        drawn.node_mean(wave, "v(iref)", 3e-9)


def test_iref_node_gives_the_mean_of_the_runs():
    assert drawn.iref_node([0.46, 0.47, 0.50], 0.47) == pytest.approx(0.47666667)


@pytest.mark.parametrize("nodes", [[0.47, 0.47, 0.58], [0.58, 0.47, 0.47], [0.47, 0.36], [0.36, 0.47]])
def test_iref_node_off_the_line_in_either_direction_and_place_is_refused(nodes):
    with pytest.raises(MeasureError, match="off the bias line"):
        drawn.iref_node(nodes, 0.47)


@pytest.mark.parametrize("nodes", [[], [0.47, float("nan")], [float("inf")]])
def test_iref_node_without_a_finite_reading_is_refused(nodes):
    with pytest.raises(MeasureError):
        drawn.iref_node(nodes, 0.47)


# BANDS

def test_nearest_band_in_either_direction():
    bands = {0: (4.95e9, 5.05e9, 5.15e9), 1: (4.93e9, 5.03e9, 5.13e9), 2: (4.91e9, 5.01e9, 5.11e9)}
    assert drawn.nearest_band(bands, 5.024e9) == 1
    assert drawn.nearest_band(bands, 5.036e9) == 1
    assert drawn.nearest_band(bands, 5.041e9) == 0
    assert drawn.nearest_band(bands, 5.021e9) == 1
    assert drawn.nearest_band(bands, 5.016e9) == 2
    assert drawn.nearest_band(dict(reversed(list(bands.items()))), 5.04e9) == 0


def test_nearest_band_reads_the_vmid_frequency():
    # the nearest low end and the nearest high end each point at the other band
    bands = {0: (5.0e9, 5.1e9, 5.2e9), 1: (4.98e9, 5.02e9, 5.12e9)}
    assert drawn.nearest_band(bands, 5.005e9) == 1
    assert drawn.nearest_band(bands, 5.13e9) == 0


def test_nearest_band_without_bands_is_refused():
    with pytest.raises(MeasureError):
        drawn.nearest_band({}, 5e9)
    with pytest.raises(MeasureError):
        drawn.nearest_band({0: (5e9, float("nan"), 5.1e9)}, 5e9)


# START-UP GAIN

def test_startup_figures_carry_the_echoed_values_under_their_names():
    assert drawn.startup_figures(STARTUP, "x1") == {"startup_gain": 4.0, "startup_gm_ms": 40.0, "startup_loss_ms": 5.0,
                                                     "startup_tail_ma": 6.0, "startup_resonance_mhz": 4800.0}


@pytest.mark.parametrize("pair_ma", [6.0, 1.5, -3.0, 2.9, 3.1])
def test_a_device_that_does_not_carry_half_the_tail_is_refused(pair_ma):
    with pytest.raises(MeasureError, match="not one side of the pair"):
        drawn.startup_figures({**STARTUP, "pair_ma": pair_ma}, "x1")


def test_half_the_tail_within_the_slack_is_kept():
    assert drawn.startup_figures({**STARTUP, "pair_ma": 3.05}, "x1")["startup_tail_ma"] == 6.0
    assert drawn.startup_figures({**STARTUP, "pair_ma": 2.95}, "x1")["startup_tail_ma"] == 6.0


@pytest.mark.parametrize("gain", [8.0, 2.0, -4.0])
def test_a_start_up_gain_other_than_half_gm_over_the_loss_is_refused(gain):
    with pytest.raises(MeasureError, match="start-up gain"):
        drawn.startup_figures({**STARTUP, "startup_gain": gain}, "x1")


@pytest.mark.parametrize("change", [{"tail_ma": 0.0}, {"tail_ma": -6.0, "pair_ma": -3.0}, {"loss_ms": -5.0},
                                    {"gm_ms": float("nan")}, {"resonance_mhz": 0.0}])
def test_a_garbled_start_up_run_is_refused(change):
    with pytest.raises(MeasureError):
        drawn.startup_figures({**STARTUP, **change}, "x1")


def test_a_start_up_run_without_the_pair_current_is_refused():
    values = dict(STARTUP)
    del values["pair_ma"]
    with pytest.raises(MeasureError, match="pair_ma"):
        drawn.startup_figures(values, "x1")
