#!/usr/bin/env python3
"""Jitter estimate of the 1244.16 MHz output at one corner, on the oscillator's merged extraction and the
other cells' schematic netlists."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop as loop_bench  # noqa: E402
from ambrate import measure, noise, plan, plots, spicerun, transfer  # noqa: E402
from ambrate.spicerun import figure  # noqa: E402

OUTPUT_HZ = plan.RATE_MHZ[0] * 1e6
START_HZ = 10e3
STOP_HZ = 77.76e6
OFFSETS = np.logspace(math.log10(START_HZ), math.log10(STOP_HZ), 81)

# KICKS
# A 10 fC kick is about 1 % of the tank's peak charge and moves the crossings by at most
# 0.5 ps, which they resolve to some 0.01 ps at a 1 ps step. Half of a kick's
# shift comes in over about two cycles as the amplitude recovers, so kicks come six
# cycles apart.
KICKS = 20
KICK_CHARGE = 10e-15
KICK_EDGE = 1e-12
KICK_WIDTH = 2e-12
FIRST_KICK = 2.6e-9
SPACING_CYCLES = 6 + 1 / KICKS      # each kick lands a twentieth of a cycle later than the last
ISF_STEP = 1e-12                    # 200 steps a cycle
HARMONICS = 3

# PUSHING
# A tail step of 1 % moves the tank by some 4 MHz, a period by 0.2 ps, and the amplitude
# settles within 1.5 ns of each edge of the step.
PUSH_CURRENT = 60e-6
PUSH_AT = 4.6e-9
PUSH_WIDTH = 4e-9
PUSH_SETTLE = 1.5e-9
PUSH_STOP = PUSH_AT + 2 * PUSH_WIDTH

# GATES
# The gates and their filtered bias start 20 mV high, about 6 MHz. The gates settle to the
# filtered bias over some 200 ns and it to vb over 2 us, so the step holds through the run.
GATE_STEP = 0.02
GATE_NODES = ("vgp", "vgn", "vbq")

# BIAS POINTS
# The pair hands the tail from one side to the other within a thirty-second of a cycle,
# so fewer points miss the crossings, where the ISF is largest.
BIAS_POINTS = 32
TIE_OHM = 1.0

# EDGES
BUFFER_STATES = Path(__file__).resolve().parent / "buffer_states"
OUTPUT_CELLS = ("xtap0.", "xmux.", "xout.")


def tspc_held(name, clock, output):
    held = {node: f"v(x{name}.{node})" for node in ("x", "y", "qb", "qi")}
    return {"clk": f"v({clock})", **held, "q": f"v({output})"}


TSPC_PATH = [{"y": 1}, {"qb": 1}, {"qi": 1}, {"q": 1}]
CML_HELD = {node: f"v(xcml.{node})" for node in ("ckp", "ckn", "mn", "mp", "sn", "sp", "x", "x1", "x2")}
CML_HELD["out"] = "v(div2)"
CML_PATH = [{"sp": 1, "sn": -1}, {"x": 1}, {"x1": 1}, {"x2": 1}, {"out": 1}]
PFD_NODES = ("refselb", "clk_up", "rin_up", "dis_up", "disn_up", "qn_up", "q_up", "up_a", "up", "up_c", "upb",
             "fbselb", "clk_dn", "rin_dn", "dis_dn", "disn_dn", "qn_dn", "q_dn", "dn_a", "dn", "dn_c", "dnb",
             "pre", "delay", "rstb", "rst", "rst_arm")
PFD_HELD = {"ref": "v(ref_clk)", "fb": "v(fb)"}
PFD_HELD.update({node: f"v({node})" if node in ("up", "upb", "dn", "dnb") else f"v(xpfd.{node})"
                 for node in PFD_NODES})
OUTPUT_HELD = {"in": "v(div4)", "aon": "v(aon0)", "tap": "v(tap0)", "muxout": "v(muxout)", "pad": "v(clk_out)"}
OUTPUT_HELD.update({node: f"v(xtap0.{node})" for node in ("gated", "slow", "restored", "slow2", "sharp", "drive",
                                                             "outb", "vc")})
OUTPUT_HELD.update({node: f"v(xmux.{node})" for node in ("gated_0", "gated_1", "gated_2", "en_0", "enb_0", "inb_0",
                                                            "en_1", "enb_1", "en_2", "enb_2", "q1_0", "q2_0",
                                                            "q1_1", "q2_1", "q1_2", "q2_2")})
OUTPUT_HELD.update({node: f"v(xout.{node})" for node in ("in_b", "data", "gate_p0", "gate_p1", "gate_p2", "gate_p3",
                                                            "gate_n0", "gate_n1", "gate_n2", "gate_n3", "vt")})
# The four driver segments turn on together, so their gates cross as one node of four times
# the drive.
GATES_P = {f"gate_p{segment}": 1 for segment in range(4)}

# Each block's edge: (deck, held nodes, path to the edge that the next block takes).
BLOCKS = {
    "cml_div2": ("noise_cml.sp", CML_HELD, CML_PATH),
    "div4": ("noise_tspc.sp", tspc_held("div4", "div2", "div4"), TSPC_PATH),
    "div8": ("noise_tspc.sp", tspc_held("div8", "div4", "div8"), TSPC_PATH),
    "div16": ("noise_tspc.sp", tspc_held("div16", "div8", "div16"), TSPC_PATH),
    "div32": ("noise_tspc.sp", tspc_held("div32", "div16", "fb"), TSPC_PATH),
    "detector_up": ("noise_pfd.sp", PFD_HELD, [{node: 1} for node in ("refselb", "clk_up", "qn_up", "q_up", "up_a", "up")]),
    "detector_down": ("noise_pfd.sp", PFD_HELD, [{node: 1} for node in ("fbselb", "clk_dn", "qn_dn", "q_dn", "dn_a", "dn")]),
    "tap_buffer": ("noise_output.sp", OUTPUT_HELD, [{node: 1} for node in ("aon", "gated", "slow", "restored", "slow2",
                                                                           "sharp", "drive", "tap")]),
    "rate_mux": ("noise_output.sp", OUTPUT_HELD, [{"gated_0": 1}, {"muxout": 1}]),
    "output_driver": ("noise_output.sp", OUTPUT_HELD, [{"in_b": 1}, {"data": 1}, GATES_P, {"pad": 1}]),
}
# Every fb edge carries one edge of each loop block, so their noise is sampled at the
# reference. Every output edge carries one edge of the output blocks and of the two chain
# stages ahead of the tap, whose noise also reaches the output directly.
LOOP_BLOCKS = ("detector_up", "detector_down", "cml_div2", "div4", "div8", "div16", "div32")
OUTPUT_BLOCKS = ("cml_div2", "div4", "tap_buffer", "rate_mux", "output_driver")


# OSCILLATOR

def impulse_sensitivity(corner, lock):
    """ISF in rad/C at the kicks' phases, the wave of the kicked run, and the tank's period."""
    period = 1 / plan.OSCILLATOR_HZ
    spacing = SPACING_CYCLES * period
    stop = FIRST_KICK + (KICKS - 1) * spacing + 8 * period
    params = tank_params(lock, stop)
    params.update({"charge": KICK_CHARGE, "width": KICK_WIDTH, "edge": KICK_EDGE, "first": FIRST_KICK,
                   "spacing": spacing})
    folder = spicerun.run_deck(corner, "noise_isf.sp", "isf", params)
    wave = measure.read_wrdata(folder / "isf.txt", ["v(tankp)", "v(tankn)", "v(vctrl)"])
    difference = wave["v(tankp)"] - wave["v(tankn)"]

    edges = measure.crossings(wave["time"], difference, 0.0, "rise")
    settled = edges[(edges > FIRST_KICK - 1.5e-9) & (edges < FIRST_KICK)]
    if len(settled) < 4:
        raise measure.MeasureError("the tank gives fewer than four cycles ahead of the first kick")
    tank_period = float(np.mean(np.diff(settled)))
    kicks = FIRST_KICK + np.arange(KICKS) * spacing + KICK_EDGE + KICK_WIDTH / 2
    phases, shifts = noise.kick_shifts(wave["time"], difference, kicks, tank_period)
    return phases, shifts / KICK_CHARGE, wave, settled, tank_period


def tank_params(lock, stop):
    params = {"band": lock["band"], "vtune": lock["vlock"] - lock["tank"]["vstep"], "stop": stop, "maxstep": ISF_STEP}
    params.update({f"preset_{name}": value for name, value in lock["tank"]["presets"].items()})
    return params


def tank_run(corner, lock, name, extra, shift=0.0):
    """(time, tank difference) of the kicked deck with no kicks, its gate bias presets raised by shift."""
    params = tank_params(lock, PUSH_STOP)
    params.update({"charge": 0.0, "first": PUSH_STOP, "spacing": PUSH_STOP, "edge": KICK_EDGE})
    params.update({f"preset_{node}": params[f"preset_{node}"] + shift for node in GATE_NODES})
    params.update(extra)
    folder = spicerun.run_deck(corner, "noise_isf.sp", name, params)
    wave = measure.read_wrdata(folder / "isf.txt", ["v(tankp)", "v(tankn)"])
    return wave["time"], wave["v(tankp)"] - wave["v(tankn)"]


def pushing(corner, lock):
    """Frequency pushing in Hz/A from a tail step, the varactor gates' gain in Hz/V from a
    start shifted on the gates' bias, and the pushing run's wave."""
    wave = tank_run(corner, lock, "pushing", {"tail_extra": PUSH_CURRENT, "tail_at": PUSH_AT, "tail_width": PUSH_WIDTH})
    windows = [(FIRST_KICK, PUSH_AT), (PUSH_AT + PUSH_SETTLE, PUSH_AT + PUSH_WIDTH),
               (PUSH_AT + PUSH_WIDTH + PUSH_SETTLE, PUSH_STOP)]
    shifted = tank_run(corner, lock, "gates", {"stop": PUSH_AT}, GATE_STEP)
    return noise.pushing_run(*wave, PUSH_CURRENT, windows), noise.node_gain(wave, shifted, GATE_STEP, windows[0])


def bias_points(wave, settled, tank_period):
    """Tank voltages at equally spaced phases of the last whole cycle ahead of the first kick, and vctrl there."""
    start = settled[-2]
    times = start + np.arange(BIAS_POINTS) * tank_period / BIAS_POINTS
    tankp = np.interp(times, wave["time"], wave["v(tankp)"])
    tankn = np.interp(times, wave["time"], wave["v(tankn)"])
    inside = (wave["time"] >= start) & (wave["time"] <= settled[-1])
    vctrl = float(np.mean(wave["v(vctrl)"][inside]))
    return np.arange(BIAS_POINTS) / BIAS_POINTS, tankp, tankn, vctrl


def oscillator_noise(corner, lock, tank_hz, tankp, tankn, vctrl):
    """Tank noise current in A^2/Hz at each bias point, near the carrier and at each offset,
    the gain with which the tail's current reaches the tank there (as a current kicked into
    tankp and out of tankn), and the mean of the varactor gates' noise in V^2/Hz at each offset."""
    params = {"band": lock["band"], "vtune": vctrl, "tie": TIE_OHM, "npoints": BIAS_POINTS}
    params.update({f"p{index}": value for index, value in enumerate(tankp)})
    params.update({f"n{index}": value for index, value in enumerate(tankn)})
    folder = spicerun.run_deck(corner, "noise_vco.sp", "vco_noise", params)

    # A current kicked into tankp and out of tankn appears twice across the two ties.
    def current_psd(path):
        frequency, density = noise.read_spectrum(path)
        return frequency, (density / (2 * TIE_OHM)) ** 2

    # The coil's loss is a stationary white source, taken at the carrier.
    frequency, coil = current_psd(folder / "coil.txt")
    coil_high = float(noise.at_frequencies(frequency, coil, [tank_hz])[0])
    high, low, gains, gates = [], [], [], []
    for index in range(BIAS_POINTS):
        frequency, density = current_psd(folder / f"point{index}.txt")
        high.append(float(noise.at_frequencies(frequency, density, [tank_hz])[0]) + coil_high)
        low.append(noise.at_frequencies(frequency, density, OFFSETS) + coil_high)
        gains.append(noise.read_point(folder / f"tail{index}.txt", "tail_gain", "frequency") / (2 * TIE_OHM))
        frequency, density = noise.read_spectrum(folder / f"gates{index}.txt")
        gates.append(noise.at_frequencies(frequency, density ** 2, OFFSETS))
    return np.array(high), np.array(low), np.array(gains), np.mean(gates, axis=0)


