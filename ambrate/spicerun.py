import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .measure import MeasureError, read_wrdata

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


def deck_text(corner, title, body, includes=()):
    """A whole deck: title, the corner's models and cells, the project's SPICE levels, then the body."""
    lines = [title, f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    lines += [f'.include "{ROOT / name}"' for name in includes]
    return "\n".join(lines + [body, ".end", ""])


def outputs(text):
    """Files that a deck's control block writes (wrdata, write)."""
    names = re.findall(r"^\s*(?:wrdata|write)\s+(\S+)", text, re.I | re.M)
    return [name for name in names if not re.search(r"[$&{}]", name)]


def run(corner, name, text, timeout=1800):
    """Run one deck in the corner's folder. Any error line, a failed measure or a crash raises.

    The files that the deck writes are deleted first, so a run that writes none leaves
    nothing from an earlier run to be read.
    """
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    for output in outputs(text) + [log.name]:
        path = corner.folder / output
        if path.is_file() or path.is_symlink():
            path.unlink()
        elif path.exists():
            raise SimulationError(f"{name}: {path} is in the way of the deck's output")
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    bad = [line for line in output.splitlines()
           if re.search(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|failed!$", line, re.I)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed ({done.returncode}): {'; '.join(bad[:3])}; see {log}")
    return output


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
    try:
        done = subprocess.run(["ngspice", "-b", str(ROOT / "benches" / deck)], cwd=folder,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from None
    _check(name, done, folder / "ngspice.log")
    return folder


def waves(corner, file, names):
    try:
        return read_wrdata(corner.folder / file, names)
    except MeasureError as error:
        raise SimulationError(str(error)) from None


def cpu_seconds():
    """CPU time of this process and every ngspice it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def bench_main(main, name):
    """Run a bench's main, and exit non-zero with one line when a simulation or a measure fails."""
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
