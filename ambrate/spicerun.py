import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        """The corner that signoff hands a command bench."""
        try:
            return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                       Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))
        except KeyError as missing:
            raise SimulationError(f"{missing} is not set: run this bench through signoff") from None


def _check(name, done, log):
    output = done.stdout + done.stderr
    log.write_text(output)
    bad = [line for line in output.splitlines()
           if re.search(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|failed!$", line, re.I)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed ({done.returncode}): {'; '.join(bad[:3])}; see {log}")
    return output


def run_deck(corner, deck, name, params=None, includes=(), timeout=1800):
    """Run the plain deck benches/DECK at the corner, in a folder of its own that starts empty.

    The deck includes corner.spice (models, temperature, vdd and the cells of this run)
    and then settings.spice, whose .param lines override the deck's own defaults.
    Returns the folder, where the deck's outputs are.
    """
    folder = corner.folder / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    lines = [f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    lines += [f'.include "{ROOT / path}"' for path in includes]
    (folder / "corner.spice").write_text("\n".join(lines) + "\n")
    settings = [f".param {key}={value:.9g}" if isinstance(value, (int, float)) else f".param {key}={value}"
                for key, value in (params or {}).items()]
    (folder / "settings.spice").write_text("\n".join(["* set by the bench script"] + settings) + "\n")
    before = _children_seconds()
    try:
        done = subprocess.run(["ngspice", "-b", str(ROOT / "benches" / deck)], cwd=folder,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from None
    # The run's own CPU time, for the CI budget (README).
    (folder / "cpu_s.txt").write_text(f"{_children_seconds() - before:.2f}\n")
    _check(name, done, folder / "ngspice.log")
    return folder


def _children_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def cpu_seconds():
    """CPU time of this process and every ngspice it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime + _children_seconds()


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def bench_main(main, name):
    """Run a bench's main, and exit non-zero with one line when a simulation or a measure fails."""
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