# EDGES

def output_state(corner):
    """The tap buffer's, mux's and driver's .ic lines from the buffer bench's settled state at 1244.16 MHz."""
    source = BUFFER_STATES / f"{corner.name}_rate0.spice"
    if not source.is_file():
        raise measure.MeasureError(f"no settled output path state {source.name}")
    lines = [line for line in source.read_text().splitlines()
             if any(line.startswith(f".ic v({cell}") for cell in OUTPUT_CELLS)]
    path = corner.folder / "output_state.spice"
    path.write_text("\n".join(["* output path state, from " + source.name] + lines) + "\n")
    return path


def edge_noise(corner, lock, tank_hz, swing):
    """Timing noise in s^2/Hz at the offsets of each block's edge at each of two edge rates
    (reference, output), and one row per crossing for the run folder's table."""
    params = {"tank_hz": tank_hz, "swing": swing, "vlock": lock["vlock"], "trim": plan.PUMP_TRIM}
    folder = spicerun.run_deck(corner, "noise_edges.sp", "edges", params, includes=[output_state(corner)])
    columns = {}
    for name in ("chain", "detector", "output"):
        columns.update(measure.read_wrdata(folder / f"{name}.txt"))
    time = columns.pop("time")

    rates = {"reference": plan.REFERENCE_HZ, "output": OUTPUT_HZ}
    timing = {name: {rate: np.zeros(len(OFFSETS)) for rate in rates} for name in BLOCKS}
    rows = []
    for block, (deck, held, path) in BLOCKS.items():
        waves = {name: columns[vector] for name, vector in held.items()}
        for index, ((at, slope, swing_v), transition) in enumerate(zip(noise.edge_event(time, waves, path), path)):
            values = noise.snapshot(time, waves, at)
            params = {f"v_{name}": value for name, value in values.items()}
            params.update({f"s_{name}": sign * (1 if slope > 0 else -1) for name, sign in transition.items()})
            run = spicerun.run_deck(corner, deck, f"edge_{block}_{index}", params)
            # read is the selected ties' voltage, so the drive into the rising sum shows as a negative read.
            current = -noise.read_point(run / "held.txt", "v(read)") / TIE_OHM
            frequency, density = noise.read_spectrum(run / "spectrum.txt")
            current_psd = (density / TIE_OHM) ** 2
            window = swing_v / 2 / abs(slope)
            floor = float(noise.at_frequencies(frequency, current_psd, [min(1 / (2 * window), frequency[-1])])[0])
            psd = noise.at_frequencies(frequency, current_psd, OFFSETS)
            for rate, hertz in rates.items():
                timing[block][rate] += noise.edge_timing_psd(psd, floor, current, abs(slope), swing_v, hertz)
            white = math.sqrt(floor * window / 2) / current
            rows.append((block, "+".join(sorted(transition)), at * 1e9, abs(slope) * 1e-9, swing_v, current * 1e6,
                         window * 1e12, white * 1e15))
    return timing, rows


