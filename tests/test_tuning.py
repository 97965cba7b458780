import math

import numpy as np
import pytest

from ambrate import tuning
from ambrate.measure import MeasureError

TARGET = 4976.64e6


def tank(frequency, amplitude, stop=3e-9, step=2e-12, vdd=1.2, current=6e-3):
    """A tank wave: differential sine of peak amplitude(t) around vdd, phase integrated from frequency(t)."""
    time = np.arange(0, stop, step)
    frequency = np.broadcast_to(frequency(time) if callable(frequency) else frequency, time.shape)
    amplitude = np.broadcast_to(amplitude(time) if callable(amplitude) else amplitude, time.shape)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(frequency[1:] * np.diff(time))])
    difference = amplitude * np.sin(phase)
    return {"time": time, "v(tankp)": vdd + difference / 2, "v(tankn)": vdd - difference / 2,
            "i(vcentre)": np.full(time.shape, -current)}


# FREQUENCY AND AMPLITUDE

def test_frequency_and_amplitude_of_a_settled_tank():
    wave = tank(TARGET, 1.1)
    frequency, edges = tuning.oscillator_frequency(wave, 1e-9)
    assert frequency == pytest.approx(TARGET, rel=2e-4)
    assert edges[0] >= 1e-9
    assert tuning.amplitude(wave, 1e-9) == pytest.approx(1.1, rel=0.01)
    assert tuning.amplitude(wave, 1e-9) != pytest.approx(2.2, rel=0.1)


def test_frequency_is_read_after_settle():
    wave = tank(lambda time: np.where(time < 1e-9, 5.3e9, 4.9e9), 1.0)
    assert tuning.oscillator_frequency(wave, 1.05e-9)[0] == pytest.approx(4.9e9, rel=2e-4)


def test_dead_tank_ringing_is_refused():
    wave = tank(TARGET, lambda time: 0.1 * np.exp(-time / 0.6e-9))
    with pytest.raises(MeasureError, match="dead tank"):
        tuning.oscillator_frequency(wave, 1e-9)


def test_amplitude_still_growing_is_refused():
    wave = tank(TARGET, lambda time: 0.5 + 0.3 * time / 3e-9)
    with pytest.raises(MeasureError, match="settles"):
        tuning.oscillator_frequency(wave, 1e-9)


def test_amplitude_settling_late_moves_the_start():
    wave = tank(lambda time: np.where(time < 1.5e-9, 5.3e9, 4.9e9),
                lambda time: np.where(time < 1.5e-9, 0.8, 1.0))
    frequency, edges = tuning.oscillator_frequency(wave, 0.5e-9)
    assert edges[0] >= 1.5e-9
    assert frequency == pytest.approx(4.9e9, rel=2e-4)


def test_tail_current_is_the_mean_centre_current():
    assert tuning.tail_current(tank(TARGET, 1.0, current=5.2e-3), 1e-9) == pytest.approx(5.2e-3, rel=1e-6)


# DIVIDER

def test_count_ratio_of_a_divide_by_four():
    wave = tank(TARGET, 1.0)
    time = wave["time"]
    wave["v(div4)"] = np.where(np.sin(2 * np.pi * TARGET / 4 * time + 0.3) > 0, 1.2, 0.0)
    assert set(tuning.count_ratio(wave, "div4", 1.2, 0.5e-9)) == {4}
    wave["v(div4)"] = np.where(np.sin(2 * np.pi * TARGET / 2 * time + 0.3) > 0, 1.2, 0.0)
    assert set(tuning.count_ratio(wave, "div4", 1.2, 0.5e-9)) == {2}


def divider(time, starts, high):
    """Divider output with edges 2 ps wide, rising at starts and high for the given time."""
    edge = lambda at: 0.5 * (1 + np.tanh((time - at[:, None]) / 1e-12))
    return 1.2 * np.sum(edge(np.asarray(starts)) - edge(np.asarray(starts) + high), axis=0)


def test_count_ratio_holds_when_the_divider_edge_meets_a_tank_edge():
    wave = tank(TARGET, 1.0)
    period = 1 / TARGET
    # The first period starts just before a tank edge and ends just after one, as a divider
    # whose delay is a whole number of cycles leaves it with a step's error.
    starts = np.array([1.0, 5.0, 9.0, 13.0]) * period + np.array([-0.5e-12, 0.5e-12, 0.5e-12, 0.5e-12])
    wave["v(div4)"] = divider(wave["time"], starts, 2 * period)
    assert tuning.count_ratio(wave, "div4", 1.2, 0.5 * period) == [4, 4, 4]


