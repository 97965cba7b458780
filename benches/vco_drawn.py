#!/usr/bin/env python3
"""Bands, gain and start-up gain of the drawn oscillator at one corner, on the bias cell's output line."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ambrate import drawn, measure, plan, spicerun, tuning  # noqa: E402
from ambrate.spicerun import figure  # noqa: E402

DECK = "vco_drawn.sp"
STARTUP_DECK = "vco_drawn_startup.sp"
# The bias cell is not drawn, so its schematic serves both the schematic and the extracted runs.
BIAS = ["build/netlist/bias.spice"]
STOP = 2.5e-9
SETTLE = 1.0e-9
IREF_AT = 0.47           # oscillator's iref node, V
IREF_STEP = 0.05
# On signoff's flat extraction a point took about 70 s of one core, so the bands run four
# to a deck run to stay well inside run_deck's time-out on any netlist.
BANDS_PER_RUN = 4


def main():
    corner = spicerun.Corner.from_environment()
    low, high = 0.3, corner.vdd - 0.3

    # BIAS CELL
    folder = spicerun.run_deck(corner, DECK, "bias", params={"bias_only": 1, "iref_at": IREF_AT, "iref_step": IREF_STEP},
                               includes=BIAS)
    line = measure.read_wrdata(folder / "bias.txt", ["i(vprobe)", "v(vmid_bias)"], scale="v-sweep")
    bias = drawn.bias_line(line, IREF_AT, corner.vdd)
    tuning.print_figures(drawn.bias_figures(bias))
    source, ohms, vmid = bias.source, bias.ohms, bias.vmid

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
            nodes.append(drawn.node_mean(wave, "v(iref)", SETTLE))
        bands[band] = tuple(found)
    # The width and step figures are the vco bench's, so only the frequencies print here.
    tuning.print_figures({name: value for name, value in tuning.band_figures(bands).items() if name.startswith("band")})
    tuning.print_calibration(tuning.calibration(bands))

    # GAIN AROUND VMID, BAND NEAREST THE TARGET
    nearest = drawn.nearest_band(bands, plan.OSCILLATOR_HZ)
    figure("nearest_band", nearest)
    points = tuning.lock_points(vmid)
    params.update({"band_from": nearest, "band_to": nearest, "npoints": len(points)})
    params.update({f"point{index}": vctrl for index, vctrl in enumerate(points)})
    folder = spicerun.run_deck(corner, DECK, "kvco", params=params, includes=BIAS)
    frequencies = []
    for index in range(len(points)):
        wave = measure.read_wrdata(folder / f"band{nearest}_point{index}.txt", ["v(tankp)", "v(tankn)", "v(iref)"])
        frequencies.append(tuning.oscillator_frequency(wave, SETTLE)[0])
        nodes.append(drawn.node_mean(wave, "v(iref)", SETTLE))
    tuning.print_lock_gains(tuning.lock_gains(frequencies))
    figure("iref_node_v", drawn.iref_node(nodes, IREF_AT))

    # START-UP GAIN, WORST BAND AT THE LOW END OF VCTRL
    # Devices of an extraction are numbered, not named, so the pair is found in the cell's
    # netlist by its terminals and probed under the name found there.
    pair = tuning.cross_pair(corner.netlist.read_text())
    startup = {"code": 15, "vtune": low, "iref_at": IREF_AT, "iref_source": source, "iref_ohms": ohms,
               "vmid_bias": vmid, **tuning.pair_probe(pair)}
    folder = spicerun.run_deck(corner, STARTUP_DECK, "startup", params=startup, includes=BIAS)
    small_signal = tuning.echoed(folder / "ngspice.log", drawn.STARTUP_NAMES)
    tuning.print_figures(drawn.startup_figures(small_signal, pair))

    figure("cpu_s", spicerun.cpu_seconds())


if __name__ == "__main__":
    spicerun.bench_main(main, "vco_drawn")