# LOOP BLOCKS

def loop_noise(corner, fit, lock):
    """Pump output current noise weighted by the states of a locked cycle (A^2/Hz), and the
    filter's own noise on vctrl (V^2/Hz), at each offset."""
    folder = spicerun.run_deck(corner, "noise_loop.sp", "loop_noise",
                               {"trim": plan.PUMP_TRIM, "vlock": lock["vlock"], "tie": TIE_OHM})
    states, floors = [], []
    for name in ("up", "down", "off"):
        frequency, density = noise.read_spectrum(folder / f"pump_{name}.txt")
        current = (density / TIE_OHM) ** 2
        states.append(noise.at_frequencies(frequency, current, OFFSETS))
        floors.append(float(noise.at_frequencies(frequency, current, [plan.REFERENCE_HZ])[0]))

    # In lock each pump side is on for the detector's reset pulse, and up for the static
    # offset as well when fb lags.
    up = (fit.reset_s + max(fit.detector_offset_s, 0.0)) * plan.REFERENCE_HZ
    down = (fit.reset_s + max(-fit.detector_offset_s, 0.0)) * plan.REFERENCE_HZ
    pump = noise.gated_psd([up, down, 1 - up - down], states, floors)

    frequency, density = noise.read_spectrum(folder / "filter.txt")
    return pump, noise.at_frequencies(frequency, density ** 2, OFFSETS), (up, down)