def test_count_ratio_sees_a_swallowed_and_an_extra_cycle():
    wave = tank(TARGET, 1.0)
    time = wave["time"]
    period = 1 / TARGET
    wave["v(div4)"] = divider(time, np.array([1.3, 5.3, 8.3, 13.3]) * period, 1.5 * period)
    assert tuning.count_ratio(wave, "div4", 1.2, 0.5 * period) == [4, 3, 5]


def test_count_ratio_of_a_stopped_divider_fails():
    wave = tank(TARGET, 1.0)
    wave["v(div4)"] = np.full(wave["time"].shape, 1.2)
    with pytest.raises(MeasureError):
        tuning.count_ratio(wave, "div4", 1.2, 0.5e-9)


# BANDS

def bands(top, step, width, count=4):
    """Code 0 is the top band: {code: (low edge, high edge)}."""
    return {code: (top - code * step - width, top - code * step) for code in range(count)}


def test_overlap_of_bands_in_code_order():
    overlaps = tuning.band_overlaps(bands(5.2e9, 30e6, 170e6))
    assert overlaps == pytest.approx([140e6] * 3)


def test_gaps_read_as_negative_overlap():
    overlaps = tuning.band_overlaps(bands(5.2e9, 80e6, 50e6))
    assert overlaps == pytest.approx([-30e6] * 3)


def test_bands_out_of_code_order_are_refused():
    rising = {code: (low + 0, high) for code, (low, high) in bands(5.2e9, -30e6, 170e6).items()}
    with pytest.raises(MeasureError, match="out of code order"):
        tuning.band_overlaps(rising)
    swapped = bands(5.2e9, 30e6, 170e6)
    swapped[1], swapped[2] = swapped[2], swapped[1]
    with pytest.raises(MeasureError, match="out of code order"):
        tuning.band_overlaps(swapped)


def test_band_falling_with_vctrl_is_refused():
    edges = bands(5.2e9, 30e6, 170e6)
    edges[2] = edges[2][::-1]
    with pytest.raises(MeasureError, match="does not rise"):
        tuning.band_overlaps(edges)


def test_missing_band_is_refused():
    edges = bands(5.2e9, 30e6, 170e6)
    del edges[2]
    with pytest.raises(MeasureError):
        tuning.band_overlaps(edges)


@pytest.mark.parametrize("reverse", [False, True])
def test_cover_picks_the_ends_in_either_order(reverse):
    edges = bands(5.2e9, 30e6, 170e6)
    if reverse:
        edges = dict(reversed(list(edges.items())))
    assert tuning.band_cover(edges) == pytest.approx((5.2e9 - 90e6 - 170e6, 5.2e9))


def test_slopes_and_falling_points():
    assert tuning.slopes([0.3, 0.6, 0.9], [4.9e9, 5.0e9, 5.06e9]) == pytest.approx([1e8 / 0.3, 0.6e8 / 0.3])
    with pytest.raises(MeasureError):
        tuning.slopes([0.6, 0.3], [5.0e9, 4.9e9])


# BAND SEARCH

def fake_runs(monkeypatch, table):
    runs = []

    def run_bands(corner, name, band_list, points, stop, chain=False):
        band = list(band_list)[0]
        runs.append(band)
        return {(band, 0): tank(table[band], 1.0, stop=stop)}

    monkeypatch.setattr(tuning, "run_bands", run_bands)
    return runs


class Corner:
    vdd = 1.2


@pytest.mark.parametrize("target, nearest", [(TARGET, 7), (TARGET - 12e6, 8), (TARGET + 12e6, 7), (5.6e9, 0), (4.5e9, 15)])
def test_search_finds_the_nearest_band(monkeypatch, target, nearest):
    table = {code: TARGET + (7 - code) * 30e6 + 5e6 for code in range(16)}
    runs = fake_runs(monkeypatch, table)
    assert tuning.search_band(Corner(), "search", target) == nearest
    assert len(runs) <= 6


def test_search_refuses_bands_out_of_code_order(monkeypatch):
    table = {code: TARGET + (code - 7) * 30e6 + 5e6 for code in range(16)}
    fake_runs(monkeypatch, table)
    with pytest.raises(MeasureError, match="out of code order"):
        tuning.search_band(Corner(), "search", TARGET)


