#!/usr/bin/env python3
"""Duty cycle and edges at the pad for each rate, on one mismatch sample."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ambrate import measure, plan, spicerun  # noqa: E402
from ambrate.measure import MeasureError  # noqa: E402
from ambrate.spicerun import figure  # noqa: E402

DECK = "buffer.sp"
STATES = Path(__file__).resolve().parent / "buffer_states"

# Every run starts from the whole state that the run before it ended in, an .ic on each node.
# The first run of a rate takes the nominal settled state of its corner from STATES, which
# BUFFER_SETTLING=1 writes (schematic, no mismatch). A sample runs on from there until its
# own correctors have settled, that is until the pad duties of the last three pairs of whole
# cycles lie within SETTLED_PCT of each other. The next chain stage loads the tap differently
# in alternate cycles, so duties are taken in pairs. A sample's tap corrector hardly moves
# until its averaging filters have followed the new duty, so a short run can look settled.
# The first run of a rate is therefore as long as most samples' correctors take (in runs of
# five periods, the 25 typical samples of one hand run took 20 to 30 periods at 1244.16 MHz,
# 15 to 20 at 622.08 MHz and 10 at 155.52 MHz, with a few longer), and later runs add five
# periods at a time, so that a slow sample pays for what it needs and no more. Each run
# costs about 2.5 s of CPU to read its netlist and find its start. The fine trim takes
# microseconds and stays near its nominal vt in every run.
FIRST_PERIODS = {0: 20, 1: 15, 2: 10}
MORE_PERIODS = {0: 5, 1: 5, 2: 5}
MOST_PERIODS = {0: 100, 1: 80, 2: 40}
# BUFFER_SETTLING=1 writes the nominal states in runs of these lengths.
SETTLING_PERIODS = {0: 25, 1: 20, 2: 10}
SETTLING_RUNS = 10
# Largest time step, as a fraction of the tap period. At 1244.16 and 622.08 MHz a fiftieth
# read one sample's settled duty 0.05 and 0.07 % below a two-hundredth, against 0.01 % at a
# hundredth, for 34 and 27 % less CPU; the runs at 155.52 MHz take their steps from the
# edges and cost the same at a hundredth, where a fiftieth read 0.3 % off
# (doc/failures/buffer-cpu-budget.md).
STEPS_PER_PERIOD = {0: 50, 1: 50, 2: 100}
SETTLED_PCT = 0.05
NOMINAL_SETTLED_PCT = 0.01
MEASURED = 2


def run_lengths(rate, settling=False):
    """Periods of each run that a rate may take, in order."""
    if settling:
        return [SETTLING_PERIODS[rate]] * SETTLING_RUNS
    lengths = [FIRST_PERIODS[rate]]
    while sum(lengths) + MORE_PERIODS[rate] <= MOST_PERIODS[rate]:
        lengths.append(MORE_PERIODS[rate])
    return lengths


def rate_settings(rate, corner, periods, whole_state):
    taps, segments, obias = plan.RATE_SETTINGS[rate]
    period = 1e-6 / plan.RATE_MHZ[rate]
    settings = {f"en{index}": bit for index, bit in enumerate(taps)}
    settings.update({f"seg{index}": bit for index, bit in enumerate(segments) if index})
    settings.update(obias1=obias[0], obias0=obias[1], period=period, t_stop=periods * period,
                    t_step=period / STEPS_PER_PERIOD[rate], whole_state=int(whole_state))
    return settings


def pad_figures(time, value, vdd, period, cycles):
    """(duty, slowest 20 to 80 % edge over the period) of the last whole cycles of a clock of the given period."""
    rises = measure.crossings(time, value, vdd / 2, "rise")
    if len(rises) < cycles + 1:
        raise MeasureError(f"{len(rises)} rising edges at the pad, {cycles + 1} needed")
    start = rises[-cycles - 1]
    measured = np.mean(np.diff(rises[-cycles - 1:]))
    if abs(measured / period - 1) > 0.02:
        raise MeasureError(f"pad period {measured * 1e12:.1f} ps, expected {period * 1e12:.1f} ps")
    inside = time >= start - period / 2
    duties = measure.duty_cycles(time[inside], value[inside], vdd / 2)
    if len(duties) != cycles:
        raise MeasureError(f"{len(duties)} whole cycles at the pad, {cycles} expected")

    edges = []
    for low, high, edge in ((0.2, 0.8, "rise"), (0.8, 0.2, "fall")):
        first = measure.crossings(time[inside], value[inside], low * vdd, edge)
        second = measure.crossings(time[inside], value[inside], high * vdd, edge)
        for begin in first:
            after = second[second > begin]
            if len(after) == 0:
                continue
            if after[0] - begin > period / 2:
                raise MeasureError(f"{edge} edge at {begin:.4g} s never reaches {high:.0%} of vdd")
            edges.append(after[0] - begin)
    if not edges:
        raise MeasureError("no whole edge at the pad")
    return float(np.mean(duties)), max(edges) / period


def pair_duties(time, value, vdd):
    """Mean duty of each pair of whole cycles, the pairs counted back from the last cycle."""
    duties = measure.duty_cycles(time, value, vdd / 2)
    whole = len(duties) // 2 * 2
    if whole == 0:
        raise MeasureError(f"{len(duties)} whole cycles at the pad, a pair needed")
    return duties[len(duties) - whole:].reshape(-1, 2).mean(axis=1)


def settled(pairs, tolerance):
    """True when the last three pair duties, in time order, lie within tolerance of each other."""
    return len(pairs) >= 3 and max(pairs[-3:]) - min(pairs[-3:]) <= tolerance


def end_state(path):
    """Every node voltage at the last point of a binary ngspice raw file, by vector name."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in header if ":" in line}
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path} holds complex data")
    count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    start = header.index("Variables:") + 1
    names = [line.split()[1] for line in header[start:start + count]]
    values = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if points < 1 or len(values) < points * count:
        raise MeasureError(f"{path} holds {len(values)} values, {points * count} expected")
    last = values[(points - 1) * count:points * count]
    if names[0] != "time":
        raise MeasureError(f"{path} is not a transient")
    # Device-internal nodes (with #) and sources are left to the operating point.
    return {name: float(value) for name, value in zip(names[1:], last[1:])
            if name.startswith("v(") and "#" not in name and not name.endswith("_src)")}


