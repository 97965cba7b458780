#!/usr/bin/env python3
import argparse
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ambrate import model  # noqa: E402
from ambrate.model import Fit, FitError  # noqa: E402

CASES = ROOT / "tests" / "cases"
MODEL_RUNS = ROOT / "build" / "signoff" / "ambrate.sim.model" / "spec" / "model"
NOMINAL_SOURCE = ("nominal, from the architecture's figures (300 MHz/V at vmid, bands 33 MHz apart centred on "
                  "4976.64 MHz, 83 uA, 13.9 kOhm, 40 pF, 1.7 pF); delays and start-up times assumed; "
                  "not from a simulation; written by benches/logic_bench.py --nominal")


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def case_names():
    text = (ROOT / "benches" / "logic" / "logic_cases.py").read_text()
    names = re.findall(r"^@case\nasync def (\w+)", text, flags=re.MULTILINE)
    if not names:
        raise BenchError("no cases found in benches/logic/logic_cases.py")
    return names


# CASE FILES

def case_file(corner):
    return CASES / f"logic_fit_{corner}.json"


def write_nominal():
    CASES.mkdir(parents=True, exist_ok=True)
    model.nominal_fit(1.2, NOMINAL_SOURCE).save(case_file("nominal"))
    model.nominal_fit(1.14, NOMINAL_SOURCE.replace("architecture's figures", "architecture's figures at 1.14 V")
                      ).save(case_file("nominal_1v14"))


def take_fit(corner):
    """Copy the model bench's fit at one corner into the cases, checked on the way."""
    fit = Fit.load(MODEL_RUNS / corner / "fit.json")
    if fit.corner != corner:
        raise FitError(f"fit.json under {corner} is for corner {fit.corner}")
    fit.source += f"; copied into tests/cases by benches/logic_bench.py --take {corner}"
    fit.save(case_file(corner))
    print(f"wrote {case_file(corner).relative_to(ROOT)} from {fit.source}")


def fits():
    """Main fit and low-supply fit: the model bench's typical and slow fits where they have been taken."""
    main = case_file("typical") if case_file("typical").is_file() else case_file("nominal")
    low = case_file("slow") if case_file("slow").is_file() else case_file("nominal_1v14")
    for path in (main, low):
        Fit.load(path)
    return main, low


# RESET TEST

def reset_test(workdir):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    bench = ROOT / "tests" / "logic" / "reset_tb.sv"
    if not sources or not bench.is_file():
        raise BenchError("the reset test needs rtl/*.sv and tests/logic/reset_tb.sv")
    binary = workdir / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(binary), str(bench), *sources],
                           capture_output=True, text=True)
    if build.returncode:
        raise BenchError(f"iverilog failed on the reset test: {build.stderr.strip()[-400:]}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300, cwd=workdir)
    (workdir / "reset_tb.log").write_text(run.stdout + run.stderr)
    found = re.findall(r"^reset_unknown_outputs = (\d+)\s*$", run.stdout, flags=re.MULTILINE)
    if run.returncode or len(found) != 1:
        raise BenchError(f"the reset test gave no single count (exit {run.returncode})")
    return int(found[0])


# BENCH

def report(label, record):
    if record["passed"]:
        print(f"case {label}: pass")
    else:
        print(f"case {label}: fail ({record.get('reason') or 'no reason given'})")


def run_bench():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    unknown = reset_test(workdir)
    print(f"reset_unknown_outputs = {unknown}", flush=True)

    main, low = fits()
    print(f"main fit: {main.relative_to(ROOT)} ({Fit.load(main).source})")
    print(f"low-supply fit: {low.relative_to(ROOT)} ({Fit.load(low).source})")
    names = case_names()
    records = model.run_logic(names, workdir / "main", {"LOGIC_FIT": str(main), "LOGIC_FIT_LOW": str(low)})
    results = [(name, records[name]) for name in names]

    broken = 0
    for label, record in results:
        report(label, record)
        if "lock_s" in record:
            print(f"  lock {record['lock_s'] * 1e6:.2f} us after enable, band {record['band']}, "
                  f"vctrl {record['vctrl']:.3f} V")
        if record.get("reason", "").startswith(("harness error", "the case left no result")):
            broken += 1
    (workdir / "cases.json").write_text(json.dumps(dict(results), indent=1, default=str) + "\n")

    failures = sum(not record["passed"] for _, record in results)
    print(f"failures = {failures}")
    print(f"cases = {len(results)}")
    print(f"cpu_s = {cpu_seconds():.1f}", flush=True)
    if broken:
        raise BenchError(f"{broken} case(s) could not run to an end")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--nominal", action="store_true", help="write the nominal case files")
    parser.add_argument("--take", metavar="CORNER", nargs="+", help="copy the model bench's fit at each corner")
    arguments = parser.parse_args()
    try:
        if arguments.nominal:
            write_nominal()
        elif arguments.take:
            for corner in arguments.take:
                take_fit(corner)
        else:
            run_bench()
    except (BenchError, FitError, RuntimeError, OSError, subprocess.SubprocessError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