# RUN OUTPUTS

def test_missing_wave_file_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(tuning.spicerun, "run_deck", lambda *args, **kwargs: tmp_path)
    with pytest.raises(MeasureError, match="no waveform file"):
        tuning.run_bands(Corner(), "bands", range(2), [0.3, 0.9], 2.5e-9)


def test_points_beyond_one_run_are_split(monkeypatch, tmp_path):
    calls = []

    def run_deck(corner, deck, name, params):
        folder = tmp_path / name
        folder.mkdir()
        calls.append(params)
        wave = tank(TARGET, 1.0)
        header = "time " + " ".join(tuning.vectors(False))
        rows = [" ".join(f"{value:.6e}" for value in [time] + [wave.get(name, wave["v(tankp)"])[index]
                for name in tuning.vectors(False)]) for index, time in enumerate(wave["time"][:50])]
        for index in range(params["npoints"]):
            (folder / f"band3_point{index}.txt").write_text("\n".join([header] + rows) + "\n")
        return folder

    monkeypatch.setattr(tuning.spicerun, "run_deck", run_deck)
    waves = tuning.run_bands(Corner(), "kvco", [3], [0.3 + 0.05 * index for index in range(8)], 2.5e-9)
    assert sorted(waves) == [(3, index) for index in range(8)]
    assert [call["npoints"] for call in calls] == [6, 2]
    assert calls[1]["point1"] == pytest.approx(0.65)
    assert all(call["maxstep"] == pytest.approx(4e-12) for call in calls)


def test_band_list_must_be_a_range():
    with pytest.raises(MeasureError):
        tuning.run_bands(Corner(), "bands", [0, 2], [0.3], 2.5e-9)


