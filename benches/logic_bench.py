#!/usr/bin/env python3
import argparse
import hashlib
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

CORNERS = ("typical", "slow", "fast")
MODEL_RUNS = Path("build/signoff/logic_cases")
# The benches simulate the oscillator's merged extraction, whose capacitor order changes
# from one Magic run to the next, so the digest covers the sources it is made from.
EXTRACTED = {"vco": "build/extracted/vco_merged.spice"}
LAYOUT_SOURCES = ("layout/vco.tcl", "layout/extblock.py", "layout/extract.tcl", "layout/kit_params.py")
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


# CELL DIGEST

def significant_lines(text, comment):
    """Lines without comments, blank lines or spacing, continuations joined."""
    lines = []
    for line in text.splitlines():
        if comment == "*":
            line = re.sub(r"\s[$;].*", "", line)
        line = " ".join(line.split())
        if not line or line.startswith(comment):
            continue
        if comment == "*" and line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def leaf_cells(root=ROOT):
    cells = sorted(path.stem for path in (root / "cells").glob("*.sch"))
    if not cells:
        raise BenchError(f"no leaf cells in {root / 'cells'}")
    return cells


def digest_files(root=ROOT):
    """Every leaf cell's netlist, the analog top with its wire loads and coil, and the drawn oscillator's sources."""
    files = []
    for cell in leaf_cells(root):
        netlist = root / "build" / "netlist" / f"{cell}.spice"
        if not netlist.is_file():
            raise BenchError(f"no netlist build/netlist/{cell}.spice: run make netlist")
        if netlist.stat().st_mtime < (root / "cells" / f"{cell}.sch").stat().st_mtime:
            raise BenchError(f"build/netlist/{cell}.spice is older than cells/{cell}.sch: run make netlist")
        files.append(netlist)
    files += sorted((root / "spice").rglob("*.spice"))
    for name in LAYOUT_SOURCES:
        if not (root / name).is_file():
            raise BenchError(f"no layout source {name}")
        files.append(root / name)
    return files


def cells_digest(root=ROOT):
    """sha256 of each file's significant lines, by path from the project's root."""
    digest = {}
    for path in digest_files(root):
        comment = "*" if path.suffix == ".spice" else "#"
        text = "\n".join(significant_lines(path.read_text(), comment)) + "\n"
        digest[path.relative_to(root).as_posix()] = hashlib.sha256(text.encode()).hexdigest()
    return digest


def check_digest(fit, name, tree):
    """Refuse a case fit that was not made on the tree's cells."""
    recorded = fit.cells_digest
    if isinstance(recorded, str):
        raise BenchError(f"{name} carries no digest of its cells ({recorded}): run make logic-cases")
    changed = sorted(path for path in recorded.keys() | tree.keys() if recorded.get(path) != tree.get(path))
    if changed:
        raise BenchError(f"{name} was fitted on other cells ({', '.join(changed)} differ): run make logic-cases")


def subcircuits(text):
    """Each subcircuit's significant lines in lower case, by name, with .ends bare."""
    blocks, name = {}, None
    for line in significant_lines(text, "*"):
        words = line.lower().split()
        if words[0] == ".subckt":
            name = words[1]
            blocks[name] = []
        if name is not None:
            blocks[name].append(".ends" if words[0] == ".ends" else " ".join(words))
        if words[0] == ".ends":
            name = None
    return blocks


def check_run_cells(folder, root=ROOT):
    """The model bench's run simulated the tree's netlists and present extraction, and nothing changed since."""
    assembled = folder / "cells.spice"
    if not assembled.is_file():
        raise BenchError(f"no {assembled}")
    used = subcircuits(assembled.read_text())
    for cell in leaf_cells(root):
        netlist = root / EXTRACTED.get(cell, f"build/netlist/{cell}.spice")
        if not netlist.is_file():
            raise BenchError(f"no netlist {netlist.relative_to(root)}")
        if subcircuits(netlist.read_text()).get(cell) != used.get(cell):
            raise BenchError(f"{cell} in {assembled} is not {netlist.relative_to(root)}: "
                             "the cell changed after the model bench ran")
    for cell, name in EXTRACTED.items():
        extraction = (root / name).stat().st_mtime
        stale = [source for source in (*LAYOUT_SOURCES, f"build/netlist/{cell}.spice")
                 if (root / source).stat().st_mtime > extraction]
        if stale:
            raise BenchError(f"{name} is older than {', '.join(stale)}: run make layout extract")

    # The analog top is read from the tree by every deck, so only its age can be checked.
    written = (folder / "fit.json").stat().st_mtime
    late = [path.relative_to(root).as_posix() for path in sorted((root / "spice").rglob("*.spice"))
            if path.stat().st_mtime > written]
    if late:
        raise BenchError(f"{', '.join(late)} changed after the model bench ran")


# CASE FILES

def case_file(corner, root=ROOT):
    return root / "tests" / "cases" / f"logic_fit_{corner}.json"


def write_nominal():
    case_file("nominal").parent.mkdir(parents=True, exist_ok=True)
    model.nominal_fit(1.2, NOMINAL_SOURCE).save(case_file("nominal"))
    model.nominal_fit(1.14, NOMINAL_SOURCE.replace("architecture's figures", "architecture's figures at 1.14 V")
                      ).save(case_file("nominal_1v14"))


def take_fit(corner, runs, root=ROOT):
    """Copy the model bench's fit at one corner into the cases, with the digest of the cells it was made on."""
    folder = runs / "spec" / "model" / corner
    fit = Fit.load(folder / "fit.json")
    if fit.corner != corner:
        raise FitError(f"fit.json under {corner} is for corner {fit.corner}")
    check_run_cells(folder, root)
    fit.cells_digest = cells_digest(root)
    fit.source += f"; copied into tests/cases by benches/logic_bench.py --take {corner}"
    fit.save(case_file(corner, root))
    print(f"wrote {case_file(corner, root).relative_to(root)} from {fit.source}")


def fits(root=ROOT):
    """The case fit of each corner, checked against the tree's cells. The nominal fits never stand in."""
    tree = cells_digest(root)
    found = {}
    for corner in CORNERS:
        path = case_file(corner, root)
        if not path.is_file():
            raise BenchError(f"no case fit {path.relative_to(root)}: run make logic-cases")
        fit = Fit.load(path)
        if fit.corner != corner:
            raise BenchError(f"{path.relative_to(root)} holds the {fit.corner} fit")
        check_digest(fit, path.relative_to(root), tree)
        found[corner] = path
    return found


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

    # Fits first, so that a stale fit leaves no figure at all
    found = fits()
    unknown = reset_test(workdir)
    print(f"reset_unknown_outputs = {unknown}", flush=True)

    for corner, path in found.items():
        print(f"{corner} fit: {path.relative_to(ROOT)} ({Fit.load(path).source})")
    names = case_names()
    records = model.run_logic(names, workdir / "main", {"LOGIC_FIT": str(found["typical"]),
                                                        "LOGIC_FIT_LOW": str(found["slow"]),
                                                        "LOGIC_FIT_FAST": str(found["fast"])})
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
    parser.add_argument("--runs", type=Path, default=MODEL_RUNS, help="signoff folder of the model bench runs")
    arguments = parser.parse_args()
    try:
        if arguments.nominal:
            write_nominal()
        elif arguments.take:
            for corner in arguments.take:
                take_fit(corner, (ROOT / arguments.runs).resolve())
        else:
            run_bench()
    except (BenchError, FitError, RuntimeError, OSError, subprocess.SubprocessError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