# BENCH

def main():
    corner = spicerun.Corner.from_environment()
    fit, lock = loop_bench.fit_corner(corner, start=False)
    gain = transfer.LoopGain(lock["icp"], lock["kvco"], fit.r_ohm, fit.c1_f, fit.c2_f)
    figure("bandwidth_mhz", transfer.bandwidth_hz(gain) / 1e6)

    # OSCILLATOR
    phases, sensitivity, wave, settled, tank_period = impulse_sensitivity(corner, lock)
    coefficients = noise.isf_fit(phases, sensitivity, HARMONICS)
    mean, rms = noise.isf_mean_rms(coefficients)
    residual = sensitivity - noise.isf_value(coefficients, phases)
    figure("isf_kicks", len(phases))
    figure("isf_mean_rad_per_pc", mean * 1e-12)
    figure("isf_rms_rad_per_pc", rms * 1e-12)
    figure("isf_fit_residual_rad_per_pc", float(np.sqrt(np.mean(residual ** 2))) * 1e-12)
    figure("tank_mhz", 1e-6 / tank_period)
    np.savetxt(corner.folder / "isf.txt", np.column_stack([phases, sensitivity]), header="phase_cycles isf_rad_per_c")

    points, tankp, tankn, vctrl = bias_points(wave, settled, tank_period)
    high, low, gains, gates = oscillator_noise(corner, lock, 1 / tank_period, tankp, tankn, vctrl)
    at_points = noise.isf_value(coefficients, points)
    figure("tail_gain_min", float(np.min(gains)))
    figure("tail_gain_max", float(np.max(gains)))

    # The tail's noise passes by the pushing run's figure, and the ISF's DC term is its check.
    isf_push = noise.isf_pushing(at_points, gains)
    run_push, gate_gain = pushing(corner, lock)
    figure("pushing_isf_mhz_per_ma", isf_push * 1e-9)
    figure("pushing_run_mhz_per_ma", run_push * 1e-9)
    figure("pushing_ratio_db", 20 * math.log10(abs(run_push / isf_push)))
    parts = noise.oscillator_phase_psd(OFFSETS, at_points, high, low, gains, pushing=run_push)
    by_isf = noise.oscillator_phase_psd(OFFSETS, at_points, high, low, gains)
    free = sum(parts.values())
    figure("vco_free_dbc_100khz", float(np.interp(5.0, np.log10(OFFSETS), noise.dbc_per_hz(free))))
    figure("vco_free_dbc_1mhz", float(np.interp(6.0, np.log10(OFFSETS), noise.dbc_per_hz(free))))

    # EDGES
    inside = (wave["time"] > settled[0]) & (wave["time"] < FIRST_KICK)
    swing = float(np.max(np.abs(wave["v(tankp)"][inside] - wave["v(tankn)"][inside])))
    figure("tank_swing_v", swing)
    timing, rows = edge_noise(corner, lock, 1 / tank_period, swing)
    with open(corner.folder / "edges.txt", "w") as table:
        table.write("block transition time_ns slope_v_per_ns swing_v drive_ua window_ps white_fs\n")
        for row in rows:
            table.write(" ".join([row[0], row[1]] + [f"{value:.4g}" for value in row[2:]]) + "\n")

    # VARACTOR BIAS
    # The varactors see the gates less vctrl, so the measured gain should lie near -Kvco.
    figure("gate_gain_mhz_per_v", gate_gain * 1e-6)
    figure("gate_gain_over_kvco", gate_gain / lock["kvco"])
    direct = noise.frequency_noise_psd(OFFSETS, gates, gate_gain)

    # LOOP
    pump_current, filter_voltage, (up, down) = loop_noise(corner, fit, lock)
    figure("pump_up_share", up)
    figure("pump_down_share", down)
    divide = (plan.OSCILLATOR_HZ / OUTPUT_HZ) ** 2
    for name, psd in list(parts.items()) + [("isf", sum(by_isf.values()))]:
        part = noise.oscillator_through_loop(gain, OFFSETS, psd) / divide
        jitter = noise.integrated_jitter(OFFSETS, np.maximum(part, 1e-300), OUTPUT_HZ, START_HZ, STOP_HZ)
        figure(f"jitter_vco_{name}_ps", jitter * 1e12)
    sources = {
        "vco": noise.oscillator_through_loop(gain, OFFSETS, free) / divide,
        "varactor bias": noise.oscillator_through_loop(gain, OFFSETS, direct) / divide,
        "pump": noise.pump_phase_psd(gain, OFFSETS, pump_current) / divide,
        "filter": noise.filter_phase_psd(gain, OFFSETS, filter_voltage) / divide,
    }

    # The detector's and the loop dividers' timing noise enters the loop as the reference's
    # would, and the output path's, with the two stages ahead of the tap, reaches the output
    # directly.
    loop_blocks, output_blocks = {}, {}
    for block in LOOP_BLOCKS:
        loop_blocks[block] = noise.reference_through_loop(
            gain, OFFSETS, noise.timing_phase_psd(timing[block]["reference"], OUTPUT_HZ))
    for block in OUTPUT_BLOCKS:
        output_blocks[block] = noise.timing_phase_psd(timing[block]["output"], OUTPUT_HZ)
    for group, parts in (("loop", loop_blocks), ("output", output_blocks)):
        for block, psd in parts.items():
            jitter = noise.integrated_jitter(OFFSETS, np.maximum(psd, 1e-300), OUTPUT_HZ, START_HZ, STOP_HZ)
            figure(f"jitter_{group}_{block}_ps", jitter * 1e12)
    sources["pfd div"] = sum(loop_blocks.values())
    sources["output"] = sum(output_blocks.values())

    # JITTER
    squares = 0.0
    for name, psd in sources.items():
        jitter = noise.integrated_jitter(OFFSETS, psd, OUTPUT_HZ, START_HZ, STOP_HZ)
        figure(f"jitter_{name.replace(' ', '_')}_ps", jitter * 1e12)
        squares += jitter ** 2
    figure("jitter_rms_ps", math.sqrt(squares) * 1e12)
    total = sum(sources.values())
    figure("output_dbc_100khz", float(np.interp(5.0, np.log10(OFFSETS), noise.dbc_per_hz(total))))
    figure("output_dbc_1mhz", float(np.interp(6.0, np.log10(OFFSETS), noise.dbc_per_hz(total))))

    sources["sum of these"] = total
    labels = {"pfd div": "detector and loop dividers", "output": "output path"}
    plots.phase_noise(corner.folder / "phase_noise.png", OFFSETS,
                      {labels.get(name, name): noise.dbc_per_hz(psd) for name, psd in sources.items()},
                      f"estimate at {corner.name}, reference and supply quiet")
    np.savetxt(corner.folder / "phase_noise.txt", np.column_stack([OFFSETS] + list(sources.values())),
               header="offset_hz " + " ".join(name.replace(" ", "_") + "_rad2_per_hz" for name in sources))
    figure("cpu_s", spicerun.cpu_seconds())


if __name__ == "__main__":
    spicerun.bench_main(main, "noise")
