#!/usr/bin/env python3
"""Loop bandwidth and peaking of one model bench fit with the pump current and Kvco scaled."""

import argparse
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ambrate import transfer, tuning  # noqa: E402
from ambrate.model import Fit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ambrate.limits.toml"


def limits(name):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    row = next(row for row in rows if row["name"] == name)
    return row.get("min", float("-inf")), row.get("max", float("inf"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="a model bench run folder, holding fit.json and command.log")
    parser.add_argument("--kvco", type=float, default=0.72)
    parser.add_argument("--icp", type=float, default=0.95)
    args = parser.parse_args()

    fit = Fit.load(args.folder / "fit.json")
    printed = tuning.echoed(args.folder / "command.log", ["kvco_mhz_per_v", "icp_ua"])
    kvco = printed["kvco_mhz_per_v"] * 1e6 * args.kvco
    icp = printed["icp_ua"] * 1e-6 * args.icp
    loop = transfer.LoopGain(icp, kvco, fit.r_ohm, fit.c1_f, fit.c2_f)

    figures = {
        "loop_bandwidth": transfer.bandwidth_hz(loop) / 1e6,
        "loop_peaking": transfer.peaking_db(loop),
    }
    print(f"corner = {fit.corner}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.4g}")
    print(f"icp_ua = {icp * 1e6:.4g}")
    missed = 0
    for name, value in figures.items():
        low, high = limits(name)
        verdict = "met" if low <= value <= high else "missed"
        missed += verdict == "missed"
        bound = f"at most {high}" if low == float("-inf") else f"{low} to {high}"
        print(f"{name} = {value:.4g} ({verdict}, {bound})")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
