#!/usr/bin/env python3
"""Bands, gain and start-up gain of the drawn oscillator at one corner, on the bias cell's output line."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from ambrate import measure, plan, spicerun, tuning  # noqa: E402
from ambrate.spicerun import figure  # noqa: E402

DECK = "vco_drawn.sp"
STARTUP_DECK = "vco_drawn_startup.sp"
# The bias cell is not drawn, so its schematic serves both the schematic and the extracted runs.
BIAS = ["build/netlist/bias.spice"]
STOP = 2.5e-9
SETTLE = 1.0e-9
IREF_AT = 0.47           # oscillator's iref node, V
IREF_STEP = 0.05
IREF_SLACK = 0.1         # the line holds this far from IREF_AT
# On signoff's flat extraction a point took about 70 s of one core, so the bands run four
# to a deck run to stay well inside run_deck's time-out on any netlist.
BANDS_PER_RUN = 4
# The pair's two devices carry the whole tail between them.
TAIL_SLACK = 0.02


def main():
    corner = spicerun.Corner.from_environment()
    low, high = 0.3, corner.vdd - 0.3

    # BIAS CELL
    folder = spicerun.run_deck(corner, DECK, "bias", params={"bias_only": 1, "iref_at": IREF_AT, "iref_step": IREF_STEP},
                               includes=BIAS)
    line = measure.read_wrdata(folder / "bias.txt", ["i(vprobe)", "v(vmid_bias)"], scale="v-sweep")
    source, ohms = tuning.bias_line(line["v-sweep"], line["i(vprobe)"], IREF_AT, corner.vdd)
    vmid = float(np.mean(line["v(vmid_bias)"]))
    figure("iref_ua", float(np.interp(IREF_AT, line["v-sweep"], line["i(vprobe)"])) * 1e6)
    figure("iref_kohm", ohms / 1e3)
    figure("vmid_v", vmid)

    # BANDS AT BOTH WINDOW ENDS AND VMID
    params = {"npoints": 3, "point0": low, "point1": vmid, "point2": high, "stop": STOP, "maxstep": plan.MAX_STEP,
              "kick": tuning.KICK, "iref_at": IREF_AT, "iref_source": source, "iref_ohms": ohms, "vmid_bias": vmid}
    folders = {}
    for first in range(0, 16, BANDS_PER_RUN):
        params.update({"band_from": first, "band_to": first + BANDS_PER_RUN - 1})
        folder = spicerun.run_deck(corner, DECK, f"bands{first:02d}", params=params, includes=BIAS)
        folders.update({band: folder for band in range(first, first + BANDS_PER_RUN)})
    bands, nodes = {}, []
    for band in range(16):
        folder = folders[band]
        found = []
        for index in range(3):
            wave = measure.read_wrdata(folder / f"band{band}_point{index}.txt", ["v(tankp)", "v(tankn)", "v(iref)"])
            found.append(tuning.oscillator_frequency(wave, SETTLE)[0])
            nodes.append(float(np.mean(wave["v(iref)"][wave["time"] >= SETTLE])))
        bands[band] = tuple(found)
        figure(f"band{band:02d}_low_mhz", found[0] / 1e6)
        figure(f"band{band:02d}_mid_mhz", found[1] / 1e6)
        figure(f"band{band:02d}_high_mhz", found[2] / 1e6)
    tuning.print_calibration(tuning.calibration(bands))

    # GAIN AROUND VMID, BAND NEAREST THE TARGET
    nearest = min(bands, key=lambda band: abs(bands[band][1] - plan.OSCILLATOR_HZ))
    figure("nearest_band", nearest)
    points = tuning.lock_points(vmid)
    params.update({"band_from": nearest, "band_to": nearest, "npoints": len(points)})
    params.update({f"point{index}": vctrl for index, vctrl in enumerate(points)})
    folder = spicerun.run_deck(corner, DECK, "kvco", params=params, includes=BIAS)
    frequencies = []
    for index in range(len(points)):
        wave = measure.read_wrdata(folder / f"band{nearest}_point{index}.txt", ["v(tankp)", "v(tankn)", "v(iref)"])
        frequencies.append(tuning.oscillator_frequency(wave, SETTLE)[0])
        nodes.append(float(np.mean(wave["v(iref)"][wave["time"] >= SETTLE])))
    tuning.print_lock_gains(tuning.lock_gains(frequencies))
    if max(abs(node - IREF_AT) for node in nodes) > IREF_SLACK:
        raise measure.MeasureError(f"iref sits at {min(nodes):.3f} to {max(nodes):.3f} V, off the bias line read at {IREF_AT} V")
    figure("iref_node_v", float(np.mean(nodes)))

    # START-UP GAIN, WORST BAND AT THE LOW END OF VCTRL
    # Devices of an extraction are numbered, not named, so the pair is found in the cell's
    # netlist by its terminals and probed under the name found there.
    pair = tuning.cross_pair(corner.netlist.read_text())
    startup = {"code": 15, "vtune": low, "iref_at": IREF_AT, "iref_source": source, "iref_ohms": ohms,
               "vmid_bias": vmid, **tuning.pair_probe(pair)}
    folder = spicerun.run_deck(corner, STARTUP_DECK, "startup", params=startup, includes=BIAS)
    small_signal = tuning.echoed(folder / "ngspice.log", ["startup_gain", "gm_ms", "loss_ms", "resonance_mhz",
                                                          "tail_ma", "pair_ma"])
    if abs(2 * small_signal["pair_ma"] / small_signal["tail_ma"] - 1) > TAIL_SLACK:
        raise measure.MeasureError(f"{pair} carries {small_signal['pair_ma']:.3f} mA of a {small_signal['tail_ma']:.3f} mA "
                                   "tail, so it is not one side of the pair")
    figure("startup_gain", small_signal["startup_gain"])
    figure("startup_gm_ms", small_signal["gm_ms"])
    figure("startup_loss_ms", small_signal["loss_ms"])
    figure("startup_tail_ma", small_signal["tail_ma"])
    figure("startup_resonance_mhz", small_signal["resonance_mhz"])

    figure("cpu_s", spicerun.cpu_seconds())


if __name__ == "__main__":
    spicerun.bench_main(main, "vco_drawn")
