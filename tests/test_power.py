import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from ambrate import measure, plan, power, tuning
from ambrate.measure import MeasureError

SPEC = importlib.util.spec_from_file_location("power_bench", Path(__file__).resolve().parent.parent / "benches" / "power.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

DIV4_PERIOD = 4 / plan.OSCILLATOR_HZ
DIV8_PERIOD = 8 / plan.OSCILLATOR_HZ
STOP = 8.4e-9
REF_DELAY = 3.2e-9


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


# FIRST FB EDGE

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


# SUPPLY POWER

def supply(time, start, before=100e-3, first=5e-3, second=15e-3, edge=1e-12):
    """Supply current as ngspice reads it (negative when delivering): before until 0.2 ns
    ahead of start, then first for half a reference period and second to the end."""
    steps = [start - 0.2e-9, start + power.PERIOD / 2]
    level = before + (first - before) * np.clip((time - steps[0]) / edge, 0, 1)
    level += (second - first) * np.clip((time - steps[1]) / edge, 0, 1)
    return -level


def test_supply_power_is_the_mean_over_the_window():
    time = np.arange(0, STOP, 1e-12)
    start = STOP - power.PERIOD
    # 5 and 15 mA for half the window each, so a window of either half alone or one
    # reaching back into the 100 mA before it misses 12 mW
    assert power.supply_power(time, supply(time, start), 1.2, start) == pytest.approx(12e-3, rel=1e-3)
    assert power.supply_power(time, supply(time, start), 0.6, start) == pytest.approx(6e-3, rel=1e-3)


def test_supply_power_of_a_ripple_over_whole_cycles():
    time = np.arange(0, STOP, 0.5e-12)
    start = STOP - power.PERIOD
    # Eight whole cycles at 1244.16 MHz fill the window
    current = -(10e-3 + 5e-3 * np.sin(2 * np.pi * 1244.16e6 * (time - start)))
    assert power.supply_power(time, current, 1.2, start) == pytest.approx(12e-3, rel=1e-4)


def test_supply_taking_in_power_is_refused():
    time = np.arange(0, STOP, 1e-12)
    start = STOP - power.PERIOD
    with pytest.raises(MeasureError, match="takes in"):
        power.supply_power(time, -supply(time, start), 1.2, start)


def test_garbled_supply_current_is_refused():
    time = np.arange(0, STOP, 1e-12)
    start = STOP - power.PERIOD
    current = supply(time, start)
    broken = current.copy()
    broken[-10] = math.nan
    with pytest.raises(MeasureError, match="not finite"):
        power.supply_power(time, broken, 1.2, start)
    with pytest.raises(MeasureError, match="shape"):
        power.supply_power(time, current[:-1], 1.2, start)
    with pytest.raises(MeasureError, match="outside the run"):
        power.supply_power(time, current, 1.2, STOP + 1e-9)
    with pytest.raises(MeasureError, match="backwards"):
        power.supply_power(time[::-1], current, 1.2, start)
    with pytest.raises(MeasureError, match="supply of"):
        power.supply_power(time, current, 0.0, start)


# SAVING

def test_saving_of_the_slow_mode():
    assert power.saving({0: 13.04e-3, 2: 10.27e-3}, 2) == pytest.approx(2.77e-3)
    # a slow mode that costs more reads as a negative saving, never as its size
    assert power.saving({0: 10.27e-3, 2: 13.04e-3}, 2) == pytest.approx(-2.77e-3)
    assert power.saving_figures({0: 13.04e-3, 2: 10.27e-3}) == pytest.approx({"saving_155_mw": 2.77})


@pytest.mark.parametrize("powers", [{0: 13.04e-3}, {2: 10.27e-3}, {0: math.nan, 2: 10.27e-3}, {0: 13.04e-3, 2: 0.0}])
def test_saving_from_a_missing_or_garbled_mode_fails(powers):
    with pytest.raises(MeasureError):
        power.saving(powers, 2)


# RATE RUN

def rate_wave(rate=0, stop=STOP, lag=20e-12, output_from=1.5e-9, output_hz=None, step=1e-12, ref_delay=REF_DELAY,
              scale=1.0, vlock=0.6):
    """The power deck's vectors in lock: fb lag after the reference, clk_out from output_from,
    vctrl 2 mV above vlock at the end, the corrector rising 1 mV a ns and the supply of
    supply() times scale."""
    time = np.arange(0, stop + step / 2, step)
    period = power.PERIOD
    references = ref_delay + period * np.arange(3)
    output_period = 1 / (output_hz or plan.RATE_MHZ[rate] * 1e6)
    rises = output_from + output_period * np.arange(int((stop - output_from) / output_period) + 1)
    output_toggles = np.sort(np.concatenate([rises, rises + output_period / 2]))
    start = stop - period
    return {"time": time,
            "v(ref_clk)": clock(time, np.sort(np.concatenate([references, references + period / 2])), False),
            "v(fb)": clock(time, np.sort(np.concatenate([references, references + period / 2])) + lag, False),
            "v(clk_out)": clock(time, output_toggles, False),
            "v(vctrl)": vlock + 2e-3 * time / stop,
            "i(vdd)": scale * supply(time, start),
            power.corrector(rate): 0.6 + 1e-3 * time / 1e-9}


def test_rate_figures_of_a_known_run():
    run = power.rate_run(rate_wave(), 0, STOP, 1.2, 0.6)
    figures = power.rate_figures(0, run)
    assert figures["p1244_mw"] == pytest.approx(12.0, rel=1e-3)
    assert figures["clk_out0_mhz"] == pytest.approx(1244.16, rel=1e-4)
    assert figures["lag0_ps"] == pytest.approx(20.0, abs=0.1)
    assert figures["corrector0_drift_mv"] == pytest.approx(power.PERIOD / 1e-9, rel=1e-3)
    assert figures["vctrl0_change_mv"] == pytest.approx(2.0, rel=1e-3)


def test_rate_figures_of_the_slow_mode():
    stop = 10.3e-9
    run = power.rate_run(rate_wave(rate=2, stop=stop), 2, stop, 1.2, 0.6)
    figures = power.rate_figures(2, run)
    assert figures["p155_mw"] == pytest.approx(12.0, rel=1e-3)
    assert figures["clk_out2_mhz"] == pytest.approx(155.52, rel=1e-4)


def test_fb_ahead_of_the_reference_reads_negative():
    assert power.rate_run(rate_wave(lag=-30e-12), 0, STOP, 1.2, 0.6).lag == pytest.approx(-30e-12, abs=0.1e-12)


@pytest.mark.parametrize("lag", [150e-12, -150e-12])
def test_run_out_of_lock_is_refused(lag):
    with pytest.raises(MeasureError, match="not in lock"):
        power.rate_run(rate_wave(lag=lag), 0, STOP, 1.2, 0.6)


def test_clk_out_starting_inside_the_window_is_refused():
    with pytest.raises(MeasureError, match="not running"):
        power.rate_run(rate_wave(output_from=STOP - power.PERIOD + 0.5e-9), 0, STOP, 1.2, 0.6)


def test_clk_out_at_another_rate_is_refused():
    with pytest.raises(MeasureError):
        power.rate_run(rate_wave(output_hz=622.08e6), 0, STOP, 1.2, 0.6)


def test_short_run_is_refused():
    with pytest.raises(MeasureError, match="ended at"):
        power.rate_run(rate_wave(stop=8.0e-9), 0, STOP, 1.2, 0.6)


def test_run_without_the_supply_current_is_refused():
    wave = rate_wave()
    del wave["i(vdd)"]
    with pytest.raises(MeasureError, match="no vector"):
        power.rate_run(wave, 0, STOP, 1.2, 0.6)


# BENCH

LOCK = 0.61               # where the tuning line below crosses the target
FIRST_FALL, DELAY = 0.77e-9, 145e-12


def tuning_run(vctrl, stop=tuning.SEARCH_STOP, step=1e-12):
    """A tuning deck's wave: the tank on a line of 250 MHz/V through the target at LOCK, with div4 and div8."""
    wave = tuning_wave(FIRST_FALL, DELAY, stop=stop)
    time = np.arange(0, stop, step)
    difference = np.sin(2 * np.pi * (plan.OSCILLATOR_HZ + 250e6 * (vctrl - LOCK)) * time)
    wave.update({"time": time, "v(tankp)": 1.2 + difference / 2, "v(tankn)": 1.2 - difference / 2,
                 "v(div4)": np.interp(time, wave["time"], wave["v(div4)"]),
                 "v(div8)": np.interp(time, wave["time"], wave["v(div8)"])})
    return wave


def test_power_bench_prints_the_known_power(monkeypatch, tmp_path, capsys):
    for name, value in {"SIGNOFF_CORNER": "typical", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
                        "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                        "SIGNOFF_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(name, value)
    first_fb = FIRST_FALL + 1.5 * DIV4_PERIOD + DELAY + 2 * DIV8_PERIOD + 2 * DELAY
    # the 1244.16 MHz mode draws 12 mW and the 155.52 MHz mode 9 mW
    scales = {0: 1.0, 2: 0.75}

    def run_bands(corner, name, bands, points, stop, chain=False, preset=None):
        assert (name, list(bands)) == ("tuning", [9])
        return {(9, index): tuning_run(point) for index, point in enumerate(points)}

    def run_deck(corner, deck, name, params=None, includes=()):
        assert params["band"] == 9
        assert params["vlock"] == pytest.approx(LOCK, abs=1e-4)
        assert params["ref_delay"] == pytest.approx(first_fb, abs=1e-12)
        return tmp_path / name

    def read_wrdata(path, names=None, scale="time"):
        if path.parent.name == "search_band9":
            return tuning_run(0.6)
        rate = int(path.parent.name.removeprefix("rate"))
        stop = bench.STOP[rate]
        return rate_wave(rate=rate, stop=stop, ref_delay=first_fb, scale=scales[rate], vlock=LOCK,
                         output_from=stop - power.PERIOD - 1e-9)

    monkeypatch.setattr(tuning, "search_band", lambda corner, name, target, known=None: 9)
    monkeypatch.setattr(tuning, "run_bands", run_bands)
    monkeypatch.setattr(tuning.spicerun, "run_deck", run_deck)
    monkeypatch.setattr(measure, "read_wrdata", read_wrdata)
    bench.main()
    printed = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["vlock_v"] == pytest.approx(LOCK, abs=1e-4)
    assert printed["first_fb_ns"] == pytest.approx(first_fb * 1e9, abs=1e-3)
    assert printed["p1244_mw"] == pytest.approx(12.0, rel=1e-3)
    assert printed["p155_mw"] == pytest.approx(9.0, rel=1e-3)
    assert printed["saving_155_mw"] == pytest.approx(3.0, rel=2e-3)
    assert printed["lag0_ps"] == pytest.approx(20.0, abs=0.1)
    assert printed["vctrl2_change_mv"] == pytest.approx(2.0, rel=1e-2)
