#!/usr/bin/env python3
"""Block testbenches that take corner.spice, run at one corner of the crossing runs."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ambrate import measure, spicerun, tuning  # noqa: E402
from ambrate.spicerun import figure  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
HEADROOM = 0.3             # pump compliance window, vctrl from this to vdd less this


def pump(corner, block, deck):
    """Run the pump's dc sweep and print its currents over the compliance window."""
    folder = spicerun.run_deck(corner, deck, block)
    sweep = measure.read_wrdata(folder / "pump_dc.txt", ["iup", "idn"], scale="v-sweep")
    inside = (sweep["v-sweep"] >= HEADROOM - 1e-9) & (sweep["v-sweep"] <= corner.vdd - HEADROOM + 1e-9)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError("the pump sweep does not cover its compliance window")
    up, down = sweep["iup"][inside], sweep["idn"][inside]
    figure("cp_up_min_ua", measure.worst(up * 1e6, "min"))
    figure("cp_down_min_ua", measure.worst(down * 1e6, "min"))
    figure("cp_mismatch_max_pct", measure.worst(200 * np.abs(up - down) / (up + down), "max"))


def printed(corner, block, deck):
    """Run a testbench that prints its own figures, and print them under the block's name."""
    params = None
    if block == "vco":
        # The pair is probed under the name that the cell's netlist gives it.
        params = tuning.pair_probe(tuning.cross_pair(corner.netlist.read_text()))
    folder = spicerun.run_deck(corner, deck, block, params=params)
    found = 0
    for line in (folder / "ngspice.log").read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            figure(f"{block}_{match.group(1).split('.')[-1]}", float(match.group(2)))
            found += 1
    if found == 0:
        raise measure.MeasureError(f"{deck} printed no figure")


def main():
    corner = spicerun.Corner.from_environment()

    # Every block runs before a failure is reported, so one record shows them all.
    failed = []
    for block, (run, deck) in TESTBENCHES.items():
        try:
            run(corner, block, deck)
        except (spicerun.SimulationError, measure.MeasureError) as error:
            print(f"{block}: {error}", file=sys.stderr)
            failed.append(block)
    if failed:
        raise measure.MeasureError(f"no figures from {', '.join(failed)}")


TESTBENCHES = {"pfd": (printed, "pfd_tb.sp"), "cp": (pump, "cp_tb.sp"), "vco": (printed, "vco_tb.sp")}


if __name__ == "__main__":
    spicerun.bench_main(main, "crossings")