def test_echoed_figures(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("noise\nstartup_gain = 3.25\ngm_ms = 31.1\nloss_ms = nan(x)\n")
    assert tuning.echoed(log, ["startup_gain", "gm_ms"]) == {"startup_gain": 3.25, "gm_ms": 31.1}
    with pytest.raises(MeasureError, match="no figure"):
        tuning.echoed(log, ["resonance_mhz"])
    with pytest.raises(MeasureError, match="not a number"):
        tuning.echoed(log, ["loss_ms"])
    with pytest.raises(MeasureError, match="no log"):
        tuning.echoed(tmp_path / "missing.log", ["startup_gain"])


@pytest.mark.parametrize("text", ["nan", "inf", "-inf", "NaN", "1e999"])
def test_echoed_figure_that_is_not_finite_is_refused(tmp_path, text):
    log = tmp_path / "ngspice.log"
    log.write_text(f"startup_gain = 3.25\ngm_ms = {text}\n")
    with pytest.raises(MeasureError, match="not finite"):
        tuning.echoed(log, ["startup_gain", "gm_ms"])


# DIVIDER DELAYS AND FIT

def test_stage_delays_of_a_known_chain():
    wave = tank(TARGET, 1.0, stop=6e-9, step=1e-12)
    time = wave["time"]
    period = 1 / TARGET
    delays = [30e-12, 45e-12]
    # div2 rises 30 ps after every second rising tank crossing, div4 45 ps after every second div2 rise
    wave["v(div2)"] = np.where(((time - delays[0]) % (2 * period)) < period, 1.2, 0.0)
    wave["v(div4)"] = np.where(((time - delays[0] - delays[1]) % (4 * period)) < 2 * period, 1.2, 0.0)
    found = tuning.stage_delays(wave, 1.2, 2e-9)
    assert found == pytest.approx(delays, abs=3e-12)


def test_stage_delay_of_a_dead_stage_fails():
    wave = tank(TARGET, 1.0)
    wave["v(div2)"] = np.zeros(wave["time"].shape)
    with pytest.raises(MeasureError, match="never rose"):
        tuning.stage_delays(wave, 1.2, 1e-9)


def test_fit_lock_voltage_and_gain():
    points = [0.3, 0.45, 0.6, 0.75, 0.9]
    frequencies = [4.9e9 + 300e6 * (point - 0.6) - 100e6 * (point - 0.6) ** 2 for point in points]
    coefficients = tuning.fit(points, frequencies)
    assert tuning.lock_voltage(coefficients, 4.9e9 + 30e6, 0.3, 0.9) == pytest.approx(0.7036, abs=1e-3)
    assert tuning.gain(coefficients, 0.6) == pytest.approx(300e6, rel=1e-6)
    assert tuning.gain(coefficients, 0.8) == pytest.approx(260e6, rel=1e-6)
    with pytest.raises(MeasureError, match="does not reach"):
        tuning.lock_voltage(coefficients, 5.2e9, 0.3, 0.9)


# TANK START STATE

def started(vctrl=(0.60, 0.62), vgp=(1.15, 1.10), vgn=(1.15, 1.18), vb=(1.15, 1.15), vcasc=(0.72, 0.74),
            iref=(0.47, 0.472), vcascq=(0.72, 0.726)):
    """A settled tank whose slow nodes jump from their start to a second value as it starts."""
    wave = tank(TARGET, 1.0)
    later = wave["time"] > 0.1e-9
    for vector, (start, settled) in zip(["v(vctrl)"] + list(tuning.SLOW_NODES.values()), [vctrl, vgp, vgn, vb, vcasc, iref, vcascq]):
        wave[vector] = np.where(later, settled, start)
    return wave


def test_tank_state_reads_shifts_and_control():
    state = tuning.tank_state(started(), 1e-9)
    assert state["vctrl_step"] == pytest.approx(0.02)
    assert state["shift"]["vgp"] == pytest.approx(-0.05)
    assert state["shift"]["vcasc"] == pytest.approx(0.02)
    # gates' mean 10 mV under vb raises the effective control voltage
    assert state["control"] == pytest.approx(0.63)


def test_presets_put_the_means_on_vb_and_the_operating_point():
    state = tuning.tank_state(started(), 1e-9)
    values = tuning.presets(tuning.settled_targets(state), state["shift"])
    assert values["vgp"] == pytest.approx(1.20)
    assert values["vgn"] == pytest.approx(1.12)
    assert values["vb"] == pytest.approx(1.15)
    assert values["vcasc"] == pytest.approx(0.70)
    assert values["vcascq"] == pytest.approx(0.714)
    assert tuning.deck_presets(values)["preset_iref"] == pytest.approx(0.468)


def test_preset_off_the_supply_is_refused():
    state = tuning.tank_state(started(vgp=(1.15, 0.0)), 1e-9)
    with pytest.raises(MeasureError, match="off the supply"):
        tuning.presets(tuning.settled_targets(state), state["shift"])


def test_lock_start_interpolates_between_points():
    states = [tuning.tank_state(started(vctrl=(point, point + step), vgp=(1.2, 1.2 + shift)), 1e-9)
              for point, step, shift in [(0.5, 0.02, -0.01), (0.7, 0.04, -0.03)]]
    targets = {name: 1.15 for name in tuning.SLOW_NODES}
    middle = (states[0]["control"] + states[1]["control"]) / 2
    start = tuning.lock_start(states[::-1], middle, targets)
    assert start["vstep"] == pytest.approx(0.03)
    assert start["presets"]["vgp"] == pytest.approx(1.17)
    with pytest.raises(MeasureError, match="outside"):
        tuning.lock_start(states, states[1]["control"] + 0.01, targets)
    with pytest.raises(MeasureError, match="share"):
        tuning.lock_start([states[0], states[0]], states[0]["control"], targets)


# FB EDGE

def test_rise_time_of_a_tanh_edge_gives_its_gain_back():
    time = np.arange(0, 20e-9, 1e-12)
    fb = 0.6 * (1 + np.tanh(30 * np.sin(2 * np.pi * 155.52e6 * time)))
    rise = tuning.rise_time({"time": time, "v(fb)": fb}, "fb", 1.2, 1e-9)
    assert tuning.tanh_gain(rise, 155.52e6) == pytest.approx(30, rel=0.01)
    assert tuning.tanh_gain(30.2e-12, 155.52e6) == pytest.approx(47, rel=0.01)


def test_flat_fb_has_no_rise_time():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(MeasureError, match="no whole rising edge"):
        tuning.rise_time({"time": time, "v(fb)": np.full(time.shape, 1.2)}, "fb", 1.2, 1e-9)
    with pytest.raises(MeasureError, match="rise time"):
        tuning.tanh_gain(0.0, 155.52e6)


# BIAS LINE

def test_bias_line_keeps_the_current_and_slope_at_the_node():
    voltages = np.array([0.42, 0.47, 0.52])
    currents = 20e-6 - (voltages - 0.47) / 1.5e6
    source, ohms = tuning.bias_line(voltages, currents, 0.47, 1.2)
    assert ohms == pytest.approx(1.5e6)
    assert source == pytest.approx(20e-6 - 0.73 / 1.5e6)
    assert source + (1.2 - 0.5) / ohms == pytest.approx(20e-6 - 0.03 / 1.5e6)


def test_garbled_bias_line_is_refused():
    voltages = [0.42, 0.47, 0.52]
    with pytest.raises(MeasureError, match="rises with its node"):
        tuning.bias_line(voltages, [19e-6, 20e-6, 21e-6], 0.47, 1.2)
    with pytest.raises(MeasureError, match="must rise"):
        tuning.bias_line([0.52, 0.47, 0.42], [19e-6, 20e-6, 21e-6], 0.47, 1.2)
    with pytest.raises(MeasureError, match="outside the sweep"):
        tuning.bias_line(voltages, [21e-6, 20e-6, 19e-6], 0.75, 1.2)
    with pytest.raises(MeasureError, match="no current"):
        tuning.bias_line(voltages, [1e-6, 0.0, -1e-6], 0.47, 1.2)
    with pytest.raises(MeasureError, match="three at least"):
        tuning.bias_line(voltages[:2], [21e-6, 20e-6], 0.47, 1.2)


# GAIN AT THE LOCK POINTS

def test_lock_gains_of_a_known_curve():
    points = tuning.lock_points(0.6)
    assert points == pytest.approx([0.35, 0.41, 0.57, 0.63, 0.79, 0.85])
    # 300 MHz/V below vmid, 250 at vmid and 200 above, each over its own pair of points
    slopes = [300e6, 250e6, 200e6]
    frequencies = []
    for slope, (lower, upper) in zip(slopes, zip(points[0::2], points[1::2])):
        frequencies += [4.9e9 + slope * lower, 4.9e9 + slope * upper]
    assert tuning.lock_gains(frequencies) == pytest.approx(slopes)
    assert tuning.lock_gains(frequencies[::-1]) == pytest.approx([-200e6, -250e6, -300e6])


def test_lock_gains_need_six_frequencies():
    with pytest.raises(MeasureError, match="six"):
        tuning.lock_gains([4.9e9] * 4)


@pytest.mark.parametrize("frequency", [math.nan, math.inf, 0.0, -4.9e9])
def test_lock_gains_refuse_a_garbled_frequency(frequency):
    frequencies = [4.9e9 + 250e6 * point for point in tuning.lock_points(0.6)]
    frequencies[3] = frequency
    with pytest.raises(MeasureError, match="positive number"):
        tuning.lock_gains(frequencies)


# BENCH FIGURES

def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def lock_frequencies(slopes, middle=0.6, centre=4976.64e6):
    """Frequencies at lock_points of a curve with the given slope over each pair of points, centre at vmid."""
    points = tuning.lock_points(middle)
    return [centre + slopes[index // 2] * (point - middle) for index, point in enumerate(points)]


@pytest.mark.parametrize("slopes, lowest", [((210e6, 250e6, 290e6), 210), ((290e6, 250e6, 210e6), 210),
                                            ((260e6, 231e6, 275e6), 231)])
def test_kvco_figures_of_a_known_curve(slopes, lowest):
    figures = tuning.kvco_figures(lock_frequencies(slopes))
    assert figures["kvco_low_mhz_per_v"] == pytest.approx(slopes[0] / 1e6)
    assert figures["kvco_mid_mhz_per_v"] == pytest.approx(slopes[1] / 1e6)
    assert figures["kvco_high_mhz_per_v"] == pytest.approx(slopes[2] / 1e6)
    assert figures["kvco_min_mhz_per_v"] == pytest.approx(lowest)
    assert figures["mid_mhz"] == pytest.approx(4976.64)


def test_kvco_of_a_curve_falling_with_vctrl_reads_negative():
    figures = tuning.kvco_figures(lock_frequencies((-250e6, -240e6, -230e6)))
    assert figures["kvco_min_mhz_per_v"] == pytest.approx(-250)
    assert figures["kvco_mid_mhz_per_v"] == pytest.approx(-240)


def test_kvco_figures_need_six_frequencies_and_three_gains():
    with pytest.raises(MeasureError, match="six"):
        tuning.kvco_figures(lock_frequencies((250e6,) * 3)[:5])
    with pytest.raises(MeasureError, match="three"):
        tuning.gain_figures([250e6, 240e6])


def test_printed_gains_are_the_figures(capsys):
    gains = [262e6, 249.2e6, 301e6]
    tuning.print_lock_gains(gains)
    assert printed(capsys) == pytest.approx({"kvco_low_mhz_per_v": 262, "kvco_mid_mhz_per_v": 249.2,
                                             "kvco_high_mhz_per_v": 301, "kvco_min_mhz_per_v": 249.2})


def band_table(widths=None, steps=None, top=5.3e9):
    """Sixteen bands from code 0 at top, each rising from its low to its high point by its width,
    each code's points below the previous code's by the step."""
    widths = widths or [200e6] * 16
    steps = steps or [30e6] * 15
    table, middle = {}, top
    for code in range(16):
        if code:
            middle -= steps[code - 1]
        table[code] = (middle - widths[code] / 2, middle, middle + widths[code] / 2)
    return table


@pytest.mark.parametrize("narrow", [0, 15, 6])
def test_band_figures_pick_the_narrowest_band(narrow):
    widths = [200e6] * 16
    widths[narrow] = 150e6
    table = band_table(widths=widths)
    for order in (table, dict(reversed(list(table.items())))):
        figures = tuning.band_figures(order)
        assert figures["width_min_mhz"] == pytest.approx(150)
        assert figures[f"band{narrow:02d}_low_mhz"] == pytest.approx(table[narrow][1] / 1e6 - 75)
        assert figures[f"band{narrow:02d}_high_mhz"] == pytest.approx(table[narrow][1] / 1e6 + 75)


@pytest.mark.parametrize("wide", [0, 14, 9])
def test_band_figures_pick_the_largest_step(wide):
    steps = [30e6] * 15
    steps[wide] = 33e6
    table = band_table(steps=steps)
    for order in (table, dict(reversed(list(table.items())))):
        figures = tuning.band_figures(order)
        assert figures["step_max_mhz"] == pytest.approx(33)
        assert figures["width_min_mhz"] == pytest.approx(200)
        assert figures["band00_mid_mhz"] == pytest.approx(5300)
        assert figures["band15_mid_mhz"] == pytest.approx(5300 - 14 * 30 - 33)


def test_band_figures_of_bands_out_of_code_order_show_a_negative_step():
    table = band_table(steps=[-30e6] * 15)
    assert tuning.band_figures(table)["step_max_mhz"] == pytest.approx(-30)


def test_garbled_band_table_is_refused():
    table = band_table()
    del table[9]
    with pytest.raises(MeasureError, match="codes 0 to 15"):
        tuning.band_figures(table)
    table = band_table()
    table[4] = (table[4][0], math.nan, table[4][2])
    with pytest.raises(MeasureError, match="three positive"):
        tuning.band_figures(table)
    table = band_table()
    table[4] = table[4][:2]
    with pytest.raises(MeasureError, match="three positive"):
        tuning.band_figures(table)


def test_calibration_figures_in_their_units(capsys):
    found = tuning.Calibration(cover_low=4.804e9, cover_high=5.210e9, overlap_min=93.3e6, window_low=4.70e9,
                               window_high=5.30e9, reach_min=80e6, window_margin=21.1e6)
    expected = {"cover_low_ghz": 4.804, "cover_high_ghz": 5.210, "overlap_min_mhz": 93.3, "window_low_ghz": 4.70,
                "window_high_ghz": 5.30, "reach_min_mhz": 80, "window_margin_mhz": 21.1}
    assert tuning.calibration_figures(found) == pytest.approx(expected)
    tuning.print_calibration(found)
    assert printed(capsys) == pytest.approx(expected)


@pytest.mark.parametrize("reverse", [False, True])
def test_spread_figures_pick_the_ends_in_either_order(reverse):
    tails, counts, amplitudes = [6.08e-3, 5.2e-3, 7.1e-3, 6.5e-3], [4, 4, 3, 5, 4], [1.02, 0.91, 1.10]
    if reverse:
        tails, counts, amplitudes = tails[::-1], counts[::-1], amplitudes[::-1]
    assert tuning.spread_figures(tails, counts, amplitudes) == pytest.approx(
        {"tail_min_ma": 5.2, "tail_max_ma": 7.1, "count_min": 3, "count_max": 5, "amplitude_min_v": 0.91})


def test_spread_figures_refuse_an_empty_or_garbled_set():
    with pytest.raises(MeasureError):
        tuning.spread_figures([], [4], [1.0])
    with pytest.raises(MeasureError):
        tuning.spread_figures([6e-3], [4], [math.nan])