def write_state(state, path, title="* node voltages at the end of a run of benches/buffer.sp, written by benches/buffer.py"):
    lines = [title + "\n"]
    lines += [f".ic {name}={value:.6g}\n" for name, value in sorted(state.items())]
    Path(path).write_text("".join(lines))


def settle_rate(corner, rate, settling):
    """(duty, edge, runs, periods) at the pad of one rate once its correctors have settled."""
    nominal = STATES / f"{corner.name}_rate{rate}.spice"
    state = nominal if nominal.is_file() else None
    if state is None and not settling:
        raise MeasureError(f"no start state {nominal.name}: run the bench with BUFFER_SETTLING=1")
    period = 1e-6 / plan.RATE_MHZ[rate]
    pairs = []
    schedule = run_lengths(rate, settling)
    for run, periods in enumerate(schedule):
        name = f"rate{rate}_{run}"
        params = rate_settings(rate, corner, periods, state is not None)
        folder = spicerun.run_deck(corner, DECK, name, params=params, includes=[state] if state else [])
        wave = measure.read_wrdata(folder / "pad.txt", ["v(clk_out)", f"v(tap{rate})"])
        # A nominal run waits for its tap, since its fine trim takes microseconds.
        watched = wave[f"v(tap{rate})"] if settling else wave["v(clk_out)"]
        pairs.extend(pair_duties(wave["time"], watched, corner.vdd))
        state = corner.folder / f"{name}_end.spice"
        last = end_state(folder / "state.raw")
        write_state(last, state)
        (folder / "state.raw").unlink()
        if settled(pairs, (NOMINAL_SETTLED_PCT if settling else SETTLED_PCT) / 100):
            break
    else:
        raise MeasureError(f"rate {rate} not settled after {run + 1} runs: last pairs at "
                           + ", ".join(f"{100 * pair:.2f}" for pair in pairs[-3:]) + " %")
    if settling:
        write_state(last, nominal, f"* node voltages at the end of a nominal run of benches/buffer.sp at {corner.name} "
                                   "(schematic), written by benches/buffer.py with BUFFER_SETTLING=1")
        print(f"# start state {nominal.name} after {run + 1} runs", flush=True)
    duty, edge = pad_figures(wave["time"], wave["v(clk_out)"], corner.vdd, period, MEASURED)
    return duty, edge, run + 1, sum(schedule[:run + 1])


def main():
    corner = spicerun.Corner.from_environment()
    # BUFFER_SETTLING=1 settles each rate at the corner, nominal only, and keeps its end state.
    settling = os.environ.get("BUFFER_SETTLING") == "1"
    duties = {}
    edges = []
    for rate in (0, 1, 2):
        duty, edge, runs, periods = settle_rate(corner, rate, settling)
        duties[rate] = 100 * duty
        edges.append(100 * edge)
        figure(f"duty_{int(plan.RATE_MHZ[rate])}_pct", duties[rate])
        figure(f"edge_{int(plan.RATE_MHZ[rate])}_pct", 100 * edge)
        figure(f"runs_{int(plan.RATE_MHZ[rate])}", runs)
        figure(f"periods_{int(plan.RATE_MHZ[rate])}", periods)
    figure("duty_min_pct", measure.worst(duties.values(), "min"))
    figure("duty_max_pct", measure.worst(duties.values(), "max"))
    figure("edge_max_pct", measure.worst(edges, "max"))
    figure("cpu_s", spicerun.cpu_seconds())


if __name__ == "__main__":
    spicerun.bench_main(main, "buffer")
