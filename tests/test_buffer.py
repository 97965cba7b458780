import importlib.util
from pathlib import Path

import numpy as np
import pytest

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


def test_pairs_count_back_from_the_last_cycle():
    early_time, early = clock(0.40, rise=50e-12, fall=50e-12, cycles=3)
    late_time, late = clock(0.52, rise=50e-12, fall=50e-12, cycles=4)
    time = np.concatenate([early_time, late_time + 3 * PERIOD])
    value = np.concatenate([early, late])
    pairs = buffer_bench.pair_duties(time, value, VDD)
    assert pairs[-1] == pytest.approx(0.52, abs=2e-4)
    assert len(pairs) == 3


def test_single_cycle_makes_no_pair():
    time, value = clock(0.5, rise=50e-12, fall=50e-12, cycles=2)
    with pytest.raises(MeasureError):
        buffer_bench.pair_duties(time[: int(1.9 * PERIOD / 1e-12)], value[: int(1.9 * PERIOD / 1e-12)], VDD)


def test_settling_duty_is_not_settled():
    assert not buffer_bench.settled([0.47, 0.4790, 0.4860], 0.0005)
    assert not buffer_bench.settled([0.4997, 0.5001], 0.0005)
    assert buffer_bench.settled([0.47, 0.4999, 0.4997, 0.5001], 0.0005)


def test_slow_rise_over_three_pairs_is_not_settled():
    assert not buffer_bench.settled([0.4840, 0.4844, 0.4848], 0.0005)


def raw_file(path, names, rows, flags="real", marker=b"Binary:\n", points=None):
    header = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = "\n".join(header).encode() + b"\n" + marker + np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(data)
    return path


def test_end_state_takes_the_last_point_of_circuit_nodes(tmp_path):
    names = ["time", "v(a)", "v(n.x1.xm1.nsg13_lv_nmos#gp)", "v(clock_src)", "i(vdd)", "v(x1.b)"]
    path = raw_file(tmp_path / "state.raw", names, [[0, 0.1, 0.2, 0.3, 0.4, 0.5], [1e-9, 1.1, 1.2, 1.3, 1.4, 1.5]])
    assert buffer_bench.end_state(path) == {"v(a)": 1.1, "v(x1.b)": 1.5}


def test_ascii_raw_is_rejected(tmp_path):
    path = raw_file(tmp_path / "state.raw", ["time", "v(a)"], [[0, 1]], marker=b"Values:\n")
    with pytest.raises(MeasureError):
        buffer_bench.end_state(path)


def test_short_raw_is_rejected(tmp_path):
    path = raw_file(tmp_path / "state.raw", ["time", "v(a)"], [[0, 1]], points=3)
    with pytest.raises(MeasureError):
        buffer_bench.end_state(path)


def test_ac_raw_is_rejected(tmp_path):
    path = raw_file(tmp_path / "state.raw", ["time", "v(a)"], [[0, 1, 0, 1]], flags="complex")
    with pytest.raises(MeasureError):
        buffer_bench.end_state(path)


def test_state_file_sets_every_node(tmp_path):
    buffer_bench.write_state({"v(x1.b)": 0.5, "v(a)": 1.25}, tmp_path / "state.spice")
    lines = (tmp_path / "state.spice").read_text().splitlines()
    assert lines[0].startswith("* ") and "benches/buffer.py" in lines[0]
    assert lines[1:] == [".ic v(a)=1.25", ".ic v(x1.b)=0.5"]


def test_runs_add_short_runs_up_to_the_longest_wait():
    lengths = buffer_bench.run_lengths(0)
    assert lengths[0] == buffer_bench.FIRST_PERIODS[0]
    assert set(lengths[1:]) == {buffer_bench.MORE_PERIODS[0]}
    assert sum(lengths) <= buffer_bench.MOST_PERIODS[0] < sum(lengths) + buffer_bench.MORE_PERIODS[0]
    # the nominal settling keeps its own runs, which wrote the committed start states
    assert buffer_bench.run_lengths(2, settling=True) == [buffer_bench.SETTLING_PERIODS[2]] * buffer_bench.SETTLING_RUNS
