import math
from dataclasses import dataclass

import numpy as np

from . import tuning
from .measure import MeasureError

IREF_SLACK = 0.1         # iref holds this far from the point where the bias line was read, V
# The pair's two devices carry the whole tail between them.
TAIL_SLACK = 0.02
GAIN_SLACK = 1e-3        # echoed start-up gain against gm / 2 over the loss
STARTUP_NAMES = ["startup_gain", "gm_ms", "loss_ms", "resonance_mhz", "tail_ma", "pair_ma"]


def _finite(values, what):
    values = [float(value) for value in values]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{what} holds a value that is not finite")
    return values


# BIAS LINE

@dataclass(frozen=True)
class BiasLine:
    current: float   # into iref at the read point, A
    source: float    # stand-in source, A
    ohms: float      # stand-in resistor from iref to vdd
    vmid: float      # the bias cell's vmid output, V


def bias_line(line, at, vdd):
    """The bias cell's outputs from the deck's bias run, {v-sweep, i(vprobe), v(vmid_bias)}, read at at."""
    for name in ("v-sweep", "i(vprobe)", "v(vmid_bias)"):
        if name not in line:
            raise MeasureError(f"the bias run has no vector {name}")
    source, ohms = tuning.bias_line(line["v-sweep"], line["i(vprobe)"], at, vdd)
    vmid = float(np.mean(_finite(line["v(vmid_bias)"], "vmid_bias")))
    if not 0 < vmid < vdd:
        raise MeasureError(f"vmid_bias sits at {vmid:.3f} V, off the supply")
    current = float(np.interp(at, line["v-sweep"], line["i(vprobe)"]))
    return BiasLine(current=current, source=source, ohms=ohms, vmid=vmid)


def bias_figures(bias):
    return {"iref_ua": bias.current * 1e6, "iref_kohm": bias.ohms / 1e3, "vmid_v": bias.vmid}


def node_mean(wave, vector, settle):
    """Mean of a vector over the samples at or after settle."""
    inside = wave["time"] >= settle
    if not np.any(inside):
        raise MeasureError(f"no sample of {vector} after {settle * 1e9:.2f} ns")
    return float(np.mean(wave[vector][inside]))


def iref_node(nodes, at, slack=IREF_SLACK):
    """Mean of the iref node over the oscillator runs, each of which must hold within slack of at.

    The bias cell stands in as a line read around at, so a run whose iref moved further
    than slack saw a current that the line does not give.
    """
    nodes = _finite(nodes, "the iref node")
    if not nodes:
        raise MeasureError("no reading of the iref node")
    if max(abs(node - at) for node in nodes) > slack:
        raise MeasureError(f"iref sits at {min(nodes):.3f} to {max(nodes):.3f} V, off the bias line read at {at} V")
    return float(np.mean(nodes))


# BANDS

def nearest_band(bands, target):
    """Code whose vmid frequency lies nearest target, the lower code on a tie, from {code: (low, vmid, high)}."""
    if not bands:
        raise MeasureError("no bands to pick from")
    codes = sorted(bands)
    _finite([bands[code][1] for code in codes], "the vmid frequencies")
    return min(codes, key=lambda code: abs(bands[code][1] - target))


# START-UP GAIN

def startup_figures(echoed, device, slack=TAIL_SLACK):
    """Start-up figures from the start-up deck's echoed values, once device is shown to carry half the tail.

    The deck probes the pair under the name that the netlist gives it, so a device that
    does not carry half the tail is some other device and its gm says nothing.
    """
    missing = [name for name in STARTUP_NAMES if name not in echoed]
    if missing:
        raise MeasureError(f"the start-up run gave no {', '.join(missing)}")
    values = dict(zip(STARTUP_NAMES, _finite([echoed[name] for name in STARTUP_NAMES], "the start-up run")))
    if not values["tail_ma"] > 0:
        raise MeasureError(f"a tail of {values['tail_ma']:.3f} mA")
    if abs(2 * values["pair_ma"] / values["tail_ma"] - 1) > slack:
        raise MeasureError(f"{device} carries {values['pair_ma']:.3f} mA of a {values['tail_ma']:.3f} mA "
                           "tail, so it is not one side of the pair")
    if not (values["gm_ms"] > 0 and values["loss_ms"] > 0 and values["resonance_mhz"] > 0):
        raise MeasureError("the start-up run gave a gm, loss or resonance that is not positive")
    if abs(values["startup_gain"] / (values["gm_ms"] / 2 / values["loss_ms"]) - 1) > GAIN_SLACK:
        raise MeasureError(f"a start-up gain of {values['startup_gain']:.3f} against gm/2 over the loss of "
                           f"{values['gm_ms'] / 2 / values['loss_ms']:.3f}")
    return {"startup_gain": values["startup_gain"], "startup_gm_ms": values["gm_ms"],
            "startup_loss_ms": values["loss_ms"], "startup_tail_ma": values["tail_ma"],
            "startup_resonance_mhz": values["resonance_mhz"]}
